# Ring bench: control-language pitfalls

The ring bench runs every point in one ngspice session. It sweeps the bands at codes 0 and 127, then picks the band whose DAC range puts 4.8 GHz nearest mid-code, interpolates the code, and sets the band and code sources from ngspice vectors with `alter`.

## What failed

In the first runs the three points near 4.8 GHz kept the bits of the last sweep point (band 15, code 127), so Kv was read at 5.5 to 6.2 GHz instead of 4.8 GHz. The bit values were computed as a product with a vector named `vdd`. After a transient the current plot holds the node voltage v(vdd) under that name, so the product was a waveform and not the supply value. The `alter` lines also had no spaces around `=` before `$&`.

## Fix

The supply value is held in a vector named `supply`, and each `alter` is written as `alter vband0 dc = $&bit`. Both changes were made together, so we do not know which of the two was enough. In the next run at tt the target point was band 13, code 55 at 4.81 GHz, with 4.74 and 4.88 GHz at -20 and +20 mV.

## Other checks in the script

- A failed `.meas` prints an `Error: measure` line and leaves the frequency vector undefined. The script fails on any such line, and on any point line that does not hold every field.
- Every point reports the last time of its transient, and the script fails when it is short of the stop time.
- The operating point before each transient starts from a `.nodeset` of the bias nodes and vring. This is a precaution for the Newton iteration. No run so far has shown an operating point with the bias off.
