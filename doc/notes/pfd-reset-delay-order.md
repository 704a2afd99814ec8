# PFD: reset delay depends on which edge comes last

The pfd_cp bench measures the pump's net-zero-charge offset from two runs with the reference ahead of the divider by 100 and 150 ps. The offset row compares it with its design value, Tref/20 less the reset delay.

## What failed

The CI run of 2026-12-21 stopped the pfd_cp bench at ss on seed 7 with "UP width 146.5 ps at offset 100 ps". The bench took the reset delay from a third run with both edges together (56 to 58 ps at ss) and required the UP width of each offset run to equal the offset plus that delay within 10 ps. Seed 7 was 10.5 ps short.

## Cause

With both edges together, up and dn rise at the same time and the NAND of the reset sees both inputs switch at once. In the offset runs dn arrives last, so the NAND's output falls through the device of dn alone. Since the reset delay pair was removed (note on the PFD reset delay with junction areas), that difference is a larger share of the loop, and under mismatch it reached 10.5 ps at ss.

At lock the reference leads by about 110 ps and dn rises last, as in the offset runs. The reset delay of the design value is therefore the one with dn last.

## Fix

The bench takes the reset delay as the UP width less the offset, averaged over the two offset runs, and requires the two to agree within 10 ps, which checks that the pulse grows one for one with the offset. The delay with both edges together is still printed in the log for each seed.

## Runs

`signoff sim signoff/goovan.toml pfd_cp --corner C` with the pump at 150 µA (note on the ring feed's noise), 8 seeds, on 2026-12-22:

| Corner | Reset delay, dn last | offset_error_ps | lock_error_ps | trim_shift_steps |
|---|---|---|---|---|
| tt | 33.6 to 38.2 ps | -20.2 to -13.2 | +3.7 to +5.8 | 0 to 1 |
| ss | 44.9 to 51.3 ps | -14.1 to -6.1 | -0.2 to +4.7 | 0 to 1 |
| ff | 27.0 to 30.6 ps | -21.5 to -15.3 | +13.4 to +15.1 | 0 to 1 |

The lock errors are those of the widened threshold search below.

The offset errors sit about 10 ps lower than in the CI run of 2026-12-21 (-7.0 to +9.1 ps), because the design value now takes the shorter reset delay with dn last, and because the sink reads 4.5 to 4.8 % of the UP current at tt and ff (4.9 to 5.1 % at ss) in these runs. A trial with the steering switches at twice their width to cut the UP side's drop broke the sampler's trim search at tt and ff (its threshold fell outside the searched range), so the switches stay at 24 fins.

## Threshold search with the pump at 150 µA

The sampler's threshold is searched with vp moved by a fixture over a range that was -2 to +3 mV. With the pump at 150 µA the threshold sits near 2 mV, and in the CI run of 2026-12-22 the planted fault of a doubled sink moved it past 3 mV, so the bench stopped with "the threshold lies outside the searched range" and the fault's row had no value to fail. The search now spans -4 to +6 mV in seven bisections, which keeps its resolution at 0.08 mV. With it, `signoff sim ... pfd_cp --corner tt` reads lock errors of +3.7 to +5.8 ps, and the same run with the fault's patch applied to a copy reads offset errors of 134 to 144 ps, which fails phase_offset.
