import importlib.util

import pytest

from conftest import ROOT


def load():
    spec = importlib.util.spec_from_file_location("hop_tables", ROOT / "bench" / "ring" / "hop_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hops = load()


def even_bands(base=3e9, step=50e6, span=127 * 1e6):
    """Bands 50 MHz apart, each 127 MHz wide, so one code is 1 MHz in every band."""
    return {(band, code): base + band * step + (span if code == 127 else 0.0)
            for band in range(16) for code in (0, 127)}


def test_even_bands_step_by_their_spacing_in_codes():
    up, down = hops.hop_steps(even_bands())
    assert all(value == pytest.approx(50.0) for value in up.values())
    assert all(value == pytest.approx(50.0) for value in down.values())
    assert sorted(up) == list(range(15)) and sorted(down) == list(range(1, 16))


def test_a_steeper_band_above_takes_fewer_codes_off():
    freq = even_bands()
    # band 5 twice as steep: 2 MHz a code
    freq[5, 127] = freq[5, 0] + 254e6
    up, down = hops.hop_steps(freq)
    # up from band 4 at code 112: 3.2 GHz + 112 MHz lands at code (112 - 50) / 2 = 31 of band 5
    assert up[4] == pytest.approx(112 - 31)
    # down from band 5 at code 16: 3.25 GHz + 32 MHz is code 82 of band 4
    assert down[5] == pytest.approx(82 - 16)


def test_tables_take_the_largest_up_and_smallest_down_with_a_code_of_margin():
    narrow, wide = even_bands(step=40e6), even_bands(step=60e6)
    for order in ([narrow, wide], [wide, narrow]):
        up, down = hops.tables(order)
        assert set(up.values()) == {61} and set(down.values()) == {39}


def test_fractional_steps_round_away_from_the_target():
    up, down = hops.tables([even_bands(step=45.5e6)])
    assert up[0] == 47 and down[1] == 44


def test_verilog_lists_every_band():
    text = hops.verilog("hop_up_reset", {band: band + 1 for band in range(15)})
    assert "0: return 7'd1;" in text and "14: return 7'd15;" in text and "default: return 7'd0;" in text


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    table = tmp_path / "ring_points.txt"
    header = "tag band code dv_v f_ghz drift_pct vring_v vcross_v iring_ua iaux_ua iunit_ua\n"
    rows = "".join(f"sweep {band} {code} +0.000 {3 + band * 0.05 + code / 1000:.4f} 0 0.3 0.3 600 300 8\n"
                   for band in range(16) for code in (0, 127))
    table.write_text(header + rows)
    assert len(hops.read_sweep(table)) == 32
    table.write_text(header + rows.split("\n", 1)[1])
    with pytest.raises(ValueError):
        hops.read_sweep(table)
    table.write_text("garbage\n" + rows)
    with pytest.raises(ValueError):
        hops.read_sweep(table)
    with pytest.raises(ValueError):
        hops.tables([])
    falling = even_bands()
    falling[3, 127] = falling[3, 0] - 1e6
    with pytest.raises(ValueError):
        hops.hop_steps(falling)
