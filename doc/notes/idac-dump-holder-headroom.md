# DAC: dump holder out of headroom at ss with vring high

Every DAC cell and every ring leg steers its drain between vring and the dump node, so the dump node must sit on vring whatever current it carries. If it does not, a drain steered from dump to vring brings the difference times its node capacitance into vring (a leg's drain node is about 30 fF, so 20 mV is 0.6 fC). The dumped current runs from none (band 15, code 127) to about 0.55 mA at tt and 0.67 mA at ff (band 0, code 0).

## What failed

The diode placeholder was replaced by an NMOS sink driven from a five-transistor amplifier (NMOS pair on dump and vring, PMOS mirror load, a 20 kΩ tail) with Miller compensation to the dump node. In a DC run of the bias, the ring's legs and the DAC with vring held, the dump node stayed within 11 mV of vring at tt and 6 mV at ff. At ss and band 15, code 127, it fell 37 mV below vring with vring at 0.40 V and 65 mV below it with vring at 0.44 V.

## Cause

The pair's tail sits at vring less the pair's gate voltage, 0.21 V at ss with vring high. With only the standing current dumped, the sink's gate must come down to 0.18 V, so the amplifier's output fell to its own tail and the pair's output device went into triode (15 mV across it). The gain collapsed, and the loop settled with the offset that the sink's current asked for. A PMOS pair fails the other way, because the sink's gate needs 0.4 V at band 0, where vring is lowest.

## Fix

The amplifier has a mirror output: two PMOS diode loads, one mirrored straight to the sink gate and the other turned by an NMOS mirror, so the sink gate swings from about 0.17 to 0.39 V whatever the pair's tail does. With the repair in the note on the dump holder's offset under mismatch, the loop is compensated by 50 fF with 4 kΩ in series from the sink gate to the dump node, and a PMOS of 32 fins on the DAC's reference gate keeps the sink on at code 127 (19 µA at band 15, tt).

## Runs

DC runs of the bias, the ring's legs and the DAC without mismatch, with vring held (dump less vring):

| Corner | Band 0, code 0 | Band 10, code 64 | Band 15, code 127 |
|---|---|---|---|
| tt, vring 0.30 / 0.41 / 0.42 V | +1.1 mV (543 µA dumped) | +0.2 mV | -0.5 mV (18 µA) |
| ss, vring 0.33 / 0.41 / 0.44 V | +1.4 mV | +0.5 mV | -2.4 mV (9 µA) |
| ss, vring 0.46 and 0.48 V | | | -3.5 and -5.8 mV |
| ff, vring 0.27 / 0.40 / 0.40 V | +1.2 mV (671 µA) | +0.2 mV | -0.3 mV |

In a transient of the same blocks with every line behind 1 kΩ and 15 ps edges, the dump node came back within 2 mV of its final value 0.6 to 2.2 ns after one leg or one 8-LSB segment switched at band 15 at tt, 1.1 to 4.3 ns at ss and 0.5 to 1.5 ns at ff, with one small overshoot and no ringing. The longest is a leg leaving the dump node at ss, which pulls it 58 mV down while the sink turns down to its 9 µA of standing current. A step from band 15 to band 0 (14 legs dumped at once, 150 mV peak) settled in 2.1 ns at tt, 4.1 ns at ss and 2.5 ns at ff. The DAC bench's own steps at band 10 settle to within 1 nA of their final current inside their 3 ns at every corner (note on the glitch charge and its transient).
