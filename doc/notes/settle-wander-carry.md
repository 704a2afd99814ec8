# Settling wander with the 1/128 tracking gain

**What failed.** With the 14-bit accumulator and the 1/128 tracking gain, the settling run at tt gave settle.wander_ps of 9.7 ps against the 5.6 ps project row (the specification's 20 ps row is met). The run was 130 reference cycles at a 2 ps maximum step on the first-loop ring (band 12, preset code 61, `signoff sim signoff/goovan.toml settle --corner tt`). Lock was reached by cycle 60, and the UP width at lock was 168.3 ps.

**Where it comes from.** The wander is not the slow limit cycle of the bang-bang path that the 1/32 gain gave. The needed DAC value at tt sat within a few 1/128 of code 61.0, so the delta-sigma put out code 61 nearly every cycle, with a rare 62 or 60. Each such code lasts one reference period, and one DAC LSB (5.4 MHz, 0.112 % of 4.8 GHz) held for 3.33 ns moves the divider edge by 3.7 ps. The trace shows these steps exactly:

| Reference edge after release | 96 | 97 | 98 to 114 | 115 | 116 to 122 | 123 |
|---|---|---|---|---|---|---|
| DAC code over the cycle before it | 61 | 60 | 61 | 62 | 61 | 62 |
| Divider less reference (ps) | 131 | 135 | 134 falling to 130 | 126 | 126 rising to 129 | 125 |

The proportional path takes 7 to 10 cycles to remove such a step. During that time the sampler keeps one sign, so the accumulator walks 7 to 10 steps of 1/128 across the integer, which brings the next carry of the opposite sign within 15 to 20 cycles. A 30-cycle window then holds one step of each sign, about 7.5 ps, plus the recovery.

A first-order delta-sigma bounds its own phase error to one LSB for one reference period (3.7 ps), but the loop removes the slow ramp between carries and keeps the steps, so the bound does not hold at the divider. A discrete-time model of the same loop in the work folder, not in the tree (recovery of 1/8 a cycle, one cycle of decision delay) put the worst 30-cycle wander at 7.5 ps for DAC fractions within about 2/128 of an integer and 4 ps at the median fraction. The plan's figure of 5.6 ps scaled the first loop's wander with the gain, which holds for the limit cycle but not for the carries.

On the redesigned ring (band 9, preset code 87) the needed value at tt fell near 85.5, the DAC alternated between 85 and 86 every cycle or two, and the wander was 4.2 ps. At ss (band 10, preset code 114) the DAC alternated between 113 and 114 and the wander was 3.4 ps. The row is therefore met or missed according to where the DAC fraction lands at each corner, which the settling run does not choose.

**What it needs.** The step per carry must shrink, either by a smaller DAC LSB (which the range budget does not allow with 7 bits) or by a carry that lasts less than a reference period. The second is tried in the note "Settling wander with the delta-sigma stepped on both edges".
