# Pump: offset current through the preset switch

While preset is high the pump is off and vp is tied to vmid through the preset switch, so any current that the pump still draws from vp appears as an offset during the sampler trim.

## What failed

The first tie of the dump node to vp (see the note on the dump node while the pump is off) left the dump buffer's output stage running. The buffer regulated the dump node at vp less its own offset, so its output device drew that offset across the tie from vp, and the current came from vmid through the preset switch. The pfd_cp bench at tt over 8 seeds showed it on seed 3: the trim ended at code 24, but with vp free the threshold at that code was -1.14 mV instead of between 0 and one step, and the lock point sat 18.6 ps early. Seeds 1 and 2 were off by under 0.2 mV, as the buffer's offset varies with the draw.

## Fix

An NMOS on enb parks the buffer's output gate (o2) low while en is low, so the output device is off and the tie carries no current. The next pfd_cp run at tt over 8 seeds gave these figures.

| Seed | Trim code | Threshold after trim (mV) | Lock point less the net-zero-charge offset (ps) |
|---|---|---|---|
| 1 | 14 | +0.57 | +3.0 |
| 2 | 15 | +0.57 | +3.1 |
| 3 | 18 | +0.52 | +2.1 |
| 4 | 18 | +1.15 | +9.7 |
| 5 | 17 | +0.98 | +8.0 |
| 6 | 19 | +1.66 | +15.6 |
| 7 | 26 | +0.75 | +5.1 |
| 8 | 17 | +0.59 | +3.1 |

Every threshold is now positive. The trim runs with vp tied to vmid and the pump off, while at lock vp is free on Cp and falls with the sink at the sampling edge, so the latch needs about 0.5 mV more on vp at lock than during the trim, and on some seeds more. The lock point is therefore late by 2 to 16 ps at tt, inside the specification's 25 ps but using most of it on seed 6.
