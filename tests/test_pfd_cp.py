import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from conftest import load_bench  # noqa: E402
run = load_bench("pfd_cp")

TREF = 1 / 300e6
RESET = 44e-12
ICP = 75e-6


def square(start, width, level=0.7, stop=1e-9, step=1e-13):
    time = np.arange(0, stop, step)
    value = np.where((time >= start) & (time < start + width), level, 0.0)
    return {"time": time, "v(up)": value}


def pump(offset, stretch=0.0, ratio=0.05, step=0.5e-12):
    """Pump current of one period: UP for the offset, the reset delay and a
    stretch, against a sink of ratio."""
    time = np.arange(0, TREF + 0.1e-9, step)
    start = 0.1e-9
    up = np.where((time >= start) & (time < start + offset + RESET + stretch), ICP, 0.0)
    return {"time": time, "i(vhold)": up - ratio * ICP}


# CHARGE AND WIDTH

def test_charge_of_known_pulse():
    time = np.linspace(0, 4e-9, 40001)
    current = np.where((time > 1e-9) & (time < 1.2e-9), 60e-6, -3e-6)
    data = {"time": time, "i(vhold)": current}
    expected = 60e-6 * 0.2e-9 - 3e-6 * 2.8e-9
    assert run.charge(data, 0.5e-9, 3.5e-9) == pytest.approx(expected, rel=2e-3)


def test_charge_sign_follows_current():
    time = np.linspace(0, 1e-9, 1001)
    data = {"time": time, "i(vhold)": np.full_like(time, -2e-6)}
    assert run.charge(data, 0, 1e-9) == pytest.approx(-2e-15, rel=1e-6)


def test_charge_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 101)
    data = {"time": time, "i(vhold)": np.zeros_like(time)}
    with pytest.raises(run.spice.SimError):
        run.charge(data, 0.5e-9, 2e-9)


def test_period_charge_of_known_pump():
    total, sink = run.period_charge(pump(100e-12), 0.05e-9, TREF, 0.3e-9)
    assert total == pytest.approx(ICP * (100e-12 + RESET) - 0.05 * ICP * TREF, rel=1e-3)
    assert sink == pytest.approx(0.05 * ICP, rel=1e-6)


def test_period_charge_beyond_the_run_fails():
    with pytest.raises(run.spice.SimError):
        run.period_charge(pump(100e-12), 0.2e-9, TREF, 0.3e-9)


def test_up_width_of_known_pulse():
    data = square(0.3e-9, 45e-12)
    assert run.up_width(data, 0.35, 0.2e-9, 0.9e-9) == pytest.approx(45e-12, abs=0.2e-12)


def test_up_width_rejects_two_pulses():
    first = square(0.2e-9, 40e-12)
    second = square(0.6e-9, 40e-12)
    data = {"time": first["time"], "v(up)": first["v(up)"] + second["v(up)"]}
    with pytest.raises(run.spice.SimError):
        run.up_width(data, 0.35, 0.1e-9, 0.9e-9)


def test_up_width_rejects_missing_pulse():
    with pytest.raises(run.spice.SimError):
        run.up_width(square(0.3e-9, 0.0), 0.35, 0.1e-9, 0.9e-9)


# OFFSET FORMULA

def zero_and_error(stretch, ratio=0.05):
    offsets = [90e-12, 130e-12, 170e-12]
    charges = [run.period_charge(pump(x, stretch, ratio), 0.05e-9, TREF, 0.3e-9)[0] for x in offsets]
    zero, icp = run.zero_charge_offset(offsets, charges)
    return zero, icp, run.offset_error(zero, TREF, RESET)


def test_offset_error_is_zero_at_the_design_value():
    zero, icp, error = zero_and_error(0.0)
    assert zero == pytest.approx(TREF / 20 - RESET, abs=0.2e-12)
    assert icp == pytest.approx(ICP, rel=1e-3)
    assert error == pytest.approx(0.0, abs=0.2e-12)


@pytest.mark.parametrize("stretch", [12e-12, -12e-12])
def test_offset_error_on_both_sides(stretch):
    # a pulse stretched beyond the PFD's width reaches zero charge at a shorter offset
    _, _, error = zero_and_error(stretch)
    assert error == pytest.approx(-stretch, abs=0.3e-12)


