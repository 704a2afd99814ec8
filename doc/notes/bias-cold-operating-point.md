# Bias: no operating point for one seed at ss, 0 °C

## What failed

In the ring bench at ss, 0 °C (wire load x1) and at ff with R and C high, 0 °C, the first mismatch seed at band 0, code 0 found no operating point. Source stepping failed, and the transient's own operating point stopped with a time step too small at xbias.nd. The nominal deck of the same run found its operating points at every band, and the hot runs found them for all 8 seeds.

## Attempts

- Gmin stepping allowed before source stepping: both failed.
- 40 source steps: failed, at xbias.nd.
- The bias nodes preset near their tt values (nd, src, ca, cb, vbn, kick): failed, at vbp.
- No start level on vring: failed.

## The bias alone

We simulated the bias alone with seed 1's offsets (the first twelve draws of the point deck, since Xbias is expanded first), started by a supply ramp from 0 V over 10 ns and run to 100 ns. It settles well inside the ramp's end, and a plain operating point of the same deck converges at once.

| Corner | vdd (V) | vbp (V) | vbn (V) | nd (V) | Supply current (uA) |
|---|---|---|---|---|---|
| ss, 0 °C | 0.665 | 0.4231 | 0.4401 | 0.2014 | 151 |
| ff, R x1.2, C x1.15, 0 °C | 0.735 | 0.5059 | 0.3849 | 0.1778 | 150 |

vbp at 60 ns and at 100 ns agrees to 0.1 mV. The bias therefore has a solution for this seed, and ip/bias.sp is unchanged.

## Cause

The operating point of the whole point deck is only hard to find. We kept seed 1's offsets in one block at a time. Offsets in the bias, the DAC or the transconductor alone converge. Offsets in the band decode of the ring alone fail, and so do offsets in the divider and output buffer alone, while either half of the band decode's devices converges. The solver is led off by the logic, where the restorer outputs and the clocks sit at a latch's balance point (the ring stages are held at mid-swing), and the node it reports (xbias.nd or vbp) is only where the iteration diverged. Even a preset of every node at the nominal operating point as .nodeset fails.

## Fix

Each mismatch point is now started from the nominal operating point at the same point, for the logic only. bench/ring/run.py runs point.sp once for each range end with snapshot=1, which stops after the operating point and writes every node. The seed decks then hold these nodes with .ic while their operating point is found:

- the band decode (xring.lv*, xring.band*b)
- the restorer outputs (xring.rn, xring.rp) and the clocks (ckp, ckn)
- the divider and the output buffer (divq, divqb, clk_out, clk_outb and their internal nodes)

The bias, the leg gates and the restorer inputs are left free, so every draw still starts from its own bias, and each figure keeps its meaning. Holding the leg gates as well moved band 15 by 0.2 %, because their pass devices take over a nanosecond to carry the seed's vbp, so they are left out. Smaller sets failed: the band decode with the restorer outputs at the ff crossing, and that set with the clocks at ss, 0 °C in band 15.

We checked the start against draws that converge without it, at tt, 105 °C, seed 1:

| Point | Own operating point (GHz) | Logic preset (GHz) |
|---|---|---|
| band 0, code 0 | 2.38683 | 2.38684 |
| band 15, code 127 | 6.17486 | 6.17487 |

On the older cells at ss, 0 °C the failing point read 1.8589 GHz with its two periods 0.04 % apart, against 1.8598 GHz after 10 ns. At tt, 105 °C the held operating point takes 4.2 to 4.5 s against 3.0 to 3.3 s for the free one, so a seed point costs about 1 s more, and the two snapshot runs about 3 s each.

## Runs
