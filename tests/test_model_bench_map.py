import math

import numpy as np
import pytest

from conftest import load_bench

bench = load_bench("model")
SimError = bench.spice.SimError


def ring_wave(frequency, stop=1e-9, points=20000, vring=0.33, vband=0.45, change=None, later=None):
    t = np.linspace(0, stop, points)
    rate = np.full(points, frequency)
    if change is not None:
        rate[t > change] = later
    phase = 0.3 + 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))))
    return {"time": t, "v(xring.p4)": 0.15 + 0.15 * np.sin(phase), "v(xring.n4)": 0.15 - 0.15 * np.sin(phase),
            "v(vring)": np.full(points, vring), "v(vband)": np.full(points, vband)}


def geometric(f_low=2.5e9, step=0.07, span=0.2, bow=0.02):
    rows = []
    for band in range(16):
        low = f_low * (1 + step) ** band
        rows.append([low, low * (1 + span * (0.5 + bow)), low * (1 + span)])
    return np.array(rows)


def as_points(table, bands=range(16)):
    return {(band, code): {"f": table[band][index], "vring": 0.3 + 0.005 * band + 0.0001 * code, "tmax": 4e-12}
            for band in bands for index, code in enumerate(bench.MAP_CODES)}


# CORNER HEADER
def test_header_at_changes_only_the_temperature():
    text = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    moved = bench.header_at(text, 105.0)
    assert ".temp 105\n" in moved and ".temp 25" not in moved
    assert moved.replace(".temp 105", ".temp 25") == text


def test_header_without_one_temp_line_fails():
    with pytest.raises(SimError):
        bench.header_at("* tt\n.param vdd=0.7\n", 0.0)
    with pytest.raises(SimError):
        bench.header_at(".temp 25\n.temp 0\n", 105.0)


# MAP LOG
LOG = ("POINT 0 0 6E-10 1.66667E-09 1.66667E-09 2.17E+09 0.2933 4E-12\n"
       "POINT 0 64 1.5E-10 8.85E-10 8.85E-10 2.40E+09 0.3002 4E-12\n")


def test_map_lines_reads_every_point():
    rows = bench.map_lines(LOG)
    assert rows == [(0, 0, 6e-10, 1.66667e-09, 4e-12), (0, 64, 1.5e-10, 8.85e-10, 4e-12)]


@pytest.mark.parametrize("log", [
    LOG + "STOPPED 0 127\n",
    LOG + "meas tran tb when swing=0 cross=3 td=1.5e-10 failed!\n",
    LOG + "POINT 0 127 1.5E-10 8.2E-10 8.2E-10 2.6E+09\n",
    LOG + "POINT 0 127 1.5E-10 8.2E-10 8.2E-10 2.6E+09 nan 4E-12\n",
    LOG + "POINT 0 127 1.5E-10 8.2E-10 5.0E-10 2.6E+09 0.306 4E-12\n",
    LOG + "POINT 0 x 1.5E-10 8.2E-10 8.2E-10 2.6E+09 0.306 4E-12\n",
    "",
])
def test_map_lines_fail_on_a_stop_a_failed_measure_or_a_garbled_line(log):
    with pytest.raises(SimError):
        bench.map_lines(log)


def test_only_the_abort_of_a_point_run_again_is_passed_over():
    abort = ('doAnalyses: TRAN:  Timestep too small; time = 4.1712e-10, timestep = 5e-24: trouble with node "vbp"\n'
             "tran simulation(s) aborted\n")
    assert bench.spice.error_line(LOG + "FINER 6 0\n" + abort, bench.FINER) is None
    assert bench.spice.error_line(abort + "Error: no such vector vr\n", bench.FINER) is not None
    assert bench.spice.error_line(abort) is not None


# MAP POINT
@pytest.mark.parametrize("frequency", [2.2e9, 4.8e9, 6.1e9])
def test_map_point_reads_frequency_over_one_period(frequency):
    point = bench.map_point(ring_wave(frequency), 0.15e-9)
    assert point["f"] == pytest.approx(frequency, rel=1e-4)
    assert point["vring"] == pytest.approx(0.33)
    assert point["vband"] == pytest.approx(0.45)


def test_map_point_ignores_the_start_before_the_skip():
    data = ring_wave(2e9, stop=1.2e-9, change=0.6e-9, later=4e9)
    assert bench.map_point(data, 0.65e-9)["f"] == pytest.approx(4e9, rel=1e-4)
    assert bench.map_point(data, 0.0)["f"] < 2.5e9


