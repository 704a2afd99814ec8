#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, feed, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET_HZ = 4.8e9
KV_STEP_V = 0.02
CODE_MAX = 127
BANDS = 16
MIDDLE = (8, 64)
REACH_PCT = 6.25

# A point's two periods overlap by half and must agree this closely, or the point had not
# settled. The sweep deck runs such a point once more from the vring it reached.
SETTLE_PCT = 0.15
F_MIN_HZ, F_MAX_HZ = 0.5e9, 20e9

# A point's window is sized for a frequency range that holds its own, and it reaches the
# fourth crossing down to 0.95 of the range's low end. Inside a band the range is 5 %
# either side of the frequency interpolated by code, which covers the kv points, and a
# mismatch draw is allowed 5 % under and 10 % over the nominal point, so it is measured
# down to 10 % under it (the draws fell within 6.3 %). A point whose window still falls
# short runs once more with the low end at 0.7 of its first.
INSIDE_SHARE = 0.95
INSIDE_HIGH = 1.05
DRAW_SHARE = 0.95
DRAW_HIGH = 1.1
RETRY_SHARE = 0.7

# Step limit where 50 steps a period would be longer. Against 2.5 ps it reads band 0 0.2 %
# and band 15 0.25 % low. A run that stops with a time step too small runs again at 3 ps,
# from the band that stopped in the sweep.
STEP_LIMIT = "8e-12"
FINE_STEP = "3e-12"

# Source stepping sometimes diverges from one start of vring and not from one a millivolt
# away (ff, 0 C, with the dump holder's amplifier), so a point run again starts there.
NUDGE_V = -1e-3

# Logic nodes of the line inverters, the restorer outputs, the divider and the output buffer.
# A mismatch run presets them from the nominal operating point at the same point, because
# with offsets in these gates and latches the source stepping fails (ss and ff at 0 C,
# seeds 1 and 2). The bias, the filter and the restorer inputs are left to the operating
# point, so each draw starts from its own bias.
LOGIC_NODES = re.compile(r"xring\.(xlegs\.legb\d+|rn|rp)|xidac\.(seg\d+b|bin\db)|ck[pn]|divqb?|clk_outb?"
                         r"|xdiv\.\w+|xout\.\w+")

# Nodes that the point deck presets or guesses itself.
DECK_NODES = re.compile(r"xring\.[pn][1-4]|vring|vbp|vband")

POINT = re.compile(r"^POINT\s+(\w+)\s+(.*)$", re.M)
FIELDS = ("band", "code", "dv", "f", "fa", "fb", "tend", "tstop", "vr", "iring", "iaux", "iunit", "vx")


