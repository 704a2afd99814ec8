import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import controller  # noqa: E402
from model.cocotb_ctrl import FIRST_RISE, HELD_CYCLES, read_outputs  # noqa: E402
from model.logic import LogicError  # noqa: E402
from model.loop import LoopParameters, ModelError  # noqa: E402
from model.plant import HOP_CHARGE, Outputs, PlantModel, Reference, Temperature, Trims  # noqa: E402
from model.ring import BandMap, MapError  # noqa: E402

TREF = 1 / 300e6
LOCK_OFFSET = TREF / 20 - 36e-12


def tt_like(sampler_offset=2e-3):
    return LoopParameters(n_div=16, icp=80e-6, isink=4e-6, reset_delay=36e-12, rp=3.6e3, cp=0.84e-12,
                          ripple_tau=1 / (2 * math.pi * 90e6), gm=0.54e-3, kico=8.2e12, f_center=4.8e9,
                          code_center=64, kdac=6e6, div_delay=40e-12, sampler_offset=sampler_offset,
                          sampler_delay=50e-12, charge_offset=0.4e-15)


def curved(code):
    return 4e9 + 3e6 * code + 1e4 * code * code


def curved_rows(scale=1.0):
    return [[scale * (1 + 0.05 * band) * curved(code) for code in (0, 64, 127)] for band in range(16)]


# RING MAP

def test_band_map_is_the_quadratic_through_its_points():
    band_map = BandMap(curved_rows())
    assert band_map.frequency(0, 100) == pytest.approx(curved(100), rel=1e-12)
    assert band_map.frequency(4, 33.5) == pytest.approx(1.2 * curved(33.5), rel=1e-12)
    assert band_map.frequency(15, 127) == pytest.approx(1.75 * curved(127), rel=1e-12)


def test_band_map_is_linear_in_temperature():
    band_map = BandMap(curved_rows(), 0.0, curved_rows(1.08), 105.0)
    assert band_map.frequency(3, 64, 0.0) == pytest.approx(1.15 * curved(64), rel=1e-12)
    assert band_map.frequency(3, 64, 52.5) == pytest.approx(1.04 * 1.15 * curved(64), rel=1e-12)
    assert band_map.frequency(3, 64, 105.0) == pytest.approx(1.08 * 1.15 * curved(64), rel=1e-12)
    assert band_map.frequency(3, 64) == pytest.approx(1.15 * curved(64), rel=1e-12)


def test_band_map_survives_its_dictionary():
    band_map = BandMap(curved_rows(), 0.0, curved_rows(1.08), 105.0)
    again = BandMap.from_dict(band_map.as_dict())
    assert again.frequency(7, 90, 40.0) == band_map.frequency(7, 90, 40.0)


def test_geometric_map_steps_and_spans():
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    assert band_map.frequency(0, 0) == pytest.approx(2.8e9)
    assert band_map.frequency(1, 0) == pytest.approx(2.8e9 * 1.057)
    assert band_map.frequency(1, 127) == pytest.approx(2.8e9 * 1.057 * 1.12)
    assert band_map.frequency(1, 64) == pytest.approx(2.8e9 * 1.057 * (1 + 0.12 * 64 / 127))


@pytest.mark.parametrize("rows, second, temperature", [
    (curved_rows()[:15], None, None),
    ([[1e9, -1e9, 2e9]] * 16, None, None),
    ([[1e9, math.nan, 2e9]] * 16, None, None),
    (curved_rows(), curved_rows(1.1), None),
    (curved_rows(), curved_rows(1.1), 25.0),
])
def test_band_map_rejects_bad_tables(rows, second, temperature):
    with pytest.raises(MapError):
        BandMap(rows, 25.0, second, temperature)


@pytest.mark.parametrize("band, code", [(16, 64), (-1, 64), (3, 128), (3, -0.5)])
def test_band_map_rejects_bands_and_codes_that_do_not_exist(band, code):
    with pytest.raises(MapError):
        BandMap(curved_rows()).frequency(band, code)


# TRIMS AND TEMPERATURE

def test_sampler_trim_lowers_the_threshold():
    trims = Trims()
    assert trims.sampler_threshold(2e-3, 16) == pytest.approx(2e-3)
    assert trims.sampler_threshold(2e-3, 19) == pytest.approx(0.02e-3)
    assert trims.sampler_threshold(2e-3, 12) == pytest.approx(4.64e-3)


