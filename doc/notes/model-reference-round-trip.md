# Model: reference round trip for the hop excursion

The hop excursion row (hop_excursion_ps, at most 127 ps) is the largest departure of the phase from its locked mean after a band hop made by goovan_ctrl's band tracking in lock. The model bench now takes its hops from two kinds of run in the same Verilator session. The temperature ramps from 0 to 105 °C and back run as before, at N = 16 and at the N that the map shows hopping most. Next to them, at every corner, a reference round trip runs at N = 16 and the corner's temperature. The loop starts and locks at 300 MHz as in the other runs. The reference then ramps down, holds for 1000 cycles and ramps back up to 300 MHz. Both ramps move the locked code 1/512 code a cycle (RAMP_CYCLES_PER_CODE), the rate of the temperature ramps. Every hop of the round trip is logged with the ring frequency at which it happened and counted in the row together with the ramps' hops. The bench fails if the round trip makes no hop down or no hop up.

## What failed

At ss the ring's code drifts only about 20 codes from 0 to 105 °C, so no temperature ramp at any N holds the code below 16 or above 112 for 64 cycles. The last ss run before this change printed "hops of slow ramps both ways by the map alone: N = 10 0, N = 12 0, N = 14 0, N = 16 0", its four ramps made no hop, and hop_excursion_ps was not printed. The row had no figure at ss.

## Span of the round trip

The tracking codes are 96 codes apart, about 11 % of the ring at tt, while a band step is about 5 %. A single hop down therefore leaves the target well inside the band below, and the way back to 300 MHz does not hop up again. At tt the band below the locked band 10 holds 4.8 GHz at code 93, and the band under that one at code 145. The round trip must go two bands down there to see a hop up.

The span is taken from the corner's band map (`round_trip_span` in bench/model/run.py). The loop starts in the band whose code 64 lies nearest the target, as the search keeps it, and each try goes one band further down. A try ends 10 % of its span beyond the frequency at which the last band left reaches code 16. It is taken when the map's hysteresis, followed along the way back, hops up even when the ramp is stopped 10 % of the span short of 4.8 GHz. The ring must stay at or above 3.0 GHz, or the bench fails. Each ramp lasts 512 cycles for each code that the target's code moves in the starting band, rounded up to 1000 cycles.

## Reference in the model

A job can carry its reference as periods at given cycles, with the frequency linear in cycle between the points and held beyond them (`Reference` in model/plant.py). The cocotb loop takes every rising edge from that profile, and the plant model starts half of the first period ahead of the first edge. Within a stretch of constant period each edge is the stretch's first edge plus a whole number of periods and not a running sum, so a job without a profile gets the same edges, bit for bit, as before.

## Hop analysis with a ramping reference

A ramp leaves the loop at a steady phase offset, and the locked phase also follows the period itself, because the UP pulse that balances the sink grows with the period. In the tt round trip the locked phase was 131.5 ps at 300 MHz and 150.4 ps in the hold at 271 MHz, and the ramps themselves added under 1 ps. The analysis therefore splits a run at every cycle where the reference changes its slope. A temperature ramp moves the locked phase by under a picosecond, and splitting at the end of a ramp failed a hop that came 9 cycles after it (tt), so the temperature's corners do not split a run. The mean before a hop is taken from 64 cycles after the last change at the earliest, and a mean from before that change is not kept for a later hop. The window after a hop ends at the next change. A hop with fewer than 32 locked cycles since the last change fails the analysis.

## Runs

| Run | Command | Result |
|---|---|---|
| tt | `signoff sim signoff/goovan.toml model --corner tt` | hop_excursion_ps = 82.54, 331 s CPU |
| ss | `signoff sim signoff/goovan.toml model --corner ss` | failed in the band map, no figure, 81 s CPU |

At tt the round trip went from 4.8000 to 4.3398 GHz and back, 41000 cycles each way, with no loss of lock.

| Hop | Ring | Excursion |
|---|---|---|
| band 10 to 9 | 4.6210 GHz | 24.2 ps |
| band 9 to 8 | 4.3827 GHz | 21.6 ps |
| band 8 to 9 | 4.6469 GHz | 25.9 ps |

The row's figure at tt is still the warming ramp at N = 10 (band 3 to 2 at 88.3 °C, 82.5 ps). The other figures of that run were lock_us = 1.948, bw_min_mhz = 15.33, bw_max_mhz = 17.02 and peaking_db = 1.655. Of the 331 s, the block decks took 249 s and the controller session 65 s. The round trip alone cost about 17 s, measured as a session of that one job (31.1 s) against a session of a 50-cycle start (14.0 s), which holds the same Verilator build.

At ss the bench stopped before the controller runs. In the corner's band map at 105 °C, band 1 code 0 found no operating point ("Transient op failed, timestep too small"), and the map deck has no retry for a point whose operating point fails. This follows the ring of commit 27b0df3 (twice the current), whose operating point the ring bench also runs again with the default current tolerance. The hop row is therefore still unmeasured at ss.

To check the round trip at ss regardless, we ran the controller session alone on the N = 16 start job of the earlier ss run quoted above (the ring before its current was doubled, 105 °C), with the round trip from `round_trip_span`, `round_trip_cycles` and `round_trip_job`. It went from 4.8000 to 4.4298 GHz and back, 39000 cycles each way.

| Hop | Ring | Excursion |
|---|---|---|
| band 13 to 12 | 4.6330 GHz | 151.0 ps |
| band 12 to 11 | 4.4630 GHz | 54.2 ps |
| band 11 to 12 | 4.7270 GHz | 19.1 ps |

The first hop breaks the row. The code landed at 43 in band 12 where the loop needed about 53, so the ring ran slow by about 10 codes and the phase rose to 268 ps within 8 cycles. That ring is not the one in ip/, so this does not judge the row, but it shows that the round trip reaches hops that the temperature ramps never made at ss.
