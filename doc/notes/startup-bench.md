# Start-up of the bias and the ring

The start-up bench holds the bias, the ring with its real loads (div2 on ckp, outbuf on both outputs), the integral DAC at code 64 and the transconductor at balance. Each mismatch seed is run at bands 15 and 0 in two cases, each a plain deck in bench/startup:

- Supply ramp (`ramp.sp`). The supply rises from 0 to vdd in 10 ns with every node at 0 V (`uic`), and the band and code bits ramp with it. The start is counted from the supply reaching 90 %.
- Release (`release.sp`). The ring outputs are held with both outputs of each stage equal (0.30 V in stages 1 and 3, 0 V in stages 2 and 4) while the supply rises in 1 ns and the bias settles, and are released at 2 ns (3 ns before the bench runs of 2026-12-21). The start is counted from the release, and vbn at the release must be within 5 % of its final value.

The ring has started at the first rising edge of ckp that begins 8 periods, each swinging below 10 % and above 90 % of vdd and within 20 % of the final period. The final period is the median of the last 8 periods of the run, and those must reach the end of the run. A ring that has not started by the end of the run (150 ns after the ramp starts, 30 ns after the release) gets no figure, and the bench exits with an error, so the row fails.

## Method

- The ring nodes are held through transmission gates of kit devices (4 fins, 8 copies of each type) from bench sources, which open at the release. Every gate is the same and carries no mismatch, so the release adds no imbalance of its own. Threshold mismatch alone moves the ring off the equal-output state within about 0.15 ns.
- The release case starts from 0 V like the ramp. ngspice finds the operating point of this circuit only by source stepping, and with the ring held it failed at tt (by `.ic`) and at ff and ss (by sources).
- Python fills in the band, the code and the times, inlines the cells with the seed's mismatch, and runs the four cases of a seed in one ngspice session. Each transient pauses every 0.5 ns and stops once ckp has run full swing at a steady rate over two adjacent windows. The number of pauses is bounded, and a transient that stops advancing ends its loop.
- The proportional node sits at balance on a bench copy of the filter's divider and proportional node (10 kOhm, 10 pF, 4 kOhm, 0.8 pF). The earlier fixture tied vp to vmid through a 0 V source with no capacitor.
- The maximum step is 4 ps. At 8 ps the ramp case stopped with "timestep too small" at 10.5 ns (tt, seed 1, band 15), and at 6 ps a ramp run took 80 % of the CPU of the 4 ps run, because Newton needs more iterations a step. At ff, with the earlier fixture, even 4 ps stopped the band 15 ramp at 10.8 ns (seed 1), and the same case at 2 ps ran through, so a seed whose session stops that way is run once more at 2 ps.

## Results

The bench no longer finishes within its time-out (see "Start-up bench over its time-out with the reworked ring and DAC"), so the runs below were partial. Seed 1 was run through `signoff sim` at each corner with the earlier fixture before the time-out stopped it. With the present fixture the same code was run outside signoff on the present cells, for all 8 seeds at tt (1501 s of ngspice CPU) and seeds 1 and 2 at ss. Every case that finished started within 0.5 ns.

| Run | Band 15 ramp (ns) | Band 15 release (ns) | Band 0 ramp (ns) | Band 0 release (ns) |
|---|---|---|---|---|
| tt, seed 1, earlier fixture | 0 | 0.114 | 0.046 | 0.241 |
| ss, seed 1, earlier fixture | 0 | 0.140 | 0 | 0.284 |
| ff, seed 1, earlier fixture | 0 | 0.095 | 0 | 0.207 |
| tt, seeds 1 to 8 | 0 | 0.087 to 0.188 | 0 to 0.072 | 0.209 to 0.442 |
| ss, seeds 1 and 2 | 0 | 0.105 to 0.193 | 0 to 0.037 | 0.236 to 0.424 |

At ff with the present fixture and cells, the band 15 ramp of seed 1 ran through at 4 ps, but its release case had not reached its first check after 30 minutes and was stopped. That case is open.

The ring often runs full swing before the supply reaches 90 %, and those cases read 0.

## Bias current under mismatch

The bias operating point moves widely with the seed. In the first form of this bench, at tt, vbn ranged from 0.304 V (seed 6) to 0.409 V (seed 2), and the band 15 period at code 64 from 157 ps to 366 ps (band 0 from 275 ps to 707 ps). Seed 6 reached the same point from the ramp and from the operating point, so this is a stable state and not a start-up fault. The weak-inversion core sets its current by about 120 mV over the degeneration resistor, and the offsets of its one- and two-fin PMOS mirror and four-fin diode add directly to that voltage.