def test_map_point_fails_on_a_short_run_a_stopped_ring_or_a_missing_column():
    with pytest.raises(SimError):
        bench.map_point(ring_wave(2.2e9, stop=0.5e-9), 0.15e-9)
    stopped = ring_wave(4e9)
    stopped["v(xring.p4)"] = stopped["v(xring.n4)"] + 0.1
    with pytest.raises(SimError):
        bench.map_point(stopped, 0.1e-9)
    data = ring_wave(4e9)
    del data["v(vband)"]
    with pytest.raises(SimError):
        bench.map_point(data, 0.1e-9)
    with pytest.raises(SimError):
        bench.map_point(ring_wave(30e9, points=200000), 0.1e-9)


# TABLES
def test_map_table_orders_bands_and_codes():
    table = geometric()
    read = bench.map_table(as_points(table))
    assert read.shape == (16, 3)
    assert read[11][2] == table[11][2] and read[0][0] == table[0][0]


def test_map_table_fails_on_a_missing_or_falling_point():
    points = as_points(geometric())
    del points[(7, 127)]
    with pytest.raises(SimError):
        bench.map_table(points)
    points = as_points(geometric())
    points[(4, 64)]["f"] = points[(4, 0)]["f"] * 0.99
    with pytest.raises(SimError):
        bench.map_table(points)
    points = as_points(geometric())
    points[(9, 64)]["f"] = points[(8, 64)]["f"] * 0.99
    with pytest.raises(SimError):
        bench.map_table(points)


def test_temperature_table_follows_a_smooth_ratio_and_keeps_the_bands_run():
    table = geometric()
    ratio = np.array([[1.12 - 0.012 * band + 0.0002 * band ** 2 - 0.004 * index for index in range(3)]
                      for band in range(16)])
    hot = table * ratio
    run = as_points(hot, bench.map_bands(5))
    moved = bench.temperature_table(table, run, 5)
    assert np.allclose(moved, hot, rtol=1e-9)
    run[(10, 64)]["f"] *= 1.001
    assert bench.temperature_table(table, run, 5)[10][1] == pytest.approx(hot[10][1] * 1.001)


def test_temperature_table_fails_without_a_band_it_needs():
    table = geometric()
    run = as_points(table, bench.map_bands(5))
    del run[(15, 0)]
    with pytest.raises(SimError):
        bench.temperature_table(table, run, 5)


def test_map_bands_keep_the_top_band():
    assert bench.map_bands(5) == [0, 5, 10, 15]
    assert bench.map_bands(3) == [0, 3, 6, 9, 12, 15]
    assert bench.map_bands(1) == list(range(16))


def test_with_nominal_gives_every_point_its_start():
    points = as_points(geometric())
    text = bench.with_nominal("x\ncompose vnominal values 0\ncompose tnominal values 0\ny\n", points)
    values = text.splitlines()[1].split()[3:]
    assert len(values) == 48 and float(values[3 * 2 + 1]) == pytest.approx(0.3 + 0.01 + 0.0064)
    assert len(text.splitlines()[2].split()[3:]) == 48
    with pytest.raises(SimError):
        bench.with_nominal("x\ny\n", points)


# CODES AND BANDS
def test_code_at_inverts_the_quadratic_and_extends_along_its_slope():
    row = [4.0e9, 4.4e9, 4.7e9]
    curve = np.polyfit(bench.MAP_CODES, row, 2)
    for code in (0.0, 10.0, 64.0, 100.0, 127.0):
        assert bench.code_at(row, np.polyval(curve, code)) == pytest.approx(code, abs=1e-6)
    slope = np.polyval(np.polyder(curve), 127.0)
    assert bench.code_at(row, 4.7e9 + 10 * slope) == pytest.approx(137.0)
    slope = np.polyval(np.polyder(curve), 0.0)
    assert bench.code_at(row, 4.0e9 - 5 * slope) == pytest.approx(-5.0)


def test_code_at_fails_on_a_band_that_falls():
    with pytest.raises(SimError):
        bench.code_at([4.7e9, 4.4e9, 4.0e9], 4.5e9)
    with pytest.raises(SimError):
        bench.code_at([4.0e9, 4.6e9, 4.3e9], 4.2e9)