def parse_points(log):
    """Point lines of a log as (tag, row), each checked for a full window and a settled ring.

    vr is vring's mean over the window and vx its value at the last falling crossing of
    stage 4, where the next point starts.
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
        if drift > SETTLE_PCT:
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


def sweep_state(rows, band):
    """Start values of the sweep at band (1 or more), from the sweep rows of the bands
    below, as the sweep deck holds them when it reaches that band."""
    table = {(int(row["band"]), int(row["code"])): row for tag, row in rows if tag == "sweep"}
    need = [(b, code) for b in range(max(band - 2, 0), band) for code in (0, CODE_MAX)]
    if band < 1 or any(key not in table for key in need):
        raise spice.SimError(f"sweep cannot resume at band {band}: points below it are missing")
    below, below_max = table[band - 1, 0], table[band - 1, CODE_MAX]
    if band == 1:
        v0prev, low, high = below["vx"], below["f"], 1.15 * below["f"]
    else:
        step = below["f"] / table[band - 2, 0]["f"]
        v0prev = table[band - 2, 0]["vx"]
        low, high = max(0.97 * step * below["f"], below["f"]), 1.03 * step * below["f"]
    state = {"v0": below["vx"], "v0prev": v0prev, "v127": below_max["vx"], "f0": below["f"],
             "f127": below_max["f"], "span": below_max["f"] / below["f"], "flo0": low, "fhi0": high}
    return {key: f"{value:.10g}" for key, value in state.items()}


FAILED = re.compile(r"timestep too small|op failed|solution failed", re.I)


def failed_band(log, first):
    """The band at which a sweep failed, and its good rows before the failure.

    A transient that stops short says STOPPED with its band. A lost operating point says
    nothing of its own, so the failure is placed at the point after the last one whose
    line came before the first failure message."""
    stopped = re.search(r"^STOPPED (\d+) (\d+)\s*$", log, re.M)
    cut = FAILED.search(log)
    if cut is None and stopped is None:
        return None, []
    end = min(position for position in (cut.start() if cut else None, stopped.start() if stopped else None)
              if position is not None)
    rows = [(tag, row) for tag, row in parse_points(log[:end]) if tag == "sweep"]
    if stopped is not None and (cut is None or stopped.start() <= cut.start()):
        band = int(stopped.group(1))
    elif rows:
        last = rows[-1][1]
        band = int(last["band"]) + (1 if int(last["code"]) == CODE_MAX else 0)
    else:
        band = first
    return band, [(tag, row) for tag, row in rows if int(row["band"]) < band]


def run_sweep(netlist, corner, workdir):
    """Sweep rows. A sweep that stops with a time step too small or loses an operating
    point resumes at the band that failed, which runs at FINE_STEP with the default
    current tolerance, and then goes on as before."""
    rows, first, fine = [], 0, -1
    for attempt in range(BANDS + 1):
        values = {"first": first, "fine": fine, "nudge": NUDGE_V if fine >= 0 else 0, "maxstep": STEP_LIMIT}
        if first > 0:
            values.update(sweep_state(rows, first))
        tag = "sweep" if attempt == 0 else f"sweep_from{first}"
        try:
            log = spice.run(circuit("sweep.sp", values, netlist, corner), workdir, tag)
            return rows + parse_points(log)
        except spice.SimError as error:
            if failure(error, workdir, tag) != "step":
                raise
            log = (Path(workdir) / f"{tag}.log").read_text()
            band, good = failed_band(log, first)
            if band is None:
                raise
            if band == fine:
                raise spice.SimError(f"{tag}: band {band} failed again at {FINE_STEP} s") from error
            rows += good
            print(f"{tag}: band {band} failed, resumed there at {FINE_STEP} s", file=sys.stderr)
            first, fine = band, band
    raise spice.SimError("sweep did not finish")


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
    """vring start and window frequency range of a point inside a band, interpolated by
    code between the band's sweep points at codes 0 and CODE_MAX."""
    low, high = table[band, 0], table[band, CODE_MAX]
    share = code / CODE_MAX
    vstart = low["vx"] + share * (high["vx"] - low["vx"])
    middle = low["f"] + share * (high["f"] - low["f"])
    fest = max(low["f"], INSIDE_SHARE * middle)
    return {"band": band, "code": code, "fest": f"{fest:.4g}", "fhi": f"{INSIDE_HIGH * middle:.4g}",
            "vstart": f"{vstart:.4f}"}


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
    values = {**values, "snapshot": 1}
    try:
        spice.run(circuit("point.sp", values, netlist, corner), workdir, f"{tag}_start")
    except spice.SimError as error:
        if failure(error, workdir, f"{tag}_start") != "step":
            raise
        print(f"{tag}_start: no operating point, run again with the default current tolerance "
              f"and vring moved {NUDGE_V * 1e3:+.0f} mV", file=sys.stderr)
        again = {**values, "safe": 1, "vstart": f"{float(values['vstart']) + NUDGE_V:.4f}"}
        spice.run(circuit("point.sp", again, netlist, corner), workdir, f"{tag}_start_again")
    if not raw.exists():
        raise spice.SimError(f"{tag}_start wrote no start.raw")
    return read_start(raw.read_text())


