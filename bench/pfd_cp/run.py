#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import measure, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "pfd_cp.sp"
TRIM_BITS = 5
SPLIT_MARGIN = 0.1e-3  # decisions closer than this to the threshold are not checked
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# DECK

def number(text):
    """Value of a plain SPICE number such as 3.333333n or 90p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a plain number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(text):
    """Plain numeric .param values of the deck; expressions are left out."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[name] = number(value)
    return values


def seed_deck(corner, seed):
    text = DECK.read_text()
    for line in (".include corner.sp", ".include cells.sp"):
        if text.count(line) != 1:
            raise spice.SimError(f"{DECK.name} must hold '{line}' once")
    text = text.replace(".include corner.sp", f".include {corner.header}")
    text = text.replace(".include cells.sp", corner.netlist.read_text())
    return mismatch.apply(text, corner.sigma, seed)


# LOG

LINES = {
    "reset": re.compile(r"^reset width (\S+) tend (\S+)$"),
    "running": re.compile(r"^trim running (\S+) q (\S+) tend (\S+)$"),
    "quiet": re.compile(r"^trim quiet (\S+) q (\S+) tend (\S+)$"),
    "threshold": re.compile(r"^threshold (\S+) first (\S+) q (\S+) tend (\S+)$"),
    "lock": re.compile(r"^lock (\S+) first (\S+) second (\S+) q (\S+) tend (\S+)$"),
}
COUNTS = {"reset": 1, "running": TRIM_BITS, "quiet": TRIM_BITS, "threshold": 7, "lock": 2}
FAILED = re.compile(r"^\s*meas\b.*\bfailed!?\s*$", re.M | re.I)


def parse_log(log, stops):
    """Echoed results of the control section, each checked for its count and for
    a run that reached its end time."""
    failed = FAILED.search(log)
    if failed:
        # a failed measure keeps its last value, so the echoed line would look valid
        raise spice.SimError(f"measure failed: {failed.group(0).strip()}")
    found = {key: [] for key in LINES}
    for line in log.splitlines():
        for key, pattern in LINES.items():
            match = pattern.match(line.strip())
            if match:
                values = [float(group) for group in match.groups()]
                if values[-1] < stops[key] * (1 - 1e-6):
                    raise spice.SimError(f"{key} run stopped at {values[-1]:.4g} s of {stops[key]:.4g} s")
                found[key].append(values[:-1])
    for key, count in COUNTS.items():
        if len(found[key]) != count:
            raise spice.SimError(f"expected {count} '{key}' lines in the log, found {len(found[key])}")
    return found


# MEASUREMENTS

def point(path, tstop):
    data = spice.read_wrdata(path)
    for key in ("v(up)", "i(vhold)"):
        if key not in data:
            raise spice.SimError(f"{path.name} lacks {key}")
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise spice.SimError(f"{path.name}: transient stopped at {data['time'][-1]:.4g} s")
    return data


def up_width(data, level, start, stop):
    inside = data["time"] <= stop
    widths = measure.pulse_widths(data["time"][inside], data["v(up)"][inside], level, after=start)
    if widths.size != 1:
        raise spice.SimError(f"expected one UP pulse between {start:.3g} s and {stop:.3g} s")
    return float(widths[0])


