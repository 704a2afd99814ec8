# Controller outputs at 0 before the first clock edge

**What failed.** In the first settling run with goovan_ctrl co-simulated in place of the integral path, vp sat 40 mV below its held value at t0 (309 mV against 349 mV) and was still 20 mV low two cycles later, where the held loop should have it at vmid. The first sampler decisions were therefore low while the divider was 1 ns late. Run: `signoff sim signoff/goovan.toml settle --corner tt`, first try with the controller (start error 1070 ps, wander 7.75 ps).

**Where.** A deck with the controller alone and ideal drivers showed every output of d_cosim at 0 until 10 ps after the first rising edge of ref_clk, although rst_n had fallen and risen before it. The preset, the band and the DAC code were 0 for that time, and in the settling deck the operating point at time 0 was found with the preset low.

**Cause.** Verilator is two-state and starts every flop at 0. The controller resets its flops from reset_n, the output of its own reset synchronizer, which starts at 0 as well and so never falls. The asynchronous reset therefore acts only as a synchronous one, on the first rising edge of ref_clk. The integral path's deck had the same behaviour (note on the integral path co-simulation), but there the preset came from a PWL that was high from time 0.

**Fix.** Both decks start the burst of reference pulses 15 ps in, just after a short rst_n pulse, so the outputs are valid from about 40 ps. The settling deck also sets `.ic v(preset)={vdd}`, so its operating point is found with the loop held, as it was with the PWL. The loop deck starts with uic and its slow nodes preset, so only the first 40 ps differ there.

**Run that showed the fix.** The deck tests `test_controller_takes_the_codes_and_releases_on_the_fourth_edge` and `test_controller_takes_the_codes_before_the_locked_edges` check that the preset is high from 60 ps on. In the next settling run at tt, vp at t0 was within a millivolt of its value in the run with the PWL preset (349 mV).
