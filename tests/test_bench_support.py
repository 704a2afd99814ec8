import re

import numpy as np
import pytest

from goovan_bench import behav, deck, loop, mismatch, spice

NETLIST = """title
.subckt inv a y vdd vss
Nn1 y a vss vss nmos_lvt nfin=4 l=21n $ four fins
Np1 y a vdd vdd pmos_lvt nfin=1 l=21n
+ m=4
.ends inv
.subckt buf a y vdd vss
Xa a b vdd vss inv
Xb b y vdd vss inv
.ends buf
X1 in out vdd 0 buf
Nfix out 0 0 0 nmos_lvt nfin=2 l=21n
.end
"""


def offsets(text):
    return [float(v) for v in re.findall(r"delvtrand=([-+0-9.e]+)", text)]


def test_mismatch_gives_each_instance_its_own_offsets():
    out = mismatch.apply(NETLIST, 0.025, seed=3)
    values = offsets(out)
    assert len(values) == 4
    assert len(set(values)) == 4
    assert "Nfix out 0 0 0 nmos_lvt nfin=2 l=21n\n" in out
    assert out == mismatch.apply(NETLIST, 0.025, seed=3)
    assert out != mismatch.apply(NETLIST, 0.025, seed=4)


def test_mismatch_sigma_scales_with_fins():
    text = "t\n.subckt a x\n" + "\n".join(
        f"N{i} x x 0 0 nmos_lvt nfin={4 if i % 2 else 1} l=21n" for i in range(4000)) + "\n.ends a\nX1 n a\n"
    values = np.array(offsets(mismatch.apply(text, 0.02, seed=1)))
    assert np.std(values[0::2]) == pytest.approx(0.02, rel=0.08)
    assert np.std(values[1::2]) == pytest.approx(0.01, rel=0.08)


def test_mismatch_rejects_unterminated_subcircuit():
    with pytest.raises(ValueError):
        mismatch.apply("t\n.subckt a x\nN1 x x 0 0 nmos_lvt nfin=1\n", 0.02, seed=1)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    data = spice.read_wrdata(path)
    assert data["v(b)"] == pytest.approx([0.2, 0.4])
    path.write_text(" time v(a)\n 0 0.1 0.2\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "missing.dat")


def test_measures_fail_on_missing_values():
    log = "vr0 = 4.5e-01\nip0 = 1.0e-4\n"
    assert spice.measures(log, ["vr0"])["vr0"] == pytest.approx(0.45)
    with pytest.raises(spice.SimError):
        spice.measures(log, ["vr1"])


def test_ring_fit_rejects_falling_frequency():
    good = [(0.45, 1e-4, 4.6e9), (0.50, 2e-4, 4.9e9)]
    text = behav.ring_divider(good, 16)
    assert "d_osc" in text and f"{4.6e9 / 16:.6e}" in text
    with pytest.raises(ValueError):
        behav.ring_divider([(0.45, 1e-4, 4.9e9), (0.50, 2e-4, 4.6e9)], 16)


def test_reference_edges_land_where_asked():
    text = loop.reference_pwl([2e-9, 2e-9 + 1 / 300e6])
    times = [float(x) for x in text.split()[0::2]]
    rises = [t for t, nxt in zip(times, times[1:]) if abs(nxt - t - 20e-12) < 1e-15]
    assert any(abs(t + 10e-12 - 2e-9) < 1e-15 for t in rises)
    with pytest.raises(ValueError):
        loop.reference_pwl([2e-9, 2.1e-9])


# CORNERS AND KIT

def test_corner_header_follows_the_locked_corners(monkeypatch):
    header, params = spice.corner_header("ss", wscale=2.0)
    assert "7nm_SS.pm" in header
    assert ".temp 105" in header
    assert params["vdd"] == pytest.approx(0.665)
    assert params["rscale"] == pytest.approx(1.2)
    assert ".param wscale=2.0" in header
    assert ".temp 0" in spice.corner_header("ss", temp=0)[0]


def test_corner_header_rejects_unknown_names():
    with pytest.raises(spice.SimError):
        spice.corner_header("xx")
    with pytest.raises(spice.SimError):
        spice.corner_header("tt", wsacle=2.0)


def test_kit_comes_from_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimError):
        spice.pdk_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimError):
        spice.corner_header("tt")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert str(tmp_path / "nokit") in (tmp_path / spice._spiceinit_dir(tmp_path) / ".spiceinit").read_text()


def test_measures_fail_on_a_stale_value_after_a_failed_measure():
    log = ("igm = 1.0e-06\n"
           "Error: measure  igm  when(WHEN) : out of interval\n"
           " meas tran igm when v(a)=2 cross=1 failed!\n"
           "igm = 1.0e-06\nidac = 2.0e-06\n")
    with pytest.raises(spice.SimError):
        spice.measures(log, ["igm", "idac"])
    assert spice.measures(log, ["idac"])["idac"] == pytest.approx(2e-6)
    netlist = " .meas tran idac find i(vd) at=1n failed!\nidac = 2.0e-06\n"
    with pytest.raises(spice.SimError):
        spice.measures(netlist, ["idac"])


def test_thermometer_lines_of_a_band_and_code():
    levels = deck.thermometer_lines(5, 77)
    assert [levels[f"leg{k}"] for k in range(15)] == [1] * 5 + [0] * 10
    assert [levels[f"seg{k}"] for k in range(15)] == [1] * 9 + [0] * 6
    assert [levels[f"bin{k}"] for k in range(3)] == [1, 0, 1]
    assert sum(deck.thermometer_lines(0, 0).values()) == 0
    ends = deck.thermometer_lines(15, 127)
    assert all(ends[f"leg{k}"] == 1 and ends[f"seg{k}"] == 1 for k in range(15))


@pytest.mark.parametrize("band, code", [(16, 0), (-1, 0), (0, 128), (3.5, 1)])
def test_thermometer_lines_refuse_a_code_out_of_range(band, code):
    with pytest.raises(ValueError):
        deck.thermometer_lines(band, code)
