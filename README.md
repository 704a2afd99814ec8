# Goovan

Goovan is a hybrid integer-N PLL IP that clocks accelerator cores at 3.0 to 4.8 GHz from a 300 MHz reference. It is built on ASAP7 predictive low-threshold FinFETs at 0.7 V, with hand-written SPICE circuits, SystemVerilog logic and Python benches.

The proportional path is analog and the integral path is digital. An offset-linearized charge pump drives a resistive proportional node, and a transconductor turns that node into ring current. The pump has an UP source and a constant sink of 5 % of the UP current, so at lock the UP pulse covers 5 % of the reference period (167 ps) and the detector stays linear through zero phase error. A sampler compares the proportional node with its mid-rail reference on each falling reference edge, and the logic integrates its decisions into a 7-bit current DAC through a first-order delta-sigma. Band legs in the ring set the coarse range.

```
            +-----+ up +----+ vp  +----+ iprop
 ref_clk -->| pfd |--->| cp |--+->| gm |-------+
 div_clk -->|     |    +----+  |  +----+       v vring   +------+ ckp,ckn +--------+
    ^       +-----+            | Rp,Cp  +------------+   | ring |-------->| outbuf |--> clk_out
    |                          | (pfilt)|    idac    |-->|      |--+      +--------+
    |                          v        +------------+   +------+  |          |
    |                    +---------+ samp  ^ seg, bin  dump ^ leg,  v          v
    |                    | sampler |---+   |               | filter_bypass  +---------+
    |                    +---------+   v   |               |   +----------+ | dcc_cmp |
    |                        +--------------------------------+ |   div2   | +---------+
    +------------------------| goovan_ctrl (ref_clk): sequencer| |   div58  |
              div_clk        | band search, trims, integral   | +----------+
                             | path, lock, registers (APB),   |<-- div_clk, dcc
                             | band and DAC line decoders     |--> nsel, trim, preset
                             +--------------------------------+
  bias (constant-gm, start-up leg) feeds the ring through an RC filter; the ring's
  vband replica biases the pump, gm and idac, so the loop gain follows the band.
```

The controller decodes the band and the DAC code into registered thermometer lines (leg[14:0], seg[14:0] and bin[2:0]), so every line of a code change switches on one reference edge and the analog blocks hold no decoder. The ring's legs and the DAC's cells keep their gates and sources static and steer their drains between vring and a shared dump node, which the DAC holds on vring, so a band or code step moves almost no charge into the ring. The legs mirror vbp through a 50 kΩ and 80 pF filter inside the ring, whose resistor the controller bypasses (filter_bypass) from reset through the bias wait. The ring runs at about 1 mA at 4.8 GHz, so that its gain in current (Kico, 2.3 to 3.4 GHz/mA) keeps the noise of its current feed to under a picosecond of jitter, and the pump and DAC carry twice the vband units to hold the loop's gain.

Every device carries source and drain junction areas and perimeters by one rule a fin: 27 nm by 54 nm of area and 54 nm of perimeter on each side (asej = adej = 1458a, that is 1458 nm², and psej = pdej = 54n a fin). A fin's unshared diffusion is one fin pitch (27 nm) wide and reaches one gate pitch (54 nm) to its diffusion break. A device of n fins has an unshared diffusion n fin pitches wide with two end edges of one gate pitch, so its sidewall away from the gate is 2 × 54 nm + n × 27 nm, which the rule of two fin pitches a fin gives exactly at four fins, the usual count here. The kit's cards leave the junction section empty, so BSIM-CMG's default capacitances apply (0.5 fF/µm² and 0.5 fF/µm). `tests/test_junction.py` checks every device in `ip/` and in the benches against the rule.

## Results

