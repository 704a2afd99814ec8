# Sampler: trim gap under mismatch at ff

The pfd_cp bench trims the sampler with its 5-bit SAR and then finds the ref-to-div offset at which the trimmed sampler's decisions split evenly. The lock point must lie within 25 ps of the net-zero-charge offset on every seed.

## What failed

At ff, seed 6 put the lock point 25.9 ps late, 0.9 ps over the limit. The other 23 seeds over tt, ss and ff lay between -0.9 and +17.3 ps. The SAR ended at code 19 and the threshold with vp free was +1.93 mV instead of between 0 and one step (0.66 mV), and at ff each millivolt of threshold moves the split point by about 15 ps in this bench.

A scratch copy of that seed's deck, with vp free and the pump off, swept the input at the SAR's timing. Code 19 read low up to +1.5 mV and high at +2.0 mV, and code 20 read high already at 0 mV. So the threshold falls by more than 1.7 mV from code 19 to code 20, where the 8-fin finger of bit 2 replaces the 2-fin and 4-fin fingers of bits 0 and 1. The trim fingers are small, and at 25 mV for one fin a 2-fin finger's threshold spreads by 18 mV, which is a third of its current. The binary weights then leave gaps of more than a step at the major transitions, and the SAR can end up to the size of the gap above the threshold. The same sweep with a 1-fin preset switch, and with the pump on, gave the same threshold, so neither the preset switch nor the pump causes it.

## Attempt

We doubled the pair to 192 fins and every finger to 4 fins a unit, which keeps the step at 0.66 mV (same ratio, ramp at tt) and cuts the spread of each weight by the square root of 2. The pfd_cp bench then gave these ranges over 8 seeds.

| Corner | Lock point less net-zero-charge offset | Trim code running less quiet |
|---|---|---|
| tt | -5.3 to +5.0 ps | 0 to 1 |
| ss | -8.3 to -1.7 ps | 0 |
| ff | -1.9 to +20.6 ps | 0 to 2 |

The lock point now meets its row at ff, with seed 6 at +17.1 ps and seed 2 at +20.6 ps, where the threshold after trim is still +2.1 mV at code 15, next to the major transition of bit 4. At ff seed 5 ended at code 18 with the PFD running and code 20 with it quiet, where the project's row allows one step. Code 20 read low with the PFD quiet and high with it running, and code 19 read high while running, so the thresholds of codes 18 to 20 lie close together on that seed and a disturbance well under a step moves the SAR by two codes. This miss and the lock-point miss of the first design have the same cause, which the wider fingers have reduced but not removed.

## Fix still needed

The weights have to match to a fraction of a step. Unary fingers for the upper bits (so that no transition swaps 60 fins for 64) or much larger units at a lower current per fin would do it, with the internal nodes of each finger precharged so that they keep no memory between decisions. Until then the trim_shift row is missed at ff on one seed of eight.
