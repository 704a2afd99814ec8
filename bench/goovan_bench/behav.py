import numpy as np


def _extend(volts, values, span):
    """Both ends of a table carried on along their end slopes by span volts."""
    low = values[0] + (values[1] - values[0]) / (volts[1] - volts[0]) * -span
    high = values[-1] + (values[-1] - values[-2]) / (volts[-1] - volts[-2]) * span
    return np.concatenate([[low], values, [high]])


def ring_divider(points, n_div, init_phase_deg=0.0, name="ringdiv"):
    """Ring and dividers as a fitted port load and a controlled oscillator.

    points holds (vring, port current, frequency) from transistor runs at one
    band and corner, or (vring, port current, frequency, vband) for a model
    that also drives the ring's vband replica output. The port draws the
    fitted current at its voltage, and div runs at the fitted frequency of
    that voltage over n_div. The start phase is the subcircuit parameter
    phase, in degrees, with init_phase_deg as its default.
    """
    points = sorted(points)
    widths = {len(p) for p in points}
    if widths not in ({3}, {4}):
        raise ValueError("ring points must all be (vring, current, frequency) or all add vband")
    volts = np.array([p[0] for p in points], dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("the ring fit needs two or more points of rising vring")
    amps = np.array([p[1] for p in points], dtype=float)
    freqs = np.array([p[2] for p in points], dtype=float)
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequency must rise with vring")
    with_vband = widths == {4}

    # Extend the tables by a tenth of a volt each way along the end slopes,
    # so a transient that leaves the fitted range stays continuous.
    amps = _extend(volts, amps, 0.1)
    freqs = _extend(volts, freqs, 0.1)
    freqs[0] = max(freqs[0], freqs[1] * 0.2)
    grid = np.concatenate([[volts[0] - 0.1], volts, [volts[-1] + 0.1]])
    table = ", ".join(f"{v:.6f}, {a:.6e}" for v, a in zip(grid, amps))
    cntl = " ".join(f"{v:.6f}" for v in grid)
    freq = " ".join(f"{f / n_div:.6e}" for f in freqs)

    ports = "vring div vband vdd vss" if with_vband else "vring div vdd vss"
    lines = [f"* {name}: fitted ring and dividers, N = {n_div}",
             f".subckt {name} {ports} params: phase={init_phase_deg:.4f}",
             f"Bport vring vss I = pwl(V(vring), {table})",
             "Cport vring vss 50f"]
    if with_vband:
        # The transistor ring's replica output, held at its fitted value for
        # the vring of the moment. Its load current is not fitted.
        held = np.array([p[3] for p in points], dtype=float)
        held = np.concatenate([[held[0]], held, [held[-1]]])
        lines.append("Bvband vband vss V = pwl(V(vring), "
                     + ", ".join(f"{v:.6f}, {b:.6f}" for v, b in zip(grid, held)) + ")")
    lines += [f"aosc vring dclk {name}_osc",
              f".model {name}_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5",
              "+ init_phase={phase} rise_delay=1p fall_delay=1p)",
              f"aout [dclk] [div] {name}_dac",
              f".model {name}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=15p t_fall=15p)",
              f".ends {name}"]
    return "\n".join(lines) + "\n"
