#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, feed, measure, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent

BANDS = (15, 0)
CODE = 64
RAMP_TIME = 10e-9
SUPPLY_READY = 0.9 * RAMP_TIME  # linear ramp
BAND_SET = 10.5e-9  # the legs leave their reset values after the ramp
RAMP_STOP = 150e-9
RELEASE_STOP = 30e-9
RELEASE = 0.2e-9
PRINT_STEP = 10e-12
# A case that gives up on its step runs again at the next one. At ff, 6 ps ran every
# case that stopped at 8 ps, at three quarters of the cost of 4 ps.
STEPS = (8e-12, 6e-12, 4e-12)
MAX_STEP = STEPS[0]

# The ring's current has settled once the feed into a held vring stays within this share
# of its value at the end, 134 ns after the filter bypass opened. The bypass opens at
# the end of the bias wait, 32 reference cycles after the supply is ready.
FEED_SHARE = 0.01
BYPASS_OPEN = SUPPLY_READY + 32 / 300e6
FEED_STOP = 250e-9
FEED_STEP = 1e-9

PERIODS = 8
PERIOD_TOLERANCE = 0.20
SWING = 0.10

# The transient pauses at each check and stops once ckp has run full swing over two
# adjacent windows whose counts of rising edges differ by one at most, because a running
# ring costs about 0.3 s of CPU per ns. A ring whose current still rises after the bias
# wait passes that check and the start measure alike, since its neighbouring periods
# differ by well under the tolerance. Equal counts held such a ramp 4 to 8 ns longer.
# Only edges after the band is set (or after the release) count, and only the last
# 10 ns are searched. The windows grow by under 20 %, so a ring of any period is stopped
# within about two periods and one check after ten steady ones. Each pause and resume
# costs about 0.07 s (0.13 s with the sparse solver), so the ramp, whose ring takes 5 to
# 12 ns to steady, is checked every nanosecond.
WINDOWS = tuple(window * 1e-9 for window in (0.9, 1.05, 1.25, 1.5, 1.75, 2.1, 2.5, 3.0, 3.6, 4.3, 5.0))
CHECK_STEP = {"ramp": 1e-9, "release": 0.5e-9}
CHECK_EDGES = 5
SINCE = {"ramp": BAND_SET, "release": RELEASE}
FIRST_CHECK = {case: since + 2 * WINDOWS[0] for case, since in SINCE.items()}
STOP = {"ramp": RAMP_STOP, "release": RELEASE + RELEASE_STOP}
NOT_STARTED = {"ramp": RAMP_STOP, "release": RELEASE_STOP}
REFERENCE = {"ramp": SUPPLY_READY, "release": RELEASE}
RETRIES = 2
RETRY_DELAY = 3e-9

# The release starts from the held state that a run with the ring held throughout
# reaches from 0 V, given to the release run node by node. An operating point of the
# held ring by source stepping failed for some seeds and bands at every held level tried
# (0.26 to 0.32 V). The held run keeps only its last nanosecond, and its 60 ns after the
# 10 ns supply ramp are five and a half time constants of the bypassed bias filter at ss
# and 105 C. Steps of 250 ps and more stopped with "timestep too small" near 4.5 ns
# (vdd near 0.32 V, at tt and ff), with or without breakpoints along the ramp, and a
# held run that stops short runs again at the next step.
HELD_STOP = 70e-9
HELD_STEPS = (1e-10, 5e-11, 2.5e-11)
HELD_KEPT = 1e-9
HELD_LEVEL = 0.30
SAVED = ("v(ckp)", "v(vbn)", "v(vdd)", "v(vring)", "v(xring.n1)", "v(xring.p1)")
FEED_SAVED = ("i(vhold)", "v(vdd)")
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


