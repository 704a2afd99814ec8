# Start-up bench passed a ring that never started

**What failed.** The start-up bench read a ring that never started as the length of its run, 30 ns after the release or 150 ns after the ramp. The release case then printed 30 ns, which meets the 107 ns limit of the latch_start row, so a ring stuck in its equal-output state would have passed.

**Where.** `start_ns` in bench/startup/run.py, which returned the run length when no start was found and the run had reached its end.

**Cause.** The run length was meant as a marker for "no start", but every printed value is judged against the row, and a marker below the limit is a pass.

**Fix.** A ring that has not started by the end of its run raises `NotStarted`. The seed and case are printed on stderr with no figure, the other cases still run, and the bench exits 1, so the row reads as an error. The tests `test_ring_that_never_starts_has_no_figure` (both cases), `test_small_swing_is_not_a_start` and `test_ring_that_dies_has_no_figure` feed a flat, a half-swing and a dying ckp and expect `NotStarted`.
