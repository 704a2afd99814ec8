# Agreement bench over its time-out

The agreement bench fits the loop model at N = 16 to the corner's block decks, runs the whole transistor loop with and without a 20 ps reference step, and runs the model from the same start. Its budget is 20 CPU minutes a corner when run alone.

## What failed

In the CI run of 2026-12-21 the bench overran its 20-minute time-out at every corner and printed no figure. A bench run at tt on the same blocks (`signoff sim signoff/goovan.toml agreement --corner tt`) showed where the time went before it was stopped:

| Part | CPU |
|---|---|
| Band search on the model's ring decks, with the sampler, pump, detector, node and divider decks | 218 s |
| Probe of the held loop at code 28 (4.9321 GHz) | 94 s |
| Second probe at code 12 (4.8340 GHz) | 97 s |
| Run with the step, 53.8 ns | not finished (579 s on the earlier gm) |
| Run without the step, 53.8 ns | not started (606 s on the earlier gm) |

## Cause

- The two transistor runs are nearly all of it. The step came at the fourth released edge, so each run held 14 released reference edges.
- The model's band search ends on the highest band whose code reaches 10, and extrapolates the code from the DAC gain at code 64. In band 11 that code (28) ran the held loop at 4.93 GHz, so a second probe was always needed.

## Fix

- The step now comes at the second released edge, as in the loop bench, and both runs end ten cycles after it (11 released edges, 39.0 ns at tt instead of 53.8 ns). The release transient stays in both runs and drops out of their difference.
- The bench takes its band and code from the loop bench's own search (`transistor_loop.find_setting`), whose tuning deck landed within a code of the held loop at tt (band 10, code 47, 4.7931 GHz held), so one probe did.
- The gains run starts from the tuning deck's vring at that band and code, and the model's other block decks are run once at that vband.
- The bench prints the CPU of each part.

## Runs

Bench runs (`signoff sim signoff/goovan.toml agreement --corner C`) on a machine running 7 to 10 other simulations on its 8 cores, so the CPU times read high for a bench alone. Each was stopped during its run without the step, by the 20-minute time-out or, for the second tt run, by hand a few minutes before it. That run was then made by hand with the same deck:

| Part | tt, first run | tt, second run | ss |
|---|---|---|---|
| Band search (tuning deck, five runs) | 92 s | 68 s | 76 s |
| Probe | 113 s (code 47, 4.7931 GHz) | 87 s | 82 s (band 11, code 74, 4.8050 GHz) |
| vring and gains runs, sampler, pump, detector, node and divider decks | about 160 s of wall time | about 125 s | about 117 s |
| Run with the step, 39.0 ns | 596 s (11,010 points) | 621 s | 461 s |
| Run without the step, by hand | 532 s | not run again | 490 s |
| In all | about 1,440 s | about 1,430 s | about 1,230 s |

So the bench still overruns its 20-minute time-out under load, at tt by about four minutes and at ss by a little. The run with the step cost 54 ms a time point at tt, against 39 ms a point in the loop bench's runs of the same deck under a lighter load. At 39 ms a point the tt bench would need about 1,100 s alone. We could not measure it alone on this machine.

At ff (band 8, code 50, 4.7756 GHz at the first probe, 116 s) the second probe at code 54 stopped short at the default charge tolerance and went through at 1e-15 (235 s with the failed try), as in the loop bench. Its run with the step, at 1e-14 with 1e-15 near the reference edges, had not ended when the time-out stopped the bench, 20 minutes in.

A maximum step of 6 ps in place of 4 ps would cut the points, but the run with the step then stopped at 21 ps with "Timestep too small", at the start from the presets, so we kept 4 ps.

## Still open

- The bench is at or over its budget of 20 CPU minutes at tt, and once the tt, ss and ff runs are each within it, its time-out can go to 40 minutes.
- At ff the loop deck needs a charge tolerance of 1e-15 for most runs (note on the loop bench time under CI load), which about doubles the two locked runs, so the ff bench cannot meet the budget with the present deck.
- The held time before the release (about 5.2 ns before the first released edge) and the 6.5 ns probe are set by the loop bench's code, which this bench shares.
