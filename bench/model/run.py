#!/usr/bin/env python3
"""Loop model fitted to this corner's blocks: bandwidth and peaking over N, or the phase step against the transistor loop."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
from goovan_bench import deck, ringfit, spice, transistor_loop  # noqa: E402
from model import cases, fit, logic, transfer  # noqa: E402
from model.loop import LoopParameters  # noqa: E402

T = deck.TREF
TARGETS = {10: 3.0e9, 12: 3.6e9, 14: 4.2e9, 16: 4.8e9}
NSEL = {10: 0, 12: 1, 14: 2, 16: 3}

# RING POINTS
GRID_BANDS = (0, 15)
GRID_SKIP = 0.6e-9
VRING_GUESS = 0.34
CODE = 64
CODE_SPAN = 16
DV = 0.02
ISTEP = 10e-6
RING_STOP = 1.65e-9
RING_STEP = 0.85e-9
RING_SKIP = 0.1e-9
# The search's short runs are read before the ring has settled on either side of
# the step. From its .ic start the ring drifts for about 1 ns, and after a current
# step its frequency creeps for about 2 ns while the band replica recovers, so the
# gains that the model uses come from one longer run at each setting.
GAIN_SKIP = 1.2e-9
GAIN_STEP = 2.0e-9
GAIN_SETTLE = 2.4e-9
GAIN_STOP = GAIN_STEP + GAIN_SETTLE + 0.8e-9
CODE_RANGE = (10, 117)
RECENTRE = 40
LOW_SHARE = 0.94        # ring at CODE_RANGE[0] over the ring at code 64, a first guess only

# DETECTOR AND NODE
OFFSETS = (100e-12, 170e-12)
FIRST_EDGE = 0.3e-9
WINDOW_LAG = 0.4e-9
NODE_FIT = (3e6, 30e6)
SAMPLER_STOP = 22e-9
DIVIDER_STOP = 8e-9

# JITTER TRANSFER
TONES_MHZ = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 23, 26, 30, 35, 40, 50)
TONE = 10e-12
SETTLE = 150
WINDOW = 300

# PHASE STEP
STEP = 20e-12
STEP_AT = 1
AFTER_STEP = 10


def log(text):
    print(text, file=sys.stderr, flush=True)


def note(text):
    print(f"# {text}", flush=True)


def sampler_instance(netlist):
    """Sampler instance with every trim pin at the balanced code, the top bit alone set."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(r"^\s*\.subckt\s+sampler\s+(.*)$", text, re.I | re.M)
    if not found:
        raise spice.SimError("the netlist has no sampler subcircuit")
    ports = found.group(1).split()
    trims = sorted((p for p in ports if re.fullmatch(r"trim\d+", p)), key=lambda p: int(p[4:]))
    if not trims:
        raise spice.SimError("the sampler has no trim pins")
    nets = {"clk": "clk", "vp": "vp", "vmid": "vmid", "q": "q", "vdd": "vdd", "vss": "0"}
    lines = []
    for index, pin in enumerate(trims):
        level = "{vdd}" if index == len(trims) - 1 else "0"
        lines.append(f"Vstrim{index} strim{index} 0 {level}")
        nets[pin] = f"strim{index}"
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise spice.SimError(f"unknown sampler pins: {' '.join(unknown)}")
    lines.append("Xsamp " + " ".join(nets[p] for p in ports) + " sampler")
    return "\n".join(lines) + "\n", 2 ** (len(trims) - 1)


