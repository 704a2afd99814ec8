import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("pfd_cp_run", ROOT / "bench" / "pfd_cp" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def square(start, width, level=0.7, stop=1e-9, step=1e-13):
    time = np.arange(0, stop, step)
    value = np.where((time >= start) & (time < start + width), level, 0.0)
    return {"time": time, "v(up)": value}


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
    data = square(0.3e-9, 0.0)
    with pytest.raises(run.spice.SimError):
        run.up_width(data, 0.35, 0.1e-9, 0.9e-9)


def test_short_transient_fails(tmp_path):
    path = tmp_path / "point1.txt"
    path.write_text("time v(up) i(vhold)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(run.spice.SimError):
        run.point(path, 2e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "point1.txt"
    path.write_text("time v(up)\n0 0 0\n")
    with pytest.raises(run.spice.SimError):
        run.point(path, 1e-9)


def test_charge_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 101)
    data = {"time": time, "i(vhold)": np.zeros_like(time)}
    with pytest.raises(run.spice.SimError):
        run.charge(data, 0.5e-9, 2e-9)


def test_charge_window_to_end_of_run():
    time = np.linspace(0, 1e-9, 101)
    data = {"time": time * (1 - 1e-9), "i(vhold)": np.full_like(time, 1e-6)}
    assert run.charge(data, 0.0, 1e-9) == pytest.approx(1e-15, rel=1e-6)
