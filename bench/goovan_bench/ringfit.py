import numpy as np

from . import measure, spice

# Ring nodes preset so the transient starts oscillating at once: the four
# stages alternate, with one stage pair already crossed.
RING_IC = ("v({x}.p1)=0 v({x}.n1)={{vdd/2}} v({x}.p2)=0 v({x}.n2)={{vdd/2}} "
           "v({x}.p3)={{vdd/2}} v({x}.n3)=0 v({x}.p4)={{vdd/2}} v({x}.n4)=0")


def ring_ic(instance):
    return ".ic " + RING_IC.format(x=instance)


def _bits(prefix, value, width):
    return [f"V{prefix}{i} {prefix}{i} 0 {{{(value >> i) & 1}*vdd}}" for i in range(width)]


def tuning_deck(corner, cells, points, tstop=3e-9, settle=1e-9):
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
             "Xidac c0 c1 c2 c3 c4 c5 c6 dac_out vband vdd 0 idac", "Vidac dac_out vring 0",
             "Xring b0 b1 b2 b3 vring ckp ckn vband vbp vdd 0 ring",
             "Xdiv2 ckp d2 d2b vdd 0 div2",
             "Xout ckp ckn t0 t1 t2 t3 t4 co cob vdd 0 outbuf",
             "Cco co 0 100f", "Ccob cob 0 100f"]
    lines += _bits("b", 0, 4) + _bits("c", 0, 7) + _bits("t", 16, 5)
    lines += [ring_ic("xring"), ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, code, dv) in enumerate(points):
        for i in range(4):
            lines.append(f"alter Vb{i} dc={((band >> i) & 1) * corner.vdd}")
        for i in range(7):
            lines.append(f"alter Vc{i} dc={((code >> i) & 1) * corner.vdd}")
        lines.append(f"alter Vdv dc={dv}")
        lines.append(f"tran 1p {tstop:.4e} 0 1p")
        lines.append(f"meas tran vr{index} avg v(vring) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran ip{index} avg i(Vigm) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran iq{index} avg i(Vidac) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran id{index} avg i(Vvdd) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"meas tran vb{index} avg v(vband) from={settle:.4e} to={tstop:.4e}")
        lines.append(f"wrdata ring{index}.dat v(ckp)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tune(corner, cells, points, workdir, name="tune", tstop=3e-9, settle=1e-9):
    """Frequency, vring, port current and supply current at each point."""
    log = spice.run(tuning_deck(corner, cells, points, tstop, settle), workdir, name)
    out = []
    for index, point in enumerate(points):
        m = spice.measures(log, [f"vr{index}", f"ip{index}", f"iq{index}", f"id{index}", f"vb{index}"])
        data = spice.read_wrdata(workdir / f"ring{index}.dat")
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


def find_setting(corner, cells, target, workdir, bands=16):
    """Band and DAC code nearest the target frequency, by bisection on band.

    Also returns the frequency step of one code in that band.
    """
    low, high = 0, bands - 1
    tried = {}
    while low < high:
        band = (low + high + 1) // 2
        res = tune(corner, cells, [(band, 64, 0.0)], workdir, name=f"band{band}")[0]
        tried[band] = res["f"]
        if res["f"] > target:
            high = band - 1
        else:
            low = band
    # low is the highest band whose code 64 sits at or below the target
    ends = tune(corner, cells, [(low, 0, 0.0), (low, 127, 0.0), (min(low + 1, bands - 1), 0, 0.0),
                                (min(low + 1, bands - 1), 127, 0.0)], workdir, name="ends")
    best = None
    for lo_res, hi_res in ((ends[0], ends[1]), (ends[2], ends[3])):
        if not lo_res["f"] <= target <= hi_res["f"]:
            continue
        slope = (hi_res["f"] - lo_res["f"]) / 127
        code = (target - lo_res["f"]) / slope
        score = abs(code - 64)
        if best is None or score < best[2]:
            best = (lo_res["band"], int(round(code)), score, slope)
    if best is None:
        raise spice.SimError(f"no band reaches {target / 1e9:.3f} GHz")
    return best[0], best[1], best[3]
