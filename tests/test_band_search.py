import numpy as np
import pytest

from goovan_bench import deck, ringfit, spice, transistor_loop

T = 1 / 300e6


def bands(base=3.0e9, ratio=1.07):
    """Code-64 frequency of each band, 7 % apart."""
    return [base * ratio ** band for band in range(16)]


# BAND SEARCH

@pytest.mark.parametrize("target, expected", [(4.8e9, 6), (bands()[7] * 1.001, 7), (bands()[7] * 0.999, 6),
                                              (2.9e9, 0), (9.0e9, 15)])
def test_search_keeps_the_highest_band_at_or_below_the_target(target, expected):
    table = bands()
    tried = []

    def frequency_at(band):
        tried.append(band)
        return table[band]

    assert ringfit.search_band(frequency_at, target) == expected
    assert len(tried) == 4


def test_band_nearer_the_target_is_used_in_either_order():
    for middle in ({6: 4.70e9, 7: 5.03e9}, {7: 5.03e9, 6: 4.70e9}):
        assert ringfit.pick_band(middle, 6, 4.8e9) == (6, 127)
    for middle in ({6: 4.50e9, 7: 4.85e9}, {7: 4.85e9, 6: 4.50e9}):
        assert ringfit.pick_band(middle, 6, 4.8e9) == (7, 0)


def test_top_band_has_no_band_above():
    assert ringfit.pick_band({15: 4.7e9, 14: 4.4e9}, 15, 4.8e9) == (15, 127)
    with pytest.raises(ValueError):
        ringfit.pick_band({12: 4.7e9}, 14, 4.8e9)


@pytest.mark.parametrize("end_code, f_end", [(127, 4.7e9 + 63 * 2e6), (0, 4.7e9 - 64 * 2e6)])
def test_code_lands_on_the_target(end_code, f_end):
    code, slope = ringfit.pick_code(4.7e9, f_end, end_code, 4.8e9)
    assert slope == pytest.approx(2e6)
    assert code == 114


def test_code_below_the_middle():
    code, slope = ringfit.pick_code(4.85e9, 4.85e9 - 64 * 2e6, 0, 4.8e9)
    assert code == 39
    assert slope == pytest.approx(2e6)


def test_target_beyond_the_band_fails():
    with pytest.raises(spice.SimError):
        ringfit.pick_code(4.6e9, 4.6e9 + 63 * 2e6, 127, 4.8e9)
    with pytest.raises(spice.SimError):
        ringfit.pick_code(5.0e9, 5.0e9 - 64 * 2e6, 0, 4.8e9)


def test_code_that_falls_with_the_frequency_fails():
    with pytest.raises(ValueError):
        ringfit.pick_code(4.7e9, 4.6e9, 127, 4.8e9)
    with pytest.raises(ValueError):
        ringfit.pick_code(4.7e9, 4.8e9, 0, 4.8e9)
    with pytest.raises(ValueError):
        ringfit.pick_code(4.7e9, 4.8e9, 64, 4.8e9)


# REFERENCE START

def released_edge(div, f_free):
    start, held = transistor_loop.reference_start(div, f_free)
    assert held == transistor_loop.HELD
    assert start >= transistor_loop.FIRST_EDGE
    return start + held * T


@pytest.mark.parametrize("f_free", [4.78e9, 4.8e9, 4.83e9])
def test_first_released_edge_leads_the_probe_edge(f_free):
    div = np.array([0.57e-9, 1.94e-9, 5.31e-9])
    assert released_edge(div, f_free) == pytest.approx(5.31e-9 - transistor_loop.LOCK_OFFSET, abs=1e-15)


@pytest.mark.parametrize("f_free", [4.78e9, 4.8e9, 4.83e9])
def test_probe_edge_is_carried_on_when_the_probe_ends_early(f_free):
    div = np.array([0.57e-9, 1.94e-9])
    expected = 1.94e-9 + 16 / f_free - transistor_loop.LOCK_OFFSET
    assert released_edge(div, f_free) == pytest.approx(expected, abs=1e-15)


