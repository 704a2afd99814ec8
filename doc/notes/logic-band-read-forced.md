# Controller: BAND reads the sequencer's band while the force bit is set

## What failed

The logic bench's case registers_force writes BAND = 0x85 (band 5, force), forces DAC, TRIM and SAMP_TRIM too, and enables the sequencer. Through the bias wait and the band search every forced output holds its code, and DAC, TRIM and SAMP_TRIM read back the code on their pins with the force bit. BAND read 0x8f (goovan_ctrl as of commit a3022eb) while the band output was 5.

## Cause

The band output is band_set while the force bit is set, but the register block's read of BAND returns band_now, which is the sequencer's own band (band_q). The register map gives BAND as reading the live band, as DAC, TRIM and SAMP_TRIM do, and those three read their outputs. band_now also selects the hop table entries, which should stay on the sequencer's band.

## Fix

BAND now reads the band output, as the other code registers read theirs, and the hop tables still look up the band that the sequencer holds. The logic bench's register case passes (run `signoff sim signoff/goovan.toml logic --corner tt`, failures 0 of 24 cases).
