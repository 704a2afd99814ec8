# Loop released on a reference edge by the controller

**What failed.** With goovan_ctrl in the loop and settling decks, the preset falls on a rising reference edge, where the PWL used to drop it half a period before the first measured edge. Our first timing kept the integral path's first decision on the first measured edge, so CTRL was written one edge earlier and the preset fell on the edge before the first measured one. The settling run at tt then read a start error of 1070 ps against 1001 ps, and a wander of 7.75 ps against 3.58 ps, which misses the project's 5.6 ps row. The loop run at tt read a correction of 65.2 % against 108.9 %. Runs: `signoff sim signoff/goovan.toml settle --corner tt` and `loop --corner tt`, first try with the controller.

**Where.** In the settling run the UP pulse on the edge where the preset fell lasts about 1 ns, because the divider is 1 ns late. The pump took most of it, and the proportional path moved the divider 70 ps later before the first measured edge. The sampler then decided high from the first decision on, so the gain was not halved early, the DAC code overshot to 103 against 100 and the last 30 cycles still held the tail of the recovery.

**Cause.** The deck no longer measured the same thing. The loop was released one edge early, and the first decision was a real one where it used to be taken while vp was held.

**Fix.** CTRL is written one edge later, so the preset falls on the first measured edge and the ring is held up to it as before. The integral path decides first at the falling edge after it and integrates on the next edge. Only part of that edge's UP pulse is pumped, because the preset falls 25 ps into it and the pump's source mirror starts from its parked-off state. The divider moved 13 ps in the first cycle of the settling run, against 72 ps when the PWL released the pump half a period earlier. The model's logic in the agreement bench now starts the same way and takes no decision from the transistor run.

**Run that showed the fix.** `settle --corner tt`: start error 999.5 ps against 1001 ps before, UP width 164.2 ps against 164.9 ps. The wander stays at 7.90 ps for another reason (note on the settling wander with the controller). `loop --corner tt`: count error 0, correction 63.2 %, spur -37.8 dBc, power 1.897 mW. The first offset is 111.0 ps against 110.4 ps before. The correction stays lower than 108.9 % because the two old runs took different sampler decisions on the third released edge, where vp was within 1 mV of the threshold, and the run without the step integrated once more. With the controller both runs take the same decisions over the five cycles, so the figure is that of the proportional path alone. `loop --corner ff`: count error 0, correction 67.8 %, spur -32.96 dBc, power 2.221 mW. The spur misses the -35 dBc stretch row by more than the -34.32 dBc before. The held probe at code 50 read 4.7850 GHz against 4.7756 GHz, so the loop started at code 52 (4.7974 GHz) instead of 54 (4.8105 GHz), and the UP pulse grew to 247 ps over the ten cycles against 191 ps.
