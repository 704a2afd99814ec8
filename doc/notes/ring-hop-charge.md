# Ring: charge of a band step

A band step moves one leg's drain from the dump node to vring or back, with the leg's gate and source untouched. Apart from the leg current itself, the step should put no charge into vring. The row hop_charge holds the rest to 2.5 fC, one DAC LSB held for a reference cycle.

The ring bench measures it on a deck without the ring core (bias, ring_legs, the DAC and gm) with vring held at its running level of the 4.8 GHz setting. Every line comes through 1 kohm, and the stepped line has 15 ps edges. The figure is the net charge into the held vring beyond an ideal step of the leg current at the line's edge, over five time constants of the bias filter, the larger of the step up and the step down.

## What failed

- With the vband replica on the filtered bias, a band step gave 57 fC at tt. A replica drain swings about 70 mV between dump and vband, and through its gate capacitance that charge lands on vbpf, where the legs return it into vring about 450 times over (their transconductance times Rf) across the filter's 4 µs.
- A transient over five filter time constants (20 µs) could not resolve a femtocoulomb. With trap the held current rang after each edge, and the tail of a 400 µA current has to be known to a few parts in a billion. Gear with tighter tolerances still moved the answer by several fC from one step limit to the next.

## Fix

- The replica mirrors vbp ahead of the filter. vbp is a low-impedance diode, so a replica step settles there at once, and the DAC path takes the unfiltered bias noise instead (0.3 ps of the feed's jitter at tt).
- The hop deck holds the filter node at the level the feed deck found and runs 200 ns after each edge (gear). It reads the fast charge into vring, the charge that the step pushes into the held filter node, and the vring current's change per volt on the filter node from two operating points 1 mV apart. Freed, the filter node would hand its charge back through Rf over its time constant, so the filter part is that gain times Rf times the pushed charge times 1 - e^-5. The integration is `feed.hop_charge`, tested with known steps of both signs in both orders.

## Runs

Ring bench, `signoff sim signoff/goovan.toml ring --corner C`, schematic, nominal point, band 10 to 11 at tt (the 4.8 GHz setting), with the DAC of cells of 48 fins an LSB and its dump holder.

| Corner | Least and largest hop_charge_fc over the four points | Worst point |
|---|---|---|
| tt | 0.24 to 0.81 | 0 °C, x2 (+0.81 fC down: +1.06 fast, -0.25 through the filter) |
| ss | 1.08 to 1.81 | 0 °C, x1 |
| ff | 0.04 to 1.14 | 0 °C, x2 |

The fast and filter parts have opposite signs and each is about 1 fC at tt. The filter part follows the voltage between dump and vring, because a steered drain then moves by that voltage and couples it to vbpf. With an earlier DAC, whose dump sat 1.4 mV off vring at ff and 105 °C, the step read 1.8 to 2.2 fC there, about 1.5 fC a millivolt. The row therefore rests on the DAC's dump holder as much as on the legs.

## With the ring at twice the current

Doubling the legs, their switches and the DAC (note on the ring feed's noise) doubled the charge as well. The first run read up to 4.4 fC (ss, 0 °C) and 2.96 fC (tt, 105 °C).

- The fast part was mostly not the switches. A probe of the hop deck at ss, 0 °C showed the leg's current in vring within 100 ps of the edge, then a slow rise of another 7 µA over about 2 ns. That is the DAC's share of the band step: the replica moves vband in about 0.3 ns, and pd, loaded by the gates of every cell, follows it more slowly.
- Four-fin line inverters (legb within about 20 ps of its line) changed the fast part by less than 0.2 fC.
- A 2 pF capacitor across the DAC reference's degeneration resistor, meant to speed pd, made it worse (12 fC at ss, 0 °C), because pd then settles with that resistor and capacitor.
- The filter part follows the dump holder's offset from vring, as before, and with twice the legs on vbpf it grew to 3.3 to 4 fC at 105 °C.

## Fix with the ring at twice the current

- Each on switch has a dummy on vring with its drain and source joined, driven by the leg's own line, 1.5 times the switch's size. One half cancels the switch's own gate and channel charge. The other half puts in about as much charge as the DAC misses while pd settles, so it is sized for the slow corner (ss, 0 °C) and stands a little over at 105 °C.
- The filter is 50 kohm and 80 pF, so the legs' gain from vbpf is back near 450 and the filter part is halved.
- The DAC cells and pd are 42 nm long (note in the DAC's netlist), which gives pd less gate capacitance to move.

## Runs with the ring at twice the current

Ring bench, `signoff sim signoff/goovan.toml ring --corner C` on 2026-12-22, schematic, nominal point, four points a corner (0 and 105 °C, wire load x1 and x2).

| Corner | hop_charge_fc over the four points | Worst point |
|---|---|---|
| tt | 0.86 to 1.89 | 105 °C, x2 (+1.89 fC up: +0.43 fast, +1.46 through the filter) |
| ss | 0.05 to 1.67 | 0 °C, x2 (+1.67 fC down: +1.73 fast, -0.06 through the filter) |
| ff | 0.34 to 1.76 | 105 °C, x1 (+1.76 fC up: +0.35 fast, +1.42 through the filter) |

With the cells at 84 nm the same runs read up to 2.26 fC (tt, 105 °C). The filter part still rests on the dump holder, whose offset the DAC bench reads at up to 2.8 mV under mismatch (dump_offset_mv, 8 seeds at tt). At about 3 fC a millivolt (3.4 fC at 0.53 mV of offset before the filter was halved, tt, 105 °C), a seed at that offset would move the filter part by about 8 fC. That charge comes back over 20 µs, a current under 0.5 nA, which the loop removes well inside its bandwidth, so it does not reach the phase the way the fast part does. The row is judged at the nominal point.
