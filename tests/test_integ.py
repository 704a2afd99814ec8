import os
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl"
BENCH = REPO / "tests" / "rtl" / "tb_integ.sv"
DEMO_DECK = REPO / "bench" / "cosim" / "demo.sp"
COSIM_LIBRARY = REPO / "build" / "rtl" / "goovan_integ_cosim.so"
LIBRARY_NAME = "goovan_integ_cosim.so"

ACC_MAX = 16383
FRACTION = 128
HALF = 64
RESET_ACC = 64 * FRACTION + HALF
TREF = 1.0 / 300e6
VDD = 0.7


class BenchError(Exception):
    pass


# REFERENCE MODEL

class IntegModel:
    """Cycle model of goovan_integ, one call per rising edge of ref_clk."""

    def __init__(self):
        self.sync = 0
        self._reset()

    def _reset(self):
        self.acc = RESET_ACC
        self.error = 0
        self.dac = 64
        self.samp_last = 0
        self.decided = False
        self.shift = 0
        self.gain = None

    def edge(self, rst_n, hold, samp, preset, gain_acq=64, gain_trk=1, restart=0, hop=0):
        if not rst_n:
            self.sync = 0
            self._reset()
            return self.dac
        released = self.sync >> 1
        self.sync = ((self.sync << 1) | 1) & 3
        if not released:
            self._reset()
        elif hold:
            self._reset()
            self.acc = preset * FRACTION + HALF
            self.dac = preset
        else:
            change = self.decided and samp != self.samp_last
            if restart:
                self.shift = 0
            elif change and (gain_acq >> self.shift) > gain_trk and self.shift < 7:
                self.shift += 1
            self.gain = max(gain_acq >> self.shift, gain_trk)
            acc = self.acc + self.gain if samp else self.acc - self.gain
            acc += hop * FRACTION
            self.acc = min(max(acc, 0), ACC_MAX)
            total = self.error + self.acc % FRACTION
            self.error = total % FRACTION
            self.dac = min(127, self.acc // FRACTION + total // FRACTION)
            self.samp_last = samp
            self.decided = True
        return self.dac


# ICARUS VECTOR BENCH

def vector(rst_n=1, hold=0, samp=1, preset=64, gain_acq=64, gain_trk=1, restart=0, hop=0):
    return (rst_n, hold, samp, preset, gain_acq, gain_trk, restart, hop)


def released(preset=64, **fields):
    """Reset, then hold the preset for two cycles past the reset synchronizer."""
    return [vector(rst_n=0, hold=1, preset=preset, **fields)] + \
        [vector(hold=1, preset=preset, **fields)] * 4


def parse_trace(lines, expected_cycles):
    """Turn the bench trace into (reset snapshot, cycle rows); any x, z or stray line fails."""
    reset = None
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("reset", "cycle"):
            raise BenchError(f"unparsed trace line: {line!r}")
        try:
            values = tuple(int(field, 2) for field in fields[1:])
        except ValueError as exc:
            raise BenchError(f"unknown bit in trace line: {line!r}") from exc
        if fields[0] == "reset":
            if reset is not None or rows:
                raise BenchError("reset snapshot out of place")
            reset = values
        else:
            rows.append(values)
    if reset is None:
        raise BenchError("trace has no reset snapshot")
    if len(rows) != expected_cycles:
        raise BenchError(f"trace has {len(rows)} cycles, expected {expected_cycles}")
    return reset, rows


@pytest.fixture(scope="session")
def icarus_bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("integ_icarus")
    image = work / "tb_integ.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH), str(RTL / "goovan_integ.sv")],
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return work, image


def run_vectors(icarus_bench, vectors):
    """Run the vectors one per cycle; returns the reset snapshot and a (dac, acc, error) row per cycle."""
    work, image = icarus_bench
    stimulus = work / "stimulus.txt"
    trace = work / "trace.txt"
    stimulus.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in vectors))
    if trace.exists():
        trace.unlink()
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+trace={trace}"],
        capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "FATAL" in result.stdout or not trace.exists():
        raise BenchError(result.stdout + result.stderr)
    return parse_trace(trace.read_text().splitlines(), len(vectors))


