import re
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
FC = 1e-15


def ideal():
    return 10e-6 + LSB * np.arange(idac.CODES)


def log_of(currents, gm=2e-6, skip=(), vbp=0.4934, vband=0.4607, offset=1.5e-3, unit=-24.6e-6):
    codes = [code for code in idac.READ + idac.CHECKS if code not in skip]
    return "\n".join(f"CODE {code} {currents[code]:.9e} {gm:.9e} {vbp} {vband} {offset} {unit}"
                     for code in codes) + "\n"


# STEPS AT DC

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
    points, missed = idac.read_points(log_of(currents))
    assert missed == set()
    read, gm, bias, offset, unit = idac.split(points)
    assert idac.compose(read) == pytest.approx(currents, abs=1e-12)
    assert gm == {code: pytest.approx(2e-6) for code in idac.READ + idac.CHECKS}
    assert bias[64] == pytest.approx((0.4934, 0.4607))
    assert offset[64] == pytest.approx(1.5e-3)
    assert unit[64] == pytest.approx(24.6e-6)   # the unit's source reads the current leaving it


def test_sum_check_catches_a_code_that_is_not_the_sum_of_its_cells():
    currents = ideal()
    read = idac.split(idac.read_points(log_of(currents))[0])[0]
    composed = idac.compose(read)
    assert idac.check_sum(read, composed, LSB) == pytest.approx(0, abs=1e-6)
    read[63] += 0.2 * LSB
    with pytest.raises(spice.SimError):
        idac.check_sum(read, composed, LSB)


def test_missing_code_fails():
    points, missed = idac.read_points(log_of(ideal(), skip=(72,)))
    assert 72 not in points and missed == set()
    with pytest.raises(spice.SimError, match="72"):
        idac.split(points)


def test_garbled_code_fails():
    log = log_of(ideal()).replace("CODE 16 ", "CODE 16 x", 1)
    with pytest.raises(spice.SimError):
        idac.read_points(log)
    with pytest.raises(spice.SimError):
        idac.read_points(log_of(ideal()).replace("CODE 16 ", "CODE sixteen ", 1))


def test_code_line_of_the_wrong_length_fails():
    log = log_of(ideal()).replace("CODE 24 ", "CODE 24 0 ", 1)
    with pytest.raises(spice.SimError):
        idac.read_points(log)
    short = "\n".join(" ".join(line.split()[:6]) for line in log_of(ideal()).splitlines())
    with pytest.raises(spice.SimError):
        idac.read_points(short)


def test_failed_measure_fails():
    with pytest.raises(spice.SimError, match="measure"):
        idac.read_points(log_of(ideal()) + "Error: measure  offset failed\n")


