#!/usr/bin/env python3
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import behav, deck, loop, ringfit, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "settle.sp"
TARGET = 4.8e9
BANDS = 16
LAST = 30
UPPER_CODES = (64, 96, 127)
LOWER_CODES = (0, 32, 64)
FITS = 3
SEARCH = dict(tstop=1.5e-9, settle=0.5e-9, max_step=2e-12)
MAX_STEPS = (12e-12, 8e-12)
LIBRARY = "goovan_ctrl_cosim.so"
CONTROLLER = deck.ROOT / "build" / "rtl" / LIBRARY
INPUTS = ("corner.spice", "ringdiv.spice", LIBRARY, "settle.dat", "settle.log")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.I | re.M)


# DECK PARAMETERS

def spice_number(text):
    """Value of a SPICE number such as 3.333333n or 4.8g."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def deck_params(text):
    """Plain numeric .param values of a deck; expressions are left out."""
    values = {}
    for name, value in PARAM.findall(text):
        if name.lower() in values:
            raise ValueError(f"parameter {name} is set twice")
        if not value.startswith("{"):
            values[name.lower()] = spice_number(value)
    return values


def fill(text, values):
    """The deck with each named .param set to its value; every name must be there exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)", re.I | re.M)
        text, count = pattern.subn(lambda match: match.group(1) + f"{value:.7g}", text)
        if count != 1:
            raise ValueError(f"parameter {name} is set {count} times in the deck")
    return text


def timing(params):
    """Release, stop time and the reference edges after release, as the deck sets them.

    The controller drops the preset on the edge at t0+3*tref, the first one
    measured, so the release is read as half a period before it.
    """
    for key in ("tref", "t0", "cycles"):
        if key not in params:
            raise ValueError(f"the deck has no plain parameter {key}")
    tref, t0, cycles = params["tref"], params["t0"], int(params["cycles"])
    if cycles < LAST + 4:
        raise ValueError(f"{cycles} cycles leave too few for the last {LAST}")
    release = t0 + 2.5 * tref
    tstop = t0 + (cycles - 0.4) * tref
    return release, tstop, cycles - 3


# FITTED RING

def next_fit(band, codes, low, high, target, bands=BANDS):
    """Band and codes to fit next when the fitted low to high misses the target.

    The short search runs read a little fast, so the fit may miss by a few
    codes. The other half of the band is tried first, then the neighbour band.
    """
    if low <= target <= high:
        return None
    if target > high:
        step = (band, UPPER_CODES) if codes == LOWER_CODES else (band + 1, LOWER_CODES)
    else:
        step = (band, LOWER_CODES) if codes == UPPER_CODES else (band - 1, UPPER_CODES)
    if not 0 <= step[0] < bands:
        raise spice.SimError(f"no band reaches {target / 1e9:.3f} GHz")
    return step


def preset_code(points, target):
    """DAC code of the target frequency, interpolated over the fitted codes."""
    codes = np.array([p["code"] for p in points], dtype=float)
    freqs = np.array([p["f"] for p in points], dtype=float)
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if codes.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError("the fitted frequency must rise with the code")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the fitted "
                         f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return int(round(np.interp(target, freqs, codes)))


# FIGURES

