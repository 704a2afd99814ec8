# Start-up bench: held state, step collapses and time

The start-up bench has two cases for bands 0 and 15 and every seed. The ramp brings the supply up from 0 V over 10 ns with the lines at their reset values (band 8, DAC code 64, filter bypass closed), sets the band at 10.5 ns, and counts the start from the later of a steadily running ring and a settled ring current. The release holds both outputs of each stage equal with the bias running and counts from the release.

## What failed

- The bias now settles through the ring's 40 pF filter, so the release could no longer start 2 ns after a 1 ns ramp. From an operating point of the held ring instead, source stepping failed for some seeds and bands at every held level we tried (0.26 to 0.32 V, tt, seeds 1 to 3), with vring held as well.
- With the kit's devices, `uic` with an .ic card of every node did not start from those voltages: vbn read 0.60 V at the release against 0.44 V running (tt, seed 1, band 15).
- At a 10 ps step the ramp and release stopped with "timestep too small" at quiet nodes (vmid, vp, the filter bypass) in 6 of 48 runs at tt, with KLU or sparse and with a charge tolerance of 1e-16 C as well, and each such run was run again at half the step. Before each stop at ff the log showed singular-matrix warnings at the internal drain nodes of the MOS capacitors in gm and outbuf.
- The bench took 295 CPU seconds at tt against its 180.

## Fix

- A held run brings the supply up over 10 ns with the ring held throughout, at a 100 ps step (250 ps and more stopped near 4.5 ns, with vdd near 0.32 V), and keeps only its last nanosecond at 70 ns. The release run starts from an operating point with every node of that state on its .ic card. The check that vbn at the release is within 5 % of its running value stays.
- Both cases use the ring bench's current tolerance (10 pA), a 1 Tohm shunt on every node and an 8 ps step, at which every run that had stopped at 10 ps went through. A run that still stops runs again at 6 ps and then at 4 ps. At ff, 6 ps ran every run that stopped at 8 ps, at three quarters of the cost of 4 ps.
- The stop check counts only the edges after the band is set or after the release, looks at the last 10 ns, and accepts two windows whose counts differ by one. Each pause and resume costs about 0.07 s with KLU (0.13 s with sparse), so the ramp is checked every nanosecond.

## Runs

Start-up bench, `signoff sim signoff/goovan.toml startup --corner C`, schematic, eight seeds, with the DAC of cells of 48 fins an LSB and its dump holder.

| Corner | ramp_start_ns | latch_start_ns | Runs again at a finer step | ngspice CPU (s) |
|---|---|---|---|---|
| tt | 35.2 to 36.9 | 0.103 to 0.874 | none | 130 |
| ss | 51.3 to 52.4 | 0.128 to 0.926 | none | 134 |
| ff | 22.0 to 23.8 | 0.083 to 0.747 | six cases at 6 ps, two held runs at 50 ps | 164 |

The ring runs 0.2 to 4.7 ns after the supply is ready at every corner, so ramp_start is the settling of the ring current, the bypassed filter at 1 %.
