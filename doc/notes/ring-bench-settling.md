# Ring bench: points that did not settle

Each point of the ring bench starts the ring from a preset state, waits out a short skip and takes its frequency from two overlapping periods of stage 4. The two must agree, or the point has not settled.

## What failed

After the decoders were taken out and the junction areas put on, no point of the ring bench settled: the two periods of a point differed by up to 0.5 %. The mismatch draws failed too, because their presets named decoder nodes that no longer exist.

## Cause

The start state held the stages at 0 and 0.3 V, far from the running waveform, and vring started wherever the operating point left it. The ring then spent its first periods pulling vring and the restorers to their running levels, and from that start the first two periods ran up to 1.7 % long. A longer skip would have cost the time the bench does not have.

## Fix

- The ring starts at a falling crossing of stage 4 in the shape of the running ring, scaled to vstart, which is vring at that crossing. Each point passes its own crossing level (vx) to the next, so the sweep starts every band close to where it will run.
- A point's periods overlap by half and must agree within 0.15 %. A sweep point that misses runs once more in the deck from the vring it reached.
- The draws preset only the logic nodes (line inverters, the DAC's segment and binary inverters, the restorer outputs, div2 and outbuf), taken from the nominal point at the same setting.
- Currents converge to 10 pA, which cut the Newton iterations by a quarter at ss, 0 °C, and a 1 Tohm shunt on every node keeps source stepping from diverging (one start in seven at ff, 0 °C with the dump holder's amplifier). No frequency moved by more than 0.002 %.
- The step limit is 8 ps or 50 steps a period, whichever is shorter. Against 2.5 ps it reads band 0 0.2 % and band 15 0.25 % low.
- A point or sweep band that loses its operating point runs again from a vring 1 mV lower at 3 ps. The sweep deck quits at the band that failed, and the bench resumes it there. Before, the deck ran its remaining bands for nothing after a lost operating point (the plot it leaves has no time vector, so the step check read true), and that run cost 80 s at tt, 0 °C, x2.

## Runs

Ring bench, `signoff sim signoff/goovan.toml ring --corner C`, schematic, feed and hop runs included, with the DAC of cells of 48 fins an LSB and its dump holder. Every point settled within 0.15 %.

| Corner | ngspice CPU a run (s), four `at` points | Sweep resumed |
|---|---|---|
| tt | 48.3, 47.7, 36.2, 34.1 | band 4 at 0 °C, x2 |
| ss | 47.4, 47.9, 38.0, 37.3 | band 2 at 0 °C, x2 |
| ff | 44.6, 42.6, 38.5, 37.7 | none |
