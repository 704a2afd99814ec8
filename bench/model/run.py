#!/usr/bin/env python3
"""Loop model fitted to this corner's blocks: bandwidth and peaking over N, or the phase step against the transistor loop."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
from goovan_bench import deck, spice  # noqa: E402
from model import cases, controller, fit, logic, transfer  # noqa: E402
from model.loop import LoopParameters, ModelError  # noqa: E402
from model.plant import Reference  # noqa: E402
from model.ring import BandMap  # noqa: E402

T = deck.TREF
TARGETS = {10: 3.0e9, 12: 3.6e9, 14: 4.2e9, 16: 4.8e9}
NSEL = {10: 0, 12: 1, 14: 2, 16: 3}

# RING POINTS
CODE = 64
CODE_SPAN = 16
DV = 0.02
ISTEP = 10e-6
RING_STOP = 1.65e-9
RING_STEP = 0.85e-9
RING_SKIP = 0.1e-9
# The search's short runs are read before the ring has settled on either side of
# the step. From its .ic start the ring drifts for about 1 ns, and after a current
# step its frequency creeps for about 2 ns while the band replica recovers, so the
# gains that the model uses come from one longer run at each setting.
GAIN_SKIP = 1.2e-9
GAIN_STEP = 2.0e-9
GAIN_SETTLE = 2.4e-9
GAIN_STOP = GAIN_STEP + GAIN_SETTLE + 0.8e-9
# The model bench's gains runs take a 4 ps step limit, which moved Kico by 0.3 to 0.5 %
# against 2 ps (tt, bands 6 and 11) and saves a quarter of their CPU.
GAIN_MAX_STEP = 4e-12
CODE_RANGE = (10, 117)
RECENTRE = 40

# BAND MAP
# The map is read over one ring period after 0.15 ns at a 4 ps step limit. Against a
# 2 ps run read over three periods after 0.5 ns it reads 0.03 to 0.21 % slow (tt,
# bands 0 to 3), a tenth of the 3.1 % that one count of 32 resolves, so longer reads
# would buy the band search nothing.
# The ramp's ends are mapped at one band in five, every code. From 0 to 105 C the ring
# speeds up 12 to 14 % at band 0 and 1 to 3 % at band 15, and within a band code 0
# moves up to 1.8 % more than code 127, so no code is taken from another's ratio. Over
# the bands the ratio is smooth, and a cubic through bands 0, 5, 10 and 15 met full maps
# at 0 and 105 C within 0.22 and 0.40 % (tt), the scatter of one point between two runs.
MAP_CODES = (0, 64, 127)
MAP_PERIODS = 1
MAP_TEMPS = (0.0, 105.0)
MAP_F = (0.5e9, 20e9)
HOP_CODES = (16, 112)
POINT_LINE = re.compile(r"^POINT\s+(.*)$", re.M)
# the abort of a point that the deck runs again at the fine step; a second stop quits
FINER = re.compile(r"^.*(doAnalyses: TRAN:\s+Timestep too small|tran simulation\(s\) aborted).*$", re.M | re.I)

# CONTROLLER RUNS
# The integral path follows at most 1/128 code a cycle, so a ramp takes 512 cycles for
# each code that the drift moves, a quarter of that slope.
TEMP_EVERY = 5
RAMP_CYCLES = 40000
RAMP_CYCLES_PER_CODE = 512
# The tracking codes lie more than a band step apart, so the way back to the target does
# not always undo a hop down. The round trip goes down band by band until the band
# reached would hop up again short of the target, and passes its last crossing by a
# tenth of its span.
ROUND_TRIP_N = 16
ROUND_TRIP_MARGIN = 0.1
ROUND_TRIP_DWELL = 1000
ROUND_TRIP_STEPS = 1000
STATE_NAMES = {0: "idle", 1: "bias wait", 2: "band search", 3: "reach check", 4: "acquisition",
               5: "locked, duty SAR", 6: "no band"}

# DETECTOR AND NODE
OFFSETS = (100e-12, 170e-12)
FIRST_EDGE = 0.3e-9
WINDOW_LAG = 0.4e-9
NODE_FIT = (3e6, 30e6)
SAMPLER_STOP = 22e-9
DIVIDER_STOP = 8e-9

# JITTER TRANSFER
TONES_MHZ = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 23, 26, 30, 35, 40, 50)
TONE = 10e-12
SETTLE = 150
WINDOW = 300


def nudged(text):
    """The map deck with its first point started 10 mV above the nominal map's vring.
    Started exactly there, band 0 at code 0 found no operating point (tt, 0 C)."""
    start = "let vshift = 0\n"
    if text.count(start) != 1:
        raise spice.SimError("the map deck has no single first shift to nudge")
    return text.replace(start, "let vshift = 0.01\n")


def shunted(text):
    """The map deck with a 1 Tohm shunt on every node, which found operating points where
    other starts failed in earlier rings but stopped band 15 at code 127 (ss, 0 C)."""
    options = ".options method=trap gminsteps=0 klu\n"
    if text.count(options) != 1:
        raise spice.SimError("the map deck has no single options line to add the shunt to")
    return text.replace(options, ".options method=trap gminsteps=0 klu rshunt=1e12\n")


def note(text):
    print(f"# {text}", flush=True)


def sampler_instance(netlist):
    """Sampler instance with every trim pin at the balanced code, the top bit alone set."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(r"^\s*\.subckt\s+sampler\s+(.*)$", text, re.I | re.M)
    if not found:
        raise spice.SimError("the netlist has no sampler subcircuit")
    ports = found.group(1).split()
    trims = sorted((p for p in ports if re.fullmatch(r"trim\d+", p)), key=lambda p: int(p[4:]))
    if not trims:
        raise spice.SimError("the sampler has no trim pins")
    nets = {"clk": "clk", "vp": "vp", "vmid": "vmid", "q": "q", "vdd": "vdd", "vss": "0"}
    lines = []
    for index, pin in enumerate(trims):
        level = "{vdd}" if index == len(trims) - 1 else "0"
        lines.append(f"Vstrim{index} strim{index} 0 {level}")
        nets[pin] = f"strim{index}"
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise spice.SimError(f"unknown sampler pins: {' '.join(unknown)}")
    lines.append("Xsamp " + " ".join(nets[p] for p in ports) + " sampler")
    return "\n".join(lines) + "\n", 2 ** (len(trims) - 1)