class Blocks:
    """Short block decks of bench/model at this corner, one ngspice at a time."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = corner.netlist.read_text()
        (self.folder / "corner.sp").write_text(f".include {corner.header}\n")
        (self.folder / "cells.sp").write_text(netlist)
        instance, self.sampler_code = sampler_instance(netlist)
        (self.folder / "sampler_dut.sp").write_text(instance)
        self.cpu = 0.0
        self.spent = {}         # deck name: runs, CPU seconds
        self.ring_points = {}

    def run(self, name, tag, values, output=None, tstop=None):
        text = deck.fill((HERE / f"{name}.sp").read_text(), values)
        written = self.folder / f"{name}.dat"
        if written.exists():
            written.unlink()
        before = os.times()
        result = spice.run(text, self.folder, tag)
        after = os.times()
        used = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu += used
        runs, seconds = self.spent.get(name, (0, 0.0))
        self.spent[name] = (runs + 1, seconds + used)
        if output is None:
            return result
        data = spice.read_wrdata(written)
        written.rename(self.folder / f"{tag}.dat")
        scale = data.get("time", data.get("frequency"))
        if tstop is not None and scale[-1] < tstop * (1 - 1e-6):
            raise spice.SimError(f"{tag}: stopped at {scale[-1]:.4g} of {tstop:.4g}")
        return data

    # RING
    def ring(self, band, code, vring0, istep):
        key = (band, code, istep)
        if key not in self.ring_points:
            if not (0 <= band <= 15 and 0 <= code <= 127):
                raise spice.SimError(f"ring point band {band} code {code} is outside the ring")
            tag = f"ring_b{band}_c{code}" + ("_step" if istep else "")
            data = self.run("ring", tag, {"band": band, "code": code, "vring0": f"{vring0:.4f}",
                                          "istep": f"{istep:.4e}", "tstep": f"{RING_STEP:.4e}",
                                          "tstop": f"{RING_STOP:.4e}"}, "ring.dat", RING_STOP)
            if istep:
                point = fit.ring_point(data, RING_SKIP, RING_STEP)
            else:
                # only a guide to the band, so a ring still settling is accepted
                point = fit.ring_point(data, GRID_SKIP, spread=0.05)
            point.update(band=band, code=code)
            self.ring_points[key] = point
        return self.ring_points[key]

    def dc(self, vband, vring, dv, code):
        tag = f"dc_{len(list(self.folder.glob('dc_*.sp')))}"
        text = self.run("dc", tag, {"vband": f"{vband:.5f}", "vring": f"{vring:.5f}", "dv": f"{dv:.4f}",
                                    "code": code})
        currents = spice.measures(text, ["igm", "idac"])
        return {"dv": dv, "code": code, **currents}

    def settled_gains(self, band, gains):
        """The gains of a search point with Kico read after the ring has settled."""
        code = int(round(gains["code_center"]))
        tag = f"ring_b{band}_c{code}_settled"
        data = self.run("ring", tag, {"band": band, "code": code, "vring0": f"{gains['vring']:.4f}",
                                      "istep": f"{ISTEP:.4e}", "tstep": f"{GAIN_STEP:.4e}",
                                      "tstop": f"{GAIN_STOP:.4e}"}, "ring.dat", GAIN_STOP)
        point = fit.ring_point(data, GAIN_SKIP, GAIN_STEP, settle=GAIN_SETTLE)
        kico = (point["f_step"] - point["f"]) / ISTEP
        if not kico > 0:
            raise spice.SimError(f"{tag}: Kico {kico:.4g} is not positive")
        note(f"band {band} code {code}: Kico {kico / 1e12:.3f} GHz/mA settled, "
             f"{gains['kico'] / 1e12:.3f} GHz/mA in the search's short window")
        return {**gains, "kico": kico, "kdac": kico * gains["lsb"], "f_center": point["f"]}

    def gains_at(self, band, code, vring0):
        point = self.ring(band, code, vring0, ISTEP)
        low = self.dc(point["vband"], point["vring"], -DV, max(0, code - CODE_SPAN))
        high = self.dc(point["vband"], point["vring"], DV, min(127, code + CODE_SPAN))
        gains = fit.ring_gains(point, ISTEP, low, high)
        gains.update(f_center=point["f"], code_center=float(code), vband=point["vband"], vring=point["vring"])
        return gains

    # BAND SEARCH OF THE MODEL
    def probe(self, band, code, vring0):
        """Ring frequency over the first half of a gains run, without the test current."""
        key = (band, code, "probe")
        if key not in self.ring_points:
            if not (0 <= band <= 15 and 0 <= code <= 127):
                raise spice.SimError(f"ring point band {band} code {code} is outside the ring")
            data = self.run("ring", f"ring_b{band}_c{code}_probe",
                            {"band": band, "code": code, "vring0": f"{vring0:.4f}", "istep": f"{0.0:.4e}",
                             "tstep": f"{RING_STEP:.4e}", "tstop": f"{RING_STEP:.4e}"}, "ring.dat", RING_STEP)
            point = fit.ring_point(data, RING_SKIP)
            point.update(band=band, code=code)
            self.ring_points[key] = point
        return self.ring_points[key]

    def code_in(self, band, target, vring0):
        """DAC code of the target in one band, from the gains at code 64 or near the code."""
        gains = self.gains_at(band, CODE, vring0)
        code = fit.code_for(target, {"f": gains["f_center"]}, CODE, gains["kdac"])
        # The DAC's gain falls towards code 0, so a code under the range from the
        # gains at 64 lies further under it, and only a code inside is taken again.
        if code >= CODE_RANGE[0] and abs(code - CODE) > RECENTRE:
            near = int(round(min(127.0, max(0.0, code))))
            gains = self.gains_at(band, near, gains["vring"])
            code = fit.code_for(target, {"f": gains["f_center"]}, gains["code_center"], gains["kdac"])
        return code, gains

    def guess(self, target):
        """Highest band whose ring at CODE_RANGE[0] is expected at or under the target."""
        # gains runs first, then the grid, then probes at the range's low end
        known = {}
        for order in ("gains", "grid", "probe"):
            for (band, code, kind), point in self.ring_points.items():
                if kind == "probe":
                    if order == "probe" and code == CODE_RANGE[0]:
                        known.setdefault(band, point["f"] / LOW_SHARE)
                elif code == CODE and order == ("gains" if kind else "grid"):
                    known.setdefault(band, point["f"])
        bands = sorted(known)
        expected = np.interp(np.arange(16), bands, [known[band] for band in bands]) * LOW_SHARE
        below = np.nonzero(expected <= target)[0]
        return int(below[-1]) if below.size else 0

    def settings(self, targets):
        """Band, code and gains of each target, in the highest band whose code reaches CODE_RANGE[0].

        A band that is tried is judged by its gains at code 64, or near the code when
        that lies far from 64. The band above the one taken is left out when its
        ring at CODE_RANGE[0], run without the test current, is already above the
        target, and is tried in full otherwise.
        """
        grid = [self.ring(band, CODE, VRING_GUESS, 0.0) for band in GRID_BANDS]
        if grid[1]["f"] <= grid[0]["f"]:
            raise spice.SimError("ring frequency at code 64 does not rise with band")
        vrings = [g["vring"] for g in grid]
        found = {}
        for key, target in targets.items():
            tried = {}
            band = self.guess(target)
            for _ in range(32):
                if band not in tried:
                    tried[band] = self.code_in(band, target, float(np.interp(band, GRID_BANDS, vrings)))
                code, gains = tried[band]
                if code < CODE_RANGE[0]:
                    if band == 0:
                        break
                    band -= 1
                    continue
                above = band + 1
                if above > 15 or (above in tried and tried[above][0] < CODE_RANGE[0]):
                    break
                if above not in tried:
                    ring = self.probe(above, CODE_RANGE[0], float(np.interp(above, GRID_BANDS, vrings)))
                    if ring["f"] > target:
                        break
                band = above
            else:
                raise spice.SimError(f"the band search for {target / 1e9:.2f} GHz does not settle")
            if not 0 <= code <= 127:
                raise spice.SimError(f"no band reaches {target / 1e9:.2f} GHz")
            found[key] = band, code, gains
        return found

    # DETECTOR, PUMP, NODE
    def pump(self, vband, tag):
        currents = {}
        for up in (1, 0):
            text = self.run("pump", f"pump_{tag}_up{up}", {"vband": f"{vband:.5f}", "up": up})
            currents[up] = spice.measures(text, ["ipump"])["ipump"]
        isink = -currents[0]
        icp = currents[1] - currents[0]
        if isink <= 0 or icp <= 0:
            raise spice.SimError(f"pump at vband {vband:.3f} V: UP {icp:.3g} A, sink {isink:.3g} A")
        return icp, isink

    def detector(self, vband, isink):
        tstop = FIRST_EDGE + WINDOW_LAG + T + 20e-12
        points = []
        for offset in OFFSETS:
            data = self.run("detector", f"detector_{offset * 1e12:.0f}ps",
                            {"vband": f"{vband:.5f}", "offset": f"{offset:.4e}", "tstop": f"{tstop:.6e}"},
                            "detector.dat", tstop)
            width = fit.up_width(data, self.corner.vdd / 2, FIRST_EDGE - 0.1e-9, FIRST_EDGE + WINDOW_LAG)
            window = (FIRST_EDGE + WINDOW_LAG, FIRST_EDGE + WINDOW_LAG + T)
            later = fit.up_width(data, self.corner.vdd / 2, window[0], window[1])
            points.append((offset, later, fit.charge(data, *window)))
            if abs(later - width) > 2e-12:
                raise spice.SimError(f"UP widths {width:.4g} and {later:.4g} s differ at one offset")
        return fit.pump_charge(points, isink, T)

    def node(self, vband, vring, tag):
        data = self.run("node", f"node_{tag}", {"vband": f"{vband:.5f}", "vring": f"{vring:.5f}"},
                        "node.dat", 2e9)
        return fit.node_fit(data, *NODE_FIT)

    def sampler(self):
        data = self.run("sampler", "sampler", {"tstop": f"{SAMPLER_STOP:.4e}"}, "sampler.dat", SAMPLER_STOP)
        return fit.sampler_fit(data, self.corner.vdd / 2)

    def divider(self, n_div):
        data = self.run("divider", f"divider_n{n_div}", {"fin": f"{TARGETS[n_div]:.4e}", "nsel": NSEL[n_div],
                                                           "tstop": f"{DIVIDER_STOP:.4e}"},
                        "divider.dat", DIVIDER_STOP)
        return fit.divider_delay(data, self.corner.vdd / 2, n_div, 1e-9)


def parameters(n_div, gains, icp, isink, charge, node, sampler, div_delay):
    return LoopParameters(
        n_div=n_div, icp=icp, isink=isink, reset_delay=charge["reset_delay"], rp=node["rp"], cp=node["cp"],
        ripple_tau=node["ripple_tau"], gm=gains["gm"], kico=gains["kico"], f_center=gains["f_center"],
        code_center=gains["code_center"], kdac=gains["kdac"], div_delay=div_delay,
        sampler_offset=sampler["offset"], sampler_delay=sampler["delay"],
        charge_offset=charge["charge_offset"], tref=T)


def describe(n_div, band, code, p, gains, node, icp_dc):
    note(f"N = {n_div}: band {band}, code {code:.2f}, {p.f_center / 1e9:.4f} GHz at code {p.code_center:.0f}, "
         f"kdac {p.kdac / 1e6:.3f} MHz/LSB, vband {gains['vband']:.4f} V, vring {gains['vring']:.4f} V")
    note(f"N = {n_div}: pump {p.icp * 1e6:.2f} uA (DC {icp_dc * 1e6:.2f} uA), sink {p.isink * 1e6:.3f} uA "
         f"({100 * p.isink / p.icp:.2f} %), Rp {p.rp / 1e3:.3f} kOhm, Cp {p.cp * 1e12:.3f} pF "
         f"(pole {1e-6 / (2 * math.pi * p.rp * p.cp):.1f} MHz)")
    note(f"N = {n_div}: gm {p.gm * 1e3:.4f} mS (small signal {node['gm_ac'] * 1e3:.4f} mS), "
         f"ripple pole {1e-6 / (2 * math.pi * p.ripple_tau):.1f} MHz, Kico {p.kico / 1e12:.3f} GHz/mA, "
         f"Gm*Rp {p.gm * p.rp:.3f}, crossover {p.crossover_hz() / 1e6:.2f} MHz, divider {p.div_delay * 1e12:.1f} ps")


def fitted_parameters(corner, blocks):
    """Model parameters at every N, measured on this corner's blocks."""
    sampler = blocks.sampler()
    settings = blocks.settings(TARGETS)
    pumps = {n: blocks.pump(settings[n][2]["vband"], f"n{n}") for n in TARGETS}
    charge = blocks.detector(settings[16][2]["vband"], pumps[16][1])
    scale = charge["icp"] / pumps[16][0]
    div_delay = blocks.divider(16)
    note(f"PFD reset delay {charge['reset_delay'] * 1e12:.2f} ps, pump charge beyond the pulse "
         f"{charge['charge_offset'] * 1e15:.3f} fC, pulse current {100 * scale:.2f} % of DC")
    note(f"sampler offset {sampler['offset'] * 1e3:.3f} mV at trim {blocks.sampler_code}, hysteresis "
         f"{sampler['hysteresis'] * 1e3:.3f} mV, decision {sampler['delay'] * 1e12:.1f} ps")
    note(f"divider delay {div_delay * 1e12:.1f} ps at N = 16, used at every N")
    params = {}
    for n_div, (band, code, gains) in settings.items():
        gains = blocks.settled_gains(band, gains)
        code = fit.code_for(TARGETS[n_div], {"f": gains["f_center"]}, gains["code_center"], gains["kdac"])
        icp_dc, isink = pumps[n_div]
        node = blocks.node(gains["vband"], gains["vring"], f"n{n_div}")
        p = parameters(n_div, gains, icp_dc * scale, isink, charge, node, sampler, div_delay)
        describe(n_div, band, code, p, gains, node, icp_dc)
        params[n_div] = (p, code)
    return params