def test_duty_model_and_comparator():
    trims = Trims(duty_at_16=0.49)
    assert trims.duty(20) == pytest.approx(0.51)
    assert [trims.dcc(code) for code in (17, 18, 19)] == [0, 0, 1]
    shifted = Trims(dcc_offset=-0.006)
    assert [shifted.dcc(code) for code in (16, 17, 18)] == [0, 0, 1]


def test_temperature_profile_interpolates_and_holds():
    profile = Temperature([(1e-6, 0.0), (3e-6, 100.0)])
    assert profile.at(0.0) == 0.0
    assert profile.at(2.5e-6) == pytest.approx(75.0)
    assert profile.at(1.0) == 100.0
    assert Temperature(25).at(5e-6) == 25.0
    with pytest.raises(ModelError):
        Temperature([(2e-6, 0.0), (1e-6, 100.0)])


# REFERENCE PROFILE

def test_constant_reference_gives_evenly_spaced_edges_exactly():
    rises = Reference(TREF).rises(FIRST_RISE, 3000, HELD_CYCLES)
    assert rises == [FIRST_RISE + index * TREF for index in range(3001)]
    assert Reference([(0, TREF)]).rises(FIRST_RISE, 40) == rises[:41]


def test_reference_frequency_is_linear_between_points_and_held_beyond():
    reference = Reference([(100, TREF), (300, TREF / 1.1), (400, TREF / 1.1), (500, TREF)])
    assert reference.period(-2) == TREF and reference.period(100) == TREF
    assert 1 / reference.period(150) == pytest.approx(300e6 * 1.025, rel=1e-12)
    assert 1 / reference.period(200) == pytest.approx(300e6 * 1.05, rel=1e-12)
    assert reference.period(350) == TREF / 1.1
    assert 1 / reference.period(450) == pytest.approx(300e6 * 1.05, rel=1e-12)
    assert reference.period(9000) == TREF
    assert reference.breaks() == [100, 300, 400, 500]


def test_reference_edges_sum_each_cycle_period():
    reference = Reference([(10, TREF), (50, 1.2 * TREF)])
    rises = np.asarray(reference.rises(1e-9, 80, 2))
    spacing = np.diff(rises)
    assert spacing == pytest.approx([reference.period(index - 2) for index in range(80)], rel=1e-9)
    assert spacing[:13] == pytest.approx(TREF, rel=1e-12)
    assert spacing[60:] == pytest.approx(1.2 * TREF, rel=1e-12)
    assert rises[-1] - rises[0] == pytest.approx(sum(reference.period(index - 2) for index in range(80)), rel=1e-12)


@pytest.mark.parametrize("points", [[], [(10, TREF), (10, TREF)], [(10, TREF), (5, TREF)], [(0, 0.0)],
                                    [(0, TREF), (9, -TREF)]])
def test_bad_reference_profile_fails(points):
    with pytest.raises(ModelError):
        Reference(points)


def test_plant_starts_half_the_first_period_before_the_first_rise():
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    today = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9)
    same = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9, period=TREF)
    longer = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9, period=1.1 * TREF)
    assert (same.time, same.target) == (today.time, today.target)
    assert today.time == pytest.approx(2e-9 - TREF / 2, abs=1e-21)
    assert longer.time == pytest.approx(2e-9 - 0.55 * TREF, abs=1e-21)
    assert longer.target - today.target == pytest.approx(today.f_free * 0.05 * TREF, rel=1e-9)


# PLANT

def run_cycles(model, outputs, cycles, first=2e-9):
    decisions = []
    for k in range(cycles):
        rise, next_rise = first + k * TREF, first + (k + 1) * TREF
        decisions.append(model.cycle(outputs, 25.0, rise, 0.5 * (rise + next_rise), next_rise))
    return decisions


def test_preset_holds_vp_at_vmid_with_the_pump_off():
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    model = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9)
    held = run_cycles(model, Outputs(8, 64, 1, 16, 16, 3), 40)
    assert model.node.v == 0.0 and model.node.vg == 0.0
    assert model.up_widths == []
    assert held == [0] * 40
    trimmed = run_cycles(model, Outputs(8, 64, 1, 20, 16, 3), 4, first=2e-9 + 40 * TREF)
    assert trimmed == [1] * 4
    run_cycles(model, Outputs(8, 64, 0, 20, 16, 3), 4, first=2e-9 + 44 * TREF)
    assert model.node.v != 0.0
    assert len(model.up_widths) >= 3


