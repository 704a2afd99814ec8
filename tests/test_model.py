import asyncio
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import cases, transfer  # noqa: E402
from model.loop import LoopModel, LoopParameters, ModelError, Node  # noqa: E402

TREF = 1 / 300e6
ICP = 75e-6
RP = 4e3
GM = 1e-3
KDAC = 5e6
N = 16


# STAND-INS FOR THE LOGIC

class HeldCode:
    """Integral path frozen at its preset, which leaves the type-I proportional loop."""

    async def start(self, code):
        self.code = code
        return code

    async def edge(self, decision):
        return self.code


class LinearIntegral:
    """Integral path that adds gain times the cycle's area of vp - vmid to the code."""

    def __init__(self, gain):
        self.gain = gain

    async def start(self, code):
        self.code = code
        return code

    async def edge(self, decision):
        self.code += self.gain * decision.area
        return self.code


def second_order(natural_hz, damping):
    """A fast proportional node (no Cp, no ripple pole) and a linear integral path.

    With R = Rp, Kvco = Kico*Gm and 1/C = kdac*gain*Rp/Kvco the loop is the
    charge-pump PLL of the reference's Section II, with gamma = Icp*Kvco*R/(2N)
    and omega0^2 = Icp*Kvco/(C*N).
    """
    w0 = 2 * math.pi * natural_hz
    kvco = 2 * damping * w0 * N / (RP * ICP)
    gain = w0 * w0 * N / (ICP * KDAC * RP)
    params = LoopParameters(n_div=N, icp=ICP, isink=ICP / 20, reset_delay=40e-12, rp=RP, cp=1e-18,
                            ripple_tau=1e-15, gm=GM, kico=kvco / GM, f_center=N / TREF, code_center=64,
                            kdac=KDAC)
    return params, gain


def type_one(crossover_hz, cp_ratio=4, ripple_ratio=8):
    wc = 2 * math.pi * crossover_hz
    return LoopParameters(n_div=N, icp=ICP, isink=ICP / 20, reset_delay=40e-12, rp=RP,
                          cp=1 / (cp_ratio * wc * RP), ripple_tau=1 / (ripple_ratio * wc), gm=GM,
                          kico=crossover_hz * 2 * math.pi * N / (GM * RP * ICP),
                          f_center=N / TREF, code_center=64, kdac=KDAC)


def lock_offset(params, period=TREF):
    return period / 20 - params.reset_delay


# KNOWN ANSWERS OF THE MODEL

def test_node_matches_its_differential_equation():
    node = Node(0.01, -0.02)
    tau_p, tau_r, current, span = 2e-9, 0.7e-9, 30e-6, 1.5e-9
    steps = 20000
    v, vg, area = node.v, node.vg, 0.0
    dt = span / steps
    for _ in range(steps):
        dv = (current * RP - v) / tau_p
        dvg = (v - vg) / tau_r
        area += v * dt
        v += dv * dt
        vg += dvg * dt
    end, v_area, _ = node.advance(current, RP, tau_p, tau_r, span)
    assert end.v == pytest.approx(v, abs=2e-5)
    assert end.vg == pytest.approx(vg, abs=2e-5)
    assert v_area == pytest.approx(area, rel=1e-3)


def test_node_with_equal_poles_is_continuous():
    node = Node(0.01, -0.02)
    equal, _, equal_area = node.advance(30e-6, RP, 1e-9, 1e-9, 2e-9)
    near, _, near_area = node.advance(30e-6, RP, 1e-9, 1.0001e-9, 2e-9)
    assert equal.vg == pytest.approx(near.vg, abs=1e-5)
    assert equal_area == pytest.approx(near_area, rel=1e-3)


def test_locked_loop_holds_five_percent_duty():
    params = type_one(10e6)
    rises = cases.reference_edges(80, TREF, 1e-9)
    model, _ = asyncio.run(cases.run(params, HeldCode(), rises, lock_offset(params), 64.0))
    widths = np.asarray(model.up_widths[-20:])
    assert widths == pytest.approx(TREF / 20, abs=0.2e-12)


