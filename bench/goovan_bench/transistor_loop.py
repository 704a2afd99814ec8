import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, loop, measure, ringfit, spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "loop" / "loop.sp"
ANALOG = ROOT / "ip" / "goovan_analog.sp"

N_DIV = 16
NSEL = 3
TARGET = 4.8e9
T = deck.TREF
LOCK_OFFSET = T / 20 - 40e-12  # divider lag at lock: 5 % UP less the reset pulse
FIRST_EDGE = 0.9e-9            # first reference edge after the reset burst
PROBE = 6.5e-9
HELD = 1
MAX_STEP = 4e-12
VECTORS = ("time", "v(ref_clk)", "v(div_clk)", "v(xip.up)", "v(xip.ckp)", "v(clk_out)", "v(xip.vp)",
           "v(samp)", "i(vvdd)")


@dataclass
class Setting:
    band: int
    code: int
    code_step: float       # Hz per DAC code in this band
    f_free: float          # ring with the loop held at this code
    div_edges: np.ndarray  # divider rising edges of the held run


@dataclass
class Run:
    ref: np.ndarray        # reference rising edges after the release
    div: np.ndarray        # every divider rising edge
    offsets: np.ndarray    # divider less reference, one for each edge in ref
    widths: np.ndarray     # UP pulse widths after each edge in ref
    release: float
    step_index: int        # index in ref of the first moved edge
    data: dict             # waveforms, keyed as in VECTORS
    cpu_s: float


def prepare(corner, folder, text):
    """Run folder with the corner header, the cells and the logic library beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not deck.COSIM_LIB.exists():
        raise FileNotFoundError(f"{deck.COSIM_LIB} is missing: run make build")
    (folder / "corner.sp").write_text(f".include {corner.header}\n")
    (folder / "cells.sp").write_text(corner.netlist.read_text() + "\n" + ANALOG.read_text())
    library = folder / "goovan_integ_cosim.so"
    if library.is_symlink() or library.exists():
        library.unlink()
    library.symlink_to(deck.COSIM_LIB)
    for stale in ("loop.dat", "loop.log"):
        if (folder / stale).exists():
            (folder / stale).unlink()
    (folder / "loop.sp").write_text(text)


def cpu_seconds():
    """CPU time of the finished child processes, ngspice among them."""
    used = os.times()
    return used.children_user + used.children_system


def simulate(corner, folder, values, tstop):
    """One run of the loop deck; returns its waveforms and the CPU seconds it took."""
    prepare(corner, folder, deck.fill(DECK.read_text(), values))
    before = cpu_seconds()
    spice.run((Path(folder) / "loop.sp").read_text(), folder, "loop", tstop=tstop, wrdata="loop.dat")
    data = spice.read_wrdata(Path(folder) / "loop.dat")
    missing = [key for key in VECTORS if key not in data]
    if missing:
        raise spice.SimError(f"{folder}: loop.dat lacks {', '.join(missing)}")
    return data, cpu_seconds() - before


def probe(corner, band, code, workdir, name, max_step=None):
    """Loop held at the preset for PROBE: divider edges and the ring's frequency."""
    max_step = MAX_STEP if max_step is None else max_step
    values = {"band": band, "code": code, "nsel": NSEL, "tmax": f"{max_step:.3e}",
              "tfirst": "1", "trelease": "1", "tstop": f"{PROBE:.6e}"}
    data, cpu = simulate(corner, Path(workdir) / name, values, PROBE)
    t = data["time"]
    div = measure.crossings(t, data["v(div_clk)"], corner.vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xip.ckp)"], corner.vdd / 2, "rise")
    ring = ring[ring > PROBE - 2e-9]
    return div, measure.frequency(ring), cpu


