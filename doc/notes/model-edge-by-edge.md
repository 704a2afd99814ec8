# Edge-by-edge loop model

The model (model/loop.py) steps the loop from event to event and solves the analog state exactly between events, so it has no time step. The integral path is the RTL itself (goovan_integ), run by Verilator under cocotb once per reference cycle.

## Equations

- The PFD raises UP at the reference edge and ends it one reset delay after the later of the two edges. DN only ends the pulse.
- The pump drives the proportional node with the UP current less the constant sink, and adds a fixed charge at the end of each pulse.
- The node v = vp - vmid relaxes to I·Rp with time constant Rp·Cp, and vg follows it through the ripple pole ahead of gm. Both are sums of exponentials over each interval of constant current.
- The ring runs at f_center + kdac·(code - code_center) + Kico·Gm·vg. Its phase is integrated in closed form, and the divider gives an edge when the phase passes the next multiple of N, one divider delay later.
- The sampler compares v with its offset on the falling reference edge. The logic registers the decision on the next rising edge, and the new code holds from that edge.

The parameters come from the block decks in bench/model at the corner under test, and every fitted figure is printed as a comment line of the bench.

| Parameter | Deck |
|---|---|
| Ring frequency, Kico | ring.sp (10 µA stepped into vring) |
| Gm, DAC step | dc.sp (operating points into a held vring) |
| UP current, sink | pump.sp at the band's vband |
| Reset delay, charge beyond the pulse | detector.sp, two ref-div offsets |
| Rp, Cp, ripple pole | node.sp (.ac) |
| Sampler offset and delay | sampler.sp, vp ramped through vmid at the balanced trim code |
| Divider delay | divider.sp at N = 16 |

## Figures

The jitter transfer is read from a 10 ps reference phase tone at 16 frequencies from 2 to 50 MHz, over 300 cycles after 150 cycles of settling, by fitting the tone in the divider edge times. bw_min_mhz and bw_max_mhz are the least and greatest -3 dB points over N, and peaking_db the greatest gain above the 0 dB at DC. The agreement bench runs the transistor loop at N = 16 with and without a 20 ps reference step, and the model from the same start, code and held ring frequency. step_error_pct is the largest difference of the two answers over the ten cycles after the step, in percent of the step.

## Tests

tests/test_model.py checks the model against closed forms of the charge-pump PLL in "Phase Noise Modeling for Integrated PLLs in FMCW Radar" (Section II), with a linear integral path and a fast node in place of the logic:

- a step with damping 0.5 at 1 MHz follows the damped oscillation within 3 % of the step;
- the static lag under a reference frequency ramp equals C·N·α/(Icp·Kvco) within 5 %;
- a type-I loop with poles at 4 and 8 times its crossover reports its -3 dB point at 1.5 times the crossover.

The pump-duty noise law waits for the noise estimate.
