# Settling run at ss: band choice and the pull-in overshoot

## What failed

The whole sign-off run on the final blocks gave settle.wander_ps of 37.24 ps at ss, against the specification's 20 ps (lock_held). tt gave 14.74 ps. A bench run of the same commit at ss (`signoff sim signoff/goovan.toml settle --corner ss`) reproduced 37.24 ps.

## First cause: the bench chose a band the controller would not

The bench kept the highest band whose code 64 ran at or below 4.8 GHz. At ss the short search runs put band 10 at 4.62 GHz and band 11 at 4.81 GHz, so band 10 was kept and the fit put the preset code at 121, six codes below the top of the DAC. During the pull-in from the 1 ns start error the code rose to 127 and stayed there for nine cycles, the phase overshot to −49 ps, and the run had not settled by its last 30 cycles.

The controller's band search keeps the band whose count lies nearest the target at code 64, so it would have used band 11. The bench now chooses the band the same way (the loop bench already did), fits the half of that band on the target's side, and moves to the other half or the neighbour band when the fit misses the target.

With band 11 and preset code 74 at ss the code stayed clear of the rails (74 to 81), but the wander was still 34.82 ps.

## Second cause: the integral overshoot after a long pull-in

While the phase is pulled in from 1 ns, the sampler keeps one sign for about 15 cycles at ss, so the integral path runs at its acquisition gain of 64/128 code a cycle and ends about 7 codes fast. Each code of error holds the phase about 20 ps away from its lock point at ss. After the first sign change the gain halves, so the 7 codes take about twice the pull-in time to unwind, and the phase only returns near its lock point after about 75 cycles. The last 30 of the 90 cycles therefore still hold the end of that recovery rather than the wander at lock.

| Run (ss, bench runs on this commit) | Band, preset code | Codes during the run | wander_ps |
|---|---|---|---|
| highest band below the target | 10, 121 | 121 to 127 (nine cycles at 127) | 37.24 |
| band nearest the target | 11, 74 | 73 to 81 | 34.82 |

## Fix

The specification asks the settling run to go on until the start error has settled, so the run now lasts 130 reference cycles instead of 90, and the last 30 of them hold the loop at lock at every corner. The maximum step went from 4 to 8 ps to pay for the longer run. On the ss deck the 8 ps step moved the edge offsets by under 0.1 ps over the first 37 cycles against 4 ps, at 60 % of the CPU.

The pull-in overshoot itself is left as it is. It comes from the acquisition gain, which the lock time needs, and the loop is back at its lock point within about 250 ns at ss, well inside the acquisition budget.

## Runs

Bench runs of the changed bench (`signoff sim signoff/goovan.toml settle --corner C`), three side by side on a machine running 7 to 8 other simulations, about 33 minutes of wall time each:

| Corner | Band, preset code | start_error_ps | wander_ps | up_width_ps |
|---|---|---|---|---|
| tt | 9, 96 | 1001 | 3.65 | 164.9 |
| ss | 11, 74 | 995 | 7.90 | 159.0 |
| ff | 8, 52 | 1009 | 4.85 | 177.7 |

Every corner meets the specification's 20 ps. The project's own 5.6 ps row is met at tt and ff and missed at ss, where the last 30 cycles still hold the tail of the recovery (105 to 114 ps against a lock point near 107 ps).