# KNOWN ANSWERS

def test_ramp_from_preset_at_acquisition_gain(icarus_bench):
    _, rows = run_vectors(icarus_bench, released() + [vector(samp=1)] * 8)
    ramp = rows[5:]
    # 64 + 1/2 code, then +1/2 code a cycle
    assert [acc for _, acc, _ in ramp] == [RESET_ACC + 64 * k for k in range(1, 9)]
    assert [dac for dac, _, _ in ramp] == [65, 65, 66, 67, 67, 67, 68, 69]


def test_ramp_down_at_acquisition_gain(icarus_bench):
    _, rows = run_vectors(icarus_bench, released() + [vector(samp=0)] * 4)
    assert [acc for _, acc, _ in rows[5:]] == [8192, 8128, 8064, 8000]
    assert [dac for dac, _, _ in rows[5:]] == [64, 63, 63, 63]


def steps_from(rows, first):
    """Accumulator step taken by each decision from row first on."""
    accs = [acc for _, acc, _ in rows[first - 1:]]
    return [after - before for before, after in zip(accs, accs[1:])]


def test_alternating_decisions_halve_the_gain(icarus_bench):
    alternating = [1, 0] * 6
    long_run = [1] * 12
    _, rows = run_vectors(icarus_bench, released() + [vector(samp=s) for s in alternating + long_run])
    # The first decision after release is no sign change, and every later
    # decision that is one already steps by the halved gain.
    assert [acc for _, acc, _ in rows[5:11]] == [8320, 8288, 8304, 8296, 8300, 8298]
    assert steps_from(rows, 5)[:12] == [64, -32, 16, -8, 4, -2] + [1, -1] * 3

    # a long run at the floor keeps the tracking gain
    assert steps_from(rows, 17) == [1] * 12


def test_slipping_cycles_halve_the_gain_each_half_beat(icarus_bench):
    slip = [1] * 12 + [0] * 12 + [1] * 12
    _, rows = run_vectors(icarus_bench, released() + [vector(samp=s) for s in slip])
    assert steps_from(rows, 5) == [64] * 12 + [-32] * 12 + [16] * 12


