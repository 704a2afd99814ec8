#!/usr/bin/env python3
"""Settling run: behavioural ring and dividers fitted at this corner, transistor detector, pump, filter, gm, sampler and DAC."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import behav, deck, loop, measure, ringfit, spice  # noqa: E402

N_DIV = 16
TARGET = 4.8e9
START_ERROR = 1.0e-9
CYCLES = 130
LAST = 30

corner = spice.corner()
work = corner.workdir
cells = corner.netlist.read_text()

# FIT THE RING AT THIS CORNER
band, code, _ = ringfit.find_setting(corner, cells, TARGET, work)
fit_codes = sorted({max(0, code - 24), max(0, code - 8), min(127, code + 8), min(127, code + 24)})
points = ringfit.tune(corner, cells, [(band, c, 0.0) for c in fit_codes], work, name="fit")
for p in points:
    print(f"# fit band {band} code {p['code']}: {p['f'] / 1e9:.4f} GHz, vring {p['vring']:.4f} V, "
          f"port {p['iport'] * 1e6:.1f} uA")
vband = float(np.mean([p["vband"] for p in points]))

# The end points of the band bend away from the code curve, so the preset code
# is taken again from the fitted points around it.
code = int(round(np.interp(TARGET, [p["f"] for p in points], [p["code"] for p in points])))
# START WITH THE DIVIDER LATE BY THE START ERROR
# The reference runs while the loop is held, so the PFD is in step when the
# preset is released just before the fourth reference edge.
ref_edges = [1.0e-9 + k * deck.TREF for k in range(CYCLES)]
release = ref_edges[2] + 0.5 * deck.TREF
f_preset = np.interp(code, [p["code"] for p in points], [p["f"] for p in points])
period_div = N_DIV / f_preset
first_div = ref_edges[3] + START_ERROR
# d_osc rises at phase 180 degrees; count back whole divider periods to t = 0
phase = (180.0 - 360.0 * (first_div % period_div) / period_div) % 360.0
model = behav.ring_divider([(p["vring"], p["iport"], p["f"]) for p in points], N_DIV,
                           init_phase_deg=phase, name="ringdiv")

tstop = ref_edges[-1] + 0.6 * deck.TREF
text = [f"settling run, {corner.name}", f".include {corner.header}", cells, model,
        "Vvdd vdd 0 {vdd}",
        f"Vvband vband 0 {vband:.6f}",
        loop.controls(release, code, ref_edges),
        loop.bus("vs", "strim", 8, 4),
        loop.DETECTOR_AND_PATHS,
        "Xring vring div_raw vdd 0 ringdiv",
        "Xdiv_buf div_raw div_clk vddb 0 bench_buf",
        f".ic v(vring)={np.interp(code, [p['code'] for p in points], [p['vring'] for p in points]):.5f}",
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {tstop:.6e} 0 2p",
        "wrdata settle.dat v(ref_clk) v(div_clk) v(up) v(vp) v(vring) v(samp) "
        + " ".join(f"v(dac{i})" for i in range(7)),
        ".endc", ".end"]
spice.run("\n".join(text) + "\n", work, "settle", tstop=tstop, wrdata="settle.dat")
data = spice.read_wrdata(work / "settle.dat")

# FIGURES
ref, div, offsets, widths = loop.analyse(data, corner.vdd, release)
print(f"# band {band}, preset code {code}, vband {vband:.4f} V")
print("# offsets (ps): " + " ".join(f"{o * 1e12:.0f}" for o in offsets))
codes = sum((data[f"v(dac{i})"] > corner.vdd / 2).astype(int) << i for i in range(7))
print("# codes at the reference edges: " + " ".join(str(codes[np.searchsorted(data['time'], e)]) for e in ref))
if offsets.size != ref.size or widths.size < LAST:
    raise spice.SimError(f"{ref.size} reference edges, {offsets.size} paired, {widths.size} UP pulses")
spice.figure("start_error_ps", offsets[0] * 1e12)
spice.figure("wander_ps", np.ptp(offsets[-LAST:]) * 1e12)
spice.figure("up_width_ps", float(np.mean(widths[-LAST:])) * 1e12)