def test_damped_second_order_step():
    natural, damping, step, first = 1e6, 0.5, 20e-12, 50
    params, gain = second_order(natural, damping)
    rises = cases.reference_edges(450, TREF, 1e-9, step=(first, step))
    model, _ = asyncio.run(cases.run(params, LinearIntegral(gain), rises, lock_offset(params), 64.0))
    error = (cases.offsets(model, rises) - lock_offset(params))[first:] / -step

    def closed(w0, gamma):
        # phase error of the reference's damped oscillation after a phase step,
        # with the proportional path's immediate slope of -2*gamma
        wd = math.sqrt(w0 * w0 - gamma * gamma)
        t = (np.arange(error.size) + 0.5) * TREF
        return np.exp(-gamma * t) * (np.cos(wd * t) - gamma / wd * np.sin(wd * t))

    w0 = 2 * math.pi * natural
    assert np.max(np.abs(error - closed(w0, damping * w0))) < 0.03
    assert np.max(np.abs(error - closed(2 * w0, damping * w0))) > 0.1
    assert np.max(np.abs(error - closed(w0, damping * w0 / 2))) > 0.1


def test_static_lag_under_reference_ramp():
    natural, damping, lag = 3e6, 0.7, 20e-12
    params, gain = second_order(natural, damping)
    w0 = 2 * math.pi * natural
    # Static phase error C*N*alpha/(Icp*Kvco), in seconds of the reference,
    # which with omega0^2 = Icp*Kvco/(C*N) is slope/(fref*omega0^2).
    slope = lag * (1 / TREF) * w0 * w0
    rises = cases.reference_edges(450, TREF, 1e-9, ramp=slope)
    model, _ = asyncio.run(cases.run(params, LinearIntegral(gain), rises, lock_offset(params), 64.0))
    offsets = cases.offsets(model, rises)
    periods = np.diff(rises)
    late = slice(400, 449)
    measured = np.mean(offsets[late] - lock_offset(params, periods[late]))
    assert measured == pytest.approx(lag, rel=0.05)


def test_type_one_bandwidth_is_one_and_a_half_crossovers():
    crossover = 10e6
    params = type_one(crossover)
    assert params.crossover_hz() == pytest.approx(crossover)
    frequencies = [4e6, 8e6, 12e6, 14e6, 16e6, 18e6, 20e6, 25e6]
    ideal = cases.reference_edges(500, TREF, 1e-9)
    gains = []
    for frequency in frequencies:
        rises = cases.reference_edges(500, TREF, 1e-9, tone=(frequency, 2e-12, 100))
        model, _ = asyncio.run(cases.run(params, HeldCode(), rises, lock_offset(params), 64.0))
        gain = transfer.tone_gain(ideal, rises, model.div_edges, frequency, 200, 300)
        gains.append(20 * math.log10(abs(gain)))
    assert transfer.bandwidth(frequencies, gains) / crossover == pytest.approx(1.5, abs=0.1)
    assert transfer.peaking(gains) < 0.5


class Recorder:
    """Logic that counts each decision into the code, up for 1 and down for 0."""

    async def start(self, code):
        self.code = code
        self.decisions = []
        return code

    async def edge(self, decision):
        self.decisions.append(decision.samp)
        self.code += 1 if decision.samp else -1
        return self.code


def test_each_edge_takes_one_decision():
    params = type_one(10e6)
    rises = cases.reference_edges(4, TREF, 1e-9)
    logic = Recorder()
    _, codes = asyncio.run(cases.run(params, logic, rises, lock_offset(params), 64.0))
    assert codes[0] == 64.0
    assert len(logic.decisions) == 4


def test_start_needs_a_divider_edge_ahead():
    params = type_one(10e6)
    with pytest.raises(ModelError):
        LoopModel.start(params, 1e-9, -TREF, 64.0)


def test_cycle_rejects_edges_out_of_order():
    params = type_one(10e6)
    model = LoopModel.start(params, 1e-9, lock_offset(params), 64.0)
    with pytest.raises(ModelError):
        model.cycle(64.0, 1e-9, 0.9e-9, 1e-9 + TREF)


# MEASUREMENT CODE

