import numpy as np

from . import deck, measure, spice

T = deck.TREF
# A short burst of reference pulses takes the logic through reset and loads
# the preset code within the first nanosecond, before the ring has settled.
BURST = [0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9]
BURST_WIDTH = 0.08e-9


# Detector, pump, filter and both paths around a ring at vring and a divider
# at div_clk. The pump is held off while the filter node is preset, as in
# goovan_analog.
DETECTOR_AND_PATHS = """Xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
Nenn en preset 0 0 nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xgm vp vmid vband vring vdd 0 gm
Xidac dac0 dac1 dac2 dac3 dac4 dac5 dac6 vring vband vdd 0 idac
Xsamp ref_clk vp vmid strim0 strim1 strim2 strim3 strim4 samp vdd 0 sampler"""


def reference_pwl(edges):
    points = [(0.0, 0.0)]
    rise = 20e-12
    for start in BURST:
        points += [(start, 0), (start + rise, 1), (start + BURST_WIDTH, 1), (start + BURST_WIDTH + rise, 0)]
    for edge in edges:
        for time, level in ((edge - rise / 2, 0), (edge + rise / 2, 1),
                            (edge + T / 2 - rise / 2, 1), (edge + T / 2 + rise / 2, 0)):
            if time <= points[-1][0]:
                raise ValueError("reference edges overlap")
            points.append((time, level))
    return " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)


def level(name, node, value):
    return f"V{name} {node}_src 0 {{{value}*vdd}}\nR{name} {node}_src {node} 1k\n"


def bus(prefix, node, value, width):
    return "".join(level(f"{prefix}{i}", f"{node}{i}", (value >> i) & 1) for i in range(width))


def controls(release, preset_code, ref_edges):
    """Reference, reset, preset and logic around the analog blocks."""
    text = [deck.DRIVERS]
    text.append(f"Vref ref_src 0 PWL({reference_pwl(ref_edges)})\nRref ref_src ref_in 100\n"
                "Xref_buf ref_in ref_clk vddb 0 bench_buf\n")
    text.append("Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 40p 0 50p {vdd})\n")
    rel = "" if release is None else f" {release:.6e} {{vdd}} {release + 20e-12:.6e} 0"
    text.append(f"Vpre preset_src 0 PWL(0 {{vdd}}{rel})\nRpre preset_src preset 1k\n")
    text.append(deck.logic_block("ref_clk", "samp", "rst_n", "preset", preset_code,
                                 [f"dac{i}" for i in range(7)]))
    return "".join(text)


def analyse(data, vdd, release, up="v(up)"):
    """Edge-based figures of a closed-loop run."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    ref = ref[ref > release]
    div = measure.crossings(t, data["v(div_clk)"], vdd / 2, "rise")
    offsets = measure.paired_offsets(ref, div, T)
    up = data[up]
    widths = []
    for edge in ref:
        window = (t >= edge - 0.1e-9) & (t <= edge + T / 2)
        if np.count_nonzero(window) > 2:
            w = measure.pulse_widths(t[window], up[window], vdd / 2)
            if w.size:
                widths.append(w[0])
    return ref, div, offsets, np.asarray(widths)
