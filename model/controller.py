import bisect
import math

import numpy as np

from . import logic
from .loop import ModelError
from .plant import Reference, Temperature, Trims
from .ring import BandMap

CTRL_SOURCES = [logic.ROOT / "rtl" / name for name in
                ("goovan_ctrl.sv", "goovan_regs.sv", "goovan_count.sv", "goovan_sar.sv", "goovan_integ.sv")]
CTRL_TOPLEVEL = "goovan_ctrl"

# REGISTERS
CTRL, GAIN_ACQ, GAIN_TRK = 0x0, 0x1, 0x2
ENABLE, AUTO_RELOCK, MANUAL, TRACK = 0x01, 0x08, 0x10, 0x20
LOCKED = 5

# HOP EXCURSION WINDOWS, IN CYCLES
BEFORE_HOP = 256
AFTER_HOP = 500
LEAST_BEFORE = 32
BREAK_SETTLE = 64


# BAND AND DAC LINES

LINES = 15


def thermometer_level(lines, name="lines"):
    """Lines high counted from line 0; anything but a run of ones from the bottom fails."""
    lines = int(lines)
    if not 0 <= lines < 1 << LINES:
        raise logic.LogicError(f"{name} 0x{lines:x} has more than {LINES} lines")
    level = lines.bit_length()
    if lines != (1 << level) - 1:
        raise logic.LogicError(f"{name} {lines:0{LINES}b} is not a thermometer")
    return level


def band_of(leg):
    return thermometer_level(leg, "leg")


def code_of(seg, bin_lines):
    bin_lines = int(bin_lines)
    if not 0 <= bin_lines < 8:
        raise logic.LogicError(f"bin {bin_lines} has more than 3 bits")
    return 8 * thermometer_level(seg, "seg") + bin_lines


def lines_of(band, code):
    """(leg, seg, bin) that show a band and a DAC code."""
    if not (0 <= band <= LINES and 0 <= code <= 127):
        raise ModelError(f"band {band} or code {code} does not exist")
    return (1 << band) - 1, (1 << (code >> 3)) - 1, code & 7


def nsel_for(n_div):
    if n_div not in (10, 12, 14, 16):
        raise ModelError(f"N = {n_div} is not one of 10, 12, 14 and 16")
    return (n_div - 10) // 2


def start_job(params, band_map, n_div, name="start", phase=0.0, temperature=25.0, trims=None, cycles=1500,
              after_lock=100, registers=(), bus=(), gains=None, ctrl=None):
    """A start from reset release: register writes, then CTRL, then the sequencer on its own."""
    if not isinstance(band_map, BandMap):
        band_map = BandMap.from_dict(band_map)
    Temperature(temperature)
    if ctrl is None:
        ctrl = ENABLE | nsel_for(n_div) << 1 | AUTO_RELOCK
    writes = list(registers)
    if gains is not None:
        writes += [(GAIN_ACQ, int(gains[0])), (GAIN_TRK, int(gains[1]))]
    writes.append((CTRL, int(ctrl)))
    operations = [{"cycle": 1, "write": int(address), "data": int(data)} for address, data in writes]
    operations += [dict(operation) for operation in bus]
    return {"name": name, "n_div": n_div, "params": params.as_dict(), "band_map": band_map.as_dict(),
            "trims": (trims or Trims()).as_dict(), "temperature": temperature, "phase": float(phase),
            "cycles": int(cycles), "after_lock": after_lock, "bus": operations}


def ramp_job(params, band_map, n_div, name="ramp", temperatures=(0.0, 105.0), hold_cycles=1500,
             ramp_cycles=40000, after_cycles=600, phase=0.0, trims=None):
    """A cold start held at the first temperature, then a linear ramp to the second."""
    tref = params.tref
    profile = [(hold_cycles * tref, float(temperatures[0])),
               ((hold_cycles + ramp_cycles) * tref, float(temperatures[1]))]
    job = start_job(params, band_map, n_div, name=name, phase=phase, temperature=profile, trims=trims,
                    cycles=hold_cycles + ramp_cycles + after_cycles, after_lock=None)
    job["ramp"] = {"hold_cycles": hold_cycles, "ramp_cycles": ramp_cycles}
    return job