The figures below come from the CI run of 2026-12-22 at commit 66a9d0f (`bash .ci/run` on a clean clone with an empty HOME), with schematic netlists and the estimated wire load of 0.15 fF a net, and twice it where the row says so. Every corner means tt, ss (0.665 V, 105 °C, R x1.2, C x1.15) and ff (0.735 V, 0 °C, R x0.8, C x0.85). Every figure is from transistors except the model rows and the settling run, whose ring and dividers are behavioural and fitted to the ring at that corner.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 | at most 3.0 GHz | 2.748 GHz (ff, 105 °C) | `ring`, every corner at 0 and 105 °C, wire load x1 and x2, nominal and 8 seeds |
| Highest frequency, band 15 at code 127 | at least 4.8 GHz | 5.293 GHz (ss, 105 °C, wire load x2) | `ring`, as above |
| Overlap of adjacent bands | at least 10 % | 50.4 % (ss, 0 °C, wire load x2) | `ring`, as above |
| Band step inside the DAC span less 6.25 % (own row) | margin at least 0 | 3.14 % (ss, 105 °C) | `ring`, as above |
| Feed jitter, 100 kHz to 150 MHz through a 10 MHz high-pass (own row) | at most 1.2 ps | 0.885 ps (ff, 0 °C, wire load x2); 0.761 at tt, 0.692 at ss | `ring`, as above, nominal |
| Charge of a band step into vring (own row) | at most 2.5 fC | 1.89 fC (tt, 105 °C, wire load x2); 1.67 at ss, 1.76 at ff | `ring`, as above, nominal |
| Net-zero-charge offset less its design value | within ±25 ps | -21.5 to -6.1 ps | `pfd_cp`, every corner, 8 seeds, untrimmed, with vband from the bench's own fixture, which runs the pump above the current that goovan_analog gives it |
| Lock point after the sampler trim (own row) | within ±25 ps | -0.2 to +15.1 ps | `pfd_cp`, as above |
| Trim code with the PFD running against quiet (own row) | at most 1 step | 1 step | `pfd_cp`, as above |
| DAC step less 1 LSB (own row) | within ±0.5 LSB | -0.13 to +0.21 LSB, no negative step | `idac`, every corner, 8 seeds |
| DAC code step with every line switching (own row) | within ±0.5 fC | 0.134 fC (ff) | `idac`, every corner, without mismatch |
| gm output at balance (own row) | within ±10 LSB | -1.6 to +1.4 LSB | `idac`, every corner, 8 seeds |
| Least bandwidth over N | at least 8 MHz | 13.8 MHz (ss); 14.5 at tt, 15.5 at ff | `model`, every corner, N = 10 to 16, model fitted to the corner's block runs |
| Greatest bandwidth over N | at most 24 MHz | 17.1 MHz (ff); 17.1 at tt, 16.1 at ss | `model`, as above |
| Greatest peaking over N | at most 2 dB | 1.83 dB (ss); 1.65 at tt, 1.61 at ff | `model`, as above |
| Reference spur at 4.8 GHz | at most -30 dBc | -38.9 dBc (ff); -44.5 at tt, -47.4 at ss | `loop`, every corner, ten cycles on transistors started in lock |
| Reference spur, stretch | at most -35 dBc | -38.9 dBc (ff) | `loop`, as above |
| Power at 4.8 GHz, typical | at most 20 mW | 3.61 mW | `loop`, tt |
| Count error, started in lock | 0 | 0 at every corner | `loop`, as above |
| Share of a 20 ps step removed in five cycles | at least 20 % | 44.5 % (ss); 48.8 % at tt, 63.7 % at ff | `loop`, as above |
| Phase error at the start of the settling run | at least 500 ps | 990.8 ps (ss) | `settle`, every corner, 170 cycles |
| Phase wander over the last 30 cycles | at most 20 ps | 8.79 ps (tt); 6.48 ps at ss, 4.27 ps at ff | `settle`, as above |
| Phase wander, own row | at most 5.6 ps | 8.79 ps (missed at tt and ss) | `settle`, as above |
| UP pulse width at lock | 142 to 192 ps | 163.0 to 183.6 ps | `settle`, as above |
| Model against the transistor loop | at most 20 % | no figure: the loop bench does not print it yet (unmet) | `loop` |
| Ring start after a 10 ns supply ramp (own row) | at most 107 ns | 87.5 ns (ss) | `startup`, every corner, bands 0 and 15, 8 seeds |
| Ring start on release from the equal-output state (own row) | at most 107 ns | 0.87 ns (ss) | `startup`, as above |
| Lock time from reset release, worst over N | at most 3 µs | 1.95 µs at every corner | `model`, cold starts of goovan_ctrl on the model with the corner's band map |
| Phase excursion of a band hop (own row) | at most 127 ps | 71.3 ps (tt); 30.9 at ss, 46.6 at ff | `model`, ramps from 0 to 105 °C and back at N = 16 and at the N with the most hops, and a reference round trip at N = 16 |
| Failed cases of the logic bench | 0 | 0 of 24 | `logic`, goovan_ctrl around the model |
| Cases of the logic bench | at least 8 | 24 | `logic` |
| Unknown outputs after reset | 0 | 0 | `logic`, Icarus |

