# Ring: range after the junction areas

The ring's frequency is set by its core and latch loading and by the current of a base leg and fifteen unary legs, each leg a group of 4-fin PMOS copies at 126 nm on the filtered bias. The legs are steered between vring and the dump node by their lines, so the band code only moves drains.

## What failed

With the kit's junction areas on every device (asej, adej, psej and pdej by the per-fin rule), band 15 at DAC code 127 fell from 5.89 to about 4.56 GHz at tt, under the 4.8 GHz of the specification before any corner or mismatch. The extra junction capacitance sits on every stage node of the core and of the latches, and the stage devices were sized for the old load.

## Fix

- The core stages went from 42 to 26 copies (3-fin PMOS, 2-fin NMOS) and the latches from 63 to 39, so less of a stage's load is its own junctions and the same current runs faster.
- The legs were sized again for the new gain. The base leg has 394 copies and the unary legs 56 to 101 copies, about 0.3 µA a copy at tt. The steps are set for an equal reach margin at every band, from 7.6 % at band 0 to 3.5 % at band 14 at ff and 105 °C, so the widest steps sit at the bottom.
- Every leg has a source resistor of 261 kohm over its copy count (about 80 mV), which also sets the noise (note on the ring feed's noise). At ss, band 15, a leg keeps 0.11 V across it.
- The vband replica carries 0.27 of a leg's current (106 copies on the base), and its gates sit on the unfiltered vbp (note on the band step's charge).
- The steering switches are one copy to eight of their leg, 10 mV of drop at ss, both halves sized alike.

We designed to 2.80 GHz for band 0 at code 0 and 5.15 GHz for band 15 at code 127 without mismatch.

## Runs

Ring bench, `signoff sim signoff/goovan.toml ring --corner C`, schematic, every `at` point, the range over the nominal point and eight mismatch seeds. The DAC of cells of 48 fins an LSB, with its dump holder on vring, was in every run.

| Corner | Band 0, code 0 (GHz), worst | Band 15, code 127 (GHz), worst | Least overlap (%) | Least reach margin (%) |
|---|---|---|---|---|
| tt | 2.314 (105 °C, x1) | 5.966 (105 °C, x2) | 50.8 | 3.54 |
| ss | 2.004 (105 °C, x1) | 5.229 (105 °C, x2) | 48.9 | 3.02 |
| ff | 2.721 (105 °C, x1) | 6.817 (105 °C, x2) | 50.8 | 3.35 |

At the 4.8 GHz setting the vband unit carries 22.1 to 25.1 µA, Kico is 4.5 to 7.1 GHz/mA (lowest at ss, 105 °C) and vring reaches 0.46 V at ss.
