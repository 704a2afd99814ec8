# Step correction read through the loop's own drift

**What failed.** In the first whole sign-off run, loop.correction_pct read −115.7 % at ss and −61.7 % at ff, while tt read 22.6 %. Rerunning ss with a better preset code turned it into +139.6 %.

**Cause.** The loop is started in lock, but the integral path is still settling when the 20 ps step arrives at cycle 20. At ss and ff the phase offset was drifting by 3 to 8 ps a cycle, which over five cycles is as large as the step. The figure took the last four cycles before the step as the settled value, so the drift entered the result with either sign. Part of the drift came from a preset code 6 codes off, because the tuning deck loads the ring a little differently from the whole loop.

**Fix.** The bench now runs the locked loop a second time without the step and takes the difference of the two runs, cycle by cycle. Both runs are the same circuit with the same reference up to the step, so the difference is the loop's answer to the step alone. The bench also corrects the preset code once from the whole loop's free-running frequency in the probe pass, and measures the divider edges again at the new code.