def header_at(text, temp):
    """The corner header with its one .temp line set to temp."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise spice.SimError(f"the corner header has {len(found)} .temp lines, one needed")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def map_lines(log):
    """Band, code, skip, stop time and step limit of each point of a map log, in run order."""
    stopped = re.search(r"^STOPPED.*$", log, re.M)
    if stopped:
        raise spice.SimError(f"map: {stopped.group(0)}")
    failed = re.search(r"^.*(failed|error: measure).*$", log, re.I | re.M)
    if failed:
        raise spice.SimError(f"map: {failed.group(0).strip()}")
    rows = []
    for rest in POINT_LINE.findall(log):
        values = rest.split()
        try:
            if len(values) != 8:
                raise ValueError
            band, code = int(values[0]), int(values[1])
            tskip, tstop, tend, freq, vring, tmax = (float(value) for value in values[2:])
        except ValueError as error:
            raise spice.SimError(f"map: unparsed point line: {rest}") from error
        if not all(np.isfinite((tskip, tstop, tend, freq, vring, tmax))):
            raise spice.SimError(f"map: point line holds nan: {rest}")
        if tend < tstop * (1 - 1e-4):
            raise spice.SimError(f"map: band {band} code {code} stopped at {tend:.4g} s of {tstop:.4g} s")
        rows.append((band, code, tskip, tstop, tmax))
    if not rows:
        raise spice.SimError("map: the log holds no point")
    return rows


def map_point(data, skip, periods=MAP_PERIODS):
    """Ring frequency over whole periods from the first zero crossing of stage 4 after skip,
    and the mean vring and vband over them."""
    try:
        t = np.asarray(data["time"], dtype=float)
        swing = np.asarray(data["v(xring.p4)"], dtype=float) - np.asarray(data["v(xring.n4)"], dtype=float)
        vring = np.asarray(data["v(vring)"], dtype=float)
        vband = np.asarray(data["v(vband)"], dtype=float)
    except KeyError as error:
        raise spice.SimError(f"map point lacks {error}") from error
    if t.size < 2 or not (t.size == swing.size == vring.size == vband.size):
        raise spice.SimError("map point columns are short or differ in length")
    if not np.all(np.isfinite(swing)) or np.any(np.diff(t) <= 0):
        raise spice.SimError("map point holds nan or time out of order")
    edges = np.sort(np.concatenate((fit.crossings(t, swing, 0.0), fit.crossings(t, swing, 0.0, rising=False))))
    edges = edges[edges > skip]
    if edges.size < 2 * periods + 1:
        raise spice.SimError(f"the ring gave {edges.size} crossings after {skip:.3g} s, {2 * periods + 1} needed")
    edges = edges[:2 * periods + 1]
    frequency = periods / (edges[-1] - edges[0])
    if not MAP_F[0] < frequency < MAP_F[1]:
        raise spice.SimError(f"map frequency {frequency:.4g} Hz is not an oscillation")
    inside = (t > edges[0]) & (t < edges[-1])
    grid = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    span = edges[-1] - edges[0]
    return {"f": float(frequency),
            "vring": float(np.trapezoid(np.interp(grid, t, vring), grid) / span),
            "vband": float(np.trapezoid(np.interp(grid, t, vband), grid) / span)}


def map_bands(every):
    """Bands of a map run at one band in every, the top band always included."""
    return sorted(set(range(0, 16, every)) | {15})


def with_nominal(text, points):
    """Map deck text that runs each point from the vring and at the step limit of the same point at the corner."""
    for name, key, form in (("vnominal", "vring", "{:.5f}"), ("tnominal", "tmax", "{:.5e}")):
        values = " ".join(form.format(points[(band, code)][key]) for band in range(16) for code in MAP_CODES)
        line = f"compose {name} values 0"
        if text.count(line) != 1:
            raise spice.SimError(f"the map deck has no single line for {name}")
        text = text.replace(line, f"compose {name} values {values}")
    return text


def map_table(points, codes=MAP_CODES, bands=16):
    """Rows of each band's frequency at the given codes; a missing point fails."""
    missing = [(band, code) for band in range(bands) for code in codes if (band, code) not in points]
    if missing:
        raise spice.SimError("the band map lacks " + ", ".join(f"band {b} code {c}" for b, c in missing[:4]))
    table = np.array([[points[(band, code)]["f"] for code in codes] for band in range(bands)])
    if np.any(np.diff(table, axis=1) <= 0):
        raise spice.SimError("ring frequency does not rise with the DAC code in every band")
    if np.any(np.diff(table[:, list(codes).index(CODE)]) <= 0):
        raise spice.SimError("ring frequency at code 64 does not rise with band")
    return table


