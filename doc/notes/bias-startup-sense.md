# Bias: start-up leg leaking into vbp

The start-up leg is a weak inverter whose output (kick) drives an NMOS from vbp to ground. While the core is off its input is low, kick is high, and the NMOS pulls vbp down until the core conducts.

## What failed

With the weak-inversion core, the inverter input was first taken from the diode node of the pair. That node runs at about 0.29 V, too close to the inverter threshold. kick settled at 0.09 V (6 kΩ) and 0.27 V (8 kΩ) at tt instead of ground, so the start-up NMOS kept sinking current from vbp and the unit current no longer followed the degeneration resistor alone.

## Fix

The inverter now senses vbn, which sits at 0.37 V. kick settles at 7 to 15 mV over the corners, and the start-up leg carries no current once the core runs. The same scratch ramp runs (0 to vdd in 100 ns at ss, tt and ff) start the core at every corner, with the unit currents listed in the note on current spread.
