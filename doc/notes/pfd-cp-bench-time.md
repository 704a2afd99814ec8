# Pump and sampler bench: time

The pfd_cp bench runs one ngspice session a seed with 21 transients, each from its own operating point: the UP width at zero offset, two pump charge periods with vp held, the sampler's 5-bit SAR with the PFD running and with it quiet, six bisection steps of the threshold after trim, and two lock periods with vp free. In the CI run of 2026-12-21 it took 579 s at tt, 728 s at ss and 694 s at ff on a loaded machine, against the plan's 5 CPU minutes a corner.

## Where the time went

We profiled seed 1 at tt with the deck of that CI run. Newton iterations come from ngspice's rusage and do not depend on the load of the machine.

| Runs | Count | Simulated time each | Time points | Operating point iterations | Transient iterations |
|---|---|---|---|---|---|
| UP width at zero offset | 1 | 0.3 ns | 324 | 611 | 842 |
| Pump charge | 2 | 3.43 ns | 3532 | 1222 | 7768 |
| SAR, PFD running | 5 | 0.27 ns | 1500 | 4745 | 4125 |
| SAR, PFD quiet | 5 | 0.27 ns | 1470 | 4752 | 3524 |
| Threshold bisection | 6 | 0.2 ns | 1380 | 1806 | 3370 |
| Lock point | 2 | 3.53 ns | 3634 | 602 | 8099 |
| All | 21 | | 11840 | 13738 | 27728 |

An iteration costs about 1.1 ms of CPU with the machine half idle and about 2.2 ms with all 8 cores busy, and device evaluation is 90 % of it (189 BSIM-CMG devices, 512 equations).

- The operating points took a third of the iterations. Newton from the zero start never converges on these models, even with 1000 iterations. After its 100 failed iterations, dynamic gmin stepping took 390 to 1920, and in the CI run 18 operating points needed true gmin stepping and then source stepping.
- Every transient runs at its maximum step. With 4 ps instead of 2 ps in the charge and lock runs, seed 1 moved by 0.4 ps in offset error and 2.5 ps in lock point, so those runs keep 2 ps and their full period.
- The sampler's output latch holds its state while the reference is high, and the operating point leaves q at 0, at vdd, or balanced near vdd/2, depending on the path that gmin stepping takes. In the CI run, 12 of the 24 seeds over the three corners had runs that started balanced. Presetting q low moved the threshold after trim by 0.076 mV and the lock point by 0.9 ps on seed 1, and so did a gmin step limit of 25 iterations (itl2). The figures therefore depend on the solver's path into the operating point, and we kept that path.
- A .nodeset of a run's own operating point converges in 4 iterations with the figures unchanged. A SAR trial that changes an upper trim bit flips the thermometer lines of the trim and still needed 613 iterations, so only the runs that repeat an operating point (charge, bisection and lock, about 3000 iterations) would gain. That needs a separate session for each group and was not done.
- At ss the output latch settles 94 ps after the sampling edge in the last bisection step, so the decision is still read 150 ps after the edge.

## Changes

- The operating point goes straight to gmin stepping (noopiter). The failed Newton attempt had left gmin stepping a harder path, and without it every run of seed 1 at tt needs 283 to 516 iterations.
- Each SAR, bisection and lock run stops 2 ps after its decision is read instead of 20 ps (tafter).
- Only the six vectors that the measures and the written files read are saved.
- A measure that fails now stops the seed. ngspice keeps the previous value and prints a line ending in "failed!" with no error, so the echoed result would have looked valid.

Seed 1 at tt now takes 34994 iterations against 41466 (operating points 7852, transients 27142). Run back to back with 7 other simulations on the machine, its deck took 71 s of CPU against 80 s before.

## Results

Bench runs `signoff sim signoff/goovan.toml pfd_cp --corner tt`, then ss and ff, on a machine running 6 to 8 other simulations, compared seed by seed with the CI run of 2026-12-21.

| Corner | CPU | Largest change of any figure | Trim codes |
|---|---|---|---|
| tt | 607 s | none at the printed resolution | all equal |
| ss | 497 s | 0.01 ps (offset error and lock point) | all equal |
| ff | 591 s | 0.06 ps (seed 1, offset error and lock point), sink ratio 0.012 points | all equal |

With the planted fault that doubles the pump sink applied to a copy of the tree, the bench at tt ran to its end and missed the phase_offset row on every seed, with offset errors of 158.5 to 178.6 ps.

## Still open

At 1.0 to 1.1 ms an iteration the bench needs about 280 to 310 CPU seconds a corner at tt on a quiet machine, which is at the plan's 5 minutes rather than safely inside it, and the CI machine will see about twice that. What remains is fixed by the figures as they are defined. The charge and lock runs are 58 % of the transient iterations and cannot take a longer step, and the SAR trials must each start from their own operating point. Cutting further means accepting figures that move by more than their resolution, for example presetting the output latch so that repeated operating points can start from a .nodeset, or a longer maximum step with the threshold and offset measured again at every corner.
