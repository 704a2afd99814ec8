import numpy as np


def ring_divider(points, n_div, init_phase_deg=0.0, name="ringdiv"):
    """Ring and dividers as a fitted port load and a controlled oscillator.

    points holds (vring, port current, frequency) from transistor runs at one
    band and corner. The port draws the fitted current at its voltage, and
    div_clk runs at the fitted frequency of that voltage over n_div.
    """
    points = sorted(points)
    volts = np.array([p[0] for p in points])
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("the ring fit needs two or more points of rising vring")
    amps = np.array([p[1] for p in points])
    freqs = np.array([p[2] for p in points])
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequency must rise with vring")
    # Extend both tables by a tenth of a volt each way along the end slopes,
    # so a transient that leaves the fitted range stays continuous.
    lo, hi = volts[0] - 0.1, volts[-1] + 0.1
    amp_lo = amps[0] + (amps[1] - amps[0]) / (volts[1] - volts[0]) * (lo - volts[0])
    amp_hi = amps[-1] + (amps[-1] - amps[-2]) / (volts[-1] - volts[-2]) * (hi - volts[-1])
    f_lo = max(freqs[0] * 0.2, freqs[0] + (freqs[1] - freqs[0]) / (volts[1] - volts[0]) * (lo - volts[0]))
    f_hi = freqs[-1] + (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2]) * (hi - volts[-1])
    volts = np.concatenate([[lo], volts, [hi]])
    amps = np.concatenate([[amp_lo], amps, [amp_hi]])
    freqs = np.concatenate([[f_lo], freqs, [f_hi]])
    table = ", ".join(f"{v:.6f}, {a:.6e}" for v, a in zip(volts, amps))
    cntl = " ".join(f"{v:.6f}" for v in volts)
    freq = " ".join(f"{f / n_div:.6e}" for f in freqs)
    return f"""* {name}: fitted ring and dividers, N = {n_div}
.subckt {name} vring div vdd vss
Bport vring vss I = pwl(V(vring), {table})
Cport vring vss 50f
aosc vring dclk {name}_osc
.model {name}_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5
+ init_phase={init_phase_deg:.4f} rise_delay=1p fall_delay=1p)
aout [dclk] [div] {name}_dac
.model {name}_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=15p t_fall=15p)
.ends {name}
"""