def temperature_table(table, points, every):
    """The corner's table moved to another temperature by a map run there at one band
    in every: at each code the ratio to the corner is a cubic over band through the
    bands run, and the bands run keep their own frequencies."""
    table = np.asarray(table, dtype=float)
    bands = map_bands(every)
    missing = [(band, code) for band in bands for code in MAP_CODES if (band, code) not in points]
    if missing or table.shape != (16, len(MAP_CODES)):
        raise spice.SimError("the map at the other temperature does not fit the corner's table")
    ratios = np.array([[points[(band, code)]["f"] / table[band][index] for index, code in enumerate(MAP_CODES)]
                       for band in bands])
    moved = np.empty_like(table)
    for index in range(len(MAP_CODES)):
        curve = np.polyfit(bands, ratios[:, index], min(3, len(bands) - 1))
        moved[:, index] = table[:, index] * np.polyval(curve, np.arange(16))
    for band in bands:
        moved[band] = [points[(band, code)]["f"] for code in MAP_CODES]
    return map_table({(band, code): {"f": moved[band][index]} for band in range(16)
                      for index, code in enumerate(MAP_CODES)})


def code_at(row, target, codes=MAP_CODES):
    """DAC code of the target in one band, on the quadratic through the band's map
    points, and beyond the end codes along the quadratic's slope there."""
    coefficients = np.polyfit(codes, row, 2)
    slope = np.polyder(coefficients)
    low, high = np.polyval(slope, codes[0]), np.polyval(slope, codes[-1])
    if not (low > 0 and high > 0):
        raise spice.SimError("the band's map does not rise over the whole DAC")
    if target <= row[0]:
        return codes[0] + (target - row[0]) / low
    if target >= row[-1]:
        return codes[-1] + (target - row[-1]) / high
    roots = np.roots(coefficients - np.array([0.0, 0.0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and codes[0] - 1e-6 <= r.real <= codes[-1] + 1e-6]
    if len(real) != 1:
        raise spice.SimError(f"no single code gives {target / 1e9:.4f} GHz in the band")
    return float(real[0])


def pick_band(table, target, lowest=CODE_RANGE[0]):
    """Highest band whose code for the target reaches lowest, with that code."""
    for band in range(len(table) - 1, -1, -1):
        code = code_at(table[band], target)
        if code >= lowest or band == 0:
            if not 0 <= code <= 127:
                raise spice.SimError(f"no band reaches {target / 1e9:.3f} GHz (band {band}, code {code:.0f})")
            return band, code
    raise spice.SimError("the band map is empty")


def search_band(table, target):
    """Band whose code 64 lies nearest the target in ratio, as the controller's count keeps it."""
    middle = np.asarray(table, dtype=float)[:, MAP_CODES.index(CODE)]
    return int(np.argmin(np.abs(np.log(middle / target))))


def predicted_hops(cold, hot, target, steps=105, codes=HOP_CODES):
    """Band hops of a slow ramp from the cold table to the hot one, with the loop
    settled at every step and at most one hop a step."""
    cold = np.asarray(cold, dtype=float)
    hot = np.asarray(hot, dtype=float)
    if cold.shape != hot.shape:
        raise spice.SimError("the two temperature tables differ in shape")
    band = search_band(cold, target)
    hops = 0
    for step in range(steps + 1):
        table = cold + (hot - cold) * step / steps
        code = code_at(table[band], target)
        if code < codes[0] and band > 0:
            band -= 1
            hops += 1
        elif code > codes[1] and band < len(table) - 1:
            band += 1
            hops += 1
    return hops


def frequency_at(row, code, codes=MAP_CODES):
    """Ring frequency at a code of one band, on the quadratic through its map points."""
    return float(np.polyval(np.polyfit(codes, row, 2), code))


def tracked_hops(table, band, frequencies, codes=HOP_CODES):
    """Band and hops (from, to) of the loop kept settled along the given ring
    frequencies at one table, with at most one hop a step."""
    table = np.asarray(table, dtype=float)
    hops = []
    for frequency in frequencies:
        code = code_at(table[band], frequency)
        if code < codes[0] and band > 0:
            hops.append((band, band - 1))
            band -= 1
        elif code > codes[1] and band < len(table) - 1:
            hops.append((band, band + 1))
            band += 1
    return band, hops


def round_trip_span(table, target, margin=ROUND_TRIP_MARGIN, steps=ROUND_TRIP_STEPS, codes=HOP_CODES):
    """Lowest ring frequency of a round trip from the target and back, with the hops
    that the map gives it down and up. Each try goes one band further down and ends
    margin of its span beyond the low code of the last band left. The try is taken
    when its way back hops up even if stopped that margin short of the target."""
    table = np.asarray(table, dtype=float)
    start = search_band(table, target)
    for lowest in range(start - 1, -1, -1):
        crossing = frequency_at(table[lowest + 1], codes[0])
        low = target - (1 + margin) * (target - crossing)
        if not TARGETS[10] <= low < target:
            break
        band, down = tracked_hops(table, start, np.linspace(target, low, steps), codes)
        _, up = tracked_hops(table, band, np.linspace(low, target - margin * (target - low), steps), codes)
        if down and up:
            return {"band": start, "low": low, "down": down, "up": up}
    raise spice.SimError(f"no round trip from {target / 1e9:.4f} GHz down to {TARGETS[10] / 1e9:.1f} GHz "
                         f"hops down and back up from band {start}")


def round_trip_cycles(table, band, target, low):
    """Cycles of each ramp of the round trip, at RAMP_CYCLES_PER_CODE a code of the band it starts in."""
    drift = code_at(table[band], target) - code_at(table[band], low)
    return int(math.ceil(RAMP_CYCLES_PER_CODE * drift / 1000) * 1000)


def dc_gains(low, high):
    """Transconductance and DAC current per code from two DC points."""
    if high["dv"] == low["dv"] or high["code"] == low["code"]:
        raise spice.SimError("the DC points must differ in dv and in code")
    gm = (high["igm"] - low["igm"]) / (high["dv"] - low["dv"])
    lsb = (high["idac"] - low["idac"]) / (high["code"] - low["code"])
    if not (gm > 0 and lsb > 0):
        raise spice.SimError(f"Gm {gm:.4g} A/V or DAC step {lsb:.4g} A is not positive")
    return {"gm": gm, "lsb": lsb}


def phase_times(states, release_s, lock_s):
    """Time in each sequencer state from reset release to the lock output, in order."""
    if lock_s is None or not np.isfinite(lock_s):
        raise spice.SimError("the start never locked")
    if not states or lock_s <= release_s:
        raise spice.SimError("no sequencer state between reset release and lock")
    spans = []
    for index, (_, time_s, state) in enumerate(states):
        if state not in STATE_NAMES:
            raise spice.SimError(f"unknown sequencer state {state}")
        start = max(time_s, release_s)
        end = min(states[index + 1][1] if index + 1 < len(states) else lock_s, lock_s)
        if end > start:
            spans.append((STATE_NAMES[state], end - start))
    return spans


class Blocks:
    """Short block decks of bench/model at this corner, one ngspice at a time."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = corner.netlist.read_text()
        (self.folder / "corner.sp").write_text(f".include {corner.header}\n")
        (self.folder / "cells.sp").write_text(netlist)
        instance, self.sampler_code = sampler_instance(netlist)
        (self.folder / "sampler_dut.sp").write_text(instance)
        self.cpu = 0.0
        self.spent = {}         # deck name: runs, CPU seconds
        self.ring_points = {}

    def run(self, name, tag, values, output=None, tstop=None):
        text = deck.fill((HERE / f"{name}.sp").read_text(), values)
        written = self.folder / f"{name}.dat"
        if written.exists():
            written.unlink()
        before = children_cpu()
        result = spice.run(text, self.folder, tag)
        self.count(name, children_cpu() - before)
        if output is None:
            return result
        data = spice.read_wrdata(written)
        written.rename(self.folder / f"{tag}.dat")
        scale = data.get("time", data.get("frequency"))
        if tstop is not None and scale[-1] < tstop * (1 - 1e-6):
            raise spice.SimError(f"{tag}: stopped at {scale[-1]:.4g} of {tstop:.4g}")
        return data

    def count(self, name, used):
        self.cpu += used
        runs, seconds = self.spent.get(name, (0, 0.0))
        self.spent[name] = (runs + 1, seconds + used)

    # BAND MAP
    def band_map(self, temp=None, allcodes=True, every=1, nominal=None):
        """Map points by (band, code) at the corner's temperature, or at temp with the
        corner's process and supply; nominal holds vring of every point at the corner."""
        folder = self.folder / ("map" if temp is None else f"map_{temp:g}C")
        folder.mkdir(parents=True, exist_ok=True)
        header = self.corner.header.read_text()
        (folder / "corner.sp").write_text(header if temp is None else header_at(header, temp))
        (folder / "cells.sp").write_text(self.corner.netlist.read_text())
        for stale in folder.glob("map_b*_c*.dat"):
            stale.unlink()
        text = deck.fill((HERE / "map.sp").read_text(), {"allcodes": int(allcodes), "every": every,
                                                         "periods": MAP_PERIODS})
        if nominal is not None:
            text = with_nominal(text, nominal)
        before = children_cpu()
        tries = [("map", text, None)]
        if nominal is not None:
            tries.append(("map_nudged", nudged(text), "its first point started 10 mV higher"))
        tries.append(("map_shunt", shunted(text), "a 1 Tohm shunt on every node"))
        for index, (name, variant, how) in enumerate(tries):
            if how is not None:
                for stale in folder.glob("map_b*_c*.dat"):
                    stale.unlink()
            try:
                log = spice.run(variant, folder, name, ignore=FINER)
                break
            except spice.SimError as error:
                if index == len(tries) - 1:
                    raise
                note(f"{folder.name}: {error}; the map runs again with {tries[index + 1][2]}")
        self.count("map", children_cpu() - before)
        points = {}
        for band, code, tskip, tstop, tmax in map_lines(log):
            data = spice.read_wrdata(folder / f"map_b{band}_c{code}.dat")
            if data["time"][-1] < tstop * (1 - 1e-4):
                raise spice.SimError(f"map: band {band} code {code} stopped at {data['time'][-1]:.4g} s")
            points[(band, code)] = {**map_point(data, tskip), "band": band, "code": code, "tmax": tmax}
        expected = {(band, code) for band in map_bands(every) for code in (MAP_CODES if allcodes else (CODE,))}
        if set(points) != expected:
            raise spice.SimError(f"map: {len(points)} points run, {len(expected)} expected")
        return points

    def gains_from_map(self, band, code, points):
        """Gm and the DAC step at one setting, with vring and vband interpolated from the map."""
        codes = [c for c in MAP_CODES if (band, c) in points]
        vring = float(np.interp(code, codes, [points[(band, c)]["vring"] for c in codes]))
        vband = float(np.interp(code, codes, [points[(band, c)]["vband"] for c in codes]))
        low = self.dc(vband, vring, -DV, max(0, code - CODE_SPAN))
        high = self.dc(vband, vring, DV, min(127, code + CODE_SPAN))
        return {**dc_gains(low, high), "code_center": float(code), "vring": vring, "vband": vband}

    # RING
    def ring(self, band, code, vring0, istep):
        key = (band, code, istep)
        if key not in self.ring_points:
            if not (0 <= band <= 15 and 0 <= code <= 127):
                raise spice.SimError(f"ring point band {band} code {code} is outside the ring")
            tag = f"ring_b{band}_c{code}" + ("_step" if istep else "")
            data = self.run("ring", tag, {"band": band, "code": code, "vring0": f"{vring0:.4f}",
                                          "istep": f"{istep:.4e}", "tstep": f"{RING_STEP:.4e}",
                                          "tstop": f"{RING_STOP:.4e}"}, "ring.dat", RING_STOP)
            point = fit.ring_point(data, RING_SKIP, RING_STEP)
            point.update(band=band, code=code)
            self.ring_points[key] = point
        return self.ring_points[key]

    def dc(self, vband, vring, dv, code):
        tag = f"dc_{len(list(self.folder.glob('dc_*.sp')))}"
        text = self.run("dc", tag, {"vband": f"{vband:.5f}", "vring": f"{vring:.5f}", "dv": f"{dv:.4f}",
                                    "code": code})
        currents = spice.measures(text, ["igm", "idac"])
        return {"dv": dv, "code": code, **currents}

    def settled_gains(self, band, gains, maxstep=None):
        """The gains of a search point with Kico read after the ring has settled."""
        code = int(round(gains["code_center"]))
        tag = f"ring_b{band}_c{code}_settled"
        values = {"band": band, "code": code, "vring0": f"{gains['vring']:.4f}", "istep": f"{ISTEP:.4e}",
                  "tstep": f"{GAIN_STEP:.4e}", "tstop": f"{GAIN_STOP:.4e}"}
        if maxstep is not None:
            values["maxstep"] = f"{maxstep:.3e}"
        data = self.run("ring", tag, values, "ring.dat", GAIN_STOP)
        point = fit.ring_point(data, GAIN_SKIP, GAIN_STEP, settle=GAIN_SETTLE)
        kico = (point["f_step"] - point["f"]) / ISTEP
        if not kico > 0:
            raise spice.SimError(f"{tag}: Kico {kico:.4g} is not positive")
        if "kico" in gains:
            note(f"band {band} code {code}: Kico {kico / 1e12:.3f} GHz/mA settled, "
                 f"{gains['kico'] / 1e12:.3f} GHz/mA in the search's short window")
        else:
            note(f"band {band} code {code}: Kico {kico / 1e12:.3f} GHz/mA settled")
        return {**gains, "kico": kico, "kdac": kico * gains["lsb"], "f_center": point["f"]}

    def gains_at(self, band, code, vring0):
        point = self.ring(band, code, vring0, ISTEP)
        low = self.dc(point["vband"], point["vring"], -DV, max(0, code - CODE_SPAN))
        high = self.dc(point["vband"], point["vring"], DV, min(127, code + CODE_SPAN))
        gains = fit.ring_gains(point, ISTEP, low, high)
        gains.update(f_center=point["f"], code_center=float(code), vband=point["vband"], vring=point["vring"])
        return gains

    # DETECTOR, PUMP, NODE
    def pump(self, vband, tag):
        currents = {}
        for up in (1, 0):
            text = self.run("pump", f"pump_{tag}_up{up}", {"vband": f"{vband:.5f}", "up": up})
            currents[up] = spice.measures(text, ["ipump"])["ipump"]
        isink = -currents[0]
        icp = currents[1] - currents[0]
        if isink <= 0 or icp <= 0:
            raise spice.SimError(f"pump at vband {vband:.3f} V: UP {icp:.3g} A, sink {isink:.3g} A")
        return icp, isink

    def detector(self, vband, isink):
        tstop = FIRST_EDGE + WINDOW_LAG + T + 20e-12
        points = []
        for offset in OFFSETS:
            data = self.run("detector", f"detector_{offset * 1e12:.0f}ps",
                            {"vband": f"{vband:.5f}", "offset": f"{offset:.4e}", "tstop": f"{tstop:.6e}"},
                            "detector.dat", tstop)
            width = fit.up_width(data, self.corner.vdd / 2, FIRST_EDGE - 0.1e-9, FIRST_EDGE + WINDOW_LAG)
            window = (FIRST_EDGE + WINDOW_LAG, FIRST_EDGE + WINDOW_LAG + T)
            later = fit.up_width(data, self.corner.vdd / 2, window[0], window[1])
            points.append((offset, later, fit.charge(data, *window)))
            if abs(later - width) > 2e-12:
                raise spice.SimError(f"UP widths {width:.4g} and {later:.4g} s differ at one offset")
        return fit.pump_charge(points, isink, T)

    def node(self, vband, vring, tag):
        data = self.run("node", f"node_{tag}", {"vband": f"{vband:.5f}", "vring": f"{vring:.5f}"},
                        "node.dat", 2e9)
        return fit.node_fit(data, *NODE_FIT)

    def sampler(self):
        data = self.run("sampler", "sampler", {"tstop": f"{SAMPLER_STOP:.4e}"}, "sampler.dat", SAMPLER_STOP)
        return fit.sampler_fit(data, self.corner.vdd / 2)

    def divider(self, n_div):
        data = self.run("divider", f"divider_n{n_div}", {"fin": f"{TARGETS[n_div]:.4e}", "nsel": NSEL[n_div],
                                                           "tstop": f"{DIVIDER_STOP:.4e}"},
                        "divider.dat", DIVIDER_STOP)
        return fit.divider_delay(data, self.corner.vdd / 2, n_div, 1e-9)


def parameters(n_div, gains, icp, isink, charge, node, sampler, div_delay):
    return LoopParameters(
        n_div=n_div, icp=icp, isink=isink, reset_delay=charge["reset_delay"], rp=node["rp"], cp=node["cp"],
        ripple_tau=node["ripple_tau"], gm=gains["gm"], kico=gains["kico"], f_center=gains["f_center"],
        code_center=gains["code_center"], kdac=gains["kdac"], div_delay=div_delay,
        sampler_offset=sampler["offset"], sampler_delay=sampler["delay"],
        charge_offset=charge["charge_offset"], tref=T)


def describe(n_div, band, code, p, gains, node, icp_dc):
    note(f"N = {n_div}: band {band}, code {code:.2f}, {p.f_center / 1e9:.4f} GHz at code {p.code_center:.0f}, "
         f"kdac {p.kdac / 1e6:.3f} MHz/LSB, vband {gains['vband']:.4f} V, vring {gains['vring']:.4f} V")
    note(f"N = {n_div}: pump {p.icp * 1e6:.2f} uA (DC {icp_dc * 1e6:.2f} uA), sink {p.isink * 1e6:.3f} uA "
         f"({100 * p.isink / p.icp:.2f} %), Rp {p.rp / 1e3:.3f} kOhm, Cp {p.cp * 1e12:.3f} pF "
         f"(pole {1e-6 / (2 * math.pi * p.rp * p.cp):.1f} MHz)")
    note(f"N = {n_div}: gm {p.gm * 1e3:.4f} mS (small signal {node['gm_ac'] * 1e3:.4f} mS), "
         f"ripple pole {1e-6 / (2 * math.pi * p.ripple_tau):.1f} MHz, Kico {p.kico / 1e12:.3f} GHz/mA, "
         f"Gm*Rp {p.gm * p.rp:.3f}, crossover {p.crossover_hz() / 1e6:.2f} MHz, divider {p.div_delay * 1e12:.1f} ps")


def map_settings(blocks, points):
    """Band, code and DC gains of each target, in the highest band of the map whose code reaches CODE_RANGE[0]."""
    table = map_table(points)
    found = {}
    for n_div, target in TARGETS.items():
        band, code = pick_band(table, target)
        # the ring's gains are taken at code 64 unless the code lies inside the range and far from it
        centre = CODE
        if code >= CODE_RANGE[0] and abs(code - CODE) > RECENTRE:
            centre = int(round(min(127.0, max(0.0, code))))
        found[n_div] = band, code, blocks.gains_from_map(band, centre, points)
    return found


def fitted_parameters(corner, blocks, points):
    """Model parameters at every N, measured on this corner's blocks and band map."""
    sampler = blocks.sampler()
    settings = map_settings(blocks, points)
    pumps = {n: blocks.pump(settings[n][2]["vband"], f"n{n}") for n in TARGETS}
    charge = blocks.detector(settings[16][2]["vband"], pumps[16][1])
    scale = charge["icp"] / pumps[16][0]
    div_delay = blocks.divider(16)
    note(f"PFD reset delay {charge['reset_delay'] * 1e12:.2f} ps, pump charge beyond the pulse "
         f"{charge['charge_offset'] * 1e15:.3f} fC, pulse current {100 * scale:.2f} % of DC")
    note(f"sampler offset {sampler['offset'] * 1e3:.3f} mV at trim {blocks.sampler_code}, hysteresis "
         f"{sampler['hysteresis'] * 1e3:.3f} mV, decision {sampler['delay'] * 1e12:.1f} ps")
    note(f"divider delay {div_delay * 1e12:.1f} ps at N = 16, used at every N")
    params = {}
    for n_div, (band, code, gains) in settings.items():
        gains = blocks.settled_gains(band, gains, GAIN_MAX_STEP)
        code = fit.code_for(TARGETS[n_div], {"f": gains["f_center"]}, gains["code_center"], gains["kdac"])
        icp_dc, isink = pumps[n_div]
        node = blocks.node(gains["vband"], gains["vring"], f"n{n_div}")
        p = parameters(n_div, gains, icp_dc * scale, isink, charge, node, sampler, div_delay)
        describe(n_div, band, code, p, gains, node, icp_dc)
        params[n_div] = (p, code)
    return params


def transfer_jobs(params):
    jobs = []
    for n_div, (p, code) in params.items():
        for tone in TONES_MHZ:
            jobs.append({"name": f"n{n_div}_{tone}", "params": p.as_dict(),
                         "reference": {"cycles": SETTLE + WINDOW + 1, "start": 1e-9, "tone": [tone * 1e6, TONE, 0]},
                         "offset": T / 20 - p.reset_delay, "code": int(round(code))})
    return jobs


def bandwidths(params, answers):
    ideal = cases.reference_edges(SETTLE + WINDOW + 1, T, 1e-9)
    by_name = {a["name"]: a for a in answers}
    bw, peak = {}, {}
    for n_div in params:
        gains = []
        for tone in TONES_MHZ:
            answer = by_name[f"n{n_div}_{tone}"]
            h = transfer.tone_gain(ideal, answer["rises"], answer["div_edges"], tone * 1e6, SETTLE, WINDOW)
            gains.append(20 * math.log10(abs(h)))
        bw[n_div] = transfer.bandwidth(np.array(TONES_MHZ) * 1e6, gains) / 1e6
        peak[n_div] = transfer.peaking(gains)
        note(f"N = {n_div}: jitter transfer (dB) " + " ".join(f"{tone}:{g:+.2f}" for tone, g in zip(TONES_MHZ, gains)))
        note(f"N = {n_div}: -3 dB at {bw[n_div]:.2f} MHz, peaking {peak[n_div]:.2f} dB")
    return bw, peak


def describe_map(table, temp):
    note(f"band map at {temp:g} C (GHz at codes 0, 64 and 127): " + ", ".join(
        f"{band}: {row[0] / 1e9:.4f} {row[1] / 1e9:.4f} {row[2] / 1e9:.4f}" for band, row in enumerate(table)))


def ramp_ends(blocks, table, points, temp):
    """The table at each end of the temperature ramp, measured where it is the corner's own."""
    ends = {}
    for end in MAP_TEMPS:
        if abs(end - temp) < 1e-9:
            ends[end] = np.asarray(table)
        else:
            ends[end] = temperature_table(table, blocks.band_map(end, every=TEMP_EVERY, nominal=points), TEMP_EVERY)
    cold, hot = ends[MAP_TEMPS[0]], ends[MAP_TEMPS[1]]
    note(f"ring from {MAP_TEMPS[0]:g} to {MAP_TEMPS[1]:g} C at code 64 (%): " + " ".join(
        f"{band}:{100 * (hot[band][1] / cold[band][1] - 1):+.2f}" for band in range(16)))
    return ends


def ramp_length(cold, hot, target):
    """Ramp cycles for the drift of the target's code in the band kept cold, at
    RAMP_CYCLES_PER_CODE a code and never under RAMP_CYCLES."""
    band = search_band(cold, target)
    drift = abs(code_at(hot[band], target) - code_at(cold[band], target))
    return int(max(RAMP_CYCLES, math.ceil(RAMP_CYCLES_PER_CODE * drift / 1000) * 1000))


def ramp_choice(predicted):
    """N = 16, and the other N that the map shows hopping most (the first of a tie)."""
    others = [n_div for n_div in predicted if n_div != 16]
    if 16 not in predicted or not others:
        raise spice.SimError("the ramp needs N = 16 and another N")
    busiest = max(others, key=lambda n_div: predicted[n_div])
    return [16, busiest]


def controller_runs(corner, params, table, ends):
    """Cold starts at every N and the temperature ramps both ways, the controller in the model."""
    nominal = BandMap(np.asarray(table).tolist(), corner.temp)
    cold, hot = ends[MAP_TEMPS[0]], ends[MAP_TEMPS[1]]
    ramp_map = BandMap(cold.tolist(), MAP_TEMPS[0], hot.tolist(), MAP_TEMPS[1])
    directions = {"warming": (cold, hot, MAP_TEMPS), "cooling": (hot, cold, MAP_TEMPS[::-1])}
    predicted = {n_div: sum(predicted_hops(start, end, target) for start, end, _ in directions.values())
                 for n_div, target in TARGETS.items()}
    note("hops of slow ramps both ways by the map alone: "
         + ", ".join(f"N = {n} {h}" for n, h in predicted.items()))
    ramps = ramp_choice(predicted)
    target = TARGETS[ROUND_TRIP_N]
    trip = round_trip_span(table, target)
    trip_cycles = round_trip_cycles(table, trip["band"], target, trip["low"])
    note(f"reference round trip at N = {ROUND_TRIP_N}: ring {target / 1e9:.4f} GHz down to "
         f"{trip['low'] / 1e9:.4f} GHz and back, {trip_cycles} cycles each way; by the map "
         + ", ".join(f"band {a} to {b}" for a, b in trip["down"] + trip["up"]))
    jobs = [controller.start_job(params[n_div][0], nominal, n_div, name=f"start_n{n_div}", temperature=corner.temp)
            for n_div in TARGETS]
    for n_div in ramps:
        for way, (start, end, temperatures) in directions.items():
            cycles = ramp_length(start, end, TARGETS[n_div])
            jobs.append(controller.ramp_job(params[n_div][0], ramp_map, n_div, name=f"ramp_n{n_div}_{way}",
                                            temperatures=temperatures, ramp_cycles=cycles))
    trip_params = params[ROUND_TRIP_N][0]
    trip_job = controller.round_trip_job(trip_params, nominal, ROUND_TRIP_N, trip_params.tref * target / trip["low"],
                                         name=f"round_trip_n{ROUND_TRIP_N}", ramp_cycles=trip_cycles,
                                         dwell_cycles=ROUND_TRIP_DWELL, temperature=corner.temp)
    jobs.append(trip_job)
    started = time.process_time() + children_cpu()
    try:
        answers = {answer["name"]: answer for answer in controller.simulate(jobs, corner.workdir / "ctrl")}
        locks = {n_div: controller.lock_time_us(answers[f"start_n{n_div}"]) for n_div in TARGETS}
    except (ModelError, logic.LogicError, KeyError) as error:
        raise spice.SimError(f"controller in the model: {error}") from error
    note(f"controller in the model: {time.process_time() + children_cpu() - started:.0f} s CPU with Verilator")

    # LOCK TIME
    for n_div in TARGETS:
        answer = answers[f"start_n{n_div}"]
        spans = phase_times(answer["states"], answer["release_s"], answer["lock_s"])
        codes = answer["locked_codes"] or {}
        note(f"N = {n_div}: lock {locks[n_div]:.3f} us at band {codes.get('band')} code {codes.get('dac')}, "
             + ", ".join(f"{name} {span * 1e6:.3f} us" for name, span in spans))

    # BAND HOPS
    excursions = []
    for n_div in ramps:
        for way in directions:
            answer = answers[f"ramp_n{n_div}_{way}"]
            hops = answer["hops"]
            lost = [change for change in answer["lock"] if change[2] == 0 and change[0] > 0]
            note(f"{way} ramp at N = {n_div}: {len(hops)} hops, lock output fell {len(lost)} times, "
                 f"NO_BAND {'reached' if answer['no_band'] else 'not reached'}")
            for hop in hops:
                note(f"{way} ramp at N = {n_div}: band {hop['from_band']} to {hop['to_band']} at "
                     f"{answer['temperature'][hop['cycle']]:.1f} C, excursion {hop['excursion_s'] * 1e12:.1f} ps")
                excursions.append(hop["excursion_s"])
    excursions += round_trip_hops(trip_job, answers[trip_job["name"]])
    spice.figure("lock_us", max(locks.values()))
    spice.figure("hop_excursion_ps", max(excursions) * 1e12)


def round_trip_hops(job, answer):
    """Notes of the reference round trip and its hops' excursions; a trip without a hop down and one up fails."""
    label = f"reference round trip at N = {job['n_div']}"
    reference = Reference(job["reference"])
    hops = answer["hops"]
    lost = [change for change in answer["lock"] if change[2] == 0 and change[0] > 0]
    down = sum(1 for hop in hops if hop["to_band"] < hop["from_band"])
    note(f"{label}: {down} hops down, {len(hops) - down} up, lock output fell {len(lost)} times, "
         f"NO_BAND {'reached' if answer['no_band'] else 'not reached'}")
    for hop in hops:
        ring = job["n_div"] / reference.period(hop["cycle"])
        note(f"{label}: band {hop['from_band']} to {hop['to_band']} at {ring / 1e9:.4f} GHz, "
             f"excursion {hop['excursion_s'] * 1e12:.1f} ps")
    if down == 0 or down == len(hops):
        raise spice.SimError(f"{label} made {down} hops down and {len(hops) - down} up, "
                             "and the hop row needs at least one each way")
    return [hop["excursion_s"] for hop in hops]


def model_bench(corner):
    blocks = Blocks(corner, corner.workdir / "blocks")
    points = blocks.band_map()
    table = map_table(points)
    describe_map(table, corner.temp)
    params = fitted_parameters(corner, blocks, points)
    ends = ramp_ends(blocks, table, points, corner.temp)
    note(f"block decks: {blocks.cpu:.0f} s CPU, " + ", ".join(
        f"{name} {runs} runs {seconds:.0f} s" for name, (runs, seconds) in blocks.spent.items()))
    started = time.process_time() + children_cpu()
    answers = logic.simulate(transfer_jobs(params), corner.workdir / "logic")
    bw, peak = bandwidths(params, answers)
    note(f"model with the logic: {time.process_time() + children_cpu() - started:.0f} s CPU with Verilator")
    spice.figure("bw_min_mhz", transfer.worst(bw, "min"))
    spice.figure("bw_max_mhz", transfer.worst(bw, "max"))
    spice.figure("peaking_db", transfer.worst(peak, "max"))
    controller_runs(corner, params, table, ends)


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model",))
    parser.parse_args()
    model_bench(spice.corner())
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
