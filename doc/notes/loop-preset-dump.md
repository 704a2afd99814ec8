# Held loop ran 6 % slow after the pump's dump buffer came in

**What failed.** With the reworked pump, the loop bench's probe at tt held the loop at band 11, code 87 (where the tuning deck put 4.80 GHz) and read 4.50 GHz. The code correction then ran past 127, and the probe at code 127 read only 4.69 GHz. Run: `signoff sim signoff/goovan.toml loop --corner tt`, probe passes.

**Where.** A held run of 16 ns with the bias, vp and vmid saved showed vp at 0.287 V 1 ns after the start and vmid sagging to 0.337 V by 8 ns, both recovering with the 50 ns time constant of the mid-rail divider. The ring frequency rose with them, from 4.38 GHz at 3 ns to 4.76 GHz at 15 ns. The bias nodes were settled within 2 ns.

**Cause.** The pump now ties its dump node, with 500 fF on it, to vp while the loop is held. The loop starts with uic from presets, and the dump node was not among them, so it started at 0 V and took its charge from vp and, through the preset switch, from vmid. The proportional path then pulled the ring down until vmid recovered.

**Fix.** The dump node is preset to vdd/2 with vp and vmid in the loop deck.

**Run that showed the fix.** The same 16 ns held run at band 11, code 87 with the dump node preset kept vp within 15 mV of vdd/2 and vmid within 5 mV, and the ring ran at 4.83 GHz at 3 ns and 4.78 GHz at 15 ns (4.38 and 4.76 GHz before). The slow tail that remains comes from the other pump nodes that start at 0 V, and the run without the step shares it. In the next `loop` run at tt the ring had moved to band 9, and the first probe read 4.825 GHz at the code where the tuning deck put 4.80 GHz.
