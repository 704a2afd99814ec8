import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "ring"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import math  # noqa: E402

import numpy as np  # noqa: E402

import run  # noqa: E402
from goovan_bench import feed, measure, spice  # noqa: E402


def point(tag, band, code, freq, dv=0.0, tend=1.2e-9, tstop=1.2e-9, drift=0.0, vx=0.31):
    fa, fb = freq * (1 - drift / 2), freq * (1 + drift / 2)
    return (f"POINT {tag} {band} {code} {dv} {freq} {fa} {fb} {tend} {tstop} "
            f"0.3 -3e-04 -2e-04 -2.5e-05 {vx}")


def plan(low=None, span=0.14):
    low = low or [2.5e9 * 1.05 ** band for band in range(16)]
    return {**{(band, 0): f for band, f in enumerate(low)},
            **{(band, run.CODE_MAX): f * (1 + span) for band, f in enumerate(low)}}


def sweep_log(freq):
    return "\n".join(point("sweep", band, code, f) for (band, code), f in sorted(freq.items())) + "\n"


def test_range_known_answer():
    values = run.range_figures(plan())
    assert values["f_low_ghz"] == pytest.approx(2.5)
    assert values["f_high_ghz"] == pytest.approx(2.5 * 1.05 ** 15 * 1.14)
    assert values["span_ratio"] == pytest.approx(1.05 ** 15 * 1.14)
    # f(b)*1.14 against f(b)*1.05 over a span of f(b)*0.14
    assert values["overlap_pct"] == pytest.approx(0.09 / 0.14 * 100)
    assert values["band_step_pct"] == pytest.approx(5.0)
    assert values["dac_span_pct"] == pytest.approx(14.0)
    assert values["reach_margin_pct"] == pytest.approx(14.0 - 6.25 - 5.0)


@pytest.mark.parametrize("wide", [2, 12])
def test_worst_step_and_its_span_in_either_position(wide):
    low = [2.5e9 * 1.05 ** band for band in range(16)]
    low[wide + 1] = low[wide] * 1.09
    for band in range(wide + 2, 16):
        low[band] = low[wide + 1] * 1.05 ** (band - wide - 1)
    freq = plan(low)
    freq[wide, run.CODE_MAX] = low[wide] * 1.16
    values = run.range_figures(freq)
    assert values["band_step_pct"] == pytest.approx(9.0)
    assert values["dac_span_pct"] == pytest.approx(16.0)
    assert values["reach_margin_pct"] == pytest.approx(16.0 - 6.25 - 9.0)
    assert values["overlap_pct"] == pytest.approx(0.07 / 0.16 * 100)


def test_reach_margin_goes_negative_for_a_narrow_span():
    values = run.range_figures(plan(span=0.10))
    assert values["reach_margin_pct"] == pytest.approx(10.0 - 6.25 - 5.0)
    assert values["reach_margin_pct"] < 0


def test_falling_band_fails():
    freq = plan()
    freq[4, 0] = freq[3, 0] * 0.99
    with pytest.raises(spice.SimError):
        run.range_figures(freq)


def test_target_pick_and_gains():
    freq = plan()
    band, code = run.pick_target(freq, target=4.8e9)
    low = freq[band, 0]
    assert low <= 4.8e9 <= freq[band, run.CODE_MAX]
    assert code == round(127 * (4.8e9 - low) / (0.14 * low))
    rows = dict(run.parse_points("\n".join([
        point("center", band, code, 4.80e9), point("plus", band, code, 4.86e9, dv=0.02),
        point("minus", band, code, 4.74e9, dv=-0.02)])))
    values = run.target_figures(rows["center"], rows["plus"], rows["minus"], freq, 0.7)
    assert values["kv_ghz_per_v"] == pytest.approx(0.12 / 0.04)
    assert values["kdac_mhz_per_lsb"] == pytest.approx(0.14 * low / 127 / 1e6)
    assert values["ring_power_mw"] == pytest.approx(5e-4 * 0.7 * 1000)


