# Start-up bench over its time-out with the reworked ring and DAC

**What failed.** `signoff sim signoff/goovan.toml startup --corner tt` (and ss, ff) stopped at the 20-minute time-out with only seed 1 done, and both start-up rows read as errors. Each seed took 290 s of ngspice CPU at every corner on a busy machine, so the eight seeds need about 39 CPU minutes a corner against a budget of 5.

**Where.** The four transients of a seed (bands 15 and 0, ramp and release) run 40 ns in all, 11.4 to 14.4 ns for a ramp and 5.4 to 8.9 ns for a release. Every nanosecond costs about 7 s of CPU, and the step is held at its maximum throughout.

**Cause.** The bench now simulates 821 devices (ring 264, DAC 384, output buffer 134), about three times the first loop's, because the DAC units and the band legs are drawn one device each so that every unit carries its own mismatch. The step cannot grow to make up for it:

- At an 8 ps maximum step the ramp stopped with "timestep too small" at 10.5 ns (band 15, seed 1).
- At 10 and 20 ps, with trap or gear, it stopped at 6.4 to 8.1 ns, near vmid and then vbp, while the bias and the ring come up.
- At 6 ps a 15 ns ramp took 80 % of the CPU of the 4 ps run, because Newton needs more iterations a step.
- Without KLU the same run took 46 % longer.

**Changes made.** A 4 ps maximum step in place of 2 ps, KLU, and the release at 3 ns in place of 4 ns (the bias is within 1 % of its final value by then at tt). With these, a seed took 162 to 221 s of CPU at tt and ss on the present cells (1501 s for the 8 seeds at tt, 25 minutes), still with 15 to 19 simulations on the machine. The bench also bounds its pause loop by a count and stops a transient that no longer advances, because an aborted run used to leave the loop spinning.

**Still open.** The bench needs about 25 CPU minutes a corner at the present device count, five times its budget and more than its time-out. Its time-out and budget can only be met with fewer device evaluations, for example DAC units and band legs grouped with `m=` where the idac and ring benches do not need each unit's own mismatch, or with the ring's start checked on fewer cases.
