# PFD: order of the steering edges at the pump

The PFD drives the two steering switches of the pump from separate outputs. upb gates the UP switch into vp and up gates the dump switch, both PMOS. The UP switch must close before the dump switch opens, and the dump switch must close before the UP switch opens, so that the tail of the UP source is never left floating.

## What failed

The first PFD made upb from up with one inverter. At the start of every UP pulse, up rose one inverter delay before upb fell, so both switches were open for a moment. The tail of the 256-fin source charged its own capacitance in that gap and then emptied it into vp, which showed as a spike of at least 280 µA in the pump current of the pfd_cp bench (tt, no mismatch, hold current at vp printed every 20 ps).

## Fix

upb now comes from the armed-state node through two inverters, and up is a NOR of that node and upb. up therefore rises only after upb has fallen and falls before upb rises. With the final blocks at tt and no mismatch, the pump current peaks at 149 µA for a few picoseconds at the turn-on, and the tail stays within 18 mV below and 48 mV above its resting voltage through both edges. The extra inverter pair in the reset path keeps the UP width at zero offset near 40 ps (44 ps at tt, 58 ps at ss, 36 ps at ff, no mismatch).

Note that up is now shorter than the conduction of the UP switch by about one gate delay at each edge. That matches the PMOS switch, which conducts only once upb is well below its source voltage, so we measure the reset delay on up at vdd/2. With no mismatch the pfd_cp bench then gives an offset error of 0.5 ps at tt, 1.5 ps at ss and 0.7 ps at ff.