def test_edge_without_room_for_the_held_edge_is_skipped():
    earliest = transistor_loop.FIRST_EDGE + T + transistor_loop.LOCK_OFFSET
    late = earliest + 3.3e-9
    assert released_edge([1e-9, earliest - 5e-12, late], 4.8e9) == pytest.approx(
        late - transistor_loop.LOCK_OFFSET, abs=1e-15)
    assert released_edge([1e-9, earliest + 5e-12, late], 4.8e9) == pytest.approx(
        earliest + 5e-12 - transistor_loop.LOCK_OFFSET, abs=1e-15)


def test_reference_start_needs_a_probe():
    with pytest.raises(ValueError):
        transistor_loop.reference_start([5.3e-9], 4.8e9)
    with pytest.raises(ValueError):
        transistor_loop.reference_start([2e-9, 5.3e-9], 0.0)


def test_run_stops_a_little_after_its_last_edge():
    last = 2e-9 + 10 * T
    assert transistor_loop.stop_time(2e-9, 1, 10) == pytest.approx(last + 0.5e-9, abs=1e-12)


# DECK PARAMETERS

DECK = """title
.param band=12 code=64
.param trelease={tfirst+(held-0.5)*tref}
Vb0 band0 0 {vdd*bit(band,0)}
.end
"""


def test_fill_replaces_named_parameters():
    text = deck.fill(DECK, {"band": 9, "trelease": "1"})
    assert ".param band=9 code=64" in text
    assert ".param trelease=1" in text
    assert "Vb0 band0 0 {vdd*bit(band,0)}" in text


def test_fill_rejects_an_unknown_or_repeated_parameter():
    with pytest.raises(ValueError):
        deck.fill(DECK, {"bands": 9})
    with pytest.raises(ValueError):
        deck.fill(DECK + ".param band=3\n", {"band": 9})


def test_step_runs_guard_the_step_position():
    with pytest.raises(ValueError):
        transistor_loop.step_runs(None, None, None, 20e-12, cycles=10, stepat=5)
    with pytest.raises(ValueError):
        transistor_loop.step_runs(None, None, None, 20e-12, cycles=10, stepat=0)
    with pytest.raises(ValueError):
        transistor_loop.step_runs(None, None, None, 20e-12, cycles=10, stepat=1, stepped_cycles=6)
    with pytest.raises(ValueError):
        transistor_loop.step_runs(None, None, None, 20e-12, cycles=7, stepat=1, stepped_cycles=10)


# CHARGE TOLERANCE

def test_retry_tightens_the_charge_tolerance_of_the_deck():
    text = transistor_loop.DECK.read_text()
    tight = transistor_loop.tightened(text)
    options = [line for line in tight.splitlines() if line.startswith(".options")]
    assert options == [".options gminsteps=0 rshunt=1e12", ".options method=trap klu chgtol=1e-16"]
    assert transistor_loop.CHGTOL not in tight
    assert len(tight.splitlines()) == len(text.splitlines())


def test_retry_needs_one_charge_tolerance():
    with pytest.raises(ValueError):
        transistor_loop.tightened(".options method=trap klu\n")
    with pytest.raises(ValueError):
        transistor_loop.tightened(".options chgtol=1e-14\n.options chgtol=1e-14\n")


# CODE CORRECTION

def test_code_is_corrected_towards_the_target():
    assert transistor_loop.corrected_code(87, 4.75e9, 4.8e9, 5e6) == 97
    assert transistor_loop.corrected_code(87, 4.85e9, 4.8e9, 5e6) == 77
    assert transistor_loop.corrected_code(87, 4.801e9, 4.8e9, 5e6) == 87


def test_correction_beyond_the_dac_fails():
    with pytest.raises(spice.SimError):
        transistor_loop.corrected_code(87, 4.50e9, 4.8e9, 5e6)
    with pytest.raises(spice.SimError):
        transistor_loop.corrected_code(10, 4.9e9, 4.8e9, 5e6)
    with pytest.raises(ValueError):
        transistor_loop.corrected_code(87, 4.75e9, 4.8e9, 0.0)


