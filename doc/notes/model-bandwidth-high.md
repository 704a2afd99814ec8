# Loop model: bandwidth above its limit with the degenerated gm

The model bench fits the loop to each corner's blocks and reads the -3 dB point of the jitter transfer at N = 10, 12, 14 and 16. The specification's window is 8 to 24 MHz with at most 2 dB of peaking.

## What failed

With the source-degenerated gm, the model bench gave:

| Corner | Ring and idac | bw_min_mhz | bw_max_mhz | peaking_db | Crossover over N |
|---|---|---|---|---|---|
| tt | thermometer legs, second cut | 34.27 | 36.37 | 1.63 | 21.2 to 22.9 MHz |
| ss | thermometer legs, first cut | 27.61 | 30.93 | 2.12 | 17.3 to 20.0 MHz |
| ff | thermometer legs, first cut | 32.01 | 40.01 | 0.84 | 19.5 to 23.7 MHz |

Every corner misses bandwidth_high, and ss misses peaking at N = 10. At tt with the earlier gm (Gm·Rp of 1.4 to 1.7) the same bench gave 9.60 to 10.75 MHz and 1.33 dB, inside the window.

## Cause

Gm·Rp is now 4.70 at tt, 4.55 at ss and 4.72 at ff, as planned, but the ring's gain in current is two to two and a half times the plan's. Measured Kico is 5.5 to 6.5 GHz/mA at 4.8 GHz and 8.0 to 9.4 GHz/mA at 3.0 GHz, against the 2.6 GHz/mA the bandwidth budget assumed. The crossover Kico·Gm·Rp·Icp/(2πN) therefore lands at 17 to 24 MHz instead of 9.3 MHz, and the -3 dB point at 1.5 to 1.7 times that. At ss the Cp pole (32.7 MHz) and the ripple pole (68 to 75 MHz) sit under two and four times the crossover, which gives the peaking.

## Fix

Not made here. The loop gain must come down by about 2.5 times at every N and corner, for example Gm·Rp near 1.9 through a larger degeneration resistor, or a smaller pump current. Both keep the ratio design that holds the bandwidth over corners. The ripple pole must then stay at four times the new crossover or above, and the Cp pole at 3.5 times.

The run that shows the fix is the model bench at tt, ss and ff once gm or the pump is changed.
