import math
import re

import numpy as np

from . import measure, spice

F0_HZ = 4.8e9
HIGH_PASS_HZ = 10e6
BAND_HZ = (1e5, 1.5e8)
GRID_POINTS = 4000
NOISE_PREFIX = re.compile(r"^onoise_\w+?\.(.+)$")


def read_raw(text):
    """Vector names and values of an ascii raw file, for its first plot."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1].lower() for index in range(count)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimError("raw data: unreadable raw file") from error
    tokens = []
    for line in lines[start:]:
        if line.startswith(("Title:", "Plotname:")):
            break
        tokens += line.split()
    if len(tokens) != points * (count + 1):
        raise spice.SimError(f"raw data: {len(tokens)} values for {points} points of {count} vectors")
    try:
        values = np.array([float(token.split(",")[0]) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise spice.SimError("raw data: a value is not a number") from error
    if not np.all(np.isfinite(values)):
        raise spice.SimError("raw data holds a non-finite value")
    return names, values


def jitter_seconds(freq, density, kico, f0=F0_HZ, fhp=HIGH_PASS_HZ, band=BAND_HZ):
    """Integrated jitter in s of a current noise density (A/sqrt(Hz)) on the ring's feed.

    The current becomes frequency through kico (Hz/A), so the phase noise is
    (kico/f)^2 times the current's power density. It is weighted by a first-order
    high-pass at fhp, integrated over the band, and turned into time at f0:
    jitter = sqrt(integral)/(2 pi f0). The density is interpolated in log-log between
    its points, which must cover the band.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise measure.MeasureError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise measure.MeasureError("noise density must be finite and not negative")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError("frequency is not increasing")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise measure.MeasureError(f"noise data spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not the band")
    if not math.isfinite(kico) or kico <= 0:
        raise measure.MeasureError(f"oscillator gain {kico} Hz/A is not positive")
    grid = np.geomspace(low, high, GRID_POINTS)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    integral = np.trapezoid(kico ** 2 * power / (grid ** 2 + fhp ** 2), grid)
    return math.sqrt(integral) / (2 * math.pi * f0)


def device_vectors(names):
    """Noise vectors that hold one device's whole contribution, keyed by device path.

    ngspice adds a vector for each noise source inside a device, named after the device
    with a suffix (xgm.rfp_thermal beside xgm.rfp), and those are left out.
    """
    found = {}
    for name in names:
        match = NOISE_PREFIX.match(name)
        if match:
            found[name] = match.group(1)
    totals = {}
    for name, path in found.items():
        parent = path.rsplit("_", 1)[0]
        if "_" in path and any(other == parent for other in found.values()):
            continue
        totals[path] = name
    if not totals:
        raise spice.SimError("noise data holds no device contributions")
    return totals


def feed_jitter(names, values, kico):
    """Jitter of the feed in s, and each device's and block's jitter in s, largest first."""
    columns = {name: index for index, name in enumerate(names)}
    for need in ("frequency", "onoise_spectrum"):
        if need not in columns:
            raise spice.SimError(f"noise data holds no {need}")
    freq = values[:, columns["frequency"]]
    total = jitter_seconds(freq, values[:, columns["onoise_spectrum"]], kico)
    devices = {path: jitter_seconds(freq, values[:, columns[name]], kico)
               for path, name in device_vectors(names).items()}
    blocks = {}
    for path, jitter in devices.items():
        block = path.split(".")[0]
        blocks[block] = math.hypot(blocks.get(block, 0.0), jitter)
    order = lambda table: dict(sorted(table.items(), key=lambda item: -item[1]))  # noqa: E731
    return total, order(devices), order(blocks)


def kico_hz_per_a(f_plus, f_minus, i_plus, i_minus):
    """Oscillator gain from the plus and minus points and the held currents they drew."""
    step = i_plus - i_minus
    if not all(math.isfinite(value) for value in (f_plus, f_minus, i_plus, i_minus)) or step == 0:
        raise measure.MeasureError("oscillator gain needs two finite points with different currents")
    gain = (f_plus - f_minus) / step
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain:.4g} Hz/A is not positive")
    return gain


def step_charge(time, current, edge, window, before=1e-9):
    """Charge in C of a current beyond an ideal step at edge, from before ahead of the edge
    to window after it.

    The ideal step holds the current's mean over the time before the edge, up to a tenth
    of it from the edge, and switches at the edge to the mean over the last tenth of the
    window.
    """
    time, current = measure._arrays(time, current)
    start, stop = edge - before, edge + window
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    level_before = _mean(time, current, start, edge - 0.1 * before)
    level_after = _mean(time, current, stop - 0.1 * window, stop)
    grid = np.unique(np.concatenate(([start, edge, stop], time[(time > start) & (time < stop)])))
    samples = np.interp(grid, time, current)
    head = grid <= edge
    tail = grid >= edge
    return (np.trapezoid(samples[head] - level_before, grid[head])
            + np.trapezoid(samples[tail] - level_after, grid[tail]))


def hop_charge(time, current, filter_current, line, level, rising, window, gain, resistance, spans=5):
    """Net charge in C of a band step into vring over spans filter time constants, and its
    fast and filter parts.

    The step runs with the filter node held, so current is the held vring's and
    filter_current what the circuit pushes into the held filter node. The edge is the
    line's first crossing of level in the given direction. The fast part is the vring
    charge beyond the ideal step of step_charge over the window. Freed, the filter node
    would take the charge it was pushed and let it out through the filter resistance over
    its time constant, so with gain the vring current's change per volt on the node, the
    filter part is gain * resistance * charge * (1 - exp(-spans)).
    """
    time, line = measure._arrays(time, line)
    edges = measure.crossings(time, line, level, "rise" if rising else "fall")
    if edges.size == 0:
        raise measure.MeasureError("the stepped line never crosses its level")
    if not (math.isfinite(gain) and math.isfinite(resistance)) or resistance <= 0:
        raise measure.MeasureError("the filter needs a finite gain and a positive resistance")
    fast = step_charge(time, current, edges[0], window)
    slow = gain * resistance * step_charge(time, filter_current, edges[0], window) * (1 - math.exp(-spans))
    return fast + slow, fast, slow


def _mean(time, value, start, stop):
    """Time average of a sampled waveform between two instants."""
    grid = np.unique(np.concatenate(([start, stop], time[(time > start) & (time < stop)])))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def worst(charges):
    """The charge of larger magnitude."""
    if not charges:
        raise measure.MeasureError("no band-step charge")
    return max(charges, key=abs)