def test_offset_error_of_a_double_sink_is_a_twentieth_period():
    _, _, error = zero_and_error(0.0, ratio=0.10)
    assert error == pytest.approx(TREF / 20, abs=0.3e-12)


def test_offset_error_of_known_values():
    assert run.offset_error(130e-12, TREF, 40e-12) == pytest.approx(130e-12 - (TREF / 20 - 40e-12))
    assert run.offset_error(100e-12, TREF, 40e-12) == pytest.approx(-26.67e-12, abs=0.01e-12)


def test_zero_charge_needs_rising_charge():
    with pytest.raises(run.spice.SimError):
        run.zero_charge_offset([90e-12, 130e-12, 170e-12], [3e-15, 1e-15, -1e-15])


def test_zero_charge_needs_a_straight_line():
    with pytest.raises(run.spice.SimError):
        run.zero_charge_offset([90e-12, 130e-12, 170e-12], [-1e-15, 2e-15, 2.2e-15])


def test_zero_charge_of_two_points():
    assert run.zero_charge_offset([100e-12, 150e-12], [-1e-15, 3e-15])[0] == pytest.approx(112.5e-12)


def test_zero_charge_needs_two_points():
    with pytest.raises(run.spice.SimError):
        run.zero_charge_offset([100e-12], [-1e-15])


# TRIM SAR

def decisions(true_code, flipped=False):
    """Trials and decisions of a sampler whose threshold crosses vmid just above true_code."""
    code, trials = 0, []
    for step in (16, 8, 4, 2, 1):
        trial = code + step
        high = (trial > true_code) != flipped
        trials.append((trial, high))
        if not high:
            code = trial
    return trials


@pytest.mark.parametrize("true_code", [0, 5, 16, 21, 31])
def test_sar_reaches_the_code(true_code):
    assert run.sar_code(decisions(true_code)) == true_code


def test_sar_of_inverted_decisions_differs():
    assert run.sar_code(decisions(21, flipped=True)) != 21


def test_sar_rejects_a_wrong_trial():
    trials = decisions(21)
    trials[2] = (trials[2][0] + 1, trials[2][1])
    with pytest.raises(run.spice.SimError):
        run.sar_code(trials)


def test_sar_rejects_a_missing_decision():
    with pytest.raises(run.spice.SimError):
        run.sar_code(decisions(21)[:4])


# THRESHOLD AND SPLIT POINT

def test_threshold_between_last_low_and_first_high():
    trials = [(0.0, False), (1.0e-3, True), (0.5e-3, True), (0.25e-3, False), (0.375e-3, True)]
    assert run.threshold(trials) == pytest.approx(0.3125e-3)
    assert run.threshold(list(reversed(trials))) == pytest.approx(0.3125e-3)


def test_threshold_outside_the_search_fails():
    with pytest.raises(run.spice.SimError):
        run.threshold([(0.0, False), (1e-3, False)])


def test_threshold_of_crossed_decisions_fails():
    with pytest.raises(run.spice.SimError):
        run.threshold([(0.0, True), (1e-3, False)])


def split_points(split, vth, gain=0.056e-3 / 1e-12, offsets=(92e-12, 152e-12)):
    """(offset, sampled vp less vmid, decision) with vp crossing vth at split."""
    return [(x, vth + gain * (x - split), (x - split) > 0) for x in offsets]


@pytest.mark.parametrize("split", [110e-12, 135e-12])
def test_split_offset_on_both_sides(split):
    points = split_points(split, 0.3e-3)
    assert run.split_offset(points, 0.3e-3) == pytest.approx(split, abs=0.01e-12)
    assert run.split_offset(list(reversed(points)), 0.3e-3) == pytest.approx(split, abs=0.01e-12)


def test_split_offset_follows_the_threshold():
    # vp crosses 0 at 120 ps and 0.56 mV at 130 ps, so a higher threshold splits later
    points = [(x, value, value > 0.56e-3) for x, value, _ in split_points(120e-12, 0.0)]
    assert run.split_offset(points, 0.56e-3) == pytest.approx(130e-12, abs=0.01e-12)


