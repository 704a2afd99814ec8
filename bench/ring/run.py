#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET_HZ = 4.8e9
KV_STEP_V = 0.02
CODE_MAX = 127
BANDS = 16
MIDDLE = (8, 64)
REACH_PCT = 6.25

# The two periods of a point must agree this closely, or the point had not settled.
SETTLE_PCT = 0.5
F_MIN_HZ, F_MAX_HZ = 0.5e9, 20e9

# A point's window is sized from a frequency at or below its own. Inside a band the
# interpolated frequency is taken 5 % low, which covers the kv points, and a mismatch draw
# is allowed 10 % under the nominal point. A point whose window still falls short runs
# once more at 0.7 of that frequency.
INSIDE_SHARE = 0.95
DRAW_SHARE = 0.9
RETRY_SHARE = 0.7

# Logic nodes of the band and code decoders, the restorer outputs, the divider and the output
# buffer. A mismatch run presets them from the nominal operating point at the same point,
# because with offsets in these gates and latches the source stepping fails (ss and ff at
# 0 C, seeds 1 and 2). The bias, the leg gates and the restorer inputs are left to the
# operating point, so each draw starts from its own bias.
LOGIC_NODES = re.compile(r"xring\.(lv\w+|band\db|rn|rp)|xidac\.(lv\w+|code\db)|ck[pn]|divqb?|clk_outb?"
                         r"|xdiv\.\w+|xout\.\w+")

# Nodes that the point deck presets or guesses itself.
DECK_NODES = re.compile(r"xring\.[pn][1-4]|vring|vbp|vband")

POINT = re.compile(r"^POINT\s+(\w+)\s+(.*)$", re.M)
FIELDS = ("band", "code", "dv", "f", "fa", "fb", "tend", "tstop", "vr", "iring", "iaux", "iunit")


def parse_points(log):
    """Point lines of a log as (tag, row), each checked for a full window and a settled ring.

    The sweep's probes at band 0 only find vring's running level, so they need not have
    settled.
    """
    failed = re.search(r"^.*(error: measure|=\s*failed).*$", log, re.I | re.M)
    if failed:
        raise spice.SimError(f"measure: {failed.group(0).strip()}")
    rows = []
    for tag, rest in POINT.findall(log):
        values = rest.split()
        if len(values) != len(FIELDS):
            raise spice.SimError(f"unparsed point line: {tag} {rest}")
        try:
            row = dict(zip(FIELDS, (float(value) for value in values)))
        except ValueError as error:
            raise spice.SimError(f"unparsed point line: {tag} {rest}") from error
        if any(value != value for value in row.values()):
            raise spice.SimError(f"point {tag} holds nan: {rest}")
        if row["tend"] < row["tstop"] * (1 - 1e-6):
            raise spice.SimError(f"{tag} transient stopped at {row['tend']:.4g} s of {row['tstop']:.4g} s")
        if not F_MIN_HZ < row["f"] < F_MAX_HZ:
            raise spice.SimError(f"{tag} frequency {row['f']:.4g} Hz is not an oscillation")
        drift = abs(row["fb"] - row["fa"]) / row["f"] * 100
        if drift > SETTLE_PCT and tag != "probe":
            raise spice.SimError(f"{tag} band {row['band']:.0f} code {row['code']:.0f}: periods differ "
                                 f"by {drift:.2f} %, not settled")
        rows.append((tag, row))
    return rows


def sweep_table(rows):
    """Frequency in Hz of every band at codes 0 and CODE_MAX, from the sweep rows."""
    table = {}
    for tag, row in rows:
        if tag != "sweep":
            continue
        key = (int(row["band"]), int(row["code"]))
        if key in table:
            raise spice.SimError(f"band {key[0]} code {key[1]} measured twice")
        table[key] = row
    wanted = {(band, code) for band in range(BANDS) for code in (0, CODE_MAX)}
    if set(table) != wanted:
        raise spice.SimError(f"sweep has {len(table)} of {len(wanted)} points")
    return table


