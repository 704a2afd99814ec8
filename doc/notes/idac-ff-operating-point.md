# DAC bench: operating point at ff

## What failed

At ff the DAC bench gave no figure, because seed 1 found no operating point at code 120. Source stepping failed there, and the pseudo-transient that ngspice tries next stopped with a time step too small at vbp. The log also showed singular-matrix warnings at gm's MOS capacitors (xgm.ncfmp, ncfpn, ncfpp) during the source steps. The same warnings appear in points that converge, so we do not take them as the cause. Codes 0 to 112 of that seed converged by source stepping.

The same run showed a second hazard. Code 127 of seed 1 also failed source stepping, and the pseudo-transient then returned its last point as the operating point with no error. That point read 134.165 µA against 134.293 µA settled, which is 0.12 LSB off, so a run could have passed on a point that never settled.

## Block or bench

We looked for a bias or transconductor with two states at ff and found none.

- No code moves the bias or the vband replica, because the cells share only their reference gate and the outputs are held. Over the 176 points of each corner (22 codes, 8 seeds), vbp and vband of a seed agree within 2 µV, which is the print resolution.
- Seed 2 at code 56, the first failing point of that seed, was started from a 10 ns supply ramp from 0 V and run to 60 ns, with vring at 0 V so that the stopped ring stays off (the bias does not see vring). It settled by 40 ns to the same point that the held operating point gives.

| Seed 2, code 56, ff | Supply ramp, 60 ns | Held operating point |
|---|---|---|
| vbp (V) | 0.493681 | 0.493681 |
| vband (V) | 0.453074 | 0.453073 |
| DAC current (µA) | 46.7145 | 46.7143 |
| gm output (µA) | -0.3155 | -0.3157 |

The blocks therefore have one operating point at ff, and the fault is in how the bench looks for it. No block was changed.

## Cause

Source stepping scales every source together, the code and band inputs as well as the supplies. On the way up, the one-fin gates of the decoders pass through weak inversion with their own offsets, while the ring core and the restorer latch sit at their balance points with vring held. Newton loses its way there, and the node it names (vbp) is only where the iteration diverged, as in the ring bench (note on the bias's cold operating point). The failing codes of seed 2 (56, 63 and 120) all have code bits 3 to 5 high, which drive the deepest levels of the thermometer.

## Attempts

1. The stopped ring held (ring core, restorer outputs and clocks, each latch at one side). Seed 1 passed at every code, but seed 2 failed at codes 56, 63 and 120.
2. The decoders held as well: the code inverters and the thermometer levels of the DAC, and the same nodes of the ring's band decode, at their logic values. All 8 seeds passed at ff.

The decoder hold alone, without the ring, also passed seed 1 at code 120 and seed 2 at code 56. We keep both, because the ring's latches are balance points of the same kind.

## Fix

The deck holds these nodes with .ic and reads each code at the start of a 0.1 ps transient, whose first point is the held operating point. The held values are written in the deck as functions of code and band, so the deck still runs by hand. The hold moves no figure:

- The held logic levels agree with the free operating point within 0.4 µV at every code read (ff, no mismatch).
- At ff, seed 1, the 20 codes where the free operating point converged by source stepping read within 0.001 LSB of the held points.
- At tt, seed 3, the earlier deck ran through every code and gave a worst step of -0.3769 LSB, against -0.3768 LSB with the hold.

The script now fails a run whose log shows the pseudo-transient, and it fails a seed whose vbp or vband spreads by more than 1 mV over its codes, naming both codes. A bias with two states would then be reported rather than read. Each seed's vbp and vband are written to dac_seeds.txt.

## Runs

Bench runs of `signoff sim signoff/goovan.toml idac` on the schematic at each corner, 8 seeds, with the final deck. The CPU times were taken with the machine's load average at 6 to 10.

| Corner | dnl_worst_lsb | negative_steps | gm_balance_lsb | CPU (s) |
|---|---|---|---|---|
| ff | -0.387 to +0.425 | 0 | -1.22 to +2.72 | 390 |
| tt | -0.377 to +0.406 | 0 | -1.48 to +2.37 | 268 |
| ss | -0.331 to +0.347 | 0 | -1.54 to +1.96 | 322 |

At the fast and hot crossing outside CI (ff, 0.665 V, 105 °C) the bench gave -0.334 to +0.352 LSB, no negative step and -1.17 to +2.31 LSB of gm balance in 302 s.

The ss figures match those of the earlier deck. The bench stays within half of its 20-minute time-out, but above the plan's budget of 3 CPU minutes a corner, since every point still needs source stepping (about 2 s a point under that load).

## Open at ss, 0 °C

At the slow and cold crossing (ss at 0 °C, outside CI) the held deck still fails. Seed 1 found no operating point at codes 1, 40, 48, 120 and 127, again with a time step too small at vbp, and the run stopped there. We tried four more aids on that seed by hand.

| Aid | Codes that then converged | Codes still failing |
|---|---|---|
| .nodeset of the bias nodes (vbn, nd, src, ca, cb, kick) | 1, 40 | 48, 120, 127 |
| the start-up node (kick) held at 0 V (code 1 not tried) | 40, 48 | 120, 127 |
| a DC sweep from code 0 through every code, where .ic does not act | none | code 0 already |
| a transient through every code from the held point at code 0, with vring at 0 V | none | code 0 already |

Each aid moves the path of source stepping rather than removing the cause, so none is in the bench.

We also ran the same seed as one transient with no operating point: a 10 ns supply ramp from 0 V with vring at 0 V, then every code for 10 ns, with chgtol at 1e-16 (without it the run stopped at the first edge of code 8, at vbp). It ran through in 37 s of CPU time and vbp matched the held points to 1 µV. The DAC current had not settled, though. At code 40 it read 27.342 µA at the end of its 10 ns against 27.054 µA at the held point, 0.43 LSB off, and it moved by 0.9 µA between 5 and 10 ns. A bench built this way needs holds long enough to settle to 0.001 LSB, checked against the held points, and that is the next step for the cold crossing.
