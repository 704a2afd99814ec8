# Pump: dump node collapse during the UP pulse

When up is low the UP current flows through the dump switch into a node held at vp by a unity-gain buffer, so the UP source sees the same drain voltage in both states.

## What failed

In the first pump the buffer was a two-stage amplifier whose output NMOS sank the dumped current, with 50 fF of Miller compensation and no capacitance on the dump node. At the start of each UP pulse the 75 µA into the dump node stopped within a few picoseconds. The output NMOS could not turn down that fast, so the dump node fell from 0.33 V to 3 mV during the 170 ps pulse, the amplifier left its operating range and took more than a nanosecond to recover. The pfd_cp bench at tt with no mismatch showed the dump node at 0.0026 V at the end of the pulse and a disturbed sink current for about 1.5 ns afterwards.

## Fix

Only the dump voltage just before the next UP pulse matters, because that is when the tail moves from the dump node to vp. We put 500 fF on the dump node and raised the compensation to 200 fF. At tt with no mismatch and a 127 ps offset, the dump node now falls by 25 mV during the pulse and is back within 2 mV of vp before the next reference edge, and the amplifier output stays between 0.38 V and 0.41 V. The same bench gave a net-zero offset within 1.5 ps of its design value at tt, ss and ff with no mismatch.
