# Pump: reference leg under mismatch

The pump current is set by a reference NMOS on vband, mirrored to the UP source and the sink replica by 256-fin PMOS devices with source degeneration.

## What failed

The reference was three band units (nfin=2, l=42 nm, m=3), 6 fins in all. At 25 mV for one fin its threshold spreads by 10 mV, and at 12.5 µA a fin the device is in moderate inversion, so the pump current spread by about 6.6 % rms. This came from a DC run of 60 draws at tt with vband from the bench's fixture, comparing a single unit scaled to 6 fins. The design review saw 56 to 94 µA over 8 seeds, most of it from the bias, but the reference alone would have kept the spread well over the 2 % the loop budget allows.

## Fix

The reference is now a stack of six band devices in series with 18 in parallel, 216 fins of the same geometry as the band unit. A stack of four with 12 in parallel (96 fins) gave 2.3 % rms over the same 60 draws, and 216 fins scale that to about 1.5 %. The same DC run gives 75.1 µA at tt, 65.7 µA at ss and 90.6 µA at ff, which is 3.03, 3.13 and 2.96 times the single band unit with its drain at 0.35 V, so Icp still follows the band within 3 %.
