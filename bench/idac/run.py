#!/usr/bin/env python3
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CODES = 128
SEGMENTS = 15
BINARY_BITS = 3

# The band of 4.8 GHz at tt, with vring's running level there at each corner (the ring's
# point deck at band 10, code 64, read 0.406, 0.408 and 0.404 V).
BAND = 10
VLOAD = {"tt": 0.41, "ss": 0.41, "ff": 0.40}

# DC POINTS
CODE = re.compile(r"^CODE\s+(.*)$", re.M)
# When source stepping fails, ngspice falls back to a pseudo-transient and reports its last
# point as the operating point. That point is not settled (0.12 LSB off at ff, seed 1, code 127).
FALLBACK = re.compile(r"^.*transient op started.*$", re.I | re.M)
# Lines that a failed operating point leaves in the log. Its code is then read again with
# the next solver setting.
OP_FAILURE = re.compile(r"^(Error: Transient op failed.*|Error: The operating point could not be simulated.*"
                        r"|doAnalyses: OP: +Timestep too small.*|op simulation\(s\) aborted"
                        r"|Error: RHS \"v\(dump\) - v\(vring\)\" invalid|Error: &offset: no such variable\.)\s*$",
                        re.M)
# Solver settings of the DC points, in order. KLU is the faster, and sparse found the two
# points where it met a singular pivot (ss at 0 C, seed 5, code 120; ff with R high, seed 3,
# code 64).
DC_OPTIONS = ("klu noopiter rshunt=1e12", "sparse noopiter rshunt=1e12")
READ = (0, 1, 2, 4) + tuple(range(8, 128, 8))
CHECKS = (7, 63, 127)
# A code read whole must match the sum of its cells this closely, in LSB.
SUM_TOLERANCE_LSB = 0.05
# No code moves the bias or the replica, so vbp and vband must agree this closely over the
# codes. A wider spread means the operating point found the bias in another state.
BIAS_TOLERANCE_V = 1e-3

# GLITCH RUN
# Binary steps in the first segment, with the carry into bit 2 both ways, then every segment
# boundary up and down. The steps between boundaries (7 to 15 and so on) move one line.
GLITCH_CODES = (1, 2, 3, 4, 3, 4, 5, 6, 7, 8, 7) + tuple(
    code for segment in range(2, SEGMENTS + 1) for code in (8 * segment - 1, 8 * segment, 8 * segment - 1))
FIRST_EDGE = 2e-9
STEP_TIME = 3e-9
LINE_EDGE = 15e-12
# The charge of a step is counted from GUARD before its edge to GUARD before the next edge.
# The currents before and after it are the means over the last AVERAGE of each side.
GUARD = 50e-12
AVERAGE = 0.25e-9
# The mean current over the last two AVERAGE windows of a step must agree this closely, or
# the step had not settled. For a tail of up to 0.5 ns this leaves the charge within 0.01 fC.
SETTLED_A = 1e-9
# Step limits of the glitch run. ngspice can land a step a few hundred ULPs short of a line
# edge and then fail at the edge with a time step too small, so a run that stops that way
# runs once more at the second limit. Against a 1 ps limit the boundary steps move by
# 0.006 fC at 4.7 ps.
GLITCH_STEPS = ("4.7e-12", "3.1e-12")
STEP_ABORT = re.compile(r"timestep too small", re.I)


def read_points(log):
    """Points of the CODE lines of a log, and the codes whose operating point failed.

    A point is (DAC current, gm current, vbp, vband, dump less vring, vband unit current),
    in A and V, with the unit current taken as it leaves its source. A code failed when its
    line is empty or its operating point came from the pseudo-transient.
    """
    failed = re.search(r"^.*(error: measure|=\s*failed).*$", log, re.I | re.M)
    if failed:
        raise spice.SimError(f"measure: {failed.group(0).strip()}")
    points, missed, fallback = {}, set(), False
    for line in log.splitlines():
        if FALLBACK.match(line):
            fallback = True
        match = CODE.match(line)
        if match is None:
            continue
        values = match.group(1).split()
        try:
            code = int(values[0])
            numbers = [float(value) for value in values[1:]]
        except (ValueError, IndexError) as error:
            raise spice.SimError(f"unparsed code line: {line}") from error
        if code in points or code in missed:
            raise spice.SimError(f"code {code} read twice")
        if not numbers or fallback:
            missed.add(code)
        elif len(numbers) != 6 or not np.isfinite(numbers).all():
            raise spice.SimError(f"unparsed code line: {line}")
        else:
            current, gm, vbp, vband, dump, unit = numbers
            points[code] = (current, gm, vbp, vband, dump, -unit)
        fallback = False
    return points, missed