def failure(error, workdir, tag):
    """Why a point run failed: 'step' for a time step too small or a lost operating point,
    'window' for a measure out of its window, None otherwise. A stopped transient also
    fails its measures, so the log is searched for the step failure first."""
    log = Path(workdir) / f"{tag}.log"
    text = str(error) + "\n" + (log.read_text() if log.exists() else "")
    if FAILED.search(text):
        return "step"
    if re.search(r"error: measure", text, re.I):
        return "window"
    return None


def run_point(tag, values, netlist, corner, workdir, seed=None, presets="", retry=None):
    """One point at STEP_LIMIT. A transient that stops with a time step too small, or an
    operating point that is lost, runs once more at FINE_STEP with the default current
    tolerance, and with retry (a lower window frequency) a window too short for the
    measures runs once more."""
    values = {"maxstep": STEP_LIMIT, **values}
    try:
        log = spice.run(circuit("point.sp", values, netlist, corner, seed, presets), workdir, tag)
    except spice.SimError as error:
        kind = failure(error, workdir, tag)
        if kind == "step":
            print(f"{tag}: time step too small or no operating point at {values['maxstep']} s, run again at "
                  f"{FINE_STEP} s with the default current tolerance", file=sys.stderr)
            again = {**values, "maxstep": FINE_STEP, "safe": 1}
            if "vstart" in values:
                again["vstart"] = f"{float(values['vstart']) + NUDGE_V:.4f}"
        elif kind == "window" and retry is not None:
            print(f"{tag}: window too short at {values['fest']} Hz, run again at {retry} Hz", file=sys.stderr)
            again = {**values, "fest": retry}
        else:
            raise
        log = spice.run(circuit("point.sp", again, netlist, corner, seed, presets), workdir, f"{tag}_again")
    rows = parse_points(log)
    if len(rows) != 1:
        raise spice.SimError(f"{tag}: {len(rows)} point lines")
    return {**rows[0][1], "log": log}


def report(path, rows):
    lines = ["tag band code dv_v f_ghz drift_pct vring_v vcross_v iring_ua iaux_ua iunit_ua"]
    for tag, r in rows:
        lines.append(f"{tag} {int(r['band'])} {int(r['code'])} {r['dv']:+.3f} {r['f'] / 1e9:.4f} "
                     f"{(r['fb'] - r['fa']) / r['f'] * 100:+.3f} {r['vr']:.4f} {r['vx']:.4f} "
                     f"{-r['iring'] * 1e6:.1f} {-r['iaux'] * 1e6:.1f} {-r['iunit'] * 1e6:.2f}")
    path.write_text("\n".join(lines) + "\n")


