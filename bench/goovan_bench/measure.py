import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _arrays(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from rising-edge times, by a straight-line fit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("frequency needs three or more edges")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if slope <= 0:
        raise MeasureError("edges are not increasing")
    return 1.0 / slope


def pulse_widths(t, v, level, after=0.0):
    """Widths of the high pulses that start after the given time."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    widths = []
    for start in rises[rises >= after]:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    return np.asarray(widths)


def duty(t, v, level, start, stop):
    """Share of time above level between two instants, in percent."""
    t, v = _arrays(t, v)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("duty window lies outside the waveform")
    grid = np.linspace(start, stop, max(2000, int((stop - start) / 0.1e-12)))
    return 100.0 * float(np.mean(np.interp(grid, t, v) > level))


def paired_offsets(ref_edges, div_edges, period):
    """Divider edge less its reference edge, one value per reference edge.

    Each reference edge is paired with the divider edge nearest to it, so the
    result is positive when the divider lags.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges to pair")
    out = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) < period / 2:
            out.append(nearest - edge)
    if not out:
        raise MeasureError("no divider edge lies within half a period of a reference edge")
    return np.asarray(out)


def counts_between(fast_edges, slow_edges):
    """Fast edges in each interval between consecutive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("counting needs two or more slow edges")
    index = np.searchsorted(fast_edges, slow_edges)
    return np.diff(index)


def spur_dbc(edges, fref):
    """Reference spur of a clock from its rising-edge times.

    The excess phase at each edge is fitted by sine and cosine at fref over a
    whole number of reference periods; a phase modulation of peak beta gives
    sidebands of 20*log10(beta/2).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise MeasureError("the spur needs sixteen or more edges")
    span = edges[-1] - edges[0]
    periods = int(span * fref)
    if periods < 2:
        raise MeasureError("the spur needs two or more reference periods of edges")
    keep = edges <= edges[0] + periods / fref
    edges = edges[keep]
    k = np.arange(edges.size)
    slope, intercept = np.polyfit(k, edges, 1)
    phase = 2 * np.pi * (edges - (intercept + slope * k)) / slope
    arg = 2 * np.pi * fref * edges
    basis = np.column_stack([np.sin(arg), np.cos(arg), np.ones_like(arg), k])
    coef, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    beta = float(np.hypot(coef[0], coef[1]))
    if beta <= 0:
        return -300.0
    return 20 * np.log10(beta / 2)


def correction_pct(stepped, steady, step_index, step, cycles=5):
    """Share of a reference phase step removed after a number of cycles.

    stepped and steady are divider-less-reference offsets per reference edge
    from two runs that are the same up to step_index, where the reference of
    the first moves later by step. Their difference is the loop's own answer
    to the step, free of any drift both runs share. A later reference lowers
    the offset by step at once; positive means the loop moves it back.
    """
    stepped = np.asarray(stepped, dtype=float)
    steady = np.asarray(steady, dtype=float)
    if step == 0:
        raise MeasureError("the step must not be zero")
    if step_index < 1 or step_index + cycles >= min(stepped.size, steady.size):
        raise MeasureError("too few cycles around the step")
    before = stepped[:step_index] - steady[:step_index]
    if np.max(np.abs(before)) > 0.05 * abs(step):
        raise MeasureError("the two runs differ before the step")
    remaining = (steady[step_index + cycles] - stepped[step_index + cycles]) / step
    return 100.0 * (1.0 - remaining)


def count_error(fast_edges, slow_edges, n):
    """Largest difference from n of the fast edges in any slow cycle.

    The fast edges must cover the whole span of the slow ones, because a record
    that stops early would read as a short count.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if fast_edges.size == 0 or slow_edges.size < 2:
        raise MeasureError("counting needs fast edges and two or more slow edges")
    if fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise MeasureError("the fast edges do not cover the slow cycles")
    return int(np.max(np.abs(counts_between(fast_edges, slow_edges) - n)))


def power_mw(t, current, vdd, start, stop):
    """Mean power delivered by a supply source over a window, in mW.

    ngspice gives a source's current into its positive node, so a source that
    delivers power reads negative. A power that is not positive raises.
    """
    t, current = _arrays(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("power window lies outside the waveform")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("power window holds fewer than two points")
    mean = np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    power = -vdd * mean * 1e3
    if not power > 0:
        raise MeasureError(f"supply power {power:.4g} mW is not positive")
    return float(power)
