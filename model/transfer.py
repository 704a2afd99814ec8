import math

import numpy as np


class TransferError(ValueError):
    pass


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise TransferError(f"{name} must be a non-empty 1-D series")
    if not np.all(np.isfinite(values)):
        raise TransferError(f"{name} holds a non-finite value")
    return values


def phasor(times, values, frequency):
    """Complex amplitude of a tone in values sampled at times, with offset and drift removed."""
    times = _series(times, "times")
    values = _series(values, "values")
    if times.size != values.size or times.size < 8:
        raise TransferError("a phasor needs eight or more equal-length samples")
    if frequency <= 0:
        raise TransferError("the tone frequency must be positive")
    arg = 2 * math.pi * frequency * (times - times[0])
    basis = np.column_stack([np.sin(arg), np.cos(arg), np.ones_like(arg), times - times[0]])
    coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coef[0], coef[1])


def tone_gain(ideal, rises, divs, frequency, first, count):
    """Jitter transfer at one tone: divider edge deviation over reference edge deviation.

    ideal are the unmodulated reference edges; the window is count cycles from first.
    """
    ideal, rises, divs = (_series(x, n) for x, n in ((ideal, "ideal"), (rises, "rises"), (divs, "divs")))
    if first < 0 or first + count > min(ideal.size, rises.size, divs.size):
        raise TransferError("the tone window runs past the edges")
    window = slice(first, first + count)
    stim = phasor(ideal[window], rises[window] - ideal[window], frequency)
    if abs(stim) == 0:
        raise TransferError("the reference carries no tone")
    return phasor(ideal[window], divs[window] - ideal[window], frequency) / stim


def bandwidth(frequencies, gains_db):
    """First frequency at which the jitter transfer falls through -3 dB, interpolated in log f."""
    frequencies = _series(frequencies, "frequencies")
    gains_db = _series(gains_db, "gains")
    if frequencies.size != gains_db.size or frequencies.size < 2:
        raise TransferError("bandwidth needs two or more equal-length points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise TransferError("frequencies must be positive and rising")
    if gains_db[0] < -3:
        raise TransferError("the transfer is already below -3 dB at the first frequency")
    below = np.nonzero(gains_db < -3)[0]
    if below.size == 0:
        raise TransferError("the transfer never falls to -3 dB on the grid")
    i = below[0]
    f0, f1 = math.log(frequencies[i - 1]), math.log(frequencies[i])
    g0, g1 = gains_db[i - 1], gains_db[i]
    return math.exp(f0 + (-3 - g0) * (f1 - f0) / (g1 - g0))


def peaking(gains_db):
    """Greatest gain of the jitter transfer above its 0 dB at DC."""
    gains_db = _series(gains_db, "gains")
    return max(0.0, float(np.max(gains_db)))


def worst(values, pick):
    """Least or greatest of the per-N figures, keyed by N."""
    if not values:
        raise TransferError("no figures to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise TransferError(f"figure at N = {key} is not finite")
    if pick == "min":
        return min(values.values())
    if pick == "max":
        return max(values.values())
    raise TransferError(f"pick must be 'min' or 'max', not {pick!r}")


def step_error_pct(model_answer, transistor_answer, step, cycles=10):
    """Largest difference of two step answers over the cycles after the step, in % of the step.

    Each answer is the stepped run less the run without the step, one value a
    cycle, starting at the first cycle that sees the step.
    """
    model_answer = _series(model_answer, "model answer")
    transistor_answer = _series(transistor_answer, "transistor answer")
    if step == 0 or not math.isfinite(step):
        raise TransferError("the step must be finite and not zero")
    if min(model_answer.size, transistor_answer.size) < cycles:
        raise TransferError(f"the step answers need {cycles} cycles")
    gap = model_answer[:cycles] - transistor_answer[:cycles]
    return 100.0 * float(np.max(np.abs(gap))) / abs(step)