def test_pick_band_takes_the_highest_band_that_reaches_the_low_code():
    table = geometric()
    for target in (3.0e9, 3.6e9, 4.2e9, 4.8e9):
        band, code = bench.pick_band(table, target)
        assert code >= bench.CODE_RANGE[0] and code <= 127
        assert bench.code_at(table[band + 1], target) < bench.CODE_RANGE[0]
    assert bench.pick_band(table, table[0][0] * 1.001)[0] == 0


def test_pick_band_fails_out_of_reach():
    table = geometric()
    with pytest.raises(SimError):
        bench.pick_band(table, table[15][2] * 1.05)
    with pytest.raises(SimError):
        bench.pick_band(table, table[0][0] * 0.9)


def test_search_band_takes_the_nearest_code_64_in_either_direction():
    table = geometric()
    assert bench.search_band(table, table[6][1] * 1.01) == 6
    assert bench.search_band(table, table[6][1] * 0.99) == 6
    assert bench.search_band(table, table[7][1] * 0.999) == 7


def test_predicted_hops_count_the_drift_over_the_bands():
    cold = geometric()
    assert bench.predicted_hops(cold, cold, 4.0e9) == 0
    # 12 % faster hot moves the code by about 76 of the span's 127, past the low limit
    hot = cold * 1.12
    down = bench.predicted_hops(cold, hot, 4.0e9)
    assert down >= 1
    # slower hot moves the band the other way
    assert bench.predicted_hops(hot, cold, 4.0e9 * 1.12) >= 1
    assert bench.predicted_hops(cold, cold * 1.3, 4.0e9) > down


def test_ramp_choice_takes_16_and_the_busiest_other_n():
    assert bench.ramp_choice({10: 1, 12: 0, 14: 2, 16: 0}) == [16, 14]
    assert bench.ramp_choice({10: 2, 12: 0, 14: 1, 16: 3}) == [16, 10]
    assert bench.ramp_choice({10: 1, 12: 1, 14: 0, 16: 0}) == [16, 10]
    with pytest.raises(SimError):
        bench.ramp_choice({16: 1})


def test_ramp_length_covers_the_drift():
    cold = geometric()
    assert bench.ramp_length(cold, cold, 4e9) == bench.RAMP_CYCLES
    long = bench.ramp_length(cold, cold * 1.2, 4e9)
    band = bench.search_band(cold, 4e9)
    drift = bench.code_at(cold[band], 4e9) - bench.code_at(cold[band] * 1.2, 4e9)
    assert long >= bench.RAMP_CYCLES_PER_CODE * drift and long > bench.RAMP_CYCLES


# REFERENCE ROUND TRIP
def test_frequency_at_inverts_code_at():
    row = geometric()[6]
    for code in (16.0, 64.0, 112.0, 3.5):
        assert bench.code_at(row, bench.frequency_at(row, code)) == pytest.approx(code, abs=1e-6)
    assert bench.frequency_at(row, 0) == pytest.approx(row[0]) and bench.frequency_at(row, 127) == pytest.approx(row[2])


def test_tracked_hops_keep_the_band_between_the_tracking_codes():
    # bands 13 and 14 hold the target at codes 93 and 59
    table = geometric(f_low=3.0e9, step=0.03, span=0.12)
    assert bench.search_band(table, 4.8e9) == 14
    low = bench.frequency_at(table[14], 15.0)
    assert bench.tracked_hops(table, 14, [4.8e9, low * 1.002]) == (14, [])
    assert bench.tracked_hops(table, 14, [4.8e9, low]) == (13, [(14, 13)])
    assert bench.tracked_hops(table, 14, [low, 4.8e9]) == (13, [(14, 13)])
    high = bench.frequency_at(table[13], 113.0)
    assert bench.tracked_hops(table, 13, [high * 0.998]) == (13, [])
    assert bench.tracked_hops(table, 13, [high]) == (14, [(13, 14)])
    assert bench.tracked_hops(table, 15, [table[15][2] * 1.1]) == (15, [])
    assert bench.tracked_hops(table, 0, [table[0][0] * 0.9]) == (0, [])


