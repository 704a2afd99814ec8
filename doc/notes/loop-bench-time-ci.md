# Loop bench time under CI load

**What failed.** In the last whole CI run, with eight benches side by side on eight cores, the `loop` bench did not finish its 60-minute time-out at tt and at one more corner, so the spur, power, count and correction rows gave no value. On the final blocks the bench needs about an hour of CPU at tt. Its run with the step alone took 1862 s for 40.5 ns.

**Cause.** Nearly all of the time goes into the number of time points, and the charge tolerance sets it.

- The deck has XSPICE devices (the logic's bridges and d_cosim), so ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices").
- With chgtol at 1e-16 on top of that, the truncation-error check holds the step near 1 ps on every ring edge. The run with the step took 897 points a nanosecond, against about 280 with the default chgtol, where the 4 ps maximum step sets the count.
- Each run also held the loop for 6.9 ns before the release and ran ten cycles after it, twice. The difference of the two runs needs only one cycle before the step and five after it.

**Fix.** The figures and their windows are kept. The loop is released in lock, the correction is the share of a 20 ps step removed five reference cycles after it, taken from the difference of a run with the step and a run without it, and the spur and the power are read from the run without the step over the eight reference periods after the first released edge. What changed:

- The deck runs with the default chgtol of 1e-14. A probe or a pair of locked runs that stops short is run again with 1e-16 in a folder of its own (`probe1_tight`, `tight_stepped`), so the failed log is kept. Once a probe has needed it, the locked runs start with it.
- The reference step comes at the second released edge instead of the fifth, and the run with the step ends five cycles after it (seven released edges). The run without the step keeps its ten cycles, which hold the spur and power windows and the ten cycles on transistors that the specification asks for.
- The first released edge now leads the earliest divider edge of the probe that leaves room for one held edge after the reset burst, instead of the probe's last edge carried on by a divider period. At tt the loop is released at 3.5 ns instead of 6.9 ns.
- Each run stops 0.5 ns after its last reference edge instead of 2 ns, which still covers the last divider edge and UP pulse.
- A second probe is run only when the first is more than one code from the target.

## Runs

The bench runs are `signoff sim signoff/goovan.toml loop --corner tt` on the same blocks, on a machine running 6 to 10 other simulations, so their CPU times are higher than alone. The band search, which is unchanged, took 46 to 47 s at the lower load and 74 s at the higher.

| Pass | Before (build/w_loop2/base) | After (build/w_loop2/new_tt) | After, busier (build/w_loop2/tt) |
|---|---|---|---|
| Band search (band 10, code 47) | 47 s | 46 s | 74 s |
| Probe | 185 s (4.7994 GHz) | 53 s (4.7931 GHz) | 79 s |
| Run with the step | 1862 s (40.5 ns) | 288 s (26.2 ns) | 311 s (25.7 ns) |
| Run without the step | see below | 406 s (36.2 ns) | 488 s (35.7 ns) |
| In all | about 3950 s, counting the run without the step as long as the one with it | 794 s (13.2 minutes) | 951 s (15.9 minutes) |

Both runs after the change gave count_error 0, correction_pct 108.9, spur_dbc −37.36 and power_mw 1.896. The offsets without the step rose from 110 to 163 ps over the ten cycles, and the UP pulse from 141 to 200 ps.

The run without the step of the bench run before the change read the deck after its tolerance had been set to 1e-14, while the run with the step had used 1e-16. It stopped at 10.23 ns with "Timestep too small", after singular-matrix warnings at an internal node of the output buffer, on the first falling reference edge after the release. So that run gave no figures, and it shows that the default tolerance can fail at tt as well.

To see what the tolerance does to the figures, we ran the two locked runs of the new bench at 1e-16 by hand, from the 1e-16 probe of the run before (build/w_loop2/exp/tight_tt). They took 1395 s and 1629 s.

| Figure | 1e-14, code 47 | 1e-16, code 47 |
|---|---|---|
| count_error | 0 | 0 |
| correction_pct | 108.9 | 112.5 |
| spur_dbc | −37.36 | −39.89 |
| power_mw | 1.896 | 1.895 |
| Offset without the step, first to last edge | 110 to 163 ps | 111 to 139 ps |
| UP pulse without the step, last edge | 200 ps | 176 ps |

The count and the power do not move. The correction moves by 3.6 points, twice the 1.8 points between a 2 ps and a 4 ps maximum step in the note on the loop bench over its CPU budget, and the spur reads 2.5 dB higher. At 1e-14 the held ring runs 1.2 codes slow at code 47, and the bench keeps that code because it is within one code. The loop then drifts further from lock during the ten cycles, and the larger UP pulse gives more ripple.

With the code corrected to 48 at 1e-14 (4.7988 GHz held, build/w_loop2/exp/code48) the drift and the spur come back to the 1e-16 figures (offsets 110 to 146 ps, spur_dbc −40.03, power_mw 1.897), but correction_pct reads 124.3. The correction is read from a difference of 2 to 5 ps between two runs five cycles after the step, so a few ps of numerical error in the edge times moves it by 10 points either way. Every reading is far above the specification's 20 %. We kept the one-code rule, which saves a probe (60 to 80 s) and errs towards a larger spur.

At ss the bench went through at 1e-14 in 824 s of CPU (build/w_loop2/ss, band 11, code 74, 4.8050 GHz held) and gave count_error 0, correction_pct 73.9, spur_dbc −51.6 and power_mw 1.714.

The default tolerance runs the held ring 0.13 % slower (4.7931 against 4.7994 GHz at code 47), as the probe shows, and moves the probe's divider edge at 5.3 ns by 8 ps.

At ff the default tolerance does not hold. In build/w_loop2/new_ff the first probe went through (band 8, code 50, 4.7756 GHz, 110 s), but the second probe at code 54 and then the run with the step stopped short and were rerun with 1e-16 (the second probe took 357 s that way). We stopped that run before its locked runs ended, so there are no ff figures. With both locked runs at 1e-16 the ff bench will need about 45 CPU minutes alone by the tt runs at 1e-16, a little less than before because the runs are shorter.

## Middle tolerance at ff

A bench run at ff (`signoff sim signoff/goovan.toml loop --corner ff`, on a machine running 2 to 3 other simulations) failed its second probe at 1e-14 as before (time step too small at 1.84 ns, after singular-matrix warnings at the internal drain node of one of gm's MOS capacitors) and took 378 s for it at 1e-16. Its run with the step then took 1657 s at 1e-16, so the whole bench would have needed about 75 CPU minutes. A shunt of 1e12 ohm on every node did not move the failure. The same probe at 1e-15 went through in 193 s, and the same run with the step in 692 s.

The bench now tries 1e-14, then 1e-15, then 1e-16, one level at a time, and a run that fails at 1e-16 fails the bench. In the whole sign-off run of 2026-12-21 the ff bench took 50 minutes of wall time, and a bench run beside one other simulation took 1076 s for its run with the step at 1e-15, so the ff bench needs about 50 CPU minutes and its time-out is 100 minutes.

## Still open

- The time at tt holds only while every run gets through at 1e-14. A collapse costs the failed run and then both locked runs at the next tolerance.
- ff stays over its budget of 15 minutes.
- The figures at ff with 1e-15 have not been read by hand; the whole sign-off run is the first to give them.
