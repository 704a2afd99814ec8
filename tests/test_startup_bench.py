import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from conftest import load_bench  # noqa: E402
run = load_bench("startup")

from goovan_bench import spice  # noqa: E402

VDD = 0.7
STEP = 2e-12


def clock(start, stop, period=200e-12, amplitude=VDD, end=None):
    """ckp held low, then a square wave with 20 ps edges from start to stop."""
    end = stop if end is None else end
    time = np.arange(0, end + STEP / 2, STEP)
    into = np.mod(time - start, period)
    wave = np.clip(into / 20e-12, 0, 1) - np.clip((into - period / 2) / 20e-12, 0, 1)
    running = (time >= start) & (time < stop)
    return time, np.where(running, amplitude * wave, 0.0)


def record(time, ckp):
    return {"time": time, "v(ckp)": ckp, "v(vbn)": np.full_like(time, 0.4)}


# START DETECTION

def test_clock_starting_at_40_ns_reads_40_ns():
    time, ckp = clock(40e-9, 60e-9)
    start = run.ring_start(time, ckp, VDD)
    assert start is not None
    assert 40e-9 <= start < 40e-9 + 200e-12


def test_ramp_figure_counts_from_supply_ready():
    time, ckp = clock(40e-9, run.RAMP_STOP + 1e-9, end=run.RAMP_STOP)
    value = run.start_ns(record(time, ckp), VDD, "ramp", run.RAMP_STOP, settled=False)
    assert value == pytest.approx((40e-9 - run.SUPPLY_READY) * 1e9, abs=0.2)


def test_release_figure_counts_from_release():
    time, ckp = clock(run.RELEASE + 2e-9, run.RELEASE + 6e-9)
    value = run.start_ns(record(time, ckp), VDD, "release", run.RELEASE + 6e-9, settled=True)
    assert value == pytest.approx(2.0, abs=0.2)


def test_release_ignores_edges_while_held():
    time, ckp = clock(0.0, run.RELEASE + 6e-9)
    value = run.start_ns(record(time, ckp), VDD, "release", run.RELEASE + 6e-9, settled=True)
    assert value == pytest.approx(0.0, abs=0.2)


def test_start_before_supply_ready_reads_zero():
    time, ckp = clock(5e-9, 14e-9)
    assert run.start_ns(record(time, ckp), VDD, "ramp", 14e-9, settled=True) == 0.0


@pytest.mark.parametrize("case", ["ramp", "release"])
def test_ring_that_never_starts_has_no_figure(case):
    stop = run.STOP[case]
    time = np.arange(0, stop + STEP / 2, STEP)
    flat = np.full_like(time, 0.3)
    assert run.ring_start(time, flat, VDD) is None
    with pytest.raises(run.NotStarted):
        run.start_ns(record(time, flat), VDD, case, stop, settled=False)


def test_ring_that_starts_late_reads_late():
    start = run.SUPPLY_READY + 110e-9
    time, ckp = clock(start, run.RAMP_STOP + 1e-9, end=run.RAMP_STOP)
    value = run.start_ns(record(time, ckp), VDD, "ramp", run.RAMP_STOP, settled=False)
    assert value == pytest.approx(110.0, abs=0.2)


def test_release_start_after_its_run_has_no_figure():
    # eight periods from 29 ns after the release do not fit in the 30 ns run
    stop = run.STOP["release"]
    time, ckp = clock(run.RELEASE + 29e-9, stop + 1e-9, end=stop)
    with pytest.raises(run.NotStarted):
        run.start_ns(record(time, ckp), VDD, "release", stop, settled=False)


def test_small_swing_is_not_a_start():
    stop = run.STOP["release"]
    time, ckp = clock(1e-9, stop + 1e-9, amplitude=0.5, end=stop)
    assert run.ring_start(time, ckp + 0.1, VDD) is None
    with pytest.raises(run.NotStarted):
        run.start_ns(record(time, ckp + 0.1), VDD, "release", stop, settled=False)


def test_ring_that_dies_has_no_figure():
    stop = run.STOP["release"]
    time, ckp = clock(run.RELEASE + 1e-9, run.RELEASE + 10e-9, end=stop)
    with pytest.raises(run.NotStarted):
        run.start_ns(record(time, ckp), VDD, "release", stop, settled=False)


