#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goovan_bench import deck, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
CODES = 128

# The band of 4.8 GHz at tt, with vring's running level there at each corner.
BAND = 10
VLOAD = {"tt": 0.36, "ss": 0.37, "ff": 0.35}

CODE = re.compile(r"^CODE\s+(.*)$", re.M)
# When source stepping fails, ngspice falls back to a pseudo-transient and reports its last
# point as the operating point. That point is not settled (0.12 LSB off at ff, seed 1, code 127).
FALLBACK = re.compile(r"^.*transient op started.*$", re.I | re.M)
READ = (0, 1, 2, 4) + tuple(range(8, 128, 8))
CHECKS = (7, 63, 127)
# A code read whole must match the sum of its cells this closely, in LSB.
SUM_TOLERANCE_LSB = 0.05
# No code moves the bias or the replica, so vbp and vband must agree this closely over the
# codes. A wider spread means the operating point found the bias in another state.
BIAS_TOLERANCE_V = 1e-3


def parse(log):
    """DAC and gm currents in A, and vbp and vband in V, at each code read, from the CODE
    lines of a log."""
    failed = re.search(r"^.*(error: measure|=\s*failed).*$", log, re.I | re.M)
    if failed:
        raise spice.SimError(f"measure: {failed.group(0).strip()}")
    fallback = FALLBACK.search(log)
    if fallback:
        raise spice.SimError(f"operating point not settled: {fallback.group(0).strip()}")
    idac, igm, bias = {}, {}, {}
    for rest in CODE.findall(log):
        values = rest.split()
        if len(values) != 5:
            raise spice.SimError(f"unparsed code line: {rest}")
        try:
            code = int(values[0])
            current, gm, vbp, vband = (float(value) for value in values[1:])
        except ValueError as error:
            raise spice.SimError(f"unparsed code line: {rest}") from error
        if not np.isfinite([current, gm, vbp, vband]).all() or code in idac:
            raise spice.SimError(f"code {code} read twice or not finite")
        idac[code], igm[code], bias[code] = current, gm, (vbp, vband)
    missing = sorted(set(READ + CHECKS) - set(idac))
    if missing:
        raise spice.SimError(f"codes {missing} were not read")
    return idac, igm, bias


def check_bias(bias):
    """Spread of vbp and of vband over the codes read, in V; a spread over
    BIAS_TOLERANCE_V raises, naming the codes at both ends."""
    spreads = []
    for index, name in enumerate(("vbp", "vband")):
        levels = {code: pair[index] for code, pair in bias.items()}
        low, high = min(levels, key=levels.get), max(levels, key=levels.get)
        spread = levels[high] - levels[low]
        if spread > BIAS_TOLERANCE_V:
            raise spice.SimError(f"{name} is {levels[low]:.4f} V at code {low} and {levels[high]:.4f} V "
                                 f"at code {high}: the bias has more than one operating point")
        spreads.append(spread)
    return tuple(spreads)


def compose(idac):
    """Current of every code from the cells and segments read alone.

    The cells share only the reference gate and the held output, so at DC each code's
    current is the segments' current at its multiple of 8 plus its binary cells.
    """
    cells = [idac[1 << bit] - idac[0] for bit in range(3)]
    codes = np.arange(CODES)
    return np.array([idac[8 * (code // 8)] + sum(cells[bit] for bit in range(3) if code >> bit & 1)
                     for code in codes])


def check_sum(idac, currents, lsb):
    worst = max(abs(currents[code] - idac[code]) / lsb for code in CHECKS)
    if worst > SUM_TOLERANCE_LSB:
        raise spice.SimError(f"codes read whole differ from their cells by {worst:.3f} LSB")
    return worst


def steps(currents):
    """Worst step less 1 LSB (signed, in LSB), the count of falling steps, and the LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.isfinite(currents).all():
        raise spice.SimError("a step needs two or more finite currents")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise spice.SimError(f"full scale {currents[-1] - currents[0]:.3g} A is not positive")
    dnl = np.diff(currents) / lsb - 1
    worst = dnl[np.argmax(np.abs(dnl))]
    return float(worst), int((np.diff(currents) < 0).sum()), float(lsb)


def balance(gm_currents, lsb):
    """Mean gm output current over the codes read, in DAC LSB, positive into vring."""
    return float(np.mean(list(gm_currents)) / lsb)


def circuit(netlist, corner, seed):
    values = {"band": BAND, "vload": VLOAD.get(corner.process, 0.35)}
    text = deck.fill((HERE / "dac.sp").read_text(), values)
    if text.count(".include cells.sp") != 1:
        raise spice.SimError("dac.sp must include cells.sp once")
    return mismatch.apply(text.replace(".include cells.sp", netlist), corner.sigma, seed)


def main():
    corner = spice.corner()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    rows = ["seed lsb_ua fs_ua dnl_worst_lsb negative_steps gm_balance_lsb vbp_v vband_v"]
    for seed in range(1, corner.samples + 1):
        workdir = corner.workdir / f"seed{seed}"
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "corner.sp").write_text(f".include {corner.header}\n")
        read, igm, bias = parse(spice.run(circuit(netlist, corner, seed), workdir, "dac"))
        check_bias(bias)
        currents = compose(read)
        worst, negative, lsb = steps(currents)
        check_sum(read, currents, lsb)
        gm_lsb = balance(igm.values(), lsb)
        np.savetxt(workdir / "codes.txt", np.column_stack([np.arange(CODES), currents]),
                   header="code idac_a", fmt=["%d", "%.6e"])
        rows.append(f"{seed} {lsb * 1e6:.4f} {(currents[-1] - currents[0]) * 1e6:.2f} {worst:+.3f} "
                    f"{negative} {gm_lsb:+.2f} {bias[0][0]:.4f} {bias[0][1]:.4f}")
        spice.figure("dnl_worst_lsb", worst)
        spice.figure("negative_steps", negative, "{:d}")
        spice.figure("gm_balance_lsb", gm_lsb)
    (corner.workdir / "dac_seeds.txt").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "idac bench")
