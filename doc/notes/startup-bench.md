# Start-up of the bias and the ring

The start-up bench holds the bias, the ring with its real loads (div2 on ckp, outbuf on both outputs), the integral DAC at code 64 and the transconductor at balance. Each mismatch seed is run at bands 15 and 0 in two cases:

- Supply ramp. The supply rises from 0 to vdd in 10 ns with every node at 0 V (`uic`), and the band and code bits ramp with it. The start is counted from the supply reaching 90 %.
- Release. The ring outputs are held with both outputs of each stage equal (0.30 V in stages 1 and 3, 0 V in stages 2 and 4) while the supply rises in 1 ns and the bias settles, and are released at 4 ns. The start is counted from the release, and vbn at the release must be within 5 % of its final value.

The ring has started at the first rising edge of ckp that begins 8 periods, each swinging below 10 % and above 90 % of vdd and within 20 % of the final period. The final period is the median of the last 8 periods of the run, and those must reach the end of the run.

## Method

- The ring nodes are held by switches from bench sources rather than by `.ic`, and the release case starts from 0 V like the ramp. ngspice finds the operating point of this circuit only by source stepping. With the ring held by `.ic` the stepping failed at tt (seed 1, band 0), and with the ring held by sources it failed at ff (seed 1, both bands) and at ss (seed 7, band 0).
- Threshold mismatch alone moves the ring off the equal-output state within about 0.15 ns, so no imbalance is added.
- The maximum step is 2 ps throughout, because ngspice keeps one maximum step for a whole transient. To keep a corner under 8 CPU minutes, each transient pauses every 0.5 ns and stops once ckp has run full swing at a steady rate over two adjacent windows. A ring that never starts runs the full 150 ns (ramp) or 30 ns (release) and reads as that length.

## Results

At tt all 8 seeds were run, and at ss seeds 1 to 6, with the release taken from an operating point (the earlier form of the bench). The present form was run at ff for seed 1 and at ss for seed 6. Every case that was run started well within the limit of 107 ns. The table gives the tt runs.

| Case | Band 15 (ns) | Band 0 (ns) |
|---|---|---|
| Ramp, from 90 % supply | 0 to 0.60 | 0 to 0.73 |
| Release | 0.08 to 0.52 | 0.13 to 1.02 |

The ring often runs full swing before the supply reaches 90 %, and those cases read 0. At ss the ramp cases read 0 to 0.76 ns and the release cases 0.16 to 0.77 ns, and at ff seed 1 read 0 (ramp) and 0.12 and 0.21 ns (release).

## Bias current under mismatch

The bias operating point moves widely with the seed. At tt, vbn ranged from 0.304 V (seed 6) to 0.409 V (seed 2), and the band 15 period at code 64 from 157 ps to 366 ps (band 0 from 275 ps to 707 ps). Seed 6 reached the same point from the ramp and from the operating point, so this is a stable state and not a start-up fault. The weak-inversion core sets its current by about 120 mV over the degeneration resistor, and the offsets of its one- and two-fin PMOS mirror and four-fin diode add directly to that voltage. The ring bench runs without mismatch, so its range rows do not show this spread.
