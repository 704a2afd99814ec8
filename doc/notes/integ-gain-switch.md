# Integral path: gear shifting from acquisition to tracking gain

The integral path (goovan_integ) steps its 14-bit accumulator (7 integer and 7 fractional bits) by GAIN_ACQ (default 64/128 code) after release, hold or reset, and halves the step at every sign change of samp until it reaches GAIN_TRK (default 1/128 code). A first-order delta-sigma on the 7 fractional bits adds a carry to the integer code, so the DAC code averages to the accumulator within 1/128 code. The step of each decision is

    gain = max(GAIN_ACQ >> shift, GAIN_TRK)

where shift counts the sign changes since release. The counter stops once GAIN_ACQ >> shift is at or below GAIN_TRK, or at 7. With the defaults the steps are 64, 32, 16, 8, 4, 2 and 1 over six sign changes. The shift rounds down and the floor is GAIN_TRK, so GAIN_ACQ = 5 with GAIN_TRK = 1 gives 5, 2 and 1.

We halve instead of switching in one go because the proportional path answers a DAC step only after 5 to 10 reference cycles. A bang-bang integral path therefore overshoots the lock point by about the gain times that delay. Halving at each sign change makes every overshoot half as large as the last.

- The decision at a sign change already steps by the halved gain.
- The first decision after release is never a sign change, whatever the last decision before hold or reset was.
- Hold and reset clear the shift, so the next release starts again at GAIN_ACQ.

| Register | Bits | Content |
|---|---|---|
| decided | 1 | set by the first decision after release |
| shift | 3 | halvings of GAIN_ACQ so far, 7 at most, so a GAIN_TRK of 0 cannot wrap it |

## Earlier rules

The first rule switched to GAIN_TRK at the first sign change of samp. At N = 16 with the kept band 3 % fast at code 64, the proportional path can correct only about 0.9 % of frequency, so the loop slips cycles. samp is then high for roughly half the beat period and low for the other half, in runs of 10 to 20 cycles. The first of these sign changes dropped the gain to 1/32 code per cycle (the accumulator then had 5 fractional bits) while the ring was still about 20 codes off. At that gain, 20 codes take 640 cycles (2.1 µs), against 0.4 µs budgeted for acquisition.

The second rule switched only once two consecutive sign changes had each ended a run of at most 4 decisions. It never engages in lock. In the closed-loop settling run at tt (bench settle, with the transistor detector, pump, filter, gm, sampler and DAC around the fitted ring), the phase error settled and the DAC code then swung between 103 and 115 at a gain of 1/2 code in a limit cycle with runs of about 20 equal decisions. The long runs come from the delay of the proportional path described above. The phase wander over the last 30 cycles was about 90 ps peak to peak against the 20 ps limit, and the gain never dropped.

## Still open: slipping cycles

Gear shifting does not tell a slip from lock either. A loop that slips cycles changes sign at every half beat, so it halves its gain there as well and, with the default gains, reaches GAIN_TRK after six half beats, which is the failure of the first rule a little later. The slipping case needs the window count of the controller, which must return the gain to GAIN_ACQ when a window count is off by more than one. That part of the controller is not built yet. The integral path has no input to clear the shift alone, and hold clears it but also loads the preset code.

## Tests

The known-answer tests in tests/test_integ.py run the logic in Icarus and compare every accumulator step with the expected gain and sign. The random-vector test compares 3000 cycles with a Python cycle model of the same rule. The co-simulation demo deck releases into four high decisions, changes sign at six edges to take the gain down to 1/128 code, and ends with a hold. Its test reads the DAC code of every cycle from ngspice and compares it with fixed codes and with the same model.

| Test | GAIN_ACQ, GAIN_TRK | Decisions after release | Expected steps (1/128 code) |
|---|---|---|---|
| alternating decisions | 64, 1 | 1 0 repeated 6 times, then 12 ones | +64 −32 +16 −8 +4 −2, then ±1, and +1 through the long run |
| slipping cycles | 64, 1 | runs of 12 high, 12 low, 12 high | +64, −32, +16 for each run |
| floor of the shift | 5, 1 | 1 0 1 0 1 0 | +5 −2 +1 −1 +1 −1 |
| floor at GAIN_TRK | 5, 3 | 1 0 1 0 1 0 | +5 −3 +3 −3 +3 −3 |
| higher floor | 64, 2 | 1 0 repeated 4 times | +64 −32 +16 −8 +4 −2 +2 −2 |
| no gear shift | 128, 128 | 1 0 1 0 | +128 −128 +128 −128 |
| largest gain | 128, 1 and 128, 0 | 1 0 repeated 10 times | +128 −64 +32 −16 +8 −4 +2 −1, then ±1 |
| hold or reset | 64, 1 | 1 0 1 0 1 0, restart, 1 0 1 0 1 0 | +64 −32 +16 −8 +4 −2 before and after the restart |

The delta-sigma test holds the accumulator alternating between two values (fractions from 1/128 to 64/128) and checks that in every window of 128 cycles the mean code is within 1/128 of the mean accumulator, with the difference equal to the change of the error register. The saturation tests run the accumulator into 0 and into 127 + 127/128, where the carry must not wrap the code.
