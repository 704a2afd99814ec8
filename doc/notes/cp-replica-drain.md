# Pump: sink ratio off at mid-rail

The sink is a 1:20 copy of a replica of the UP source, so its ratio to the UP current is set by fin counts and equal degeneration resistors rather than by the band bias.

## What failed

In the first pump the replica PMOS drained straight into the NMOS diode at about 0.30 V, while the UP source drained into the steering switch with its source near 0.49 V. The replica therefore ran with 0.18 V more across it than the UP source. A DC sweep of vp at tt with vband at 0.475 V gave a sink ratio of 5.14 % at vp = 0.35 V and 5.34 % at 0.45 V, so the error at mid-rail alone was worth 5 ps of offset.

A second problem showed in the same sweep. The 8-fin steering switches needed about 0.44 V of gate drive at 75 µA, so the tail rose to 0.55 V at vp = 0.45 V and pushed the UP source out of saturation.

## Fix

The steering switches now have 24 fins, and a copy of the UP switch with its gate at vss sits in series with the replica, so the replica sees the tail voltage. The same sweep gave 4.95 % at vp = 0.25 V, 5.03 % at 0.35 V and 5.14 % at 0.45 V, inside 5.0 % ±0.5 %. A DC mismatch run of 30 seeds (25 mV for one fin) gave a mean of 5.05 % and a sigma of 0.13 %, which is 4.4 ps of offset.