@pytest.mark.parametrize("nsel", [0, 3])
def test_divider_follows_the_band_map_and_nsel(nsel):
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    model = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9)
    run_cycles(model, Outputs(5, 90, 1, 16, 16, nsel), 30)
    spacing = np.diff(model.div_edges[3:])
    n_div = 10 + 2 * nsel
    assert spacing == pytest.approx(n_div / band_map.frequency(5, 90), rel=1e-9)
    falls = np.asarray(model.div_falls[3:len(model.div_edges)]) - np.asarray(model.div_edges[3:])
    assert falls == pytest.approx(spacing[0] / 2, rel=1e-9)


def test_band_step_moves_the_ring_phase_by_its_charge():
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    model = PlantModel.begin(tt_like(), band_map, Trims(), 2e-9, 0.1e-9)
    run_cycles(model, Outputs(8, 64, 0, 16, 16, 3), 4)
    held = model.phase
    model.settle(Outputs(9, 64, 0, 16, 16, 3), 25.0)
    assert model.phase - held == pytest.approx(model.p.kico * HOP_CHARGE[1])
    assert HOP_CHARGE[1] < 0 < HOP_CHARGE[-1]
    model.settle(Outputs(8, 64, 0, 16, 16, 3), 25.0)
    assert model.phase == pytest.approx(held)
    model.settle(Outputs(8, 64, 1, 16, 16, 3), 25.0)
    model.settle(Outputs(7, 64, 1, 16, 16, 3), 25.0)
    assert model.phase == pytest.approx(held)


# ANALYSIS

def test_phase_pairs_each_reference_edge_with_its_nearest_divider_edge():
    rises = 1e-9 + TREF * np.arange(3)
    offsets = np.array([10e-12, -20e-12, 5e-12])
    edges = np.sort(np.concatenate([rises + offsets, rises[:2] + TREF / 2]))
    assert controller.phase_per_cycle(rises, edges) == pytest.approx(offsets, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [3e-9, 2e-9]])
def test_phase_fails_without_ordered_edges(edges):
    with pytest.raises(ModelError):
        controller.phase_per_cycle([1e-9, 4e-9], edges)


def test_hops_are_band_changes_inside_lock():
    bands = [8, 8, 9, 9, 9, 8, 8, 7]
    states = [4, 4, 5, 5, 5, 5, 2, 2]
    assert controller.hop_cycles(bands, states) == [5]


@pytest.mark.parametrize("first, second", [(40e-12, -60e-12), (-60e-12, 40e-12)])
def test_hop_excursion_is_largest_departure_from_the_locked_mean(first, second):
    phase = np.full(1200, 130e-12)
    phase[:300:2] += 2e-12
    phase[1:300:2] -= 2e-12
    phase[310] += first
    phase[400] += second
    phase[750] += 200e-12      # after the next hop
    states = np.full(1200, 5)
    states[:50] = 4
    found = controller.hop_excursions(phase, states, [300, 700])
    assert found[0] == pytest.approx(60e-12, abs=1e-18)
    assert found[1] == pytest.approx(200e-12, abs=1e-18)


def test_hop_close_behind_another_keeps_the_earlier_mean():
    phase = np.full(1000, 130e-12)
    phase[300:340] += 50e-12
    phase[340:] += 30e-12
    states = np.full(1000, 5)
    found = controller.hop_excursions(phase, states, [300, 340])
    assert found == pytest.approx([50e-12, 30e-12], abs=1e-18)


def ramp_phase(cycles=3000, offset=130e-12, ramp_offset=3e-12):
    """Locked phase with a steady offset while the reference ramps from cycle 1000 to 2000."""
    phase = np.full(cycles, offset)
    phase[1000:2000] += ramp_offset
    phase[::2] += 1e-12
    return phase, np.full(cycles, 5)