def charge(data, start, stop):
    time, current = data["time"], data["i(vhold)"]
    if not (time[0] <= start < stop and stop <= time[-1] * (1 + 1e-6)):
        raise spice.SimError(f"charge window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid))


def period_charge(data, start, period, quiet):
    """Pump charge over one reference period from start, and the sink current
    as the mean over the period's last quiet seconds."""
    if not 0 < quiet < period:
        raise spice.SimError("the quiet part must lie inside the period")
    stop = start + period
    return charge(data, start, stop), -charge(data, stop - quiet, stop) / quiet


def zero_charge_offset(offsets, charges):
    """Offset at which the pump charge of a period crosses zero, and the pump current."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.size != charges.size:
        raise spice.SimError("the pump charge needs two offsets or more")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise spice.SimError("pump charge does not grow with the offset")
    residual = np.max(np.abs(np.polyval((slope, intercept), offsets) - charges))
    if offsets.size > 2 and residual > 0.02 * slope * (offsets.max() - offsets.min()):
        raise spice.SimError("pump charge is not linear in the offset")
    return float(-intercept / slope), float(slope)


def delay_with_dn_last(widths, offsets, spread=10e-12):
    """Reset delay as the mean UP width less the offset over runs where DN rises last.

    At lock the reference leads, as in these runs, so this is the delay of the design
    value. With both edges together the reset NAND sees another input last, which moved
    the width by up to 10.5 ps (ss, seed 7). The widths must grow one for one with the
    offset, within spread.
    """
    leads = [width - offset for width, offset in zip(widths, offsets)]
    if len(leads) < 2 or len(leads) != len(offsets):
        raise spice.SimError("the reset delay needs an UP width at each of two offsets or more")
    if max(leads) - min(leads) > spread:
        raise spice.SimError("UP width less the offset is " + " and ".join(
            f"{lead * 1e12:.1f} ps at {offset * 1e12:.0f} ps" for lead, offset in zip(leads, offsets)))
    return float(np.mean(leads))


def offset_error(zero, tref, reset_delay):
    """Net-zero-charge offset less its design value, Tref/20 less the reset delay."""
    return zero - (tref / 20 - reset_delay)


def sar_code(trials, bits=TRIM_BITS):
    """Code that a SAR reaches from its (trial code, decision high) pairs.

    A high decision means vp reads above the threshold, so the trial code is
    too high and its new bit is dropped. The trial codes must be exactly those
    of such a search.
    """
    if len(trials) != bits:
        raise spice.SimError(f"a {bits}-bit SAR makes {bits} decisions, not {len(trials)}")
    code = 0
    for step, (trial, high) in zip((1 << bit for bit in reversed(range(bits))), trials):
        if int(trial) != trial or int(trial) != code + step:
            raise spice.SimError(f"SAR tried code {trial} where {code + step} was due")
        if not high:
            code += step
    return code


def threshold(trials):
    """Midpoint between the highest input read low and the lowest read high."""
    low = [value for value, high in trials if not high]
    high = [value for value, high in trials if high]
    if not low or not high:
        raise spice.SimError("the threshold lies outside the searched range")
    if max(low) >= min(high):
        raise spice.SimError("sampler decisions are not monotonic in its input")
    return 0.5 * (max(low) + min(high))


def split_offset(points, vth, margin=SPLIT_MARGIN):
    """Offset at which the sampled vp crosses the sampler's threshold.

    points holds (offset, vp less vmid at the sampling edge, decision high) for
    two offsets or more. Every decision clear of the threshold by more than the
    margin must agree with the sampled value.
    """
    if len(points) < 2:
        raise spice.SimError("the split point needs two offsets")
    offsets = np.array([p[0] for p in points], float)
    values = np.array([p[1] for p in points], float) - vth
    for offset, value, high in zip(offsets, values, (p[2] for p in points)):
        if abs(value) > margin and high != (value > 0):
            raise spice.SimError(f"sampler decision at {offset * 1e12:.1f} ps disagrees with vp")
    slope, intercept = np.polyfit(offsets, values, 1)
    if slope <= 0:
        raise spice.SimError("sampled vp does not rise with the offset")
    return float(-intercept / slope)


# BENCH

def seed_figures(corner, seed):
    text = DECK.read_text()
    values = parameters(text)
    workdir = corner.workdir / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("charge*"):
        stale.unlink()
    stops = {
        "reset": values["tfirst"] + 0.2e-9,
        "charge": values["tfirst"] + values["tref"],
        "running": values["tsample"] + values["tdecide"] + values["tafter"],
        "quiet": values["tsample"] + values["tdecide"] + values["tafter"],
        "threshold": values["tlock"] + values["tdecide"] + values["tafter"],
        "lock": values["tlock"] + values["tref"] + values["tdecide"] + values["tafter"],
    }
    log = spice.run(seed_deck(corner, seed), workdir, "pfd_cp")
    found = parse_log(log, stops)
    level, tref = corner.vdd / 2, values["tref"]

    # UP width at zero offset
    first = values["tfirst"]
    reset = point(workdir / "point0.txt", stops["reset"])
    together = up_width(reset, level, first - 0.05e-9, stops["reset"])

    # Pump charge over a period against the offset
    offsets = [values[f"charge{index}"] for index in (1, 2)]
    start = first - 0.05e-9
    stop = start + tref
    charges, sinks, widths = [], [], []
    for index, offset in enumerate(offsets, start=1):
        data = point(workdir / f"charge{index}", stops["charge"])
        widths.append(up_width(data, level, start, stop))
        total, sink = period_charge(data, start, tref, values["quiet"])
        charges.append(total)
        sinks.append(sink)
    try:
        reset_delay = delay_with_dn_last(widths, offsets)
    except spice.SimError as error:
        raise spice.SimError(f"seed {seed}: {error}") from None
    print(f"pfd_cp: seed {seed} reset delay {reset_delay * 1e12:.2f} ps with DN last, "
          f"{together * 1e12:.2f} ps with both edges together", file=sys.stderr)
    zero, icp = zero_charge_offset(offsets, charges)

    # Trim and lock point
    running = sar_code([(code, q > level) for code, q in found["running"]])
    quiet = sar_code([(code, q > level) for code, q in found["quiet"]])
    vth = threshold([(first_value, q > level) for _, first_value, q in found["threshold"]])
    split = split_offset([(x, second, q > level) for x, _, second, q in found["lock"]], vth)
    return {
        "offset_error_ps": offset_error(zero, tref, reset_delay) * 1e12,
        "reset_delay_ps": reset_delay * 1e12,
        "sink_ratio_pct": 100 * float(np.mean(sinks)) / icp,
        "lock_error_ps": (split - zero) * 1e12,
        "trim_shift_steps": abs(running - quiet),
        "icp_ua": icp * 1e6,
        "codes": (quiet, running),
        "threshold_mv": vth * 1e3,
    }


def main():
    corner = spice.corner()
    for seed in range(1, corner.samples + 1):
        figures = seed_figures(corner, seed)
        spice.figure("offset_error_ps", figures["offset_error_ps"], "{:.2f}")
        spice.figure("reset_delay_ps", figures["reset_delay_ps"], "{:.2f}")
        spice.figure("sink_ratio_pct", figures["sink_ratio_pct"], "{:.3f}")
        spice.figure("lock_error_ps", figures["lock_error_ps"], "{:.2f}")
        spice.figure("trim_shift_steps", figures["trim_shift_steps"], "{:.0f}")
        quiet, running = figures["codes"]
        print(f"pfd_cp: seed {seed} pump current {figures['icp_ua']:.1f} uA, trim code {running} "
              f"({quiet} with the PFD quiet), threshold after trim {figures['threshold_mv']:+.3f} mV",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pfd_cp")