def range_figures(freq):
    """Range figures from {(band, code): Hz} at codes 0 and CODE_MAX.

    A band's DAC span and its step to the next band are both taken against the band at
    code 0. The reach margin is the least, over the bands, of the span less 6.25 % less
    the step.
    """
    overlaps, steps, spans = [], [], []
    for band in range(BANDS):
        low, high = freq[band, 0], freq[band, CODE_MAX]
        if high <= low:
            raise spice.SimError(f"band {band} falls with DAC code")
        spans.append((high / low - 1) * 100)
        if band < BANDS - 1:
            step = (freq[band + 1, 0] / low - 1) * 100
            if step <= 0:
                raise spice.SimError(f"band {band + 1} is not above band {band}")
            steps.append(step)
            overlaps.append((high - freq[band + 1, 0]) / (high - low) * 100)
    worst = max(range(BANDS - 1), key=lambda band: steps[band])
    return {
        "f_low_ghz": freq[0, 0] / 1e9,
        "f_high_ghz": freq[BANDS - 1, CODE_MAX] / 1e9,
        "overlap_pct": min(overlaps),
        "span_ratio": freq[BANDS - 1, CODE_MAX] / freq[0, 0],
        "band_step_pct": steps[worst],
        "dac_span_pct": spans[worst],
        "reach_margin_pct": min(spans[band] - REACH_PCT - steps[band] for band in range(BANDS - 1)),
    }


def pick_target(freq, target=TARGET_HZ):
    """Band whose DAC range puts the target nearest mid-code, and the interpolated code."""
    best = None
    for band in range(BANDS):
        low, high = freq[band, 0], freq[band, CODE_MAX]
        share = (target - low) / (high - low)
        if 0 <= share <= 1 and (best is None or abs(share - 0.5) < best[0]):
            best = (abs(share - 0.5), band, round(CODE_MAX * share))
    if best is None:
        raise spice.SimError(f"no band reaches {target / 1e9:.2f} GHz")
    return best[1], best[2]


def inside_start(table, band, code):
    """vring start and window frequency of a point inside a band, interpolated by code
    between the band's sweep points at codes 0 and CODE_MAX."""
    low, high = table[band, 0], table[band, CODE_MAX]
    share = code / CODE_MAX
    vstart = low["vr"] + share * (high["vr"] - low["vr"])
    fest = max(low["f"], INSIDE_SHARE * (low["f"] + share * (high["f"] - low["f"])))
    return {"band": band, "code": code, "fest": f"{fest:.4g}", "vstart": f"{vstart:.4f}"}


def target_figures(center, plus, minus, freq, vdd):
    band = int(center["band"])
    return {
        "kv_ghz_per_v": (plus["f"] - minus["f"]) / (2 * KV_STEP_V) / 1e9,
        "kdac_mhz_per_lsb": (freq[band, CODE_MAX] - freq[band, 0]) / CODE_MAX / 1e6,
        "ring_power_mw": -(center["iring"] + center["iaux"]) * vdd * 1000,
    }


