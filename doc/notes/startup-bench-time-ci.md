# Start-up bench hung at ff and overran its time-out

## What failed

`signoff sim signoff/goovan.toml startup --corner ff` never finished seed 1. After the band 15 ramp (written at 2 minutes) the bench ran until the time-out, and the log showed no error. At tt the bench took 25 CPU minutes for 8 seeds against a budget of 5 and a time-out of 30.

## Where

The hang was in the band 15 release of seed 1, the second case of the session, and not in the band 0 ramp, which had not begun. We reran the same session by hand (build/w_start2/hand/lead_ff1). The release stopped at 3.172 ns, 0.17 ns after the release:

- "singular matrix: check node xout.sp" six times, then "Timestep too small ... trouble with node vp".
- The pause loop then called `resume`. After an abort, `resume` starts the transient again from 0 in a new plot, where the loop's vectors (count, last, check) no longer exist. The count bound and the advance check of the loop then read as errors, which ngspice passes over, and every pass reran the first 3.2 ns.
- ngspice never exited, so the error lines in the log were never read.

The band 0 ramp of the same seed runs through alone, but with pauses every 1 ns it stopped the same way at 26.4 ns ("singular matrix: check node vring", then "trouble with node vp").

## Cause

There are two faults. The bench's loop treated an aborted transient as a paused one. The abort itself is a step collapse of the kind described in the note on the step collapse at ff in the settling and loop decks. Each one we read followed singular-matrix warnings at vring, at xout.sp or at the internal drain node of a MOS capacitor whose drain, source and bulk sit on one rail (Ncfpn and Ncfmn in gm, Nns1nc, Nns1pc, Nps1pc and Nps2pc in outbuf). The node named at the stop was one of the large capacitive nodes (vp, vmid, vbp). So the MOS capacitors of gm and outbuf take part, as in the settling deck, but we did not find which device term causes it, and the blocks are unchanged.

The time itself is set by the step. The maximum step must stay at 4 ps, so a simulated nanosecond takes about 250 points and 3.3 Newton iterations each, and each iteration loads all 821 devices. We measured the iterations of single cases of seed 1 at tt and ff (build/w_start2/hand/tt1 and ff1):

| Case | Charge tolerance | Maximum step | Result | Iterations |
|---|---|---|---|---|
| tt release, band 15 | default | 4 ps | runs | 4450 |
| tt release, band 15 | 1e-15 | 4 ps | runs | 4570 |
| tt release, band 15 | 1e-16 | 10 ps | runs, 348 steps rejected | 5291 |
| tt release, band 15 | 1e-16 | 20 ps | stops at 1.4 ns | |
| tt release, band 15 | default | 6 ps | runs | 3330 |
| tt release, band 15 | 1e-15 | 6 ps | stops at 4.0 ns | |
| tt release, band 15 | 1e-15 | 8 ps | stops at 3.4 ns | |
| tt ramp, band 15 | default | 6 ps | stops at 8.7 ns | |
| tt release, band 15 | gear, default | 4 ps | runs | 4502 |
| ff release, band 15 | default | 4 ps | stops at 3.2 ns | |
| ff release, band 15 | 1e-15 | 4 ps | runs | |
| ff release, band 15 | 1e-15 or default | 6 ps | stops at 3.2 and 3.5 ns | |
| ff release, band 15 | gear, default | 4 ps | runs | 4822 |
| ff release, band 15 | gear, 1e-15 | 4 ps | stops at 3.9 ns | |
| ff release, band 15 | 1e-16 | 4 ps | runs | |
| ff release, band 0 | gear, 1e-15 | 4 ps | stops at 5.7 ns | |
| ff ramp, band 0, seed 2 | 1e-15 | 4 ps | stops at 10.7 ns | |
| ff ramp, band 0, seed 2 | 1e-16 | 4 ps | runs, 348 steps rejected | 11714 |
| ff ramp, band 0, seed 2 | gear, 1e-15 | 4 ps | runs, 239 steps rejected | 10420 |
| ff ramp, band 15, seed 4 | 1e-15 | 4 ps | stops at 9.5 ns | |
| ff ramp, band 15, seed 4 | 1e-16 | 4 ps | runs, 777 steps rejected | 13955 |
| ff ramp, band 15, seed 4 | gear, 1e-15 | 4 ps | runs, 539 steps rejected | 12136 |

