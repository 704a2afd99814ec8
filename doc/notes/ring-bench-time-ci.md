# Ring bench: time in CI

The ring bench now probes band 0 at codes 0 and 127 for vring, sweeps every band at both codes in one ngspice session, runs the three kv points and band 8 at code 64 on their own, and then runs band 0 at code 0 and band 15 at code 127 for each mismatch seed. A point still starts from its own operating point and takes its frequency over two ring periods, which must agree within 0.5 %. What changed is how long each transient runs and where vring starts.

## Where the time went

We profiled the bench at tt, 0 °C, wire load x1 (8 min 47 s of CPU in a bench run). The sweep took 292 s for its 34 transients, the four points inside a band 34 s, the two operating-point snapshots 4 s and the 16 mismatch points 197 s.

- Each time step costs about 3.5 Newton iterations at about 4 ms each, for the 611 BSIM-CMG devices. Neither a looser reltol nor a looser abstol changed the iterations a step (3.3 to 3.4 at band 2).
- The step is held at 3 ps, or 80 a period above 4.2 GHz. At band 0, 80 a period (6.2 ps) read 0.095 % low and saved only a quarter of the CPU, because each step then took 4.5 iterations. A limit of 4 ps read 0.024 % low with a fifth fewer iterations, but it failed at ff (below), so the limit stays at 3 ps.
- The operating point takes about 1.4 s of source stepping a point, a fifth of a sweep point.
- A transient spent 0.2 ns skipping and then 3.3 periods of a frequency below the point's. Code 127 took its window from the band below at code 0, about 30 % slow, so about 1.5 periods of each window went unused. The measures need at most three periods on rising crossings.

## Changes

- The measures take zero crossings of stage 4 in both directions (crossings 1, 3 and 5 after the skip), so two periods end within 2.5 periods of the skip. Each window is the skip plus 2.6 periods of its estimate.
- The sweep's estimate is the band below at the same code, or code 0 of the band when that is faster. The points inside a band interpolate between the band's ends and take 5 % off. A mismatch draw takes 0.9 of the nominal point (it was 0.8).
- vring starts from an extrapolation over the two bands below (band 1 takes 0.4 of band 0's DAC step), and code 127 adds the DAC step of the band below. It started from the band below at the same code, 5 to 7 mV low.
- With that start the sweep skips 0.1 ns. The point deck keeps 0.2 ns, because a draw starts from the nominal vring, a few mV from its own.
- vring and the supply currents are averaged over the two measured periods rather than over the window.
- Each draw's operating point starts from a .nodeset of the nominal operating point at the same point, next to the .ic of the logic nodes.
- A point run on its own whose window still falls short runs once more at 0.7 of its estimate. The sweep has no retry, because its estimates cannot exceed the point.

## Ideas we dropped

- Measuring code 127 only at the bands that can set the reach margin or the overlap. The band plan holds the reach margin of bands 1 to 10 within 0.3 points of each other at tt and 0.5 points at ss (4.56 to 5.03 % at 0 °C), so every one of them is a candidate and nothing is saved.
- Reusing an operating point. A .nodeset of every node from band 7 still needed source stepping at band 8 (324 iterations against 331), because every decoder node flips. The same point's own operating point converges in 4 iterations, which is what the draws now use.
- Fewer steps a period and looser tolerances, as above.

## Figures before and after

Bench runs at wire load x1 on the same blocks.

| Figure | tt, 0 °C, before | tt, 0 °C, after | ss, 0 °C, before | ss, 0 °C, after |
|---|---|---|---|---|
| f_low_ghz, nominal | 2.112 | 2.112 | 1.878 | 1.878 |
| f_high_ghz, nominal | 6.131 | 6.147 | 5.539 | 5.554 |
| f_low_ghz, 8 seeds | 1.979 to 2.179 | 1.979 to 2.179 | 1.758 to 1.939 | 1.758 to 1.940 |
| f_high_ghz, 8 seeds | 5.884 to 6.288 | 5.888 to 6.291 | 5.318 to 5.680 | 5.321 to 5.684 |
| overlap_pct | 54.75 | 54.02 | 53.34 | 53.28 |
| kv_ghz_per_v | 3.216 | 3.179 | 2.653 | 2.615 |
| kdac_mhz_per_lsb | 5.815 | 5.895 | 5.568 | 5.598 |
| ring_power_mw | 0.6767 | 0.6798 | 0.5771 | 0.5816 |
| f_mid_ghz | 4.261 | 4.286 | 3.832 | 3.858 |
| span_ratio | 2.903 | 2.911 | 2.949 | 2.957 |
| band_step_pct | 9.281 | 9.343 | 9.47 | 9.554 |
| dac_span_pct | 20.51 | 20.32 | 20.30 | 20.45 |
| reach_margin_pct | 4.676 | 4.681 | 4.565 | 4.540 |

Each seed's figures moved by -0.05 to +0.07 %, and nominal f_low_ghz by less than 0.01 %. At both corners the worst band step (band 1 to 2), the least reach margin (band 9) and the least overlap (band 1) fall at the same bands as before. The kv point moved from band 10, code 66 to band 10, code 61 because the band ends moved.

## What failed

The bench misses its 4-minute budget. With the old and the new bench run side by side at tt, 0 °C on the same busy machine, the old one took 811 s of CPU and the new one 564 s, so the new bench takes 0.70 of the old time. Scaled from the old bench's 527 s in a quieter bench run, that is about 6.1 minutes at tt and 6.3 minutes at ss, 0 °C. The sweep's 34 operating points (about 48 s) and the 16 mismatch transients, which still skip 0.2 ns, are now the largest parts.

With the step limit at 4 ps the bench took 0.60 of the old time, but at ff, 0 °C, wire load x1 the sweep stopped at band 2, code 0 with a time step too small at vbp (0.56 ns of 1.09 ns, 4 ps steps, 87 a period). The bench failed as it should, on the failed measure. The limit went back to 3 ps, with which the old bench had run every corner, and the bench then ran through at ff, 0 °C (f_low_ghz 2.280 to 2.505, f_high_ghz 6.598 to 7.041, reach_margin_pct 4.617).

The figures inside the band range moved by more than the 0.1 % we aimed for, and the old figures were the wrong ones. Starting vring 5 to 7 mV low left the frequency climbing by 0.1 to 0.3 % a period in the old sweep, which its 0.5 % settling check let through. Long runs show it.

| Point (tt, 0 °C), GHz | Old bench | New bench | Long run from the new start |
|---|---|---|---|
| Band 2, code 0 | 2.4947 | 2.5013 | 2.5038 at 5 ns, settled by 2 ns |
| Band 8, code 127 | 4.5940 | 4.6131 | 4.6252 at 3.5 ns |

Even from the right vring the frequency creeps up by about 0.2 % over 3 ns at band 8, code 127, with a time constant near 1 ns that we have not traced. The restorer's coupling nodes settle on that scale, but neither the ring nodes preset from a running ring (band 2) nor stage 4 preset at half of vring (band 8) removed it. kv reads about 10 % under the 3 ns figure in both benches (3.56 GHz/V at band 10, code 61 at 3 ns), because plus and minus creep by different amounts.