def test_swapped_kv_points_give_negative_gain():
    rows = dict(run.parse_points("\n".join([
        point("center", 10, 64, 4.80e9), point("plus", 10, 64, 4.74e9), point("minus", 10, 64, 4.86e9)])))
    assert run.target_figures(rows["center"], rows["plus"], rows["minus"], plan(), 0.7)["kv_ghz_per_v"] < 0


def test_sweep_table_reads_every_point():
    freq = plan()
    table = run.sweep_table(run.parse_points(sweep_log(freq)))
    assert {key: row["f"] for key, row in table.items()} == pytest.approx(freq)


def test_missing_sweep_point_fails():
    log = "\n".join(line for line in sweep_log(plan()).splitlines() if "POINT sweep 7 127" not in line)
    with pytest.raises(spice.SimError):
        run.sweep_table(run.parse_points(log))


def test_garbled_point_fails():
    log = sweep_log(plan()).replace("POINT sweep 3 0 0.0 ", "POINT sweep 3 0 0.0 nan ", 1)
    with pytest.raises(spice.SimError):
        run.parse_points(log)


def test_short_transient_fails():
    with pytest.raises(spice.SimError):
        run.parse_points(point("center", 10, 64, 4.8e9, tend=1.0e-9))


def test_unsettled_point_fails():
    assert run.parse_points(point("center", 10, 64, 4.8e9, drift=0.001))
    with pytest.raises(spice.SimError):
        run.parse_points(point("center", 10, 64, 4.8e9, drift=0.002))


def test_every_sweep_point_must_settle():
    assert run.parse_points(point("sweep", 0, 0, 2.2e9, drift=0.0014))
    with pytest.raises(spice.SimError):
        run.parse_points(point("sweep", 0, 0, 2.2e9, drift=0.02))


def test_point_without_its_crossing_level_fails():
    line = point("sweep", 0, 0, 2.2e9).rsplit(" ", 1)[0]
    with pytest.raises(spice.SimError):
        run.parse_points(line)


def swept(bands, stopped=None, lost=False):
    """Sweep lines of bands, with band k at code 0 at 2.5 GHz * 1.05**k and code 127 20 %
    over it, vring at the crossing 10 mV a band and 12 mV for the DAC, and an optional
    STOPPED line or a lost operating point after the last band."""
    lines = []
    for band in bands:
        for code, share, dac in ((0, 1.0, 0.0), (127, 1.2, 0.012)):
            freq = 2.5e9 * 1.05 ** band * share
            lines.append(f"POINT sweep {band} {code} 0 {freq} {freq} {freq} 1.2e-9 1.2e-9 "
                         f"{0.29 + 0.01 * band + dac} -3e-04 -2e-04 -2.5e-05 {0.3 + 0.01 * band + dac}")
    if stopped is not None:
        lines.append(f"doAnalyses: TRAN:  Timestep too small; time = 5.57e-10\nSTOPPED {stopped} 0")
    if lost:
        lines.append("Transient solution failed -\nError: Transient op failed, timestep too small\n"
                     "POINT sweep 9 0 0     5.7e-10     ")
    return "\n".join(lines) + "\n"


def test_sweep_resumes_from_the_bands_below():
    rows = run.parse_points(swept(range(4)))
    state = {key: float(value) for key, value in run.sweep_state(rows, 3).items()}
    assert state["v0"] == pytest.approx(0.32) and state["v0prev"] == pytest.approx(0.31)
    assert state["v127"] == pytest.approx(0.332)
    assert state["f0"] == pytest.approx(2.5e9 * 1.05 ** 2) and state["f127"] == pytest.approx(3e9 * 1.05 ** 2)
    assert state["span"] == pytest.approx(1.2)
    assert state["flo0"] == pytest.approx(0.97 * 2.5e9 * 1.05 ** 3)
    assert state["fhi0"] == pytest.approx(1.03 * 2.5e9 * 1.05 ** 3)
    # band 1 has only band 0 below it: up to 15 % above band 0
    state = {key: float(value) for key, value in run.sweep_state(rows, 1).items()}
    assert state["v0"] == pytest.approx(0.3) and state["v127"] == pytest.approx(0.312)
    assert (state["flo0"], state["fhi0"]) == pytest.approx((2.5e9, 2.875e9))
    with pytest.raises(spice.SimError):
        run.sweep_state(run.parse_points(swept([0, 2])), 3)