def test_ring_that_dies_is_not_started():
    time, ckp = clock(2e-9, 10e-9, end=run.STOP["release"])
    assert run.ring_start(time, ckp, VDD) is None


def test_early_stop_without_a_start_fails():
    time = np.arange(0, run.RELEASE + 5e-9, STEP)
    with pytest.raises(spice.SimError):
        run.start_ns(record(time, np.zeros_like(time)), VDD, "release", time[-1], settled=True)


def test_end_time_rounded_up_by_the_end_line_passes():
    time, ckp = clock(run.SUPPLY_READY + 1e-9, 12.6e-9, end=12.5e-9)
    time[-1] = 12.500381e-9
    value = run.start_ns(record(time, ckp), VDD, "ramp", 12.5004e-9, settled=True)
    assert value == pytest.approx(1.0, abs=0.02)


def test_short_data_fails():
    time, ckp = clock(run.RELEASE + 2e-9, run.RELEASE + 6e-9)
    with pytest.raises(spice.SimError):
        run.start_ns(record(time, ckp), VDD, "release", run.RELEASE + 8e-9, settled=True)


def edge_clock(periods, first=10e-9):
    """ckp with rising edges spaced by the given periods from first, high for half of each."""
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    time = np.arange(0, edges[-1] + 50e-12, STEP)
    ckp = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        ckp[(time >= start) & (time < (start + stop) / 2)] = VDD
    return time, ckp, edges


def test_start_waits_for_even_periods():
    # periods fall from 2.3 ns by more than 20 % a cycle, then by 6 % or less
    periods = [2300e-12, 1800e-12, 1300e-12, 900e-12] + list(np.arange(700e-12, 200e-12, -40e-12)) + [200e-12] * 20
    time, ckp, edges = edge_clock(periods)
    # 900 ps to 700 ps is the last step over 20 %, so the ring runs from the 700 ps period
    assert run.ring_start(time, ckp, VDD) == pytest.approx(edges[4], abs=4e-12)


def test_ring_that_slows_at_the_end_is_not_running():
    time, ckp, edges = edge_clock([200e-12] * 20 + [300e-12] * 3)
    assert run.ring_start(time, ckp, VDD) is None


# DECKS

CELLS = "\n".join(f".subckt {name} a b\nN1 a b 0 0 nmos_lvt nfin=2 l=21n\n.ends {name}"
                  for name in ("bias", "ring", "idac", "gm", "div2", "outbuf"))


class Corner:
    sigma = 0.025


HELD = {"vdd": 0.7, "vbp": 0.392, "vring": 0.291, "xring.n1": 0.2886}


@pytest.mark.parametrize("case", ["ramp", "release"])
def test_deck_takes_band_and_mismatch(case):
    text = run.circuit(Corner, CELLS, 0, case, seed=1, start=HELD)
    assert text.splitlines()[0].startswith("Goovan start-up")
    assert ".param band=0 " in text
    assert f"tstop={run.STOP[case]:g}" in text
    assert ".include cells.sp" not in text
    assert text.count("delvtrand=") == 6
    assert text != run.circuit(Corner, CELLS, 0, case, seed=2, start=HELD)


def test_release_is_held_through_kit_devices():
    text = run.circuit(Corner, CELLS, 15, "release", seed=1, start=HELD)
    holds = [line for line in text.splitlines() if line.startswith("Nh")]
    assert len(holds) == 16
    assert all("delvtrand" not in line for line in holds)
    assert not any(line.lower().startswith("s") for line in text.splitlines())


def test_release_starts_from_the_held_state():
    text = run.circuit(Corner, CELLS, 15, "release", seed=1, start=HELD)
    card = text[text.index("\n.ic ") + 1:text.rindex("\n.end")]
    assert "v(vbp)=0.392" in card and "v(xring.n1)=0.2886" in card
    assert card.count("v(") == len(HELD)
    assert "ramped=0" in text
    with pytest.raises(spice.SimError):
        run.circuit(Corner, CELLS, 15, "release", seed=1)


