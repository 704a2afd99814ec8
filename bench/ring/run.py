#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import spice  # noqa: E402

TARGET_GHZ = 4.8
KV_STEP_V = 0.02
TSTOP = 2.8e-9
SKIP = 0.5e-9
PERIODS = 4
CODE_MAX = 127

POINT = re.compile(r"^POINT\s+(\w+)\s+(.*)$", re.M)
FIELDS = ("band", "code", "dv", "f", "tend", "vr", "iring", "iaux", "iunit")


def set_bits(prefix, count, value, vdd):
    return "\n".join(
        f"alter v{prefix}{k} dc={vdd if (value >> k) & 1 else 0}" for k in range(count))


def set_bits_from(prefix, count, vector):
    lines = []
    for k in range(count):
        lines.append(f"let bit = (floor({vector}/{2**k}) - 2*floor({vector}/{2**(k + 1)}))*supply")
        lines.append(f"alter v{prefix}{k} dc = $&bit")
    return "\n".join(lines)


def measure(tag):
    return f"""tran 2p {TSTOP} 0 2p
let swing = v(xring.p4) - v(xring.n4)
meas tran t1 when swing=0 rise=1 td={SKIP}
meas tran t2 when swing=0 rise={PERIODS + 1} td={SKIP}
meas tran vr avg v(vring) from={SKIP} to={TSTOP}
meas tran iring avg i(vddr) from={SKIP} to={TSTOP}
meas tran iaux avg i(vdda) from={SKIP} to={TSTOP}
meas tran iunit avg i(vunit) from={SKIP} to={TSTOP}
let tend = time[length(time) - 1]
let freq = {PERIODS}/(t2 - t1)/1e9
echo "POINT {tag} $&band $&code $&dv $&freq $&tend $&vr $&iring $&iaux $&iunit"
"""


def deck(corner, bands=tuple(range(16))):
    vdd = corner.vdd
    # Stage 4 starts at mid-swing, so the restorer coupling capacitors start near their
    # running charge and ckp is clean from the first cycle.
    high = 0.3
    ring_start = " ".join(
        f"v(xring.{node})={level:.3f}"
        for node, level in (("p1", 0), ("n1", high), ("p2", 0), ("n2", high),
                            ("p3", 0), ("n3", high), ("p4", high / 2), ("n4", high / 2)))

    # Newton starts near the running bias rather than at zero
    bias_guess = vdd - 0.42

    sweep = []
    for band in bands:
        for code in (0, CODE_MAX):
            sweep.append(f"let band = {band}\nlet code = {code}\nlet dv = 0\n"
                         + set_bits("band", 4, band, vdd) + "\n"
                         + set_bits("code", 7, code, vdd) + "\n"
                         + measure("sweep")
                         + f"let {'flow' if code == 0 else 'fhigh'}[{bands.index(band)}] = freq\n")

    # POINT NEAR THE TARGET, CHOSEN FROM THE SWEEP
    # The band whose DAC range puts the target nearest mid-code is kept, and the code is
    # interpolated linearly between its two ends.
    select = f"""let pick = -1
let best = 1
let b = 0
while b < {len(bands)}
  let share = ({TARGET_GHZ} - flow[b])/(fhigh[b] - flow[b])
  if share ge 0
    if share le 1
      if abs(share - 0.5) lt best
        let best = abs(share - 0.5)
        let pick = b
      end
    end
  end
  let b = b + 1
end
echo "PICK $&pick"
if pick lt 0
  quit 1
end
let band = pick
let code = floor({CODE_MAX}*({TARGET_GHZ} - flow[pick])/(fhigh[pick] - flow[pick]) + 0.5)
"""
    target = (select + set_bits_from("band", 4, "band") + "\n" + set_bits_from("code", 7, "code") + "\n")
    for tag, dv in (("center", 0.0), ("plus", KV_STEP_V), ("minus", -KV_STEP_V)):
        target += f"let dv = {dv}\nalter vdiff dc={dv}\n" + measure(tag)

    return f"""Goovan ring bench
.include {corner.header}
.include {corner.netlist}

* SUPPLIES
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vdda vdda 0 {vdd}

* CONTROL BITS
{chr(10).join(f"vband{k} band{k} 0 0" for k in range(4))}
{chr(10).join(f"vcode{k} code{k} 0 0" for k in range(7))}

* PROPORTIONAL NODE
rtop vdd vmid 20k
rbot vmid 0 20k
vdiff vp vmid 0

* OSCILLATOR CORE
xbias vdd 0 vbn vbp bias
xring band0 band1 band2 band3 vring ckp ckn vband vbp vddr 0 ring
xidac code0 code1 code2 code3 code4 code5 code6 vring vband vdda 0 idac
xgm vp vmid vband vring vdda 0 gm

* NEXT STAGES
xdiv ckp divq divqb vdd 0 div2
xout ckp ckn 0 0 0 0 0 clk_out clk_outb vdd 0 outbuf
cout1 clk_out 0 100f
cout2 clk_outb 0 100f

* VBAND UNIT
Nunit dunit vband 0 0 nmos_lvt nfin=2 l=42n
vunit dunit 0 0.35

.ic {ring_start}
.nodeset v(vbp)={bias_guess:.3f} v(vbn)=0.37 v(vband)=0.42 v(vring)=0.32
.options method=trap
.control
set noaskquit
let supply = {vdd}
let flow = vector({len(bands)})*0
let fhigh = vector({len(bands)})*0
{chr(10).join(sweep)}
{target}
quit 0
.endc
.end
"""