def test_split_offset_rejects_a_decision_against_vp():
    points = split_points(120e-12, 0.0)
    points[0] = (points[0][0], points[0][1], True)
    with pytest.raises(run.spice.SimError):
        run.split_offset(points, 0.0)


def test_split_offset_rejects_falling_vp():
    points = [(92e-12, 1e-3, True), (152e-12, -1e-3, False)]
    with pytest.raises(run.spice.SimError):
        run.split_offset(points, 0.0)


# DECK AND LOG

def test_numbers_with_suffixes():
    assert run.number("90p") == pytest.approx(90e-12)
    assert run.number("3.333333n") == pytest.approx(3.333333e-9)
    assert run.number("-2m") == pytest.approx(-2e-3)
    with pytest.raises(ValueError):
        run.number("{vdd/2}")


def test_deck_parameters_are_read():
    values = run.parameters(run.DECK.read_text())
    assert values["tref"] == pytest.approx(TREF, rel=1e-5)
    for key in ("tfirst", "quiet", "charge1", "charge2", "tsample", "tdecide", "tafter", "tlock", "shift"):
        assert key in values
    assert 0 < values["tafter"] < values["tdecide"]


STOPS = {"reset": 0.3e-9, "running": 0.27e-9, "quiet": 0.27e-9, "threshold": 0.18e-9, "lock": 3.5e-9}


def log_text(lock_end="3.51333E-09"):
    lines = ["reset width 4.4E-11 tend 3E-10"]
    for kind in ("running", "quiet"):
        lines += [f"trim {kind} {trial} q {0.7 if high else 0.0} tend 2.7E-10" for trial, high in decisions(21)]
    lines += [f"threshold {dv} first {dv} q 0.7 tend 1.8E-10" for dv in (0, 1e-3, 5e-4, 2.5e-4, 1.25e-4, 6e-5, 3e-5)]
    lines += [f"lock 9.2E-11 first 1E-5 second -1E-3 q 0 tend {lock_end}",
              f"lock 1.5E-10 first 1E-5 second 1E-3 q 0.7 tend {lock_end}"]
    return "\n".join(lines) + "\n"


def test_log_is_parsed():
    found = run.parse_log(log_text(), STOPS)
    assert run.sar_code([(code, q > 0.35) for code, q in found["running"]]) == 21
    assert found["lock"][1][2] == pytest.approx(1e-3)


def test_log_with_a_short_run_fails():
    with pytest.raises(run.spice.SimError):
        run.parse_log(log_text(lock_end="2E-09"), STOPS)


def test_log_with_a_failed_measure_fails():
    text = log_text() + " meas tran q find v(samp) at=2.7e-10 failed!\n"
    with pytest.raises(run.spice.SimError):
        run.parse_log(text, STOPS)


def test_log_with_a_garbled_line_fails():
    text = log_text().replace("trim quiet 16 q 0.0 tend", "trim quiet 16 q tend")
    with pytest.raises(run.spice.SimError):
        run.parse_log(text, STOPS)


def test_short_transient_fails(tmp_path):
    path = tmp_path / "charge1"
    path.write_text("time v(up) i(vhold)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(run.spice.SimError):
        run.point(path, 2e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "charge1"
    path.write_text("time v(up)\n0 0 0\n")
    with pytest.raises(run.spice.SimError):
        run.point(path, 1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(run.spice.SimError):
        run.point(tmp_path / "charge1", 1e-9)


# RESET DELAY WITH DN LAST

def test_reset_delay_is_the_width_less_the_offset():
    delay = run.delay_with_dn_last([136e-12, 187e-12], [100e-12, 150e-12])
    assert delay == pytest.approx(36.5e-12)


@pytest.mark.parametrize("widths", [[136e-12, 198e-12], [146.5e-12, 136e-12], [136e-12]])
def test_reset_delay_fails_when_the_width_does_not_follow_the_offset(widths):
    with pytest.raises(run.spice.SimError):
        run.delay_with_dn_last(widths, [100e-12, 150e-12])
