import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from model import fit  # noqa: E402

VDD = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", REPO / "bench" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RING
def ring_wave(frequency, stop=1.65e-9, points=8000, step_time=None, stepped=None):
    t = np.linspace(0, stop, points)
    rate = np.full(points, frequency)
    if step_time is not None:
        rate[t > step_time] = stepped
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))))
    return {"time": t, "v(xring.p4)": 0.15 + 0.15 * np.sin(phase), "v(xring.n4)": 0.15 - 0.15 * np.sin(phase),
            "v(vring)": np.full(points, 0.35), "v(vband)": np.full(points, 0.44)}


def test_ring_point_reads_frequency_before_and_after_the_step():
    point = fit.ring_point(ring_wave(4.25e9, step_time=0.85e-9, stepped=4.33e9), 0.1e-9, 0.85e-9)
    assert point["f"] == pytest.approx(4.25e9, rel=1e-4)
    assert point["f_step"] == pytest.approx(4.33e9, rel=1e-4)
    assert point["vring"] == pytest.approx(0.35)
    plain = fit.ring_point(ring_wave(2.5e9), 0.6e-9)
    assert plain["f"] == pytest.approx(2.5e9, rel=1e-4)
    assert "f_step" not in plain


def test_ring_point_rejects_drift_and_garbage():
    wave = ring_wave(4e9)
    t = wave["time"]
    chirp = 2 * math.pi * (3e9 * t + 0.5 * 2e18 * t * t)
    wave["v(xring.p4)"] = np.sin(chirp)
    wave["v(xring.n4)"] = -np.sin(chirp)
    with pytest.raises(fit.FitError):
        fit.ring_point(wave, 0.1e-9)
    broken = ring_wave(4e9)
    del broken["v(vband)"]
    with pytest.raises(fit.FitError):
        fit.ring_point(broken, 0.1e-9)
    with pytest.raises(fit.FitError):
        fit.ring_point(ring_wave(1e9), 0.1e-9, 0.85e-9)


def test_ring_gains_in_either_order():
    point = {"f": 4.80e9, "f_step": 4.88e9}
    low = {"dv": -0.02, "code": 48, "igm": -8e-6, "idac": 40e-6}
    high = {"dv": 0.02, "code": 80, "igm": 8e-6, "idac": 56e-6}
    for first, second in ((low, high), (high, low)):
        gains = fit.ring_gains(point, 10e-6, first, second)
        assert gains["kico"] == pytest.approx(8e12)
        assert gains["gm"] == pytest.approx(0.4e-3)
        assert gains["lsb"] == pytest.approx(0.5e-6)
        assert gains["kdac"] == pytest.approx(4e6)
    with pytest.raises(fit.FitError):
        fit.ring_gains({"f": 4.8e9, "f_step": 4.7e9}, 10e-6, low, high)
    with pytest.raises(fit.FitError):
        fit.ring_gains({"f": 4.8e9}, 10e-6, low, high)


def test_code_for_target():
    assert fit.code_for(4.8e9, {"f": 4.7e9}, 64, 5e6) == pytest.approx(84)
    assert fit.code_for(4.6e9, {"f": 4.7e9}, 64, 5e6) == pytest.approx(44)
    with pytest.raises(fit.FitError):
        fit.code_for(4.8e9, {"f": 4.7e9}, 64, -5e6)


# DETECTOR
def pulse_wave(start, width, current, stop=4e-9, points=40001):
    t = np.linspace(0, stop, points)
    up = np.where((t > start) & (t < start + width), VDD, 0.0)
    return {"time": t, "v(up)": up, "i(vhold)": np.where(up > 0, current, 0.0) - 3e-6}


