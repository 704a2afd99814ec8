# Sampler: trim range and step

The sampler trims its offset with switched input fingers beside a StrongARM input pair, set by a SAR while vp is preset to vmid.

## What failed

The 4-bit trim on a 64-fin pair had steps of about 1.1 mV and reached +9.4 mV and -7.3 mV at tt with no mismatch. The design review measured a sampler offset of 3.4 mV rms over 8 seeds, so the trim reached only 2.3 sigma downward. Its half step of 0.55 mV alone moves the lock point by 6 ps at tt and 13 ps at ff, where each millivolt is worth about 24 ps.

## Fix

The trim has five bits. Bits 0 to 3 add 1, 2, 4 and 8 units of finger on the vp side when set and bit 4 adds 16 units on the vmid side when clear, so at code 16 neither side has a finger on and the latch is symmetric. A 2-fin finger against the 64-fin pair gave 1.1 mV, so the step follows the ratio of unit to pair width. We first widened the pair to 96 fins with a 2-fin unit, and then, to halve the weight spread of the fingers (see the note on the trim gap), to 192 fins with a 4-fin unit and a tail of twice the width. The pair's own offset is then about 2.6 mV rms at 25 mV for one fin. A ramp of vp through vmid in 0.5 mV steps (1 ns clock, no mismatch) gave these thresholds:

| Pair and unit | Corner | Code 0 | Code 16 | Code 31 | Step |
|---|---|---|---|---|---|
| 112 fins, 2 fins | tt | +9.1 mV | +0.1 mV | -8.4 mV | 0.56 mV |
| 96 fins, 2 fins | tt | +10.6 mV | +0.1 mV | -9.9 mV | 0.66 mV |
| 96 fins, 2 fins | ff | +10.6 mV | +0.1 mV | -9.4 mV | 0.65 mV |
| 192 fins, 4 fins | tt | +10.6 mV | +0.1 mV | -9.9 mV | 0.66 mV |

The trim spans about 10 mV each way, nearly 4 sigma of the pair's offset. The pfd_cp bench trims every seed at every corner and fails if the threshold after trim cannot be found.
