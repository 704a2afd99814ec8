# Model bench: ring frequency read while the bias recovers

The model bench reads the ring's frequency, its gain in current and the DAC step from short transistor runs of bias, ring, idac and gm with the ring's loads (bench/model/ring.sp). The loop model needs these around each of the four targets, within the bench's 10 CPU minutes.

## What failed

With the reworked bias (1600-fin vbp diode) and the thermometer band legs, the first model runs at tt stopped with "ring periods spread by 1.72 %, not settled". A run at band 10, code 64 showed stage 4 periods of 234.4, 231.7, 230.1, 229.1, 228.3 and 227.8 ps over 1.6 ns. The same deck had settled within 0.3 ns on the first-cut ring, which drew a quarter of the CPU time.

## Cause

The operating point is taken with the ring nodes held by .ic, and the held ring draws less from vring than the running one. At release vring rises from 0.320 V to its running mean of 0.355 V within 0.2 ns. The step couples into vbp through the leg devices, vband dips by 8 mV, and the bias takes about a nanosecond to pull it back, so the DAC and gm currents, and with them the frequency, drift through the whole run.

## Fix

vring now starts at its running mean through .ic. The mean comes from a first run at each end band (bands 0 and 15 at code 64), whose frequency only guides the band choice and may still be settling, and is interpolated over the band for every later run. In a hand run at band 10, code 64 (tt) with vring started at 0.3555 V, the periods were 226.4 ps and then 226.3 ps to the end.

Each point also became cheaper. A ring point now costs 45 to 70 CPU seconds on the loaded machine, so the bench takes the ring's gain from a 10 µA test current stepped into vring halfway through the run, and the DAC step and Gm from operating points of idac and gm alone into a held vring, instead of a transient for every code and vp offset. A target then takes one or two ring runs.
