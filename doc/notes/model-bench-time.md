# Model bench time

The model bench fits the loop to the corner's block decks and then runs the edge-by-edge model with goovan_integ under cocotb and Verilator, 16 tones at each of four N, 451 reference cycles a tone. Its budget is 10 CPU minutes a corner when run alone, and we aim at 8.

## What failed

In CI the bench took 782 to 820 s of CPU a corner. Alone at tt it took 524 s (8 min 44 s of user time), with the figures bw_min_mhz = 16.65, bw_max_mhz = 22.96 and peaking_db = 1.567.

The line "model with the logic: ... s CPU with Verilator" was read as the cost of the model and the logic. It added the CPU of every child process since the bench started, so it held the block decks as well. The parts, measured at tt:

| Part | CPU |
|---|---|
| Block decks | 498 s |
| Ring decks, 16 runs | about 400 s |
| Other decks (sampler 33 to 41 s, 28 DC points of about 1 s, detector 16 s, divider 12 s, pumps and nodes) | about 100 s |
| Verilator build of goovan_integ | about 26 s |
| cocotb run, 28,864 reference cycles | 10 to 11 s |

A ring run costs about 8 s to start and 13 ms a time point, so 34 s for a gains run of 1.65 ns and 22 s for 0.85 ns (hand runs with `rusage`). The edge loop in Python and the cocotb bridge are not where the time goes.

## Cause

Only six ring runs feed the parameters (bands 0 and 15 at code 64, and one gains run at each N), but the band search made sixteen. Its first guess came from interpolating the logarithm of the frequency between bands 0 and 15. The ring's frequency is close to linear in band and flattens near band 15, so the guess sat one or two bands high at every N. A band under the DAC's range then took a gains run at code 64 and a second one near code 0 before the band moved down.

| N | Bands run at tt | Band taken |
|---|---|---|
| 10 | 4 (codes 64 and 0), 3 | 3 |
| 12 | 7 (codes 64 and 0), 6 | 6 |
| 14 | 10 (codes 64 and 0), 9 (codes 64 and 9), 8 | 8 |
| 16 | 12 (codes 64 and 0), 11 | 11 |

## Fix

The band search of the model bench now takes, for each N, the highest band whose code reaches 10, the low end of the range. That is the band the old search ended on at tt, ss and ff in the bench runs of the final blocks. The gains, the fitted parameters and the jitter transfer run as before. What changed:

- The guess interpolates linearly over every ring point measured so far, with the ring at code 10 taken as 0.94 of the ring at code 64 (0.930 to 0.943 at tt).
- A band whose code from the gains at 64 falls under 10 moves down at once. The DAC's gain falls towards code 0, so the code from gains near 0 can only be lower, and the second gains run is left out.
- The band above the one taken is checked by a run at code 10 over the first 0.85 ns of a gains run, without the test current. If that ring is already above the target, the band is out.
- The bench prints the CPU of each deck, the logic's own CPU and the total.

The agreement bench keeps the old search at N = 16.

## Runs

`signoff sim signoff/goovan.toml model --corner C`, with 8 to 11 other simulations sharing the 8 cores, so the CPU times read high for a bench alone. The runs before the change at ss and ff are those of the same blocks from earlier in the day.

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Ring runs (gains and grid, checks at code 10) | 16 | 7, 3 | 18 | 11, 1 | 14 | 8, 3 |
| Block decks | 498 s | 382 s | 691 s | 455 s | 649 s | 513 s |
| Model with the logic | 26 s | 36 s | 36 s | 44 s | 31 s | 39 s |
| CPU in all | 524 s | 419 s | 727 s | 500 s | 680 s | 553 s |
| bw_min_mhz | 16.65 | 16.65 | 16.64 | 16.64 | 16.38 | 16.38 |
| bw_max_mhz | 22.96 | 22.96 | 19.18 | 19.18 | 21.37 | 21.37 |
| peaking_db | 1.567 | 1.567 | 1.702 | 1.702 | 1.495 | 1.495 |

The bands and codes taken, and every fitted parameter line, are the same before and after at each corner. The ss run used a first guess of 0.95 of code 64 for the ring at code 10. At 0.95 the ff run took 13 ring runs (612 s of block decks, 648 s in all) because it started N = 10 at band 1, and the guess was lowered to 0.94, which changes no band tried at tt or ss when replayed on their ring points.

The guess still lands one band high at N = 14 at tt, at N = 12, 14 and 16 at ss and at N = 14 at ff, because it interpolates towards band 15, where the ring flattens. At ss two of those bands need a second gains run near their code (bands 7 and 10), as before.