def round_trip_job(params, band_map, n_div, low_period, name="round_trip", hold_cycles=1500, ramp_cycles=40000,
                   dwell_cycles=1000, after_cycles=600, phase=0.0, temperature=25.0, trims=None):
    """A start locked at tref, then the reference ramped to low_period, held there and ramped back."""
    tref = params.tref
    down = hold_cycles + ramp_cycles
    up = down + dwell_cycles
    job = start_job(params, band_map, n_div, name=name, phase=phase, temperature=temperature, trims=trims,
                    cycles=up + ramp_cycles + after_cycles, after_lock=None)
    job["reference"] = [(hold_cycles, tref), (down, float(low_period)), (up, float(low_period)),
                        (up + ramp_cycles, tref)]
    job["ramp"] = {"hold_cycles": hold_cycles, "ramp_cycles": ramp_cycles, "dwell_cycles": dwell_cycles}
    return job


def simulate(jobs, workdir):
    """Every job in one Verilator session; the answers with their lock time, states, phase and hops."""
    raw = logic.simulate(jobs, workdir, sources=CTRL_SOURCES, toplevel=CTRL_TOPLEVEL,
                         test_module="model.cocotb_ctrl", build="ctrl_build")
    return [analyse(job, answer) for job, answer in zip(jobs, raw)]


def run_start(params, band_map, n_div, workdir, **keywords):
    return simulate([start_job(params, band_map, n_div, **keywords)], workdir)[0]


def run_ramp(params, band_map, n_div, workdir, **keywords):
    return simulate([ramp_job(params, band_map, n_div, **keywords)], workdir)[0]


# ANALYSIS OF AN ANSWER

def changes(values, rises):
    """[cycle, time, value] wherever a per-cycle value changes, the first cycle included."""
    found = []
    for cycle, value in enumerate(values):
        if cycle == 0 or value != values[cycle - 1]:
            found.append([cycle, rises[cycle], value])
    return found