def test_round_trip_goes_a_tenth_beyond_the_one_crossing_it_needs():
    table = geometric()
    trip = bench.round_trip_span(table, 4.8e9)
    crossing = bench.frequency_at(table[8], 16)
    assert trip["band"] == 8 and trip["down"] == [(8, 7)] and trip["up"] == [(7, 8)]
    assert trip["low"] == pytest.approx(4.8e9 - 1.1 * (4.8e9 - crossing), rel=1e-12)
    assert bench.code_at(table[7], 4.8e9 - 0.1 * (4.8e9 - trip["low"])) > 112


def test_round_trip_goes_on_down_until_the_way_back_hops_up():
    # band 12 holds the target at code 116, too near 112 to be sure of a hop up
    table = geometric(f_low=2.7e9, step=0.04, span=0.12)
    trip = bench.round_trip_span(table, 4.8e9)
    assert 112 < bench.code_at(table[12], 4.8e9) < 120
    assert trip["down"] == [(13, 12), (12, 11)] and trip["up"] == [(11, 12)]
    crossing = bench.frequency_at(table[12], 16)
    assert trip["low"] == pytest.approx(4.8e9 - 1.1 * (4.8e9 - crossing), rel=1e-12)
    assert trip["low"] > bench.frequency_at(table[11], 16)


@pytest.mark.parametrize("table, target", [(geometric(f_low=4.6e9, step=0.04, span=0.12), 4.8e9),
                                           (geometric(f_low=2.5e9, step=0.04, span=0.12), 3.1e9)])
def test_round_trip_fails_below_band_0_or_below_the_range(table, target):
    with pytest.raises(SimError, match="no round trip"):
        bench.round_trip_span(table, target)


def test_round_trip_ramps_take_512_cycles_a_code():
    table = geometric()
    drift = bench.code_at(table[8], 4.8e9) - bench.code_at(table[8], 4.4e9)
    cycles = bench.round_trip_cycles(table, 8, 4.8e9, 4.4e9)
    assert cycles % 1000 == 0 and 512 * drift <= cycles < 512 * drift + 1000
    assert bench.round_trip_cycles(table, 8, 4.8e9, 4.6e9) <= cycles / 2 + 1000


# DC GAINS
def test_dc_gains_in_either_order():
    low = {"dv": -0.02, "code": 48, "igm": -9.6e-6, "idac": 48e-6}
    high = {"dv": 0.02, "code": 80, "igm": 9.6e-6, "idac": 80e-6}
    for pair in ((low, high), (high, low)):
        gains = bench.dc_gains(*pair)
        assert gains["gm"] == pytest.approx(0.48e-3)
        assert gains["lsb"] == pytest.approx(1e-6)


def test_dc_gains_fail_on_equal_or_falling_points():
    low = {"dv": -0.02, "code": 48, "igm": -9.6e-6, "idac": 48e-6}
    with pytest.raises(SimError):
        bench.dc_gains(low, dict(low))
    with pytest.raises(SimError):
        bench.dc_gains(low, {"dv": 0.02, "code": 80, "igm": -12e-6, "idac": 80e-6})


# LOCK TIME BY PHASE
def test_phase_times_split_the_lock_time():
    states = [[0, 10e-9, 0], [2, 16.7e-9, 1], [34, 123e-9, 2], [300, 1.01e-6, 3], [380, 1.28e-6, 4],
              [500, 1.68e-6, 5]]
    spans = bench.phase_times(states, 12e-9, 2.1e-6)
    assert [name for name, _ in spans] == ["idle", "bias wait", "band search", "reach check", "acquisition",
                                           "locked, duty SAR"]
    assert spans[0][1] == pytest.approx(4.7e-9)
    assert spans[-1][1] == pytest.approx(0.42e-6)
    assert sum(span for _, span in spans) == pytest.approx(2.1e-6 - 12e-9)


def test_phase_times_fail_without_lock_or_with_an_unknown_state():
    states = [[0, 0.0, 1], [32, 107e-9, 2]]
    with pytest.raises(SimError):
        bench.phase_times(states, 0.0, None)
    with pytest.raises(SimError):
        bench.phase_times([[0, 0.0, 9]], 0.0, 1e-6)
    with pytest.raises(SimError):
        bench.phase_times([], 0.0, 1e-6)