@pytest.mark.parametrize("ramp_offset", [4e-12, -4e-12])
def test_hop_in_a_ramp_is_measured_from_the_ramp_mean_up_to_its_end(ramp_offset):
    phase, states = ramp_phase(ramp_offset=ramp_offset)
    phase[1800] += 25e-12
    found = controller.hop_excursions(phase, states, [1700], breaks=[1000, 2000])
    assert found == pytest.approx([25.5e-12], abs=1e-18)
    phase[2100] += 60e-12
    assert controller.hop_excursions(phase, states, [1700], breaks=[1000, 2000]) == pytest.approx([25.5e-12], abs=1e-18)
    # without the breaks the hold after the ramp falls into the window
    assert controller.hop_excursions(phase, states, [1700])[0] == pytest.approx(
        abs(60e-12 + 0.5e-12 - ramp_offset), abs=1e-18)


def test_mean_before_a_hop_leaves_out_the_cycles_before_the_ramp():
    phase, states = ramp_phase(ramp_offset=6e-12)
    phase[1150] += 20e-12
    found = controller.hop_excursions(phase, states, [1120], breaks=[1000, 2000])
    assert found == pytest.approx([20.5e-12], abs=1e-18)
    # a mean over cycles 864 to 1119 would hold 136 cycles before the ramp
    assert controller.hop_excursions(phase, states, [1120])[0] > 23e-12


def test_hop_too_soon_after_a_slope_change_fails_rather_than_keep_an_older_mean():
    phase, states = ramp_phase()
    with pytest.raises(ModelError, match="slope change at cycle 1000"):
        controller.hop_excursions(phase, states, [500, 1080], breaks=[1000, 2000])
    assert len(controller.hop_excursions(phase, states, [500, 1100], breaks=[1000, 2000])) == 2


def test_slope_breaks_come_from_the_reference_alone():
    rises = (FIRST_RISE + TREF * np.arange(HELD_CYCLES, HELD_CYCLES + 5000)).tolist()
    release = FIRST_RISE + (HELD_CYCLES - 0.5) * TREF
    job = {"reference": [(1500, TREF), (3000, 1.1 * TREF)],
           "temperature": [(1000.7 * TREF, 0.0), (4000.2 * TREF, 105.0)]}
    assert controller.slope_breaks(job, rises, release) == [1500, 3000]
    assert controller.slope_breaks({"temperature": [(0.0, 0.0), (3000 * TREF, 105.0)]}, rises, release) == []
    assert controller.slope_breaks({}, rises, release) == []


def test_hop_excursion_fails_without_a_locked_mean():
    phase = np.zeros(600)
    states = np.full(600, 4)
    states[290:] = 5
    with pytest.raises(ModelError):
        controller.hop_excursions(phase, states, [300])


def raw_answer(lock, hold_band=9):
    cycles = len(lock)
    rises = (1e-9 + TREF * np.arange(cycles)).tolist()
    return {"name": "ramp", "release_s": 0.5e-9, "lock_cycle": lock.index(1) if 1 in lock else None,
            "locked_codes": None, "div_edges": [r + 130e-12 for r in rises], "up_widths": [], "reads": [],
            "rises": rises, "band": [hold_band] * cycles, "dac": [64] * cycles, "preset": [0] * cycles,
            "filter_bypass": [0] * cycles, "state": [5 if value else 4 for value in lock], "lock": lock, "temperature": [0.0] * cycles}


def test_analysis_counts_each_loss_of_lock():
    job = {"name": "ramp", "n_div": 16}
    answer = controller.analyse(job, raw_answer([0, 0, 1, 1, 0, 0, 1, 0, 1]))
    assert answer["lock_losses"] == 2
    assert answer["lock_time_s"] == pytest.approx(1e-9 + 2 * TREF - 0.5e-9)
    assert answer["phase_s"] == pytest.approx([130e-12] * 9, abs=1e-18)


@pytest.mark.parametrize("lock", [[0] * 9, [0, 0, 0, 0, 0, 1, 1, 1, 1]])
def test_ramp_without_lock_before_it_fails(lock):
    job = {"name": "ramp", "n_div": 16, "ramp": {"hold_cycles": 5, "ramp_cycles": 4}}
    with pytest.raises(ModelError):
        controller.analyse(job, raw_answer(lock))


def test_nsel_of_each_n():
    assert [controller.nsel_for(n) for n in (10, 12, 14, 16)] == [0, 1, 2, 3]
    with pytest.raises(ModelError):
        controller.nsel_for(11)


