# Second agreement run: the transistor loop aborts

## What failed

With the step moved to the fourth cycle after the release, the agreement bench at tt stopped with "loop: ngspice exit 1". The stepped transistor run finished (53.8 ns, 668 s CPU), and the steady run aborted at 26.9 ns with "Timestep too small". The bench exited non-zero and printed no figure, so model_agreement was not measured in this run.

## Cause

The whole transistor loop deck (bench/loop/loop.sp, band 10, code 36, the ring of 17:07 and the DAC of 17:05) lost convergence partway through a run with the preset released. The model side had finished its block decks (167 s CPU) and never ran. The same bench with the step at the first cycle had finished both transistor runs on the earlier ring.

## Fix

None in the model. The abort belongs to the transistor loop deck and its maximum step of 2 ps. A third run with the same settings, on the ring of 17:07 (band 11, code 8, crossover 34.6 MHz), finished with step_error_pct = 41.4 %, still over the 20 % limit. The model's answer was -20.0, -14.7, -5.7, 2.2, 6.0, 5.9, 3.4, 0.5, -1.5 and -2.1 ps, and the transistors' -19.7, -16.5, -9.8, -2.6, 2.1, 4.4, 4.4, 1.5, 6.8 and 3.2 ps. The bench costs 1500 to 1700 CPU seconds at tt with the thermometer ring, over its 20-minute budget, almost all of it in the two transistor runs.
