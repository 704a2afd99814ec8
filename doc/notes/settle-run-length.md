# Settling run: length of the run

The settling run starts the loop 1 ns late at N = 16 with goovan_ctrl co-simulated, and the rows lock_held and settle_wander read the peak-to-peak phase over its last 30 reference cycles.

## What failed

With the ring, pump and DAC at twice the current (note on the ring feed's noise), the run of 130 cycles read 20.65 ps at ss against the specification's 20 ps, where the CI run of 2026-12-21 had read 9.21 ps. tt read 9.84 ps and ff 5.01 ps.

## Cause

The last 30 cycles at ss were still in the pull-in. The phase went from +990 ps through an undershoot of -177 ps (cycle 35) and an overshoot of +160 ps (cycle 68) and was still moving by 1 to 3 ps a cycle at cycle 100, with the DAC code dithering between 74 and 75. During the undershoot the pump runs at its floor, the UP pulse no shorter than the reset, so the proportional path gives no more than that, and the integral path at its acquisition gain brings the phase back. The run was long enough for the first ring's pull-in at ss (about 75 cycles) but not for this one's.

## Fix

The run is 170 cycles. A run of 170 cycles at ss, with the bias output then at sixteen times its core current, read a wander of 6.49 ps over its last 30 cycles, with the code dithering between 74 and 75 from cycle 120 on.

## Runs

`signoff sim signoff/goovan.toml settle --corner C`, 170 cycles, on 2026-12-22:

| Corner | start_error_ps | wander_ps | up_width_ps | CPU |
|---|---|---|---|---|
| tt | 999.7 | 8.79 | 169.7 | 526 s |
| ss | 990.8 | 6.48 | 163.0 | 504 s |
| ff | 1005 | 4.27 | 183.6 | 564 s |

The specification's 20 ps is met at every corner. The project's 5.6 ps is met at ff and still missed at tt and ss (signoff/pending). The CPU seconds were read with about ten benches running side by side, where the pfd_cp bench at tt took 212 s against its 107 s on a quiet machine.
