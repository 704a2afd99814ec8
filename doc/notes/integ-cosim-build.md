# Integral path co-simulation: build and load failures

The integral path logic (goovan_integ) runs in the loop decks through the d_cosim XSPICE model, built as a Verilator shared library by ngspice's vlnggen script. Three failures came up while we set this up. None of them is in the logic itself, but each one can make a loop run look valid when it is not.

## vlnggen names the library after a .v source

vlnggen takes the library's name from the first argument that ends in `.v`. Our sources are `.sv`, so the script found no name and wrote a library called `.so` (a hidden file) in an object folder called `_obj_dir`. The build helper in bench/cosim now runs vlnggen in a fresh folder of its own and renames `.so` to build/rtl/goovan_integ_cosim.so.

## vlnggen exits 0 when Verilator fails

With an unknown top module, Verilator printed `%Error` and vlnggen still ended with exit code 0. A stale library would then have been used without notice. The helper deletes the old library before the build, and fails when the log holds `%Error` or no library was written. The test `test_cosim_library_build_fails_on_bad_top` runs the helper with a top module that does not exist and expects a non-zero exit and no library.

## d_cosim runs on when its library is missing

When the library cannot be opened, d_cosim prints `Cannot open shared library` and `d_cosim failed to load simulation binary`, and the transient still runs to its end with every output at 0. The exit code is 0. A loop deck would then see DAC code 0 throughout. Every run of a deck with d_cosim must therefore scan the ngspice log for these messages and fail on them. The demo test does this, and `test_cosim_demo_fails_without_library` runs the demo deck without the library and expects the failure.

## Reset in the Verilator model

Verilator is two-state and starts every register at 0. When rst_n is already low at time 0 there is no falling edge, so the asynchronous reset does not act until the first rising edge of ref_clk, which applies it synchronously. Until that edge every dac bit is 0 (d_cosim also starts its outputs at 0). The loop decks must run ref_clk while rst_n is low, and the reset synchronizer needs two rising edges after release in any case. The demo deck holds rst_n low for the first two edges, and its first code after the first edge is 64.
