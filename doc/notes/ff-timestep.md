# Step collapse at ff in the settling and loop decks

## What failed

At ff the settling deck stopped with "Timestep too small ... cause unrecorded" at 2.02 ns with a 4 ps maximum step, and at 226 ns when rerun at 3 ps (doc/notes/settle-timestep-ff.md). The step was divided by 8 down to 5e-24 s and ngspice exited.

## Where

Both stops fall on a fast edge in the transistor logic. At 2.02 ns the first divider edge reaches the PFD, DN rises and the reset fires. At 226 ns the reference falls into the detector and the sampler. Just before each stop the accepted points are 2 to 4 ps apart, so a 10 to 15 ps edge was being crossed in a handful of steps.

The log names no node. Only the 3 ps run printed "singular matrix: check node n.xgm.ncfmp#di", and it did so during the gmin stepping of the operating point, well before the stop.

## Cause

We reran the first 3 ns of the failing deck (build/w_integ/ff1) with one change at a time. Every run below stopped within 1 ps of 2.021 ns unless stated.

| Change | Result |
|---|---|
| none | stops at 2.021 ns |
| `method=gear` | stops at 2.021 ns |
| `itl4=100`, `sparse`, `abstol=1e-10`, `trtol=1`, `rshunt=1e12` or `rshunt=1e9` | stops at 2.021 ns |
| logic cosimulation replaced by fixed DAC levels | stops at 2.025 ns, "trouble with node strim0" |
| gm's four MOS capacitors replaced by linear capacitors | runs to 3 ns |
| gm's NMOS capacitors linear | stops at 0.024 ns, and at 2.021 ns with `gmin=1e-10` |
| gm's PMOS capacitors linear | stops at 2.021 ns |
| `chgtol=1e-16` | runs to 3 ns, also at a 3 ps maximum step |
| `chgtol=1e-16` with the PMOS capacitors linear | runs to 3 ns |
| `chgtol=1e-16` and `gmin=1e-10` with the NMOS capacitors linear | runs to 3 ns |

So the stop does not depend on the integration method, the solver or the current and voltage tolerances. It depends on the charge tolerance. The default chgtol of 1e-14 C is far above the gate charge of the kit's small devices (a 2-fin gate at 0.7 V holds well under 0.1 fC), so the truncation-error check never limits the step on the logic nodes and the step is held only by the maximum step. The solver then jumps into a logic edge with a 3 to 4 ps step, and the step is cut by 8 at every try until it is below the minimum. That is the pattern of a Newton failure that does not clear at a smaller step, and with the logic cosimulation removed the log does name a node (strim0, a trim input of the sampler). The large MOS capacitors of the reworked gm (296 fins each, drain, source and bulk on one rail) take part in that failure, since the same deck with linear capacitors in their place got through, but we have not found which device term stops Newton.

With chgtol at 1e-16 the truncation-error check acts on the logic, the step falls to about 0.5 to 1 ps across each edge and no edge is taken in one jump. This is a tighter tolerance, not a looser one, so it costs run time but no accuracy.

## Fix

Both transistor decks (bench/settle/settle.sp and bench/loop/loop.sp) now set `.options chgtol=1e-16`. No circuit was changed. The 3 ps retry in bench/settle/run.py stays as it was.

## Runs