def dac_codes(data, vdd, times):
    """DAC code read from the segment and binary lines at each time; segment lines
    that are not a thermometer fail."""
    index = np.searchsorted(data["time"], times)
    if np.any(index >= data["time"].size):
        raise ValueError("a code is asked for after the end of the run")
    segments = np.array([data[f"v(seg{k})"][index] > vdd / 2 for k in range(15)], dtype=int)
    if np.any(np.diff(segments, axis=0) > 0):
        raise ValueError("the segment lines are not a thermometer")
    binary = sum((data[f"v(bin{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(3))
    return 8 * segments.sum(axis=0) + binary


def figures(offsets, widths, ref_count, expected):
    """start_error, wander and UP width in seconds from the paired edge offsets and UP pulses.

    Every reference edge after release must have its divider edge and, over
    the last cycles, its UP pulse, so a slip or a short run fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if ref_count != expected:
        raise ValueError(f"{ref_count} reference edges after release, expected {expected}")
    if offsets.size != ref_count:
        raise ValueError(f"{offsets.size} of {ref_count} reference edges have a divider edge")
    if widths.size < LAST or offsets.size < LAST + 1:
        raise ValueError(f"{widths.size} UP pulses and {offsets.size} offsets, {LAST} needed")
    return offsets[0], float(np.ptp(offsets[-LAST:])), float(np.mean(widths[-LAST:]))


def main():
    corner = spice.corner()
    work = corner.workdir
    cells = corner.netlist.read_text()
    for name in INPUTS:
        (work / name).unlink(missing_ok=True)

    # FIT THE RING AT THIS CORNER
    # The band is chosen as the controller's search does, nearest the target
    # at code 64, so the DAC keeps room on both sides of the preset code. The
    # search runs shorter and coarser than the fit. A 2 ps step moved the
    # fitted slope by 6 %, so the fit keeps the default.
    tried = {}

    def search(band):
        tried[band] = ringfit.tune(corner, cells, [(band, 64, 0.0)], work, name=f"band{band}", **SEARCH)[0]["f"]
        return tried[band]

    low = ringfit.search_band(search, TARGET)
    if low not in tried:
        search(low)
    if low + 1 < BANDS and low + 1 not in tried:
        search(low + 1)
    band, end_code = ringfit.pick_band(tried, low, TARGET)
    codes = UPPER_CODES if end_code == 127 else LOWER_CODES
    for _ in range(FITS):
        points = ringfit.tune(corner, cells, [(band, code, 0.0) for code in codes], work,
                              name=f"fit{band}_{codes[0]}")
        following = next_fit(band, codes, points[0]["f"], points[-1]["f"], TARGET)
        if following is None:
            break
        band, codes = following
    else:
        raise spice.SimError(f"no fit in {FITS} tries holds {TARGET / 1e9:.3f} GHz")
    for p in points:
        print(f"# fit band {band} code {p['code']}: {p['f'] / 1e9:.4f} GHz, vring {p['vring']:.4f} V, "
              f"port {p['iport'] * 1e6:.1f} uA, vband {p['vband']:.4f} V")

    code = preset_code(points, TARGET)
    fit_code = [p["code"] for p in points]
    values = {"band": band, "preset_code": code,
              "f_preset": float(np.interp(code, fit_code, [p["f"] for p in points])),
              "vring0": float(np.interp(code, fit_code, [p["vring"] for p in points]))}

    # DECK AND ITS INPUTS
    template = DECK.read_text()
    text = fill(template, values)
    release, tstop, expected = timing(deck_params(text))
    (work / "corner.spice").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    (work / "ringdiv.spice").write_text(behav.ring_divider(
        [(p["vring"], p["iport"], p["f"], p["vband"]) for p in points], int(deck_params(text)["ndiv"])))
    if not CONTROLLER.exists():
        raise FileNotFoundError(f"{CONTROLLER} is missing: run make build")
    shutil.copy(CONTROLLER, work / LIBRARY)
    # ngspice can stop with "Timestep too small" at a sampler or logic event,
    # so the run is made once more at a smaller maximum step.
    for attempt, max_step in enumerate(MAX_STEPS):
        (work / "settle.dat").unlink(missing_ok=True)
        try:
            spice.run(fill(text, {"max_step": max_step}), work, "settle", tstop=tstop, wrdata="settle.dat")
            break
        except spice.SimError as error:
            log = work / "settle.log"
            stopped = log.exists() and "timestep too small" in log.read_text().lower()
            if not stopped or attempt == len(MAX_STEPS) - 1:
                raise
            print(f"# run at {max_step * 1e12:.0f} ps maximum step stopped: {error}")
    data = spice.read_wrdata(work / "settle.dat")

    # FIGURES
    ref, _, offsets, widths = loop.analyse(data, corner.vdd, release)
    print(f"# band {band}, preset code {code}, f {values['f_preset'] / 1e9:.4f} GHz")
    print("# offsets (ps): " + " ".join(f"{o * 1e12:.1f}" for o in offsets))
    print("# codes at the reference edges: " + " ".join(str(c) for c in dac_codes(data, corner.vdd, ref)))
    start_error, wander, up_width = figures(offsets, widths, ref.size, expected)
    spice.figure("start_error_ps", start_error * 1e12)
    spice.figure("wander_ps", wander * 1e12)
    spice.figure("up_width_ps", up_width * 1e12)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "settle")