FAILED_OP = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: OP:  Timestep too small; trouble with node "leg0"
op simulation(s) aborted
Error: RHS "v(dump) - v(vring)" invalid
Error: &offset: no such variable.
"""


def test_failed_operating_point_marks_only_its_code():
    lines = log_of(ideal()).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("CODE 64 "))
    lines[index] = FAILED_OP + "CODE 64      "
    log = "\n".join(lines)
    points, missed = idac.read_points(log)
    assert missed == {64}
    assert set(points) == set(idac.READ + idac.CHECKS) - {64}
    assert spice.error_line(log, idac.OP_FAILURE) is None
    assert spice.error_line(log + "\nError: unknown subckt: idac\n", idac.OP_FAILURE) is not None


def test_point_from_the_pseudo_transient_is_not_taken():
    lines = log_of(ideal()).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("CODE 40 "))
    lines.insert(index, "Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully")
    points, missed = idac.read_points("\n".join(lines))
    assert missed == {40}
    assert 48 in points and 32 in points


def test_code_read_twice_fails():
    log = log_of(ideal()) + f"CODE 8 {ideal()[8]:.9e} 2e-06 0.4934 0.4607 0.001 -2.4e-05\n"
    with pytest.raises(spice.SimError):
        idac.read_points(log)


class FakeRuns:
    """DC runs in which the listed codes fail under the listed settings."""

    def __init__(self, failing):
        self.failing, self.calls = failing, []

    def __call__(self, codes, options):
        self.calls.append((list(codes), options))
        lines = []
        for code in codes:
            if code in self.failing.get(options, ()):
                lines.append(FAILED_OP + f"CODE {code}      ")
            else:
                lines.append(f"CODE {code} {ideal()[code]:.9e} 2e-06 0.4934 0.4607 0.0015 -2.46e-05")
        return "\n".join(lines) + "\n"


def test_failed_code_is_read_again_with_the_next_setting():
    first, second = idac.DC_OPTIONS
    runs = FakeRuns({first: (64, 120)})
    points = idac.points_with_retries(runs)
    assert set(points) == set(idac.READ + idac.CHECKS)
    assert runs.calls[1] == ([64, 120], second)
    assert points[120][0] == pytest.approx(ideal()[120])


def test_code_failing_every_setting_fails():
    runs = FakeRuns({options: (64,) for options in idac.DC_OPTIONS})
    with pytest.raises(spice.SimError, match=r"\[64\]"):
        idac.points_with_retries(runs)
    assert len(runs.calls) == len(idac.DC_OPTIONS)


def test_points_all_found_at_once_need_one_run():
    runs = FakeRuns({})
    idac.points_with_retries(runs)
    assert len(runs.calls) == 1


def test_retry_deck_reads_only_the_failed_codes():
    text = (ROOT / "bench" / "idac" / "dac.sp").read_text()
    retry = idac.with_codes(text, [120, 64], "sparse noopiter rshunt=1e12")
    assert "\nforeach code 120 64\n" in retry
    assert "\n.options sparse noopiter rshunt=1e12\n" in retry
    assert retry.count("foreach code ") == 1 and retry.count(".options ") == 1
    first = idac.with_codes(text, idac.READ + idac.CHECKS, idac.DC_OPTIONS[0])
    assert first == text if text.endswith("\n") else first == text + "\n"
    with pytest.raises(spice.SimError):
        idac.with_codes(text.replace("foreach code", "foreach point"), [64], "klu")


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


@pytest.mark.parametrize("values, expected", [((3e-3, -7e-3, 5e-3), -7e-3), ((-7e-3, 3e-3, 5e-3), -7e-3),
                                              ((-2e-3, 9e-3), 9e-3), ((9e-3, -2e-3), 9e-3)])
def test_dump_offset_of_largest_magnitude_keeps_its_sign(values, expected):
    assert idac.worst_offset(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(), (1e-3, float("nan"))])
def test_dump_offset_without_a_finite_value_fails(values):
    with pytest.raises(spice.SimError):
        idac.worst_offset(values)


# CODE LINES

def test_lines_of_a_major_carry():
    below, above = idac.lines_of(63), idac.lines_of(64)
    assert [below[f"seg{k}"] for k in range(15)] == [1] * 7 + [0] * 8
    assert [above[f"seg{k}"] for k in range(15)] == [1] * 8 + [0] * 7
    assert [below[f"bin{k}"] for k in range(3)] == [1, 1, 1]
    assert [above[f"bin{k}"] for k in range(3)] == [0, 0, 0]
    assert set(idac.lines_of(0).values()) == {0}
    assert set(idac.lines_of(127).values()) == {1}


@pytest.mark.parametrize("code", [-1, 128, 6.5])
def test_lines_of_a_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        idac.lines_of(code)


def pwl_points(sources, name):
    match = re.search(rf"^V{name} {name}_in 0 PWL\((.*)\)$", sources, re.M)
    values = match.group(1).replace("{", "").replace("*vdd}", "").split()
    return [(float(values[index]), int(values[index + 1])) for index in range(0, len(values), 2)]


def test_step_sources_ramp_each_changing_line_on_its_edge():
    codes, edges = (7, 8, 7), np.array([2e-9, 4e-9])
    sources = idac.step_sources(codes, edges, ramp=15e-12)
    assert pwl_points(sources, "seg0") == [(0.0, 0), (pytest.approx(1.9925e-9, abs=1e-15), 0), (pytest.approx(2.0075e-9, abs=1e-15), 1),
                                           (pytest.approx(3.9925e-9, abs=1e-15), 1), (pytest.approx(4.0075e-9, abs=1e-15), 0)]
    assert pwl_points(sources, "bin2") == [(0.0, 1), (pytest.approx(1.9925e-9, abs=1e-15), 1), (pytest.approx(2.0075e-9, abs=1e-15), 0),
                                           (pytest.approx(3.9925e-9, abs=1e-15), 0), (pytest.approx(4.0075e-9, abs=1e-15), 1)]
    assert pwl_points(sources, "seg1") == [(0.0, 0)]
    assert sources.count(" 1k\n") == 18


@pytest.mark.parametrize("edges", [[2e-9], [2e-9, 2e-9], [4e-9, 2e-9]])
def test_step_sources_need_one_later_edge_a_step(edges):
    with pytest.raises(ValueError):
        idac.step_sources((7, 8, 7), np.array(edges))


# GLITCH CHARGE

EDGE = 5e-9
STOP = 8e-9


def stepped(before=20e-6, after=21e-6, delay=0.0, tail=0.0, tau=0.2e-9, pulse=0.0):
    """A current that steps at EDGE + delay, with an exponential tail of amplitude tail and a
    rectangular pulse of charge pulse over the 100 ps after the edge."""
    time = np.arange(0.5e-12, 10e-9, 1e-12)   # samples straddle each edge
    current = np.where(time >= EDGE + delay, after, before)
    late = time >= EDGE + delay
    current = current + np.where(late, tail * np.exp(-(time - EDGE - delay) / tau), 0.0)
    current = current + np.where((time >= EDGE) & (time < EDGE + 100e-12), pulse / 100e-12, 0.0)
    return time, current


def test_clean_step_has_no_glitch_and_reads_both_levels():
    net, before, after, drift = idac.glitch_charge(*stepped(), EDGE, STOP)
    assert net / FC == pytest.approx(0, abs=1e-4)
    assert before / 1e-6 == pytest.approx(20)
    assert after / 1e-6 == pytest.approx(21)
    assert drift / 1e-9 == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("pulse", [0.3 * FC, -0.3 * FC, 0.7 * FC])
@pytest.mark.parametrize("levels", [(20e-6, 21e-6), (21e-6, 20e-6)])
def test_known_glitch_of_either_sign_on_a_step_either_way(pulse, levels):
    net, _, _, _ = idac.glitch_charge(*stepped(*levels, pulse=pulse), EDGE, STOP)
    assert net / FC == pytest.approx(pulse / FC, rel=2e-3)


@pytest.mark.parametrize("levels, sign", [((20e-6, 21e-6), -1), ((21e-6, 20e-6), 1)])
def test_a_late_step_loses_its_delay_times_the_step(levels, sign):
    net, _, _, _ = idac.glitch_charge(*stepped(*levels, delay=40e-12), EDGE, STOP)
    assert net / FC == pytest.approx(sign * 1e-6 * 40e-12 / FC, rel=2e-3)


@pytest.mark.parametrize("tail", [2e-6, -2e-6])
def test_settling_tail_counts_its_area(tail):
    net, _, _, drift = idac.glitch_charge(*stepped(tail=tail, tau=0.2e-9), EDGE, STOP)
    assert net / FC == pytest.approx(tail * 0.2e-9 / FC, rel=1e-2)
    assert abs(drift) < 0.01 * idac.SETTLED_A


def test_unsettled_tail_shows_as_drift():
    _, _, _, drift = idac.glitch_charge(*stepped(tail=2e-6, tau=2e-9), EDGE, STOP)
    assert drift < -10e-9


@pytest.mark.parametrize("edge, stop", [(0.2e-9, 3e-9), (5e-9, 12e-9), (5e-9, 5.3e-9)])
def test_window_outside_the_run_fails(edge, stop):
    with pytest.raises(spice.SimError):
        idac.glitch_charge(*stepped(), edge, stop)


def test_garbled_waveform_fails():
    time, current = stepped()
    with pytest.raises(spice.SimError):
        idac.glitch_charge(time, current[:-1], EDGE, STOP)
    broken = current.copy()
    broken[3000] = np.nan
    with pytest.raises(spice.SimError):
        idac.glitch_charge(time, broken, EDGE, STOP)
    with pytest.raises(spice.SimError):
        idac.glitch_charge(time[::-1], current, EDGE, STOP)
    with pytest.raises(spice.SimError):
        idac.glitch_charge([], [], EDGE, STOP)


def sequence(codes, glitches, spacing=3e-9, first=2e-9):
    """A current stepping by one LSB a code, with the given charge on each step."""
    edges = idac.edges_of(codes, first=first, spacing=spacing)
    time = np.arange(0.5e-12, edges[-1] + spacing, 1e-12)
    current = np.full(time.size, codes[0] * LSB)
    for edge, code, charge in zip(edges, codes[1:], glitches):
        current[time >= edge] = code * LSB
        current[(time >= edge) & (time < edge + 100e-12)] += charge / 100e-12
    return time, current, edges


def test_every_step_of_a_sequence_reads_its_own_glitch():
    codes, charges = (7, 8, 7, 15), (0.1 * FC, -0.4 * FC, 0.25 * FC)
    time, current, edges = sequence(codes, charges)
    rows = idac.glitches(time, current, codes, edges)
    assert [(row[0], row[1]) for row in rows] == [(7, 8), (8, 7), (7, 15)]
    assert [row[2] / FC for row in rows] == pytest.approx([charge / FC for charge in charges], rel=2e-3)
    assert [row[3] / LSB for row in rows] == pytest.approx([1, -1, 8], rel=1e-6)
    assert idac.worst_glitch(rows)[:2] == (8, 7)


@pytest.mark.parametrize("share, settled", [(2.0, False), (0.5, True)])
def test_step_of_a_sequence_settles_by_its_drift(share, settled):
    codes = (7, 8, 7)
    time, current, edges = sequence(codes, (0, 0))
    slope = share * idac.SETTLED_A / idac.AVERAGE     # a ramp moves each mean by slope * AVERAGE
    current += np.where((time >= edges[0]) & (time < edges[1]), slope * (time - edges[0]), 0.0)
    if settled:
        assert len(idac.glitches(time, current, codes, edges)) == 2
    else:
        with pytest.raises(spice.SimError, match="7 to 8 had not settled"):
            idac.glitches(time, current, codes, edges)


@pytest.mark.parametrize("rows", [[(1, 2, 0.2 * FC), (2, 3, -0.3 * FC)], [(2, 3, -0.3 * FC), (1, 2, 0.2 * FC)]])
def test_worst_glitch_is_largest_magnitude_in_either_order(rows):
    assert idac.worst_glitch(rows)[2] / FC == pytest.approx(-0.3)


def test_worst_glitch_of_nothing_fails():
    with pytest.raises(spice.SimError):
        idac.worst_glitch([])


def test_glitch_sequence_covers_every_boundary_both_ways():
    pairs = set(zip(idac.GLITCH_CODES, idac.GLITCH_CODES[1:]))
    for segment in range(1, 16):
        assert (8 * segment - 1, 8 * segment) in pairs
        assert (8 * segment, 8 * segment - 1) in pairs
    assert {(3, 4), (4, 3), (1, 2)} <= pairs
