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

- the band decode (xring.lv*, xring.band*b) and the DAC's code decode (xidac.lv*, xidac.code*b)
- the restorer outputs (xring.rn, xring.rp) and the clocks (ckp, ckn)
- the divider and the output buffer (divq, divqb, clk_out, clk_outb and their internal nodes)

The bias, the leg gates and the restorer inputs are left free, so every draw still starts from its own bias, and each figure keeps its meaning. Holding the leg gates as well moved band 15 by 0.2 %, because their pass devices take over a nanosecond to carry the seed's vbp, so they are left out. Smaller sets failed: the band decode with the restorer outputs at the ff crossing, that set with the clocks at ss, 0 °C in band 15, and the set without the code decode for seed 2 at ss, 0 °C.

We checked the start against draws that converge without it, at tt, 105 °C, seed 1:

| Point | Own operating point (GHz) | Logic preset (GHz) |
|---|---|---|
| band 0, code 0 | 2.38683 | 2.38684 |
| band 15, code 127 | 6.17486 | 6.17487 |

On the older cells at ss, 0 °C the failing point read 1.8589 GHz with its two periods 0.04 % apart, against 1.8598 GHz after 10 ns. At tt, 105 °C the held operating point takes 4.2 to 4.5 s against 3.0 to 3.3 s for the free one, so a seed point costs about 1 s more, and the two snapshot runs about 3 s each.

## Runs

Ring bench at the ff crossing (R x1.2, C x1.15, 0 °C, wire load x1, schematic), with the preset set before the code decode was added. It ran to the end in 728 s of CPU time.

| Figure | Nominal | Seeds 1 to 8 |
|---|---|---|
| f_low_ghz | 1.815 | 1.795, 1.749, 1.690, 1.823, 1.863, 1.874, 1.824, 1.861 |
| f_high_ghz | 5.406 | 5.394, 5.248, 5.173, 5.398, 5.435, 5.444, 5.449, 5.558 |
| overlap_pct | 55.26 | |
| kv_ghz_per_v | 2.571 | |
| kdac_mhz_per_lsb | 5.893 | |
| ring_power_mw | 0.7307 | |
| f_mid_ghz | 3.719 | |
| span_ratio | 2.978 | |
| band_step_pct | 9.454 | |
| dac_span_pct | 21.13 | |
| reach_margin_pct | 5.427 | |

Ring bench at ss, 0 °C (schematic) with the final preset set, run to the end at both wire loads in 1395 s of CPU time together.

| Figure | Wire load x1 | Wire load x2 |
|---|---|---|
| f_low_ghz | 1.878 | 1.860 |
| f_high_ghz | 5.539 | 5.496 |
| overlap_pct | 53.34 | 53.35 |
| kv_ghz_per_v | 2.653 | 2.619 |
| kdac_mhz_per_lsb | 5.568 | 5.533 |
| ring_power_mw | 0.5771 | 0.5814 |
| f_mid_ghz | 3.832 | 3.800 |
| span_ratio | 2.949 | 2.954 |
| band_step_pct | 9.47 | 9.481 |
| dac_span_pct | 20.3 | 20.32 |
| reach_margin_pct | 4.565 | 4.587 |
| f_low_ghz, seeds 1 to 8 | 1.857, 1.817, 1.758, 1.887, 1.927, 1.939, 1.888, 1.925 | 1.839, 1.800, 1.741, 1.869, 1.909, 1.921, 1.870, 1.907 |
| f_high_ghz, seeds 1 to 8 | 5.519, 5.433, 5.318, 5.539, 5.593, 5.598, 5.574, 5.680 | 5.476, 5.391, 5.276, 5.496, 5.549, 5.554, 5.531, 5.636 |
