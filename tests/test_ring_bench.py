import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "ring"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import run  # noqa: E402
from goovan_bench import spice  # noqa: E402


def point(tag, band, code, freq, dv=0.0, tend=1.2e-9, tstop=1.2e-9, drift=0.0):
    fa, fb = freq * (1 - drift / 2), freq * (1 + drift / 2)
    return (f"POINT {tag} {band} {code} {dv} {freq} {fa} {fb} {tend} {tstop} "
            f"0.3 -3e-04 -2e-04 -2.5e-05")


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
    assert run.parse_points(point("center", 10, 64, 4.8e9, drift=0.004))
    with pytest.raises(spice.SimError):
        run.parse_points(point("center", 10, 64, 4.8e9, drift=0.008))


def test_probe_may_be_unsettled():
    rows = run.parse_points(point("probe", 0, 0, 2.2e9, drift=0.02) + "\n" + point("sweep", 0, 0, 2.2e9))
    assert [tag for tag, _ in rows] == ["probe", "sweep"]
    with pytest.raises(spice.SimError):
        run.parse_points(point("sweep", 0, 0, 2.2e9, drift=0.02))


def swept(bands, stopped=None):
    """Probe and sweep lines of bands, with band k at code 0 at 2.5 GHz * 1.05**k and code
    127 20 % over it, vring 10 mV a band and 12 mV for the DAC, and an optional STOPPED line."""
    lines = ["POINT probe 0 0 0 2.49e9 2.49e9 2.49e9 1.2e-9 1.2e-9 0.299 -3e-04 -2e-04 -2.5e-05",
             "POINT probe 0 127 0 2.99e9 2.99e9 2.99e9 1.2e-9 1.2e-9 0.311 -3e-04 -2e-04 -2.5e-05"]
    for band in bands:
        for code, share, dac in ((0, 1.0, 0.0), (127, 1.2, 0.012)):
            freq = 2.5e9 * 1.05 ** band * share
            lines.append(f"POINT sweep {band} {code} 0 {freq} {freq} {freq} 1.2e-9 1.2e-9 "
                         f"{0.3 + 0.01 * band + dac} -3e-04 -2e-04 -2.5e-05")
    if stopped is not None:
        lines.append(f"doAnalyses: TRAN:  Timestep too small; time = 5.57e-10\nSTOPPED {stopped} 0")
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
    # band 1 has only band 0 below it: vring from the code-0 probe, up to 12 % above band 0
    state = {key: float(value) for key, value in run.sweep_state(rows, 1).items()}
    assert state["v0prev"] == pytest.approx(0.299)
    assert (state["flo0"], state["fhi0"]) == pytest.approx((2.5e9, 2.8e9))
    with pytest.raises(spice.SimError):
        run.sweep_state(run.parse_points(swept([0, 2])), 3)


def test_stopped_sweep_resumes_at_its_band(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append((name, text))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(swept(range(5), stopped=5))
            raise spice.SimError(f"{name}: ngspice exit 1, see {name}.log")
        return swept(range(5, 16)).split("\n", 2)[2]

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda name, values, *rest: " ".join(f"{k}={v}" for k, v in values.items()))
    rows = run.run_sweep("", None, tmp_path)
    assert len(run.sweep_table(rows)) == 32 and [tag for tag, _ in rows].count("probe") == 2
    assert [name for name, _ in calls] == ["sweep", "sweep_from5"]
    assert "first=0 fine=-1" in calls[0][1] and "first=5 fine=5" in calls[1][1]
    assert "v0=0.34 " in calls[1][1]


def test_sweep_stopped_twice_at_one_band_fails(monkeypatch, tmp_path):
    def fake_run(text, workdir, name):
        (tmp_path / f"{name}.log").write_text(swept(range(5), stopped=5))
        raise spice.SimError(f"{name}: ngspice exit 1, see {name}.log")

    monkeypatch.setattr(run.spice, "run", fake_run)
    monkeypatch.setattr(run, "circuit", lambda *args: "")
    with pytest.raises(spice.SimError, match="band 5"):
        run.run_sweep("", None, tmp_path)


def band_ends(low_f, high_f, low_v, high_v):
    return {(8, 0): {"f": low_f, "vr": low_v}, (8, run.CODE_MAX): {"f": high_f, "vr": high_v}}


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
             "xbias.nd": 0.19, "xring.gp": 0.34, "xring.lv2o1": 0.7, "ckp": 0.2, "xidac.y4": 0.3}
    text = run.start_guess(nodes)
    assert text.startswith(".nodeset ")
    for name in ("xbias.nd", "xring.gp", "xidac.y4"):
        assert f"v({name})=" in text
    for name in ("vbp", "vband", "vring", "xring.p4", "xring.n1", "xring.lv2o1", "ckp"):
        assert f"v({name})=" not in text
    with pytest.raises(spice.SimError):
        run.start_guess({"vbp": 0.46, "xring.lv2o1": 0.7})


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
    monkeypatch.setattr(run, "circuit", lambda name, values, *rest: f".param maxstep={values['maxstep']} "
                                                                     f"fest={values['fest']}\n")
    row = run.run_point("seed1_low", {"fest": "3e9"}, "", None, tmp_path)
    assert row["f"] == pytest.approx(2.1e9)
    assert [name for name, _ in calls] == ["seed1_low", "seed1_low_again"]
    assert f"maxstep={run.STEP_LIMIT} " in calls[0][1]
    assert f"maxstep={run.FINE_STEP} fest=3e9" in calls[1][1]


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


START_NODES = ["v(xring.lv2o1)", "v(xring.band0b)", "v(xring.rn)", "v(ckp)", "v(xdiv.d)", "v(xout.an)",
               "v(clk_out)", "v(vbp)", "v(xbias.nd)", "v(xring.gp)", "v(xring.g3)", "v(xring.n4#dint)",
               "i(vdd)"]


def test_start_state_takes_first_point_and_node_voltages():
    first = [0.0, 0.66, 0.0, 0.32, 0.54, 0.14, 0.0, 0.665, 0.423, 0.201, 0.335, 0.423, 0.1, -2e-4]
    later = [1e-13] + [0.5] * 13
    nodes = run.read_start(raw_text(START_NODES, first, later))
    assert nodes["xring.lv2o1"] == pytest.approx(0.66)
    assert nodes["xbias.nd"] == pytest.approx(0.201)
    assert nodes["vbp"] == pytest.approx(0.423)
    assert "xring.n4#dint" not in nodes and "vdd" not in nodes


def test_presets_hold_logic_nodes_only():
    first = [0.0] + [0.1 * index for index in range(1, 14)]
    card = run.logic_presets(run.read_start(raw_text(START_NODES, first)))
    assert card.startswith(".ic ")
    for name in ("xring.lv2o1", "xring.band0b", "xring.rn", "ckp", "xdiv.d", "xout.an", "clk_out"):
        assert f"v({name})=" in card
    for name in ("vbp", "xbias.nd", "xring.gp", "xring.g3"):
        assert f"v({name})=" not in card
    assert "v(xring.lv2o1)=0.1 " in card and "v(clk_out)=0.7" in card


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


def test_presets_take_the_code_decoder_but_not_the_dac_cells():
    card = run.logic_presets({"xidac.lv4a1": 0.665, "xidac.code3b": 0.0, "xidac.pd": 0.31, "xidac.y4": 0.3})
    assert "v(xidac.lv4a1)=0.665" in card and "v(xidac.code3b)=0" in card
    assert "xidac.pd" not in card and "xidac.y4" not in card