def test_held_deck_ramps_and_never_releases():
    text = run.circuit(Corner, CELLS, 0, "held", seed=1)
    assert "ramped=1" in text and "trelease=1 " in text
    assert f"tstop={run.HELD_STOP:g}" in text
    assert "\n.ic " not in text


def test_initial_card_continues_long_lists():
    nodes = {f"n{index}": index / 10 for index in range(14)}
    card = run.initial_card(nodes)
    lines = card.splitlines()
    assert lines[0].startswith(".ic v(n0)=0 ") and all(line.startswith("+ ") for line in lines[1:])
    assert len(lines) == 3 and card.count("v(") == 14 and "v(n13)=1.3" in card


# HELD STATE

def held_raw(rows, names=("v(vdd)", "v(vbp)", "v(vring)", "v(xring.n1)", "v(n.xring.n1#di)", "i(vsupply)")):
    """An ascii raw file of a transient with the given rows of (time, values...)."""
    head = ["Title: held", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
            "\t0\ttime\ttime"]
    head += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = ["Values:"]
    for point, row in enumerate(rows):
        body.append(f" {point}\t{row[0]:.9e}")
        body += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(head + body) + "\n"


def test_held_state_is_the_last_point():
    text = held_raw([(89e-9, 0.7, 0.40, 0.30, 0.29, 0.1, -1e-3), (90e-9, 0.7, 0.392, 0.291, 0.2886, 0.2, -1e-3)])
    nodes = run.held_state(text)
    assert nodes == {"vdd": 0.7, "vbp": pytest.approx(0.392), "vring": pytest.approx(0.291),
                     "xring.n1": pytest.approx(0.2886)}


def test_held_state_without_a_node_fails():
    text = held_raw([(90e-9, 0.7, 0.392, 0.2886)], names=("v(vdd)", "v(vbp)", "v(xring.n1)"))
    with pytest.raises(spice.SimError, match="vring"):
        run.held_state(text)


@pytest.mark.parametrize("spoil", ["cut", "word", "empty"])
def test_garbled_held_state_fails(spoil):
    text = held_raw([(89e-9, 0.7, 0.40, 0.30, 0.29, 0.1, -1e-3), (90e-9, 0.7, 0.392, 0.291, 0.2886, 0.2, -1e-3)])
    if spoil == "cut":
        text = text[:-20]
    elif spoil == "word":
        text = text.replace("3.920000000e-01", "junk")
    else:
        text = ""
    with pytest.raises(spice.SimError):
        run.held_state(text)


# DATA FILES

def write_wrdata(path, time, ckp):
    rows = "\n".join(f"{t:.6e} {v:.6e} 0.4 0.7 0 0" for t, v in zip(time, ckp))
    path.write_text(" time v(ckp) v(vbn) v(vdd) v(xring.n1) v(xring.p1)\n" + rows + "\n")


def test_data_file_round_trip(tmp_path):
    time, ckp = clock(1e-9, 4e-9)
    write_wrdata(tmp_path / "ring.txt", time, ckp)
    data = run.load(tmp_path / "ring.txt")
    assert run.ring_start(data["time"], data["v(ckp)"], VDD) == pytest.approx(
        run.ring_start(time, ckp, VDD), abs=1e-13)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run.load(tmp_path / "absent.txt")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(ckp)\n1e-12 0.1\n2e-12 0.2 0.3\nnot numbers\n")
    with pytest.raises(spice.SimError):
        run.load(path)


def test_data_file_without_ckp_fails(tmp_path):
    path = tmp_path / "other.txt"
    path.write_text(" time v(vbn)\n0 0.4\n1e-12 0.4\n")
    with pytest.raises(spice.SimError):
        run.load(path)


def test_time_running_backwards_fails():
    time, ckp = clock(1e-9, 4e-9)
    with pytest.raises(spice.SimError):
        run.ring_start(time[::-1], ckp, VDD)


# LOG CHECK

def test_pause_lines_are_not_errors():
    log = ("12: condition met: stop  when time > 3e-09\n"
           "doAnalyses: Too many iterations without convergence\n\n"
           "tran simulation interrupted\n")
    run.check_log(log, "startup", aborted=False)