def transfer_jobs(params):
    jobs = []
    for n_div, (p, code) in params.items():
        for tone in TONES_MHZ:
            jobs.append({"name": f"n{n_div}_{tone}", "params": p.as_dict(),
                         "reference": {"cycles": SETTLE + WINDOW + 1, "start": 1e-9, "tone": [tone * 1e6, TONE, 0]},
                         "offset": T / 20 - p.reset_delay, "code": int(round(code))})
    return jobs


def bandwidths(params, answers):
    ideal = cases.reference_edges(SETTLE + WINDOW + 1, T, 1e-9)
    by_name = {a["name"]: a for a in answers}
    bw, peak = {}, {}
    for n_div in params:
        gains = []
        for tone in TONES_MHZ:
            answer = by_name[f"n{n_div}_{tone}"]
            h = transfer.tone_gain(ideal, answer["rises"], answer["div_edges"], tone * 1e6, SETTLE, WINDOW)
            gains.append(20 * math.log10(abs(h)))
        bw[n_div] = transfer.bandwidth(np.array(TONES_MHZ) * 1e6, gains) / 1e6
        peak[n_div] = transfer.peaking(gains)
        note(f"N = {n_div}: jitter transfer (dB) " + " ".join(f"{tone}:{g:+.2f}" for tone, g in zip(TONES_MHZ, gains)))
        note(f"N = {n_div}: -3 dB at {bw[n_div]:.2f} MHz, peaking {peak[n_div]:.2f} dB")
    return bw, peak


