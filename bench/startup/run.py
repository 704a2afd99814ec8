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
RELEASE = 2e-9  # vbn within 2 % of its running value at every corner
PRINT_STEP = 4e-12
MAX_STEP = 4e-12

PERIODS = 8
PERIOD_TOLERANCE = 0.20
SWING = 0.10

# The transient pauses at each check and stops once ckp has run full swing at a steady
# rate over two adjacent windows, because a running ring costs 6 to 12 s of CPU per ns.
# The windows grow by under 20 % and the checks come every 0.1 ns, so a ring of any
# period is stopped within about two periods after ten steady ones.
WINDOWS = tuple(window * 1e-9 for window in (0.9, 1.05, 1.25, 1.5, 1.75, 2.1, 2.5, 3.0, 3.6, 4.3, 5.0))
CHECK_STEP = 0.1e-9
CHECK_EDGES = 5
FIRST_CHECK = {"ramp": SUPPLY_READY + 2 * WINDOWS[0], "release": RELEASE + 2 * WINDOWS[0]}
STOP = {"ramp": RAMP_STOP, "release": RELEASE + RELEASE_STOP}
NOT_STARTED = {"ramp": RAMP_STOP, "release": RELEASE_STOP}
REFERENCE = {"ramp": SUPPLY_READY, "release": RELEASE}
RETRIES = 2
RETRY_DELAY = 3e-9
SAVED = ("v(ckp)", "v(vbn)", "v(vdd)", "v(xring.n1)", "v(xring.p1)")
FIGURE = {"ramp": "ramp_start_ns", "release": "latch_start_ns"}

END = re.compile(r"^END (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
# A pause prints its breakpoint and then a doAnalyses line, which after an operating
# point found by source stepping repeats the stale gmin message instead of "pause requested".
PAUSE = re.compile(r"^(\d+ ?: condition met: stop .*\n)doAnalyses: .*$", re.M)
# The lines of a transient that gave up on its time step. They are expected only when
# a case reports that it stopped short, and that case is run again at half the step.
STEP_ABORT = re.compile(r"^doAnalyses: TRAN: +Timestep too small.*\n|^\w* ?simulation\(s\) aborted\s*\n",
                        re.M | re.I)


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
    checks = int(np.ceil((stop - first_check) / CHECK_STEP)) + 2
    # A transient that aborts ends short of its pause, and a resume would then start it
    # again from 0 in a new plot, where the loop's vectors are gone and its count no
    # longer holds. So a run that stops short of its check leaves the loop at once.
    return f"""source {tag}.cir
let check = {first_check:g}
stop when time > $&check
tran {PRINT_STEP:g} {stop:g} 0 {step:g} uic
let tnow = time[length(time) - 1]
let settled = 0
let aborted = 0
let count = 0
while tnow < {stop * (1 - 1e-9):g}
  if tnow lt check
    let aborted = 1
    break
  end
  if count ge {checks}
    break
  end
  let count = count + 1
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
echo "END {tag} $&tnow $&settled $&aborted"
wrdata {tag}.txt {' '.join(SAVED)}
destroy all
remcirc
"""


def session(corner, runs):
    """One ngspice session for the runs, each (tag, case, first check, maximum step)."""
    text = "\n".join(transient(corner, tag, case, first, step) for tag, case, first, step in runs)
    return f"""Goovan start-up bench
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{text}
quit 0
.endc
.end
"""


def simulate(deck, workdir, name):
    """Log of a session; a failed ngspice raises here, and the log is checked by check_log."""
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
    return log


def check_log(log, name, aborted):
    """Raise on an error line. The step aborts are let through only when some case
    reported that it stopped short."""
    checked = PAUSE.sub(r"\1", log)
    if aborted:
        checked = STEP_ABORT.sub("", checked)
    for pattern in spice.ERROR_PATTERNS:
        hit = pattern.search(checked)
        if hit:
            line = checked[hit.start():checked.find("\n", hit.start())]
            raise spice.SimError(f"{name}: {line.strip()}")


def ends(log):
    """End time, settled and aborted flags of each case in a session log."""
    out = {}
    for tag, tend, settled, aborted in END.findall(log):
        try:
            out[tag] = (float(tend), float(settled) > 0, float(aborted) > 0)
        except ValueError as error:
            raise spice.SimError(f"garbled end line for {tag}: {error}") from error
    return out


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
    # The end line gives the end time to six digits, so it can lie 5e-6 above the data.
    if data["time"][-1] < min(tend, stop) * (1 - 1e-5):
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


def seed_figures(corner, seed):
    workdir = corner.workdir / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    netlist = corner.netlist.read_text()

    cases = {}
    for band in BANDS:
        for case in ("ramp", "release"):
            tag = f"{case}_b{band}"
            (workdir / f"{tag}.cir").write_text(circuit(corner, netlist, band, case, seed))
            cases[tag] = (band, case, FIRST_CHECK[case], MAX_STEP)

    # A ring whose period is still drifting can pass the pause check and then fail the
    # start measure, and a transient can give up on its time step. Only those cases are
    # run again, the first checked from a later time, the second at half the step.
    results = {}
    for attempt in range(RETRIES + 1):
        name = "startup" if attempt == 0 else f"startup_retry{attempt}"
        for tag in cases:
            (workdir / f"{tag}.txt").unlink(missing_ok=True)
        runs = [(tag, case, first, step) for tag, (_, case, first, step) in cases.items()]
        log = simulate(session(corner, runs), workdir, name)
        found = ends(log)
        missing = [tag for tag in cases if tag not in found]
        if missing:
            raise spice.SimError(f"seed {seed}: {', '.join(missing)} did not finish")
        check_log(log, name, any(found[tag][2] for tag in cases))
        again = {}
        for tag, (band, case, first, step) in cases.items():
            tend, settled, aborted = found[tag]
            if aborted:
                message = f"seed {seed}: {tag} stopped at {tend:.4g} s with a {step * 1e12:g} ps step"
                if step < MAX_STEP or attempt == RETRIES:
                    raise spice.SimError(message)
                print(f"startup: {message}; run again at {step / 2 * 1e12:g} ps", file=sys.stderr)
                again[tag] = (band, case, first, step / 2)
                continue
            data = load(workdir / f"{tag}.txt")
            try:
                value = start_ns(data, corner.vdd, case, tend, settled)
            except NotStarted as error:
                results[tag] = (band, case, None, data)
                print(f"startup: seed {seed} band {band} {error}", file=sys.stderr)
                continue
            except Unsettled:
                if attempt == RETRIES:
                    raise
                again[tag] = (band, case, tend + RETRY_DELAY, step)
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
        results = seed_figures(corner, seed)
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
