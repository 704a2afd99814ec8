# Pump offset: charge taken over a short window

The pfd_cp bench finds the net-zero-charge offset from the pump charge of one reference period at three offsets, with vp held at vdd/2.

## What failed

To save simulated time we took the charge over a 0.95 ns window around the UP pulse and added the mean current of the window's last 0.3 ns for the rest of the period. At tt over 3 seeds the offset error came out near -31 ps, against -5 ps from the full period. After each UP pulse the dump buffer takes most of the period to recover, and the swing of its input pair's source couples current into vp through the gate of Nb2. On seed 1 the current into vp moved from -3.52 µA at 0.4 ns after the pulse to -3.68 µA at 2.9 ns, and the window gave 2.85 fC where the full period held 0.85 fC.

## Fix

Each offset point is now a full period, starting 50 ps before the reference edge. The first period after the operating point and the second one differ by 0.007 fC (0.1 ps of offset). The charge runs use a 2 ps maximum step, which moved the charge of a period by 0.05 fC (0.7 ps) against a 1 ps step.