class Port:
    def __init__(self, value):
        from cocotb.types import LogicArray
        self.value = LogicArray(value)


class Pins:
    """Outputs of band 5 and code 83, with one output changed."""

    def __init__(self, name=None, value=None):
        pins = {"leg": "000000000011111", "seg": "000001111111111", "bin": "011", "nsel": "11", "trim": "10000",
                "samp_trim": "10011", "preset": "0", "filter_bypass": "0", "lock": "1", "prdata": "00000101"}
        if name is not None:
            pins[name] = value
        for key, bits in pins.items():
            setattr(self, key, Port(bits))


def test_outputs_give_band_and_code_from_their_lines():
    values = read_outputs(Pins())
    assert (values["band"], values["dac"]) == (5, 83)
    assert (values["leg"], values["seg"], values["bin"]) == (0x1F, 0x3FF, 3)
    assert values["samp_trim"] == 19 and values["lock"] == 1


@pytest.mark.parametrize("name, value", [("seg", "0000000001X1111"), ("prdata", "0000X101"), ("lock", "X"),
                                         ("filter_bypass", "Z")])
def test_unknown_output_fails(name, value):
    with pytest.raises(LogicError):
        read_outputs(Pins(name, value))


@pytest.mark.parametrize("name, value", [("leg", "000000000010111"), ("leg", "000000000011110"),
                                         ("seg", "100000000000000"), ("seg", "010000000111111")])
def test_line_pattern_that_is_not_a_thermometer_fails(name, value):
    with pytest.raises(LogicError, match="not a thermometer"):
        read_outputs(Pins(name, value))


def test_lines_of_every_band_and_code_decode_to_it():
    for band in range(16):
        leg, _, _ = controller.lines_of(band, 0)
        assert bin(leg).count("1") == band and controller.band_of(leg) == band
    for code in range(128):
        _, seg, low = controller.lines_of(0, code)
        assert controller.code_of(seg, low) == code
    # the lower bits weigh one code each and a segment eight, never the other way round
    assert controller.code_of(0b1, 0) == 8 and controller.code_of(0, 0b1) == 1
    assert controller.code_of(0b11, 0b100) == 20 and controller.code_of(0b111, 0b010) == 26
    assert controller.lines_of(15, 127) == (0x7FFF, 0x7FFF, 7)
    with pytest.raises(LogicError):
        controller.band_of(1 << 15)
    with pytest.raises(LogicError):
        controller.code_of(0, 8)
    with pytest.raises(ModelError):
        controller.lines_of(16, 0)


def test_lock_time_of_a_start_that_never_locked_fails():
    with pytest.raises(ModelError):
        controller.lock_time_us({"name": "cold", "lock_time_s": None})


# COLD START AROUND THE RTL

@pytest.fixture(scope="module")
def cold_starts(tmp_path_factory):
    band_map = BandMap.geometric(2.8e9, 0.057, 0.12)
    reads = [{"cycle": 300, "read": 0x0}, {"cycle": 300, "read": 0x1}, {"cycle": 700, "read": 0x9}]
    jobs = [controller.start_job(tt_like(), band_map, 16, name="n16", phase=0.3e-9, bus=reads),
            controller.start_job(tt_like(-3e-3), band_map, 12, name="n12", phase=1.7e-9,
                                 trims=Trims(duty_at_16=0.4725))]
    constant = controller.start_job(tt_like(), band_map, 16, name="n16_constant", phase=0.3e-9, bus=reads)
    constant["reference"] = [(0, TREF)]
    # 0.2 % over 400 cycles moves the code about 1/200 a cycle, inside the tracking gain's slew
    trip = controller.round_trip_job(tt_like(), band_map, 16, 1.002 * TREF, name="n16_trip", phase=0.3e-9,
                                     hold_cycles=700, ramp_cycles=400, dwell_cycles=300, after_cycles=300)
    jobs += [constant, trip]
    return band_map, controller.simulate(jobs, tmp_path_factory.mktemp("ctrl"))


@pytest.fixture
def cold_start(cold_starts):
    band_map, answers = cold_starts
    return band_map, answers[0]


