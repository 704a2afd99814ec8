import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, loop, measure, ringfit, spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "loop" / "loop.sp"
ANALOG = ROOT / "ip" / "goovan_analog.sp"
LIBRARY = "goovan_ctrl_cosim.so"
CONTROLLER = ROOT / "build" / "rtl" / LIBRARY

N_DIV = 16
NSEL = 3
TARGET = 4.8e9
T = deck.TREF
LOCK_OFFSET = T / 20 - 40e-12  # divider lag at lock: 5 % UP less the reset pulse
FIRST_EDGE = 1.0e-9            # first reference edge after the burst of register writes
PROBE = 6.5e-9
# CTRL is written on the first locked edge and the controller drops the
# preset on the next, so exactly one locked edge comes before the release.
HELD = 1
TAIL = 0.15                    # run past the last reference edge, in reference periods
MAX_STEP = 4e-12
# Charge tolerance of each try, in the order tried, with the tolerance used
# near the reference edges (0 for none). At ff the default stops on a logic
# edge of the detector or the pump, while 1e-15 throughout takes about 1.8
# times its time points, so the second try tightens only near the edges.
TOLERANCES = (("chgtol=1e-14", 0.0), ("chgtol=1e-14", 1e-15), ("chgtol=1e-15", 0.0), ("chgtol=1e-16", 0.0))
CHGTOLS = tuple(option for option, _ in TOLERANCES)
CHGTOL = CHGTOLS[0]
PROBE_LEVELS = (0, 2, 3)       # a held probe has no reference edges to tighten around
PROBE_SUFFIX = ("", "_edges", "_tight", "_tighter")
PAIR_TAG = ("", "edges_", "tight_", "tighter_")
PAUSE = re.compile(r"^doAnalyses: pause requested\s*$|^(run )?simulation interrupted\s*$", re.M)
VECTORS = ("time", "v(ref_clk)", "v(div_clk)", "v(xip.up)", "v(xip.ckp)", "v(clk_out)", "v(xip.vp)",
           "v(samp)", "i(vvdd)")


@dataclass
class Setting:
    band: int
    code: int
    code_step: float       # Hz per DAC code in this band
    f_free: float          # ring with the loop held at this code
    div_edges: np.ndarray  # divider rising edges of the held run
    tight: int = 0         # index in TOLERANCES that the held run needed