def points_with_retries(run, codes=READ + CHECKS, settings=DC_OPTIONS):
    """Points of every code, each code read with the first solver setting under which its
    operating point converged. run(codes, options) returns the log of one DC run."""
    points, left = {}, list(codes)
    for options in settings:
        found, _ = read_points(run(left, options))
        points.update((code, point) for code, point in found.items() if code in left)
        left = [code for code in left if code not in found]
        if not left:
            return points
    raise spice.SimError(f"codes {left} found no operating point with any solver setting")


def split(points):
    """DAC currents, gm currents, (vbp, vband), dump offsets and unit currents by code; a
    code read not at all raises."""
    missing = sorted(set(READ + CHECKS) - set(points))
    if missing:
        raise spice.SimError(f"codes {missing} were not read")
    idac = {code: point[0] for code, point in points.items()}
    igm = {code: point[1] for code, point in points.items()}
    bias = {code: (point[2], point[3]) for code, point in points.items()}
    offset = {code: point[4] for code, point in points.items()}
    unit = {code: point[5] for code, point in points.items()}
    return idac, igm, bias, offset, unit


def with_codes(text, codes, options):
    """The DC deck reading only the given codes with the given solver options."""
    lines = text.splitlines()
    loops = [index for index, line in enumerate(lines) if line.startswith("foreach code ")]
    settings = [index for index, line in enumerate(lines) if line.startswith(".options ")]
    if len(loops) != 1 or len(settings) != 1:
        raise spice.SimError("the DC deck must hold one code loop and one options line")
    lines[loops[0]] = "foreach code " + " ".join(str(code) for code in codes)
    lines[settings[0]] = ".options " + options
    return "\n".join(lines) + "\n"


def check_bias(bias):
    """Spread of vbp and of vband over the codes read, in V; a spread over
    BIAS_TOLERANCE_V raises, naming the codes at both ends."""
    spreads = []
    for index, name in enumerate(("vbp", "vband")):
        levels = {code: pair[index] for code, pair in bias.items()}
        low, high = min(levels, key=levels.get), max(levels, key=levels.get)
        spread = levels[high] - levels[low]
        if spread > BIAS_TOLERANCE_V:
            raise spice.SimError(f"{name} is {levels[low]:.4f} V at code {low} and {levels[high]:.4f} V "
                                 f"at code {high}: the bias has more than one operating point")
        spreads.append(spread)
    return tuple(spreads)


