# Ring: level restorers and the low ring swing

The ring is current fed. Its main inverters (42 copies of 3 and 2 fins at 42 nm) run from vring, which the band legs, the DAC and gm feed with 0.2 to 0.5 mA. At these currents vring settles at 0.27 to 0.38 V, so the ring nodes swing from ground to about 0.3 V. The level restorers turn this into full-swing ckp and ckn.

## What failed

The first restorer was a pair of inverters on vdd driven directly by the last stage. Its input never reaches the inverter threshold by a useful margin (0.34 V at tt, higher at ff), so the restorer would toggle only at the top bands and with a duty cycle set by where the threshold falls on the ring edge. At the lowest band (vring 0.27 V in a scratch run at tt) it cannot work at all.

## Fix

Each restorer input is AC coupled (10 fF) and held by 100 kΩ at the trip point of a self-biased replica inverter. The input inverters feed a weak cross-coupled pair, which keeps ckp and ckn complementary, and then the output inverters. In the scratch run at band 0 (tt, 2.33 GHz) ckp toggled on every ring period.

## Start-up of the coupling

A bench that starts the ring from an .ic preset leaves the coupling capacitors charged to the preset voltage of the last stage, not to its running mean. With 200 kΩ the restorer bias then drifted for about 2 ns, ckp gave only two rising edges in the first 2.8 ns, and the frequency read from ckp in the first bench runs was wrong by up to 5 % (band 6 read below band 5 at code 0). We made three changes:

- the coupling resistors are 100 kΩ, for a time constant of 1 ns;
- the ring bench presets stage 4 at mid-swing (0.15 V on both outputs), so the capacitors start near their running charge;
- the ring bench reads the frequency from the zero crossings of the differential stage 4 output, not from ckp.

With these, the scratch run at band 0, code 0 (tt) gave ring periods of 429.7 to 429.9 ps and ckp periods of 429.9 to 430.4 ps over the whole 2.8 ns.