def test_up_width_and_charge():
    data = pulse_wave(1e-9, 167e-12, 75e-6)
    assert fit.up_width(data, VDD / 2, 0.9e-9, 2e-9) == pytest.approx(167e-12, abs=0.3e-12)
    assert fit.charge(data, 0.5e-9, 3.5e-9) == pytest.approx(75e-6 * 167e-12 - 3e-6 * 3e-9, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.up_width(data, VDD / 2, 2e-9, 3e-9)
    with pytest.raises(fit.FitError):
        fit.charge(data, 3e-9, 5e-9)


def test_pump_charge_recovers_current_delay_and_extra_charge():
    icp, isink, delay, extra, tref = 60e-6, 3e-6, 40e-12, 0.2e-15, 1 / 300e6
    points = [(offset, offset + delay, icp * (offset + delay) - isink * tref + extra) for offset in (170e-12, 100e-12)]
    result = fit.pump_charge(points, isink, tref)
    assert result["icp"] == pytest.approx(icp)
    assert result["reset_delay"] == pytest.approx(delay)
    assert result["charge_offset"] == pytest.approx(extra, abs=1e-20)
    with pytest.raises(fit.FitError):
        fit.pump_charge(points[:1], isink, tref)
    with pytest.raises(fit.FitError):
        fit.pump_charge([(p[0], p[1], -p[2]) for p in points], isink, tref)


# NODE
def node_wave(rp, cp, gm, tau):
    f = np.logspace(6, 9, 121)
    w = 2 * math.pi * f
    # vmid through 5 kOhm and 10 pF to ground, vp loaded by Cp and Rp to vmid
    zmid = 1 / (1 / 5e3 + 1j * w * 10e-12)
    vp = (rp + zmid) / (1 + 1j * w * cp * (rp + zmid))
    vmid = vp * zmid / (rp + zmid)
    iout = gm * (vp - vmid) / (1 + 1j * w * tau)
    return {"frequency": f, "vp_re": vp.real, "vp_im": vp.imag, "vmid_re": vmid.real, "vmid_im": vmid.imag,
            "iout_re": iout.real, "iout_im": iout.imag}


def test_node_fit_recovers_filter_and_transconductor():
    result = fit.node_fit(node_wave(4e3, 0.8e-12, 1.2e-3, 1.33e-9), 3e6, 30e6)
    assert result["rp"] == pytest.approx(4e3, rel=1e-3)
    assert result["cp"] == pytest.approx(0.8e-12, rel=1e-3)
    assert result["gm_ac"] == pytest.approx(1.2e-3, rel=1e-3)
    assert result["ripple_tau"] == pytest.approx(1.33e-9, rel=1e-3)


def test_node_fit_rejects_a_narrow_band_or_a_bad_column():
    data = node_wave(4e3, 0.8e-12, 1.2e-3, 1.33e-9)
    with pytest.raises(fit.FitError):
        fit.node_fit(data, 3e6, 3.1e6)
    data["iout_im"] = data["iout_im"][:-1]
    with pytest.raises(fit.FitError):
        fit.node_fit(data, 3e6, 30e6)


# SAMPLER
def sampler_wave(offset, delay, period=1e-9, cycles=10, span=4e-3, first=1e-9):
    t = np.arange(0, first + (2 * cycles + 1) * period, 0.5e-12)
    clk = np.where(((t - first) % period) < period / 2, VDD, 0.0)
    clk[t < first] = 0.0
    ramp = np.interp(t, [0, first, first + cycles * period, first + 2 * cycles * period],
                     [-span, -span, span, -span])
    q = np.zeros_like(t)
    falls = first + period / 2 + np.arange(2 * cycles + 1) * period
    for fall in falls:
        decision = np.interp(fall, t, ramp) > offset
        q[t >= fall + delay] = VDD if decision else 0.0
    return {"time": t, "v(clk)": clk, "v(q)": q, "dv": ramp}


def test_sampler_fit_reads_offset_and_delay():
    for offset in (1.1e-3, -0.7e-3):
        result = fit.sampler_fit(sampler_wave(offset, 60e-12), VDD / 2)
        assert result["offset"] == pytest.approx(offset, abs=0.45e-3)
        assert result["delay"] == pytest.approx(60e-12, abs=1e-12)


def test_sampler_fit_fails_without_a_flip():
    data = sampler_wave(9e-3, 60e-12)
    with pytest.raises(fit.FitError):
        fit.sampler_fit(data, VDD / 2)


# DIVIDER
def divider_wave(n_div, delay, fin=4.8e9, stop=8e-9):
    t = np.arange(0, stop, 0.5e-12)
    ck = np.where((t * fin) % 1 < 0.5, VDD, 0.0)
    ring_edges = np.arange(1, int(stop * fin)) / fin
    div_edges = ring_edges[n_div - 1::n_div] + delay
    div = np.zeros_like(t)
    for edge in div_edges:
        div[(t >= edge) & (t < edge + n_div / fin / 2)] = VDD
    return {"time": t, "v(ckp)": ck, "v(div_clk)": div}


def test_divider_delay_and_count():
    assert fit.divider_delay(divider_wave(16, 43e-12), VDD / 2, 16, 1e-9) == pytest.approx(43e-12, abs=1e-12)
    assert fit.divider_delay(divider_wave(16, 120e-12), VDD / 2, 16, 1e-9) == pytest.approx(120e-12, abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.divider_delay(divider_wave(16, 43e-12), VDD / 2, 14, 1e-9)


# SAMPLER INSTANCE
def test_sampler_instance_follows_the_trim_pins():
    bench = load_bench()
    four = ".subckt sampler clk vp vmid trim0 trim1 trim2 trim3 q vdd vss\n.ends"
    text, code = bench.sampler_instance(four)
    assert code == 8
    assert "Xsamp clk vp vmid strim0 strim1 strim2 strim3 q vdd 0 sampler" in text
    five = ".subckt sampler clk vp vmid trim0 trim1\n+ trim2 trim3 trim4 q vdd vss\n.ends"
    text, code = bench.sampler_instance(five)
    assert code == 16
    assert "Vstrim4 strim4 0 {vdd}" in text and "Vstrim3 strim3 0 0" in text
    with pytest.raises(bench.spice.SimError):
        bench.sampler_instance(".subckt sampler clk vp vmid trim0 q en vdd vss\n.ends")
    with pytest.raises(bench.spice.SimError):
        bench.sampler_instance(".subckt pfd ref div up upb dn dnb vdd vss\n.ends")


# SETTLED RING GAIN
def settled_blocks(bench, data):
    blocks = object.__new__(bench.Blocks)
    blocks.run = lambda name, tag, values, output=None, tstop=None: data
    return blocks


def search_gains():
    return {"kico": 9e12, "kdac": 9e12 * 0.8e-6, "lsb": 0.8e-6, "gm": 0.48e-3, "f_center": 4.79e9,
            "code_center": 64.0, "vring": 0.37, "vband": 0.48}


def test_settled_gain_is_read_after_the_creep(capsys):
    bench = load_bench()
    stop = bench.GAIN_STOP
    data = ring_wave(4.8e9, stop=stop, points=40000, step_time=bench.GAIN_STEP, stepped=4.87e9)
    # a creep that ends before the reading starts must not show
    t = data["time"]
    creep = (t > bench.GAIN_STEP) & (t < bench.GAIN_STEP + 1e-9)
    slow = ring_wave(4.8e9, stop=stop, points=40000, step_time=bench.GAIN_STEP, stepped=4.83e9)
    for key in ("v(xring.p4)", "v(xring.n4)"):
        data[key] = np.where(creep, slow[key], data[key])
    gains = settled_blocks(bench, data).settled_gains(11, search_gains())
    assert gains["kico"] == pytest.approx(70e6 / bench.ISTEP, rel=0.02)
    assert gains["kdac"] == pytest.approx(gains["kico"] * 0.8e-6)
    assert gains["f_center"] == pytest.approx(4.8e9, rel=1e-4)
    assert gains["gm"] == 0.48e-3


def test_settled_gain_of_a_ring_that_does_not_respond_fails():
    bench = load_bench()
    data = ring_wave(4.8e9, stop=bench.GAIN_STOP, points=40000)
    with pytest.raises(bench.spice.SimError):
        settled_blocks(bench, data).settled_gains(11, search_gains())
    data = ring_wave(4.8e9, stop=bench.GAIN_STOP, points=40000, step_time=bench.GAIN_STEP, stepped=4.7e9)
    with pytest.raises(bench.spice.SimError):
        settled_blocks(bench, data).settled_gains(11, search_gains())


def test_settled_gain_of_a_ring_that_stops_fails():
    bench = load_bench()
    data = ring_wave(4.8e9, stop=bench.GAIN_STOP, points=40000, step_time=bench.GAIN_STEP, stepped=4.87e9)
    late = data["time"] > bench.GAIN_STEP + 0.5e-9
    for key in ("v(xring.p4)", "v(xring.n4)"):
        data[key] = np.where(late, 0.15, data[key])
    with pytest.raises(fit.FitError):
        settled_blocks(bench, data).settled_gains(11, search_gains())