@pytest.mark.parametrize("gain_acq, gain_trk, steps", [
    (5, 1, [5, -2, 1, -1, 1, -1]),
    (5, 3, [5, -3, 3, -3, 3, -3]),
    (64, 2, [64, -32, 16, -8, 4, -2, 2, -2]),
    (128, 128, [128, -128, 128, -128]),
    # Twenty alternating decisions would take a shift that kept counting past
    # its floor round to 0 and back to the acquisition gain.
    (128, 1, [128, -64, 32, -16, 8, -4, 2, -1] + [1, -1] * 6),
    (128, 0, [128, -64, 32, -16, 8, -4, 2, -1] + [1, -1] * 6),
])
def test_halved_gain_is_floored_and_held_at_gain_trk(icarus_bench, gain_acq, gain_trk, steps):
    gains = dict(gain_acq=gain_acq, gain_trk=gain_trk)
    samples = [1, 0] * (len(steps) // 2)
    _, rows = run_vectors(icarus_bench, released(**gains) + [vector(samp=s, **gains) for s in samples])
    assert steps_from(rows, 5) == steps


@pytest.mark.parametrize("restart", ["hold", "reset"])
def test_hold_and_reset_return_to_acquisition_gain(icarus_bench, restart):
    alternating = [vector(samp=s) for s in [1, 0, 1, 0, 1, 0]]
    vectors = released() + alternating
    if restart == "hold":
        vectors += [vector(hold=1, samp=0)]
    else:
        vectors += [vector(rst_n=0, samp=0)] + [vector(samp=0)] * 2
    restarted = len(vectors)
    # The first decision after the restart is a 1 against a stored samp_last
    # of 0, and still it must not count as a sign change.
    vectors += alternating
    _, rows = run_vectors(icarus_bench, vectors)
    assert steps_from(rows, 5)[:6] == [64, -32, 16, -8, 4, -2]
    assert rows[restarted - 1][1] == RESET_ACC
    assert steps_from(rows, restarted) == [64, -32, 16, -8, 4, -2]


def test_saturation_at_top(icarus_bench):
    vectors = released(preset=126) + [vector(samp=1, preset=126)] * 40
    _, rows = run_vectors(icarus_bench, vectors)
    accs = [acc for _, acc, _ in rows[5:]]
    assert rows[4] == (126, 126 * FRACTION + HALF, 0)
    assert accs[:3] == [16256, 16320, ACC_MAX]
    assert set(accs[2:]) == {ACC_MAX}
    # the carry of the delta-sigma at 127 + 127/128 must not wrap the code
    assert set(dac for dac, _, _ in rows[5:]) == {127}


def test_saturation_at_bottom(icarus_bench):
    vectors = released(preset=1) + [vector(samp=0, preset=1)] * 40
    _, rows = run_vectors(icarus_bench, vectors)
    accs = [acc for _, acc, _ in rows[5:]]
    assert accs[:3] == [128, 64, 0]
    assert set(accs[2:]) == {0}
    assert set(dac for dac, _, _ in rows[6:]) == {0}


@pytest.mark.parametrize("preset, gain, downs, low_fraction", [
    (64, 5, 6, 34),     # accumulator alternates at 34/128 and 39/128
    (37, 1, 63, 1),     # near an integer code, one carry in about 85 cycles
    (100, 1, 0, 64),
    (0, 3, 20, 4),
])
def test_delta_sigma_mean_code_follows_the_accumulator(icarus_bench, preset, gain, downs, low_fraction):
    gains = dict(gain_acq=gain, gain_trk=gain)
    vectors = released(preset=preset, **gains)
    vectors += [vector(samp=0, preset=preset, **gains)] * downs
    vectors += [vector(samp=s, preset=preset, **gains) for s in [1, 0] * 128]
    _, rows = run_vectors(icarus_bench, vectors)
    first = 5 + downs
    assert rows[first - 1][1] == preset * FRACTION + low_fraction
    alternating = rows[first:]
    assert {acc for _, acc, _ in alternating} == {preset * FRACTION + low_fraction,
                                                  preset * FRACTION + low_fraction + gain}
    mean_acc = preset + (low_fraction + gain / 2) / FRACTION
    for start in (0, 17, 128):
        window = alternating[start:start + FRACTION]
        assert len(window) == FRACTION
        codes = [dac for dac, _, _ in window]
        # 128 times the code sum differs from the accumulator sum by the
        # change of the error register over the window
        error_before = rows[first + start - 1][2]
        assert FRACTION * sum(codes) - sum(acc for _, acc, _ in window) == error_before - window[-1][2]
        assert abs(np.mean(codes) - mean_acc) < 1 / FRACTION
        assert set(codes) == {preset, preset + 1}


def test_hold_loads_preset(icarus_bench):
    vectors = released() + [vector(samp=1)] * 6
    vectors += [vector(hold=1, samp=1, preset=93), vector(hold=1, samp=0, preset=93)]
    vectors += [vector(samp=1, preset=93)] * 2
    _, rows = run_vectors(icarus_bench, vectors)
    assert rows[10][0] != 93
    assert rows[11] == (93, 93 * FRACTION + HALF, 0)
    assert rows[12] == (93, 93 * FRACTION + HALF, 0)
    assert [dac for dac, _, _ in rows[13:]] == [94, 94]


def test_restart_returns_to_acquisition_gain_at_once(icarus_bench):
    alternating = [vector(samp=s) for s in [1, 0, 1, 0, 1, 0]]
    vectors = released() + alternating + [vector(samp=1, restart=1)] + [vector(samp=s) for s in [0, 1, 0]]
    _, rows = run_vectors(icarus_bench, vectors)
    # the restarting decision is a sign change, and still it steps by GAIN_ACQ
    assert steps_from(rows, 5) == [64, -32, 16, -8, 4, -2, 64, -32, 16, -8]


@pytest.mark.parametrize("hop", [47, -52, 1, -1])
def test_hop_shifts_the_accumulator_by_whole_codes(icarus_bench, hop):
    vectors = released() + [vector(samp=1)] * 3 + [vector(samp=1, hop=hop)] + [vector(samp=1)] * 2
    _, rows = run_vectors(icarus_bench, vectors)
    assert steps_from(rows, 5) == [64, 64, 64, 64 + FRACTION * hop, 64, 64]
    assert rows[8][0] == (rows[8][1] + rows[7][2]) // FRACTION


def test_hop_saturates_at_the_rails(icarus_bench):
    vectors = released(preset=120) + [vector(samp=1, preset=120, hop=20)] + [vector(samp=0, preset=120, hop=-127)] * 2
    _, rows = run_vectors(icarus_bench, vectors)
    assert [acc for _, acc, _ in rows[5:]] == [ACC_MAX, ACC_MAX - 32 - 127 * FRACTION, 0]
    assert rows[-1][0] == 0


def test_reset_release_takes_two_edges(icarus_bench):
    vectors = [vector(rst_n=0, samp=1)] * 2 + [vector(samp=1)] * 4
    _, rows = run_vectors(icarus_bench, vectors)
    assert [acc for _, acc, _ in rows] == [RESET_ACC] * 4 + [8320, 8384]


def test_icarus_reset_leaves_no_unknown_bits(icarus_bench):
    vectors = [vector(rst_n=0, samp=0)] * 3 + [vector(samp=s % 2) for s in range(12)]
    reset, rows = run_vectors(icarus_bench, vectors)
    # parse_trace already rejects x and z, so the values prove every bit known
    assert reset == (64, RESET_ACC, 0)
    assert all(row[0] in range(128) for row in rows)


def test_random_vectors_match_model(icarus_bench):
    generator = random.Random(7)
    vectors = []
    for cycle in range(3000):
        rst_n = 0 if cycle < 2 or generator.random() < 0.002 else 1
        hold = 1 if cycle < 6 or generator.random() < 0.01 else 0
        bias = 0.5 + 0.45 * np.sin(cycle / 97.0)
        vectors.append(vector(rst_n=rst_n, hold=hold, samp=int(generator.random() < bias),
                              preset=generator.choice([0, 3, 64, 100, 127]),
                              gain_acq=generator.choice([64, 128, 5, 1]),
                              gain_trk=generator.choice([1, 2])))
    _, rows = run_vectors(icarus_bench, vectors)
    model = IntegModel()
    halvings = floors = restarts = 0
    for cycle, (row, stimulus) in enumerate(zip(rows, vectors)):
        shift = model.shift
        model.edge(*stimulus)
        assert row == (model.dac, model.acc, model.error), f"cycle {cycle}"
        gain_acq, gain_trk = stimulus[4:6]
        halvings += model.shift > shift
        floors += model.gain == gain_trk > gain_acq >> model.shift
        restarts += shift > 0 and model.shift == 0
    # every gain case is taken
    assert halvings >= 50
    assert floors >= 100
    assert restarts >= 10


# MISSING OR GARBLED INPUT

def test_trace_with_unknown_bit_fails():
    with pytest.raises(BenchError):
        parse_trace(["reset 1000000 10000001000000 0000000", "cycle 10x0000 10000001000000 0000000"], 1)


def test_trace_short_or_unparsed_fails():
    good = ["reset 1000000 10000001000000 0000000", "cycle 1000000 10000001000000 0000000"]
    with pytest.raises(BenchError):
        parse_trace(good, 2)
    with pytest.raises(BenchError):
        parse_trace(good + ["cycle 1000000"], 2)
    with pytest.raises(BenchError):
        parse_trace(good[1:], 1)


def test_missing_stimulus_fails(icarus_bench):
    work, image = icarus_bench
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+stimulus={work / 'absent.txt'}", f"+trace={work / 'unused.txt'}"],
        capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 or "FATAL" in result.stdout


# STATIC CHECKS

def test_verilator_lint_clean():
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "goovan_integ_cosim",
         str(RTL / "goovan_integ.sv"), str(RTL / "goovan_integ_cosim.sv")],
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def test_synthesis_has_no_latch(tmp_path):
    script = (f"read_slang {RTL / 'goovan_integ.sv'} {RTL / 'goovan_integ_cosim.sv'} "
              "--top goovan_integ_cosim; synth -top goovan_integ_cosim; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; "
              "select -assert-count 35 t:$_DFF_* t:$_DFFE_*")
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# NGSPICE CO-SIMULATION

