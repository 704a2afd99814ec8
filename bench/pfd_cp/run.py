#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import deck, measure, mismatch, spice  # noqa: E402

TREF = 1 / 300e6
EDGE = 15e-12
FIRST_EDGE = 0.3e-9
CHARGE_OFFSETS = (90e-12, 130e-12, 170e-12)
LAG = 0.4e-9  # window start after the first reference edge, past the first UP pulse
WINDOW = (FIRST_EDGE + LAG, FIRST_EDGE + LAG + TREF)
RESET_STOP = FIRST_EDGE + LAG
QUIET = (FIRST_EDGE + TREF - 0.3e-9, FIRST_EDGE + TREF - 0.05e-9)


def pulse(delay, vdd):
    return f"[ 0 {vdd:.4f} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.6e} {TREF:.6e} ]"


BLOCKS = """Xbias vdd 0 vbn vbp bias
Xpfd ref div up upb dn dnb vdd 0 pfd
Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xsampler ref vp vmid trim0 trim1 trim2 trim3 samp vdd 0 sampler
"""


def testbench(corner, cells):
    vdd = corner.vdd
    runs = [f"alter @vdiv[pulse] = {pulse(FIRST_EDGE, vdd)}",
            f"tran 0.5p {RESET_STOP:.6e} 0 1p",
            "wrdata point0.txt v(up) i(vhold)"]
    for index, offset in enumerate(CHARGE_OFFSETS, start=1):
        runs.append(f"alter @vdiv[pulse] = {pulse(FIRST_EDGE + offset, vdd)}")
        runs.append(f"tran 0.5p {WINDOW[1]:.6e} 0 1p")
        runs.append(f"wrdata point{index}.txt v(up) i(vhold)")
    control = "\n".join(runs)
    return f"""pfd_cp testbench
.include {corner.header}
{cells}
{deck.DRIVERS}
* Gear integration: trap rings on the capacitor currents of the held node and
* shows a false step of a few tenths of a microampere in the sink.
.options method=gear
Vdd vdd 0 {{vdd}}

* VBAND FIXTURE
* A 5.5x copy of the bias unit feeds two band units as a diode, sized so that
* one unit with its drain at 0.35 V carries 25 uA at tt.
Nfx1 vband vbp vdd vdd pmos_lvt nfin=11 l=42n
Nfx2 vband vband 0 0 nmos_lvt nfin=2 l=42n m=2
Cfx vband 0 1p

* CLOCKS
Vref refsrc 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.6e} {TREF:.6e})
Rref refsrc refin 100
Xrefbuf refin ref vdd 0 bench_buf
Vdiv divsrc 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.6e} {TREF:.6e})
Rdiv divsrc divin 100
Xdivbuf divin div vdd 0 bench_buf

* CONTROLS
Ven en 0 {{vdd}}
Vpreset preset 0 0
Vtrim3 trim3 0 {{vdd}}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* LOADS
Cgm vp 0 1f
Csamp samp 0 0.5f

* HOLD
* The pump charge is read as the current of a source that holds vp at vdd/2,
* the unloaded vmid, so Cp and Rp carry no current.
Vhold vp 0 {{vdd/2}}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def seed_figures(corner, seed):
    text = "* detector blocks\n" + corner.netlist.read_text() + BLOCKS
    cells = mismatch.apply(text, corner.sigma, seed)
    workdir = corner.workdir / f"seed{seed}"
    spice.run(testbench(corner, cells), workdir, "pfd_cp")
    level = corner.vdd / 2

    # UP width at zero offset, from the first reference edge
    reset = point(workdir / "point0.txt", RESET_STOP)
    reset_delay = up_width(reset, level, FIRST_EDGE - 0.1e-9, RESET_STOP)

    # Charge over one period, from past the first UP pulse to the same phase a period later
    charges, sinks = [], []
    for index, offset in enumerate(CHARGE_OFFSETS, start=1):
        data = point(workdir / f"point{index}.txt", WINDOW[1])
        width = up_width(data, level, *WINDOW)
        if abs(width - offset - reset_delay) > 10e-12:
            raise spice.SimError(f"seed {seed}: UP width {width * 1e12:.1f} ps at offset {offset * 1e12:.0f} ps")
        charges.append(charge(data, *WINDOW))
        sinks.append(-charge(data, *QUIET) / (QUIET[1] - QUIET[0]))
    slope, intercept = np.polyfit(CHARGE_OFFSETS, charges, 1)
    if slope <= 0:
        raise spice.SimError(f"seed {seed}: pump charge does not grow with the offset")
    residual = np.max(np.abs(np.polyval((slope, intercept), CHARGE_OFFSETS) - charges))
    if residual > 0.02 * slope * (CHARGE_OFFSETS[-1] - CHARGE_OFFSETS[0]):
        raise spice.SimError(f"seed {seed}: pump charge is not linear in the offset")
    zero = -intercept / slope
    return {
        "offset_error_ps": (zero - (TREF / 20 - reset_delay)) * 1e12,
        "reset_delay_ps": reset_delay * 1e12,
        "sink_ratio_pct": 100 * float(np.mean(sinks)) / slope,
        "icp_ua": slope * 1e6,
    }


def point(path, tstop):
    data = spice.read_wrdata(path)
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise spice.SimError(f"{path.name}: transient stopped at {data['time'][-1]:.4g} s")
    return data


def up_width(data, level, start, stop):
    inside = data["time"] <= stop
    widths = measure.pulse_widths(data["time"][inside], data["v(up)"][inside], level, after=start)
    if widths.size != 1:
        raise spice.SimError(f"expected one UP pulse between {start:.3g} s and {stop:.3g} s")
    return float(widths[0])


def charge(data, start, stop):
    time, current = data["time"], data["i(vhold)"]
    if not (time[0] <= start < stop and stop <= time[-1] * (1 + 1e-6)):
        raise spice.SimError(f"charge window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid))


def main():
    corner = spice.corner()
    for seed in range(1, corner.samples + 1):
        figures = seed_figures(corner, seed)
        spice.figure("offset_error_ps", figures["offset_error_ps"], "{:.2f}")
        spice.figure("reset_delay_ps", figures["reset_delay_ps"], "{:.2f}")
        spice.figure("sink_ratio_pct", figures["sink_ratio_pct"], "{:.3f}")
        print(f"pfd_cp: seed {seed} pump current {figures['icp_ua']:.1f} uA", file=sys.stderr)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pfd_cp")