That CI run took 35 minutes on 8 cores (the benches 23 minutes, the faults' reruns 11) and ended SIGNOFF OPEN. The run before it failed the planted fault of the doubled sink: with the pump at 150 µA the sampler's threshold sits near 2 mV, and the fault moved it past the threshold search's 3 mV, so the pfd_cp bench stopped instead of failing its row. The search now spans -4 to +6 mV, and the fault reads an offset error of 134 to 144 ps at tt. The start-up bench (548 to 648 s of CPU a corner) and the settling run (510 to 572 s) take the longest and exceed the plan's CPU budgets, as signoff/pending lists under bench-time.

Random jitter and phase noise are not reported yet. They will be estimates from `.noise` and impulse sensitivity functions, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Status

Built: all twelve analog blocks on transistors, with the range repaired (a bias flat over temperature, 15 unary band legs, a segmented DAC), a follower transconductor, a 5-bit sampler trim, the controller goovan_ctrl (sequencer, band search with reach check, both trims, integral path, lock and band tracking, APB registers) co-simulated in the transistor loop and settling decks, the edge-by-edge loop model driving goovan_ctrl through cocotb and Verilator from reset release, the logic bench with its Icarus reset test, eight benches and three planted faults. The ring runs at about 1 mA at 4.8 GHz so that the noise of its current feed stays under a picosecond, and the hop tables are written from the ring bench's sweeps. Not built yet: the noise estimate (jitter), the OpenROAD flow of the controller, the duty bench, the wire-load report, the crossings of the blocks other than the ring, and the datasheet. `signoff/pending` lists each with its reason, and the rows that are built but unmet with their figures.

## Controller

goovan_ctrl (`rtl/`) runs on ref_clk and calibrates the PLL from reset release. The sequencer waits 32 reference cycles for the bias, searches the band with vp preset to vmid and the pump off while it trims the sampler, checks that the DAC reaches the target from the kept band, then releases the loop and trims the output duty cycle while the integral path acquires. In lock it follows temperature by stepping the band.

| State | Code | What happens | Leaves to |
|---|---|---|---|
| IDLE | 0 | CTRL.enable low. Outputs follow the BAND, DAC, TRIM and SAMP_TRIM registers, preset and filter_bypass high | BIAS, or ACQUIRE in manual mode |
| BIAS | 1 | 32 reference cycles for the bias and the ring, with filter_bypass high | SEARCH |
| SEARCH | 2 | DAC at 64. Binary search over the four band bits from band 8, then both neighbours of the result. Each count waits 8 cycles and counts divider edges over 32 cycles, and the band whose count is nearest to 32 is kept. The sampler-trim SAR runs meanwhile, 12 cycles a bit | REACH |
| REACH | 3 | The kept band is counted at DAC 0 and at DAC 127 and passes with 31 or less and 33 or more. A failed check moves one band towards the failed count and checks again. At band 0 or 15 the failed end is counted again over 128 cycles | ACQUIRE, or NO_BAND |
| ACQUIRE | 4 | preset low, the integral path starts from code 64 at GAIN_ACQ and halves its gain at each sign change of the sampler. A window count off by more than 1 returns the gain to GAIN_ACQ. The duty SAR sets one trim bit every 48 cycles | LOCKED after two windows of 32 ± 1 with 20 to 44 high decisions over their 64 cycles |
| LOCKED | 5 | lock is high once the duty SAR is done. When the accumulator's integer code stays under 16 or over 112 for 64 cycles, the band steps down or up and the accumulator is shifted in the same cycle by the band's HOP_DN or HOP_UP, with the gain back at GAIN_ACQ | SEARCH (auto-relock) or ACQUIRE on a window off by more than 2, or at band 0 or 15 with the code at a rail |
| NO_BAND | 6 | preset held and STATUS.no_band set | IDLE when enable is cleared |

In manual mode the sequencer skips the bias wait, the band search and both trims, and releases the loop from the register codes at GAIN_ACQ, or at GAIN_TRK when CTRL.track is also set. filter_bypass drops on the edge that releases the loop. The transistor loop and settling decks start this way: they write BAND, DAC, TRIM and SAMP_TRIM and then CTRL over APB before the loop is released.

The lock time is set by the sequence, not by the loop. In the model bench's cold starts (CI run of 2026-12-21 at commit 8951684) every N at every corner locks 1.95 µs after reset release:

| Phase | Time (µs) | What sets it |
|---|---|---|
| register write and bias wait | 0.12 | the CTRL write, then 32 reference cycles |
| band search | 0.76 | 6 counts of 4 settling and 32 counting cycles |
| reach check | 0.26 | 2 counts, or 4 with a band move (0.27 µs more), or 128 cycles more at an end band |
| acquisition and duty trim | 0.80 | the duty SAR, 5 bits of 48 cycles, which the lock output waits for; the loop itself locks 0.2 to 0.45 µs after the release |

The band and the DAC code leave the controller as thermometer lines, decoded and registered on ref_clk. Each line changes on the same edge as the binary code that BAND or DAC reads back, so the integral path has no added cycle. A code written to DAC reaches the lines one edge after the write, through the integral path's preset.

| Output | Width | Meaning | Reset |
|---|---|---|---|
| leg | 15 | leg k is high in every band above k | legs 0 to 7 high (band 8) |
| seg | 15 | segment k is high while the DAC code's upper four bits exceed k | segments 0 to 7 high (code 64) |
| bin | 3 | the DAC code's three lower bits | 0 |
| filter_bypass | 1 | closes the switch across the resistor of the ring's bias filter, high in IDLE and BIAS | 1 |

The co-simulation wrapper `goovan_ctrl_cosim` carries the outputs in two vectors, because ngspice's Verilator shim reads the bits of a port above 31 wrongly: `lines` holds leg in bits 14:0 and seg in 29:15, and `codes` holds bin in 2:0, nsel in 4:3, trim in 9:5, samp_trim in 14:10, then preset, filter_bypass and lock in bits 15 to 17.

The registers sit on an APB port without wait states, 4 address bits and 8 data bits.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | CTRL | 0 enable, 2:1 nsel, 3 auto_relock, 4 manual, 5 track | 0x0E | N = 10, 12, 14, 16 for nsel 0 to 3 |
| 0x1 | GAIN_ACQ | 7:0 | 64 | acquisition gain in 1/128 DAC LSB |
| 0x2 | GAIN_TRK | 7:0 | 1 | tracking gain in 1/128 DAC LSB |
| 0x3 | HOP_SEL | 3:0 | 0 | band whose HOP_UP and HOP_DN entries are accessed |
| 0x4 | HOP_UP | 6:0 | table | codes subtracted from the accumulator when the band steps up from band HOP_SEL |
| 0x5 | HOP_DN | 6:0 | table | codes added when the band steps down from band HOP_SEL |
| 0x6 | BAND | 3:0 band, 7 force | 0x08 | reads the band in use, which the leg lines show |
| 0x7 | DAC | 6:0 code, 7 force | 0x40 | reads the DAC code in use, which the seg and bin lines show |
| 0x8 | TRIM | 4:0 duty trim, 7 force | 0x10 | reads the outbuf trim in use |
| 0x9 | SAMP_TRIM | 4:0 sampler trim, 7 force | 0x10 | reads the sampler trim in use |
| 0xA | STATUS | 2:0 state, 4 lock, 5 no_band, 6 loss of lock | 0x00 | bit 6 is sticky and cleared by writing 1 |
| 0xB | COUNT | 7:0 | 0 | the last window count of divider edges |

The hop tables reset to the band steps measured by the ring bench over every corner, both temperature ends and both wire loads, less one code for a step down and plus one for a step up, so that a hop lands the ring slow of the target. The step shrinks from 55 to 68 codes at the low bands to 28 to 34 at the top ones, so one value for every band would land some hops far off. `bench/ring/hop_tables.py` writes the reset values from the ring bench's run folders. The divider edges are counted on div_clk by an 8-bit Gray counter and brought into the ref_clk domain by two flip-flops.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that this repository does not contain. Only its last line SIGNOFF PASS is signed off. While rows of the specification stay unmet or unbuilt, they stand in `signoff/pending` and the run ends SIGNOFF OPEN.

On a fresh machine with the tools below, two commands run everything:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the co-simulation library and runs `signoff run signoff/goovan.toml` (90 minutes on 8 cores in the CI run of 2026-12-21) |
| `make test` | installs the Python packages, builds the library and runs the project's own tests with pytest |

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while working, and `make blocks CORNER=ss` runs the block checks of the dividers, output buffer and duty comparator. `bash .ci/run` is what CI runs: the tests, then every configuration in `signoff/`, then each bench run's time.

The tools are expected on PATH: `signoff`, ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog and Yosys, and the ASAP7 kit under `$PDK_ROOT/asap7`. The Python packages are in `requirements.txt` (cocotb 2.1.0 drives the controller from the loop model).

## Layout

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `goovan_analog.sp`, which wires them |
| `rtl/` | the controller (`goovan_ctrl.sv` with its registers, divider counter, trim SAR and integral path) and the co-simulation wrappers |
| `model/` | the edge-by-edge loop model, its band map and controller driver (`controller.py`), its fitting and its transfer analysis |
| `bench/` | one folder a bench with its plain ngspice decks, the block checks, the behavioural loop and the shared bench code |
| `tests/` | pytest for the model, the logic and the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

## Benches

Each bench is a plain ngspice deck under `bench/NAME/` with its parameters at the top, which runs by hand with a corner header. Its `run.py` fills in the corner and the mismatch seeds and measures.

| Bench | What runs | Figures |
|---|---|---|
| `ring` | bias, ring, idac and gm with the ring's loads, every band at DAC 0 and 127, the feed's noise with vring held (`.noise`), a band step up and down near 4.8 GHz with vring held, then the range end points for each of 8 mismatch seeds; at 0 and 105 °C and wire load x1 and x2 | f_low_ghz, f_high_ghz (also per seed), overlap_pct, kv_ghz_per_v, kdac_mhz_per_lsb, ring_power_mw, f_mid_ghz, span_ratio, band_step_pct, dac_span_pct, reach_margin_pct, kico_ghz_per_ma, unit_ua, vring_top_v, ck_rise_ps, ck_fall_ps, feed_jitter_ps, hop_charge_fc |
| `idac` | bias, ring replica, idac and gm at DC, every code step built from the cells, for each of 8 seeds; code steps with every line switching on one edge into a held vring, without mismatch | dnl_worst_lsb, negative_steps, gm_balance_lsb, dump_offset_mv, glitch_fc |
| `pfd_cp` | bias, pfd, cp, pfilt and sampler, the pump's net-zero-charge offset, the sampler's trim SAR and the trimmed lock point, for each of 8 seeds | offset_error_ps, reset_delay_ps, sink_ratio_pct, lock_error_ps, trim_shift_steps |
| `startup` | bias and ring from a 10 ns supply ramp and from the equal-output state, bands 0 and 15, 8 seeds | ramp_start_ns, latch_start_ns |
| `settle` | ring and dividers behavioural and fitted at the corner, transistor pfd, cp, pfilt, gm, sampler and idac, goovan_ctrl co-simulated in manual mode, 1 ns start error | start_error_ps, wander_ps, up_width_ps |
| `loop` | every analog block on transistors at N = 16, goovan_ctrl co-simulated in manual mode, started in lock, then a 20 ps reference step | count_error, correction_pct, spur_dbc, power_mw |
| `model` | every block measured at the corner with a band map of every band at DAC 0, 64 and 127 (and at 0 and 105 °C), the edge-by-edge model fitted and run at N = 10 to 16 with goovan_ctrl through cocotb and Verilator: the jitter transfer, a cold start from reset release at each N, ramps from 0 to 105 °C and back with their band hops, and a reference round trip at N = 16 that hops down and up at every corner; each band step moves the ring's phase by Kico times 2.5 fC | bw_min_mhz, bw_max_mhz, peaking_db, lock_us, hop_excursion_ps |
| `logic` | goovan_ctrl through cocotb and Verilator around the model with the fixed tt-like figures of `tests/cases/`: 24 self-checking cases (lock at each N, reach check and NO_BAND, end bands, trims, hops, loss of lock, every register), and the Icarus reset test; no analog corner | failures, cases, unknown_outputs |

The closed-loop benches and the model find the band and DAC code of each target at their corner by simulating the ring first, because benches share no results. The loop bench starts as from a supply step with the ring and the slow nodes preset (design note "Whole loop found no operating point"). `make behav-loop` runs the first closed loop, on behavioural blocks at tt.

Three planted faults are patches in `tests/faults/`, each applied by signoff to a copy: the pump's sink at twice its ratio (caught by phase_offset), Rp entered at a quarter of its value (caught by bandwidth_low), and a reach check that passes a count of 32 at DAC 127 (caught by logic_failures).

## Plots

`doc/plots/make_plots.py` draws these from the run folders of a sign-off or bench run (its argument is the `spec` folder). Both come from the CI run named above: the tuning curves from the nominal sweeps of the ring bench at each corner and temperature end, and the settling plot from the 130-cycle settling run at tt with goovan_ctrl co-simulated (start error 999.5 ps, wander 7.90 ps, UP width 164.2 ps).

![Ring tuning](doc/plots/ring_tuning.png)

![Settling at tt](doc/plots/settle_tt.png)