The rows are seed 1 unless stated. A tighter charge tolerance lets the step grow where nothing switches, but it holds the ring's edges to about 2 ps, so the whole seed took more time (254 s against 163 s at tt with 1e-16 and 10 ps). The two ff ramps that stopped at 1e-15 came from a bench run with trap at that tolerance, and the two ff releases that stopped with gear from a bench run with gear. We stopped both runs once they showed the collapses.

## Fix

- The pause loop leaves at once when a transient ends short of its check, and the end line of each case says whether it was aborted. Only that case is run again, at half the step, and a second abort fails the bench. Before, the whole seed was run again at 2 ps.
- The step-abort lines of the log are let through only when a case reports an abort. Every other error line still fails the bench.
- Both decks set `chgtol=1e-16`, as the settling and loop decks do. Each option we tried moved the collapses to other seeds and cases, and 1e-16 was the only one that ran every case we tried it on. It costs up to an eighth more iterations than gear with 1e-15 on the hard ff ramps.
- The end line gives the end time to six digits, which can lie just above the last data point. With the finer checks below, tt seed 5 failed with "data end at 1.25e-08 s before the run end", so that check now allows 1e-5 of the end time.
- The stop check looks at ten window lengths from 1.0 to 5.0 ns every 0.25 ns, where it used four lengths every 0.5 ns. On the tt waveforms of the earlier run this stops each case 0.4 to 1.9 ns sooner with the same figures, 9 % less simulated time in all.

## Runs

Bench runs with `signoff sim signoff/goovan.toml startup --corner C --out build/w_start2/sim_C`, tt and ff side by side, on a machine carrying 7 to 10 other simulations. The earlier tt run is the earlier bench on the present cells (build/w_start2/base_tt), run outside signoff on the same machine.

| Run | Seeds done | ngspice CPU a seed | Band 15 release (ns) | Band 0 release (ns) | Ramps (ns) |
|---|---|---|---|---|---|
| tt, earlier bench | 8 of 8 | 163 to 248 s, 1589 s in all | 0.092 to 0.199 | 0.216 to 0.457 | 0 to 0.091 |
| tt, this bench | 7 of 8 at the time-out | 201 to 257 s, 1575 s for 7 | 0.092 to 0.199 | 0.216 to 0.457 | 0 to 0.044 |
| ff, this bench | 6 of 8 at the time-out | 238 to 290 s, 1624 s for 6 | 0.077 to 0.158 | 0.187 to 0.582 | 0 to 0.114 |

At tt every release figure of this bench is within 1 ps of the earlier bench, seed for seed. The band 0 ramp of seed 3 reads 0 against 0.091 ns, because the run now stops 2 ns sooner and the final period that the start is judged against is taken earlier. No case stopped short at ff with 1e-16, where the run with 1e-15 stopped one case in each of seeds 2 and 4, and the run with gear two cases of seed 1.

## Still open

The bench no longer hangs, and a collapse costs one case at half the step instead of a whole seed. Its time is not met. A seed costs about 10,400 time points at tt (9,750 before, because 1e-16 adds points where it removes simulated time), and the corner takes about as long as before, so the two runs above reached the 30-minute time-out before their last seeds. The stop times are now within about two periods of what the start measure needs, and the step cannot grow, so the bench can come within its budget only with fewer device evaluations a step. Grouping the DAC units and band legs with `m=` (the idea in the note on the start-up bench over its time-out) would do that, and so would MOS capacitors in gm and outbuf that do not collapse the step.
