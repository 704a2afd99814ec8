# Fourth agreement attempt: the sampler decides the step answer

The agreement bench compares the model and the transistor loop on a 20 ps reference step at N = 16. Each answer is the divider offset of a run with the step less that of a run without it, over the ten cycles after the step, and the specification's limit on the largest gap is 20 % of the step. This attempt compares the two loops cycle by cycle at tt (Gm·Rp 1.92, band 10, code 47) and checks the result at ss (band 11, code 74).

## What failed

The bench's transistor runs gave the answer below, and the model as the bench ran it before this attempt gave 79.9 %:

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistor (ps) | -19.9 | -18.3 | -10.8 | -4.2 | -1.5 | 1.8 | 5.8 | 7.7 | 3.8 | 4.9 |
| Model, as before (ps) | -20.0 | -18.5 | -15.7 | -12.6 | -9.4 | 0.9 | 10.2 | 17.7 | 19.8 | 20.9 |
| Model, first decision taken (ps) | -20.0 | -18.5 | -15.7 | -12.6 | -9.6 | -7.0 | -1.2 | 0.2 | 4.7 | 8.4 |

| Corner | Model as before | First decision taken | Transistor decisions imposed |
|---|---|---|---|
| tt | 79.9 % | 43.7 % | 32.8 % |
| ss | 48.1 % | 52.3 % | 12.5 % |

## Cause

The integral path runs at its acquisition gain of half an LSB a decision during these cycles, and one LSB held for one cycle moves the divider by 3.9 ps. The answer is therefore set largely by the cycles in which the step changes a sampler decision, and those decisions hang on vp - vmid at the falling reference edge to about a millivolt. We tested one thing at a time against the transistor runs, with a Python copy of goovan_integ that gives the same answers as the RTL run by the bench:

- **First decision.** The transistor logic registers samp on the first released edge. That decision is taken at the release, while vp is still held, and it was 1 in both runs. The model started its logic one edge later. Taking the same first decision moves the model from 79.9 % to 43.7 %. This is now part of the bench.
- **Decisions imposed.** With the transistor runs' own decisions imposed on the model's logic, the model gives 32.8 % at tt and 12.5 % at ss. At tt the first six cycles agree within 1.4 ps, and the gap grows after the seventh (10.3, 9.2 and 11.5 ps against 7.7, 3.8 and 4.9 ps). At ss the step turns one decision of the transistor loop (the one registered two edges after the step) and none of the model's, which alone takes the model from 12.5 to 52.3 %.
- **Ripple pole.** A 4 mV step of vp in the model's ring deck (band 10, code 47) moved the ring as the node deck's fit predicts (85.0 MHz, Kico·Gm 3.24 GHz/V) within 0.57 ps over 6 ns. With the 119.5 MHz of gm alone and the settled ring gain below it misses by 1.7 ps, because the ring's own settling adds to the lag. The node deck's pole stands.
- **Ring gain.** Run for 3 ns on each side of its test current, the ring settles at 7.10 GHz/mA, against 6.72 GHz/mA read by the bench's 0.8 ns windows (at ss, band 11, code 74, 6.23 against 6.03 GHz/mA, 3.4 %). The 5.7 % changes the imposed-decision figure by less than 0.1 point, and the figure with the bench's own start from 43.7 to 40.8 %. The model bench reads the ring's gain from the same short runs, so its bandwidths likely read low by 3 to 6 %, which would put the 22.96 MHz at tt between 23.6 and 24.3 MHz, against the 24 MHz limit. Run afterwards, the error went the other way at the high bands, where the short windows read Kico up to a third high, and the bandwidths fell (note on the ring's gain read before the ring had settled).
- **Pump charge per ps.** The UP charge of the two runs differs by 1.514 fC in the cycle of the step, which is 75.7 µA over 20 ps against the 75.03 µA of the detector deck. vp moves 1.556 mV at the end of that pulse, against 1.487 mV from the node fit.
- **Divider and DAC.** Three times the divider delay moves the imposed-decision figure by 0.2 points. The DAC steps at codes 44 to 51 are 0.828 to 0.830 µA, the bench's own average.

What the model lacks is the sampler's effect on the node. A scratch deck of the sampler on pfilt and gm, clocked at 300 MHz with vp left free, moves vp - vmid by -3.8 to -4.0 mV at each falling clock edge and by +3.3 to +4.1 mV at each rising edge, while vmid moves a few tenths of a millivolt. A run of the transistor loop without the step that saved vmid, vband and the DAC bits shows the same steps. The sampler deck drives vp and vmid from ideal sources and the node deck holds the sampler's clock, so neither sees them. In the loop the rising-edge step comes with the UP pulse, and the decision on the falling edge sees v raised by what is left of it. That run also shows:

- vp - vmid just before the falling edges is 5.9, 2.1, 0.8, 0.6, 0.8, 1.5, 2.1, 2.9, 3.5 and 4.1 mV, and the sampler flips between 1.5 and 2.1 mV, against the 0.000 mV of the sampler deck at the balanced trim.
- vp - vmid is 7 to 14 mV while the loop is held, not 0.
- The offset drifts from 110 to 167 ps and the UP pulse from 147 to 204 ps over the ten cycles, against 111 to 144 ps and 151 to 184 ps in the model. We have not found why.

With both steps in the model (+3.3 fC at the rising edge, -3.5 fC at the falling edge) and the sampler at +1.8 mV, the model's v before the falling edges comes within 0.3 mV of the transistor's from the third to the eighth cycle (0.6, 0.7, 1.1, 1.6, 2.0 and 2.6 mV) and falls 0.5 and 0.9 mV short in the last two. Its first two decisions still differ, and the figure is 55.3 % at tt. With the held start of 6.8 mV as well it is 55.9 % at tt and 24.1 % at ss. The figure moves more with each of these than with any fitted parameter above.

## Fix

The first decision is taken from the transistor runs (cases.run and the bench's decisions function), and the bench prints both runs' decisions and the model's codes. The transistor logic does take that decision, so the change stays although it moves ss the wrong way. No model parameter was found measured wrongly by more than 6 %. The bench's figure is 43.7 % at tt and 52.3 % at ss, still over the 20 % limit. With the decisions the same, the model comes within 12.5 % at ss and 32.8 % at tt, where the rest of the gap lies after the seventh cycle and is not explained. The figure is set mostly by the sampler's decisions, which the model does not yet reproduce.

The next step is a sampler deck in the model bench that drives vp and vmid through pfilt as in the loop and gives both steps and the in-loop offset, a model node that takes the steps on the reference edges, and a start from the held vp - vmid. The loop deck does not save vmid, so the bench cannot yet read the held vp - vmid from its own runs.

## Runs

- The transistor runs are the bench's runs with the step (`signoff sim signoff/goovan.toml agreement --corner tt` and `--corner ss`, which were then stopped by the bench's time-out) and the same decks without the step run by hand.
- The model answers with the first decision and with the decisions imposed were run through the bench's model code and, for the variants, through a Python copy of the integral path that matches the RTL answers to 0.01 ps.
- The ring runs are the bench's ring deck at band 10, code 47, with a 10 µA step at 3 ns and with a 4 mV step of vp at 3 ns, 7 and 9 ns long.
- The run that saved vmid is the loop deck at tt without the step with vmid, vband, vring and the DAC bits added to its saved vectors. The sampler's steps come from a 12 ns scratch deck of pfilt, gm and the sampler at tt.