def parse(log):
    failed = re.search(r"^.*measure.*$", log, re.I | re.M)
    if failed:
        raise spice.SimError(f"measure: {failed.group(0).strip()}")
    points = {}
    sweep = []
    for tag, rest in POINT.findall(log):
        values = rest.split()
        if len(values) != len(FIELDS):
            raise spice.SimError(f"unparsed point line: {tag} {rest}")
        row = dict(zip(FIELDS, (float(v) for v in values)))
        if row["tend"] < TSTOP * (1 - 1e-6):
            raise spice.SimError(f"{tag} transient stopped at {row['tend']:.4g} s")
        if not 0.5 < row["f"] < 20:
            raise spice.SimError(f"{tag} frequency {row['f']} GHz is not an oscillation")
        if tag == "sweep":
            sweep.append(row)
        else:
            points[tag] = row
    if len(sweep) != 32 or set(points) != {"center", "plus", "minus"}:
        raise spice.SimError(f"{len(sweep)} sweep points and {sorted(points)} target points")
    return sweep, points


def figures(sweep, points, vdd):
    table = {(int(r["band"]), int(r["code"])): r["f"] for r in sweep}
    overlaps = []
    for band in range(15):
        span = table[band, CODE_MAX] - table[band, 0]
        if span <= 0:
            raise spice.SimError(f"band {band} falls with DAC code")
        overlaps.append((table[band, CODE_MAX] - table[band + 1, 0]) / span * 100)
    center = points["center"]
    band = int(center["band"])
    return {
        "f_low_ghz": table[0, 0],
        "f_high_ghz": table[15, CODE_MAX],
        "overlap_pct": min(overlaps),
        "kv_ghz_per_v": (points["plus"]["f"] - points["minus"]["f"]) / (2 * KV_STEP_V),
        "kdac_mhz_per_lsb": (table[band, CODE_MAX] - table[band, 0]) / CODE_MAX * 1000,
        "ring_power_mw": -(center["iring"] + center["iaux"]) * vdd * 1000,
    }


def report(path, sweep, points):
    lines = ["tag band code dv_v f_ghz vring_v iring_ua iaux_ua iunit_ua"]
    rows = [("sweep", r) for r in sweep] + [(tag, points[tag]) for tag in ("center", "plus", "minus")]
    for tag, r in rows:
        lines.append(f"{tag} {int(r['band'])} {int(r['code'])} {r['dv']:+.3f} {r['f']:.4f} "
                     f"{r['vr']:.4f} {-r['iring'] * 1e6:.1f} {-r['iaux'] * 1e6:.1f} {-r['iunit'] * 1e6:.2f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        corner = spice.corner()
        log = spice.run(deck(corner), corner.workdir, "ring")
        sweep, points = parse(log)
        values = figures(sweep, points, corner.vdd)
        report(corner.workdir / "ring_points.txt", sweep, points)
    except spice.SimError as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
