import math

import numpy as np

from .loop import LoopModel


def reference_edges(cycles, tref, start=0.0, tone=None, step=None, ramp=0.0):
    """Rising reference edges with an optional phase tone, phase step or frequency ramp.

    tone is (frequency, amplitude in s, first cycle); step is (cycle, size in s),
    later for a positive size; ramp is the reference frequency slope in Hz/s.
    """
    k = np.arange(cycles + 1)
    if ramp:
        # edge k where the integrated phase f0*t + ramp*t^2/2 reaches k cycles
        f0 = 1 / tref
        edges = start + (np.sqrt(f0 * f0 + 2 * ramp * k) - f0) / ramp
    else:
        edges = start + k * tref
    if tone is not None:
        frequency, amplitude, first = tone
        on = k >= first
        edges = edges + on * amplitude * np.sin(2 * math.pi * frequency * (k - first) * tref)
    if step is not None:
        cycle, size = step
        edges = edges + (k >= cycle) * size
    return edges


async def run(params, logic, rises, offset, code, v=0.0):
    """The loop over the given reference edges, with logic giving the DAC code each cycle.

    logic has async start(code) and edge(decision), so the same loop runs with
    the RTL under cocotb and with a stand-in. Returns the model and the codes.
    """
    model = LoopModel.start(params, rises[0], offset, code, v)
    code = await logic.start(code)
    codes = []
    for k in range(len(rises) - 1):
        codes.append(code)
        decision = model.cycle(code, rises[k], rises[k] + params.tref / 2, rises[k + 1])
        code = await logic.edge(decision)
    return model, np.asarray(codes, dtype=float)


def offsets(model, rises):
    """Divider edge less its reference edge, paired by index."""
    count = min(len(model.div_edges), len(rises))
    return np.asarray(model.div_edges[:count]) - np.asarray(rises[:count])
