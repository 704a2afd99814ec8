# Settling wander with the delta-sigma stepped on both edges

**What was tried.** The carry of the delta-sigma moves the divider edge by one DAC LSB held for a reference period, 3.7 ps at tt (note "Settling wander with the 1/128 tracking gain"). We made a variant of goovan_integ in which the accumulator still steps once a cycle on the rising edge of ref_clk, but the delta-sigma takes two steps on the same fraction, and the DAC code of the second step is put out from the falling edge. The output is a dual-edge register built from a rising-edge and a falling-edge flip-flop whose outputs are XORed, so no clock enters the data path. A carry then lasts half a period and moves the edge by 1.9 ps.

**Run.** The same deck, fit and preset as the failing run (first-loop ring, band 12, preset code 61, tt), 130 cycles, with the variant's co-simulation library:

| Delta-sigma | Max step | wander_ps | up_width_ps | CPU |
|---|---|---|---|---|
| one step a cycle | 2 ps | 9.7 | 168.3 | part of a 22.8 min bench run |
| two steps a cycle | 4 ps | 5.0 | 168.7 | 8.5 min, deck alone |

The 4 ps step is not the cause of the difference. On this deck it moved the offsets by 1.5 ps in the pull-in and by 0.15 ps at lock against 2 ps. A discrete-time model of the loop, kept in the work folder with the variant, gave a worst 30-cycle wander of 2.8 to 4.3 ps over every DAC fraction for the two-step version, against 7.5 ps for one step.

**Why it is not in rtl/.** It meets the 5.6 ps row at this point with 0.6 ps to spare, but it changes what the rest of the project sees of the integral path:

- The DAC code changes at the falling edge of ref_clk too, which the edge-by-edge model and its cocotb bench must follow (a model that reads dac only after rising edges sees half of the codes, and at a fraction of 1/2 it reads a code half an LSB low).
- The DAC switches at the sampler's decision instant, whose coupling into vp has not been checked on transistors.
- The plan places the whole integral path on rising edges of ref_clk.

The integral path stays with one delta-sigma step a cycle until these are settled. The variant and its run are kept in the settle work folder only, so the figure above is not reproducible from the tree.