def test_analysis_failure_is_kept():
    log = ("12: condition met: stop  when time > 3e-09\n"
           "doAnalyses: pause requested\n"
           "doAnalyses: TRAN:  Timestep too small; time = 4e-09\n")
    with pytest.raises(spice.SimError, match="Timestep too small"):
        run.check_log(log, "startup", aborted=False)


STEP_ABORT_LOG = ('doAnalyses: TRAN:  Timestep too small; time = 3.172e-09, timestep = 5e-24: '
                  'trouble with node "vp"\n\ntran simulation(s) aborted\n')


def test_step_abort_passes_only_with_an_aborted_case():
    run.check_log(STEP_ABORT_LOG, "startup", aborted=True)
    with pytest.raises(spice.SimError):
        run.check_log(STEP_ABORT_LOG, "startup", aborted=False)


def test_other_errors_fail_beside_a_step_abort():
    log = STEP_ABORT_LOG + 'Error: RHS "count + 1" invalid\n'
    with pytest.raises(spice.SimError, match="RHS"):
        run.check_log(log, "startup", aborted=True)


def test_end_lines():
    log = "END ramp_b15 1.19004E-08 1 0\nEND release_b15 3.172E-09 0 1\n"
    assert run.ends(log) == {"ramp_b15": (pytest.approx(11.9004e-9), True, False),
                             "release_b15": (pytest.approx(3.172e-9), False, True)}


def test_old_end_line_is_not_read():
    assert run.ends("END ramp_b15 1.19004E-08 1\n") == {}


class Session:
    vdd = VDD


def test_session_loop_is_bounded():
    text = run.transient(Session, "ramp_b15", "ramp", run.FIRST_CHECK["ramp"])
    checks = int(np.ceil((run.STOP["ramp"] - run.FIRST_CHECK["ramp"]) / run.CHECK_STEP["ramp"])) + 2
    assert f"if count ge {checks}" in text


def test_session_counts_edges_after_the_band_is_set():
    text = run.transient(Session, "ramp_b15", "ramp", run.FIRST_CHECK["ramp"])
    assert f"let cut = max(tnow - {2 * run.WINDOWS[-1]:g}, {run.BAND_SET:g})" in text
    assert run.FIRST_CHECK["ramp"] > run.BAND_SET and run.FIRST_CHECK["release"] > run.RELEASE


def test_session_leaves_an_aborted_run():
    # resume after an abort would start the run again from 0, so the loop must end first
    text = run.transient(Session, "release_b15", "release", run.FIRST_CHECK["release"])
    loop = text[text.index("while"):]
    assert loop.index("if tnow lt check") < loop.index("let aborted = 1") < loop.index("resume")
    assert 'echo "END release_b15 $&tnow $&settled $&aborted"' in text


def test_session_takes_each_step():
    text = run.session(Session, [("ramp_b15", "ramp", 11e-9, 4e-12), ("ramp_b0", "ramp", 11e-9, 2e-12)])
    assert f"tran {run.PRINT_STEP:g} {run.RAMP_STOP:g} 0 4e-12 uic" in text
    assert f"tran {run.PRINT_STEP:g} {run.RAMP_STOP:g} 0 2e-12 uic" in text


# RETRIES

