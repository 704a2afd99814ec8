#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import deck, measure, mismatch, spice  # noqa: E402

PERIOD = 1e-9
STEPS = 48  # clock cycles in each direction of the ramp
SPAN = 12e-3  # ramp from vdd/2 - SPAN to vdd/2 + SPAN and back

BLOCKS = """Xsampler clk vp vmid trim0 trim1 trim2 trim3 trim4 q vdd 0 sampler
Xpfilt vpf vmid preset vdd 0 pfilt
"""


def testbench(corner, cells, codes):
    runs = []
    for index, code in enumerate(codes):
        for bit in range(5):
            runs.append(f"alter vtrim{bit} = {corner.vdd if (code >> bit) & 1 else 0}")
        runs.append(f"tran 1p {2 * STEPS * PERIOD:.4e} 0 1p")
        runs.append(f"wrdata code{index}.txt v(q) v(clk) v(vp) v(vmid)")
    control = "\n".join(runs)
    return f"""sampler threshold sweep
.include {corner.header}
{cells}
{deck.DRIVERS}
.options method=gear
Vdd vdd 0 {{vdd}}

* CLOCK
Vclk clksrc 0 PULSE(0 {{vdd}} 0.2n 15p 15p {PERIOD / 2 - 15e-12:.4e} {PERIOD:.4e})
Rclk clksrc clkin 100
Xclkbuf clkin clk vdd 0 bench_buf

* CONTROLS
Vpreset preset 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* INPUT
* vp is ramped up and back down through vmid, one step per clock, behind the
* pump node capacitance, so kickback lands on 0.8 pF as in the loop.
Vin vin 0 PWL(0 {{vdd/2-{SPAN}}} {STEPS * PERIOD:.4e} {{vdd/2+{SPAN}}} {2 * STEPS * PERIOD:.4e} {{vdd/2-{SPAN}}})
Rin vin vp 100
Cp vp 0 0.8p
Cpf vpf 0 1f
Cq q 0 0.5f

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def thresholds(data, vdd):
    """Input at which q changes on the way up and on the way down."""
    time = data["time"]
    if time[-1] < 2 * STEPS * PERIOD * (1 - 1e-6):
        raise spice.SimError(f"transient stopped at {time[-1]:.4g} s")
    decisions, inputs = [], []
    for edge in measure.crossings(time, data["v(clk)"], vdd / 2, "fall"):
        if edge + 0.4 * PERIOD > time[-1]:
            break
        decisions.append(np.interp(edge + 0.4 * PERIOD, time, data["v(q)"]) > vdd / 2)
        inputs.append(np.interp(edge, time, data["v(vp)"]) - np.interp(edge, time, data["v(vmid)"]))
    decisions, inputs = np.array(decisions), np.array(inputs)
    half = decisions.size // 2
    rising = _switch(decisions[:half], inputs[:half], False)
    falling = _switch(decisions[half:], inputs[half:], True)
    return rising, falling


def _switch(decisions, inputs, start_high):
    first = decisions[0]
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if first != start_high or changes.size != 1:
        raise spice.SimError("threshold lies outside the ramp or q changed more than once")
    index = changes[0]
    return 0.5 * (inputs[index] + inputs[index + 1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="16", help="comma-separated trim codes")
    parser.add_argument("--nominal", action="store_true", help="one run without mismatch")
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]
    corner = spice.corner()
    seeds = [1] if args.nominal else range(1, corner.samples + 1)
    sigma = 0.0 if args.nominal else corner.sigma
    text = "* sampler blocks\n" + corner.netlist.read_text() + BLOCKS
    for seed in seeds:
        cells = mismatch.apply(text, sigma, seed)
        workdir = corner.workdir / f"sampler_seed{seed}"
        spice.run(testbench(corner, cells, codes), workdir, "sampler_sweep")
        for index, code in enumerate(codes):
            rising, falling = thresholds(spice.read_wrdata(workdir / f"code{index}.txt"), corner.vdd)
            print(f"sampler: seed {seed} code {code} threshold up {rising * 1e3:+.2f} mV, "
                  f"down {falling * 1e3:+.2f} mV", file=sys.stderr)
            spice.figure(f"sampler_offset_mv_code{code}", 500 * (rising + falling), "{:.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "sampler_sweep")