def test_stopped_sweep_resumes_at_its_band(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append((name, text))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(swept(range(5), stopped=5))
            raise spice.SimError(f"{name}: ngspice exit 1, see {name}.log")
        return swept(range(5, 16))

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda name, values, *rest: " ".join(f"{k}={v}" for k, v in values.items()))
    rows = run.run_sweep("", None, tmp_path)
    assert len(run.sweep_table(rows)) == 32
    assert [name for name, _ in calls] == ["sweep", "sweep_from5"]
    assert "first=0 fine=-1 nudge=0" in calls[0][1] and f"first=5 fine=5 nudge={run.NUDGE_V}" in calls[1][1]
    assert "v0=0.34 " in calls[1][1]


def test_lost_operating_point_resumes_at_the_next_point():
    # the last good point is band 8 at code 127, so band 9 failed
    band, good = run.failed_band(swept(range(9), lost=True), 0)
    assert band == 9 and len(good) == 18
    # a code-0 point that came through puts the failure at the code-127 point of its band
    log = swept(range(9), lost=True)
    log = log.replace("POINT sweep 8 127", "IGNORED sweep 8 127")
    band, good = run.failed_band(log, 0)
    assert band == 8 and len(good) == 16
    assert run.failed_band(swept(range(3)), 0) == (None, [])


def test_sweep_stopped_twice_at_one_band_fails(monkeypatch, tmp_path):
    def fake_run(text, workdir, name):
        (tmp_path / f"{name}.log").write_text(swept(range(5), stopped=5))
        raise spice.SimError(f"{name}: ngspice exit 1, see {name}.log")

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda *args: "")
    with pytest.raises(spice.SimError, match="band 5"):
        run.run_sweep("", None, tmp_path)


def band_ends(low_f, high_f, low_v, high_v):
    return {(8, 0): {"f": low_f, "vx": low_v}, (8, run.CODE_MAX): {"f": high_f, "vx": high_v}}


def test_inside_start_interpolates_by_code():
    start = run.inside_start(band_ends(4.0e9, 4.8e9, 0.34, 0.36), 8, 64)
    assert (start["band"], start["code"]) == (8, 64)
    assert float(start["vstart"]) == pytest.approx(0.34 + 0.02 * 64 / 127, abs=1e-4)
    assert float(start["fest"]) == pytest.approx(0.95 * (4.0e9 + 0.8e9 * 64 / 127), rel=1e-3)
    assert float(start["fhi"]) == pytest.approx(1.05 * (4.0e9 + 0.8e9 * 64 / 127), rel=1e-3)


def test_inside_start_never_above_the_point():
    # near code 0 the 5 % allowance would fall under the band's own code-0 frequency
    assert float(run.inside_start(band_ends(4.0e9, 4.8e9, 0.34, 0.36), 8, 2)["fest"]) == pytest.approx(4.0e9)
    assert float(run.inside_start(band_ends(4.0e9, 4.8e9, 0.34, 0.36), 8, 127)["fest"]) == pytest.approx(4.56e9)


def test_start_guess_leaves_out_deck_and_logic_nodes():
    nodes = {"vbp": 0.46, "vband": 0.38, "vring": 0.33, "xring.p4": 0.1, "xring.n1": 0.3,
             "xbias.nd": 0.19, "xring.gp": 0.34, "xring.xlegs.legb2": 0.7, "ckp": 0.2, "xidac.y4": 0.3,
             "xring.xlegs.vbpf": 0.39}
    text = run.start_guess(nodes)
    assert text.startswith(".nodeset ")
    for name in ("xbias.nd", "xring.gp", "xidac.y4", "xring.xlegs.vbpf"):
        assert f"v({name})=" in text
    for name in ("vbp", "vband", "vring", "xring.p4", "xring.n1", "xring.xlegs.legb2", "ckp"):
        assert f"v({name})=" not in text
    with pytest.raises(spice.SimError):
        run.start_guess({"vbp": 0.46, "xring.xlegs.legb2": 0.7})


