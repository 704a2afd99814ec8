#!/usr/bin/env python3
"""Run the block check decks at one corner and print their figures."""
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import measure, mismatch, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
IP = HERE.parents[1] / "ip"
# Corner values of the run, from the corner table of the locked limits.
CORNER = {}


class CheckFailed(RuntimeError):
    pass


def prepare(workdir, header):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.sp").write_text(header)
    link = workdir / "ip"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(IP)


def simulate(deck_name, workdir, outputs, tstop, deck_text=None):
    text = deck_text if deck_text is not None else (HERE / deck_name).read_text()
    for name in outputs:
        path = workdir / name
        if path.exists():
            path.unlink()
    spice.run(text, workdir, Path(deck_name).stem)
    data = {}
    for name in outputs:
        wave = spice.read_wrdata(workdir / name)
        if wave["time"][-1] < tstop * (1 - 1e-6):
            raise spice.SimError(f"{name}: transient stopped at {wave['time'][-1]:.4g} s of {tstop:.4g} s")
        data[name] = wave
    return data


def figure(name, value, fmt="{:.4g}"):
    spice.figure(name, value, fmt)


def check(ok, message, failures):
    if not ok:
        failures.append(message)
        print(f"FAIL {message}", flush=True)


def full_swing(v, vdd):
    return v.min() < 0.1 * vdd and v.max() > 0.9 * vdd


