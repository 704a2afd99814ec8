# Loop bench over its CPU budget

**What failed.** At the review of the first loop, run beside four other benches, the `loop` bench did not finish in its 30-minute time-out. The band search and probes took 7 minutes, the run with the step 13, and the run without it was still going. Its budget is 15 CPU minutes a corner when run alone.

**Cause.** Each run held the loop for about 8 ns and then ran 26 reference cycles (20 locked before the step, 6 after), about 96 ns of the whole loop at a 2 ps maximum step, twice. The band search ran five ngspice sessions of 3 ns ring runs at a 1 ps step, and the probe ran 9 ns, often twice.

**Fix.** The figures and their meaning are kept: the loop starts in lock, runs ten reference cycles on transistors after the release, the reference moves 20 ps later at the fifth of them, and the correction is the difference of a run with and a run without the step. What changed:

- Four locked cycles before the step instead of 20. The difference of the two runs removes the settling they share, so the extra cycles only bought a spur window. The spur and the power are now read from the run without the step, between the second and the last reference edge (eight reference periods).
- The reference is placed from the probe's last divider edge and the held ring frequency, with one held reference edge before the release, so the release comes about 1.5 ns sooner.
- The probe runs 6.5 ns, and the ring frequency is read from its last 2 ns of ckp edges rather than from three divider edges.
- The band search bisects on code 64 with 2 ns runs at a 4 ps step, then measures one end code of the chosen band for the code step, five points in all instead of eight. Its deck uses KLU and skips gmin stepping, which never found the operating point and took four times as long as the source stepping that did.
- The maximum step is 4 ps, and the loop deck uses KLU. At 6 and 8 ps the held loop stopped with "timestep too small" within 21 ps of the preset start (tt, band 12), so 4 ps is the largest step that starts.
- Each pass prints its CPU time on stderr.

The 4 ps step was checked against 2 ps at tt by running the whole bench both ways. At 2 ps the code came out one lower (80 against 81) and the figures were count_error 0, correction_pct 112.1, spur_dbc −32.4 and power_mw 1.86, against 0, 113.9, −32.6 and 1.87 at 4 ps. The held ring ran 0.1 % faster at 2 ps over 16 ns. The two 2 ps runs took 670 and 654 s of CPU.

## Runs

The ring and the DAC were reworked while this was done, and the whole loop grew from about 500 to about 1050 devices, which more than doubled the CPU a nanosecond. The runs below were taken on a machine running 15 to 19 other simulations, so their CPU times are high for a bench run alone. The band search and the probes ran under `signoff sim signoff/goovan.toml loop --corner CORNER`, which at that load would have run past its 30-minute time-out, and the two locked runs were then finished from its second probe by the same functions outside signoff.

| Pass | ss (band 11, code 59) | tt (band 9, code 81) |
|---|---|---|
| Band search, five ring points | 73 s | 74 s |
| First probe | 66 s (4.834 GHz at code 67) | 75 s (4.825 GHz at code 86) |
| Second probe | 66 s (4.795 GHz) | 73 s (4.798 GHz) |
| Run with the step (40.5 to 40.7 ns) | 377 s | 497 s |
| Run without the step | 461 s | 541 s |
| In all | 1043 s (17.4 minutes) | 1260 s (21.0 minutes) |

At ss the figures were count_error 0, correction_pct 107.3, spur_dbc −36.8 and power_mw 1.71. At tt they were count_error 0, correction_pct 113.9, spur_dbc −32.6 and power_mw 1.87. The bench is still over its budget at this load, and the two locked runs take 80 % of it, so the next saving has to come from the device count of the ring and the DAC rather than from the bench.

The spur is now read while the integral path is still settling. In both runs the UP pulse grew from 155 to 216 ps over the first six released cycles before it came back towards 167 ps, so the pump ripple in the spur window is larger than at lock and the figure errs high.
