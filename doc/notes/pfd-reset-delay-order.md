# PFD: reset delay depends on which edge comes last

The pfd_cp bench measures the pump's net-zero-charge offset from two runs with the reference ahead of the divider by 100 and 150 ps. The offset row compares it with its design value, Tref/20 less the reset delay.

## What failed

The CI run of 2026-12-21 stopped the pfd_cp bench at ss on seed 7 with "UP width 146.5 ps at offset 100 ps". The bench took the reset delay from a third run with both edges together (56 to 58 ps at ss) and required the UP width of each offset run to equal the offset plus that delay within 10 ps. Seed 7 was 10.5 ps short.

## Cause

With both edges together, up and dn rise at the same time and the NAND of the reset sees both inputs switch at once. In the offset runs dn arrives last, so the NAND's output falls through the device of dn alone. Since the reset delay pair was removed (note on the PFD reset delay with junction areas), that difference is a larger share of the loop, and under mismatch it reached 10.5 ps at ss.

At lock the reference leads by about 110 ps and dn rises last, as in the offset runs. The reset delay of the design value is therefore the one with dn last.

## Fix

The bench takes the reset delay as the UP width less the offset, averaged over the two offset runs, and requires the two to agree within 10 ps, which checks that the pulse grows one for one with the offset. The delay with both edges together is still printed in the log for each seed.

## Run

`signoff sim signoff/goovan.toml pfd_cp --corner ss` with the pump at 150 µA (note on the ring feed's noise), 8 seeds: reset delay 44.9 to 51.3 ps with dn last, offset error -14.1 to -6.1 ps, lock error -0.3 to +4.6 ps, trim shift 0 to 1 step.
