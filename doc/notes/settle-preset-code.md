# Settling run wandered at ss

**What failed.** The first whole sign-off run gave settle.wander_ps of 22.3 ps at ss against the limit of 20 ps. The DAC code walked from 64 down to 56 over the last 80 reference cycles, one code every 16 cycles, so the phase was still moving in the last 30 cycles.

**Cause.** The preset code came from a straight line between the band's frequencies at code 0 and code 127. The code curve bends, so at ss the line put the preset 3 to 4 codes above the code that gives 4.8 GHz. After the gear shift the tracking gain of 1/32 code a cycle took over 100 cycles to remove that.

**Fix.** The bench already fits the ring at four codes around the first estimate. The preset code is now taken from those four points. This is a bench correction: the controller's band search will set the code in the product. The rerun at ss (`signoff sim signoff/goovan.toml settle --corner ss`) gave wander_ps 13.4, start_error_ps 1005 and up_width_ps 161.