@dataclass
class Probe:
    div_edges: np.ndarray
    f_free: float
    cpu_s: float
    tight: int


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
    """Run folder with the corner header, the cells and the controller library beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not CONTROLLER.exists():
        raise FileNotFoundError(f"{CONTROLLER} is missing: run make build")
    (folder / "corner.sp").write_text(f".include {corner.header}\n")
    (folder / "cells.sp").write_text(corner.netlist.read_text() + "\n" + ANALOG.read_text())
    library = folder / LIBRARY
    if library.is_symlink() or library.exists():
        library.unlink()
    library.symlink_to(CONTROLLER)
    for stale in ("loop.dat", "loop.log"):
        if (folder / stale).exists():
            (folder / stale).unlink()
    (folder / "loop.sp").write_text(text)


def cpu_seconds():
    """CPU time of the finished child processes, ngspice among them."""
    used = os.times()
    return used.children_user + used.children_system


def tightened(text, level=len(TOLERANCES) - 1):
    """Deck text with the charge tolerance of the try at this level."""
    if text.count(CHGTOL) != 1:
        raise ValueError(f"the deck must set {CHGTOL} exactly once")
    return text.replace(CHGTOL, TOLERANCES[level][0])


def finest(level):
    """Tightest charge tolerance that a try at this level uses anywhere."""
    option, near_edges = TOLERANCES[level]
    tolerance = float(option.split("=")[1])
    return min(tolerance, near_edges) if near_edges else tolerance


def first_level_as_tight(level):
    """Lowest level that is at least as tight near the edges as the given one."""
    return min(index for index in range(len(TOLERANCES)) if finest(index) <= finest(level))


def simulate(corner, folder, values, tstop, tight=0):
    """One run of the loop deck; returns its waveforms and the CPU seconds it took.

    The edge windows stop and resume the transient, which ngspice logs as a
    pause, so only a run at such a level passes over those lines.
    """
    folder = Path(folder)
    windows = TOLERANCES[tight][1]
    values = {**values, "edge_chgtol": f"{windows:.0e}"}
    prepare(corner, folder, deck.fill(tightened(DECK.read_text(), tight), values))
    before = cpu_seconds()
    spice.run((folder / "loop.sp").read_text(), folder, "loop", tstop=tstop, wrdata="loop.dat",
              ignore=PAUSE if windows else None)
    data = spice.read_wrdata(folder / "loop.dat")
    missing = [key for key in VECTORS if key not in data]
    if missing:
        raise spice.SimError(f"{folder}: loop.dat lacks {', '.join(missing)}")
    return data, cpu_seconds() - before


def held_probe(corner, band, code, workdir, name, max_step=None, tight=0, log=print):
    """Loop held at the preset for PROBE: divider edges and the ring's frequency.

    A run that stops short is repeated with the next tighter charge tolerance
    in its own folder, so the log of the failed run is kept. The probe has no
    reference edges, so it skips the level that tightens only near them.
    """
    max_step = MAX_STEP if max_step is None else max_step
    values = {"band": band, "code": code, "nsel": NSEL, "tmax": f"{max_step:.3e}",
              "tfirst": "1", "tstop": f"{PROBE:.6e}"}
    levels = [level for level in PROBE_LEVELS if finest(level) <= finest(int(tight))]
    spent = 0.0
    for index, level in enumerate(levels):
        before = cpu_seconds()
        try:
            data, cpu = simulate(corner, Path(workdir) / (name + PROBE_SUFFIX[level]), values, PROBE, tight=level)
            break
        except spice.SimError as error:
            if index == len(levels) - 1:
                raise
            spent += cpu_seconds() - before
            log(f"# {error}; again with {CHGTOLS[levels[index + 1]]}")
    t = data["time"]
    div = measure.crossings(t, data["v(div_clk)"], corner.vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xip.ckp)"], corner.vdd / 2, "rise")
    ring = ring[ring > PROBE - 2e-9]
    return Probe(div, measure.frequency(ring), cpu + spent, level)


def find_setting(corner, workdir, target=TARGET, max_step=None, log=print):
    """Band and code of the target at this corner, corrected once in the whole loop.

    The divider edges of the held loop at the final code come with it, for
    step_runs to place the reference.
    """
    before = cpu_seconds()
    cells = corner.netlist.read_text()
    band, code, code_step = ringfit.find_setting(corner, cells, target, workdir)
    log(f"# band search: band {band}, code {code}, {cpu_seconds() - before:.0f} s CPU")
    held = held_probe(corner, band, code, workdir, "probe1", max_step, log=log)
    log(f"# probe: band {band}, code {code}, free-running {held.f_free / 1e9:.4f} GHz, {held.cpu_s:.0f} s CPU")

    # The tuning deck loads the ring a little differently from the whole loop,
    # so the code is corrected once from the held loop's own frequency.
    # A probe within one code of the target is kept, to save a second probe.
    corrected = corrected_code(code, held.f_free, target, code_step)
    if abs(corrected - code) > 1:
        code = corrected
        held = held_probe(corner, band, code, workdir, "probe2", max_step, held.tight, log)
        log(f"# probe: band {band}, code {code}, free-running {held.f_free / 1e9:.4f} GHz, "
            f"{held.cpu_s:.0f} s CPU")
    return Setting(band, code, code_step, held.f_free, held.div_edges, held.tight)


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

    The earliest divider edge of the held probe that leaves room for the held
    reference edges after the reset burst is used. When the probe ends before
    one, its last edge is carried on by whole divider periods.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2 or f_free <= 0:
        raise ValueError("the probe needs two or more divider edges and a positive frequency")
    earliest = first_edge + held * T + LOCK_OFFSET
    late = div_edges[div_edges >= earliest]
    if late.size:
        edge = late[0]
    else:
        periods = max(1, int(np.ceil((earliest - div_edges[-1]) * f_free / N_DIV)))
        edge = div_edges[-1] + periods * N_DIV / f_free
    first_released = edge - LOCK_OFFSET
    return first_released - held * T, held


def stop_time(tfirst, held, cycles):
    return tfirst + (held + cycles - 1 + TAIL) * T


def step_runs(corner, setting, workdir, step, cycles=10, stepat=4, max_step=None, log=print, tag="",
              stepped_cycles=None):
    """The loop released in lock, once with the reference moved later by step at
    reference edge stepat after the release and once without, from the same start.

    The run without the step has cycles reference edges after the release, and
    the run with it stepped_cycles (cycles if not given), which must reach five
    edges past the step. They run in the folders tag + "stepped" and
    tag + "steady" under workdir. They start at the first level of TOLERANCES
    that is as tight near the reference edges as the probe needed, and both are
    repeated at the next level when either stops short (in folders tagged from
    PAIR_TAG). Returns the (stepped, steady) runs.
    """
    max_step = MAX_STEP if max_step is None else max_step
    stepped_cycles = cycles if stepped_cycles is None else stepped_cycles
    if not 1 <= stepat <= stepped_cycles - 6 or stepped_cycles > cycles:
        raise ValueError("the step needs one edge before it and six after it")
    tfirst, held = reference_start(setting.div_edges, setting.f_free)
    release = tfirst + (held - 0.5) * T
    level = first_level_as_tight(int(setting.tight))
    if level:
        log(f"# locked runs with {describe(level)}, as the probe needed")
    while True:
        try:
            return _step_pair(corner, setting, workdir, step, cycles, stepped_cycles, stepat, max_step, log,
                              tag + PAIR_TAG[level], tfirst, held, release, tight=level)
        except spice.SimError as error:
            if level == len(TOLERANCES) - 1:
                raise
            level += 1
            log(f"# {error}; both runs again with {describe(level)}")


def describe(level):
    option, near_edges = TOLERANCES[level]
    return f"{option}, {near_edges:.0e} near the edges" if near_edges else option


def _step_pair(corner, setting, workdir, step, cycles, stepped_cycles, stepat, max_step, log, tag,
               tfirst, held, release, tight):
    runs = []
    for name, moved, count in ((tag + "stepped", step, stepped_cycles), (tag + "steady", 0.0, cycles)):
        tstop = stop_time(tfirst, held, count)
        values = {"band": setting.band, "code": setting.code, "nsel": NSEL, "tmax": f"{max_step:.3e}",
                  "tfirst": f"{tfirst:.6e}", "cycles": count, "stepat": stepat,
                  "step": f"{moved:.6e}", "tstop": f"{tstop:.6e}"}
        data, cpu = simulate(corner, Path(workdir) / name, values, tstop, tight)
        log(f"# {name} run: {tstop * 1e9:.1f} ns, {cpu:.0f} s CPU")
        ref, div, offsets, widths = loop.analyse(data, corner.vdd, release, up="v(xip.up)")
        if ref.size != count or offsets.size != ref.size:
            raise spice.SimError(f"{name}: {ref.size} reference edges after the release, "
                                 f"{offsets.size} paired with the divider, {count} expected")
        runs.append(Run(ref, div, offsets, widths, release, stepat, data, cpu))
    return runs[0], runs[1]