def read_start(text):
    """Node voltages at the first time point of an ascii raw file, keyed in lower case.

    Internal device nodes (names holding #) and branch currents are left out.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:")
        first = lines.index("Values:") + 1
        variables = [lines[names + 1 + index].split()[1].lower() for index in range(count)]
        values = [float(lines[first].split()[1])]
        values += [float(line) for line in lines[first + 1:first + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimError("start state: unreadable raw file") from error
    if len(values) != count:
        raise spice.SimError(f"start state: {len(values)} of {count} values")
    nodes = {name[2:-1]: value for name, value in zip(variables, values)
             if name.startswith("v(") and "#" not in name}
    if not nodes:
        raise spice.SimError("start state holds no node voltages")
    return nodes


def card(kind, chosen):
    rows = [" ".join(chosen[index:index + 6]) for index in range(0, len(chosen), 6)]
    return f".{kind} " + "\n+ ".join(rows) + "\n"


def logic_presets(nodes):
    """.ic card that holds the logic nodes at the given voltages."""
    chosen = [f"v({name})={value:.6g}" for name, value in nodes.items() if LOGIC_NODES.fullmatch(name)]
    if not chosen:
        raise spice.SimError("start state holds none of the logic nodes")
    return card("ic", chosen)


def start_guess(nodes):
    """.nodeset card of every other node, so a draw's operating point starts next to the
    nominal one. The nodes that the deck sets itself are left out."""
    chosen = [f"v({name})={value:.6g}" for name, value in nodes.items()
              if not LOGIC_NODES.fullmatch(name) and not DECK_NODES.fullmatch(name)]
    if not chosen:
        raise spice.SimError("start state holds no node for the start guess")
    return card("nodeset", chosen)


def circuit(name, values, netlist, corner, seed=None, presets=""):
    text = deck.fill((HERE / name).read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError(f"{name} must include cells.sp once")
    text = text.replace(".include cells.sp", netlist)
    if presets:
        if text.count("\n.control\n") != 1:
            raise spice.SimError(f"{name} must hold one .control section")
        text = text.replace("\n.control\n", f"\n{presets}.control\n")
    return text if seed is None else mismatch.apply(text, corner.sigma, seed)


def start_state(tag, values, netlist, corner, workdir):
    """Nominal node voltages of a point at its operating point."""
    raw = workdir / "start.raw"
    raw.unlink(missing_ok=True)
    spice.run(circuit("point.sp", {**values, "snapshot": 1}, netlist, corner), workdir, f"{tag}_start")
    if not raw.exists():
        raise spice.SimError(f"{tag}_start wrote no start.raw")
    return read_start(raw.read_text())


def run_point(tag, values, netlist, corner, workdir, seed=None, presets="", retry=None):
    """One point; with retry (a lower window frequency), a window too short for the
    measures runs once more."""
    try:
        log = spice.run(circuit("point.sp", values, netlist, corner, seed, presets), workdir, tag)
    except spice.SimError as error:
        if retry is None or "measure" not in str(error):
            raise
        print(f"{tag}: window too short at {values['fest']} Hz, run again at {retry} Hz", file=sys.stderr)
        log = spice.run(circuit("point.sp", {**values, "fest": retry}, netlist, corner, seed, presets),
                        workdir, f"{tag}_again")
    rows = parse_points(log)
    if len(rows) != 1:
        raise spice.SimError(f"{tag}: {len(rows)} point lines")
    return rows[0][1]


def report(path, rows):
    lines = ["tag band code dv_v f_ghz drift_pct vring_v iring_ua iaux_ua iunit_ua"]
    for tag, r in rows:
        lines.append(f"{tag} {int(r['band'])} {int(r['code'])} {r['dv']:+.3f} {r['f'] / 1e9:.4f} "
                     f"{(r['fb'] - r['fa']) / r['f'] * 100:+.3f} {r['vr']:.4f} {-r['iring'] * 1e6:.1f} "
                     f"{-r['iaux'] * 1e6:.1f} {-r['iunit'] * 1e6:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = spice.corner()
    workdir = corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    netlist = corner.netlist.read_text()

    # BAND SWEEP
    sweep_text = circuit("sweep.sp", {}, netlist, corner)
    rows = parse_points(spice.run(sweep_text, workdir, "sweep"))
    table = sweep_table(rows)
    freq = {key: row["f"] for key, row in table.items()}
    values = range_figures(freq)

    # TARGET AND FIXED-CODE POINTS
    start = inside_start(table, *pick_target(freq))
    retry = f"{RETRY_SHARE * float(start['fest']):.4g}"
    points = {}
    for tag, dv in (("center", 0.0), ("plus", KV_STEP_V), ("minus", -KV_STEP_V)):
        points[tag] = run_point(tag, {**start, "dv": dv}, netlist, corner, workdir, retry=retry)
    start = inside_start(table, *MIDDLE)
    points["middle"] = run_point("middle", {**start, "dv": 0}, netlist, corner, workdir,
                                 retry=f"{RETRY_SHARE * float(start['fest']):.4g}")
    values.update(target_figures(points["center"], points["plus"], points["minus"], freq, corner.vdd))
    values["f_mid_ghz"] = points["middle"]["f"] / 1e9
    report(workdir / "ring_points.txt", rows + [(tag, row) for tag, row in points.items()])

    order = ("f_low_ghz", "f_high_ghz", "overlap_pct", "kv_ghz_per_v", "kdac_mhz_per_lsb", "ring_power_mw",
             "f_mid_ghz", "span_ratio", "band_step_pct", "dac_span_pct", "reach_margin_pct")
    for name in order:
        spice.figure(name, values[name])

    # RANGE END POINTS UNDER MISMATCH
    # The window of each draw starts below the nominal frequency, since a draw can run slow.
    ends = {}
    for tag, (band, code) in {"low": (0, 0), "high": (BANDS - 1, CODE_MAX)}.items():
        values = {"band": band, "code": code, "dv": 0, "fest": f"{DRAW_SHARE * freq[band, code]:.4g}",
                  "vstart": f"{table[band, code]['vr']:.4f}"}
        nodes = start_state(tag, values, netlist, corner, workdir)
        retry = f"{RETRY_SHARE * DRAW_SHARE * freq[band, code]:.4g}"
        ends[tag] = (values, logic_presets(nodes) + start_guess(nodes), retry)
    for seed in range(1, corner.samples + 1):
        seed_dir = workdir / f"seed{seed}"
        seed_dir.mkdir(parents=True, exist_ok=True)
        (seed_dir / "corner.sp").write_text(f".include {corner.header}\n")
        measured = {}
        for tag, (values, presets, retry) in ends.items():
            measured[tag] = run_point(f"seed{seed}_{tag}", values, netlist, corner, seed_dir, seed, presets, retry)
        spice.figure("f_low_ghz", measured["low"]["f"] / 1e9)
        spice.figure("f_high_ghz", measured["high"]["f"] / 1e9)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "ring bench")