def test_phasor_reads_amplitude_and_phase():
    t = np.arange(300) * TREF
    values = 3e-12 * np.sin(2 * math.pi * 5e6 * t + 0.4) + 1e-12 + 1e-15 * np.arange(300)
    value = transfer.phasor(t, values, 5e6)
    assert abs(value) == pytest.approx(3e-12, rel=1e-6)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.4, abs=1e-6)


def test_tone_gain_half_and_delayed():
    ideal = np.arange(400) * TREF
    tone = 2e-12 * np.sin(2 * math.pi * 6e6 * ideal)
    late = 0.5 * 2e-12 * np.sin(2 * math.pi * 6e6 * ideal - 0.3)
    gain = transfer.tone_gain(ideal, ideal + tone, ideal + late + 100e-12, 6e6, 50, 300)
    assert abs(gain) == pytest.approx(0.5, rel=1e-6)
    assert math.atan2(gain.imag, gain.real) == pytest.approx(-0.3, abs=1e-6)


def test_tone_gain_rejects_short_or_silent_input():
    ideal = np.arange(100) * TREF
    with pytest.raises(transfer.TransferError):
        transfer.tone_gain(ideal, ideal, ideal, 6e6, 0, 50)
    with pytest.raises(transfer.TransferError):
        transfer.tone_gain(ideal, ideal, ideal, 6e6, 50, 80)


def test_bandwidth_interpolates_in_log_frequency():
    assert transfer.bandwidth([10e6, 20e6], [-2.0, -4.0]) == pytest.approx(math.sqrt(200e12))
    assert transfer.bandwidth([1e6, 10e6, 20e6, 40e6], [0.0, 1.0, -2.0, -4.0]) == pytest.approx(math.sqrt(800e12))


def test_bandwidth_fails_without_a_crossing_or_on_bad_input():
    with pytest.raises(transfer.TransferError):
        transfer.bandwidth([1e6, 2e6], [0.0, -1.0])
    with pytest.raises(transfer.TransferError):
        transfer.bandwidth([1e6, 2e6], [-4.0, -5.0])
    with pytest.raises(transfer.TransferError):
        transfer.bandwidth([2e6, 1e6], [0.0, -5.0])
    with pytest.raises(transfer.TransferError):
        transfer.bandwidth([1e6, 2e6], [0.0, float("nan")])


def test_peaking_is_greatest_gain_above_dc():
    assert transfer.peaking([0.1, 1.7, 0.4, -3.0]) == pytest.approx(1.7)
    assert transfer.peaking([-0.01, -1.0, -3.5]) == 0.0


def test_worst_over_n_in_both_orders():
    assert transfer.worst({10: 9.0, 16: 14.0}, "min") == 9.0
    assert transfer.worst({10: 14.0, 16: 9.0}, "min") == 9.0
    assert transfer.worst({10: 9.0, 16: 14.0}, "max") == 14.0
    assert transfer.worst({10: 14.0, 16: 9.0}, "max") == 14.0
    with pytest.raises(transfer.TransferError):
        transfer.worst({}, "min")
    with pytest.raises(transfer.TransferError):
        transfer.worst({10: float("nan")}, "max")


def test_step_error_is_largest_gap_in_percent_of_step():
    transistor = np.array([-20, -15, -11, -8, -6, -4, -3, -2, -1, -1, 0]) * 1e-12
    model = transistor.copy()
    model[3] += 1.5e-12
    model[6] -= 3e-12
    assert transfer.step_error_pct(model, transistor, 20e-12) == pytest.approx(15.0)
    assert transfer.step_error_pct(transistor, model, -20e-12) == pytest.approx(15.0)


def test_step_error_rejects_short_or_garbled_answers():
    with pytest.raises(transfer.TransferError):
        transfer.step_error_pct(np.zeros(5), np.zeros(5), 20e-12)
    with pytest.raises(transfer.TransferError):
        transfer.step_error_pct(np.zeros(10), np.zeros(10), 0.0)
    with pytest.raises(transfer.TransferError):
        transfer.step_error_pct(np.full(10, np.nan), np.zeros(10), 20e-12)
