# Ring: static state and latch strength

Each stage has a main inverter on each side and a latch of two cross-coupled inverters between its outputs. The single-ended path through the four stages is a loop of eight inverters, so it has a static solution: both outputs of a stage equal, high in stages 1 and 3 and low in stages 2 and 4. Only the latches oppose it. They must be strong enough to make that state unstable, and they slow the ring, so the main inverters were scaled down to keep the band plan.

## Test

A scratch deck holds the bias and the ring with its real loads (div2 on ckp, outbuf on both outputs) and the band bits set. The operating point is computed with the ring nodes held in the static state (0.30 V for high, with n1 5 mV below p1), and the transient releases them. A state that is unstable leaves within a few hundred picoseconds, and one that is stable keeps p1 and n1 equal to the last digit.

## What failed

| Latch against main NMOS (copies and fins) | tt band 0 | ss band 0 | ss band 15 |
|---|---|---|---|
| 38 x 1 against 76 x 2 (a quarter) | stays, p1 = n1 = 0.26 V | stays | not run |
| 76 x 1 against 76 x 2 (a half) | leaves between 1 and 2 ns | leaves between 1 and 2 ns | not run |
| 58 x 1 against 58 x 2 (a half) | leaves between 1 and 2 ns | leaves between 1 and 2 ns | stays, p1 = n1 = 0.27 V |
| 66 x 1 against 44 x 2 (three quarters) | leaves within 0.5 ns | leaves within 0.5 ns | leaves within 0.5 ns |

The quarter-strength latch was the design of every ring bench run up to that point, so those runs only show that the ring oscillates from a good preset, not that it starts from any state.

## Fix

The latches have three quarters of the main NMOS drive. With 66 latch copies of one fin against 44 main copies of three (PMOS) and two (NMOS) fins, the ring left the static state within 0.5 ns and ckp swung rail to rail between 3 and 4 ns at bands 0 and 15 at tt, ss and ff (six runs). The stronger latch slowed the ring by about 17 % at a given current (76 copies with a half-strength latch against a quarter), which the smaller main inverters recover.

The final ring has the same ratio at 63 and 42 copies, a 3 % step up in frequency for margin at the top of the ss range. Of the six cases only ss band 15, the one that failed with the half-strength latch, was rerun at these sizes, and it left the static state within 0.5 ns.
