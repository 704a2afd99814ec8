# gm: loop gain too high for the bandwidth window

## What failed

With gm at Gm·Rp = 4.7, the model bench put the -3 dB point of the jitter transfer at 34 to 36 MHz at tt, 28 to 31 MHz at ss and 32 to 40 MHz at ff over N = 10 to 16, against the specification's 24 MHz, and the peaking reached 2.1 dB at ss (see the note on the model's bandwidth).

## Cause

The bandwidth budget assumed a ring gain of 2.6 GHz/mA. The ring with thermometer band legs measures 5.5 to 6.5 GHz/mA at 4.8 GHz and 8 to 9.4 GHz/mA at 3.0 GHz, so the crossover came out 2 to 2.5 times the plan's.

## Fix

We cut Gm by 2.4 times and kept it a resistor ratio with Rp:

- Rdeg from 2.3 kΩ to 16 kΩ. Gm ≈ 2/Rdeg + 1/Rtp is now set mostly by Rtp, and the shunt currents stay at about 50 µA, so the linear range is kept.
- Rfp and Rfm from 10 kΩ to 16 kΩ. With the smaller Rdeg gone, the follower's gate capacitance is bootstrapped more and the ripple pole rose to 182 to 204 MHz with 10 kΩ. 16 kΩ brings it back inside 100 to 150 MHz.

Scratch DC and AC runs of gm with the DAC beside it (vring at 0.32 V, vband unit at 25 µA, the deck of the follower note):

| Corner | Gm (mS) | Gm·Rp | Gm at -40 / +40 mV | Ripple pole (MHz) | Standing current, no mismatch |
|---|---|---|---|---|---|
| tt | 0.482 | 1.93 | +0.2 % / -0.9 % | 113.2 | +0.8 LSB |
| ss | 0.396 | 1.90 | -0.7 % / -1.4 % | 107.8 | +1.0 LSB |
| ff | 0.605 | 1.93 | +0.2 % / -0.6 % | 119.9 | +1.2 LSB |

Seeds 1 and 2 gave -0.0 to +1.5 LSB of standing current at the three corners, under the 16k Rdeg with 10k input resistors. The idac bench prints the figure for every seed. The bandwidth itself is shown by the model bench at each corner.