def test_cold_start_locks_at_n16_within_budget(cold_start):
    band_map, answer = cold_start
    assert 1.5 <= controller.lock_time_us(answer) <= 3.0
    assert [state for _, _, state in answer["states"]] == [0, 1, 2, 3, 4, 5]
    codes = answer["locked_codes"]
    assert codes["nsel"] == 3
    assert codes["samp_trim"] == 19
    assert band_map.frequency(codes["band"], codes["dac"]) == pytest.approx(4.8e9, rel=2e-3)


def test_bus_reads_take_prdata_at_the_access_edge(cold_start):
    _, answer = cold_start
    # CTRL with enable, nsel 3 and auto-relock; GAIN_ACQ at reset; the trimmed sampler code
    assert answer["reads"] == [[302, 0x0, 0x0F], [304, 0x1, 64], [702, 0x9, 19]]


def test_cold_start_holds_preset_until_acquisition(cold_start):
    _, answer = cold_start
    acquire = next(cycle for cycle, _, state in answer["states"] if state == 4)
    assert set(answer["preset"][:acquire]) == {1}
    assert set(answer["preset"][acquire:]) == {0}


def test_cold_start_settles_at_the_pump_lock_point(cold_start):
    _, answer = cold_start
    settled = np.mean(answer["phase_s"][-50:])
    # The charge beyond the pulse, 0.4 fC at 80 uA, shortens the pulse by 5 ps.
    # The sampler reads the ripple at the falling edge, a few ps from its mean.
    assert settled == pytest.approx(LOCK_OFFSET - 5e-12, abs=5e-12)


def test_both_trims_settle_at_their_known_codes(cold_starts):
    band_map, answers = cold_starts
    codes = answers[1]["locked_codes"]
    # -3 mV of offset is 4.5 steps; the duty crosses 50 % between codes 21 and 22
    assert codes["samp_trim"] == 11
    assert codes["trim"] == 21
    assert codes["nsel"] == 1
    assert band_map.frequency(codes["band"], codes["dac"]) == pytest.approx(3.6e9, rel=2e-3)
    assert 1.5 <= controller.lock_time_us(answers[1]) <= 3.0


def test_constant_reference_reproduces_evenly_spaced_edges(cold_starts):
    _, answers = cold_starts
    today, constant = answers[0], answers[2]
    assert today["rises"] == [FIRST_RISE + (cycle + HELD_CYCLES) * TREF for cycle in range(len(today["rises"]))]
    for key in ("rises", "div_edges", "up_widths", "phase_s", "band", "dac", "states", "release_s"):
        assert constant[key] == today[key], key


def test_reference_round_trip_moves_the_edges_and_the_loop_follows(cold_starts):
    band_map, answers = cold_starts
    answer = answers[3]
    reference = Reference([(700, TREF), (1100, 1.002 * TREF), (1400, 1.002 * TREF), (1800, TREF)])
    spacing = np.diff(answer["rises"])
    assert spacing == pytest.approx([reference.period(cycle) for cycle in range(len(spacing))], rel=1e-9)
    assert spacing[900] == pytest.approx(1.001 * TREF, rel=2e-6)
    assert answer["lock_losses"] == 0 and answer["breaks"] == [700, 1100, 1400, 1800]

    def divider_period(first, last):
        edges = np.asarray(answer["div_edges"])
        inside = edges[(edges > answer["rises"][first]) & (edges < answer["rises"][last])]
        return (inside[-1] - inside[0]) / (inside.size - 1)

    assert divider_period(500, 700) == pytest.approx(TREF, rel=1e-4)
    assert divider_period(1200, 1400) == pytest.approx(1.002 * TREF, rel=2e-4)
    assert divider_period(1900, 2099) == pytest.approx(TREF, rel=1e-4)
    band = answer["band"][1300]
    assert answer["band"][500] == band
    per_code = (band_map.frequency(band, 44) - band_map.frequency(band, 40)) / 4
    drop = np.mean(answer["dac"][500:700]) - np.mean(answer["dac"][1200:1400])
    assert drop == pytest.approx(0.002 * 4.8e9 / per_code, rel=0.25)


def test_garbled_job_fails_the_run(tmp_path):
    job = controller.start_job(tt_like(), BandMap.geometric(2.8e9, 0.057, 0.12), 16, cycles=50)
    del job["band_map"]
    with pytest.raises(LogicError, match="band_map"):
        controller.simulate([job], tmp_path)