def find_setting(corner, workdir, target=TARGET, max_step=None, log=print):
    """Band and code of the target at this corner, corrected once in the whole loop.

    The divider edges of the held loop at the final code come with it, for
    step_runs to place the reference.
    """
    before = cpu_seconds()
    cells = corner.netlist.read_text()
    band, code, code_step = ringfit.find_setting(corner, cells, target, workdir)
    log(f"# band search: band {band}, code {code}, {cpu_seconds() - before:.0f} s CPU")
    div, f_free, cpu = probe(corner, band, code, workdir, "probe1", max_step)
    log(f"# probe: band {band}, code {code}, free-running {f_free / 1e9:.4f} GHz, {cpu:.0f} s CPU")

    # The tuning deck loads the ring a little differently from the whole loop,
    # so the code is corrected once from the held loop's own frequency.
    corrected = corrected_code(code, f_free, target, code_step)
    if corrected != code:
        code = corrected
        div, f_free, cpu = probe(corner, band, code, workdir, "probe2", max_step)
        log(f"# probe: band {band}, code {code}, free-running {f_free / 1e9:.4f} GHz, {cpu:.0f} s CPU")
    return Setting(band, code, code_step, f_free, div)


def corrected_code(code, f_free, target, code_step):
    """DAC code that moves the held loop from f_free to the target; a code
    beyond the DAC's range raises rather than running a loop that cannot lock."""
    if not code_step > 0:
        raise ValueError("the code step must be positive")
    wanted = code + int(round((target - f_free) / code_step))
    if not 0 <= wanted <= 127:
        raise spice.SimError(f"the held loop runs at {f_free / 1e9:.4f} GHz at code {code}, so "
                             f"{target / 1e9:.3f} GHz needs code {wanted}, beyond the DAC")
    return wanted


def reference_start(div_edges, f_free, held=HELD, first_edge=FIRST_EDGE):
    """First reference edge, so that the first edge after the release leads its
    divider edge by the lock offset.

    The held probe's last divider edge is carried on by one divider period, and
    the held reference edges run at the reference period before it.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2 or f_free <= 0:
        raise ValueError("the probe needs two or more divider edges and a positive frequency")
    first_released = div_edges[-1] + N_DIV / f_free - LOCK_OFFSET
    start = first_released - held * T
    while start - T >= first_edge:
        start -= T
    if start < first_edge:
        raise ValueError("the probe ends before the first reference edge")
    return start, int(round((first_released - start) / T))


def step_runs(corner, setting, workdir, step, cycles=10, stepat=4, max_step=None, log=print, tag=""):
    """The loop released in lock, once with the reference moved later by step at
    reference edge stepat after the release and once without, from the same start.

    Both runs have cycles reference edges after the release, and run in the
    folders tag + "stepped" and tag + "steady" under workdir. Returns the
    (stepped, steady) runs.
    """
    max_step = MAX_STEP if max_step is None else max_step
    if not 1 <= stepat <= cycles - 6:
        raise ValueError("the step needs one edge before it and six after it")
    tfirst, held = reference_start(setting.div_edges, setting.f_free)
    release = tfirst + (held - 0.5) * T
    tstop = tfirst + (held + cycles - 0.4) * T
    runs = []
    for name, moved in ((tag + "stepped", step), (tag + "steady", 0.0)):
        values = {"band": setting.band, "code": setting.code, "nsel": NSEL, "tmax": f"{max_step:.3e}",
                  "tfirst": f"{tfirst:.6e}", "held": held, "cycles": cycles, "stepat": stepat,
                  "step": f"{moved:.6e}"}
        data, cpu = simulate(corner, Path(workdir) / name, values, tstop)
        log(f"# {name} run: {tstop * 1e9:.1f} ns, {cpu:.0f} s CPU")
        ref, div, offsets, widths = loop.analyse(data, corner.vdd, release, up="v(xip.up)")
        if ref.size != cycles or offsets.size != ref.size:
            raise spice.SimError(f"{name}: {ref.size} reference edges after the release, "
                                 f"{offsets.size} paired with the divider, {cycles} expected")
        runs.append(Run(ref, div, offsets, widths, release, stepat, data, cpu))
    return runs[0], runs[1]