# DECKS
def test_the_map_deck_takes_every_value_the_bench_fills():
    text = bench.deck.fill((bench.HERE / "map.sp").read_text(), {"allcodes": 0, "every": 5, "periods": 1})
    text = bench.with_nominal(text, as_points(geometric()))
    assert ".param lowband=0 highband=15 every=5 allcodes=0" in text
    assert text.count("compose vnominal values ") == 1 and "compose tnominal values 0\n" not in text
    ring = bench.deck.fill((bench.HERE / "ring.sp").read_text(), {"maxstep": "4.000e-12"})
    assert ".tran {maxstep} {tstop} 0 {maxstep}" in ring and "maxstep=4.000e-12" in ring


# CONTROLLER RUNS
def loop_parameters(n_div):
    return bench.LoopParameters(n_div=n_div, icp=80e-6, isink=4e-6, reset_delay=39e-12, rp=4e3, cp=0.9e-12,
                                ripple_tau=2e-9, gm=0.48e-3, kico=7e12, f_center=4.8e9, code_center=64.0,
                                kdac=6e6)


TRIP_HOPS = [(20000, 30e-12, 13, 12), (45000, 28e-12, 12, 11), (70000, 25e-12, 11, 12)]


def fake_answers(hops_by_name, lock_us=1.948, never=()):
    def simulate(jobs, workdir):
        answers = []
        for job in jobs:
            locked = job["name"] not in never
            release = 10e-9
            lock_us = locks.get(job["name"], 1.948)
            hops = hops_by_name.get(job["name"], TRIP_HOPS if job["name"].startswith("round_trip") else [])
            answers.append({
                "name": job["name"], "release_s": release, "lock_s": release + lock_us * 1e-6 if locked else None,
                "lock_time_s": lock_us * 1e-6 if locked else None,
                "locked_codes": {"band": 8, "dac": 60} if locked else None,
                "states": [[0, 0.0, 0], [2, 16e-9, 1], [34, 123e-9, 2], [265, 0.89e-6, 3], [342, 1.15e-6, 4],
                           [408, 1.37e-6, 5]],
                "lock": [[0, 8e-9, 0], [584, release + lock_us * 1e-6, 1]], "no_band": False,
                "temperature": [float(cycle % 106) for cycle in range(2000)],
                "hops": [{"cycle": hop[0], "from_band": hop[2] if len(hop) > 2 else 3,
                          "to_band": hop[3] if len(hop) > 2 else 2, "excursion_s": hop[1]} for hop in hops]})
        return answers
    locks = lock_us if isinstance(lock_us, dict) else {}
    return simulate


def run_controller(monkeypatch, tmp_path, hops_by_name, **keywords):
    monkeypatch.setattr(bench.controller, "simulate", fake_answers(hops_by_name, **keywords))
    corner = type("Corner", (), {"temp": 25.0, "workdir": tmp_path})()
    params = {n_div: (loop_parameters(n_div), 40.0) for n_div in bench.TARGETS}
    table = geometric()
    bench.controller_runs(corner, params, table, {0.0: table, 105.0: table * 1.12})


@pytest.mark.parametrize("first, second", [(61e-12, 35e-12), (35e-12, 61e-12)])
def test_controller_runs_print_the_worst_lock_and_the_largest_hop(monkeypatch, tmp_path, capsys, first, second):
    locks = {"start_n10": 1.9, "start_n12": 2.6, "start_n14": 2.1, "start_n16": 1.95}
    run_controller(monkeypatch, tmp_path, {"ramp_n16_warming": [(900, 20e-12)], "ramp_n10_cooling": [(700, first)],
                                           "ramp_n10_warming": [(1500, second)]}, lock_us=locks)
    out = capsys.readouterr().out
    assert "lock_us = 2.6\n" in out
    assert "hop_excursion_ps = 61\n" in out
    assert "band search 0.767 us" in out


def test_ramps_without_a_hop_leave_the_round_trip_hops(monkeypatch, tmp_path, capsys):
    run_controller(monkeypatch, tmp_path, {})
    out = capsys.readouterr().out
    assert "lock_us = 1.948\n" in out and "hop_excursion_ps = 30\n" in out
    assert "warming ramp at N = 16: 0 hops" in out
    assert "reference round trip at N = 16: 2 hops down, 1 up" in out


