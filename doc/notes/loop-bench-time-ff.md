# Loop bench time at ff

**What failed.** In the CI run of 2026-12-21 the `loop` bench took 3016 s of wall time and 2960 s of CPU at ff, against a budget of 15 CPU minutes a corner and a time-out of 100 minutes. tt took 1209 s of CPU and ss 1023 s in the same run.

| Pass at ff (CI run) | Charge tolerance | Time points | CPU |
|---|---|---|---|
| Band search (band 8, code 50) | 1e-14 | | 101 s |
| First probe (4.7756 GHz) | 1e-14 | 1991 | 122 s |
| Second probe at code 54, stopped at 1.84 ns | 1e-14 | 628 | 257 s for both tries |
| Second probe again (4.8105 GHz) | 1e-15 | 3400 | |
| Run with the step (25.5 ns) | 1e-15 | 13337 | 977 s |
| Run without the step (35.5 ns) | 1e-15 | 18464 | 1503 s |

No locked run was spent at 1e-14 there, because the pair already started at the tolerance that the second probe needed. The time went into the two locked runs at 1e-15, which took 1.8 times the time points a nanosecond of the same runs at tt with 1e-14.

**Where 1e-14 stops.** We ran the two locked runs of the CI setting (band 8, code 54, the divider edges of its 1e-15 probe) at 1e-14 by hand (build/w_loopt/exp/st14 and sd14). Both stopped with "Timestep too small" well into the run, after 351 and 463 s of CPU:

- The run with the step stopped at 18.53 ns, on the divider edge of the fifth released cycle.
- The run without it stopped at 15.07 ns, 35 ps after the fourth released reference edge, with singular-matrix warnings at a node of the detector (xpfd.nrn2) just before.

The second probe had stopped the same way on its first divider edge, at a node of the pump (xcp.nsd). Every stop falls on an edge of the detector or the pump, and they come late as well as early in a run, so a locked try at 1e-14 at ff wastes most of its run. Trying 1e-14 first for the locked runs would have cost about 800 s more at ff, so the pair still starts at the tolerance the probe needed.

**Cause of the cost.** The tighter tolerance is needed only on those edges, but 1e-15 holds the step short on every ring edge of the whole run. The ring, the dividers and the output buffer switch about 16 times a reference period, while the detector, the pump and the sampler act only near the reference edges.

**Fix.** The locked runs now have a level between the default and 1e-15. The deck's `.options` line keeps 1e-14, and a nonzero deck parameter `edge_chgtol` makes the control section stop and resume the transient, with the charge tolerance at edge_chgtol:

- from the start to 450 ps after the first reference edge (reset burst, preset and first held edge)
- from 100 ps before to 450 ps after every later rising reference edge, which covers the UP pulse, the divider edge and the reset of the detector
- from 50 ps before to 150 ps after every falling reference edge, where the sampler decides

That is about a quarter of each reference period. The tries are now 1e-14, then 1e-14 with 1e-15 near the edges, then 1e-15, then 1e-16. A probe has no reference edges and skips the second level. The locked runs start at the first level that is as tight near the edges as the probe needed, so at ff they start at the new level. tt and ss, whose probes pass at 1e-14, run as before.

ngspice logs each stop as "doAnalyses: pause requested", which the shared error check reads as a failure. The bench therefore checks a run with edge windows again with only those lines taken out, and still fails it on any other error line or when it stops short of its end time.

## Runs

Locked runs by hand from the CI setting at ff, on a machine running 7 to 8 other simulations (build/w_loopt/exp). The CPU times depend on the load, so the time points are the better measure.

| Run | Tolerance | Time points | CPU | Figures |
|---|---|---|---|---|
| With the step | 1e-15 (CI run) | 13337 | 977 s | |
| Without the step | 1e-15 (CI run) | 18464 | 1503 s | correction_pct 66.91, spur_dbc −33.56, power_mw 2.226 |
| With the step (wst) | 1e-14, 1e-15 near the edges | 9512 | 820 s | |
| Without the step (wsd) | 1e-14, 1e-15 near the edges | 13056 | 1180 s | correction_pct 64.3, spur_dbc −34.32, power_mw 2.227 |

The edge windows cut the time points of the locked runs by 29 % and neither run stopped. The correction moves by 2.6 points and the spur by 0.8 dB. The ring runs a little slower at 1e-14 between the edges, so the offsets without the step rise from 117 to 161 ps over the ten cycles, against 112 to 135 ps at 1e-15, and the UP pulse from 147 to 191 ps.

Narrower windows do not buy much. With 300 ps after the rising edge, 50 ps before it, and 50 ps before to 100 ps after the falling edge, the run with the step took 9033 time points instead of 9512 (build/w_loopt/exp/nst), and its offsets moved by 1 to 3 ps. We kept the wider windows.

Whole bench runs with the change, `signoff sim signoff/goovan.toml loop --corner CORNER --out build/w_loopt/CORNER`, two at a time on a machine running 6 to 8 other simulations. At tt and ss every run passed at 1e-14, as before, so their runs and figures are unchanged.

| Corner | Setting | Locked runs | Time points, probes and locked runs | CPU in all | Figures |
|---|---|---|---|---|---|
| ff, CI run | band 8, code 54 | 1e-15 | 37820 | 2960 s | count_error 0, correction_pct 66.91, spur_dbc −33.56, power_mw 2.226 |
| ff | band 8, code 54 | 1e-14, 1e-15 near the edges | 28589 | 2370 s | count_error 0, correction_pct 64.26, spur_dbc −34.32, power_mw 2.227 |
| tt | band 10, code 47 | 1e-14 | 19236 | 1063 s (CI run 1209 s) | count_error 0, correction_pct 108.9, spur_dbc −37.36, power_mw 1.896, as in the CI run |
| ss | band 11, code 74 | 1e-14 | 18166 | 941 s (CI run 1023 s) | count_error 0, correction_pct 73.91, spur_dbc −51.63, power_mw 1.714, as in the CI run |

The locked runs at ff gave the same offsets as the runs by hand, so the figures at that setting do not depend on the load. At ff the bench now needs 80 % of the CPU of the CI run, 2370 s at this load. The run with the step at 1e-15 took 1076 s beside one other simulation (note on the loop bench's time under CI load), so a bench run alone would save little over these figures, and the ff bench stays over its budget of 15 CPU minutes while it fits in half its time-out of 100 minutes.

A held run of 3 ns at 1e-15 with ngspice's statistics (build/w_loopt/exp/stt and sff) shows where the CPU of a time point goes. At both corners a Newton iteration took 9 ms, 91 % of it in loading the devices, an accepted time point took five iterations, and a quarter of the time points were rejected. ff took 18 % more accepted time points than tt over the same 3 ns. In the whole bench runs the locked runs at ff took 86 ms of CPU a saved time point and those at tt 51 ms, in the same hours. We have not found what makes that difference.

## Still open

- The ff bench stays over its budget. The next saving has to come from the iterations of a time point at ff (a quarter of the time points are rejected) or from the run without the step, which holds 58 % of the locked time points.
- The second probe at ff still fails once at 1e-14 and reruns its whole 6.5 ns at 1e-15 (628 and 3400 time points), because a held probe has no reference edges to tighten around.