def test_short_window_runs_once_more(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append((name, "fest=2.5e9" in text))
        if len(calls) == 1:
            raise spice.SimError(f"{name}: Error: measure  tc  when(WHEN) : out of interval")
        return point("point", 0, 0, 2.1e9)

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda name, values, *rest: f".param fest={values['fest']}\n")
    row = run.run_point("seed1_low", {"fest": "3e9"}, "", None, tmp_path, retry="2.5e9")
    assert row["f"] == pytest.approx(2.1e9)
    assert calls == [("seed1_low", False), ("seed1_low_again", True)]


def test_other_failures_and_a_second_short_window_stop_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "circuit", lambda *args: "")

    def crashed(text, workdir, name):
        raise spice.SimError(f"{name}: ngspice exit 1, see {name}.log")

    monkeypatch.setattr(run.spice, "run", crashed)
    with pytest.raises(spice.SimError, match="exit 1"):
        run.run_point("center", {"fest": "4e9"}, "", None, tmp_path, retry="2.8e9")

    def short(text, workdir, name):
        raise spice.SimError(f"{name}: Error: measure  tc  when(WHEN) : out of interval")

    monkeypatch.setattr(run.spice, "run", short)
    with pytest.raises(spice.SimError, match="_again"):
        run.run_point("center", {"fest": "4e9"}, "", None, tmp_path, retry="2.8e9")
    with pytest.raises(spice.SimError, match="measure"):
        run.run_point("center", {"fest": "4e9"}, "", None, tmp_path)


def test_step_failure_is_told_from_a_short_window(tmp_path):
    # a stopped transient also leaves its measures out of interval, and the first error line
    # of the log is the measure's
    (tmp_path / "seed1_low.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.57e-10\n"
                                           "Error: measure  tc  when(WHEN) : out of interval\n")
    error = spice.SimError("seed1_low: Error: measure  tc  when(WHEN) : out of interval")
    assert run.failure(error, tmp_path, "seed1_low") == "step"
    assert run.failure(error, tmp_path, "seed2_low") == "window"
    assert run.failure(spice.SimError("seed2_low: ngspice exit 1, see seed2_low.log"), tmp_path, "seed2_low") is None


def test_stopped_transient_runs_once_more_at_the_fine_step(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append((name, text))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spice.SimError(f"{name}: Error: measure  tc  when(WHEN) : out of interval")
        return point("point", 0, 0, 2.1e9)

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda name, values, *rest: " ".join(f"{k}={v}" for k, v in values.items()))
    row = run.run_point("seed1_low", {"fest": "3e9", "vstart": "0.3200"}, "", None, tmp_path)
    assert row["f"] == pytest.approx(2.1e9)
    assert [name for name, _ in calls] == ["seed1_low", "seed1_low_again"]
    assert f"maxstep={run.STEP_LIMIT} " in calls[0][1] and "safe" not in calls[0][1]
    assert f"maxstep={run.FINE_STEP} " in calls[1][1] and "safe=1" in calls[1][1]
    assert f"vstart={0.32 + run.NUDGE_V:.4f}" in calls[1][1]


def test_lost_operating_point_runs_once_more_at_the_fine_step(tmp_path):
    (tmp_path / "seed1_high.log").write_text("Transient solution failed -\n"
                                             "Error: Transient op failed, timestep too small\n")
    error = spice.SimError("seed1_high: Error: Transient op failed, timestep too small")
    assert run.failure(error, tmp_path, "seed1_high") == "step"


def test_second_stopped_transient_stops_the_bench(monkeypatch, tmp_path):
    def stopped(text, workdir, name):
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise spice.SimError(f"{name}: Error: measure  tc  when(WHEN) : out of interval")

    monkeypatch.setattr(run.spice, "run", stopped)
    monkeypatch.setattr(run, "circuit", lambda *args: "")
    with pytest.raises(spice.SimError, match="_again"):
        run.run_point("seed1_low", {"fest": "3e9"}, "", None, tmp_path, retry="2.1e9")


def test_failed_measure_fails():
    log = point("center", 10, 64, 4.8e9) + "\nError: measure  tc  when(WHEN) : out of interval\n"
    with pytest.raises(spice.SimError):
        run.parse_points(log)


def test_no_oscillation_fails():
    with pytest.raises(spice.SimError):
        run.parse_points(point("center", 10, 64, 1e8))


