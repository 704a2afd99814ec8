# Settling wander at tt with the controller's first decision

**What failed.** With goovan_ctrl released as described in the note on the loop release, the settling run at tt reads a wander of 7.90 ps over the last 30 cycles against the project's 5.6 ps (3.58 ps with the integral path alone and a PWL preset). The specification's 20 ps is met, and the start error (999.5 ps) and UP width (164.2 ps) are as before. Run: `signoff sim signoff/goovan.toml settle --corner tt`.

**Where.** The DAC code now climbs 0.5 code a cycle from the first integration and peaks at 103, where it used to climb 0.25 code a cycle and peak at 100. The offsets come back through zero at cycle 17, overshoot to -20.6 ps and are still drifting between 121 and 129 ps in the last 30 cycles.

**Cause.** The integral path halves its gain at each sign change of the sampler. With the PWL preset, the first integrated decision was taken at the falling edge while vp was still held at vmid, and it read low. The next one read high, so the gain was halved on the second cycle. With the controller, the first integrated decision is taken half a period after the release and reads high like those after it, so the gain stays at GAIN_ACQ until the first overshoot. The low first decision was a product of the bench, not of the loop, so the 3.58 ps figure was better than the controller gives. The same tail held the ss figure at 7.83 ps before.

**Fix.** None in the decks, which now run the controller as it is. The figure can be improved in the design, for example by halving the gain once on release or by starting the settling run at a gain between GAIN_ACQ and GAIN_TRK, and either is a change to the controller rather than to the bench.

**Run that showed it.** `settle --corner tt` with the controller released on the first measured edge: start_error 999.5 ps, wander 7.898 ps, UP width 164.2 ps. The first try, released one edge earlier, read 7.751 ps.

**Tried: the tracking gain from the release.** The deck was run on a copy with CTRL.track set (CTRL 0x37), so that the integral path starts at GAIN_TRK, on the grounds that the row is about the wander at the tracking gain. It made the figure worse: 8.99 ps at tt, 6.40 ps at ss and 6.23 ps at ff (start error 999.5, 995.9 and 1006 ps, UP width 154.1, 156.5 and 165.0 ps; `signoff sim signoff/goovan.toml settle --corner C` on the copy). At 1/128 code a cycle the accumulator is still walking towards the needed code after 130 cycles, and the last 30 cycles hold a drift of about 9 ps instead of the limit cycle. The decks keep GAIN_ACQ.
