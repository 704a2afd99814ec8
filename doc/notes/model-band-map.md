# Model: band map at the corner and at the ends of the temperature ramp

The model bench now measures a band map, the ring frequency of every band at DAC codes 0, 64 and 127 with vp at vmid, in one ngspice session (`bench/model/map.sp`). The controller in the model takes its ring from that map, and the bench's band and code for the bandwidth runs come from it too, in place of the earlier search of short ring runs. The ends of the 0 to 105 °C ramp are mapped at the corner's process and supply with the header's `.temp` line changed.

## What failed

Three things failed on the way.

- The first ramp maps ran code 64 alone at 0 and 105 °C and moved codes 0 and 127 of each band by that band's ratio at code 64. Against full maps at both temperatures (tt) this was off by up to 0.45 % at 0 °C and 1.06 % at 105 °C. The landing frequency after a hop is what sets the hop excursion, so an error of that size matters there.
- A 4 ps step limit stopped band 6 at code 0 with a time step too small at vbp (ff), and 8 ps stopped band 0 at tt.
- The bench took 920 to 995 CPU seconds at tt, 766 to 880 s at ss and 912 to 948 s at ff, with 6 to 11 other simulations on the 8 cores, against its budget of 10 CPU minutes alone.

## Cause

Within a band the code-0 end moves more with temperature than the code-127 end. At band 0 the ring speeds up 14.2 % at code 0 and 12.4 % at code 127 from 0 to 105 °C, and at band 15 2.8 % and 1.1 %. The band legs and the DAC do not share one temperature coefficient.

The stop at vbp is the one the ring bench met at 4 ps (ff, 0 °C).

A map point costs 4 to 6 s of CPU, nearly all of it in the BSIM-CMG loads of about 600 devices. The map at the corner is 48 points (about 300 s), and each ramp end away from the corner 12 points (about 80 s). The four settled gain runs took 331 s at a 2 ps step.

## Fix

- Each ramp end is run at every code of bands 0, 5, 10 and 15, and each code's ratio to the corner is a cubic over the bands. Against full maps at 0 and 105 °C (tt) this is within 0.22 and 0.40 %, which is the scatter of a single point between two runs. Each point starts from the corner's vring at that point, moved by the shift that the point before it showed, and runs at the corner's step limit for that point.
- A point that stops runs again at 3 ps within the session, and a second stop fails the bench.
- The settled gain runs of the model bench take a 4 ps step limit. Against 2 ps this moved Kico by 0.3 to 0.5 % (tt, bands 6 and 11) and saved about a quarter of their CPU.
- The short ring runs of the old band search (grid, gains and probes, 10 runs) are gone, because the map gives the band, the code and the vring of each gains run.

The bench still runs over its budget. The remaining time is in the map and the four settled gain runs, and neither can be cut much without losing the accuracy that the hop excursion and the bandwidth rows rest on.

The gains runs now sit at the code of the target when that lies inside the DAC range and more than 40 codes from 64. With the map that is code 21 at N = 12 and code 10 at N = 16 (tt), where the old search ran them at 64. Kico there is 3 to 4 % higher, so the crossover at N = 16 rose from 10.64 to 11.08 MHz (tt). The other bandwidth figures moved within the scatter of the tone gains, which differ by up to 0.9 dB near the -3 dB point between two runs whose parameters differ by under 1 % (ff, N = 14, 13.53 and 15.26 MHz).

## Runs

`signoff sim signoff/goovan.toml model --corner C`, two runs at each corner with the same figures, 6 to 11 other simulations on the machine.

| Corner | lock_us | hop_excursion_ps | Hops (N = 16, other N) | bw_min_mhz | bw_max_mhz | peaking_db | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1.948 | 32.5 | 0, 1 at N = 10 (band 3 to 2 at 75 °C) | 16.97 | 17.88 | 1.625 | 920 to 995 s |
| ss | 1.948 | 23.8 | 0, 1 at N = 12 (band 7 to 6 at 104 °C) | 14.61 | 17.68 | 1.725 | 766 to 880 s |
| ff | 1.948 | 53.8 | 1 (band 8 to 7 at 104 °C), 2 at N = 10 (band 2 to 1 at 19 °C, 1 to 0 at 93 °C) | 15.26 | 16.85 | 1.581 | 912 to 948 s |

Every start locks at 1.948 µs, because lock waits for the last duty SAR decision, which falls at the same cycle at every N when no reach check moves a band. No ramp lowered the lock output or reached NO_BAND. The ramp at N = 16 forces no hop at tt or ss, because the ring at bands 10 and 11 moves only 3 to 4 % over the ramp, and one at ff, where the loop sits in band 8.