def fake_ngspice(aborts, feed_settles=0.0, held_short=()):
    """A stand-in for simulate: every case starts at 1 ns and runs steadily, except the
    (tag, step) pairs in aborts, which stop at 3.2 ns, and the (tag, step) pairs of held
    runs in held_short, which stop with no data. The feed reaches 400 uA in a step
    feed_settles after the supply is ready."""
    calls = []

    def simulate(text, workdir, name):
        if name == "feed":
            log = []
            for block in text.split("source ")[1:]:
                tag = block.split(".cir")[0]
                time = np.arange(0, run.FEED_STOP + 0.5e-9, 1e-9)
                current = np.where(time < run.SUPPLY_READY + feed_settles, 100e-6, 400e-6)
                rows = "\n".join(f"{t:.6e} {i:.6e} 0.7" for t, i in zip(time, current))
                (workdir / f"{tag}.txt").write_text(" time i(vhold) v(vdd)\n" + rows + "\n")
                log.append(f"END {tag} {time[-1]:g} 1 0")
            return "\n".join(log) + "\n"
        runs = []
        for block in text.split("source ")[1:]:
            tag = block.split(".cir")[0]
            tran = next(line for line in block.splitlines() if line.startswith("tran "))
            step = float(tran.split()[4])
            runs.append((tag, step))
        calls.append(runs)
        log = []
        for tag, step in runs:
            case = tag.split("_")[0]
            if case == "held":
                if (tag, step) in held_short:
                    log.append(STEP_ABORT_LOG + f"END {tag} 0 1 0")
                    continue
                (workdir / f"{tag}.raw").write_text(held_raw([(run.HELD_STOP, 0.7, 0.392, 0.291, 0.2886, 0.1, 0)]))
                log.append(f"END {tag} {run.HELD_STOP:g} 1 0")
                continue
            start = run.REFERENCE[case] + 1e-9
            if (tag, step) in aborts:
                log.append(STEP_ABORT_LOG + f"END {tag} 3.2e-09 0 1")
                end = 3.2e-9
            else:
                end = start + 6e-9
                log.append(f"END {tag} {end:g} 1 0")
            time, ckp = clock(start, end + 1e-9, end=end)
            rows = "\n".join(f"{t:.6e} {v:.6e} 0.4 0.7 0.35 0 0" for t, v in zip(time, ckp))
            (workdir / f"{tag}.txt").write_text(" time v(ckp) v(vbn) v(vdd) v(vring) v(xring.n1) v(xring.p1)\n"
                                                + rows + "\n")
        return "\n".join(log) + "\n"
    return simulate, calls


def seed_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "\n")

    class Seed:
        vdd = VDD
        sigma = 0.025
        header = tmp_path / "header.spice"
        workdir = tmp_path
    Seed.netlist = netlist
    return Seed


