import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "ring"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import run  # noqa: E402
from goovan_bench import spice  # noqa: E402


def point(tag, band, code, freq, dv=0.0, tend=None):
    tend = run.TSTOP if tend is None else tend
    return (f"POINT {tag} {band} {code} {dv} {freq} {tend} 0.3 -3e-04 -2e-04 -2.5e-05")


def sweep_log(low=None, high=None):
    low = low or [2.5 * 1.05 ** band for band in range(16)]
    high = high or [f * 1.14 for f in low]
    lines = []
    for band in range(16):
        lines.append(point("sweep", band, 0, low[band]))
        lines.append(point("sweep", band, run.CODE_MAX, high[band]))
    lines.append(point("center", 10, 64, 4.80))
    lines.append(point("plus", 10, 64, 4.86, dv=run.KV_STEP_V))
    lines.append(point("minus", 10, 64, 4.74, dv=-run.KV_STEP_V))
    return "\n".join(lines) + "\n"


def test_known_answer():
    sweep, points = run.parse(sweep_log())
    values = run.figures(sweep, points, 0.7)
    assert values["f_low_ghz"] == pytest.approx(2.5)
    assert values["f_high_ghz"] == pytest.approx(2.5 * 1.05 ** 15 * 1.14)
    # f(b)*1.14 against f(b)*1.05 over a span of f(b)*0.14
    assert values["overlap_pct"] == pytest.approx(0.09 / 0.14 * 100)
    assert values["kv_ghz_per_v"] == pytest.approx(0.12 / 0.04)
    span = 2.5 * 1.05 ** 10 * 0.14
    assert values["kdac_mhz_per_lsb"] == pytest.approx(span / 127 * 1000)
    assert values["ring_power_mw"] == pytest.approx(5e-4 * 0.7 * 1000)


@pytest.mark.parametrize("tight", [2, 12])
def test_least_overlap_in_either_position(tight):
    low = [2.5 * 1.05 ** band for band in range(16)]
    low[tight + 1] = low[tight] * 1.12
    for band in range(tight + 2, 16):
        low[band] = low[tight + 1] * 1.05 ** (band - tight - 1)
    values = run.figures(*run.parse(sweep_log(low=low)), 0.7)
    assert values["overlap_pct"] == pytest.approx(0.02 / 0.14 * 100)


def test_swapped_kv_points_give_negative_gain():
    log = sweep_log().replace("POINT plus", "POINT swap").replace("POINT minus", "POINT plus")
    log = log.replace("POINT swap", "POINT minus")
    values = run.figures(*run.parse(log), 0.7)
    assert values["kv_ghz_per_v"] < 0


def test_missing_point_fails():
    log = "\n".join(line for line in sweep_log().splitlines() if "POINT center" not in line)
    with pytest.raises(spice.SimError):
        run.parse(log)


def test_garbled_point_fails():
    log = sweep_log().replace("POINT sweep 3 0 0.0 ", "POINT sweep 3 0 0.0 nan ", 1)
    with pytest.raises((spice.SimError, ValueError)):
        run.parse(log)


def test_short_transient_fails():
    log = sweep_log().replace(point("center", 10, 64, 4.80), point("center", 10, 64, 4.80, tend=1e-9))
    with pytest.raises(spice.SimError):
        run.parse(log)


def test_failed_measure_fails():
    with pytest.raises(spice.SimError):
        run.parse(sweep_log() + "Error: measure  t2  when(WHEN) : out of interval\n")


def test_no_oscillation_fails():
    log = sweep_log().replace(point("sweep", 0, 0, 2.5), point("sweep", 0, 0, 0.0))
    with pytest.raises(spice.SimError):
        run.parse(log)
