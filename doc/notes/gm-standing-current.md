# gm: standing current under mismatch

## What failed

The degenerated NMOS pair took its output as the difference of two mirrored currents of about 75 µA (the input side sourced three times its drain current into vring, the reference side sank the same). The mirrors were 16 and 48 fins in weak inversion and the two tails were separate 64-fin devices. In a scratch DC run of gm alone at tt (vring held at 0.32 V, vband from a 25 µA unit, seeds 1 to 8 of the project's mismatch draw) the current into vring at vp = vmid ran from −6.3 to +40.4 µA, that is −8 to +52 LSB of the DAC then in the tree (0.78 µA). The limit is ±10 LSB.

## Cause

Every term of the output error scales with the current that the output mirrors carry. In the split-tail pair a tail mismatch goes almost fully to the output, and the mirrors have gm/I near 25 /V with 4 to 6 mV of threshold sigma, so each side was off by several percent of 75 µA. Raising Gm·Rp from 1.7 to the plan's 4.7 with the same degeneration would have taken the mirror currents to about 200 µA.

## Fix

- PMOS followers with NMOS shunts (see the design note on the follower transconductor). The output mirrors carry 50 µA, about twice what ±40 mV asks for, and Gm no longer depends on the input devices.
- Shunt and output mirrors of 1024 fins with 65 mV of source degeneration, a PMOS mirror of 512 fins with 100 mV, and followers of 2048 fins.
- A first version had 256-fin sinks under the followers. A 1 % error in a sink moves its follower's source-gate voltage by about 0.4 mV, so the sinks alone gave 1.2 µA rms and −2.8 µA on seed 3. Sinks of 1024 fins with 100 mV of degeneration brought that to 0.43 µA rms.

## Run that showed the fix

The same scratch run on the present gm, at every corner, gave −2.76 to +3.75 µA at tt, −2.07 to +3.24 µA at ss and −3.48 to +4.89 µA at ff. Against the DAC's LSB in the same deck (0.82 to 0.84 µA) the worst seed is +5.8 LSB at ff, and +7.8 LSB against the 0.61 µA LSB of a band with 18 µA units.
