# PFD: reset delay with junction areas

The PFD ends the UP pulse through its reset. A NAND of up and dn drives rst through an inverter, and rst clears both armed nodes. The UP pulse at zero ref-to-div offset is the reset delay, whose design value is 40 ps, so the design offset of the pump is Tref/20 less 40 ps.

## What failed

Once every device carried junction areas by the per-fin rule, the pfd_cp bench (schematic, wire load x1, seeds 1 to 8) read reset delays of 53.1 to 56.1 ps at tt, 71.4 to 75.8 ps at ss and 42.4 to 44.6 ps at ff. Before the junctions the same PFD gave 44, 58 and 36 ps without mismatch. The rows still held, with offset errors of -7.6 to +11.6 ps and lock points of -6.6 to +7.7 ps over the three corners, because the figure subtracts the delay measured in the same run. The design point itself had moved by 13 to 17 ps.

## Cause

Every stage of the reset loop now loads its output with its own drain junctions. We measured the loop at tt without mismatch, with the reference and divider edges arriving together.

| Stage | Delay |
|---|---|
| up rising to rb falling (NAND) | 6.0 ps |
| first delay inverter | 6.3 ps |
| second delay inverter | 7.5 ps |
| rst inverter | 5.8 ps |
| rst to the armed node xr | 6.0 ps |
| xr to yr | 10.8 ps |
| yr to up falling | 11.1 ps |
| Total | 53.5 ps |

The inverter pair between rb and the rst inverter was added to stretch the reset to 40 ps when the stages had no junction capacitance. It now adds 13.8 ps on its own.

## Fix

The pair is removed, and the 3-fin inverter drives rst straight from rb. Without mismatch the reset delay is now 41.6 ps at tt, 55.8 ps at ss and 33.5 ps at ff, within 3 ps of the values before the junctions. The pump sees only up and upb, so the shorter reset moves the design offset and nothing else.

## Runs

`signoff sim signoff/goovan.toml pfd_cp --corner <tt|ss|ff>`, schematic, wire load x1, seeds 1 to 8. The deck holds four devices fewer, and the mismatch draws follow the order of the devices, so every seed after the PFD's reset path draws different offsets than in the runs before the fix.

| Corner | Reset delay | Offset error | Lock point | Trim shift | Sink ratio | CPU |
|---|---|---|---|---|---|---|
| tt | 40.1 to 44.0 ps | -6.4 to +4.6 ps | -6.0 to +2.3 ps | 0 to 1 | 4.90 to 5.18 % | 97 s |
| ss | 53.5 to 59.3 ps | -5.3 to +6.2 ps | -5.5 to +8.3 ps | 0 to 1 | 4.92 to 5.16 % | 100 s |
| ff | 32.4 to 35.2 ps | -6.5 to +3.9 ps | -2.6 to +5.9 ps | 0 to 1 | 4.91 to 5.19 % | 104 s |

The CPU times were taken with one other simulation running on the machine. Before the fix the bench took 104 s at tt, 104 s at ss and 114 s at ff.

With the planted fault that doubles the pump sink applied to a copy of the tree, the bench at tt ran to its end and missed the phase_offset row on every seed, with offset errors of 158.6 to 174.1 ps and sink ratios of 9.86 to 10.22 %.
