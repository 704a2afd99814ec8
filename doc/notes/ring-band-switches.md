# Ring: band switches and mirror headroom

Each band leg is a PMOS mirror of vbp from vdd into vring. The band bits switch a leg at its gate: a transmission gate ties the gate to vbp when the bit is set, and a PMOS pulls it to vdd when the bit is clear. The same gate node drives the leg in the vband replica.

## What failed

The legs were first switched by a PMOS in series between the mirror and vring, with its gate at ground when on. The source of that switch sits at vring plus its own drop, about 0.35 V, so the switch has only 0.35 V of gate drive. To pass 85 µA in the 17-unit leg its source had to rise towards 0.6 V, which left the mirror in triode. The same happened in the replica, where the switches fed vband at 0.45 V. In the bench run with series switches the vband unit current rose only 2.1 times from band 0 to band 15, against the weight ratio of 2.55, and the band steps shrank with it.

## Fix

Switching at the gate costs the mirror no headroom, since the leg drain goes straight to vring (0.4 V across the leg at tt). The bands are static while the loop runs, so the slow gate switching does not matter.
