import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from conftest import load_bench  # noqa: E402
run = load_bench("settle")

from goovan_bench import behav, spice  # noqa: E402

TREF = 1 / 300e6
VDD = 0.7


# DECK PARAMETERS

@pytest.mark.parametrize("text, value", [
    ("3.333333n", 3.333333e-9), ("4.8g", 4.8e9), ("130", 130.0), ("20p", 20e-12),
    ("2meg", 2e6), ("1.5e-3", 1.5e-3), ("0.45", 0.45), ("10k", 1e4), ("3m", 3e-3),
])
def test_spice_numbers(text, value):
    assert run.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "{t0+1}", "4.8 g", "0x10"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        run.spice_number(text)


def test_shipped_deck_reads_and_fills():
    text = run.DECK.read_text()
    assert text.splitlines()[0].startswith("Goovan settling run")
    params = run.deck_params(text)
    assert params["tref"] == pytest.approx(TREF, rel=1e-6)
    filled = run.fill(text, {"band": 9, "preset_code": 71, "f_preset": 4.81e9, "vring0": 0.3512})
    params = run.deck_params(filled)
    assert params["band"] == 9
    assert params["preset_code"] == 71
    assert params["f_preset"] == pytest.approx(4.81e9)
    assert params["vring0"] == pytest.approx(0.3512)
    release, tstop, edges = run.timing(params)
    assert release == pytest.approx(params["t0"] + 2.5 * TREF, rel=1e-6)
    assert edges == params["cycles"] - 3
    # the last reference edge falls inside the run, and its UP pulse too
    assert params["t0"] + (params["cycles"] - 1) * TREF + 0.2 * TREF < tstop
    assert tstop < params["t0"] + params["cycles"] * TREF


def test_fill_fails_on_a_missing_or_doubled_parameter():
    text = ".param a=1\n.param b=2\n"
    assert run.fill(text, {"b": 5}) == ".param a=1\n.param b=5\n"
    with pytest.raises(ValueError):
        run.fill(text, {"c": 1})
    with pytest.raises(ValueError):
        run.fill(text + ".param b=3\n", {"b": 5})
    with pytest.raises(ValueError):
        run.deck_params(text + ".param a=3\n")


def test_timing_needs_its_parameters():
    with pytest.raises(ValueError):
        run.timing({"tref": TREF, "t0": 1e-9})
    with pytest.raises(ValueError):
        run.timing({"tref": TREF, "t0": 1e-9, "cycles": run.LAST})


# FITTED RING

def fit(codes, freqs):
    return [{"code": c, "f": f} for c, f in zip(codes, freqs)]


def test_preset_code_interpolates_the_bent_curve():
    points = fit([40, 56, 72, 88], [4.70e9, 4.76e9, 4.84e9, 4.94e9])
    # 4.80 GHz is halfway between codes 56 and 72, not on the end-point line
    assert run.preset_code(points, 4.8e9) == 64
    assert run.preset_code(list(reversed(points)), 4.8e9) == 64
    assert run.preset_code(points, 4.92e9) == 85


def test_preset_code_fails_outside_the_fit_or_on_a_falling_curve():
    points = fit([40, 56, 72, 88], [4.70e9, 4.76e9, 4.84e9, 4.94e9])
    with pytest.raises(ValueError):
        run.preset_code(points, 4.99e9)
    with pytest.raises(ValueError):
        run.preset_code(points, 4.6e9)
    with pytest.raises(ValueError):
        run.preset_code(fit([40, 56, 72, 88], [4.70e9, 4.86e9, 4.84e9, 4.94e9]), 4.8e9)


def test_sampler_trim_follows_the_controller():
    header = (run.HERE.parents[1] / "ip" / "sampler.sp").read_text().splitlines()[0].split()
    width = len([pin for pin in header if pin.startswith("trim")])
    text = run.DECK.read_text()
    nodes = " ".join(f"strim{index}" for index in range(width))
    assert f"Xsamp ref_clk vp vmid {nodes} samp vdd 0 sampler" in text
    for index in range(width):
        assert f"strim{index}_src strim{index} 1k" in text
    assert run.deck_params(text)["strim"] == 1 << (width - 1)


