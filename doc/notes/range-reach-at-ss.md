# Range: DAC span at the top bands at ss

The first thermometer band plan sized every step 9.5 % under the DAC span of the band below, with the spans read at tt. The crossing runs showed that the DAC span falls at the top bands at ss, where vring runs highest.

## What failed

In the ring bench at ss with R and C low, 105 °C (one run, wire load x1), the reach margin (the DAC span less 6.25 % less the step to the next band) was −1.97 %. The span fell from 17.9 % at band 0 to 8.0 % at band 14, while the vband unit current rose only 2.8 times from band 0 to band 15 (3.6 times at ff, 0.665 V, 105 °C). At band 15 vring sat at 0.44 V, so a DAC cell had about 0.12 V across it after its 0.1 V of degeneration and the drop of its one-fin switch, and the replica legs into vband lost headroom in the same way. At ff with 0.665 V the same plan kept 1.6 % of margin.

| Run (wire load x1) | f_low_ghz | f_high_ghz | span_ratio | band_step_pct | dac_span_pct | reach_margin_pct |
|---|---|---|---|---|---|---|
| tt, 0 °C | 2.189 | 6.540 | 2.99 | 9.07 | 20.2 | 4.39 |
| ss, 0 °C | 1.948 | 5.884 | 3.02 | 8.98 | 20.0 | 3.87 |
| ff, 0.665 V, 105 °C | 2.807 | 7.098 | 2.53 | 7.59 | 17.8 | 1.60 |
| ss, R and C low, 105 °C | 2.856 | 7.029 | 2.46 | 7.73 | 17.3 | −1.97 |

Band 0 at code 0 was also above the 2.80 GHz design point at both fast crossings.

## Fix

- The segment switches are 4 fins and the 4-LSB switch 2 fins, so a switch drops about 10 mV instead of up to 0.1 V.
- The legs of bands 12 to 15 are cut so that their steps fall from 4.3 % to about 1.5 %, inside the span that was measured at ss. The span above band 10 has room to spare, since band 15 at code 127 ran at 5.9 GHz even at ss, 0 °C.
- The base leg is 5 % smaller, which moves band 0 at code 0 down by about 3 %.

The runs that show the fix are listed in the note on the range at the crossings.
