# Controller outputs above bit 31 read wrongly in the decks

**What failed.** Once goovan_ctrl drove the registered leg, seg and bin lines, its co-simulation wrapper carried all outputs in one 48-bit vector. The deck tests of the loop and settling decks read band 9 and code 86 correctly but trim 31 for 21 and samp_trim 1 for 13, with no error from ngspice. Runs: `python3 -m pytest tests/test_loop_analysis.py tests/test_settle_bench.py -k controller`.

**Cause.** ngspice's Verilator shim, which vlnggen compiles into the library, sets and reads each port bit with `1 << i` on an int. For a port wider than 32 bits, Verilator declares a 64-bit member, and the shift wraps for bits 32 and above, so those outputs repeat lower bits.

**Fix.** The wrapper has two output vectors, `lines` (seg and leg, 30 bits) and `codes` (bin, nsel, trim, samp_trim, preset, filter_bypass and lock, 18 bits). vlnggen lists them in declaration order, and the decks give d_cosim the lines first, each vector most significant bit first.

**Run that showed the fix.** The same deck tests pass: every line, trim and code reads as written over APB, and filter_bypass falls on the release edge.
