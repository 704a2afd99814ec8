# Bias: current spread over the corners

The bias is a constant-gm reference. Its NMOS pair runs in weak inversion (5 µA in the 4-fin diode side, a ratio of 32 and 6.9 kΩ of degeneration), and a third branch makes vbn for the 10 µA unit. Every ring current is a mirror of vbp, and at a fixed current the ring frequency moves by under 2 % between the corners. The bias current spread is therefore most of the spread of the oscillator frequency, and the band plan has to cover it.

## What failed

The first core was the usual one, with the vbn device itself as the diode of the pair (10 µA in 2 fins, ratio 4, about 7.5 kΩ). Run at a 100 ns supply ramp, it gave these unit currents:

| Corner | vbn unit (µA) | vbp unit (µA) |
|---|---|---|
| ss | 8.9 | 9.2 |
| tt | 9.9 | 10.0 |
| ff | 12.1 | 12.2 |

The ff to ss ratio of 1.33 comes from moderate inversion, where the current goes nearly as 1/(µ·R²). With the ring frequency going as the 0.65 power of its current, that alone takes 20 % of the band range.

## Fix

In weak inversion the current goes as T/R, and the hot slow corner gains back from temperature what it loses in resistance. We moved the pair into weak inversion and took vbn from its own branch, with the diode side at half current so the three branches stay inside the power budget.

| Corner | vbn unit (µA) | vbp unit (µA) | Bias power (µW) |
|---|---|---|---|
| ss | 9.4 | 9.8 | 17 |
| tt | 10.0 | 10.1 | 19 |
| ff | 11.9 | 12.1 | 24 |

The ff to ss ratio is now 1.23. These are scratch runs of the bias alone, started by a 0 to vdd ramp of 100 ns and read at 199 ns, with a unit NMOS (drain at 0.35 V) and a unit PMOS (drain at 0.35 V) as loads. Power is the supply current less the two test units.
