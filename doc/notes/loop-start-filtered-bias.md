# Whole loop started with uic and the ring's filtered bias

**What failed.** With vbp filtered inside the ring (100 kΩ and 40 pF) the transistor loop's held probe at tt ran at 5.19 GHz at band 10, code 45, where the tuning deck gave 4.80 GHz, so the bench asked for a DAC code of -23 and stopped. Run: `signoff sim signoff/goovan.toml loop --corner tt`, with the ring of 20:09.

**Cause.** The loop deck started with uic as from a supply step, with the ring and the slow nodes preset. Every other node, among them the bias's internal device nodes, started at 0 V, so vbp fell to 0.05 V in the first step and the bias took over 6 ns to come back. The controller holds the filter's bypass closed until the loop is released, so the bias pulled the 40 pF of the filtered node 20 mV low through the switch. Even with the filtered node and every bias node preset from an operating point of the bias, vbp was still yanked at the first step and the filtered node sat 10 mV low at the end of the probe. A leg's current moves by about 2.5 % a millivolt of gate voltage in weak inversion, so the ring ran 8 % fast, and after the release the filter would hold the error for microseconds.

**Fix.** The deck now finds its operating point with the ring and slow nodes held by `.ic` (no uic). Gmin stepping fails on this circuit, so it is skipped, and source stepping converges in a few seconds. The bias, the filtered node and every device node then start at their operating point.

**Run that showed the fix.** The same probe deck without uic ran at 4.756 GHz at code 45, within 1 % of the tuning deck, with vbp and the filtered node at 0.3895 V throughout, and took 11 s of CPU.
