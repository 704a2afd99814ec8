#!/usr/bin/env python3
"""Closed loop on transistors at N = 16: started in lock, then a 20 ps reference step."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import deck, loop, measure, ringfit, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
N_DIV = 16
NSEL = 3
TARGET = 4.8e9
STEP = 20e-12
LOCKED_CYCLES = 20
AFTER_STEP = 6
PROBE = 9e-9
HOLD = 8e-9

PRESETS = (" v(xip.vp)={vdd/2} v(xip.vmid)={vdd/2} v(xip.xgm.gp)={vdd/2} v(xip.xgm.gn)={vdd/2}"
           " v(xip.xdcc.ap1)={vdd/2} v(xip.xdcc.avgp)={vdd/2} v(xip.xdcc.an1)={vdd/2}"
           " v(xip.xdcc.avgn)={vdd/2}")

corner = spice.corner()
work = corner.workdir
cells = corner.netlist.read_text()
analog = (ROOT / "ip" / "goovan_analog.sp").read_text()
band, code, code_step = ringfit.find_setting(corner, cells, TARGET, work)


def build(title, release, ref_edges, tstop, vectors):
    text = [f"{title}, {corner.name}", f".include {corner.header}", cells, analog,
            "Vvdd vdd 0 {vdd}",
            loop.controls(release, code, ref_edges),
            loop.bus("vb", "band", band, 4), loop.bus("vn", "nsel", NSEL, 2),
            loop.bus("vt", "trim", 16, 5), loop.bus("vs", "strim", 8, 4),
            "Xip ref_clk band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 nsel0 nsel1"
            " trim0 trim1 trim2 trim3 trim4 strim0 strim1 strim2 strim3 preset samp dcc div_clk"
            " clk_out clk_outb vdd 0 goovan_analog",
            "Cload_p clk_out 0 100f", "Cload_n clk_outb 0 100f",
            # The whole loop has no operating point from scratch at every band, so
            # it starts from these presets with uic, as from a supply step.
            ringfit.ring_ic("xip.xring") + PRESETS,
            ".options method=trap",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {tstop:.6e} 0 2p uic",
            f"wrdata {title}.dat {vectors}",
            ".endc", ".end"]
    return "\n".join(text) + "\n"


# PASS 1: FREE-RUNNING DIVIDER EDGES WITH THE LOOP HELD
# The tuning deck loads the ring a little differently from the whole loop, so
# the code is corrected once from the loop's own free-running frequency and
# the probe is run again at the corrected code.
def probe(attempt):
    spice.run(build(f"probe{attempt}", None, [], PROBE, "v(div_clk)"), work, f"probe{attempt}",
              tstop=PROBE, wrdata=f"probe{attempt}.dat")
    data = spice.read_wrdata(work / f"probe{attempt}.dat")
    edges = measure.crossings(data["time"], data["v(div_clk)"], corner.vdd / 2, "rise")
    if edges.size < 3:
        raise spice.SimError("the divider gave fewer than three edges in the probe run")
    return edges, N_DIV / np.diff(edges[-3:]).mean()


div_edges, f_free = probe(1)
print(f"# band {band}, code {code}, free-running {f_free / 1e9:.4f} GHz")
correction = int(round((TARGET - f_free) / code_step))
if correction:
    code = min(127, max(0, code + correction))
    div_edges, f_free = probe(2)
    print(f"# band {band}, code {code}, free-running {f_free / 1e9:.4f} GHz")

# PASS 2: REFERENCE PLACED AT THE LOCK POINT
# While the loop is held, each reference edge leads its divider edge of the
# first pass by the lock offset, so the PFD runs in step before release.
lock_offset = deck.TREF / 20 - 40e-12
held = [d - lock_offset for d in div_edges if d - lock_offset > 0.9e-9 and d < HOLD]
if len(held) < 2:
    raise spice.SimError("too few divider edges before release in the probe run")
first = held[-1] + deck.TREF
steady_edges = held + [first + k * deck.TREF for k in range(LOCKED_CYCLES + AFTER_STEP)]
ref_edges = held + [first + k * deck.TREF + (STEP if k >= LOCKED_CYCLES else 0.0)
                    for k in range(LOCKED_CYCLES + AFTER_STEP)]
release = first - 0.5 * deck.TREF
tstop = ref_edges[-1] + 0.6 * deck.TREF
vectors = "v(ref_clk) v(div_clk) v(xip.up) v(xip.ckp) v(clk_out) v(xip.vp) v(samp) i(Vvdd)"
spice.run(build("loop", release, ref_edges, tstop, vectors), work, "loop", tstop=tstop, wrdata="loop.dat")

# PASS 3: THE SAME RUN WITHOUT THE STEP
# The difference of the two runs is the loop's answer to the step alone, free
# of the integral path's own settling that both runs share.
spice.run(build("steady", release, steady_edges, tstop, "v(ref_clk) v(div_clk) v(xip.up)"), work, "steady",
          tstop=tstop, wrdata="steady.dat")
steady = spice.read_wrdata(work / "steady.dat")
_, _, steady_offsets, _ = loop.analyse(steady, corner.vdd, release, up="v(xip.up)")
data = spice.read_wrdata(work / "loop.dat")
t = data["time"]

# FIGURES
ref, div, offsets, widths = loop.analyse(data, corner.vdd, release, up="v(xip.up)")
if offsets.size != ref.size:
    raise spice.SimError(f"{ref.size} reference edges but {offsets.size} divider edges near them")
print("# offsets (ps): " + " ".join(f"{o * 1e12:.1f}" for o in offsets))
print("# UP widths (ps): " + " ".join(f"{w * 1e12:.0f}" for w in widths))

ring_edges = measure.crossings(t, data["v(xip.ckp)"], corner.vdd / 2, "rise")
counts = measure.counts_between(ring_edges, div[div > release])
spice.figure("count_error", float(np.max(np.abs(counts - N_DIV))), "{:.0f}")
print("# offsets without the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in steady_offsets))
spice.figure("correction_pct", measure.correction_pct(offsets, steady_offsets, LOCKED_CYCLES, STEP))

locked = (t > ref[8]) & (t < ref[LOCKED_CYCLES])
out_edges = measure.crossings(t[locked], data["v(clk_out)"][locked], corner.vdd / 2, "rise")
spice.figure("spur_dbc", measure.spur_dbc(out_edges, 1 / deck.TREF))
window = (t > ref[8]) & (t < ref[8] + 10 * deck.TREF)
supply = np.trapezoid(data["i(vvdd)"][window], t[window]) / (t[window][-1] - t[window][0])
spice.figure("power_mw", -supply * corner.vdd * 1e3)
