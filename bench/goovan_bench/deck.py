import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COSIM_LIB = ROOT / "build" / "rtl" / "goovan_integ_cosim.so"
TREF = 1 / 300e6

DRIVERS = """* BENCH DRIVERS
* A clock or logic level reaches the IP through two inverters of kit devices,
* so every input edge has a real slope and source impedance. They run from
* their own supply vddb, which the power figure leaves out.
Vvddb vddb 0 {vdd}
.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf
"""


def thermometer_lines(band, code):
    """Levels (0 or 1) of the leg, seg and bin lines that the controller drives for a band and DAC code."""
    if not (0 <= band <= 15 and 0 <= code <= 127) or int(band) != band or int(code) != code:
        raise ValueError(f"band {band} and code {code} are not a band and a DAC code")
    levels = {f"leg{k}": int(band > k) for k in range(15)}
    levels.update({f"seg{k}": int(code // 8 > k) for k in range(15)})
    levels.update({f"bin{k}": (code >> k) & 1 for k in range(3)})
    return levels


def pwl_clock(edges, period, rise=20e-12, duty=0.5):
    """PWL text of a clock whose rising edges fall at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, level in ((edge - rise / 2, 0), (edge + rise / 2, 1),
                            (edge + duty * period - rise / 2, 1), (edge + duty * period + rise / 2, 0)):
            if time <= points[-1][0]:
                raise ValueError("clock edges overlap")
            points.append((time, level))
    return " ".join(f"{t:.5e} {{{level}*vdd}}" for t, level in points)


def clock_source(name, node, edges, period):
    return (f"V{name} {name}_src 0 PWL({pwl_clock(edges, period)})\n"
            f"R{name} {name}_src {name}_in 100\n"
            f"X{name}_buf {name}_in {node} vddb 0 bench_buf\n")


def level_source(name, node, high):
    return f"V{name} {node} 0 {{{1 if high else 0}*vdd}}\n"


def logic_block(ref_clk, samp, rst_n, hold, preset_code, dac_nodes):
    """Integral-path logic co-simulated through d_cosim."""
    if not COSIM_LIB.exists():
        raise FileNotFoundError(f"{COSIM_LIB} is missing: run make build")
    bits = [f"lg_code{index}" for index in range(7)]
    lines = ["* INTEGRAL LOGIC"]
    lines.append(".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)")
    lines.append(".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)")
    lines.append(f'.model lg_cosim d_cosim simulation="{COSIM_LIB}" delay=10p')
    for index in range(7):
        lines.append(level_source(f"lgp{index}", bits[index], (preset_code >> index) & 1).strip())
    inputs = [ref_clk, rst_n, samp, hold] + bits
    digital = [f"lgd_{index}" for index in range(len(inputs))]
    lines.append(f"alg_in [{' '.join(inputs)}] [{' '.join(digital)}] lg_adc")
    outputs = [f"lgq_{index}" for index in range(7)]
    # d_cosim maps the first node of a vector to its most significant bit
    lines.append(f"alg [{' '.join(reversed(digital))}] [{' '.join(reversed(outputs))}] lg_cosim")
    raw = [f"lga_{index}" for index in range(7)]
    lines.append(f"alg_out [{' '.join(outputs)}] [{' '.join(raw)}] lg_dac")
    for index, node in enumerate(dac_nodes):
        lines.append(f"Xlg_buf{index} lga_{index} {node} vddb 0 bench_buf")
    return "\n".join(lines) + "\n"


PARAM = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")


def fill(text, values):
    """Deck text with the named .param values replaced; each name must appear once."""
    found = {name: 0 for name in values}
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            def swap(match):
                name = match.group(1)
                if name in values:
                    found[name] += 1
                    return f"{name}={values[name]}"
                return match.group(0)
            line = PARAM.sub(swap, line)
        lines.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise ValueError(f"deck parameters not found exactly once: {', '.join(missing)}")
    return "\n".join(lines) + "\n"