def raw_text(nodes, first, later=None):
    names = ["time"] + nodes
    lines = ["Title: start", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for row, values in enumerate((first, later or first)):
        lines.append(f" {row}\t{values[0]:e}")
        lines += [f"\t{value:e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


START_NODES = ["v(xring.xlegs.legb2)", "v(xidac.seg3b)", "v(xring.rn)", "v(ckp)", "v(xdiv.d)", "v(xout.an)",
               "v(clk_out)", "v(vbp)", "v(xbias.nd)", "v(xring.gp)", "v(xring.g3)", "v(xring.n4#dint)",
               "i(vdd)"]


def test_start_state_takes_first_point_and_node_voltages():
    first = [0.0, 0.66, 0.0, 0.32, 0.54, 0.14, 0.0, 0.665, 0.423, 0.201, 0.335, 0.423, 0.1, -2e-4]
    later = [1e-13] + [0.5] * 13
    nodes = run.read_start(raw_text(START_NODES, first, later))
    assert nodes["xring.xlegs.legb2"] == pytest.approx(0.66)
    assert nodes["xbias.nd"] == pytest.approx(0.201)
    assert nodes["vbp"] == pytest.approx(0.423)
    assert "xring.n4#dint" not in nodes and "vdd" not in nodes


def test_presets_hold_logic_nodes_only():
    first = [0.0] + [0.1 * index for index in range(1, 14)]
    card = run.logic_presets(run.read_start(raw_text(START_NODES, first)))
    assert card.startswith(".ic ")
    for name in ("xring.xlegs.legb2", "xidac.seg3b", "xring.rn", "ckp", "xdiv.d", "xout.an", "clk_out"):
        assert f"v({name})=" in card
    for name in ("vbp", "xbias.nd", "xring.gp", "xring.g3"):
        assert f"v({name})=" not in card
    assert "v(xring.xlegs.legb2)=0.1 " in card and "v(clk_out)=0.7" in card


def test_truncated_start_state_fails():
    text = raw_text(START_NODES, [0.0] + [0.3] * 13)
    with pytest.raises(spice.SimError):
        run.read_start(text[:text.index("Values:") + 40])
    with pytest.raises(spice.SimError):
        run.read_start("garbled\n")


def test_start_state_without_logic_nodes_fails():
    nodes = run.read_start(raw_text(["v(vbp)", "v(xbias.nd)"], [0.0, 0.42, 0.2]))
    with pytest.raises(spice.SimError):
        run.logic_presets(nodes)


def test_presets_go_ahead_of_control(tmp_path):
    class Corner:
        sigma = 0.025
    netlist = ".subckt bias vdd vss vbn vbp\nNd vbp vbp vdd vdd pmos_lvt nfin=4 l=126n m=400\n.ends\n"
    text = run.circuit("point.sp", {"band": 0, "code": 0}, netlist, Corner(), seed=1,
                       presets=".ic v(ckp)=0.5\n")
    assert text.index(".ic v(ckp)=0.5") < text.index(".control")
    assert "delvtrand=" in text


def test_presets_take_the_line_inverters_but_not_the_dac_cells():
    card = run.logic_presets({"xidac.seg4b": 0.665, "xidac.bin1b": 0.0, "xring.xlegs.legb14": 0.665,
                              "xidac.pd": 0.31, "xidac.y4": 0.3, "xring.xlegs.d4": 0.4})
    assert "v(xidac.seg4b)=0.665" in card and "v(xidac.bin1b)=0" in card and "v(xring.xlegs.legb14)=0.665" in card
    assert "xidac.pd" not in card and "xidac.y4" not in card and "xring.xlegs.d4" not in card


# FEED JITTER

KICO = 7.1e12  # Hz/A, 7.1 GHz/mA
WIDE = (1e3, 1e12)


def white(level, band=(1e5, 2e8), points=80):
    freq = np.geomspace(*band, points)
    return freq, np.full_like(freq, level)


def test_white_feed_gives_the_closed_form():
    # Kico*i/(2 pi f0)*sqrt(pi/(2 fhp)): 0.093 ps per pA/sqrt(Hz) at 7.1 GHz/mA and 10 MHz
    freq, density = white(1e-12, WIDE, 400)
    jitter = feed.jitter_seconds(freq, density, KICO, band=WIDE)
    assert jitter == pytest.approx(KICO * 1e-12 / (2 * math.pi * 4.8e9) * math.sqrt(math.pi / 2e7), rel=2e-3)
    assert jitter * 1e12 == pytest.approx(0.0933, abs=5e-4)


def test_white_feed_over_the_band():
    # over 100 kHz to 150 MHz the high-passed white noise integrates to (atan(15) - atan(0.01))/fhp
    freq, density = white(10e-12)
    expected = KICO * 10e-12 / (2 * math.pi * 4.8e9) * math.sqrt((math.atan(15) - math.atan(0.01)) / 1e7)
    assert feed.jitter_seconds(freq, density, KICO) == pytest.approx(expected, rel=1e-3)


def test_jitter_scales_with_gain_and_density():
    freq, density = white(10e-12)
    once = feed.jitter_seconds(freq, density, KICO)
    assert feed.jitter_seconds(freq, 2 * density, KICO) == pytest.approx(2 * once)
    assert feed.jitter_seconds(freq, density, 2 * KICO) == pytest.approx(2 * once)


def test_filtered_feed_gives_its_closed_form():
    # a first-order low-pass at fc leaves fc/(fc+fhp) of the white power
    freq = np.geomspace(*WIDE, 2000)
    fc = 1e6
    density = 1e-12 / np.sqrt(1 + (freq / fc) ** 2)
    jitter = feed.jitter_seconds(freq, density, KICO, band=WIDE)
    plain = KICO * 1e-12 / (2 * math.pi * 4.8e9) * math.sqrt(math.pi / 2e7)
    assert jitter == pytest.approx(plain * math.sqrt(fc / (fc + 1e7)), rel=5e-3)


def test_noise_short_of_the_band_fails():
    freq, density = white(1e-12, (1e5, 1.41e8))
    with pytest.raises(measure.MeasureError):
        feed.jitter_seconds(freq, density, KICO)
    freq, density = white(1e-12, (2e5, 2e8))
    with pytest.raises(measure.MeasureError):
        feed.jitter_seconds(freq, density, KICO)


@pytest.mark.parametrize("spoil", ["nan", "negative", "backwards", "gain"])
def test_garbled_noise_fails(spoil):
    freq, density = white(1e-12)
    kico = KICO
    if spoil == "nan":
        density[5] = np.nan
    elif spoil == "negative":
        density[5] = -1e-12
    elif spoil == "backwards":
        freq = freq[::-1]
    else:
        kico = -KICO
    with pytest.raises(measure.MeasureError):
        feed.jitter_seconds(freq, density, kico)


def noise_raw(names, rows):
    lines = ["Title: feed", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row, values in enumerate(rows):
        lines.append(f" {row}\t{values[0]:e}")
        lines += [f"\t{value:e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


NOISE_NAMES = ["frequency", "onoise_n.xgm.n1p", "onoise_n.xgm.n1p_id", "onoise_r.xgm.rfp",
               "onoise_r.xgm.rfp_thermal", "onoise_r.xlegs.rf", "onoise_r.xlegs.rf_thermal",
               "onoise_n.xlegs.nl1", "onoise_spectrum"]


def noise_table(gm_level, legs_level):
    rows = []
    for freq in np.geomspace(1e5, 2e8, 40):
        parts = {"onoise_n.xgm.n1p": gm_level, "onoise_r.xgm.rfp": 2 * gm_level, "onoise_r.xlegs.rf": legs_level,
                 "onoise_n.xlegs.nl1": legs_level / 2}
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        rows.append([freq, parts["onoise_n.xgm.n1p"], parts["onoise_n.xgm.n1p"], parts["onoise_r.xgm.rfp"],
                     parts["onoise_r.xgm.rfp"], parts["onoise_r.xlegs.rf"], parts["onoise_r.xlegs.rf"],
                     parts["onoise_n.xlegs.nl1"], total])
    return rows


def test_feed_names_its_largest_devices_and_blocks_in_either_order():
    for gm_level, legs_level, block in ((4e-12, 1e-12, "xgm"), (1e-12, 8e-12, "xlegs")):
        names, values = feed.read_raw(noise_raw(NOISE_NAMES, noise_table(gm_level, legs_level)))
        total, devices, blocks = feed.feed_jitter(names, values, KICO)
        assert list(blocks)[0] == block
        assert set(devices) == {"xgm.n1p", "xgm.rfp", "xlegs.rf", "xlegs.nl1"}
        parts = math.sqrt(sum(value ** 2 for value in devices.values()))
        assert parts == pytest.approx(total, rel=1e-6)
        assert list(devices.values()) == sorted(devices.values(), reverse=True)
    assert list(devices)[0] == "xlegs.rf"


def test_garbled_or_short_raw_fails():
    text = noise_raw(NOISE_NAMES, noise_table(1e-12, 1e-12))
    with pytest.raises(spice.SimError):
        feed.read_raw(text[:text.index("Values:") + 200])
    with pytest.raises(spice.SimError):
        feed.read_raw(text.replace("\t1.000000e-12", "\tjunk", 1))
    with pytest.raises(spice.SimError):
        feed.read_raw("garbled\n")
    names, values = feed.read_raw(text)
    with pytest.raises(spice.SimError):
        feed.feed_jitter([name for name in names if name != "onoise_spectrum"] + ["other"], values, KICO)


def test_oscillator_gain_from_the_kv_points():
    assert feed.kico_hz_per_a(4.86e9, 4.74e9, 410e-6, 390e-6) == pytest.approx(0.12e9 / 20e-6)
    with pytest.raises(measure.MeasureError):
        feed.kico_hz_per_a(4.74e9, 4.86e9, 410e-6, 390e-6)
    with pytest.raises(measure.MeasureError):
        feed.kico_hz_per_a(4.86e9, 4.74e9, 400e-6, 400e-6)


# BAND-STEP CHARGE

def stepped(delay=0.0, spike=0.0, before=400e-6, after=430e-6, rising=True, pushed=0.0):
    """Held vring current, filter node current and line of one band step at 2 ns."""
    time = np.concatenate([np.linspace(0, 1.99e-9, 200), np.linspace(2e-9, 2.2e-9, 2001),
                           np.linspace(2.21e-9, 200e-9, 2000)])
    line = np.clip((time - 2e-9) / 15e-12, 0, 1) * 0.7
    if not rising:
        line = 0.7 - line
    current = np.where(time < 2e-9 + 7.5e-12 + delay, before, after)
    # a spike of the given charge, 20 ps wide, at 2.05 ns
    current = current + np.where((time >= 2.05e-9) & (time < 2.07e-9), spike / 20e-12, 0.0)
    filter_current = np.where((time >= 2.05e-9) & (time < 2.07e-9), pushed / 20e-12, 0.0)
    return time, current, filter_current, line


def test_ideal_step_has_no_charge():
    time, current, filter_current, line = stepped()
    total, fast, slow = feed.hop_charge(time, current, filter_current, line, 0.35, True, 180e-9, -3e-3, 1e5)
    assert abs(total) < 2e-18 and slow == 0


@pytest.mark.parametrize("rising", [True, False])
def test_late_step_and_spike_give_their_charge(rising):
    # a step 10 ps late loses 30 uA * 10 ps, and a 1 fC spike adds to it
    time, current, filter_current, line = stepped(delay=10e-12, spike=1e-15, rising=rising)
    total, _, _ = feed.hop_charge(time, current, filter_current, line, 0.35, rising, 180e-9, -3e-3, 1e5)
    assert total == pytest.approx(-30e-6 * 10e-12 + 1e-15, abs=2e-18)
    # a falling step 10 ps late adds the charge it held on to
    time, current, filter_current, line = stepped(delay=10e-12, before=430e-6, after=400e-6, rising=rising)
    total, _, _ = feed.hop_charge(time, current, filter_current, line, 0.35, rising, 180e-9, -3e-3, 1e5)
    assert total == pytest.approx(30e-6 * 10e-12, abs=2e-18)


def test_filter_part_is_gain_times_resistance_times_charge():
    # 3 aC into the filter node, -3 mA/V and 100 kohm bring -0.9 fC back over five time constants
    time, current, filter_current, line = stepped(pushed=3e-18)
    total, fast, slow = feed.hop_charge(time, current, filter_current, line, 0.35, True, 180e-9, -3e-3, 1e5)
    assert slow == pytest.approx(-3e-3 * 1e5 * 3e-18 * (1 - math.exp(-5)), rel=1e-3)
    assert abs(fast) < 2e-18 and total == pytest.approx(fast + slow)


def test_step_on_the_wrong_edge_or_outside_the_data_fails():
    time, current, filter_current, line = stepped()
    with pytest.raises(measure.MeasureError):
        feed.hop_charge(time, current, filter_current, line, 0.35, False, 180e-9, -3e-3, 1e5)
    with pytest.raises(measure.MeasureError):
        feed.hop_charge(time, current, filter_current, line, 0.35, True, 250e-9, -3e-3, 1e5)
    with pytest.raises(measure.MeasureError):
        feed.hop_charge(time, current, filter_current, line, 0.35, True, 180e-9, -3e-3, -1e5)


def test_worst_charge_in_either_order():
    assert feed.worst([0.4e-15, -1.2e-15]) == -1.2e-15
    assert feed.worst([-1.2e-15, 0.4e-15]) == -1.2e-15
    assert feed.worst([1.3e-15, -1.2e-15]) == 1.3e-15
    with pytest.raises(measure.MeasureError):
        feed.worst([])


def test_hop_deck_steps_one_line():
    text = "".join(f"Vleg{k} leg{k}src 0 {{vdd*above(lo,{k})}}\nRleg{k} leg{k}src leg{k} 1k\n" for k in range(15))
    text += "Rstep stepsrc stepline 1k\nwrdata hop.txt i(vhold) i(vfilt) v(stepline)\n"
    out = run.hop_deck(text, 9)
    assert "Vleg9 " not in out and "Rleg9 " not in out and "Vleg8 " in out
    assert "Rstep stepsrc leg9 1k" in out and "v(leg9)" in out
    with pytest.raises(spice.SimError):
        run.hop_deck(out, 9)


def test_result_lines_are_read_once_and_whole():
    assert run.numbers(run.FEED, "FEED 4.1e-4 3.9e-4 4.0e-4 0.39\n", "feed") == [4.1e-4, 3.9e-4, 4.0e-4, 0.39]
    with pytest.raises(spice.SimError):
        run.numbers(run.FEED, "FEED 4.1e-4 3.9e-4 4.0e-4\n", "feed")
    with pytest.raises(spice.SimError):
        run.numbers(run.FEED, "FEED 4.1e-4 3.9e-4 4.0e-4 0.39\nFEED 1 2 3 4\n", "feed")
    with pytest.raises(spice.SimError):
        run.numbers(run.FEED, "FEED 4.1e-4 nan 4.0e-4 0.39\n", "feed")


def test_restorer_edges():
    assert run.clock_edges("CLOCK point 6.1e-12 5.9e-12\n") == (6.1e-12, 5.9e-12)
    with pytest.raises(spice.SimError):
        run.clock_edges("CLOCK point -1e-12 5.9e-12\n")
    with pytest.raises(spice.SimError):
        run.clock_edges("no clock\n")


def test_sweep_deck_stops_at_a_lost_operating_point():
    # the flag is set only where the new plot holds a time vector, and the deck quits
    # before it measures or moves on
    text = (Path(run.HERE) / "sweep.sp").read_text()
    loop = text[text.index("tran $&tmax $&tstop 0 $&tmax"):]
    assert loop.index("let ran = 0") < loop.index("if length(time) gt 1") < loop.index("let ran = 1")
    check = loop[loop.index("if ran lt 1"):loop.index("let tend")]
    assert 'echo "STOPPED $band $code"' in check and "quit 1" in check
    assert loop.index("if ran lt 1") < loop.index("meas tran t1")


def test_lost_point_with_its_stop_line_resumes_at_that_point():
    log = swept(range(9), lost=True).replace("POINT sweep 9 0 0     5.7e-10     ", "STOPPED 9 0")
    band, good = run.failed_band(log, 0)
    assert band == 9 and len(good) == 18
