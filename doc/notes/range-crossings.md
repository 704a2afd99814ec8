# Range at the crossings

We ran the ring bench once at each crossing of process against temperature, supply and passives, at wire load x1, on the final ring, bias and DAC (base leg of 438, legs of bands 12 to 15 cut, 4-fin segment switches). The spread S at band 8, code 64 (f_mid_ghz) runs from 3.72 GHz (ff, R and C high, 0 °C) to 5.07 GHz (ss, R and C low, 105 °C), so S is 1.36 without mismatch, against 1.64 for the first loop.

| Run | f_low_ghz | f_high_ghz | f_mid_ghz | span_ratio | band_step_pct | dac_span_pct | reach_margin_pct | overlap_pct |
|---|---|---|---|---|---|---|---|---|
| ss, 0 °C | 1.878 | 5.539 | 3.832 | 2.95 | 9.47 | 20.3 | 4.57 | 53.4 |
| ff, 0.665 V, 105 °C | 2.717 | 6.770 | 4.973 | 2.49 | 7.99 | 18.1 | 3.07 | 55.8 |
| ss, R and C low, 105 °C | 2.764 | 6.779 | 5.072 | 2.45 | 8.14 | 17.7 | 1.49 | 54.0 |
| ff, R and C high, 0 °C | 1.815 | 5.406 | 3.718 | 2.98 | 9.45 | 21.2 | 5.44 | 55.3 |
| tt, 105 °C | 2.403 | 6.193 | 4.489 | 2.58 | 8.25 | 18.9 | 3.62 | 56.2 |

Band 0 at code 0 stays at or under 2.80 GHz and band 15 at code 127 at or over 5.15 GHz at every run, and every band step is inside its DAC span less 6.25 %. At the two hot runs and tt, 105 °C the 8 mismatch seeds gave band 0 at code 0 from 2.59 to 2.84 GHz and band 15 at code 127 from 6.00 to 6.87 GHz, inside the specification's 3.0 and 4.8 GHz.

At the vband unit, the point nearest 4.8 GHz carried 24.3 µA at tt, 0 °C, 23.4 µA at ss, 0 °C, 25.9 µA at ff, 0.665 V, 105 °C and 24.9 µA at ss with R and C low, 105 °C (first plan, same replica ratio).

## What failed

At both cold runs (ss, 0 °C and ff with R and C high, 0 °C) the nominal figures above were measured, but the first mismatch seed at band 0, code 0 found no operating point: source stepping failed and the transient's own operating point stopped with a time step too small at the bias (xbias.nd, then vbp with the bias nodes preset near their tt values). The hot runs passed all 8 seeds. This is open: the bench stops at that seed, so the cold rows under mismatch are not measured yet.
