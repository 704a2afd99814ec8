#!/usr/bin/env python3
"""Closed loop on transistors at N = 16: started in lock, then a 20 ps reference step."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goovan_bench import deck, measure, spice, transistor_loop  # noqa: E402

STEP = 20e-12
CYCLES = 10
STEP_AT = 1


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    corner = spice.corner()
    work = corner.workdir

    setting = transistor_loop.find_setting(corner, work, log=log)
    stepped, steady = transistor_loop.step_runs(corner, setting, work, STEP, CYCLES, STEP_AT, log=log,
                                                stepped_cycles=STEP_AT + 6)

    log("# offsets with the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in stepped.offsets))
    log("# offsets without the step (ps): " + " ".join(f"{o * 1e12:.1f}" for o in steady.offsets))
    log("# UP widths without the step (ps): " + " ".join(f"{w * 1e12:.0f}" for w in steady.widths))

    # FIGURES
    counts = []
    for run in (stepped, steady):
        ring = measure.crossings(run.data["time"], run.data["v(xip.ckp)"], corner.vdd / 2, "rise")
        counts.append(measure.count_error(ring, run.div[run.div > run.release], transistor_loop.N_DIV))
    spice.figure("count_error", max(counts), "{:.0f}")
    spice.figure("correction_pct", measure.correction_pct(stepped.offsets, steady.offsets, STEP_AT, STEP))

    # Spur and power come from the run without the step, after the first
    # released cycle.
    t = steady.data["time"]
    window = (t > steady.ref[1]) & (t < steady.ref[-1])
    edges = measure.crossings(t[window], steady.data["v(clk_out)"][window], corner.vdd / 2, "rise")
    spice.figure("spur_dbc", measure.spur_dbc(edges, 1 / deck.TREF))
    spice.figure("power_mw", measure.power_mw(t, steady.data["i(vvdd)"], corner.vdd,
                                              steady.ref[1], steady.ref[1] + 8 * deck.TREF))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop")
