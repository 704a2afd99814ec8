# Ring: vband replica tracking

vband is the gate voltage of a diode that carries a copy of the band-leg current. The copy is made by replica legs with the same weights as the band legs and the same gate switching, in PMOS devices of 168 nm (four times the leg length), which carry about 30 % of a leg's current. Four units of 2 fins at 42 nm form the diode, so one unit at vband carries 25.6 µA at band 13, the band that covers 4.8 GHz at tt. The pump, the DAC and the gm tails all mirror this unit.

## What failed

- A first replica used stacks of four 42 nm devices for each unit. The stack had only vdd less vband (0.25 V at tt) across four devices and sat in triode, so its current fell as vband rose. The vband unit current rose 2.06 times from band 0 to band 15 (bench run at tt), against the weight ratio of 2.55.
- Single 168 nm devices, still behind series switches, gave 2.06 again, because the switches needed most of the headroom (see the note on band switches).
- With gate switching, the replica reached 2.24 at tt but only 1.91 at ss, where vdd is 0.665 V and the replica keeps under 0.2 V across it at the top bands. The output conductance of these devices is high even at 168 nm (10 % less current between 0.18 and 0.33 V across it).

At that point gm sourced a standing current of about 90 µA into vring from the vband-derived tails, and the DAC added up to 100 µA. Both fell with vband at ss, so band 15 at code 127 gave 4.87 GHz at ss against 5.08 GHz at tt, with no margin over 4.8 GHz.

## Fix

We took the standing current of gm out of vring: the input side sources three times its current into vring and the reference side sinks the same, so at balance gm adds nothing. The band legs were scaled up by half to make up for the lost current. Only the DAC span now follows vband, and the top of the range at ss rests on the band legs, which see 0.33 V or more across them.