def test_round_trip_hops_are_noted_at_their_ring_frequency_and_counted(monkeypatch, tmp_path, capsys):
    hops = [(1000, 20e-12, 13, 12), (90000, 140e-12, 12, 13)]
    run_controller(monkeypatch, tmp_path, {"ramp_n10_warming": [(900, 61e-12)], "round_trip_n16": hops})
    out = capsys.readouterr().out
    assert "hop_excursion_ps = 140\n" in out
    assert "reference round trip at N = 16: band 13 to 12 at 4.8000 GHz, excursion 20.0 ps" in out
    assert "reference round trip at N = 16: band 12 to 13 at 4.8000 GHz, excursion 140.0 ps" in out


@pytest.mark.parametrize("hops", [[], [(20000, 30e-12, 13, 12)], [(70000, 25e-12, 11, 12)]])
def test_round_trip_without_a_hop_each_way_fails(monkeypatch, tmp_path, hops):
    with pytest.raises(SimError, match="round trip at N = 16 made"):
        run_controller(monkeypatch, tmp_path, {"ramp_n10_warming": [(900, 61e-12)], "round_trip_n16": hops})


def jobs_of_a_run(monkeypatch, tmp_path, temp, table):
    """Every job that controller_runs hands to the simulator at a corner of temperature temp."""
    seen = []
    answer = fake_answers({})

    def simulate(jobs, workdir):
        seen.extend(jobs)
        return answer(jobs, workdir)

    monkeypatch.setattr(bench.controller, "simulate", simulate)
    corner = type("Corner", (), {"temp": temp, "workdir": tmp_path})()
    params = {n_div: (loop_parameters(n_div), 40.0) for n_div in bench.TARGETS}
    bench.controller_runs(corner, params, table, {0.0: table, 105.0: table * 1.12})
    return seen


def test_ramps_run_both_ways_at_both_chosen_n(monkeypatch, tmp_path):
    seen = jobs_of_a_run(monkeypatch, tmp_path, 25.0, geometric())
    ramps = {job["name"]: job for job in seen if job["name"].startswith("ramp_")}
    assert "ramp_n16_warming" in ramps and "ramp_n16_cooling" in ramps and len(ramps) == 4
    for name, job in ramps.items():
        temperatures = [point[1] for point in job["temperature"]]
        assert temperatures == ([0.0, 105.0] if name.endswith("warming") else [105.0, 0.0])


def test_round_trip_runs_at_the_corner_with_its_reference_profile(monkeypatch, tmp_path, capsys):
    table = geometric()
    seen = jobs_of_a_run(monkeypatch, tmp_path, 105.0, table)
    job = next(job for job in seen if job["name"] == "round_trip_n16")
    trip = bench.round_trip_span(table, 4.8e9)
    cycles = bench.round_trip_cycles(table, trip["band"], 4.8e9, trip["low"])
    tref = loop_parameters(16).tref
    low = tref * 4.8e9 / trip["low"]
    hold, dwell = 1500, bench.ROUND_TRIP_DWELL
    assert job["n_div"] == 16 and job["temperature"] == 105.0 and job["band_map"]["temperature"] == 105.0
    assert job["reference"] == [(hold, tref), (hold + cycles, low), (hold + cycles + dwell, low),
                                (hold + 2 * cycles + dwell, tref)]
    assert job["cycles"] > hold + 2 * cycles + dwell + bench.controller.AFTER_HOP
    out = capsys.readouterr().out
    assert f"down to {trip['low'] / 1e9:.4f} GHz and back, {cycles} cycles each way; by the map band 8 to 7, band 7 to 8" in out


def test_a_start_that_never_locks_fails(monkeypatch, tmp_path):
    with pytest.raises(SimError):
        run_controller(monkeypatch, tmp_path, {}, never=("start_n12",))


# SHUNT FOR THE MAP'S SECOND TRY

def test_shunted_map_deck_adds_the_shunt_once():
    text = (bench.HERE / "map.sp").read_text()
    shunted = bench.shunted(text)
    assert shunted.count("rshunt=1e12") == 1 and "rshunt" not in text
    assert len(shunted.splitlines()) == len(text.splitlines())


def test_shunted_map_deck_needs_its_options_line():
    with pytest.raises(SimError):
        bench.shunted(".options method=gear\n")


def test_nudged_map_deck_moves_only_the_first_shift():
    text = (bench.HERE / "map.sp").read_text()
    nudged = bench.nudged(text)
    assert nudged.count("let vshift = 0.01") == 1 and "let vshift = 0\n" not in nudged
    assert len(nudged.splitlines()) == len(text.splitlines())
    with pytest.raises(SimError):
        bench.nudged(".options method=gear\n")