def phase_per_cycle(rises, div_edges):
    """Nearest divider edge less each reference edge."""
    rises = np.asarray(rises, dtype=float)
    edges = np.asarray(div_edges, dtype=float)
    if rises.size == 0 or edges.size == 0:
        raise ModelError("no reference or divider edges to pair")
    if np.any(np.diff(edges) <= 0):
        raise ModelError("divider edges out of order")
    after = np.clip(np.searchsorted(edges, rises), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    nearest = np.where(np.abs(edges[before] - rises) < np.abs(edges[after] - rises), edges[before], edges[after])
    return nearest - rises


def hop_cycles(bands, states):
    """Cycles at which the band moves with the sequencer in LOCKED on both sides."""
    if len(bands) != len(states):
        raise ModelError("bands and states differ in length")
    return [cycle for cycle in range(1, len(bands))
            if bands[cycle] != bands[cycle - 1] and states[cycle] == LOCKED and states[cycle - 1] == LOCKED]


def hop_excursions(phase, states, hops, before=BEFORE_HOP, after=AFTER_HOP, breaks=()):
    """Largest departure of the phase from its locked mean over the cycles after each hop.

    The mean is taken over the locked cycles before the hop, from the end of
    the previous hop's window at the earliest; a hop that follows another too
    closely keeps the earlier mean. The window ends after the given cycles or
    at the next hop.

    breaks are the cycles at which the reference changes its slope. A ramp holds the phase at its own steady offset, so the mean starts
    BREAK_SETTLE cycles after the last break, a mean from before that break is
    never kept, and the window ends at the next break.
    """
    phase = np.asarray(phase, dtype=float)
    states = np.asarray(states)
    breaks = sorted(breaks)
    found = []
    mean = None
    taken_in = None
    for index, cycle in enumerate(hops):
        stretch = bisect.bisect_right(breaks, cycle)
        settled = breaks[stretch - 1] + BREAK_SETTLE if stretch else 0
        first = max(cycle - before, hops[index - 1] + after if index else 0, settled)
        window = phase[first:cycle][states[first:cycle] == LOCKED] if first < cycle else phase[:0]
        if window.size >= LEAST_BEFORE:
            mean, taken_in = window.mean(), stretch
        elif mean is None or taken_in != stretch:
            raise ModelError(f"the hop at cycle {cycle} has only {window.size} locked cycles before it"
                             + (f" since the slope change at cycle {breaks[stretch - 1]}" if stretch else ""))
        end = min(cycle + after, hops[index + 1] if index + 1 < len(hops) else phase.size,
                  breaks[stretch] if stretch < len(breaks) else phase.size)
        if end - cycle < 1:
            raise ModelError(f"the hop at cycle {cycle} has no cycle after it")
        found.append(float(np.max(np.abs(phase[cycle:end] - mean))))
    return found


def slope_breaks(job, rises, release):
    """Cycles at which the job's reference changes its slope.

    The locked phase follows the reference period, because the UP pulse that
    balances the sink grows with it. A temperature ramp moves it by under a
    picosecond, and a hop 9 cycles after the end of a ramp (tt) must keep the
    mean from before, so the temperature's corners are not breaks."""
    return sorted(set(Reference(job["reference"]).breaks())) if "reference" in job else []


def analyse(job, answer):
    if answer.get("name") != job["name"]:
        raise logic.LogicError(f"answer {answer.get('name')} for job {job['name']}")
    rises = answer["rises"]
    if not rises:
        raise logic.LogicError(f"{job['name']}: no cycle after reset release")
    phase = phase_per_cycle(rises, answer["div_edges"])
    lock_cycle = answer["lock_cycle"]
    lock_s = None if lock_cycle is None else rises[lock_cycle]
    hops = hop_cycles(answer["band"], answer["state"])
    breaks = slope_breaks(job, rises, answer["release_s"])
    excursions = hop_excursions(phase, answer["state"], hops, breaks=breaks)
    result = {
        "name": job["name"], "n_div": job["n_div"], "release_s": answer["release_s"],
        "lock_s": lock_s, "lock_time_s": None if lock_s is None else lock_s - answer["release_s"],
        "locked_codes": answer["locked_codes"],
        "states": changes(answer["state"], rises), "no_band": 6 in answer["state"],
        "lock": changes(answer["lock"], rises),
        "rises": rises, "div_edges": answer["div_edges"], "phase_s": phase.tolist(),
        "band": answer["band"], "dac": answer["dac"], "preset": answer["preset"],
        "filter_bypass": answer["filter_bypass"],
        "hops": [{"cycle": cycle, "time_s": rises[cycle], "from_band": answer["band"][cycle - 1],
                  "to_band": answer["band"][cycle], "excursion_s": excursion}
                 for cycle, excursion in zip(hops, excursions)],
        "reads": answer["reads"], "temperature": answer["temperature"], "up_widths": answer["up_widths"],
        "breaks": breaks,
    }
    result["lock_losses"] = sum(1 for now, later in zip(answer["lock"], answer["lock"][1:]) if now and not later)
    if "ramp" in job:
        if lock_cycle is None or lock_cycle >= job["ramp"]["hold_cycles"]:
            raise ModelError(f"{job['name']}: no lock before the ramp began")
        result["hop_count"] = len(hops)
        result["excursion_s"] = max(excursions) if excursions else None
    return result


def lock_time_us(answer):
    """Lock time of one answer in microseconds; a start that never locked fails."""
    if answer["lock_time_s"] is None or not math.isfinite(answer["lock_time_s"]):
        raise ModelError(f"{answer['name']} never locked")
    return answer["lock_time_s"] * 1e6
