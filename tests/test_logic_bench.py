import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
from conftest import load_bench  # noqa: E402
run = load_bench("logic")

TREF = 1 / 300e6
LOCK_POINT = TREF / 20 - 39.1e-12


# RESET TEST OUTPUT

def test_reset_output_gives_its_count():
    text = "# in reset: prdata 0000xxxx at address 6\nunknown_outputs = 4\nreset test done\n"
    assert run.parse_reset_output(text) == 4
    assert run.parse_reset_output("unknown_outputs = 0\nreset test done\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset test done\n",
    "unknown_outputs = 0\n",                                        # never reached its end
    "unknown_outputs = x\nreset test done\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nreset test done\n",
])
def test_reset_output_missing_or_garbled_fails(text):
    with pytest.raises(run.BenchError):
        run.parse_reset_output(text)


# COCOTB RESULTS

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="m"/>
<testcase name="second" classname="m"><failure message="dac 3, expected 4"/></testcase>
<testcase name="third" classname="m"><error message="crashed"/></testcase>
</testsuite></testsuites>"""


def test_results_give_each_outcome(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcomes = run.parse_results(path, ("first", "second", "third"))
    assert outcomes == [("first", True, ""), ("second", False, "dac 3, expected 4"), ("third", False, "crashed")]
    assert run.report(outcomes) == 2


@pytest.mark.parametrize("expected", [("first", "second", "third", "fourth"), ("first", "second")])
def test_results_with_a_missing_or_stray_test_fail(tmp_path, expected):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(run.BenchError):
        run.parse_results(path, expected)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.parse_results(tmp_path / "none.xml", ("first",))
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(run.BenchError):
        run.parse_results(path, ("first",))


# CASE FILE

def test_case_file_loads():
    loop, defaults, cases = run.load_cases()
    assert {"icp", "kico"} <= set(loop["n16"])
    assert len(cases) >= 8
    assert any(case["expect"] == "no_band" for case in cases)


@pytest.mark.parametrize("text", [
    "[loop]\n[map]\n",                                                      # no case
    '[loop]\n[map]\n[[case]]\nname = "a"\nn_div = 16\nexpect = "lock"\n',   # no phases
    '[loop]\n[map]\n[[case]]\nname = "a"\nn_div = 11\nexpect = "lock"\nphases = 1\n',
    '[loop]\n[map]\n[[case]]\nname = "a"\nn_div = 16\nexpect = "locks"\nphases = 1\n',
    '[loop]\n[map]\n[[case]]\nname = "a"\nn_div = 16\nexpect = "lock"\nphases = 1\nspeed = 2\n',
    '[loop]\n[map]\n[[case]]\nname = "a"\nn_div = 16\nexpect = "lock"\nphases = 1\nmap = { steps = 1 }\n',
    "[loop\n",
])
def test_bad_case_file_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(run.BenchError):
        run.load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.load_cases(tmp_path / "none.toml")


def test_phases_spread_over_one_period():
    assert run.phases_of({"name": "a", "phases": 4}) == pytest.approx([0, TREF / 4, TREF / 2, 3 * TREF / 4])
    assert run.phases_of({"name": "a", "phases": [1e-9]}) == [1e-9]
    with pytest.raises(run.BenchError):
        run.phases_of({"name": "a", "phases": 0})


def test_loop_parameters_take_the_figures_of_their_n():
    loop, _, _ = run.load_cases()
    params = run.loop_parameters(loop, 10, {"kico": 1e12})
    assert params.icp == loop["n10"]["icp"]
    assert params.isink == pytest.approx(loop["n10"]["icp"] * loop["sink_ratio"])
    assert params.kico == 1e12
    assert params.ripple_tau == pytest.approx(1 / (2 * math.pi * loop["n10"]["ripple_pole"]))
    with pytest.raises(run.BenchError):
        run.loop_parameters({"rp": 1.0}, 16)


# BAND MAPS AND HOP CODES

DEFAULTS = {"f_low": 2.3e9, "band_step": 0.066, "dac_span": 0.20}


@pytest.mark.parametrize("band, code, ratio, n_div", [(15, 127, 0.99, 16), (0, 0, 0.995, 10), (10, 64.05, 1.0, 16)])
def test_anchor_puts_its_point_at_the_ratio(band, code, ratio, n_div):
    ring = run.band_map(DEFAULTS, {"anchor": [band, code, ratio]}, n_div)
    assert ring.frequency(band, code) == pytest.approx(ratio * n_div * 300e6, rel=1e-9)
    assert ring.frequency(band + 1 if band < 15 else band - 1, code) != pytest.approx(ratio * n_div * 300e6)


def test_map_steps_and_temperature():
    ring = run.band_map(DEFAULTS, {"temperature": 25.0, "second_temperature": 105.0, "second_scale": 1.25}, 16)
    assert ring.frequency(0, 0) == pytest.approx(2.3e9)
    assert ring.frequency(1, 0) / ring.frequency(0, 0) == pytest.approx(1.066)
    assert ring.frequency(0, 127) / ring.frequency(0, 0) == pytest.approx(1.20)
    assert ring.frequency(3, 64, 105.0) / ring.frequency(3, 64, 25.0) == pytest.approx(1.25)
    assert ring.frequency(3, 64, 65.0) / ring.frequency(3, 64, 25.0) == pytest.approx(1.125)


def test_hop_codes_land_the_ring_slow():
    ring = run.band_map(DEFAULTS, {}, 16)
    up, down = run.hop_codes(ring, 7)
    # a 6.6 % step is about 46 codes near code 112 and 43 near code 16 with a 20 % span
    assert 45 <= up <= 49 and 40 <= down <= 44
    assert ring.frequency(8, 112 - up) < ring.frequency(7, 112)
    assert ring.frequency(6, 16 + down) < ring.frequency(7, 16)
    assert run.hop_codes(ring, 0)[1] == 0 and run.hop_codes(ring, 15)[0] == 0
    writes = run.hop_registers(ring)
    assert len(writes) == 48 and writes[21:24] == [(run.HOP_SEL, 7), (run.HOP_UP, up), (run.HOP_DN, down)]


# JUDGING

def answer(cycles=400, lock_at=200, phase=LOCK_POINT, slip_at=None, states=None, band=10, dac=64, preset=None,
           reads=(), lock=None, hops=(), temperature=25.0, bypass=None):
    """A start that locked at lock_at with the divider a steady phase behind the reference."""
    rises = [k * TREF for k in range(cycles)]
    edges = [rise + phase for rise in rises]
    if slip_at is not None:
        del edges[slip_at]
    return {
        "name": "job@0", "release_s": 0.0, "rises": rises, "div_edges": edges, "phase_s": [phase] * cycles,
        "lock_time_s": None if lock_at is None else lock_at * TREF,
        "locked_codes": None if lock_at is None else {"band": band, "dac": dac, "trim": 16, "samp_trim": 16,
                                                      "nsel": 3},
        "lock": lock if lock is not None else [[0, 0.0, 0]] + ([] if lock_at is None else [[lock_at, 0.0, 1]]),
        "states": states or [[0, 0.0, 0], [4, 0.0, 1], [36, 0.0, 2], [150, 0.0, 4], [lock_at or 390, 0.0, 5]],
        "no_band": False, "band": [band] * cycles, "dac": [dac] * cycles,
        "preset": preset or [1] * 150 + [0] * (cycles - 150), "reads": list(reads), "hops": list(hops),
        "filter_bypass": bypass or [1] * 36 + [0] * (cycles - 36),
        "temperature": [temperature] * cycles,
    }


@pytest.fixture(scope="module")
def setting():
    loop, _, _ = run.load_cases()
    params = run.loop_parameters(loop, 16)
    ring = run.band_map(DEFAULTS, {"anchor": [10, 64, 1.0]}, 16)
    return params, ring


LOCK_CASE = {"name": "a", "n_div": 16, "expect": "lock", "phases": 1, "lock_within_us": 3.0}


def test_clean_lock_passes(setting):
    assert run.judge(LOCK_CASE, answer(), *setting) == []


@pytest.mark.parametrize("change, word", [
    (dict(lock_at=None), "never locked"),
    (dict(lock_at=390, cycles=1000), "us"),                                       # 1.3 us is fine
    (dict(dac=80), "off frequency"),                                               # 2.5 % fast at lock
    (dict(slip_at=300), "divider edges"),
    (dict(phase=LOCK_POINT + 30e-12), "mean phase"),
    (dict(phase=LOCK_POINT - 30e-12), "mean phase"),
    (dict(lock=[[0, 0.0, 0], [200, 0.0, 1], [300, 0.0, 0]]), "lock fell"),
])
def test_lock_problems_are_found(setting, change, word):
    problems = run.judge(LOCK_CASE, answer(**change), *setting)
    if word == "us":
        assert problems == []
    else:
        assert problems and word in problems[0], problems


def test_slow_lock_fails(setting):
    slow = dict(LOCK_CASE, lock_within_us=1.0)
    problems = run.judge(slow, answer(lock_at=330), *setting)
    assert problems == ["lock after 1.10 us"]


def test_slips_count_both_ways():
    assert run.slips_after(answer(), 200) == 0
    assert run.slips_after(answer(slip_at=300), 200) == -1
    extra = answer()
    extra["div_edges"] = sorted(extra["div_edges"] + [250.5 * TREF])
    assert run.slips_after(extra, 200) == 1
    assert run.slips_after(extra, 260) == 0
    with pytest.raises(run.BenchError):
        run.slips_after(extra, 400)


def test_case_checks_of_band_trim_and_dac(setting):
    case = dict(LOCK_CASE, final_band=9, samp_trim=22, dac_mean=64.05)
    problems = run.judge(case, answer(), *setting)
    assert any("band 10, not 9" in problem for problem in problems)
    assert any("sampler trim 16, expected 22" in problem for problem in problems)
    assert not any("mean DAC" in problem for problem in problems)
    assert any("mean DAC" in problem for problem in run.judge(dict(LOCK_CASE, dac_mean=64.5), answer(), *setting))


def test_preset_must_hold_through_the_search(setting):
    case = dict(LOCK_CASE, samp_trim=16)
    assert run.judge(case, answer(), *setting) == []
    dropped = [1] * 100 + [0] * 300
    assert run.judge(case, answer(preset=dropped), *setting) == ["preset dropped during the search"]


@pytest.mark.parametrize("bypass, word", [
    ([1] * 400, "filter_bypass 1 at cycle 36"),                      # never released
    ([1] * 35 + [0] * 365, "filter_bypass 0 at cycle 35"),           # one cycle early
    ([1] * 37 + [0] * 363, "filter_bypass 1 at cycle 36"),           # one cycle late
    ([0] * 400, "filter_bypass 0 at cycle 0"),
    ([1] * 36 + [0] * 300 + [1] * 64, "filter_bypass 1 at cycle 336"),
])
def test_filter_bypass_follows_the_bias_wait(setting, bypass, word):
    assert run.judge(LOCK_CASE, answer(), *setting) == []
    assert run.judge(LOCK_CASE, answer(bypass=bypass), *setting) == [f"{word}, with the bias wait left at cycle 36"]


def test_filter_bypass_of_a_manual_start_and_a_garbled_record(setting):
    manual = answer(states=[[0, 0.0, 0], [12, 0.0, 4], [200, 0.0, 5]], bypass=[1] * 12 + [0] * 388)
    assert run.judge(LOCK_CASE, manual, *setting) == []
    assert run.judge(LOCK_CASE, answer(states=[[0, 0.0, 0], [4, 0.0, 1]]), *setting)[-1] == "never left the bias wait"
    with pytest.raises(run.BenchError):
        run.judge(LOCK_CASE, answer(bypass=[1] * 36 + [0] * 300), *setting)


def hop(cycle, from_band, to_band, excursion):
    return {"cycle": cycle, "time_s": cycle * TREF, "from_band": from_band, "to_band": to_band,
            "excursion_s": excursion}


@pytest.mark.parametrize("order", [1, -1])
def test_hops_need_both_ways_and_small_excursions(setting, order):
    case = dict(LOCK_CASE, hops_each_way=1, max_excursion_ps=127.0)
    both = [hop(250, 10, 9, 40e-12), hop(320, 9, 10, 130e-12)][::order]
    problems = run.judge(case, answer(hops=both), *setting)
    assert problems == ["hop at cycle 320 moved the phase 130.0 ps"]
    one_way = [hop(250, 10, 9, 40e-12), hop(320, 9, 8, 50e-12)][::order]
    assert run.judge(case, answer(hops=one_way), *setting) == ["2 hops down and 0 up"]


def relocked(reads):
    states = [[0, 0.0, 0], [4, 0.0, 1], [36, 0.0, 2], [150, 0.0, 4], [200, 0.0, 5], [260, 0.0, 2],
              [300, 0.0, 4], [330, 0.0, 5]]
    return answer(lock=[[0, 0.0, 0], [200, 0.0, 1], [260, 0.0, 0], [330, 0.0, 1]], states=states, reads=reads,
                  cycles=450, preset=[0] * 450)


def test_relock_and_sticky_flag(setting):
    case = dict(LOCK_CASE, relock=True)
    good = [[340, 0xA, 0x55], [360, 0xA, 0x15]]
    assert run.judge(case, relocked(good), *setting) == []
    assert "sticky" in run.judge(case, relocked([[340, 0xA, 0x15], [360, 0xA, 0x15]]), *setting)[0]
    assert "clearing" in run.judge(case, relocked([[340, 0xA, 0x55], [360, 0xA, 0x55]]), *setting)[0]
    assert "1 STATUS reads, expected 2" in run.judge(case, relocked(good[:1]), *setting)[0]
    assert run.judge(case, answer(), *setting) == ["no loss of lock followed by relock"]


def no_band_answer(reads, preset_drop=None, lock_rise=None):
    result = answer(lock_at=None, states=[[0, 0.0, 0], [4, 0.0, 1], [36, 0.0, 2], [300, 0.0, 3], [480, 0.0, 6]],
                    preset=[1] * 600, cycles=600, reads=reads)
    result["no_band"] = True
    if preset_drop is not None:
        result["preset"][preset_drop] = 0
    if lock_rise is not None:
        result["lock"] = [[0, 0.0, 0], [lock_rise, 0.0, 1]]
    return result


NO_BAND_CASE = {"name": "b", "n_div": 16, "expect": "no_band", "phases": 1}


def test_no_band_judged(setting):
    reads = [[450, 0xA, 0x03], [500, 0xA, 0x26], [525, 0xA, 0x26]]
    assert run.judge(NO_BAND_CASE, no_band_answer(reads), *setting) == []
    assert run.judge(NO_BAND_CASE, no_band_answer(reads, preset_drop=550), *setting) == ["preset released at cycle 550"]
    # the pump must stay off from reset release, not only once NO_BAND is reached
    assert run.judge(NO_BAND_CASE, no_band_answer(reads, preset_drop=420), *setting) == ["preset released at cycle 420"]
    assert run.judge(NO_BAND_CASE, no_band_answer(reads, lock_rise=590), *setting) == ["lock rose"]
    assert run.judge(NO_BAND_CASE, no_band_answer(reads[:1]), *setting) == ["no STATUS read in NO_BAND"]
    wrong = [[500, 0xA, 0x06], [525, 0xA, 0x26]]
    assert "STATUS reads" in run.judge(NO_BAND_CASE, no_band_answer(wrong), *setting)[0]
    locked = answer()
    assert "no NO_BAND" in run.judge(NO_BAND_CASE, locked, *setting)[0]


def test_report_counts_misses(capsys):
    assert run.report([("a", True, ""), ("b", False, "why"), ("c", False, "how")]) == 2
    out = capsys.readouterr().out
    assert "# case a: pass" in out and "# case b: MISS (why)" in out


# SESSIONS

def test_a_raising_case_fails_alone(tmp_path, monkeypatch):
    from model import controller, logic
    sessions = []

    def fake_simulate(jobs, workdir):
        sessions.append([job["name"] for job in jobs])
        if any(job["name"].startswith("bad") for job in jobs):
            raise logic.LogicError("dac is unknown")
        return [{"name": job["name"]} for job in jobs]

    monkeypatch.setattr(controller, "simulate", fake_simulate)
    groups = [(name, [{"name": f"{name}@0"}, {"name": f"{name}@1"}]) for name in ("a", "b", "bad", "c", "d")]
    answers = run.simulate_jobs(groups, tmp_path)
    assert answers["bad@1"] == "model run failed (dac is unknown)"
    assert answers["a@0"] == {"name": "a@0"} and answers["d@1"] == {"name": "d@1"}
    assert len(sessions) == 5

    monkeypatch.setattr(controller, "simulate", lambda jobs, workdir: fake_simulate([{"name": "bad"}], workdir))
    with pytest.raises(run.BenchError):
        run.simulate_jobs(groups, tmp_path)