def supply_power(t, current, vdd, start, stop):
    keep = (t >= start) & (t <= stop)
    return -vdd * float(np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


# DIVIDERS
def intervals(wave, clock, out, vdd, settle):
    t = wave["time"]
    clock_edges = measure.crossings(t, wave[clock], vdd / 2, "rise")
    out_edges = measure.crossings(t, wave[out], vdd / 2, "rise")
    out_edges = out_edges[out_edges > settle]
    if out_edges.size < 3:
        return np.array([], dtype=int), out_edges
    return measure.counts_between(clock_edges, out_edges), out_edges


def check_div2(workdir, corner, failures):
    vdd = CORNER["vdd"]
    tstop = 6e-9
    outputs = [f"div2_{f}.txt" for f in ("3.0", "4.8", "6.0")]
    outputs += [f"div2_start_{s}.txt" for s in range(8)]
    data = simulate("div2.sp", workdir, outputs, tstop)
    for f in ("3.0", "4.8", "6.0"):
        wave = data[f"div2_{f}.txt"]
        counts, edges = intervals(wave, "v(ck)", "v(q)", vdd, 1e-9)
        ratio = float(counts[0]) if counts.size and np.all(counts == counts[0]) else float("nan")
        print(f"div2_ratio_{f.replace('.', 'p')}ghz = {ratio:g}", flush=True)
        check(ratio == 2, f"div2 ratio at {f} GHz is {counts.tolist()}", failures)
        late = wave["time"] > 1e-9
        for node in ("v(q)", "v(qb)"):
            check(full_swing(wave[node][late], vdd), f"div2 {node} not full swing at {f} GHz", failures)
        if f == "4.8":
            power = supply_power(wave["time"], wave["i(vdut)"], vdd, edges[0], edges[-1])
            figure("div2_power_uw", power * 1e6)
    bad = 0
    for s in range(8):
        counts, _ = intervals(data[f"div2_start_{s}.txt"], "v(ck)", "v(q)", vdd, 0.5e-9)
        ok = counts.size > 0 and np.all(counts == 2)
        bad += not ok
        check(ok, f"div2 start state {s} gives {counts.tolist()}", failures)
    print(f"div2_start_states_ok = {8 - bad}", flush=True)


def check_div58(workdir, corner, failures):
    vdd = CORNER["vdd"]
    tstop = 14e-9
    freqs = ("1.5", "2.4", "3.0")
    outputs = [f"div58_{f}_{s}.txt" for f in freqs for s in range(4)]
    outputs += [f"div58_start_{s}.txt" for s in range(8)]
    data = simulate("div58.sp", workdir, outputs, tstop)
    for f in freqs:
        for s in range(4):
            wave = data[f"div58_{f}_{s}.txt"]
            counts, edges = intervals(wave, "v(ck)", "v(q)", vdd, 1e-9)
            ratio = float(counts[0]) if counts.size >= 2 and np.all(counts == counts[0]) else float("nan")
            print(f"div58_ratio_{f.replace('.', 'p')}ghz_nsel{s} = {ratio:g}", flush=True)
            check(ratio == 5 + s, f"div58 nsel {s} at {f} GHz gives {counts.tolist()}", failures)
            late = wave["time"] > 1e-9
            check(full_swing(wave["v(q)"][late], vdd), f"div58 q not full swing at {f} GHz nsel {s}", failures)
            if f == "2.4" and s == 3:
                power = supply_power(wave["time"], wave["i(vdut)"], vdd, edges[0], edges[-1])
                figure("div58_power_uw", power * 1e6)
    bad = 0
    for s in range(8):
        counts, _ = intervals(data[f"div58_start_{s}.txt"], "v(ck)", "v(q)", vdd, 3e-9)
        ok = counts.size >= 2 and np.all(counts == 5)
        bad += not ok
        check(ok, f"div58 start state {s} gives {counts.tolist()}", failures)
    print(f"div58_start_states_ok = {8 - bad}", flush=True)


# OUTPUT BUFFER
def duty_of(wave, node, vdd, start):
    t = wave["time"]
    rises = measure.crossings(t, wave[node], vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size < 3:
        raise CheckFailed(f"{node} has too few edges")
    return measure.duty(t, wave[node], vdd / 2, rises[0], rises[-1])


def check_outbuf(workdir, corner, failures):
    vdd = CORNER["vdd"]
    tstop = 3e-9
    codes = (0, 1, 15, 16, 17, 30, 31)
    outputs = [f"outbuf_{c}.txt" for c in codes]
    data = simulate("outbuf.sp", workdir, outputs, tstop)
    duty = {}
    for c in codes:
        wave = data[f"outbuf_{c}.txt"]
        duty[c] = duty_of(wave, "v(clk_out)", vdd, 1e-9)
        duty_b = duty_of(wave, "v(clk_outb)", vdd, 1e-9)
        figure(f"outbuf_duty_code{c}_pct", duty[c])
        figure(f"outbuf_dutyb_code{c}_pct", duty_b)
        late = wave["time"] > 1e-9
        for node in ("v(clk_out)", "v(clk_outb)"):
            check(full_swing(wave[node][late], vdd), f"outbuf {node} not full swing at code {c}", failures)
        if c == 16:
            figure("outbuf_input_duty_pct", duty_of(wave, "v(ckp)", vdd, 1e-9))
            rises = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
            rises = rises[rises > 1e-9]
            power = supply_power(wave["time"], wave["i(vdut)"], vdd, rises[0], rises[-1])
            figure("outbuf_power_uw", power * 1e6)
    steps = np.diff([duty[c] for c in codes])
    figure("outbuf_range_low_pct", duty[0] - duty[16])
    figure("outbuf_range_high_pct", duty[31] - duty[16])
    figure("outbuf_step_mean_pct", (duty[31] - duty[0]) / 31)
    figure("outbuf_step_mid_pct", (duty[17] - duty[15]) / 2)
    figure("outbuf_step_end_low_pct", duty[1] - duty[0])
    figure("outbuf_step_end_high_pct", duty[31] - duty[30])
    check(np.all(steps > 0), "outbuf duty not monotonic in the trim code", failures)


# DUTY COMPARATOR
def check_dcc_cmp(workdir, corner, failures):
    vdd = CORNER["vdd"]
    tstop = 20e-9
    outputs = [f"dcc_{d}.txt" for d in ("49", "51")]
    data = simulate("dcc_cmp.sp", workdir, outputs, tstop)
    for d, want in (("49", 0), ("51", 1)):
        wave = data[f"dcc_{d}.txt"]
        t = wave["time"]
        clocks = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
        decisions = []
        for edge in clocks[clocks > 2e-9]:
            index = np.searchsorted(t, edge + 1e-9)
            if index < t.size:
                decisions.append(int(wave["v(q)"][index] > vdd / 2))
        check(len(decisions) >= 4, f"dcc_cmp too few decisions at {d} %", failures)
        check(all(x == want for x in decisions), f"dcc_cmp decisions at {d} % are {decisions}", failures)
        print(f"dcc_decision_{d}pct = {decisions[-1] if decisions else float('nan')}", flush=True)
        period = 1 / 4.8e9
        for node in ("v(xdut.avgp)", "v(xdut.avgn)"):
            ripple = []
            for edge in clocks[clocks > 8e-9]:
                keep = (t > edge - 1.2e-9) & (t < edge - 0.05e-9)
                grid = np.arange(t[keep][0], t[keep][-1], 0.1e-12)
                v = np.interp(grid, t, wave[node])
                width = int(round(period / 0.1e-12))
                mean = np.convolve(v, np.ones(width) / width, mode="valid")
                residual = v[width // 2: width // 2 + mean.size] - mean
                ripple.append(residual.max() - residual.min())
            if not ripple:
                raise CheckFailed("dcc_cmp has no settled clock edge for the ripple")
            pct = 100 * max(ripple) / vdd
            figure(f"dcc_ripple_{d}_{node[-5:-1]}_pct", pct)
            check(pct < 0.1, f"dcc_cmp ripple on {node} is {pct:.3f} % of duty", failures)


def check_dcc_offset(workdir, corner, failures):
    vdd = CORNER["vdd"]
    deck = (HERE / "dcc_offset.sp").read_text()
    ip_line = ".include ip/dcc_cmp.sp"
    if ip_line not in deck:
        raise CheckFailed("dcc_offset deck does not include the comparator")
    body = deck.replace(ip_line, (IP / "dcc_cmp.sp").read_text())
    offsets = []
    for seed in range(1, int(CORNER["mismatch_samples"]) + 1):
        text = mismatch.apply(body, CORNER["mismatch_sigma_v"], seed)
        data = simulate("dcc_offset.sp", workdir, ["dcc_offset.txt"], 440e-9, deck_text=text)
        wave = data["dcc_offset.txt"]
        t = wave["time"]
        clocks = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
        trips = []
        for lo, hi, rising in ((20e-9, 220e-9, True), (220e-9, 420e-9, False)):
            for edge in clocks[(clocks > lo) & (clocks < hi)]:
                index = np.searchsorted(t, edge + 1e-9)
                decision = wave["v(q)"][index] > vdd / 2
                if decision == rising:
                    trips.append(np.interp(edge, t, wave["v(dif)"]))
                    break
        if len(trips) != 2:
            raise CheckFailed(f"dcc_cmp seed {seed}: the ramp never flipped the decision")
        offset = 0.5 * (trips[0] + trips[1])
        offsets.append(offset)
        figure(f"dcc_offset_seed{seed}_mv", offset * 1e3)
        figure(f"dcc_hysteresis_seed{seed}_mv", 0.5 * (trips[0] - trips[1]) * 1e3)
    rms = float(np.sqrt(np.mean(np.square(offsets))))
    figure("dcc_offset_rms_mv", rms * 1e3)
    check(rms <= 3e-3, f"dcc_cmp offset {rms * 1e3:.2f} mV rms", failures)


CHECKS = {
    "div2": check_div2,
    "div58": check_div58,
    "outbuf": check_outbuf,
    "dcc_cmp": check_dcc_cmp,
    "dcc_offset": check_dcc_offset,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+", choices=sorted(CHECKS))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--wscale", type=float, default=1.0)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir", type=Path)
    args = parser.parse_args()
    overrides = {"wscale": args.wscale} if args.temp is None else {"wscale": args.wscale, "temp": args.temp}
    try:
        header, params = spice.corner_header(args.corner, **overrides)
    except spice.SimError as exc:
        print(f"FAIL {exc}", flush=True)
        return 1
    CORNER.update(params)
    root = args.workdir or Path(tempfile.mkdtemp(prefix=f"blocks_{args.corner}_"))
    failures = []
    for block in args.blocks:
        workdir = root / block
        prepare(workdir, header)
        print(f"# {block} at {args.corner}, run folder {workdir}", flush=True)
        try:
            CHECKS[block](workdir, args.corner, failures)
        except (spice.SimError, measure.MeasureError, CheckFailed, OSError, ValueError) as exc:
            failures.append(f"{block}: {exc}")
            print(f"FAIL {block}: {exc}", flush=True)
    if failures:
        print(f"{len(failures)} check(s) failed", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