def model_bench(corner):
    blocks = Blocks(corner, corner.workdir / "blocks")
    params = fitted_parameters(corner, blocks)
    note(f"block decks: {blocks.cpu:.0f} s CPU, " + ", ".join(
        f"{name} {runs} runs {seconds:.0f} s" for name, (runs, seconds) in blocks.spent.items()))
    started = time.process_time() + children_cpu()
    answers = logic.simulate(transfer_jobs(params), corner.workdir / "logic")
    bw, peak = bandwidths(params, answers)
    note(f"model with the logic: {time.process_time() + children_cpu() - started:.0f} s CPU with Verilator")
    note(f"CPU in all: {time.process_time() + children_cpu():.0f} s")
    spice.figure("bw_min_mhz", transfer.worst(bw, "min"))
    spice.figure("bw_max_mhz", transfer.worst(bw, "max"))
    spice.figure("peaking_db", transfer.worst(peak, "max"))


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def decisions(data, edges, vdd, lead=5e-12):
    """Sampler output that the logic takes on each of the given reference edges."""
    t = np.asarray(data["time"], dtype=float)
    samp = np.asarray(data["v(samp)"], dtype=float)
    at = np.asarray(edges, dtype=float) - lead
    if t.size < 2 or at.size == 0 or at.min() < t[0] or at.max() > t[-1]:
        raise spice.SimError("the run does not cover the reference edges")
    levels = np.interp(at, t, samp)
    if np.any(np.abs(levels - vdd / 2) < 0.25 * vdd):
        raise spice.SimError("samp sits between 0 and 1 on a reference edge")
    return [int(level > vdd / 2) for level in levels]


