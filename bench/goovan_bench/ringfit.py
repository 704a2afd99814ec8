from pathlib import Path

import numpy as np

from . import deck, measure, spice

# Ring nodes preset so the transient starts oscillating at once: the four
# stages alternate, with one stage pair already crossed.
RING_IC = ("v({x}.p1)=0 v({x}.n1)={{vdd/2}} v({x}.p2)=0 v({x}.n2)={{vdd/2}} "
           "v({x}.p3)={{vdd/2}} v({x}.n3)=0 v({x}.p4)={{vdd/2}} v({x}.n4)=0")


def ring_ic(instance):
    return ".ic " + RING_IC.format(x=instance)


def _bits(prefix, value, width):
    return [f"V{prefix}{i} {prefix}{i} 0 {{{(value >> i) & 1}*vdd}}" for i in range(width)]


def _lines(band, code):
    return [f"V{node} {node} 0 {{{level}*vdd}}" for node, level in deck.thermometer_lines(band, code).items()]


def tuning_deck(corner, cells, points, tstop=3e-9, settle=1e-9, max_step=1e-12, name="tune"):
    """One ngspice session measuring the ring at each (band, code, dv) point.

    The ring carries its real loads (div2 and outbuf inputs), the integral DAC
    and the transconductor, whose inputs sit dv apart around a mid-rail
    divider. The port current is what idac and gm push into vring.
    """
    lines = ["ring tuning", f".include {corner.header}", cells,
             "Vvdd vdd 0 {vdd}",
             "Xbias vdd 0 vbn vbp bias",
             "Rm1 vdd vmid {20k*rscale}", "Rm2 vmid 0 {20k*rscale}", "Cm vmid 0 {2p*cscale}",
             "Vdv vp vmid 0",
             "Xgm vp vmid vband gm_out vdd 0 gm", "Vigm gm_out vring 0",
             "Xidac " + " ".join(f"seg{k}" for k in range(15)) + " bin0 bin1 bin2 dump dac_out vband vdd 0 idac",
             "Vidac dac_out vring 0",
             "Xring " + " ".join(f"leg{k}" for k in range(15)) + " filter_bypass dump vring ckp ckn vband vbp vdd 0 ring",
             "Vfilter_bypass filter_bypass 0 0",
             "Xdiv2 ckp d2 d2b vdd 0 div2",
             "Xout ckp ckn t0 t1 t2 t3 t4 co cob vdd 0 outbuf",
             "Cco co 0 100f", "Ccob cob 0 100f"]
    lines += _lines(0, 0) + _bits("t", 16, 5)
    # Gmin stepping never finds this operating point and takes four times as
    # long as the source stepping that then does, so it is skipped.
    lines += [ring_ic("xring"), ".options method=trap klu gminsteps=0", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    for index, (band, code, dv) in enumerate(points):
        for node, level in deck.thermometer_lines(band, code).items():
            lines.append(f"alter V{node} dc={level * corner.vdd}")
        lines.append(f"alter Vdv dc={dv}")
        lines.append(f"tran 1p {tstop:.4e} 0 {max_step:.3e}")
        lines.append(f"meas tran vr{index} avg v(vring) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran ip{index} avg i(Vigm) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran iq{index} avg i(Vidac) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran id{index} avg i(Vvdd) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran vb{index} avg v(vband) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"wrdata {name}_{index}.dat v(ckp)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tune(corner, cells, points, workdir, name="tune", tstop=3e-9, settle=1e-9, max_step=1e-12):
    """Frequency, vring, port current and supply current at each point."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for index in range(len(points)):
        stale = workdir / f"{name}_{index}.dat"
        if stale.exists():
            stale.unlink()
    log = spice.run(tuning_deck(corner, cells, points, tstop, settle, max_step, name), workdir, name)
    out = []
    for index, point in enumerate(points):
        m = spice.measures(log, [f"vr{index}", f"ip{index}", f"iq{index}", f"id{index}", f"vb{index}"])
        data = spice.read_wrdata(workdir / f"{name}_{index}.dat")
        if data["time"][-1] < tstop * (1 - 1e-6):
            raise spice.SimError(f"{name}: point {index} stopped at {data['time'][-1]:.3g} s")
        edges = measure.crossings(data["time"], data["v(ckp)"], corner.vdd / 2, "rise")
        edges = edges[edges > settle]
        out.append({
            "band": point[0], "code": point[1], "dv": point[2],
            "f": measure.frequency(edges),
            "vring": m[f"vr{index}"],
            "iport": m[f"ip{index}"] + m[f"iq{index}"],
            "power": -m[f"id{index}"] * corner.vdd,
            "vband": m[f"vb{index}"],
        })
    return out


def search_band(frequency_at, target, bands=16):
    """Highest band whose code 64 sits at or below the target, by bisection.

    frequency_at(band) gives the frequency of a band at code 64. Band 0 is
    returned when even it runs above the target.
    """
    low, high = 0, bands - 1
    while low < high:
        band = (low + high + 1) // 2
        if frequency_at(band) > target:
            high = band - 1
        else:
            low = band
    return low


def pick_band(middle, low, target):
    """Band to use and the DAC end to measure its slope at.

    middle maps the bands tried by the search to their frequency at code 64,
    and low is the band the search kept. Of low and the band above it, the one
    whose code 64 lies nearer the target in ratio is used, and its slope is
    taken towards the target.
    """
    candidates = [band for band in (low, low + 1) if band in middle]
    if not candidates:
        raise ValueError(f"band {low} was not tried")
    band = min(candidates, key=lambda b: abs(np.log(middle[b] / target)))
    return band, (127 if target >= middle[band] else 0)


def pick_code(f_middle, f_end, end_code, target):
    """DAC code of the target and the frequency step of one code, from a band's
    frequency at code 64 and at one end code."""
    if end_code == 64:
        raise ValueError("the end code must not be the middle code")
    slope = (f_end - f_middle) / (end_code - 64)
    if not slope > 0:
        raise ValueError("frequency does not rise with the code")
    code = 64 + (target - f_middle) / slope
    if not -0.5 <= code <= 127.5:
        raise spice.SimError(f"the band does not reach {target / 1e9:.3f} GHz (code {code:.0f})")
    return int(round(code)), slope


SEARCH_STOP = 2e-9
SEARCH_SETTLE = 0.7e-9
SEARCH_STEP = 4e-12


def find_setting(corner, cells, target, workdir, bands=16):
    """Band and DAC code nearest the target frequency, and the frequency step of one code."""
    middle = {}

    def frequency_at(band):
        middle[band] = tune(corner, cells, [(band, 64, 0.0)], workdir, name=f"band{band}", tstop=SEARCH_STOP,
                            settle=SEARCH_SETTLE, max_step=SEARCH_STEP)[0]["f"]
        return middle[band]

    low = search_band(frequency_at, target, bands)
    if low not in middle:
        frequency_at(low)
    band, end_code = pick_band(middle, low, target)
    f_end = tune(corner, cells, [(band, end_code, 0.0)], workdir, name="end", tstop=SEARCH_STOP,
                 settle=SEARCH_SETTLE, max_step=SEARCH_STEP)[0]["f"]
    code, slope = pick_code(middle[band], f_end, end_code, target)
    return band, code, slope
