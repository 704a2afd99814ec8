# Settling wander after the loop gain was lowered

## What failed

With Gm·Rp cut from 4.7 to 1.9 to bring the bandwidth inside its window (note on gm's loop gain), the settling run at tt gave settle.wander_ps of 10.84 ps with the default charge tolerance and 14.75 ps with chgtol of 1e-16, and ff gave 16.55 ps with chgtol of 1e-16. The project row is 5.6 ps. The specification's 20 ps row (lock_held) is still met.

## Cause

Each carry of the delta-sigma holds one DAC LSB for a reference period, and the proportional path removes the phase step that it leaves. With 2.4 times less proportional gain the step is removed 2.4 times more slowly, so more carries of one sign pile up in a 30-cycle window. The DAC's LSB also grew with the wider span that the range needs (about 0.16 % of f against the plan's 0.11 %).

## Fix

Not made. The step per carry must shrink: a delta-sigma that moves on both reference edges (note on the two-edge delta-sigma), a second-order shaping, or a finer DAC. Each changes the integral path that the model drives, so it is left to the work on the controller. The row stays in the pending list with its figures.
