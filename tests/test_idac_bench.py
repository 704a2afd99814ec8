import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from conftest import load_bench  # noqa: E402

from goovan_bench import spice  # noqa: E402

idac = load_bench("idac")

LSB = 0.7e-6


def ideal():
    return 10e-6 + LSB * np.arange(idac.CODES)


def log_of(currents, gm=2e-6, skip=(), vbp=0.4934, vband=0.4607):
    codes = [code for code in idac.READ + idac.CHECKS if code not in skip]
    return "\n".join(f"CODE {code} {currents[code]:.9e} {gm:.9e} {vbp} {vband}" for code in codes) + "\n"


def test_ideal_ramp_has_no_error():
    worst, negative, lsb = idac.steps(ideal())
    assert worst == pytest.approx(0, abs=1e-9)
    assert negative == 0
    assert lsb == pytest.approx(LSB)


@pytest.mark.parametrize("code", [5, 100])
@pytest.mark.parametrize("error", [0.4, -0.3])
def test_one_wide_step_in_either_place_and_sign(code, error):
    currents = ideal()
    currents[code + 1:] += error * LSB
    worst, negative, lsb = idac.steps(currents)
    # the full scale grows with the error, so the other steps shrink a little
    scale = 127 / (127 + error)
    assert lsb == pytest.approx(LSB / scale)
    assert worst == pytest.approx((1 + error) * scale - 1)
    assert negative == 0


def test_larger_error_wins_over_smaller_of_other_sign():
    currents = ideal()
    currents[31:] += 0.2 * LSB
    currents[64:] -= 0.6 * LSB
    worst, _, _ = idac.steps(currents)
    assert worst < -0.5


def test_falling_steps_are_counted():
    currents = ideal()
    currents[16:] -= 1.5 * LSB
    currents[80:] -= 1.2 * LSB
    worst, negative, _ = idac.steps(currents)
    assert negative == 2
    assert worst < -1


def test_balance_in_lsb_keeps_sign():
    assert idac.balance(np.full(128, 3.5e-6), LSB) == pytest.approx(5.0)
    assert idac.balance(np.full(128, -7e-6), LSB) == pytest.approx(-10.0)


def test_compose_rebuilds_every_code():
    currents = ideal()
    currents[40:] += 0.3 * LSB          # segment 5 a little strong
    currents[[c for c in range(128) if c & 2]] -= 0.1 * LSB   # cell of weight 2 a little weak
    read, gm, bias = idac.parse(log_of(currents))
    assert idac.compose(read) == pytest.approx(currents, abs=1e-12)
    assert gm == {code: pytest.approx(2e-6) for code in idac.READ + idac.CHECKS}
    assert bias[64] == pytest.approx((0.4934, 0.4607))


def test_sum_check_catches_a_code_that_is_not_the_sum_of_its_cells():
    currents = ideal()
    read, _, _ = idac.parse(log_of(currents))
    composed = idac.compose(read)
    assert idac.check_sum(read, composed, LSB) == pytest.approx(0, abs=1e-6)
    read[63] += 0.2 * LSB
    with pytest.raises(spice.SimError):
        idac.check_sum(read, composed, LSB)


def test_missing_code_fails():
    with pytest.raises(spice.SimError):
        idac.parse(log_of(ideal(), skip=(72,)))


def test_garbled_code_fails():
    log = log_of(ideal()).replace("CODE 16 ", "CODE 16 x", 1)
    with pytest.raises(spice.SimError):
        idac.parse(log)


def test_code_line_without_bias_levels_fails():
    log = log_of(ideal()).replace("CODE 24 ", "CODE 24 0 ", 1)
    with pytest.raises(spice.SimError):
        idac.parse(log)
    short = "\n".join(" ".join(line.split()[:4]) for line in log_of(ideal()).splitlines())
    with pytest.raises(spice.SimError):
        idac.parse(short)


def test_point_from_the_pseudo_transient_fallback_fails():
    lines = log_of(ideal()).splitlines()
    lines.insert(20, "Warning: source stepping failed\nNote: Transient op started")
    with pytest.raises(spice.SimError, match="not settled"):
        idac.parse("\n".join(lines))


def test_code_read_twice_fails():
    log = log_of(ideal()) + f"CODE 8 {ideal()[8]:.9e} 2e-06 0.4934 0.4607\n"
    with pytest.raises(spice.SimError):
        idac.parse(log)


def test_flat_or_falling_full_scale_fails():
    with pytest.raises(spice.SimError):
        idac.steps(np.full(128, 1e-6))
    with pytest.raises(spice.SimError):
        idac.steps(ideal()[::-1])


def bias_at(codes, vbp=0.4934, vband=0.4607):
    return {code: (vbp, vband) for code in codes}


def test_one_bias_state_passes_with_its_spread():
    bias = bias_at(range(8))
    bias[3] = (0.4938, 0.4605)
    assert idac.check_bias(bias) == pytest.approx((0.4e-3, 0.2e-3))


@pytest.mark.parametrize("first, second", [(0.4934, 0.4120), (0.4120, 0.4934)])
def test_vbp_in_two_states_fails_in_either_order(first, second):
    bias = bias_at([0, 8], vbp=first)
    bias[8] = (second, 0.4607)
    with pytest.raises(spice.SimError, match="vbp is 0.4120 V at code (0|8) and 0.4934"):
        idac.check_bias(bias)


@pytest.mark.parametrize("first, second", [(0.4607, 0.4630), (0.4630, 0.4607)])
def test_vband_in_two_states_fails_in_either_order(first, second):
    bias = {0: (0.4934, first), 120: (0.4934, second)}
    with pytest.raises(spice.SimError, match="vband"):
        idac.check_bias(bias)
