# DAC: segment step at the DNL limit

## What failed

When the ring and bias blocks changed (a new bias output stage and filtered legs), the DAC bench drew new mismatch offsets for the DAC's cells, because the draws follow the device order of the whole deck. The same cells (24 fins for an LSB, 84 nm, 90 mV of degeneration) then gave a worst step of -0.502 LSB at ff on seed 3 (-0.483 at tt), against the limit of ±0.5 LSB. The failing step is the one into the eleventh segment (code 87 to 88), where seven binary cells leave and a segment of eight enters.

## Cause

The note on the segmented DAC puts that step at about 0.16 LSB rms, so ±0.5 LSB is only 3.1 sigma. Over 8 seeds and 15 boundaries a step beyond 0.5 LSB turns up about one run in six. The segment alone is 0.11 of the 0.16 LSB.

## Fix

Every cell and the reference diode are twice as wide (48 fins for an LSB, 4416 fins in the diode) at the same current and degeneration, so the boundary step spreads by about 0.11 LSB rms. The LSB against the vband unit moves by under 1 % (0.03288 against 0.03266 at tt, no mismatch), so the DAC's span in percent of the frequency stays where the ring's range budget has it. The standing current of the dump holder comes from the same gate, so its device went from 24 to 32 fins to keep 19 µA at band 15.

## Runs

`signoff sim signoff/goovan.toml idac` on the schematic, wire load x1, seeds 1 to 8: dnl_worst_lsb from -0.34 to +0.19 at tt, -0.31 to +0.17 at ss and -0.35 to +0.19 at ff, no negative step. The same bench at the crossings gave -0.36 to +0.20 LSB (ss, 0 °C), -0.31 to +0.17 LSB (ff, 105 °C, 0.665 V), -0.34 to +0.18 LSB (ss, R and C low) and -0.35 to +0.19 LSB (ff, R and C high).
