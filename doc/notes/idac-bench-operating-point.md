# DAC bench: operating points without the decoders

With the decoders moved into the logic, the DAC bench holds no decoder or ring-core nodes any more. Its DC deck instantiates the ring's legs without the ring core, sets the code lines (1 kΩ sources) in its control loop and finds each code's operating point afresh, because Newton does not follow a full line swing from one code to the next. A DC sweep of the code through B-sources fell back to gmin stepping at all 128 points, and one line swept alone needed it at steps of 0.175 V but not at 0.05 V. Source stepping (gminsteps=0) was the fastest, about 0.18 s a point at tt.

## What failed

1. At ff, seed 3, source stepping failed at two codes and the pseudo-transient that ngspice tries next either stopped or returned an unsettled point, which the script rejects. Gmin stepping found all 22 points.
2. With gmin stepping and KLU, the crossing of ff with R and C high failed at seed 3, code 64: every stepping failed, with singular-matrix warnings at the inner nodes (#di, #t) of gm's MOS capacitors and of the off switches.
3. With a 1 TΩ shunt on every node, that point converged in 0.25 s, but the slow and cold crossing (ss, 0 °C) then failed at seed 5, code 120, with the same warnings.

## Cause

KLU meets a singular pivot at those floating inner nodes on some paths of gmin stepping. Which code and seed fail moves with any change of the deck or the draws, so no single setting holds for every run. The sparse solver found both failing points (0.5 s each).

## Fix

- The DC deck uses `.options klu noopiter rshunt=1e12`. The shunt draws under 1 pA a node, 1e-5 of an LSB over the cells.
- The script reads any code whose operating point failed or came from the pseudo-transient again, alone, with `sparse noopiter rshunt=1e12`, and fails the seed if that fails too. Only the lines that a failed operating point leaves in the log are passed over, and only on that first run.
- The glitch run holds vp on vmid through the loop filter (pfilt, preset open), not through two ideal sources. With gm's follower gate on an ideal source its gate charge sat on a source branch, and the glitch run took about 40 Newton iterations a time point (675 s at tt).

## Runs

`signoff sim signoff/goovan.toml idac` on the schematic with wire load x1 ran at tt, ss and ff and at the four crossings with no retry needed. The bench took 76, 68 and 82 s of CPU at tt, ss and ff, of which 42 to 57 s are the DC points of 8 seeds and 25 to 26 s the glitch run.