def compose(idac):
    """Current of every code from the cells and segments read alone.

    The cells share only the reference gate and the held output, so at DC each code's
    current is the segments' current at its multiple of 8 plus its binary cells.
    """
    cells = [idac[1 << bit] - idac[0] for bit in range(3)]
    codes = np.arange(CODES)
    return np.array([idac[8 * (code // 8)] + sum(cells[bit] for bit in range(3) if code >> bit & 1)
                     for code in codes])


def check_sum(idac, currents, lsb):
    worst = max(abs(currents[code] - idac[code]) / lsb for code in CHECKS)
    if worst > SUM_TOLERANCE_LSB:
        raise spice.SimError(f"codes read whole differ from their cells by {worst:.3f} LSB")
    return worst


def steps(currents):
    """Worst step less 1 LSB (signed, in LSB), the count of falling steps, and the LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.isfinite(currents).all():
        raise spice.SimError("a step needs two or more finite currents")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise spice.SimError(f"full scale {currents[-1] - currents[0]:.3g} A is not positive")
    dnl = np.diff(currents) / lsb - 1
    worst = dnl[np.argmax(np.abs(dnl))]
    return float(worst), int((np.diff(currents) < 0).sum()), float(lsb)


def balance(gm_currents, lsb):
    """Mean gm output current over the codes read, in DAC LSB, positive into vring."""
    return float(np.mean(list(gm_currents)) / lsb)


def worst_offset(offsets):
    """The dump node's offset from vring of largest magnitude, signed, in V."""
    values = np.asarray(list(offsets), dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise spice.SimError("no finite dump offset to read")
    return float(values[np.argmax(np.abs(values))])


def lines_of(code):
    """Levels (0 or 1) of the segment and binary lines of a code, keyed by line name."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is not a 7-bit code")
    levels = {f"seg{segment}": int(code // 8 > segment) for segment in range(SEGMENTS)}
    levels.update({f"bin{bit}": code >> bit & 1 for bit in range(BINARY_BITS)})
    return levels


def edges_of(codes, first=FIRST_EDGE, spacing=STEP_TIME):
    """Edge time of each step of a code sequence, one fewer than the codes."""
    return first + spacing * np.arange(len(codes) - 1)


def step_sources(codes, edges, ramp=LINE_EDGE):
    """Sources of the code lines that step through the codes, each line's ramp centred on
    its step's edge, behind 1 kOhm."""
    if len(edges) != len(codes) - 1 or np.any(np.diff(edges) <= ramp):
        raise ValueError("each step needs one edge, later than the last edge by more than a ramp")
    start = lines_of(codes[0])
    text = []
    for name, level in start.items():
        points = [(0.0, level)]
        for code, edge in zip(codes[1:], edges):
            new = lines_of(code)[name]
            if new != points[-1][1]:
                points += [(edge - ramp / 2, points[-1][1]), (edge + ramp / 2, new)]
        wave = " ".join(f"{when:.6e} {{{value}*vdd}}" for when, value in points)
        text.append(f"V{name} {name}_in 0 PWL({wave})\nR{name} {name}_in {name} 1k")
    return "\n".join(text) + "\n"


def glitch_charge(time, current, edge, stop, guard=GUARD, average=AVERAGE):
    """Net charge of a step, less the ideal step of the current at its edge, in C.

    The charge is counted from edge - guard to stop. The ideal step holds the mean current
    of the last average before edge - guard until the edge and the mean of the last average
    before stop from then on. Returns the charge, the currents before and after, and the
    change of the mean current between the last two averages before stop.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise spice.SimError("time and current must be equal 1-D arrays of two or more points")
    if not (np.isfinite(time).all() and np.isfinite(current).all()):
        raise spice.SimError("the current holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise spice.SimError("time is not increasing")
    start = edge - guard
    if not (guard > 0 and average > 0 and start - average >= time[0] and stop <= time[-1]
            and stop - 2 * average >= edge):
        raise spice.SimError(f"the window of the step at {edge:.4g} s does not fit the run")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])

    def counted(begin, end):
        return float(np.interp(end, time, charge) - np.interp(begin, time, charge))

    before = counted(start - average, start) / average
    after = counted(stop - average, stop) / average
    drift = after - counted(stop - 2 * average, stop - average) / average
    net = counted(start, stop) - before * (stop - start) - (after - before) * (stop - edge)
    return net, before, after, drift


def glitches(time, current, codes, edges):
    """(from, to, charge, current step, drift) of every step of the sequence; a step whose
    mean current still drifts by more than SETTLED_A raises."""
    ends = np.append(edges[1:], time[-1] + GUARD) - GUARD
    rows = []
    for index, (edge, stop) in enumerate(zip(edges, ends)):
        net, before, after, drift = glitch_charge(time, current, edge, stop)
        if abs(drift) > SETTLED_A:
            raise spice.SimError(f"step {codes[index]} to {codes[index + 1]} had not settled: its current "
                                 f"moved {drift * 1e9:+.2f} nA over its last {AVERAGE * 1e9:.2f} ns")
        rows.append((codes[index], codes[index + 1], net, after - before, drift))
    return rows


def worst_glitch(rows):
    """The row of largest charge by magnitude."""
    if not rows:
        raise spice.SimError("no step to judge")
    return max(rows, key=lambda row: abs(row[2]))


def running_level(process):
    if process not in VLOAD:
        raise spice.SimError(f"no running level of vring for process {process}")
    return VLOAD[process]


def filled(name, netlist, values):
    """A deck of this folder with its parameters set and the cells inlined."""
    text = deck.fill((HERE / name).read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError(f"{name} must include cells.sp once")
    return text.replace(".include cells.sp", netlist)


def dc_seed(netlist, corner, seed):
    workdir = corner.workdir / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    values = {"band": BAND, "vload": running_level(corner.process)}
    text = mismatch.apply(filled("dac.sp", netlist, values), corner.sigma, seed)

    def run(codes, options):
        name = f"dac{DC_OPTIONS.index(options)}"
        return spice.run(with_codes(text, codes, options), workdir, name, ignore=OP_FAILURE)

    read, igm, bias, offsets, units = split(points_with_retries(run))
    check_bias(bias)
    currents = compose(read)
    worst, negative, lsb = steps(currents)
    check_sum(read, currents, lsb)
    gm_lsb = balance(igm.values(), lsb)
    np.savetxt(workdir / "codes.txt", np.column_stack([np.arange(CODES), currents]),
               header="code idac_a", fmt=["%d", "%.6e"])
    return worst, negative, lsb, currents, gm_lsb, bias[0], worst_offset(offsets.values()), units[0]


def glitch_run(netlist, corner):
    """Charge rows of the code sequence, without mismatch."""
    workdir = corner.workdir / "glitch"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    edges = edges_of(GLITCH_CODES)
    (workdir / "steps.sp").write_text(step_sources(GLITCH_CODES, edges))
    tstop = edges[-1] + STEP_TIME
    for attempt, tmax in enumerate(GLITCH_STEPS):
        values = {"band": BAND, "vload": running_level(corner.process), "tstop": f"{tstop:g}", "tmax": tmax}
        (workdir / "glitch.txt").unlink(missing_ok=True)
        try:
            spice.run(filled("glitch.sp", netlist, values), workdir, "glitch", tstop=tstop, wrdata="glitch.txt")
            break
        except spice.SimError as error:
            if attempt + 1 == len(GLITCH_STEPS) or not STEP_ABORT.search(str(error)):
                raise
            print(f"# idac: glitch run stopped at a {tmax} s limit, run again at {GLITCH_STEPS[attempt + 1]} s",
                  flush=True)
    data = spice.read_wrdata(workdir / "glitch.txt")
    into_vring = data["i(vring)"] + data["i(vdacout)"] + data["i(vgmout)"]
    rows = glitches(data["time"], into_vring, GLITCH_CODES, edges)
    dac_rows = glitches(data["time"], data["i(vdacout)"], GLITCH_CODES, edges)
    return rows, dac_rows, tmax


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = spice.corner()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    started = time.monotonic()

    # MISMATCH SEEDS AT DC
    rows = ["seed lsb_ua fs_ua lsb_per_unit dnl_worst_lsb negative_steps gm_balance_lsb dump_offset_mv vbp_v vband_v"]
    offsets = []
    for seed in range(1, corner.samples + 1):
        worst, negative, lsb, currents, gm_lsb, (vbp, vband), offset, unit = dc_seed(netlist, corner, seed)
        offsets.append(offset)
        rows.append(f"{seed} {lsb * 1e6:.4f} {(currents[-1] - currents[0]) * 1e6:.2f} {lsb / unit:.5f} "
                    f"{worst:+.3f} {negative} {gm_lsb:+.2f} {offset * 1e3:+.2f} {vbp:.4f} {vband:.4f}")
        spice.figure("dnl_worst_lsb", worst)
        spice.figure("negative_steps", negative, "{:d}")
        spice.figure("gm_balance_lsb", gm_lsb)
    (corner.workdir / "dac_seeds.txt").write_text("\n".join(rows) + "\n")
    spice.figure("dump_offset_mv", worst_offset(offsets) * 1e3)
    dc_cpu = cpu_seconds()

    # GLITCH
    glitch_rows, dac_rows, tmax = glitch_run(netlist, corner)
    table = ["from to charge_fc dac_charge_fc step_ua drift_na"]
    for (first, second, net, step, drift), dac in zip(glitch_rows, dac_rows):
        table.append(f"{first} {second} {net * 1e15:+.4f} {dac[2] * 1e15:+.4f} {step * 1e6:+.4f} {drift * 1e9:+.3f}")
    (corner.workdir / "glitch_steps.txt").write_text("\n".join(table) + "\n")
    first, second, net, _, _ = worst_glitch(glitch_rows)
    print(f"# idac: worst glitch {net * 1e15:+.4f} fC at code {first} to {second}, step limit {tmax} s", flush=True)
    spice.figure("glitch_fc", net * 1e15)

    total = cpu_seconds()
    print(f"# idac: {total:.0f} s cpu ({dc_cpu:.0f} s at DC over {corner.samples} seeds, "
          f"{total - dc_cpu:.0f} s in the glitch run), {time.monotonic() - started:.0f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "idac bench")
