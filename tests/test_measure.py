import numpy as np
import pytest

from goovan_bench import measure

FREF = 300e6
T = 1 / FREF


def square(freq, duty=0.5, stop=20e-9, step=0.5e-12, delay=0.0, vdd=0.7):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, vdd, 0.0)


def test_crossings_rise_and_fall_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


def test_frequency_of_known_clock():
    t, v = square(4.8e9)
    edges = measure.crossings(t, v + np.linspace(0, 1e-6, t.size), 0.35)
    assert measure.frequency(edges) == pytest.approx(4.8e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges[:2])


def test_duty_and_pulse_width():
    t, v = square(1e9, duty=0.3)
    assert measure.duty(t, v, 0.35, 1e-9, 11e-9) == pytest.approx(30.0, abs=0.2)
    widths = measure.pulse_widths(t, v, 0.35, after=1e-9)
    assert widths == pytest.approx(np.full(widths.size, 0.3e-9), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.duty(t, v, 0.35, 5e-9, 1e-9)


def test_offsets_sign_follows_the_lagging_edge():
    ref = np.arange(10) * T
    late = measure.paired_offsets(ref, ref + 150e-12, T)
    early = measure.paired_offsets(ref, ref - 150e-12, T)
    assert late == pytest.approx(np.full(10, 150e-12))
    assert early == pytest.approx(np.full(10, -150e-12))
    with pytest.raises(measure.MeasureError):
        measure.paired_offsets(ref, [], T)


def test_counts_between_edges():
    fast = np.arange(0, 161) * T / 16 + 1e-12
    slow = np.arange(0, 11) * T
    assert np.all(measure.counts_between(fast, slow) == 16)
    assert np.all(measure.counts_between(fast[::2], slow) == 8)


def fm_edges(beta, fc=4.8e9, cycles=3000):
    """Edges of a carrier phase-modulated at the reference by beta radians."""
    k = np.arange(cycles)
    edges = k / fc
    for _ in range(5):
        edges = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * FREF * edges)) / fc
    return edges


@pytest.mark.parametrize("beta, expected", [(0.02, 20 * np.log10(0.01)), (0.2, 20 * np.log10(0.1))])
def test_spur_of_known_modulation(beta, expected):
    assert measure.spur_dbc(fm_edges(beta), FREF) == pytest.approx(expected, abs=0.3)


def test_spur_tells_two_modulations_apart():
    small = measure.spur_dbc(fm_edges(0.02), FREF)
    large = measure.spur_dbc(fm_edges(0.04), FREF)
    assert large - small == pytest.approx(6.0, abs=0.3)


def test_spur_rejects_short_records():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) / 4.8e9, FREF)


def test_correction_positive_when_the_loop_corrects():
    step = 20e-12
    drift = 127e-12 + 2e-12 * np.arange(14)
    answer = np.concatenate([np.zeros(6), -step * np.array([1.0, 0.85, 0.7, 0.6, 0.5, 0.4, 0.35, 0.3])])
    # a shared drift does not count: 60 % of the step is gone five cycles on
    assert measure.correction_pct(drift + answer, drift, 6, step) == pytest.approx(60.0)
    # a loop that pushes the wrong way reads negative
    wrong = np.concatenate([np.zeros(6), -step * (1.0 + 0.1 * np.arange(8))])
    assert measure.correction_pct(drift + wrong, drift, 6, step) == pytest.approx(-50.0)
    # the runs in the other order read as a step of the other sign
    assert measure.correction_pct(drift, drift + answer, 6, -step) == pytest.approx(60.0)


def test_correction_rejects_bad_runs():
    step = 20e-12
    steady = np.full(14, 127e-12)
    stepped = steady - step * (np.arange(14) >= 6)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(stepped, steady, 12, step)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(stepped, steady, 6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct(stepped + 5e-12, steady, 6, step)