CLOCK = re.compile(r"^CLOCK point (\S+) (\S+)\s*$", re.M)
FEED = re.compile(r"^FEED (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
HOP = re.compile(r"^HOP (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
HOP_END = re.compile(r"^HOPEND (\S+)\s*$", re.M)
TAU_SPAN = 5
HOP_WINDOW = 180e-9
HOP_FILTER_STEP = 1e-3
HOP_STOP = 402e-9


def numbers(pattern, log, what):
    """The numbers of the one line of a log that pattern matches."""
    found = pattern.findall(log)
    if len(found) != 1:
        raise spice.SimError(f"{what}: {len(found)} result lines")
    try:
        values = [float(value) for value in (found[0] if isinstance(found[0], tuple) else (found[0],))]
    except ValueError as error:
        raise spice.SimError(f"{what}: unparsed result line") from error
    if not all(value == value for value in values):
        raise spice.SimError(f"{what}: result holds nan")
    return values


def clock_edges(log):
    """ckp's 20 to 80 % rise and fall times in s at a point."""
    rise, fall = numbers(CLOCK, log, "restorer edges")
    if not 0 < rise < 1e-9 or not 0 < fall < 1e-9:
        raise spice.SimError(f"restorer edges {rise:.3g} and {fall:.3g} s are not edges")
    return rise, fall


def run_feed(center, plus, minus, netlist, corner, workdir):
    """Oscillator gain, feed jitter and contributors at the 4.8 GHz setting."""
    raw = workdir / "feed.raw"
    raw.unlink(missing_ok=True)
    (workdir / "feedop.raw").unlink(missing_ok=True)
    values = {"band": int(center["band"]), "code": int(center["code"]), "vhold": f"{center['vr']:.6f}",
              "dv": KV_STEP_V}
    log = spice.run(circuit("feed.sp", values, netlist, corner), workdir, "feed")
    i_plus, i_minus, i_zero, filter_node = numbers(FEED, log, "feed currents")
    kico = feed.kico_hz_per_a(plus["f"], minus["f"], i_plus, i_minus)
    if not raw.exists():
        raise spice.SimError("feed wrote no feed.raw")
    names, data = feed.read_raw(raw.read_text())
    jitter, devices, blocks = feed.feed_jitter(names, data, kico)
    state = workdir / "feedop.raw"
    if not state.exists():
        raise spice.SimError("feed wrote no feedop.raw")
    nodes = read_start(state.read_text())
    return {"kico": kico, "jitter": jitter, "devices": devices, "blocks": blocks, "current": i_zero,
            "filter": filter_node, "nodes": nodes}


def hop_deck(text, low):
    """The hop deck with line low joined to the stepped source in place of its own."""
    static = f"Vleg{low} leg{low}src 0 {{vdd*above(lo,{low})}}\nRleg{low} leg{low}src leg{low} 1k\n"
    if text.count(static) != 1 or text.count("stepline") != 2:
        raise spice.SimError(f"hop deck has no single line {low} to step")
    return text.replace(static, "").replace("stepline", f"leg{low}")


def run_hop(center, filter_node, nodes, netlist, corner, workdir):
    """Charge of a band step up and down next to the 4.8 GHz setting, in C, as
    {direction: (total, fast, filter)}, with the lower band and the filter time constant."""
    low = min(int(center["band"]), BANDS - 2)
    data_path = workdir / "hop.txt"
    data_path.unlink(missing_ok=True)
    values = {"lo": low, "code": int(center["code"]), "vhold": f"{center['vr']:.6f}", "vfilt": f"{filter_node:.9f}"}
    # The feed deck's operating point is the hop deck's before its first step, and as a
    # start guess it carries the hop deck's operating point through where source stepping
    # alone failed (ss, 0 C).
    guess = card("nodeset", [f"v({name})={value:.9g}" for name, value in nodes.items()])
    log = spice.run(hop_deck(circuit("hop.sp", values, netlist, corner, presets=guess), low), workdir, "hop")
    tau, resistance, _, i_plus, i_minus = numbers(HOP, log, "hop filter node")
    (tend,) = numbers(HOP_END, log, "hop end")
    if tend < HOP_STOP * (1 - 1e-6):
        raise spice.SimError(f"hop transient stopped at {tend:.4g} s of {HOP_STOP:.4g} s")
    gain = (i_plus - i_minus) / (2 * HOP_FILTER_STEP)
    data = spice.read_wrdata(data_path)
    line = f"v(leg{low})"
    if any(name not in data for name in ("i(vhold)", "i(vfilt)", line)):
        raise spice.SimError("hop data lacks the held currents or the stepped line")
    charges = {}
    for tag, rising in (("up", True), ("down", False)):
        charges[tag] = feed.hop_charge(data["time"], data["i(vhold)"], data["i(vfilt)"], data[line],
                                       corner.vdd / 2, rising, HOP_WINDOW, gain, resistance, TAU_SPAN)
    return low, tau, charges


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    corner = spice.corner()
    workdir = corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    netlist = corner.netlist.read_text()

    # BAND SWEEP
    spent = {}
    mark = cpu_seconds()
    rows = run_sweep(netlist, corner, workdir)
    spent["sweep"], mark = cpu_seconds() - mark, cpu_seconds()
    table = sweep_table(rows)
    freq = {key: row["f"] for key, row in table.items()}
    values = range_figures(freq)

    # TARGET AND FIXED-CODE POINTS
    start = inside_start(table, *pick_target(freq))
    retry = f"{RETRY_SHARE * float(start['fest']):.4g}"
    points = {}
    for tag, dv in (("center", 0.0), ("plus", KV_STEP_V), ("minus", -KV_STEP_V)):
        points[tag] = run_point(tag, {**start, "dv": dv}, netlist, corner, workdir, retry=retry)
    rise, fall = clock_edges(points["center"]["log"])
    start = inside_start(table, *MIDDLE)
    points["middle"] = run_point("middle", {**start, "dv": 0}, netlist, corner, workdir,
                                 retry=f"{RETRY_SHARE * float(start['fest']):.4g}")
    values.update(target_figures(points["center"], points["plus"], points["minus"], freq, corner.vdd))
    values["f_mid_ghz"] = points["middle"]["f"] / 1e9
    values["unit_ua"] = -points["center"]["iunit"] * 1e6
    values["vring_top_v"] = table[BANDS - 1, CODE_MAX]["vr"]
    values["ck_rise_ps"], values["ck_fall_ps"] = rise * 1e12, fall * 1e12
    report(workdir / "ring_points.txt", rows + [(tag, row) for tag, row in points.items()])
    spent["points"], mark = cpu_seconds() - mark, cpu_seconds()

    # CURRENT FEED AND BAND STEP
    center = points["center"]
    fed = run_feed(center, points["plus"], points["minus"], netlist, corner, workdir)
    spent["feed"], mark = cpu_seconds() - mark, cpu_seconds()
    values["kico_ghz_per_ma"] = fed["kico"] / 1e12
    values["feed_jitter_ps"] = fed["jitter"] * 1e12
    low, tau, charges = run_hop(center, fed["filter"], fed["nodes"], netlist, corner, workdir)
    spent["hop"], mark = cpu_seconds() - mark, cpu_seconds()
    values["hop_charge_fc"] = abs(feed.worst([total for total, _, _ in charges.values()])) * 1e15
    print(f"ring bench: 4.8 GHz setting band {int(center['band'])} code {int(center['code'])}, vring "
          f"{center['vr']:.4f} V, {fed['current'] * 1e6:.1f} uA held", file=sys.stderr)
    largest = list(fed["devices"].items())[:3]
    print("ring bench: feed jitter " + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in
                                                 fed["blocks"].items())
          + "; largest devices " + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in largest),
          file=sys.stderr)
    print(f"ring bench: band {low} to {low + 1} and back, filter time constant {tau * 1e9:.0f} ns, charge " +
          " and ".join(f"{total * 1e15:+.3f} fC {tag} ({fast * 1e15:+.3f} fast, {slow * 1e15:+.3f} through the filter)"
                       for tag, (total, fast, slow) in charges.items()), file=sys.stderr)

    order = ("f_low_ghz", "f_high_ghz", "overlap_pct", "kv_ghz_per_v", "kdac_mhz_per_lsb", "ring_power_mw",
             "f_mid_ghz", "span_ratio", "band_step_pct", "dac_span_pct", "reach_margin_pct", "kico_ghz_per_ma",
             "unit_ua", "vring_top_v", "ck_rise_ps", "ck_fall_ps", "feed_jitter_ps", "hop_charge_fc")
    for name in order:
        spice.figure(name, values[name])

    # RANGE END POINTS UNDER MISMATCH
    ends = {}
    for tag, (band, code) in {"low": (0, 0), "high": (BANDS - 1, CODE_MAX)}.items():
        values = {"band": band, "code": code, "dv": 0, "fest": f"{DRAW_SHARE * freq[band, code]:.4g}",
                  "fhi": f"{DRAW_HIGH * freq[band, code]:.4g}", "vstart": f"{table[band, code]['vx']:.4f}"}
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
    spent["draws"] = cpu_seconds() - mark
    print(f"ring bench: ngspice cpu {cpu_seconds():.1f} s (" + ", ".join(f"{name} {value:.1f}" for name, value in
                                                             spent.items()) + ")", file=sys.stderr)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "ring bench")