def fake_setting(tight):
    return transistor_loop.Setting(10, 47, 5.9e6, 4.8e9, np.array([1.94e-9, 5.31e-9]), tight)


@pytest.mark.parametrize("tight, fails, expected", [(0, False, [0]), (0, True, [0, 1]), (2, False, [1]),
                                                    (2, True, [1, 2]), (3, False, [3])])
def test_step_runs_fall_back_to_the_tight_tolerance(monkeypatch, tight, fails, expected):
    calls = []

    def pair(*args, tight):
        calls.append(tight)
        if fails and len(calls) == 1:
            raise spice.SimError("stepped: transient stopped at 3e-09 s of 2.6e-08 s")
        return "stepped", "steady"

    monkeypatch.setattr(transistor_loop, "_step_pair", pair)
    runs = transistor_loop.step_runs(None, fake_setting(tight), None, 20e-12, cycles=10, stepat=1,
                                     stepped_cycles=7, log=lambda text: None)
    assert runs == ("stepped", "steady")
    assert calls == expected


def test_probe_that_stops_short_is_repeated_tight(monkeypatch):
    calls = []
    t = np.arange(0, transistor_loop.PROBE, 1e-12)
    wave = np.where(np.sin(2 * np.pi * 4.8e9 * t) > 0, 0.7, 0.0)
    divider = np.where(np.sin(2 * np.pi * 4.8e9 / 16 * t) > 0, 0.7, 0.0)

    def simulate(corner, folder, values, tstop, tight=False):
        calls.append(tight)
        if not tight:
            raise spice.SimError("probe1: timestep too small")
        return {"time": t, "v(div_clk)": divider, "v(xip.ckp)": wave}, 10.0

    monkeypatch.setattr(transistor_loop, "simulate", simulate)
    corner = type("Corner", (), {"vdd": 0.7})()
    held = transistor_loop.held_probe(corner, 10, 47, "unused", "probe1", log=lambda text: None)
    assert calls == [0, 2]
    assert held.tight == 2
    assert held.f_free == pytest.approx(4.8e9, rel=1e-3)
    assert transistor_loop.held_probe(corner, 10, 47, "unused", "probe2", tight=held.tight).tight == 2
    assert calls == [0, 2, 2]


def test_step_runs_tighten_one_level_at_a_time(monkeypatch):
    calls = []

    def pair(*args, tight):
        calls.append(tight)
        if tight < 3:
            raise spice.SimError("steady: transient stopped at 1e-08 s of 3.5e-08 s")
        return "stepped", "steady"

    monkeypatch.setattr(transistor_loop, "_step_pair", pair)
    runs = transistor_loop.step_runs(None, fake_setting(0), None, 20e-12, cycles=10, stepat=1,
                                     stepped_cycles=7, log=lambda text: None)
    assert runs == ("stepped", "steady")
    assert calls == [0, 1, 2, 3]


def test_step_runs_fail_once_the_tightest_tolerance_fails(monkeypatch):
    def pair(*args, tight):
        raise spice.SimError("stepped: transient stopped at 3e-09 s of 2.6e-08 s")

    monkeypatch.setattr(transistor_loop, "_step_pair", pair)
    with pytest.raises(spice.SimError):
        transistor_loop.step_runs(None, fake_setting(1), None, 20e-12, cycles=10, stepat=1,
                                  stepped_cycles=7, log=lambda text: None)


def test_middle_tolerance_is_tried_before_the_tightest():
    text = transistor_loop.DECK.read_text()
    assert transistor_loop.TOLERANCES[1] == ("chgtol=1e-14", 1e-15)
    middle = transistor_loop.tightened(text, 2)
    assert [line for line in middle.splitlines() if line.startswith(".options")] == \
        [".options gminsteps=0 rshunt=1e12", ".options method=trap klu chgtol=1e-15"]
