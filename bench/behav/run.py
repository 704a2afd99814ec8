#!/usr/bin/env python3
"""Closed loop on behavioural blocks at the typical corner, with the integral logic co-simulated."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import behav, deck, loop, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
N_DIV = 16
CYCLES = 90
START_ERROR = 1.0e-9
PRESET = 64

# Ring port: 0.45 to 0.55 V draws 0 to 400 uA and tunes 4.5 to 5.5 GHz,
# so code 64 with gm at balance sits near 4.8 GHz.
RING = [(0.45, 0.0, 4.5e9), (0.50, 200e-6, 5.0e9), (0.55, 400e-6, 5.5e9)]

work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/behav").resolve()
work.mkdir(parents=True, exist_ok=True)
header, params = spice.corner_header("tt")
(work / "header.sp").write_text(header)

ref_edges = [1.0e-9 + k * deck.TREF for k in range(CYCLES)]
release = ref_edges[2] + 0.5 * deck.TREF
period_div = N_DIV / 4.82e9
phase = (180.0 - 360.0 * ((ref_edges[3] + START_ERROR) % period_div) / period_div) % 360.0
tstop = ref_edges[-1] + 0.6 * deck.TREF
text = ["behavioural loop, tt", f".include {work / 'header.sp'}", f".include {HERE / 'blocks.sp'}",
        behav.ring_divider(RING, N_DIV, init_phase_deg=phase),
        "Vvdd vdd 0 {vdd}", "Vvband vband 0 0.3",
        loop.controls(release, PRESET, ref_edges),
        loop.bus("vs", "strim", 16, 5),
        loop.DETECTOR_AND_PATHS,
        "Xring vring div_clk vdd 0 ringdiv",
        ".ic v(vp)={vdd/2} v(vring)=0.49",
        ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {tstop:.6e} 0 2p",
        "wrdata behav.dat v(ref_clk) v(div_clk) v(up) v(vp) v(samp)",
        ".endc", ".end"]
spice.run("\n".join(text) + "\n", work, "behav", tstop=tstop, wrdata="behav.dat")
data = spice.read_wrdata(work / "behav.dat")
ref, div, offsets, widths = loop.analyse(data, params["vdd"], release)
print("# offsets (ps): " + " ".join(f"{o * 1e12:.0f}" for o in offsets))
print(f"start_error_ps = {offsets[0] * 1e12:.1f}")
print(f"wander_ps = {np.ptp(offsets[-30:]) * 1e12:.2f}")
print(f"up_width_ps = {np.mean(widths[-30:]) * 1e12:.1f}")
