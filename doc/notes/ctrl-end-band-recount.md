# Controller: end band 0.5 % inside reach ends in NO_BAND

The loop model now drives goovan_ctrl from reset release, so the reach check runs against a ring from a band map. We ran the end-band case of the design review's finding P2 on it.

## What failed

Band 0 at N = 10 with its DAC 0 frequency 0.5 % below 3.0 GHz, and band 15 at N = 16 with its DAC 127 frequency 0.5 % above 4.8 GHz, each at 8 window phases spread over one reference period (tt-like loop with the untrimmed sampler 2 mV off, bands of 4.5 % with a 12 % DAC span, goovan_ctrl as of commit d2ffd4f):

| Case | Locked | NO_BAND | Lock time |
|---|---|---|---|
| band 0, 0.5 % inside | 6 | 2 | 2.06 to 2.52 µs |
| band 15, 0.5 % inside | 7 | 1 | 2.54 to 2.82 µs |
| band 0, 1 % inside | 8 | 0 | 2.06 to 2.68 µs |
| band 15, 1 % inside | 8 | 0 | 1.97 to 2.65 µs |

The finding asks that end bands 0.5 % inside reach lock at every window phase.

## Cause

The 128-cycle recount passes on fewer than 128 edges (band 0) or more than 128 (band 15). Its resolution is one edge, 0.78 %. A band 0.5 % inside reach gives 127.36 or 128.64 edges on average, so the count reads 128 in about 36 % of window phases and the check fails. Bands more than 0.78 % inside always pass, which is why every 1 % case locked.

## Fix

The recount now passes on 128 edges as well (commit a3022eb). A band up to 0.78 % beyond reach then passes the recount, so acquisition ends in NO_BAND when two windows in a row end with the code at its rail.

The same 32 starts on the fixed controller all locked, in 1.88 to 2.56 µs. Band 15 at N = 16 short of 4.8 GHz at code 127 by 0.3, 0.5, 1, 2 and 3 %, each at the same 8 window phases, ended in NO_BAND in all 40 starts, 8 of them from acquisition (at cycle 600 after reset release) and the rest from the reach check.

These figures come from starts of the controller model in one Verilator session each (start_job at N = 10 and 16, the first divider edge k/8 of a reference period after the first reference edge for k = 0 to 7).
