# Settling bench run time

**What failed.** With the redesigned ring and the segmented DAC, the settling bench at tt ran into its 30-minute time-out on a busy machine, so it gave no figure (`time` had counted 12.6 CPU minutes). The budget is 15 CPU minutes alone.

**Cause.** Three costs added up.

- The ring fit took 12 transistor ring runs of 3 ns at a 1 ps step: four for the band search, four at the band ends and four around the preset code. With the new ring and a DAC of 384 devices each run took about two minutes.
- The DAC is transistors in the settling deck, and at 384 devices it made each reference cycle cost about 10 CPU seconds.
- The run was 110 reference cycles at a 4 ps maximum step. The step count is set by that limit, not by the error control, so `xtrtol` changed nothing. Steps of 5, 6, 8, 10 and 12 ps all stopped with "Timestep too small" at a sampler or logic event, with or without extra breakpoints around the reference edges.

**Fix.** The band search now runs 1.5 ns at a 2 ps step, because it only has to pick a band and the band above is fitted as well when the target falls outside. The end-point runs are gone, and the fit takes three codes (64, 96 and 127, or 0, 32 and 64) at the 1 ps step. A 2 ps step in the fit moved the slope by 6 %, which scales the DAC step that sets the wander, so the fit keeps 1 ps. The run is 90 cycles, because the loop had settled by cycle 40 at tt.

**Run.** `signoff sim signoff/goovan.toml settle --corner tt` on the ring of 16:31 (DAC of 184 devices) took 20.0 CPU minutes and 20.1 minutes of wall time at a load of 13 to 17 on 8 cores. It gave start_error_ps 999.3, wander_ps 4.21 and up_width_ps 168.6. At ss on the same ring (DAC of 16:48) it took 19.3 CPU minutes at a load of 17 to 21 and gave 988.4 ps, 3.39 ps and 162.2 ps. Both are within the time-out but over the 15-minute budget, and the time alone was not measured.

## Maximum step of 16 ps

With 130 cycles at an 8 ps maximum step the CI run of 2026-12-21 took 43 to 46 minutes of wall time a corner. The behavioural ring integrates its phase at every step, so the step limit also sets the phase error. We ran the first 37 cycles of the ss deck by hand at 8, 16 and 32 ps. Against 8 ps the edge offsets moved by at most 0.22 ps at 16 ps and 0.39 ps at 32 ps, and the CPU was 8.3, 6.4 and 6.8 minutes, so 32 ps saves nothing because the pump's edges then set the step. The bench now runs at 16 ps and falls back to 8 ps on a step collapse.

The bench run at ss at 16 ps (`signoff sim signoff/goovan.toml settle --corner ss`, 31 minutes of wall time at a load of 6 to 8) gave start_error_ps 995.3, wander_ps 7.83 and up_width_ps 159, against 995.3, 7.90 and 159 in the CI run. Over all 127 cycles the offsets moved by at most 0.20 ps, and by at most 0.10 ps over the last 30.

## The 16 ps step at ff with the controller

In the CI run of 2026-12-21 at commit 8951684, the first with goovan_ctrl co-simulated, the ff run at a 16 ps maximum step stopped at 393 ns of 433 ns with a time step too small. The 8 ps fall-back then ran the whole deck again and met every row (start error 1006 ps, wander 6.43 ps, UP width 176.5 ps), but the bench took 70 minutes of wall time against its 90-minute time-out, over half of it. The stop was not reproduced by hand, so its cause is not known. A resume from the stop at 8 ps, in place of a second whole run, would save about 25 minutes there.
