# Integral path: switch from acquisition to tracking gain

The integral path (goovan_integ) steps its accumulator by GAIN_ACQ (default 16/32 code) per reference cycle after release, and by GAIN_TRK (default 1/32 code) once the loop holds phase. The switch now waits until the sampler decisions alternate quickly, which happens only in lock. A slipping loop keeps the acquisition gain.

## Switch rule

The logic counts the length of the current run of equal decisions. At every sign change of samp it looks at the run that just ended:

- a run of at most SHORT_RUN = 4 decisions increments the short-run count;
- a longer run clears it;
- the sign change that brings the count to two selects GAIN_TRK, and the decision taken at that sign change already steps by GAIN_TRK.

The gain then stays at GAIN_TRK until hold or reset. Both return to GAIN_ACQ and clear the counters. The first decision after a release starts a run and is never a sign change, whatever the last decision before hold was.

| Register | Bits | Content |
|---|---|---|
| run_length | 3 | equal decisions in a row, 0 until the first decision after release, saturates at 7 |
| short_runs | 2 | sign changes in a row that ended a short run, held at 2 in tracking (2 selects GAIN_TRK) |

The run counter must saturate. A 3-bit counter that wraps would see a slip run of 12 as a run of 4.

## What failed

The earlier rule switched to GAIN_TRK at the first sign change of samp. At N = 16 with the kept band 3 % fast at code 64, the proportional path can correct only about 0.9 % of frequency, so the loop slips cycles. samp is then high for roughly half the beat period and low for the other half, in runs of 10 to 20 cycles. The first of these sign changes dropped the gain to 1/32 code per cycle while the ring was still about 20 codes off, and 20 codes at 1/32 code per cycle take 640 cycles (2.1 µs), against 0.4 µs budgeted for acquisition.

The cause is that one sign change does not tell a slip from lock. In lock the proportional path holds phase and, at GAIN_ACQ, the decisions alternate within a few cycles. While the loop slips, every run is longer than that.

## Tests

The known-answer tests in tests/test_integ.py run the logic in Icarus and compare every accumulator step with the expected gain and sign. The random-vector test compares 3000 cycles with a Python cycle model that follows the same rule. The co-simulation demo deck now has two long runs of samp followed by two short ones, and the test reads the DAC code of every cycle from ngspice and compares it with the same model.

| Test | Decisions after release | Expected steps (1/32 code) |
|---|---|---|
| alternating decisions | 1 0 1 0 1 0, then 12 ones and 3 zeros | +16 −16, then ±1 from the third decision on, also through the long run |
| slipping cycles | runs of 12 high and 12 low, 5 sign changes, then 1 0 1 0 | ±16 throughout the slip, then +16 −16 +1 −1 |
| long run between short runs | runs of 3, 6, 3, 3, 3 | ±16 for the first four runs, +1 in the fifth |
| short-run limit | runs of 4, 4, then 1 1 | +1 +1 at the end |
| short-run limit | runs of 5, 5, then 1 1 | +16 +16 at the end |
| hold or reset after the switch | 1 0 1 0, restart, 1 0 1 0 | +16 −16 +1 −1 both before and after the restart |

`python3 -m pytest tests/test_integ.py` was run after `make cosim` rebuilt the co-simulation library, and all 25 tests passed. No closed-loop run with the new rule has been made yet.