# CONTROLLER IN THE DECK

def controller_run(tmp_path, values):
    """The deck's burst, register writes and controller with ideal drivers, run in ngspice."""
    library = run.CONTROLLER
    assert library.is_file(), "make build built no controller library"
    text = run.fill(run.DECK.read_text(), values)
    params = text[text.index("\n") + 1:text.index("* CORNER")]
    section = text[text.index("* REFERENCE"):text.index("* DETECTOR")]
    deck = "\n".join([
        "settling deck controller", ".param vdd=0.7 wscale=1", params,
        ".func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}", "Vvddb vddb 0 {vdd}",
        ".subckt bench_buf a y vdd vss", "R1 a y 1", ".ends bench_buf",
        "Vsamp samp 0 0", "Vdiv div_clk 0 0", section,
        ".tran 2p {t0+3.5*tref} 0 5p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata ctrl.dat v(ref_clk) v(preset) " + " ".join(f"v(seg{k})" for k in range(15))
        + " " + " ".join(f"v(bin{bit})" for bit in range(3))
        + " " + " ".join(f"v(strim{bit})" for bit in range(5)), ".endc", ".end", ""])
    (tmp_path / "ctrl.sp").write_text(deck)
    shutil.copy(library, tmp_path / run.LIBRARY)
    result = subprocess.run(["ngspice", "-b", "ctrl.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert spice.error_line(result.stdout + result.stderr) is None
    return spice.read_wrdata(tmp_path / "ctrl.dat"), run.deck_params(text)


def word(data, name, width, at):
    index = np.searchsorted(data["time"], at)
    return sum(int(data[f"v({name}{bit})"][index] > VDD / 2) << bit for bit in range(width))


def test_controller_takes_the_codes_and_releases_on_the_fourth_edge(tmp_path):
    data, params = controller_run(tmp_path, {"band": 9, "preset_code": 86, "strim": 13})
    t0, tref = params["t0"], params["tref"]
    assert run.dac_codes(data, VDD, [t0])[0] == 86
    assert word(data, "strim", 5, t0) == 13
    # the preset is high from the first burst edge until the edge at t0+3*tref
    preset = data["v(preset)"]
    high = data["time"][preset > VDD / 2]
    assert high[0] < 60e-12
    fall = high[-1]
    assert t0 + 3 * tref < fall < t0 + 3 * tref + 60e-12
    # the accumulator is still held at the release edge
    assert run.dac_codes(data, VDD, [fall + tref / 4])[0] == 86
    assert np.all(preset[(data["time"] > 60e-12) & (data["time"] < fall - 1e-12)] > VDD / 2)


def test_ring_model_drives_vband_from_its_fit():
    points = [(0.36, 4e-5, 4.9e9, 0.447), (0.34, 3e-5, 4.7e9, 0.445)]
    text = behav.ring_divider(points, 16, init_phase_deg=12.5)
    assert ".subckt ringdiv vring div vband vdd vss params: phase=12.5000" in text
    assert "Bvband vband vss V = pwl(V(vring), 0.240000, 0.445000, 0.340000, 0.445000, " \
           "0.360000, 0.447000, 0.460000, 0.447000)" in text
    assert f"{4.7e9 / 16:.6e} {4.9e9 / 16:.6e}" in text
    assert "init_phase={phase}" in text


def test_ring_model_without_vband_keeps_its_ports():
    text = behav.ring_divider([(0.34, 3e-5, 4.7e9), (0.36, 4e-5, 4.9e9)], 16)
    assert ".subckt ringdiv vring div vdd vss params:" in text
    assert "vband" not in text
    with pytest.raises(ValueError):
        behav.ring_divider([(0.34, 3e-5, 4.7e9, 0.44), (0.36, 4e-5, 4.9e9)], 16)


# FIGURES

def test_figures_from_offsets_and_widths():
    offsets = np.concatenate([[1.0e-9, 0.6e-9, 0.2e-9], np.zeros(40)])
    offsets[-7] = 3.5e-12
    offsets[-12] = -1.5e-12
    widths = np.full(43, 167e-12)
    widths[-1] = 197e-12
    start, wander, width = run.figures(offsets, widths, 43, 43)
    assert start == pytest.approx(1.0e-9)
    assert wander == pytest.approx(5.0e-12)
    assert width == pytest.approx(168e-12)


def test_wander_sees_only_the_last_cycles():
    offsets = np.concatenate([[1e-9], np.full(10, 50e-12), np.zeros(run.LAST)])
    offsets[-1] = 4e-12
    _, wander, _ = run.figures(offsets, np.full(41, 167e-12), 41, 41)
    assert wander == pytest.approx(4e-12)
    reverse = offsets.copy()
    reverse[-1], reverse[-2] = 0.0, -4e-12
    _, wander, _ = run.figures(reverse, np.full(41, 167e-12), 41, 41)
    assert wander == pytest.approx(4e-12)


def test_figures_fail_on_a_slip_or_a_short_run():
    offsets = np.zeros(40)
    widths = np.full(40, 167e-12)
    with pytest.raises(ValueError):
        run.figures(offsets[:-1], widths, 40, 40)
    with pytest.raises(ValueError):
        run.figures(offsets, widths, 40, 45)
    with pytest.raises(ValueError):
        run.figures(offsets, widths[:run.LAST - 1], 40, 40)


def line_data(codes):
    data = {"time": np.arange(len(codes)) * 1e-9}
    for k in range(15):
        data[f"v(seg{k})"] = VDD * np.array([code // 8 > k for code in codes], dtype=float)
    for bit in range(3):
        data[f"v(bin{bit})"] = VDD * np.array([(code >> bit) & 1 for code in codes], dtype=float)
    return data


def test_dac_codes_are_read_from_the_lines():
    data = line_data([0, 100, 27, 127, 64])
    assert list(run.dac_codes(data, VDD, [0.0, 0.5e-9, 2e-9, 3e-9, 4e-9])) == [0, 100, 27, 127, 64]
    with pytest.raises(ValueError):
        run.dac_codes(data, VDD, [5e-9])


def test_dac_codes_fail_on_broken_segment_lines():
    data = line_data([100])
    data["v(seg3)"] = np.zeros(1)
    with pytest.raises(ValueError):
        run.dac_codes(data, VDD, [0.0])


# BAND SEARCH

def test_next_fit_keeps_a_fit_that_holds_the_target():
    assert run.next_fit(9, run.UPPER_CODES, 4.70e9, 4.90e9, 4.8e9) is None
    assert run.next_fit(9, run.LOWER_CODES, 4.80e9, 4.95e9, 4.8e9) is None


def test_next_fit_tries_the_other_half_then_the_neighbour_band():
    upper, lower = run.UPPER_CODES, run.LOWER_CODES
    assert run.next_fit(9, lower, 4.60e9, 4.75e9, 4.8e9) == (9, upper)
    assert run.next_fit(9, upper, 4.60e9, 4.75e9, 4.8e9) == (10, lower)
    assert run.next_fit(9, upper, 4.85e9, 4.95e9, 4.8e9) == (9, lower)
    assert run.next_fit(9, lower, 4.85e9, 4.95e9, 4.8e9) == (8, upper)
    assert upper[0] == lower[-1] == 64


def test_next_fit_fails_beyond_the_end_bands():
    with pytest.raises(spice.SimError):
        run.next_fit(15, run.UPPER_CODES, 4.60e9, 4.75e9, 4.8e9)
    with pytest.raises(spice.SimError):
        run.next_fit(0, run.LOWER_CODES, 4.85e9, 4.95e9, 4.8e9)
