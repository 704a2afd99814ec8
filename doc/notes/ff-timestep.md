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

The settling runs below were made on the blocks of 17:37 with `signoff sim signoff/goovan.toml settle`. The tt run without the option is the same filled deck, rerun by hand with only the `.options` line restored.

| Corner | chgtol | start_error_ps | wander_ps | up_width_ps | CPU | Folder |
|---|---|---|---|---|---|---|
| ff | 1e-16 | 1004.9 | 16.55 | 178.8 | 2034 s with the ring fit | build/w_ff/s1 |
| tt | 1e-16 | 1001.3 | 14.75 | 164.9 | 1923 s with the ring fit | build/w_ff/t1 |
| tt | 1e-14 | 1001.5 | 10.84 | 169.1 | 1093 s, transient only | build/w_ff/t0 |

The ff run went through at 4 ps on the first try, so the 3 ps retry was not used. The tighter tolerance took 18 % more time points at tt.

The option does move the tt figures. The wander grows by 3.9 ps and the UP width falls by 4.2 ps, while the start error is unchanged. We have not shown which of the two tt runs is nearer the truth. The next step is a tt run at a 2 ps maximum step with the default tolerance, which tells whether the shift is the accuracy gained or a sensitivity of the wander to the step pattern. The settle_wander row is missed at both corners either way (limit 5.6 ps).

The ff loop run with the option (build/w_ff/l1) passed its band search and both probes (band 8, code 52, 4.8019 GHz free-running) and was still in its step runs when this note was written.