def test_aborted_case_alone_runs_again_at_the_next_step(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice({("release_b15", run.MAX_STEP)})
    monkeypatch.setattr(run, "simulate", simulate)
    results = run.seed_figures(seed_corner(tmp_path), 1)
    assert len(calls) == 3
    assert calls[0] == [("held_b15", run.HELD_STEPS[0]), ("held_b0", run.HELD_STEPS[0])]
    assert len(calls[1]) == 4
    assert calls[2] == [("release_b15", run.STEPS[1])]
    assert [value for _, _, value, _ in results] == [pytest.approx(1.01, abs=0.005)] * 4


def test_case_aborted_at_every_step_fails(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice({("ramp_b0", step) for step in run.STEPS})
    monkeypatch.setattr(run, "simulate", simulate)
    with pytest.raises(spice.SimError, match="ramp_b0 stopped"):
        run.seed_figures(seed_corner(tmp_path), 1)
    assert calls[2:] == [[("ramp_b0", run.STEPS[1])], [("ramp_b0", run.STEPS[2])]]


def test_steps_get_finer():
    assert list(run.STEPS) == sorted(run.STEPS, reverse=True) and run.MAX_STEP == run.STEPS[0]
    assert list(run.HELD_STEPS) == sorted(run.HELD_STEPS, reverse=True)


# RING CURRENT

def feed_wave(tau=None, step_at=None, end=None, final=400e-6):
    time = np.arange(0, (end or run.FEED_STOP) + 0.05e-9, 0.1e-9)
    if tau is not None:
        current = final * (1 - np.exp(-np.maximum(time - run.SUPPLY_READY, 0) / tau))
    else:
        current = np.where(time < run.SUPPLY_READY + step_at, 0.5 * final, final)
    return time, current


def test_feed_step_settles_at_the_step():
    time, current = feed_wave(step_at=50e-9)
    assert run.feed_settled_ns(time, current) == pytest.approx(50.0, abs=0.15)


def test_feed_exponential_settles_after_its_share():
    # within 1 % after tau * ln(100)
    time, current = feed_wave(tau=15e-9)
    assert run.feed_settled_ns(time, current) == pytest.approx(15 * np.log(100), abs=0.15)
    # a 2 % share is reached earlier, not later
    assert run.feed_settled_ns(time, current, share=0.02) == pytest.approx(15 * np.log(50), abs=0.15)


def test_feed_still_moving_at_the_end_fails():
    time, current = feed_wave(tau=100e-9)
    with pytest.raises(spice.SimError):
        run.feed_settled_ns(time, current)


@pytest.mark.parametrize("spoil", ["short", "backwards", "negative"])
def test_garbled_feed_fails(spoil):
    time, current = feed_wave(step_at=20e-9)
    if spoil == "short":
        time, current = time[:1], current[:1]
    elif spoil == "backwards":
        time = time[::-1]
    else:
        current = -current
    with pytest.raises(spice.SimError):
        run.feed_settled_ns(time, current)


def test_ramp_start_waits_for_the_feed(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice(set(), feed_settles=60e-9)
    monkeypatch.setattr(run, "simulate", simulate)
    results = run.seed_figures(seed_corner(tmp_path), 1)
    values = {(band, case): value for band, case, value, _ in results}
    assert values[15, "ramp"] == pytest.approx(60.0, abs=1.0) and values[0, "ramp"] == pytest.approx(60.0, abs=1.0)
    assert values[15, "release"] == pytest.approx(1.01, abs=0.005)
    assert [tag for tag, _ in calls[1]] == ["ramp_b15", "release_b15", "ramp_b0", "release_b0"]


def test_ring_whose_current_still_rises_is_running():
    # periods fall by 1 % a cycle from 300 ps: the ring runs from its first edge
    edges = [2e-9]
    for cycle in range(40):
        edges.append(edges[-1] + 300e-12 * 0.99 ** cycle)
    time = np.arange(0, edges[-1] + 50e-12, STEP)
    ckp = np.zeros_like(time)
    for first, second in zip(edges[:-1], edges[1:]):
        ckp[(time >= first) & (time < (first + second) / 2)] = VDD
    assert run.ring_start(time, ckp, VDD) == pytest.approx(edges[0], abs=4e-12)


def test_feed_deck_takes_band_hold_and_mismatch():
    cells = CELLS + "\n.subckt ring_legs a b\nN1 a b 0 0 pmos_lvt nfin=4 l=126n\n.ends ring_legs"
    text = run.feed_circuit(Corner, cells, 0, 1, 0.33)
    assert text.splitlines()[0].startswith("Goovan start-up")
    assert ".param band=0 " in text and "vhold=0.3300" in text
    assert f"topen={run.BYPASS_OPEN:.6g}" in text
    # bias, ring_legs, idac and gm, and no ring core
    assert text.count("delvtrand=") == 4 and "ring__mm" not in text.replace("ring_legs__mm", "")
    assert text != run.feed_circuit(Corner, cells, 0, 2, 0.33)


def test_held_run_that_stops_short_runs_again_at_the_next_step(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice(set(), held_short={("held_b0", run.HELD_STEPS[0])})
    monkeypatch.setattr(run, "simulate", simulate)
    results = run.seed_figures(seed_corner(tmp_path), 1)
    assert calls[1] == [("held_b0", run.HELD_STEPS[1])]
    assert "v(vbp)=0.392" in (tmp_path / "seed1" / "release_b0.cir").read_text()
    assert [value for _, _, value, _ in results] == [pytest.approx(1.01, abs=0.005)] * 4


def test_held_run_short_at_every_step_fails(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice(set(), held_short={("held_b15", step) for step in run.HELD_STEPS})
    monkeypatch.setattr(run, "simulate", simulate)
    with pytest.raises(spice.SimError, match="held_b15 stopped"):
        run.seed_figures(seed_corner(tmp_path), 1)
    assert len(calls) == len(run.HELD_STEPS)


def test_held_run_without_its_raw_file_fails(tmp_path, monkeypatch):
    simulate, _ = fake_ngspice(set())

    def no_raw(text, workdir, name):
        log = simulate(text, workdir, name)
        if name == "held":
            (workdir / "held_b0.raw").unlink()
        return log
    monkeypatch.setattr(run, "simulate", no_raw)
    with pytest.raises(spice.SimError, match="held_b0.raw"):
        run.seed_figures(seed_corner(tmp_path), 1)
