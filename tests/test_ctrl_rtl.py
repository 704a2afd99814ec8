import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl"
BENCHES = REPO / "tests" / "rtl"
CTRL_SOURCES = [RTL / f"goovan_{name}.sv" for name in ("ctrl", "regs", "count", "sar", "integ")]
TREF_FS = 3333334


def run_icarus(tmp_path, bench, sources, args):
    image = tmp_path / f"{bench}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCHES / f"{bench}.sv")]
                           + [str(s) for s in sources], capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{k}={v}" for k, v in args.items()],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    return result.stdout


# ELABORATION

def test_controller_lints_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY", "-Wno-SYNCASYNCNET",
                             "--top-module", "goovan_ctrl"] + [str(s) for s in CTRL_SOURCES],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def test_controller_synthesises_without_latches(tmp_path):
    script = (f"read_slang {' '.join(str(s) for s in CTRL_SOURCES)} --top goovan_ctrl; "
              "synth -top goovan_ctrl; select -assert-none t:$dlatch t:$_DLATCH_*; stat")
    result = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    last = result.stdout.rsplit("=== goovan_ctrl ===", 1)[-1]
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_(?:DFF|DFFE)_\w+", last, re.M))
    # The hop tables hold 224 flip-flops and the leg and segment lines 30, so
    # lines left unregistered fall below the range.
    assert 515 < flops < 560, flops


# BAND AND DAC LINES

LINE_FIGURES = {
    "checks": r"^checks (\d+)$",
    "changes": r"^changes (\d+)$",
    "mismatches": r"^mismatches (\d+)$",
    "forced": r"^forced bands (\d+) codes (\d+)$",
    "running": r"^running bands (\d+) codes (\d+)$",
}


def line_report(out):
    """Figures of the line bench; a missing, doubled or garbled line, or no end, fails."""
    figures = {}
    for name, pattern in LINE_FIGURES.items():
        found = re.findall(pattern, out, re.M)
        if len(found) != 1:
            raise AssertionError(f"{len(found)} '{name}' lines in {out!r}")
        figures[name] = tuple(int(n) for n in found[0]) if isinstance(found[0], tuple) else int(found[0])
    if not re.search(r"^reset lines good$", out, re.M) or not re.search(r"^lines done$", out, re.M):
        raise AssertionError(f"the line bench failed its reset check or did not end: {out!r}")
    return figures


def test_lines_show_every_band_and_code_on_the_edge_of_the_code(tmp_path):
    # Every cycle compares the lines with the binary code held in the registers,
    # the sequencer and the integral path, so a line a cycle late is a mismatch.
    out = run_icarus(tmp_path, "tb_lines", CTRL_SOURCES, {})
    figures = line_report(out)
    assert figures["mismatches"] == 0, out
    assert figures["forced"] == (16, 128), out
    assert figures["running"] == (16, 128), out
    assert figures["checks"] > 8000 and figures["changes"] > 1000, figures
    # every band search ends on the band of its target
    assert re.findall(r"^target (\d+): state 4 band (\d+)$", out, re.M) == [(str(k), str(k)) for k in range(16)], out


LINE_TEXT = ("reset lines good\nchecks 9000\nchanges 1400\nmismatches 3\nforced bands 16 codes 128\n"
             "running bands 12 codes 127\nlines done\n")


def test_line_report_reads_its_figures():
    assert line_report(LINE_TEXT) == {"checks": 9000, "changes": 1400, "mismatches": 3, "forced": (16, 128),
                                      "running": (12, 127)}


@pytest.mark.parametrize("change", [
    ("running bands 12 codes 127", "running bands 12 codes x"),
    ("lines done\n", ""),
    ("reset lines good", "reset lines wrong"),
    ("checks 9000\n", "checks 9000\nchecks 9000\n"),
])
def test_line_report_missing_or_garbled_fails(change):
    with pytest.raises(AssertionError):
        line_report(LINE_TEXT.replace(*change))


# TRIM SAR

@pytest.mark.parametrize("threshold", [0, 9, 16, 21, 31])
def test_sar_settles_on_the_threshold(tmp_path, threshold):
    out = run_icarus(tmp_path, "tb_sar", [RTL / "goovan_sar.sv"], {"threshold": threshold, "noise": 0})
    assert f"sar code {threshold} done 1 busy 0 cycles 60" in out, out


@pytest.mark.parametrize("threshold", [5, 22])
def test_sar_majority_rides_over_a_wrong_decision(tmp_path, threshold):
    # one wrong decision in three is outvoted
    out = run_icarus(tmp_path, "tb_sar", [RTL / "goovan_sar.sv"], {"threshold": threshold, "noise": 3})
    assert f"sar code {threshold} done 1" in out, out


# DIVIDER-EDGE COUNTER

def windows(out):
    counts = [int(m) for m in re.findall(r"^window (\d+)$", out, re.M)]
    if not counts:
        raise AssertionError(f"no window in {out!r}")
    return counts


@pytest.mark.parametrize("ratio, phase", [(1.0, 0), (1.0, 1700000), (1.03, 900000), (0.97, 400000),
                                          (1.75, 123456), (0.6, 3000000)])
def test_counter_counts_divider_edges_per_window(tmp_path, ratio, phase):
    period = int(round(TREF_FS / ratio))
    out = run_icarus(tmp_path, "tb_count", [RTL / "goovan_count.sv"],
                     {"period": period, "phase": phase, "windows": 12})
    counts = windows(out)
    assert len(counts) == 12
    expected = 32 * ratio
    assert all(abs(c - expected) < 1 for c in counts), counts
    # counts add up over windows to within one edge, so no edge is lost or doubled
    assert abs(sum(counts) - 12 * expected) <= 1, counts