DEMO_CYCLES = 40


def demo_vectors():
    """The demo deck's stimulus, sampled at each rising edge of ref_clk."""
    vectors = []
    for cycle in range(DEMO_CYCLES):
        rst_n = int(cycle >= 2)
        hold = int(cycle <= 5 or 31 <= cycle <= 32)
        samp = int(cycle <= 9 or 13 <= cycle <= 14 or cycle == 16 or 25 <= cycle <= 30)
        vectors.append(vector(rst_n=rst_n, hold=hold, samp=samp, preset=100))
    return vectors


def run_demo(workdir, library):
    """Run the demo deck in workdir; returns time and the dac code decoded from the bridge outputs."""
    workdir.mkdir(parents=True, exist_ok=True)
    if library is not None:
        shutil.copy(library, workdir / LIBRARY_NAME)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    shutil.copy(DEMO_DECK, workdir / "demo.sp")
    result = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (workdir / "demo.log").write_text(log)
    # d_cosim only prints a message when its library fails to load, and the
    # run then goes on with every output at 0.
    for marker in ("Cannot open", "failed to load", "rror"):
        if marker in log:
            raise BenchError(f"ngspice reported '{marker}':\n{log[-2000:]}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}")
    data_path = workdir / "demo.dat"
    if not data_path.exists():
        raise BenchError("no demo.dat written")
    lines = data_path.read_text().splitlines()
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 1000:
        raise BenchError("garbled demo.dat")
    time = data[:, header.index("time")]
    if time[-1] < DEMO_CYCLES * TREF * 0.999:
        raise BenchError(f"transient stopped at {time[-1]:.4g} s")
    code = np.zeros(len(time), dtype=int)
    for bit in range(7):
        level = data[:, header.index(f"v(dac{bit})")]
        code += (level > VDD / 2).astype(int) << bit
    return time, code