def vring_at(corner, band, code, folder):
    """Mean vring of the tuning deck at one band and code, to start the gains run near it."""
    point = ringfit.tune(corner, corner.netlist.read_text(), [(band, code, 0.0)], folder, name="vring",
                         tstop=ringfit.SEARCH_STOP, settle=ringfit.SEARCH_SETTLE,
                         max_step=ringfit.SEARCH_STEP)[0]
    return point["vring"]


def agreement_bench(corner):
    work = corner.workdir
    blocks = Blocks(corner, work / "blocks")
    spent = {}

    # OPERATING POINT
    # The loop bench's band search lands nearer the held loop's code than a
    # search on the model's ring deck, which saves a probe at tt and ss.
    before = children_cpu()
    setting = transistor_loop.find_setting(corner, work / "loop", log=log)
    spent["band search and probes"] = children_cpu() - before
    before = children_cpu()
    vring = vring_at(corner, setting.band, setting.code, work / "blocks")
    gains = blocks.settled_gains(setting.band, blocks.gains_at(setting.band, setting.code, vring))
    spent["ring gains"] = children_cpu() - before

    # The model's ring is centred on the whole loop's own held frequency at
    # the preset code, so both start from the same ring and the same offset.
    note(f"ring deck: {gains['f_center'] / 1e9:.4f} GHz at code {gains['code_center']:.0f}, whole loop held "
         f"{setting.f_free / 1e9:.4f} GHz at code {setting.code}")
    gains.update(f_center=setting.f_free, code_center=float(setting.code))

    # BLOCKS
    before = children_cpu()
    sampler = blocks.sampler()
    icp_dc, isink = blocks.pump(gains["vband"], "n16")
    charge = blocks.detector(gains["vband"], isink)
    node = blocks.node(gains["vband"], gains["vring"], "n16")
    p = parameters(16, gains, charge["icp"], isink, charge, node, sampler, blocks.divider(16))
    spent["other block decks"] = children_cpu() - before
    describe(16, setting.band, setting.code, p, gains, node, icp_dc)
    note(f"sampler offset {sampler['offset'] * 1e3:.3f} mV, decision {sampler['delay'] * 1e12:.1f} ps, "
         f"PFD reset delay {charge['reset_delay'] * 1e12:.2f} ps, charge beyond the pulse "
         f"{charge['charge_offset'] * 1e15:.3f} fC")

    # TRANSISTOR LOOP
    before = children_cpu()
    stepped, steady = transistor_loop.step_runs(corner, setting, work / "loop", STEP, STEP_AT + AFTER_STEP,
                                                STEP_AT, log=log)
    spent["transistor runs"] = children_cpu() - before
    note("transistor offsets with the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in stepped.offsets))
    note("transistor offsets without the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in steady.offsets))

    # MODEL FROM THE SAME START
    # The logic of the transistor loop registers a decision on the first
    # released edge, made at the release while the loop was still held, so
    # the model's logic takes the same one.
    taken = [decisions(run.data, run.ref, corner.vdd) for run in (stepped, steady)]
    if taken[0][0] != taken[1][0]:
        raise spice.SimError("the two transistor runs differ before the step")
    note("transistor decisions with the step: " + " ".join(map(str, taken[0])))
    note("transistor decisions without the step: " + " ".join(map(str, taken[1])))
    before = children_cpu() + time.process_time()
    jobs = []
    for name, moved in (("stepped", STEP), ("steady", 0.0)):
        jobs.append({"name": name, "params": p.as_dict(), "offset": float(steady.offsets[0]),
                     "code": setting.code, "first": taken[1][0],
                     "reference": {"cycles": stepped.offsets.size, "start": float(steady.ref[0]),
                                   "step": [STEP_AT, moved]}})
    answers = logic.simulate(jobs, work / "logic")
    spent["model with the logic"] = children_cpu() + time.process_time() - before
    model_offsets = [np.asarray(a["div_edges"][:stepped.offsets.size]) - np.asarray(a["rises"][:stepped.offsets.size])
                     for a in answers]
    note("model offsets with the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in model_offsets[0]))
    note("model offsets without the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in model_offsets[1]))
    note("model codes with the step: " + " ".join(str(int(c)) for c in answers[0]["codes"]))
    note("model codes without the step: " + " ".join(str(int(c)) for c in answers[1]["codes"]))
    model_answer = (model_offsets[0] - model_offsets[1])[STEP_AT:]
    transistor_answer = (stepped.offsets - steady.offsets)[STEP_AT:]
    note("model answer to the step (ps): " + " ".join(f"{x * 1e12:.2f}" for x in model_answer))
    note("transistor answer to the step (ps): " + " ".join(f"{x * 1e12:.2f}" for x in transistor_answer))
    note("CPU by part: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in spent.items()))
    note(f"CPU in all: {children_cpu() + time.process_time():.0f} s")
    spice.figure("step_error_pct", transfer.step_error_pct(model_answer, transistor_answer, STEP, AFTER_STEP))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "agreement"))
    bench = parser.parse_args().bench
    corner = spice.corner()
    if bench == "model":
        model_bench(corner)
    else:
        agreement_bench(corner)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
