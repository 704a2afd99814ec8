# gm: tail headroom of the input pair

gm is an NMOS pair with a tail on each side and the degeneration resistor between the two sources. The inputs sit at vdd/2 (0.35 V at tt, 0.3325 V at ss). A PMOS pair is not possible there, because its sources would sit at 0.35 V plus a PMOS gate-source voltage, which leaves its tails under 50 mV at 0.665 V. The NMOS pair has the same problem at the bottom, only milder.

## What failed

With inputs of 4 fins times 4 and tails of 16 fins at 25 µA, the sources sat at 65 mV at tt and the tails were in triode. The transconductance then fell from 0.57 to 0.39 mA/V between -40 and +40 mV of input at tt, a change of 37 % across the range that the proportional path uses. Four times wider inputs (sources at 0.11 V) still gave 0.44 to 0.28 mA/V. These are scratch DC sweeps of gm alone, with vring held at 0.33 V and vband from a diode fed with 25 µA.

## Fix

The inputs are now 256 fins (4 fins, 64 copies) in weak inversion, which lowers their gate-source voltage and lifts the sources to 0.15 V at tt and 0.16 V at ss. The tails are 64 fins at about 25 µA, so they need well under 100 mV. The output takes both sides through mirrors of gain 3 (source from the input side, sink from the reference side), with 12 kΩ between the sources.

In the same DC sweep of the final gm (vring held at 0.33 V, vband from a diode fed with 25 µA), the slope over -40 to +40 mV stays within 3 % of its balance value at every corner:

| Corner | Gm at -40 mV (mA/V) | Gm at +40 mV (mA/V) | Output at balance (µA) |
|---|---|---|---|
| tt | 0.444 | 0.420 | 1.9 into vring |
| ss | 0.352 | 0.330 | 2.5 into vring |
| ff | 0.535 | 0.521 | 1.4 into vring |

Gm follows 1/rscale, as Rp does. With Rp = 4 kΩ·rscale, Gm·Rp at balance is 1.72 (tt), 1.64 (ss) and 1.69 (ff).

This pair has since been replaced by PMOS followers with NMOS shunts (see the note on the follower transconductor), because its output mirrors could not hold the standing current at the planned Gm·Rp.
