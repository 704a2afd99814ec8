import math

import numpy as np


class FitError(ValueError):
    pass


def _wave(data, *keys):
    if not isinstance(data, dict):
        raise FitError("waveform data must be a dict of columns")
    out = []
    for key in keys:
        if key not in data:
            raise FitError(f"waveform lacks {key}")
        values = np.asarray(data[key], dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise FitError(f"{key} is not a finite series of two or more points")
        out.append(values)
    if len({v.size for v in out}) != 1:
        raise FitError("waveform columns differ in length")
    return out


def crossings(t, v, level, rising=True):
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def _whole_periods(t, edges, values):
    """Mean of values over the whole periods between the first and last edge."""
    inside = (t >= edges[0]) & (t <= edges[-1])
    grid = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    return float(np.trapezoid(np.interp(grid, t, values), grid) / (edges[-1] - edges[0]))


# RING
def _frequency(edges, periods, label, spread):
    if edges.size < periods + 1:
        raise FitError(f"the ring gave {edges.size} edges {label}, {periods + 1} needed")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if edges.size > 2 and np.ptp(np.diff(edges)) / slope > spread:
        raise FitError(f"ring periods {label} spread by {100 * np.ptp(np.diff(edges)) / slope:.2f} %, not settled")
    return 1.0 / slope


def ring_point(data, skip, step_time=None, settle=50e-12, periods=1, spread=0.01):
    """Frequency of one ring run, before and after a current step, and the mean vring and vband.

    The frequency is read from rising zero crossings of the differential stage
    4 output, by a straight-line fit of the edge times. Periods that spread by
    more than the given share are taken as a ring still settling.
    """
    t, p4, n4, vring, vband = _wave(data, "time", "v(xring.p4)", "v(xring.n4)", "v(vring)", "v(vband)")
    edges = crossings(t, p4 - n4, 0.0)
    end = t[-1] if step_time is None else step_time
    before = edges[(edges > skip) & (edges < end)]
    point = {"f": _frequency(before, periods, f"from {skip:.3g} s to {end:.3g} s", spread)}
    if step_time is not None:
        after = edges[edges > step_time + settle]
        point["f_step"] = _frequency(after, periods, f"after {step_time + settle:.3g} s", spread)
    point["vring"] = _whole_periods(t, before, vring) if before.size > 1 else float(np.mean(vring))
    point["vband"] = _whole_periods(t, before, vband) if before.size > 1 else float(np.mean(vband))
    return point


def ring_gains(point, istep, low, high):
    """Ring gains at one point from its current step and two DC points of gm and the DAC.

    low and high each hold dv, code, igm and idac; kdac is the DAC's current
    step through the ring's gain in hertz per ampere.
    """
    if istep == 0 or "f_step" not in point:
        raise FitError("the ring gain needs a run with a current step")
    if high["dv"] == low["dv"] or high["code"] == low["code"]:
        raise FitError("the DC points must differ in dv and in code")
    kico = (point["f_step"] - point["f"]) / istep
    gm = (high["igm"] - low["igm"]) / (high["dv"] - low["dv"])
    lsb = (high["idac"] - low["idac"]) / (high["code"] - low["code"])
    for name, value in (("Kico", kico), ("Gm", gm), ("DAC step", lsb)):
        if not value > 0:
            raise FitError(f"{name} {value:.4g} is not positive")
    return {"kico": kico, "gm": gm, "lsb": lsb, "kdac": kico * lsb}


def code_for(target, point, code, kdac):
    """DAC code of the target frequency from a ring point at code, along the DAC's gain."""
    if not kdac > 0:
        raise FitError("ring frequency does not rise with DAC code")
    return code + (target - point["f"]) / kdac


# DETECTOR
def up_width(data, level, start, stop):
    t, up = _wave(data, "time", "v(up)")
    rises = crossings(t, up, level)
    falls = crossings(t, up, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size != 1:
        raise FitError(f"expected one UP pulse between {start:.4g} s and {stop:.4g} s, found {rises.size}")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise FitError("the UP pulse never ends")
    return float(later[0] - rises[0])


def charge(data, start, stop):
    t, current = _wave(data, "time", "i(vhold)")
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise FitError(f"charge window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def pump_charge(points, isink, tref):
    """Effective UP current, reset delay and extra charge from (offset, width, charge) points.

    The charge of one reference period is icp*width - isink*tref + extra.
    """
    if len(points) < 2:
        raise FitError("the pump charge needs two or more offsets")
    offsets = np.array([p[0] for p in points])
    widths = np.array([p[1] for p in points])
    charges = np.array([p[2] for p in points])
    if np.ptp(offsets) <= 0:
        raise FitError("the pump charge needs distinct offsets")
    icp = np.polyfit(widths, charges, 1)[0]
    if icp <= 0:
        raise FitError("pump charge does not grow with the UP pulse")
    delays = widths - offsets
    if np.ptp(delays) > 5e-12:
        raise FitError(f"UP width less offset varies by {np.ptp(delays) * 1e12:.1f} ps")
    extra = float(np.mean(charges - icp * widths + isink * tref))
    return {"icp": float(icp), "reset_delay": float(np.mean(delays)), "charge_offset": extra}


# PROPORTIONAL NODE AND TRANSCONDUCTOR
def node_fit(data, low, high):
    """Rp, Cp, Gm and the ripple time constant from the small-signal run.

    A unit test current enters vp. Between low and high, the current splits as
    jw*Cp*vp + (vp - vmid)/Rp, and gm's output is Gm*(vp - vmid)/(1 + jw*tau).
    """
    f, vpr, vpi, vmr, vmi, ior, ioi = _wave(data, "frequency", "vp_re", "vp_im", "vmid_re", "vmid_im",
                                             "iout_re", "iout_im")
    keep = (f >= low) & (f <= high)
    if np.count_nonzero(keep) < 4:
        raise FitError("fewer than four small-signal points in the fit band")
    w = 2 * math.pi * f[keep]
    vp = vpr[keep] + 1j * vpi[keep]
    diff = vp - (vmr[keep] + 1j * vmi[keep])
    # 1 = Cp*(jw*vp) + (1/Rp)*diff, in real and imaginary parts
    basis = np.concatenate([np.column_stack([(1j * w * vp).real, diff.real]),
                            np.column_stack([(1j * w * vp).imag, diff.imag])])
    target = np.concatenate([np.ones(w.size), np.zeros(w.size)])
    (cp, conductance), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if cp <= 0 or conductance <= 0:
        raise FitError(f"node fit gives Cp {cp:.3g} F and 1/Rp {conductance:.3g} S")
    inverse = diff / (ior[keep] + 1j * ioi[keep])
    gm = 1.0 / float(np.mean(inverse.real))
    tau = float(np.polyfit(w, inverse.imag * gm, 1)[0])
    if gm <= 0 or tau <= 0:
        raise FitError(f"gm fit gives Gm {gm:.3g} S and tau {tau:.3g} s")
    return {"rp": 1.0 / conductance, "cp": float(cp), "gm_ac": gm, "ripple_tau": tau}


# SAMPLER
def sampler_fit(data, level):
    """Offset and decision delay from a ramp up and down through vmid.

    The decision of a falling clock edge is q before the next falling edge.
    The offset is the mean of the input at the two flips, between the last
    cycle of the old decision and the first of the new.
    """
    t, clk, q, dv = _wave(data, "time", "v(clk)", "v(q)", "dv")
    falls = crossings(t, clk, level, rising=False)
    if falls.size < 6:
        raise FitError("the sampler clock gave fewer than six falling edges")
    probe = np.interp(falls[1:] - 20e-12, t, q) > level
    inputs = np.interp(falls[:-1], t, dv)
    flips = np.nonzero(np.diff(probe.astype(int)))[0]
    if flips.size != 2 or probe[0] or not probe[flips[0] + 1]:
        raise FitError(f"decisions {probe.astype(int).tolist()} do not flip once up and once down")
    thresholds, delays = [], []
    for index in flips:
        thresholds.append(0.5 * (inputs[index] + inputs[index + 1]))
        edge = falls[index + 1]
        q_edges = np.concatenate([crossings(t, q, level), crossings(t, q, level, rising=False)])
        after = q_edges[(q_edges > edge) & (q_edges < falls[index + 2])]
        if after.size != 1:
            raise FitError("q must change once in a flipping cycle")
        delays.append(float(after[0] - edge))
    return {"offset": float(np.mean(thresholds)), "hysteresis": thresholds[0] - thresholds[1],
            "delay": max(delays)}


# DIVIDER
def divider_delay(data, level, n_div, skip):
    """div_clk rising edge less the ring edge before it, checked for N ring edges a cycle."""
    t, ck, div = _wave(data, "time", "v(ckp)", "v(div_clk)")
    ring = crossings(t, ck, level)
    out = crossings(t, div, level)
    out = out[out > skip]
    if out.size < 2:
        raise FitError("the divider gave fewer than two edges")
    counts = np.diff(np.searchsorted(ring, out))
    if np.any(counts != n_div):
        raise FitError(f"divider counts {counts.tolist()}, not {n_div}")
    before = ring[np.searchsorted(ring, out) - 1]
    delays = out - before
    if np.ptp(delays) > 2e-12:
        raise FitError(f"divider delay varies by {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))
