#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, measure, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent

BANDS = (15, 0)
CODE = 64
RAMP_TIME = 10e-9
SUPPLY_READY = 0.9 * RAMP_TIME  # linear ramp
RAMP_STOP = 150e-9
RELEASE_STOP = 30e-9
MAX_STEP = 4e-12
RELEASE = 3e-9

PERIODS = 8
PERIOD_TOLERANCE = 0.20
SWING = 0.10

# The transient pauses at each check and stops once ckp has run full swing at a steady
# rate over two adjacent windows, because a running ring costs about 2 s of CPU per ns.
# The longer window pairs serve the lower band and slow corners.
WINDOWS = (1.2e-9, 1.8e-9, 3.0e-9, 5.0e-9)
CHECK_STEP = 0.5e-9
CHECK_EDGES = 5
FIRST_CHECK = {"ramp": SUPPLY_READY + 2 * WINDOWS[0], "release": RELEASE + 2 * WINDOWS[0]}
STOP = {"ramp": RAMP_STOP, "release": RELEASE + RELEASE_STOP}
NOT_STARTED = {"ramp": RAMP_STOP, "release": RELEASE_STOP}
REFERENCE = {"ramp": SUPPLY_READY, "release": RELEASE}
RETRIES = 2
RETRY_DELAY = 3e-9
SAVED = ("v(ckp)", "v(vbn)", "v(vdd)", "v(xring.n1)", "v(xring.p1)")
FIGURE = {"ramp": "ramp_start_ns", "release": "latch_start_ns"}

END = re.compile(r"^END (\S+) (\S+) (\S+)\s*$", re.M)
# A pause prints its breakpoint and then a doAnalyses line, which after an operating
# point found by source stepping repeats the stale gmin message instead of "pause requested".
PAUSE = re.compile(r"^(\d+ ?: condition met: stop .*\n)doAnalyses: .*$", re.M)


class Unsettled(spice.SimError):
    pass


class NotStarted(spice.SimError):
    pass


