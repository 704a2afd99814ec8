# Settling run stopped at ff

**What failed.** At ff on the ring of 17:07 (band 7), the settling deck stopped 2.02 ns into the transient with "Timestep too small ... cause unrecorded", and ngspice exited 1. The bench failed, as it must, and gave no figure. The same deck at the 4 ps maximum step had run through at tt and ss on the ring of 16:31.

**Cause.** Not found. The stop looks like the one seen at steps of 5 ps and more on the first-loop ring, where the step control of ngspice collapses to about 1e-23 s at a sampler or logic event. A smaller maximum step makes it rarer but does not rule it out.

**Fix tried.** When the log of the settling run holds "Timestep too small", run.py runs the deck once more with the maximum step at 3 ps (the deck's parameter max_step). Any other failure, or a stop in the second run, still fails the bench.

**Run.** `signoff sim signoff/goovan.toml settle --corner ff`, started at 17:27 on the ring of 17:07, stopped again in the 3 ps run, at 226 ns (about cycle 67), after 17.0 CPU minutes. The fix is therefore not shown, and ff has no settling figure on this ring. The next attempt is a 2 ps step for the second run, which costs about twice the CPU time, or finding which event the step control stops at.
