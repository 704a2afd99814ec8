# DAC: dump holder offset under mismatch

The dump holder's amplifier (note on the dump holder out of headroom) sets how far the dump node sits from vring in a real part, and the DAC bench reads that offset for every seed at every code.

## What failed

The first mirror-output amplifier had a 64-fin pair at 84 nm and mirrors of 16 fins at 168 nm without degeneration. Its nominal offset was within 3 mV at every corner, but the DAC bench at tt read +16.3, +30.2, -8.0 and -27.4 mV on seeds 1 to 4. A DC run of the holder alone with vring held gave 12.9 mV rms over 16 seeds at tt.

## Cause

Three mirror pairs feed the output, and in weak inversion each pair's threshold offset refers to the input almost one for one. With 16-fin devices that is 8.8 mV for each pair against 4.4 mV for the input pair.

## Fix

- Input pair of 256 fins a side at 42 nm. The project's mismatch goes with the fin count and not the length, so the short devices match as well and load dump and vring less.
- Mirrors of 64 fins at 42 nm with source degeneration of 16 kΩ (PMOS) and 12 kΩ (NMOS), which divides their offset by about 2.5.
- The PMOS resistors are held to 0.8 of the tail resistor. Their drop grows with the tail current, which grows with vring, and at ss with vring at 0.44 V the pair keeps 88 mV across it. A first try with 40 kΩ and a tail mirrored from vband ran out of room there (-45 mV).

The loop was then recompensated (50 fF and 4 kΩ, from 75 fF and 2 kΩ) because the degenerated mirrors move their poles down.

## Runs

A DC run of the holder with the ring's legs, bias and DAC, vring held at 0.36 V, band 10 and code 64, at tt gave 3.1 mV rms and at most +7.3 mV over 24 seeds. In the DAC bench (`signoff sim signoff/goovan.toml idac`, schematic, wire load x1, seeds 1 to 8) the worst dump offset over every code read is 4.3 mV at tt, 4.7 mV at ss and 4.3 mV at ff.
