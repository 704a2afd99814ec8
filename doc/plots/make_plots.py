#!/usr/bin/env python3
"""Plots for the README from the run folders of a signoff run (default build/signoff/goovan/spec)."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parents[1] / "build" / "signoff" / "goovan" / "spec"
POINT = re.compile(r"^sweep (\d+) (\d+) \S+ (\S+)", re.M)


def read(path):
    if not path.exists():
        raise SystemExit(f"no run log at {path}")
    return path.read_text()


def tuning(corners=("ss", "tt", "ff"), temps=(0.0, 105.0)):
    fig, axes = plt.subplots(1, len(corners), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, corners):
        for temp, style in zip(temps, ("--", "-")):
            folder = RUNS / "ring" / f"{corner}_temp_{temp}_wscale_1.0"
            points = POINT.findall(read(folder / "ring_points.txt"))
            ends = {}
            for band, code, freq in points:
                ends.setdefault(int(band), {})[int(code)] = float(freq)
            if len(ends) != 16 or any(set(pair) != {0, 127} for pair in ends.values()):
                raise SystemExit(f"ring {corner} {temp:g} C: sweep points are not every band at codes 0 and 127")
            for band, pair in sorted(ends.items()):
                axis.plot([0, 127], [pair[0], pair[127]], style, color=plt.cm.viridis(band / 15), lw=1)
        axis.axhspan(3.0, 4.8, color="0.9", zorder=0)
        axis.set_title(f"{corner}, 0 C dashed, 105 C solid", fontsize=9)
        axis.set_xlabel("DAC code")
    axes[0].set_ylabel("frequency (GHz)")
    fig.suptitle("Ring tuning, 16 bands, wire load x1 (ring bench, transistors)", fontsize=10)
    fig.tight_layout()
    fig.savefig(HERE / "ring_tuning.png", dpi=80)


def settling(corner="tt"):
    log = read(RUNS / "settle" / corner / "command.log")
    offsets = [float(x) for x in re.search(r"^# offsets \(ps\): (.*)$", log, re.M).group(1).split()]
    codes = [int(x) for x in re.search(r"^# codes at the reference edges: (.*)$", log, re.M).group(1).split()]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(offsets, ".-", ms=3)
    top.axhline(167 - 40, color="0.6", lw=0.8)
    top.set_ylabel("div - ref (ps)")
    bottom.step(range(len(codes)), codes, where="post")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("reference cycle after release")
    fig.suptitle(f"Settling run at {corner} (fitted ring, transistor detector and paths)", fontsize=10)
    fig.tight_layout()
    fig.savefig(HERE / "settle_tt.png", dpi=80)


tuning()
settling()
