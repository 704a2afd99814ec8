# Model: the ring's gain read before the ring had settled

## What failed

The fourth agreement attempt ran a gains deck for 3 ns on each side of the test current and found the ring's gain in current 5.7 % above what the bench's short windows read at band 10, code 47 (tt). The model bench takes Kico from the same short runs: the ring starts from its `.ic` state, the 10 µA step comes at 0.85 ns, and the frequency after it is read from 0.9 to 1.65 ns. The bandwidth rows rest on that figure.

## Cause

Neither window is settled. In a run at band 6, code 64 (tt) the ring's period falls from 262.28 to 261.78 ps over its first 1.8 ns, and after a step at 2.0 ns it falls from 256.59 to 256.09 ps over the next 2.3 ns while the band replica recovers. Both drifts are slow against a ring period and fast against the loop, so the loop sees the settled gain. The short windows catch the ring partway on both sides, and the error depends on the start state. At the high bands the search's start guess of vring is furthest off, and there the short windows read Kico high by up to 33 %.

## Fix

The band search keeps its short runs, because they only choose the band and code. The model then takes its gains from one longer run at each chosen setting, with the step at 2.0 ns, the frequency before it read from 1.2 ns and after it from 4.4 ns. The DAC code of each target is worked out again from that run. The agreement bench does the same at its own setting.

| Corner | N = 16: Kico, short windows | N = 16: Kico, settled | bw_min_mhz | bw_max_mhz | peaking_db |
|---|---|---|---|---|---|
| tt | 9.189 GHz/mA | 6.884 GHz/mA | 16.65 → 17.02 | 22.96 → 17.42 | 1.567 → 1.584 |
| ss | 7.651 GHz/mA | 6.090 GHz/mA | 16.64 → 15.38 | 19.18 → 17.47 | 1.702 → 1.715 |
| ff | 8.705 GHz/mA | 6.778 GHz/mA | 16.38 → 13.53 | 21.37 → 17.40 | 1.495 → 1.508 |

The first figure of each pair is the CI run of 2026-12-21, and the second a bench run of the changed bench (`signoff sim signoff/goovan.toml model --corner C`, three side by side, 13 to 14 minutes of wall time each). With the settled gain the bandwidth at tt varies by 0.4 MHz over N instead of 6.3 MHz, which is what the band replica's bias is meant to give. The 24 MHz row now has 6.5 MHz of margin at tt rather than 1.0 MHz, and the 8 MHz row 5.5 MHz at ff.

The longer runs cost four ring decks of 5.2 ns. The bench took 808 to 864 CPU seconds against 480 to 537 s in the CI run, which is over its budget of 10 minutes alone (measured with 6 to 9 other simulations on the machine, not alone).
