# Pump: dump node while the pump is off

While preset is high the pump is off (en low), but the PFD keeps running off frequency, so the steering switches still toggle during the sampler trim.

## What failed

The sampler trim was run in the pfd_cp bench (tt, no mismatch) twice, once with the PFD quiet and once with a divider edge resetting a long UP pulse about 60 ps before the sampling edge. The quiet trim ended at code 17 and the running trim at code 24, a shift of seven steps or about 4.6 mV. With en low the dump buffer loses its pull-up (its bias comes from pg, which en parks at vdd), so its output stage pulls the dump node and its 500 fF far from vp. When UP falls, the dump switch closes before the UP switch opens, and for that overlap the dump node shares its charge with vp through the pump tail.

## Fix

A transmission gate of 4 fins a side now ties the dump node to vp while en is low and is off while the pump runs. The dump node then sits within a few millivolts of vp, and the edges of the two steering switches inject opposite charges into the same node. The same bench gave code 17 with the PFD both quiet and running. With the fix of the note on the preset switch current as well, the pfd_cp bench at tt over 8 seeds gave the same code both ways on six seeds and one step apart on two (trim_shift_steps 0 or 1).
