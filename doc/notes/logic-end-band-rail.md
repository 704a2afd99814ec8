# Controller: band 0 just inside reach ends in NO_BAND during acquisition

## What failed

The logic bench's case band0_inside_0p5pct starts the controller model at N = 10 with band 0 at DAC 0 running 0.5 % below 3.0 GHz, so the target needs code 3.2 of band 0. The loop is the bench's tt-like loop (bands of 6.6 % with a 20 % DAC span, sampler without offset), at 8 window phases spread over one reference period. With goovan_ctrl as of commit a3022eb, 5 phases locked on band 0 at code 3 and 3 phases (1/8, 2/8 and 5/8 of a period) ended in NO_BAND at cycle 670 after reset release, with the preset released.

| Phase | Reach check | Acquisition | Outcome |
|---|---|---|---|
| 0, 3/8, 4/8, 6/8, 7/8 | passed | from cycle 476 | lock at 2.40 µs on band 0, code 3 |
| 1/8, 2/8, 5/8 | passed | from cycle 476, code 0 reached at cycle 626 to 629 and held | NO_BAND at cycle 670 |

## Cause

Acquisition starts at code 64 and the gain stays at GAIN_ACQ while the ring is fast, so the code falls by half a code a cycle for about 150 cycles. The ring has been fast all that time, so its phase leads by several hundred picoseconds when the code passes 3.2. The code then runs on to 0 and stays there until the slow ring (0.5 % slow at code 0, 17 ps a cycle) has given the lead back. That takes longer than two windows. The rule added in commit a3022eb ends acquisition in NO_BAND when the accumulator is at the rail of band 0 or 15 at two window ends in a row, so this normal overshoot ends the start.

## Fix

The rail is now judged by frequency, not by time. While band 0 or 15 sits with its code at the rail, the controller sums the window counts' excess over 32 edges (the ring too fast for band 0, too slow for band 15). Contiguous windows add up to one long count, so a ring that fits gains at most the one edge of the window in which the overshoot reaches the rail, while a band short of reach gains steadily. Acquisition ends in NO_BAND, and lock is lost, when the sum reaches two edges. The same sum replaced the plain rail test for loss of lock, which would also have dropped a lock whose code sits between 0 and 1.

With this, every phase of band0_inside_0p5pct locks on band 0 at code 3 in 2.40 to 2.56 µs, and the top band 1, 2 and 3 % beyond reach still ends in NO_BAND at all 16 phases (run `signoff sim signoff/goovan.toml logic --corner tt`, failures 0 of 24 cases).
