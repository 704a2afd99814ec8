# Sampler: offset trim

The sampler trims its offset with switched input fingers beside the StrongARM input pair. Bits 0 to 2 add 2, 4 and 8 fins on the vp side when set, and bit 3 adds 16 fins on the vmid side when clear, so code 8 is balanced. Each finger has its own series switch to the tail, and an always-off finger evens the drain load of the two sides.

## What failed

We tried three capacitive trims on the latch outputs (o1 and o2) first. All were run in the sampler characterization deck at tt with no mismatch, which ramps vp through vmid on a 1 ns clock and reads the threshold.

- MOS gate capacitors with drain and source tied to a driven copy of the trim bit. ngspice reported a singular matrix at the internal drain node of such a device and stopped with "timestep too small" at the 16th clock edge.
- NMOS switches to fixed capacitors. An NMOS switch passes o1 only up to about vdd less a threshold, so the capacitor took part only late in the decision. The thresholds were −2.6, −1.3, +1.7, +0.5, +2.0 and +5.5 mV at codes 0, 4, 7, 8, 9 and 15, which is neither monotonic nor wide enough.
- PMOS switches to the same capacitors. The step grew to between 4.5 and 9.5 mV, because the 0.15 fF wire load of every switched node is by itself worth several millivolts at o1. Steps of 1 mV would need capacitors well under that wire load, so the weights could not be kept binary.

The PMOS version also needed a park device on every switched node, because a capacitor behind an open switch left the operating point singular.

## Fix

The fingers change the strength of one side of the input pair, which the wire load does not disturb. The thresholds are now +9.4, +1.4, +0.4, −0.6 and −7.3 mV at codes 0, 7, 8, 9 and 15 (0.5 mV resolution of the ramp), so a higher code moves the threshold down by about 1 mV a step. The deck also failed with a maximum step of 2 ps and ran with 1 ps, so every transient of the sampler is kept at 1 ps or less.

The trim later grew to five bits on a wider pair (see the note on the sampler's trim range and step).