def circuit(corner, netlist, band, case, seed, step=MAX_STEP, start=None):
    """The case's deck at this band, with the cells inlined and this seed's mismatch.
    The release case starts from the node voltages in start, and case "held" is the
    release deck with the ring held throughout and the supply ramped."""
    values = {"band": band, "code": CODE, "tmax": f"{step:g}", "tstop": f"{STOP.get(case, HELD_STOP):g}"}
    if case == "held":
        values.update(trelease="1", vstatic=f"{HELD_LEVEL:.3f}", ramped=1)
    elif case == "release":
        values.update(trelease=f"{RELEASE:g}", vstatic=f"{HELD_LEVEL:.3f}", ramped=0)
    else:
        values["tramp"] = f"{RAMP_TIME:g}"
        values["tband"] = f"{BAND_SET:g}"
    name = "release.sp" if case == "held" else f"{case}.sp"
    text = deck.fill((HERE / name).read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError(f"{name} must include cells.sp once")
    text = text.replace(".include cells.sp", netlist)
    if case == "release":
        if not start:
            raise spice.SimError("the release case needs the held state")
        if text.count("\n.end\n") != 1:
            raise spice.SimError(f"{name} must end with one .end")
        text = text.replace("\n.end\n", "\n" + initial_card(start) + ".end\n")
    return mismatch.apply(text, corner.sigma, seed)


def initial_card(nodes):
    """.ic card of the given node voltages."""
    chosen = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    rows = [" ".join(chosen[index:index + 6]) for index in range(0, len(chosen), 6)]
    return ".ic " + "\n+ ".join(rows) + "\n"


def held_state(text):
    """Node voltages at the last point of a held run's ascii raw file. Internal device
    nodes (names holding #) and branch currents are left out."""
    names, values = feed.read_raw(text)
    if values.shape[0] < 1:
        raise spice.SimError("held state: no points")
    nodes = {name[2:-1]: float(value) for name, value in zip(names, values[-1])
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    for need in ("vdd", "vbp", "vring", "xring.n1"):
        if need not in nodes:
            raise spice.SimError(f"held state holds no {need}")
    return nodes


def held_session(tags, step):
    """One ngspice session for the held runs of the given tags at this maximum step,
    each writing its last nanosecond to an ascii raw file."""
    runs = "".join(f"""source {tag}.cir
tran {step:g} {HELD_STOP:g} {HELD_STOP - HELD_KEPT:g} {step:g} uic
if length(time) gt 0
  write {tag}.raw
  let tend = time[length(time) - 1]
else
  let tend = 0
end
echo "END {tag} $&tend 1 0"
destroy all
remcirc
""" for tag in tags)
    return f"""Goovan start-up bench: the held ring
.control
set noaskquit
set filetype=ascii
{runs}quit 0
.endc
.end
"""


def held_states(corner, netlist, seed, workdir):
    """Held state of each band, from held runs at the first step of HELD_STEPS and, for
    a run that stopped short, at the next."""
    pending = {}
    for band in BANDS:
        tag = f"held_b{band}"
        (workdir / f"{tag}.cir").write_text(circuit(corner, netlist, band, "held", seed))
        pending[tag] = band
    states = {}
    for attempt, step in enumerate(HELD_STEPS):
        for tag in pending:
            (workdir / f"{tag}.raw").unlink(missing_ok=True)
        name = "held" if attempt == 0 else f"held_retry{attempt}"
        log = simulate(held_session(pending, step), workdir, name)
        found = ends(log)
        short = [tag for tag in pending if tag in found and found[tag][0] < HELD_STOP * (1 - 1e-5)]
        check_log(log, name, bool(short))
        again = {}
        for tag, band in pending.items():
            if tag not in found:
                raise spice.SimError(f"seed {seed}: {tag} did not finish")
            if tag in short:
                if attempt == len(HELD_STEPS) - 1:
                    raise spice.SimError(f"seed {seed}: {tag} stopped at {found[tag][0]:.4g} s "
                                         f"with a {step * 1e12:g} ps step")
                print(f"startup: seed {seed}: {tag} stopped at {found[tag][0]:.4g} s; run again at "
                      f"{HELD_STEPS[attempt + 1] * 1e12:g} ps", file=sys.stderr)
                again[tag] = band
                continue
            raw = workdir / f"{tag}.raw"
            if not raw.exists():
                raise spice.SimError(f"seed {seed}: {tag} wrote no {raw.name}")
            states[band] = held_state(raw.read_text())
        if not again:
            break
        pending = again
    return states


def settle_checks():
    lines = []
    for window in WINDOWS:
        lines.append(f"""  let late = recent gt (tnow - {window:g})
  let early = (recent gt (tnow - {2 * window:g}))*(1 - late)
  let rise_late = mean(rise*late)*m
  let rise_early = mean(rise*early)*m
  let fall_late = mean(fall*late)*m
  let fall_early = mean(fall*early)*m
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
    checks = int(np.ceil((stop - first_check) / CHECK_STEP[case])) + 2
    # A transient that aborts ends short of its pause, and a resume would then start it
    # again from 0 in a new plot, where the loop's vectors are gone and its count no
    # longer holds. So a run that stops short of its check leaves the loop at once.
    start = " uic" if case == "ramp" else ""
    return f"""source {tag}.cir
save {' '.join(SAVED)}
let check = {first_check:g}
stop when time > $&check
tran {PRINT_STEP:g} {stop:g} 0 {step:g}{start}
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
  let cut = max(tnow - {2 * WINDOWS[-1]:g}, {SINCE[case]:g})
  let k = max(floor(mean(time le cut)*n + 0.5), 1)
  let m = n - k
  let recent = time[k, n - 1]
  let high = v(ckp)[k - 1, n - 1] gt {high:.4f}
  let low = v(ckp)[k - 1, n - 1] lt {low:.4f}
  let rise = high[1, m]*(1 - high[0, m - 1])
  let fall = low[1, m]*(1 - low[0, m - 1])
{settle_checks()}
  if settled gt 0
    break
  end
  let check = check + {CHECK_STEP[case]:g}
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
    """Time of the first rising edge of ckp that begins PERIODS full-swing periods, each
    within PERIOD_TOLERANCE of the one before it, or None.

    The last PERIODS periods must meet the same test and reach the end of the run, so a
    ring that is not running steadily at the end reads as not started. A ring whose
    current still rises is running; whether its current has settled is judged from the
    feed.
    """
    try:
        edges = measure.crossings(time, ckp, vdd / 2, "rise")
    except measure.MeasureError as error:
        raise spice.SimError(f"ckp: {error}") from error
    if edges.size < PERIODS + 2:
        return None
    bounds = np.searchsorted(time, edges)
    lowest = np.minimum.reduceat(ckp, bounds)[:-1]
    highest = np.maximum.reduceat(ckp, bounds)[:-1]
    full = (lowest <= SWING * vdd) & (highest >= (1 - SWING) * vdd)
    periods = np.diff(edges)
    even = np.abs(periods[1:] / periods[:-1] - 1) <= PERIOD_TOLERANCE

    def steady(index):
        return bool(full[index:index + PERIODS].all() and even[index:index + PERIODS - 1].all())

    last = periods.size - PERIODS
    if not steady(last) or time[-1] - edges[-1] > 2 * periods[-1]:
        return None
    for index in range(last + 1):
        if steady(index):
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


def feed_circuit(corner, netlist, band, seed, vhold):
    """The feed deck at this band with vring held at vhold, the cells inlined and this
    seed's mismatch."""
    values = {"band": band, "code": CODE, "vhold": f"{vhold:.4f}", "tramp": f"{RAMP_TIME:g}",
              "tband": f"{BAND_SET:g}", "topen": f"{BYPASS_OPEN:.6g}", "tstop": f"{FEED_STOP:g}",
              "tmax": f"{FEED_STEP:g}"}
    text = deck.fill((HERE / "settle.sp").read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError("settle.sp must include cells.sp once")
    return mismatch.apply(text.replace(".include cells.sp", netlist), corner.sigma, seed)


def feed_session(tags):
    """One ngspice session for the feed decks of the given tags."""
    runs = "".join(f"""source {tag}.cir
tran {FEED_STEP:g} {FEED_STOP:g} 0 {FEED_STEP:g} uic
let tend = time[length(time) - 1]
echo "END {tag} $&tend 1 0"
wrdata {tag}.txt {' '.join(FEED_SAVED)}
destroy all
remcirc
""" for tag in tags)
    return f"""Goovan start-up bench: the ring's feed
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{runs}quit 0
.endc
.end
"""


def feed_settled_ns(time, current, ready=SUPPLY_READY, share=FEED_SHARE):
    """Time in ns from ready after which the feed current stays within share of its end
    value, the mean over the last tenth of the run.

    A current still moving at the end has no settled time and raises."""
    try:
        time, current = measure._arrays(time, current)
    except measure.MeasureError as error:
        raise spice.SimError(f"feed: {error}") from error
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if tail.sum() < 2:
        raise spice.SimError("feed: too few points at the end of the run")
    final = float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    if not final > 0:
        raise spice.SimError(f"feed current {final:.3g} A at the end is not a current into vring")
    if np.any(np.abs(current[tail] - final) > share * final):
        raise spice.SimError("feed current still moves over the last tenth of the run")
    outside = np.nonzero(np.abs(current - final) > share * final)[0]
    if outside.size == 0:
        return 0.0
    settled = time[outside[-1] + 1]
    return max(settled - ready, 0.0) * 1e9


def seed_figures(corner, seed):
    workdir = corner.workdir / f"seed{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(f".include {corner.header}\n")
    netlist = corner.netlist.read_text()

    starts = held_states(corner, netlist, seed, workdir)

    cases = {}
    for band in BANDS:
        for case in ("ramp", "release"):
            tag = f"{case}_b{band}"
            (workdir / f"{tag}.cir").write_text(circuit(corner, netlist, band, case, seed,
                                                        start=starts[band]))
            cases[tag] = (band, case, FIRST_CHECK[case], MAX_STEP)

    # A ring whose period is still drifting can pass the pause check and then fail the
    # start measure, and a transient can give up on its time step. Only those cases are
    # run again, the first checked from a later time, the second at the next step.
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
        check_log(log, name, any(found[tag][2] for tag in found))
        again = {}
        for tag, (band, case, first, step) in cases.items():
            tend, settled, aborted = found[tag]
            if aborted:
                message = f"seed {seed}: {tag} stopped at {tend:.4g} s with a {step * 1e12:g} ps step"
                finer = [value for value in STEPS if value < step * (1 - 1e-6)]
                if not finer or attempt == RETRIES:
                    raise spice.SimError(message)
                print(f"startup: {message}; run again at {finer[0] * 1e12:g} ps", file=sys.stderr)
                again[tag] = (band, case, first, finer[0])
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

    # FEED SETTLING
    # The ramp's start counts once the ring's current has settled too, from a deck without
    # the ring core and vring held where the ramp's ring ran at its end.
    tags = {}
    for band in BANDS:
        ramp = results[f"ramp_b{band}"][3]
        late = ramp["time"] >= ramp["time"][-1] - 1e-9
        vhold = float(np.mean(ramp["v(vring)"][late]))
        tag = f"feed_b{band}"
        (workdir / f"{tag}.cir").write_text(feed_circuit(corner, netlist, band, seed, vhold))
        (workdir / f"{tag}.txt").unlink(missing_ok=True)
        tags[tag] = band
    log = simulate(feed_session(tags), workdir, "feed")
    found = ends(log)
    check_log(log, "feed", False)
    for tag, band in tags.items():
        if tag not in found or found[tag][0] < FEED_STOP * (1 - 1e-5):
            raise spice.SimError(f"seed {seed}: {tag} did not finish")
        data = spice.read_wrdata(workdir / f"{tag}.txt")
        if "i(vhold)" not in data:
            raise spice.SimError(f"{tag}.txt holds no i(vhold)")
        settled = feed_settled_ns(data["time"], data["i(vhold)"])
        _, case, value, ramp = results[f"ramp_b{band}"]
        if value is not None:
            print(f"startup: seed {seed} band {band} ring running {value:.3f} ns and its feed settled "
                  f"{settled:.3f} ns after the supply", file=sys.stderr)
            results[f"ramp_b{band}"] = (band, case, max(value, settled), ramp)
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
