# Goovan

Goovan is a hybrid integer-N PLL IP that clocks accelerator cores at 3.0 to 4.8 GHz from a 300 MHz reference. It is built on ASAP7 predictive low-threshold FinFETs at 0.7 V, with hand-written SPICE circuits, SystemVerilog logic and Python benches.

The proportional path is analog and the integral path is digital. An offset-linearized charge pump drives a resistive proportional node, and a transconductor turns that node into ring current. The pump has an UP source and a constant sink of 5 % of the UP current, so at lock the UP pulse covers 5 % of the reference period (167 ps) and the detector stays linear through zero phase error. A sampler compares the proportional node with its mid-rail reference on each falling reference edge, and the logic integrates its decisions into a 7-bit current DAC through a first-order delta-sigma. Band legs in the ring set the coarse range.

```
            +-----+ up +----+ vp  +----+ iprop
 ref_clk -->| pfd |--->| cp |--+->| gm |-------+
 div_clk -->|     |    +----+  |  +----+       v vring  +------+ ckp,ckn +--------+
    ^       +-----+            | Rp,Cp  +------------+  | ring |-------->| outbuf |--> clk_out
    |                          | (pfilt)|    idac    |->|      |--+      +--------+
    |                          v        +------------+  +------+  |          |
    |                    +---------+ samp     ^ dac        ^ band  v          v
    |                    | sampler |---+      |            |   +----------+ +---------+
    |                    +---------+   v      |            |   |   div2   | | dcc_cmp |
    |                        +--------------------------------+ |  div58   | +---------+
    +------------------------| logic (ref_clk): integral path | +----------+
              div_clk        | with delta-sigma, gear shift   |<-- div_clk
                             +--------------------------------+
  bias (constant-gm, start-up leg) feeds the ring; the ring's vband replica
  biases the pump, gm and idac, so the loop gain follows the band.
```

## Results

Figures from the sign-off run on a clean clone of 2026-12-20 (`bash .ci/run`, which ended SIGNOFF OPEN after 25 minutes on 8 cores), on schematic netlists with the estimated wire load of 0.15 fF a net. The worst corner is named; "every corner" means tt, ss (0.665 V, 105 °C) and ff (0.735 V, 0 °C). Every figure is from transistors except the settling run, whose ring and dividers are behavioural and fitted to the ring at that corner.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 | at most 3.0 GHz | 2.87 GHz (ff) | `ring`, every corner, wire load x1 and x2 |
| Highest frequency, band 15 at code 127 | at least 4.8 GHz | 5.00 GHz (ss, wire load x2) | `ring`, as above |
| Overlap of adjacent bands | at least 10 % | 62.9 % (ss) | `ring`, as above |
| Net-zero-charge offset less its design value | within ±25 ps | -9.3 ps (ff) | `pfd_cp`, every corner, 8 mismatch seeds, untrimmed |
| Reference spur at 4.8 GHz | at most -30 dBc | -33.6 dBc (ff); -40.9 at tt | `loop`, every corner |
| Power of the analog blocks at 4.8 GHz | at most 20 mW | 1.63 mW | `loop`, tt |
| Oscillator cycles per divider cycle less N | 0 | 0 on every cycle | `loop`, every corner |
| Share of a 20 ps step removed in 5 cycles | at least 20 % | 38.8 % (ss); 73.3 % at tt | `loop`, every corner, against the same run without the step |
| Phase error at the start of the settling run | at least 500 ps | 995 ps (ff) | `settle`, every corner |
| Phase wander over the last 30 cycles | at most 20 ps | 13.4 ps (ss); 9.1 ps at tt | `settle`, every corner |
| UP pulse width at lock | 142 to 192 ps | 161 ps (ss) to 180 ps (ff); 167.7 ps at tt | `settle`, every corner |
| Ring start after a supply ramp (own row) | at most 107 ns | under 1 ns | `startup`, every corner, 8 seeds, bands 0 and 15 |
| Ring start from its equal-output state (own row) | at most 107 ns | under 1 ns | `startup`, as above |

The spur stretch row of -35 dBc is met at tt and ss but not at ff. The bandwidth, peaking, jitter, lock-time, duty and logic rows are not measured yet, and the model's agreement is not compared yet; they stand in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that this repository does not contain. Only its last line SIGNOFF PASS is signed off. While rows of the specification stay unmet or unbuilt, they stand in `signoff/pending` and the run ends SIGNOFF OPEN.

On a fresh machine with the tools below, two commands run everything:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the co-simulation library and runs `signoff run signoff/goovan.toml` (about 30 minutes on 8 cores) |
| `make test` | installs the Python packages, builds the library and runs the project's own tests with pytest |

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while working. `bash .ci/run` is what CI runs: the tests, then every configuration in `signoff/`.

The tools are expected on PATH: `signoff`, ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog and Yosys, and the ASAP7 kit under `$PDK_ROOT/asap7`. The Python packages are in `requirements.txt`.

## Layout

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `goovan_analog.sp`, which wires them |
| `rtl/` | the integral path (`goovan_integ.sv`) and its co-simulation wrapper |
| `bench/` | the sign-off benches (`ring`, `pfd_cp`, `settle`, `loop`), block checks, the behavioural loop and the shared bench code |
| `tests/` | pytest for the logic and the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

## Benches

| Bench | What runs | Figures |
|---|---|---|
| `ring` | bias, ring, idac and gm with the ring's loads, every band at DAC 0 and 127 | f_low_ghz, f_high_ghz, overlap_pct, kv_ghz_per_v, kdac_mhz_per_lsb, ring_power_mw |
| `pfd_cp` | bias, pfd, cp, pfilt and sampler, the pump's net-zero-charge offset for each of 8 mismatch seeds | offset_error_ps, reset_delay_ps, sink_ratio_pct |
| `settle` | ring and dividers fitted at the corner, transistor pfd, cp, pfilt, gm, sampler and idac, logic co-simulated, 1 ns start error | start_error_ps, wander_ps, up_width_ps |
| `loop` | every analog block on transistors at N = 16, logic co-simulated, started in lock, then a 20 ps reference step | count_error, correction_pct, spur_dbc, power_mw |

Both closed-loop benches find the band and DAC code of 4.8 GHz at their corner by simulating the ring first, because benches share no results. The loop bench starts as from a supply step with the ring and the slow nodes preset (`doc/notes/loop-operating-point.md`). `make behav-loop` runs the first closed loop, on behavioural blocks at tt.

## Status

Built: all twelve analog blocks as first-cut transistors, the integral path with its co-simulation, and the four benches above. Not built yet: the loop model (bandwidth, peaking, jitter, lock time and the model's agreement), the duty bench, the rest of the controller (sequencer, band search, trims, lock detection, registers) with its bench and OpenROAD flow, the planted faults and the wire-load report. `signoff/pending` lists each with its reason.

Random jitter and phase noise are not reported yet. They will be estimates from `.noise` and impulse sensitivity functions, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Plots

`doc/plots/make_plots.py` draws these from the run folders of a sign-off run; the committed PNGs come from the run named in the results table.

![Ring tuning](doc/plots/ring_tuning.png)

![Settling at tt](doc/plots/settle_tt.png)
