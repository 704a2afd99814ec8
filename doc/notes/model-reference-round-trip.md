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

`signoff sim signoff/goovan.toml model --corner C` on 2026-12-22, with the ring at twice the current and the hop tables written from its sweeps. Every hop of each run:

| Corner | Run | Hop | Excursion |
|---|---|---|---|
| tt | warming ramp, N = 10 | band 3 to 2 at 87.7 °C | 71.3 ps |
| tt | cooling ramp, N = 10 | band 2 to 3 at 0.0 °C | 19.6 ps |
| tt | round trip, N = 16 (4.8000 to 4.3398 GHz) | band 10 to 9 at 4.6209 GHz | 32.1 ps |
| tt | | band 9 to 8 at 4.3828 GHz | 39.0 ps |
| tt | | band 8 to 9 at 4.6472 GHz | 17.4 ps |
| ss | round trip, N = 16 (4.8000 to 4.4321 GHz) | band 12 to 11 at 4.4650 GHz | 31.6 ps |
| ss | | band 11 to 12 at 4.7346 GHz | 28.2 ps |
| ff | warming ramp, N = 10 | band 1 to 0 at 99.7 °C | 18.2 ps |
| ff | cooling ramp, N = 10 | band 0 to 1 at 26.2 °C | 39.3 ps |
| ff | round trip, N = 16 (4.8000 to 4.4588 GHz) | band 7 to 6 at 4.4914 GHz | 46.9 ps |
| ff | | band 6 to 7 at 4.7415 GHz | 20.0 ps |

At ss no temperature ramp hops, and the round trip gives the row its figure (31.6 ps). The ss and ff runs were made before the analysis stopped splitting at the temperature's corners, which moves no hop of theirs. The tt run took 360 s of CPU with about ten benches running side by side.

An earlier trial at ss, on the ring before its current was doubled and with the hop tables of that ring's time, hopped from band 13 to 12 with 151.0 ps of excursion: the code landed at 43 where the loop needed about 53. The tables now come from the ring's own sweeps (bench/ring/hop_tables.py), and their reset values miss the step of a corner by at most 9 codes at the low bands and 5 at the top ones.