@pytest.fixture(scope="session")
def cosim_library():
    result = subprocess.run(["make", "-f", "rtl/rtl.mk", "cosim"], cwd=REPO,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert COSIM_LIBRARY.is_file(), "make cosim built no library"
    return COSIM_LIBRARY


def test_cosim_demo_steps_at_rising_edges(cosim_library, tmp_path):
    time, code = run_demo(tmp_path / "demo", cosim_library)

    # code settled in the middle of every cycle
    settled = [int(code[np.searchsorted(time, cycle * TREF + TREF / 2)]) for cycle in range(DEMO_CYCLES)]
    assert settled[4:17] == [100, 100, 101, 101, 102, 103, 102, 102, 102, 101, 102, 102, 102]
    assert settled[31:40] == [100, 100, 100, 99, 99, 99, 98, 97, 97]
    model = IntegModel()
    expected = [model.edge(*row) for row in demo_vectors()]
    assert settled == expected

    # every change within 40 ps after a rising edge (crossing 5 ps after the period start)
    changes = time[1:][np.diff(code) != 0]
    assert len(changes) >= 1 + sum(before != after for before, after in zip(expected, expected[1:]))
    after_edge = changes - np.floor(changes / TREF) * TREF
    assert np.all(after_edge > 5e-12)
    assert np.all(after_edge < 45e-12)


def test_cosim_demo_fails_without_library(tmp_path):
    with pytest.raises(BenchError):
        run_demo(tmp_path / "demo", None)


def test_cosim_library_build_fails_on_bad_top(tmp_path):
    result = subprocess.run(
        [str(REPO / "bench" / "cosim" / "vlnggen.sh"), str(tmp_path / "bad.so"), "nothere",
         str(RTL / "goovan_integ.sv")],
        capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert not (tmp_path / "bad.so").exists()
