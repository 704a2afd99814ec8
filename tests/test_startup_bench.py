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
    time, ckp = clock(0.5e-9, run.RELEASE + 6e-9)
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


def test_start_waits_for_the_final_period():
    # Periods fall from 400 ps to 200 ps by 25 ps a cycle; the first one within 20 %
    # of 200 ps is 225 ps, so the start is the edge that begins it.
    edges = [10e-9]
    for period in list(np.arange(400e-12, 200e-12, -25e-12)) + [200e-12] * 30:
        edges.append(edges[-1] + period)
    time = np.arange(0, edges[-1] + 50e-12, STEP)
    ckp = np.zeros_like(time)
    for first, second in zip(edges[:-1], edges[1:]):
        ckp[(time >= first) & (time < (first + second) / 2)] = VDD
    expected = edges[7]
    assert run.ring_start(time, ckp, VDD) == pytest.approx(expected, abs=4e-12)


# DECKS

CELLS = "\n".join(f".subckt {name} a b\nN1 a b 0 0 nmos_lvt nfin=2 l=21n\n.ends {name}"
                  for name in ("bias", "ring", "idac", "gm", "div2", "outbuf"))


class Corner:
    sigma = 0.025


@pytest.mark.parametrize("case", ["ramp", "release"])
def test_deck_takes_band_and_mismatch(case):
    text = run.circuit(Corner, CELLS, 0, case, seed=1)
    assert text.splitlines()[0].startswith("Goovan start-up")
    assert ".param band=0 " in text
    assert f"tstop={run.STOP[case]:g}" in text
    assert ".include cells.sp" not in text
    assert text.count("delvtrand=") == 6
    assert text != run.circuit(Corner, CELLS, 0, case, seed=2)


def test_release_is_held_through_kit_devices():
    text = run.circuit(Corner, CELLS, 15, "release", seed=1)
    holds = [line for line in text.splitlines() if line.startswith("Nh")]
    assert len(holds) == 16
    assert all("delvtrand" not in line for line in holds)
    assert not any(line.lower().startswith("s") for line in text.splitlines())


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
    checks = int(np.ceil((run.STOP["ramp"] - run.FIRST_CHECK["ramp"]) / run.CHECK_STEP)) + 2
    assert f"if count ge {checks}" in text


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

def fake_ngspice(aborts):
    """A stand-in for simulate: every case starts at 1 ns and runs steadily, except the
    (tag, step) pairs in aborts, which stop at 3.2 ns."""
    calls = []

    def simulate(text, workdir, name):
        runs = []
        for block in text.split("source ")[1:]:
            tag = block.split(".cir")[0]
            step = float(block.split(" uic")[0].split()[-1])
            runs.append((tag, step))
        calls.append(runs)
        log = []
        for tag, step in runs:
            case = tag.split("_")[0]
            start = run.REFERENCE[case] + 1e-9
            if (tag, step) in aborts:
                log.append(STEP_ABORT_LOG + f"END {tag} 3.2e-09 0 1")
                end = 3.2e-9
            else:
                end = start + 6e-9
                log.append(f"END {tag} {end:g} 1 0")
            time, ckp = clock(start, end + 1e-9, end=end)
            rows = "\n".join(f"{t:.6e} {v:.6e} 0.4 0.7 0 0" for t, v in zip(time, ckp))
            (workdir / f"{tag}.txt").write_text(" time v(ckp) v(vbn) v(vdd) v(xring.n1) v(xring.p1)\n"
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


def test_aborted_case_alone_runs_again_at_half_step(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice({("release_b15", run.MAX_STEP)})
    monkeypatch.setattr(run, "simulate", simulate)
    results = run.seed_figures(seed_corner(tmp_path), 1)
    assert len(calls) == 2
    assert len(calls[0]) == 4
    assert calls[1] == [("release_b15", run.MAX_STEP / 2)]
    assert [value for _, _, value, _ in results] == [pytest.approx(1.01, abs=0.005)] * 4


def test_case_aborted_at_half_step_fails(tmp_path, monkeypatch):
    simulate, calls = fake_ngspice({("ramp_b0", run.MAX_STEP), ("ramp_b0", run.MAX_STEP / 2)})
    monkeypatch.setattr(run, "simulate", simulate)
    with pytest.raises(spice.SimError, match="ramp_b0 stopped"):
        run.seed_figures(seed_corner(tmp_path), 1)
    assert len(calls) == 2