def circuit(corner, netlist, band, case, seed, step=MAX_STEP):
    """The case's deck at this band, with the cells inlined and this seed's mismatch."""
    values = {"band": band, "code": CODE, "tmax": f"{step:g}", "tstop": f"{STOP[case]:g}"}
    if case == "release":
        values["trelease"] = f"{RELEASE:g}"
    else:
        values["tramp"] = f"{RAMP_TIME:g}"
    text = deck.fill((HERE / f"{case}.sp").read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError(f"{case}.sp must include cells.sp once")
    text = text.replace(".include cells.sp", netlist)
    return mismatch.apply(text, corner.sigma, seed)


def settle_checks():
    lines = []
    for window in WINDOWS:
        lines.append(f"""  let late = time[1, n - 1] gt (tnow - {window:g})
  let early = (time[1, n - 1] gt (tnow - {2 * window:g}))*(1 - late)
  let rise_late = mean(rise*late)*(n - 1)
  let rise_early = mean(rise*early)*(n - 1)
  let fall_late = mean(fall*late)*(n - 1)
  let fall_early = mean(fall*early)*(n - 1)
  if min(rise_late, rise_early) gt {CHECK_EDGES - 0.5}
    if abs(rise_late - rise_early) lt 1.5
      if abs(fall_late - rise_late) lt 1.5
        if abs(fall_early - rise_early) lt 1.5
          let settled = 1
        end
      end
    end
  end""")
    return "\n".join(lines)


def transient(corner, tag, case, first_check, step=MAX_STEP):
    stop = STOP[case]
    high, low = 0.9 * corner.vdd, 0.1 * corner.vdd
    # The checks are counted, and a transient that stops advancing (an aborted
    # run) ends the loop, so the session cannot hang.
    checks = int(np.ceil((stop - first_check) / CHECK_STEP)) + 2
    return f"""source {tag}.cir
let check = {first_check:g}
stop when time > $&check
tran {step:g} {stop:g} 0 {step:g} uic
let tnow = time[length(time) - 1]
let settled = 0
let count = 0
let last = -1
while tnow < {stop * (1 - 1e-9):g}
  if count ge {checks}
    break
  end
  if tnow le last
    break
  end
  let count = count + 1
  let last = tnow
  let n = length(time)
  let high = v(ckp) gt {high:.4f}
  let low = v(ckp) lt {low:.4f}
  let rise = high[1, n - 1]*(1 - high[0, n - 2])
  let fall = low[1, n - 1]*(1 - low[0, n - 2])
{settle_checks()}
  if settled gt 0
    break
  end
  let check = check + {CHECK_STEP:g}
  delete all
  stop when time > $&check
  resume
  let tnow = time[length(time) - 1]
end
delete all
echo "END {tag} $&tnow $&settled"
wrdata {tag}.txt {' '.join(SAVED)}
destroy all
remcirc
"""


def session(corner, tags, step=MAX_STEP):
    runs = "\n".join(transient(corner, tag, case, first, step) for tag, case, first in tags)
    return f"""Goovan start-up bench
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{runs}
quit 0
.endc
.end
"""


def simulate(deck, workdir, name):
    """spice.run for a transient that pauses at breakpoints."""
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = spice._spiceinit_dir(workdir)
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired as exc:
        raise spice.SimError(f"{name}: ngspice did not finish in 3600 s") from exc
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise spice.SimError(f"{name}: ngspice exit {proc.returncode}, see {name}.log")
    checked = PAUSE.sub(r"\1", log)
    for pattern in spice.ERROR_PATTERNS:
        hit = pattern.search(checked)
        if hit:
            line = checked[hit.start():checked.find("\n", hit.start())]
            raise spice.SimError(f"{name}: {line.strip()}")
    return log


def load(path):
    try:
        data = spice.read_wrdata(path)
    except ValueError as error:
        raise spice.SimError(f"{Path(path).name}: {error}") from error
    for key in ("time", "v(ckp)"):
        if key not in data:
            raise spice.SimError(f"{Path(path).name} holds no {key}")
    return data


def ring_start(time, ckp, vdd):
    """Time of the first rising edge of ckp that begins PERIODS full-swing periods
    within PERIOD_TOLERANCE of the final period, or None.

    The final period is the median of the last PERIODS periods, and those must
    themselves qualify and reach the end of the run, so a ring that is not running
    steadily at the end reads as not started.
    """
    try:
        edges = measure.crossings(time, ckp, vdd / 2, "rise")
    except measure.MeasureError as error:
        raise spice.SimError(f"ckp: {error}") from error
    if edges.size < PERIODS + 1:
        return None
    bounds = np.searchsorted(time, edges)
    lowest = np.minimum.reduceat(ckp, bounds)[:-1]
    highest = np.maximum.reduceat(ckp, bounds)[:-1]
    full = (lowest <= SWING * vdd) & (highest >= (1 - SWING) * vdd)
    periods = np.diff(edges)
    final = np.median(periods[-PERIODS:])
    good = full & (np.abs(periods / final - 1) <= PERIOD_TOLERANCE)
    if not good[-PERIODS:].all() or time[-1] - edges[-1] > 2 * final:
        return None
    for index in range(good.size - PERIODS + 1):
        if good[index:index + PERIODS].all():
            return float(edges[index])
    return None


def start_ns(data, vdd, case, tend, settled):
    """Start time from the reference instant in ns. A ring that has not started
    by the end of the run raises NotStarted."""
    stop = STOP[case]
    if data["time"][-1] < min(tend, stop) * (1 - 1e-6):
        raise spice.SimError(f"{case}: data end at {data['time'][-1]:.4g} s before the run end")
    reference = REFERENCE[case]
    # Before the release the ring is held, so only the ramp case counts earlier edges.
    keep = data["time"] >= (reference if case == "release" else 0.0)
    start = ring_start(data["time"][keep], data["v(ckp)"][keep], vdd)
    if start is None:
        if settled or tend < stop * (1 - 1e-6):
            raise Unsettled(f"{case}: run stopped at {tend:.4g} s before the ring settled")
        raise NotStarted(f"{case}: the ring did not start in {NOT_STARTED[case] * 1e9:.0f} ns")
    return max(start - reference, 0.0) * 1e9


def seed_figures(corner, seed, step=MAX_STEP):
    workdir = corner.workdir / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    netlist = corner.netlist.read_text()

    cases = {}
    for band in BANDS:
        for case in ("ramp", "release"):
            tag = f"{case}_b{band}"
            (workdir / f"{tag}.cir").write_text(circuit(corner, netlist, band, case, seed, step))
            cases[tag] = (band, case, FIRST_CHECK[case])

    # A ring whose period is still drifting can pass the pause check and then fail the
    # start measure. That case is run again alone, checked from a later time.
    results = {}
    for attempt in range(RETRIES + 1):
        name = "startup" if attempt == 0 else f"startup_retry{attempt}"
        for tag in cases:
            (workdir / f"{tag}.txt").unlink(missing_ok=True)
        log = simulate(session(corner, [(tag, case, first) for tag, (_, case, first) in cases.items()], step),
                       workdir, name)
        ends = {tag: (float(tend), float(settled)) for tag, tend, settled in END.findall(log)}
        again = {}
        for tag, (band, case, first) in cases.items():
            if tag not in ends:
                raise spice.SimError(f"seed {seed}: {tag} did not finish")
            tend, settled = ends[tag]
            data = load(workdir / f"{tag}.txt")
            try:
                value = start_ns(data, corner.vdd, case, tend, settled > 0)
            except NotStarted as error:
                results[tag] = (band, case, None, data)
                print(f"startup: seed {seed} band {band} {error}", file=sys.stderr)
                continue
            except Unsettled:
                if attempt == RETRIES:
                    raise
                again[tag] = (band, case, tend + RETRY_DELAY)
                continue
            if case == "release":
                running = data["v(vbn)"][-1]
                held = float(np.interp(RELEASE, data["time"], data["v(vbn)"]))
                if abs(held - running) > 0.05 * running:
                    raise spice.SimError(f"seed {seed} band {band}: vbn {held:.3f} V "
                                         f"at release against {running:.3f} V running")
            results[tag] = (band, case, value, data)
        if not again:
            break
        cases = again
    return [results[f"{case}_b{band}"] for band in BANDS for case in ("ramp", "release")]


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    corner = spice.corner()
    failed = 0
    for seed in range(1, corner.samples + 1):
        before = cpu_seconds()
        try:
            results = seed_figures(corner, seed)
        except spice.SimError as error:
            # At ff a 4 ps step stopped the ramp with "timestep too small" where
            # 2 ps ran through, so a seed that fails that way is run once more
            # at half the step.
            if "timestep too small" not in str(error).lower():
                raise
            print(f"startup: seed {seed}: {error}; run again at {MAX_STEP / 2 * 1e12:g} ps", file=sys.stderr)
            results = seed_figures(corner, seed, MAX_STEP / 2)
        for band, case, value, data in results:
            if value is None:
                failed += 1
                continue
            spice.figure(FIGURE[case], value, "{:.3f}")
            print(f"startup: seed {seed} band {band} {case} {value:.3f} ns, vbn at the end "
                  f"{data['v(vbn)'][-1]:.3f} V", file=sys.stderr)
        print(f"startup: seed {seed} took {cpu_seconds() - before:.0f} s of ngspice CPU", file=sys.stderr)
    print(f"startup: ngspice CPU {cpu_seconds():.0f} s", file=sys.stderr)
    # A ring that never starts has no figure, and the bench fails.
    return 1 if failed else 0


if __name__ == "__main__":
    spice.bench_main(main, "startup")
