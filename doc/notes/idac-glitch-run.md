# DAC bench: glitch charge and its transient

The glitch row holds the net charge of a code step into vring, with every segment and binary line switching on one edge. The bench runs one transient a corner without mismatch: bias, the ring's legs, the DAC and gm at band 10, with vring, the DAC output and gm's output held apart at vring's running level (0.41 V at tt and ss, 0.40 V at ff). The code steps through the binary steps of the first segment (1 to 2 to 3 to 4, back to 3, up to 7) and every segment boundary up and down, 52 steps of 3 ns. Each line is a 15 ps ramp behind 1 kΩ, centred on its step's edge.

The charge of a step is counted from 50 ps before its edge to 50 ps before the next edge, less the ideal step: the mean current of the last 0.25 ns before the count held until the edge, and the mean current of the last 0.25 ns of the count after it. A step whose mean current still moves by more than 1 nA between its last two 0.25 ns windows fails the run, because for a tail of up to 0.5 ns that leaves the charge within 0.01 fC. The currents are integrated by trapezoids on ngspice's own time points, which keeps the charge exact under the point-to-point ringing that trap gives on the held sources' currents (2 µA at code 63).

## What failed

The first glitch runs stopped with "Timestep too small ... trouble with node vddh#branch" at the start of a line ramp, at a different step for each small shift of the edges. The time points before the stop were 2 ps apart up to 8e-22 s short of the ramp's breakpoint. ngspice took that sliver as a step, started the next steps from it at 2e-23 s, and Newton failed on the rounding of the large capacitor currents at such steps. Gear, chgtol=1e-16, itl4=50 and minbreak did not help. Step limits of 1, 3, 4 and 4.7 ps ran through.

## Fix

The run takes a 4.7 ps step limit, and if it stops with a time step too small it runs once more at 3.1 ps. Against a 1 ps limit the boundary steps read 0.006 fC lower at 4.7 ps.

## Runs

`signoff sim signoff/goovan.toml idac` on the schematic, wire load x1, no mismatch: glitch_fc +0.053 fC at tt, +0.055 fC at ss and +0.058 fC at ff, all at the step from 8 to 7, at the 4.7 ps limit. Every boundary step reads +0.046 to +0.058 fC in either direction, each binary step -0.007 to +0.026 fC, and each one-line step between boundaries (7 to 15 and so on) -0.011 to -0.006 fC. The largest drift over the last two windows of a step was 0.52 nA (ss). At the crossings the worst step read +0.047 fC (ss, 0 °C), +0.069 fC (ff, 105 °C, 0.665 V), +0.074 fC (ss, R and C low) and +0.038 fC (ff, R and C high).
