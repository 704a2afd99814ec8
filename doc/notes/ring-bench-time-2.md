# Ring bench: time, second pass

The ring bench still runs the same points from the same starts and measures the same crossings: the two band-0 probes and the 32 sweep points in one ngspice session, the three kv points and band 8 at code 64 on their own, and the two range end points for each mismatch seed. What changed is the solver, where each transient stops and the step limit.

## Where the time went

We ran the decks of the CI run at tt, 0 °C, wire load x1 by hand with `rusage` after every transient.

- Device evaluation ("matrix load") took 90 % of the CPU, and factor and solve 7 %. The time follows the Newton iterations, 3.3 to 4.0 a time point.
- Each sweep point spent 200 to 320 iterations in source stepping for its operating point, 20 % of the sweep. The draws converge from their presets in 5.
- The step sat at its limit almost everywhere, 3 ps or 80 a period.
- A transient ran on for 17 % of its length after the last crossing it measures (15 to 18 % at the other corners), because its window was sized from a frequency 5 to 10 % under the point and for the worst phase of the first crossing.
- In iterations the sweep was about 60 % of the bench, the draws 30 % and the points inside a band 7 %.

## Changes

- Both decks use KLU. The operating point by source stepping takes 120 to 220 iterations instead of 300 to 450, and the factor and solve time halves. Every figure at tt, 0 °C came out within 0.002 % of the run before.
- Stage 4 crosses zero within 0.05 of a half period of k half periods from the start, in every run of the CI (all 12 corners, sweep, points and draws). A window now ends 0.1 of a half period after crossing 5 past tskip, for the slowest frequency of a range that holds the point and for any frequency in the range at which the first crossing moves past tskip. The sweep takes the range from the band below (its band step or its DAC span, 3 % either way, never under a point known to be slower), the points inside a band 5 % either side of the interpolated frequency, and the draws 10 % either side of the nominal point. The extrapolation missed by at most 1.1 % in the CI run and the draws fell within 6.4 %. The mean overrun fell from 17 % to 7 %. The step limit is still taken from the old, lower estimate, so the time steps are those of before.
- The step limit is 4 ps where 80 steps a period would be longer, in place of the 3 ps that the note on the ring bench's time in CI kept. It reads band 0 0.02 to 0.03 % low and no sweep point more than 0.06 % low. A sweep that stops with a time step too small now quits at once, and the bench resumes it at that band with 3 ps, from the state of the bands below, and goes on at 4 ps. A point that stops that way runs again at 3 ps.

In iterations at tt, 0 °C, the sweep fell from about 49 000 to 40 600 with KLU and the new windows, and to 37 200 with the 4 ps limit. A low draw fell from 1507 to 1211 transient iterations, while a high draw is unchanged (its step is already under 3 ps).

## What failed

- At 4 ps the sweep stops at ff, 0 °C, band 2, code 0, with a time step too small at vbp at 0.557 ns, with KLU as with the sparse solver, as the earlier note found. `chgtol=1e-16` carried it through, but took more iterations than 3 ps (1617 against about 1300 on the first probe), so the bench resumes at 3 ps instead (ff, 0 °C: "time step too small at band 2, resumed there at 3e-12 s").
- Fixed source stepping (`srcsteps` of 4, 10 and 20) lost the operating point ("Transient op failed"). `bypass`, `itl1` and `noopiter` left the iterations unchanged.
- The first run of the resumable sweep stopped at band 1 at tt with no simulation failure. tstop reaches tran with six digits, so a transient can end a few parts in a million short of the value the end check compared it with. The deck's own check now allows 1e-4, and the bench still checks every printed end time against its printed tstop to 1e-6.

- In the first resumed sweeps every code-127 point after the resumed band ran at 3 ps as well. The step limit was a vector made in the plot of the transient before, so after the next transient ngspice read the value left in the constant plot. The step limit now passes from band to band in a variable, as the other values do. The run at ff, 0 °C below has the fix.
- We also tried 70 steps a period above 3.6 GHz. The high bands read 0.02 to 0.04 % lower, the kv point moved from band 10, code 61 to code 62 at tt, 0 °C, so kv_ghz_per_v read 3.175 against 3.179 (0.13 %) and ring_power_mw 0.6805 against 0.6798, and the CPU did not fall measurably (454 s). We went back to 80 steps.

The resumed band runs at 3 ps while the band below it ran at 4 ps, so the step between them reads up to 0.04 points high. At ff, 0 °C this moved band_step_pct from 9.109 to 9.152 and overlap_pct from 54.55 to 54.30 (band 1 to 2).

## Figures

Bench runs at wire load x1 (`signoff sim signoff/goovan.toml ring --corner tt --at temp=0 --at wscale=1`, and likewise for the others) against the CI run of 2026-12-21. Every frequency of the sweep, the points and the draws stayed within 0.06 % of the CI run, seed by seed.

| Run | Sweep and points | Draws | f_low_ghz, nominal | band_step_pct | reach_margin_pct | CPU, s |
|---|---|---|---|---|---|---|
| tt, 0 °C | -0.055 to +0.002 % | -0.027 to 0 % | 2.112 to 2.111 | 9.343 to 9.335 | 4.681 to 4.682 | 447 |
| ff, 0 °C | -0.054 to +0.002 % | -0.041 to 0 % | 2.429 to 2.428 | 9.109 to 9.152 | 4.617 to 4.624 | 467 |
| ss, 0 °C | -0.059 to +0.002 % | -0.020 to 0 % | 1.878 to 1.878 | 9.554 to 9.543 | 4.540 to 4.562 | 481 |
| tt, 105 °C | -0.048 to +0.002 % | -0.031 to +0.032 % | 2.404 to 2.403 | 8.230 to 8.222 | 3.702 to 3.702 | 432 |

The other figures moved by at most one unit in their last printed digit, and overlap_pct by at most 0.02 points except at ff.

## Time

The machine ran 4 to 8 other simulations throughout, so no run was alone. On it the CI version of the bench took 668 s of CPU at tt, 0 °C, and the new one 432 to 481 s at the four corners above, 0.65 to 0.72 of that. The ff run includes the stopped band 2 and its 3 ps rerun. Scaled to the 6.1 minutes alone that the note on the ring bench's time in CI estimated for the CI version, the bench takes about 4.0 to 4.4 minutes alone, so it probably still misses its 4-minute budget by up to 10 %. The sweep deck by hand at tt, 0 °C took 302 s of CPU at 3 ps and 241 s at 4 ps on the same machine, for 8 % fewer iterations, so part of every such difference is the load.

What is left is the transient itself, which the figures fix: a draw must run from its own start to its fifth crossing, and the step is set by accuracy. Fewer steps a period in the high bands move the kv point (above).
