# Ring bench: one operating point a point

The ring bench runs each band and code as its own short transient from its own operating point: the sweep of 16 bands at codes 0 and 127 in one ngspice session, then the three points near 4.8 GHz and the point at band 8, code 64, and then band 0 at code 0 and band 15 at code 127 for every mismatch seed, each in its own session. A point skips 0.2 ns and takes the frequency over two ring periods, at 80 time steps a period or 3 ps at most.

## What failed

- The first bench took 2.8 ns a point at 2 ps and its operating points failed gmin stepping before source stepping found them. With the new ring and DAC that came to about 20 s of CPU a point. We set gminsteps=0, so source stepping runs at once and an operating point takes about 1.4 s.
- A single transient that steps band and code by pulse sources saved the operating points, but a band change disturbs vbp (see the note on thermometer band legs) and the frequency drifted by 1 % for over 1.5 ns.
- From the operating point of the stopped ring, vring settles for more than 1 ns once the ring runs: at band 8, code 64 (tt) the frequency read after 0.25 ns was 4.45 GHz and after 0.6 ns 4.51 GHz, against 4.58 GHz settled. Starting vring at its running level (vstart) gave 4.576 GHz with the two periods within 0.1 %. The sweep makes a first pass over band 0 to learn vstart for both codes, and every later point starts from the band below at the same code.
- About a quarter of the points at tt stopped with a time step too small at vmid, the transconductor's reference input, which the bench fed from a 20 kΩ divider. Band 1 at code 0 (ff, R and C high, 0 °C) stopped at 0.78 ns from the same start with the divider and ran through with vmid held by a source, so the bench now holds vmid by a source.
- With vmid held, band 13 at code 127 (ff, R and C high, 0 °C) still stopped at 0.71 ns, at vbp, with the step at 3.9 ps (50 a period). The same point ran through at 3 ps and at 2 ps, at 5.175 and 5.179 GHz, and gear integration ran through at 5.141 GHz. We kept trap and set 80 steps a period, at most 3 ps, which costs about 40 % more time steps.

## Checks

Each point prints the frequency of each of its two periods, and the run fails when they differ by more than 0.5 %, as it does for a failed measure, a transient short of its stop time or a missing point.
