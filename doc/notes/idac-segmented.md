# DAC: segmented cells with degeneration

The DAC takes three vband units as its reference into a diode of 92 cells, so one LSB is 0.8 µA when a vband unit carries 25 µA (band 10 at tt, full scale 106 µA, 22 % of the band current). The upper four code bits drive fifteen segments of eight cells through a thermometer decoder, and the lower three bits drive binary cells of one, two and four. Every cell is 24 fins at 84 nm with 110 kΩ of source degeneration, about 90 mV at tt.

## What failed

The first DAC had binary legs of one fin each LSB in weak inversion. The review measured steps from −9.1 to +11.9 LSB over 8 seeds at tt and up to 40 negative steps a seed (design review R2).

A cell in weak inversion moves its current by 30 to 38 per volt of threshold offset, almost regardless of its current. With 25 mV for one fin, a cell of 16 fins spreads by about 19 % of an LSB, and the step into a segment swaps fifteen cells, so that step alone would spread by 0.7 LSB rms.

## Fix

- Source degeneration of 90 mV divides the effect of a threshold offset by about four, since the resistors carry no offset.
- Cells of 24 fins bring one cell to about 4 % of an LSB, and the worst step (seven cells out, one segment of eight in) to about 0.16 LSB rms.
- Segments cut the binary part to three bits, so no step swaps more than fifteen cells.

The cells need about 0.1 V between their source and vring at ss, so the degeneration is held at 90 mV.

## Bench

The DAC bench reads the DAC at DC with its output held at vring's running level (0.37 V at ss, 0.36 V at tt, 0.35 V at ff) at band 10. An operating point costs 1.4 s with source stepping, so reading all 128 codes of 8 seeds would take 25 minutes a corner. The cells share only the reference gate and the held output, so the bench reads codes 0, 1, 2, 4 and every multiple of 8, builds every code from the segments and the binary cells, and reads codes 7, 63 and 127 whole as a check. A code read whole that differs from the sum of its cells by more than 0.05 LSB fails the run.

A transient that counts the codes every 0.4 ns gave errors of up to 3 LSB near full scale without mismatch, because the switched segments and the reference gate were still settling, so static steps are not read from a transient.
