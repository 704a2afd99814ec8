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


def log_of(currents, gm=2e-6, skip=()):
    codes = [code for code in idac.READ + idac.CHECKS if code not in skip]
    return "\n".join(f"CODE {code} {currents[code]:.9e} {gm:.9e}" for code in codes) + "\n"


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
    read, gm = idac.parse(log_of(currents))
    assert idac.compose(read) == pytest.approx(currents, abs=1e-12)
    assert gm == {code: pytest.approx(2e-6) for code in idac.READ + idac.CHECKS}


def test_sum_check_catches_a_code_that_is_not_the_sum_of_its_cells():
    currents = ideal()
    read, _ = idac.parse(log_of(currents))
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


def test_code_read_twice_fails():
    log = log_of(ideal()) + f"CODE 8 {ideal()[8]:.9e} 2e-06\n"
    with pytest.raises(spice.SimError):
        idac.parse(log)


def test_flat_or_falling_full_scale_fails():
    with pytest.raises(spice.SimError):
        idac.steps(np.full(128, 1e-6))
    with pytest.raises(spice.SimError):
        idac.steps(ideal()[::-1])
