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

@pytest.mark.parametrize("f_free", [4.78e9, 4.8e9, 4.83e9])
def test_first_released_edge_leads_its_divider_edge(f_free):
    div = np.array([2.0e-9, 5.3e-9])
    start, held = transistor_loop.reference_start(div, f_free)
    first_released = start + held * T
    assert first_released == pytest.approx(div[-1] + 16 / f_free - transistor_loop.LOCK_OFFSET)
    assert start >= transistor_loop.FIRST_EDGE
    assert start - T < transistor_loop.FIRST_EDGE
    assert held >= 1


def test_reference_start_needs_a_probe():
    with pytest.raises(ValueError):
        transistor_loop.reference_start([5.3e-9], 4.8e9)
    with pytest.raises(ValueError):
        transistor_loop.reference_start([2e-9, 5.3e-9], 0.0)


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
