# Sampler: segmented trim weights

The sampler's offset trim keeps its 4-fin unit beside the 192-fin input pair, so a step is still about 0.66 mV. The three upper bits are now decoded inside the sampler into seven thermometer lines of kit devices, and each line switches a segment of four units with its own series switch to the tail. Segments on the vmid side are on below codes 4, 8, 12 and 16, and segments on the vp side are on from codes 20, 24 and 28. Bits 0 and 1 still add one and two units on the vp side, so code 16 leaves both sides bare and is balanced. With the always-off dummy unit, each p node carries sixteen units of finger drain at every code.

## What failed

At ff the trim_shift row (at most 1 step between the SAR code with the PFD running and with it quiet) was missed on seed 5, which ended on code 18 running and code 20 quiet. The note on the sampler's trim gap traced this to the binary weights. At 25 mV for one fin a 4-fin unit's current spreads by about a quarter of a step, and the step from code 15 to 16 exchanges fifteen units on the vp side for sixteen on the vmid side, so that step alone spreads by more than a step rms. Steps of nearly zero and gaps of two steps then lie next to each other, and the small disturbance of the running PFD moves the SAR by two codes.

## Fix

With the segments, the widest exchange at any code step is one segment against three units (codes 3 to 4, 7 to 8 and so on), which spreads by about 0.6 of a step rms instead of 1.3. We first tried 8-fin units on a 384-fin pair with a latch of twice the width. In the hand deck below its threshold at code 16 with no mismatch was +3.0 mV instead of +1.5 mV, which we take to be the doubled kickback into vp, and the pfd_cp bench at ff stopped on seed 1 because a decision at 100.7 ps disagreed with the sampled vp. That version was dropped.

## Results

The pfd_cp bench at ff (schematic, wire load x1, 8 seeds) gave these figures for the segmented trim.

| Seed | Code running | Code quiet | Threshold after trim | Lock point less net-zero-charge offset |
|---|---|---|---|---|
| 1 | 16 | 17 | +0.68 mV | +2.5 ps |
| 2 | 14 | 15 | +0.83 mV | +4.5 ps |
| 3 | 19 | 20 | +0.83 mV | +4.2 ps |
| 4 | 20 | 20 | +0.55 mV | +1.5 ps |
| 5 | 19 | 20 | +0.57 mV | +1.1 ps |
| 6 | 20 | 20 | +0.37 mV | -0.5 ps |
| 7 | 26 | 27 | +0.48 mV | +0.7 ps |
| 8 | 19 | 20 | +1.13 mV | +8.6 ps |

The threshold after trim is at most +1.13 mV on every seed, against +2.1 mV before, and the worst lock point at ff fell from +20.6 ps to +8.6 ps. The seeds draw different offsets than before because the device list changed, so seed 5 here is not the seed that failed. At tt and ss the same bench met every row as well.

| Corner | Lock point less net-zero-charge offset | Net-zero-charge offset less design value | Codes running less quiet | Threshold after trim |
|---|---|---|---|---|
| tt | -8.1 to -0.5 ps | -6.6 to +8.0 ps | 0 to 1 | +0.20 to +0.79 mV |
| ss | -8.1 to +2.5 ps | -4.8 to +9.1 ps | 0 | +0.22 to +1.20 mV |
| ff | -0.5 to +8.6 ps | -7.0 to +7.8 ps | 0 to 1 | +0.37 to +1.13 mV |

A hand deck of the sampler alone bisected a DC vp at each code to 0.06 mV, taking the first decision after the operating point. That deck shows about +1.5 mV at code 16 with no mismatch for both the old and the new trim, so only differences from code 16 are compared here.

| Corner | Code 0, old | Code 0, new | Code 31, old | Code 31, new |
|---|---|---|---|---|
| tt | +9.75 mV | +10.07 mV | -9.94 mV | -9.25 mV |
| ss | +11.37 mV | +11.93 mV | -11.81 mV | -11.07 mV |
| ff | +9.75 mV | +9.81 mV | -9.50 mV | -9.06 mV |

The downward reach is 0.4 to 0.7 mV shorter than before, and at tt and ff neither version reaches 10 mV downward in this deck.

## Still open

The same hand deck at ff with mismatch gave these steps over four seeds, where a negative step means the threshold moves back.

| Seed | Smallest step | Largest step | Smallest two steps together |
|---|---|---|---|
| 1 | -0.06 mV | 0.94 mV | 0.44 mV |
| 2 | -0.62 mV | 0.94 mV | 0.31 mV |
| 3 | 0.25 mV | 1.62 mV | 0.69 mV |
| 5 | 0.12 mV | 1.12 mV | 0.56 mV |

The smallest and the largest steps fall at the segment boundaries. On seed 2 the one- and two-unit fingers are strong and the segments weak, and because the low bits are shared by every segment row, the same step of -0.62 mV returns at every fourth code. The bench rows are met at every corner, but the trim is not yet monotonic under mismatch. A fully unary trim, with 31 unit fingers each switched by a line decoded from the two thermometer groups, makes every step add one unit and remove none. It needs about 30 more gates. A first unary version in the hand deck at ff with no mismatch gave even steps of 0.50 to 0.56 mV, but it reached only +9.5 and -8.5 mV from code 16, and one operating point of that deck failed to converge at the clock input, so it is not used yet.
