import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from goovan_bench import deck, loop, measure, spice, transistor_loop

T = 1 / 300e6
VDD = 0.7
STEP = 0.5e-12


def clock(edges, width, stop):
    """Square wave with 10 ps edges whose rising edges cross mid-rail at the given times."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for edge in edges:
        rise = np.clip((t - edge) / 10e-12 + 0.5, 0, 1)
        fall = np.clip((t - edge - width) / 10e-12 + 0.5, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return t, v


def loop_record(lag, up_width, cycles=8, start=2e-9):
    ref_edges = start + T * np.arange(cycles)
    stop = ref_edges[-1] + 0.7 * T
    t, ref = clock(ref_edges, T / 2, stop)
    _, div = clock(ref_edges + lag, T / 2, stop)
    _, up = clock(ref_edges, up_width, stop)
    return {"time": t, "v(ref_clk)": ref, "v(div_clk)": div, "v(up)": up}, ref_edges


# CLOSED-LOOP EDGES

@pytest.mark.parametrize("lag", [127e-12, -60e-12, T / 20, T / 10])
def test_analyse_reads_the_divider_lag(lag):
    data, ref_edges = loop_record(lag, 167e-12)
    ref, div, offsets, widths = loop.analyse(data, VDD, release=0.0)
    assert ref == pytest.approx(ref_edges, abs=0.2e-12)
    assert offsets == pytest.approx(np.full(ref_edges.size, lag), abs=0.2e-12)


def test_analyse_reads_the_up_width():
    data, _ = loop_record(127e-12, 167e-12)
    _, _, _, widths = loop.analyse(data, VDD, release=0.0)
    assert widths == pytest.approx(np.full(widths.size, 167e-12), abs=0.5e-12)
    data, _ = loop_record(127e-12, 83e-12)
    _, _, _, widths = loop.analyse(data, VDD, release=0.0)
    assert widths == pytest.approx(np.full(widths.size, 83e-12), abs=0.5e-12)


def test_analyse_drops_edges_before_the_release():
    data, ref_edges = loop_record(127e-12, 167e-12)
    ref, _, offsets, _ = loop.analyse(data, VDD, release=ref_edges[3] - T / 2)
    assert ref.size == ref_edges.size - 3
    assert ref[0] == pytest.approx(ref_edges[3], abs=0.2e-12)
    assert offsets.size == ref.size


def test_offsets_pair_within_half_a_period():
    ref = T * np.arange(1, 6)
    assert measure.paired_offsets(ref, ref + 0.4 * T, T) == pytest.approx(np.full(5, 0.4 * T))
    # a divider 0.6 periods late is nearer the next reference edge, and the
    # first reference edge has no divider edge within half a period
    assert measure.paired_offsets(ref, ref + 0.6 * T, T) == pytest.approx(np.full(4, -0.4 * T))


def test_lock_offset_is_five_percent_less_the_reset_pulse():
    assert transistor_loop.LOCK_OFFSET == pytest.approx(T / 20 - 40e-12)
    assert transistor_loop.LOCK_OFFSET == pytest.approx(126.67e-12, abs=0.01e-12)


# COUNTS

def test_count_error_of_a_locked_ring():
    slow = T * np.arange(6)
    fast = np.arange(-1, 16 * 5 + 2) * T / 16 + 1e-12
    assert measure.count_error(fast, slow, 16) == 0
    assert measure.count_error(fast[::2], slow, 16) == 8


def test_count_error_of_an_extra_or_missing_edge():
    slow = T * np.arange(6)
    fast = np.arange(-1, 16 * 5 + 2) * T / 16 + 1e-12
    extra = np.sort(np.append(fast, 2.5 * T + 3e-12))
    assert measure.count_error(extra, slow, 16) == 1
    missing = np.delete(fast, 40)
    assert measure.count_error(missing, slow, 16) == 1


def test_count_error_needs_the_whole_span():
    slow = T * np.arange(6)
    fast = np.arange(0, 16 * 3) * T / 16 + 1e-12
    with pytest.raises(measure.MeasureError):
        measure.count_error(fast, slow, 16)
    with pytest.raises(measure.MeasureError):
        measure.count_error(fast, slow[:1], 16)


# STEP CORRECTION

@pytest.mark.parametrize("removed", [0.19, 0.21, 0.73])
def test_correction_either_side_of_the_limit(removed):
    step = 20e-12
    steady = 127e-12 + 1.5e-12 * np.arange(10)
    answer = np.zeros(10)
    answer[4:] = -step * np.linspace(1.0, 1.0 - removed, 6)
    assert measure.correction_pct(steady + answer, steady, 4, step) == pytest.approx(100 * removed)


def test_correction_of_a_step_taken_at_the_wrong_edge():
    step = 20e-12
    steady = np.full(10, 127e-12)
    stepped = steady.copy()
    stepped[4:] -= step * np.linspace(1.0, 0.5, 6)
    # read one edge late, five cycles on is past the end of the answer
    assert measure.correction_pct(stepped, steady, 4, step) == pytest.approx(50.0)
    assert measure.correction_pct(stepped, steady, 3, step) != pytest.approx(50.0)


# SPUR

def test_spur_ignores_a_frequency_offset():
    edges = np.arange(3000) / 4.81e9
    assert measure.spur_dbc(edges, 300e6) < -150


# POWER

def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -2e-3)
    assert measure.power_mw(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4)
    assert measure.power_mw(t, 2 * current, 0.7, 1e-9, 9e-9) == pytest.approx(2.8)


def test_power_that_is_not_positive_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, np.full_like(t, 2e-3), 0.7, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, np.zeros_like(t), 0.7, 1e-9, 9e-9)


def test_power_window_outside_the_record_fails():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -2e-3)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, current, 0.7, 5e-9, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, current, 0.7, 5e-9, 4e-9)


# EDGE WINDOWS

PAUSED_LOG = """Reducing trtol to 1 for xspice 'A' devices
9 : condition met: stop  when time > 2.15e-09
doAnalyses: pause requested
run simulation interrupted
10: condition met: stop  when time > 3.31667e-09
doAnalyses: pause requested
simulation interrupted
No. of Data Rows : 13056
"""


def test_pauses_of_the_edge_windows_are_no_error():
    assert spice.error_line(PAUSED_LOG, transistor_loop.PAUSE) is None
    assert spice.error_line(PAUSED_LOG) == "doAnalyses: pause requested"


def test_collapse_between_pauses_is_an_error():
    log = PAUSED_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.507e-08, timestep = 5e-24\n"
    assert "Timestep too small" in spice.error_line(log, transistor_loop.PAUSE)
    log = "Error: no such vector v(xip.up)\n" + PAUSED_LOG
    assert spice.error_line(log, transistor_loop.PAUSE).startswith("Error")


@pytest.mark.parametrize("probe_level, pair_level", [(0, 0), (1, 1), (2, 1), (3, 3)])
def test_pair_starts_as_tight_near_the_edges_as_the_probe(probe_level, pair_level):
    assert transistor_loop.first_level_as_tight(probe_level) == pair_level


def test_levels_tighten_in_order():
    assert [transistor_loop.finest(level) for level in range(4)] == [1e-14, 1e-15, 1e-15, 1e-16]
    assert transistor_loop.TOLERANCES[1][0] == transistor_loop.CHGTOL
    assert all(transistor_loop.TOLERANCES[level][1] == 0 for level in transistor_loop.PROBE_LEVELS)


def test_deck_takes_the_edge_tolerance():
    text = transistor_loop.DECK.read_text()
    assert ".csparam edge_chgtol={edge_chgtol}" in text
    filled = deck.fill(text, {"edge_chgtol": "1e-15"})
    assert "edge_chgtol=1e-15" in filled
    assert "edge_chgtol=0" not in filled


# CONTROLLER IN THE DECK

def controller_run(tmp_path, values, tstop):
    """The deck's burst, register writes and controller with ideal drivers, run in ngspice."""
    assert transistor_loop.CONTROLLER.is_file(), "make build built no controller library"
    text = deck.fill(transistor_loop.DECK.read_text(), values)
    params = text[text.index("* PARAMETERS"):text.index(".include")]
    section = text[text.index("* REFERENCE"):text.index("* IP")]
    words = " ".join(f"v({name}{bit})" for name, width in WORDS.items() for bit in range(width))
    words += " v(filter_bypass)"
    lines = ["loop deck controller", ".param vdd=0.7 wscale=1", params,
             ".func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}", "Vvddb vddb 0 {vdd}",
             ".subckt bench_buf a y vdd vss", "R1 a y 1", ".ends bench_buf",
             "Vsamp samp 0 0", "Vdcc dcc 0 0", "Vdiv div_clk 0 0", section,
             f".tran 2p {tstop} 0 5p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata ctrl.dat v(ref_clk) v(preset) {words}", ".endc", ".end", ""]
    (tmp_path / "ctrl.sp").write_text("\n".join(lines))
    shutil.copy(transistor_loop.CONTROLLER, tmp_path / transistor_loop.LIBRARY)
    result = subprocess.run(["ngspice", "-b", "ctrl.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert spice.error_line(result.stdout + result.stderr) is None
    return spice.read_wrdata(tmp_path / "ctrl.dat")


WORDS = {"leg": 15, "seg": 15, "bin": 3, "nsel": 2, "trim": 5, "strim": 5}
CODES = {"band": 9, "code": 86, "nsel": 2, "trim": 21, "strim": 13}


def levels(data, name, at):
    index = np.searchsorted(data["time"], at)
    return [int(data[f"v({name}{bit})"][index] > VDD / 2) for bit in range(WORDS[name])]


def word(data, name, at):
    """A binary word, or the band and DAC code read back from their thermometer lines."""
    if name == "band":
        legs = levels(data, "leg", at)
        assert legs == sorted(legs, reverse=True), f"leg lines {legs} are not a thermometer"
        return sum(legs)
    if name == "dac":
        segments = levels(data, "seg", at)
        assert segments == sorted(segments, reverse=True), f"seg lines {segments} are not a thermometer"
        return 8 * sum(segments) + word(data, "bin", at)
    return sum(level << bit for bit, level in enumerate(levels(data, name, at)))


def preset_fall(data):
    """Last time the preset is high after the first burst edge; every earlier sample is high."""
    t, preset = data["time"], data["v(preset)"]
    high = t[preset > VDD / 2]
    assert high[0] < 60e-12
    assert np.all(preset[(t > 60e-12) & (t < high[-1] - 1e-12)] > VDD / 2)
    return high[-1]


def test_controller_takes_the_codes_before_the_locked_edges(tmp_path):
    # tfirst far off, as in the held probe: the codes are set, N stays at its
    # reset value until CTRL is written, and the preset stays
    data = controller_run(tmp_path, {**CODES, "tfirst": "1"}, transistor_loop.FIRST_EDGE + 0.5e-9)
    at = transistor_loop.FIRST_EDGE
    assert [word(data, "band", at), word(data, "dac", at), word(data, "nsel", at), word(data, "trim", at),
            word(data, "strim", at)] == [9, 86, 3, 21, 13]
    assert preset_fall(data) == pytest.approx(data["time"][-1])
    assert np.all(data["v(filter_bypass)"][data["time"] > 60e-12] > VDD / 2)


def test_controller_releases_on_the_edge_after_the_first_locked_edge(tmp_path):
    tfirst = transistor_loop.FIRST_EDGE
    data = controller_run(tmp_path, {**CODES, "tfirst": f"{tfirst:.6e}"}, tfirst + 2.5 * T)
    release = tfirst + transistor_loop.HELD * T
    assert release < preset_fall(data) < release + 60e-12
    assert word(data, "nsel", release) == 2
    # the accumulator is still held at the release edge
    assert word(data, "dac", release + 0.5 * T) == 86
    # the filter's bypass opens with the release
    t = data["time"]
    assert np.all(data["v(filter_bypass)"][(t > 60e-12) & (t < release - 1e-12)] > VDD / 2)
    assert np.all(data["v(filter_bypass)"][t > release + 60e-12] < VDD / 2)


def paused_run(tmp_path, monkeypatch, end, log):
    """simulate() through the real spice.run, with ngspice replaced by a fixed log and waveform."""
    vectors = transistor_loop.VECTORS

    def ngspice(command, cwd, **kwargs):
        rows = "\n".join(" ".join(f"{t:.6e}" if i == 0 else "0.1" for i in range(len(vectors)))
                         for t in np.linspace(0, end, 20))
        (Path(cwd) / "loop.dat").write_text(" ".join(vectors) + "\n" + rows + "\n")
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")

    def prepare(corner, folder, text):
        folder.mkdir(exist_ok=True)
        (folder / "loop.sp").write_text(text)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(transistor_loop, "prepare", prepare)
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    return lambda level: transistor_loop.simulate(None, tmp_path / "run", {}, 10e-9, level)


def test_windowed_run_that_reached_its_end_is_kept(tmp_path, monkeypatch):
    simulate = paused_run(tmp_path, monkeypatch, 10e-9, PAUSED_LOG)
    data, _ = simulate(1)
    assert data["time"][-1] == pytest.approx(10e-9)


def test_windowed_run_that_stopped_short_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="stopped at"):
        paused_run(tmp_path, monkeypatch, 6e-9, PAUSED_LOG)(1)


def test_collapse_in_a_windowed_run_fails(tmp_path, monkeypatch):
    log = PAUSED_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.507e-08, timestep = 5e-24\n"
    with pytest.raises(spice.SimError, match="Timestep too small"):
        paused_run(tmp_path, monkeypatch, 10e-9, log)(1)


def test_pause_without_edge_windows_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="pause requested"):
        paused_run(tmp_path, monkeypatch, 10e-9, PAUSED_LOG)(0)
