#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

RTL = [ROOT / "rtl" / f"goovan_{name}.sv" for name in ("ctrl", "regs", "count", "sar", "integ")]
RESET_BENCH = HERE / "tb_reset.sv"
REGISTER_MODULE = "cocotb_registers"
REGISTER_CASES = ("registers_reset", "registers_read_back", "registers_force", "manual_start", "sticky_loss")
TOPLEVEL = "goovan_ctrl"
TOOL_MINUTES = 10
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
TREF = 1 / 300e6

# JUDGING
FREQUENCY_AT_LOCK = 0.02          # the lock test must reject a ring more than 2 % off
LOCK_POINT_WINDOW = 25e-12        # mean phase at the end against 5 % of the period less the reset delay
END_CYCLES = 64
DAC_MEAN_WINDOW = 0.25            # LSB; the proportional path holds about a tenth of a code
STATUS, STATE_BITS, LOCK_BIT, NO_BAND_BIT, LOSS_BIT = 0xA, 0x7, 0x10, 0x20, 0x40
IDLE, BIAS, SEARCH, NO_BAND = 0, 1, 2, 6
NO_BAND_READS = range(400, 800, 25)
MISSES_SHOWN = 4
HOP_SEL, HOP_UP, HOP_DN = 0x3, 0x4, 0x5

CASE_KEYS = {"name", "n_div", "phases", "map", "loop", "registers", "ctrl", "bus", "expect", "cycles",
             "after_lock", "lock_within_us", "final_band", "dac_mean", "temperature", "hops_from_map",
             "hops_each_way", "max_excursion_ps", "samp_trim", "relock"}
MAP_KEYS = {"f_low", "band_step", "dac_span", "anchor", "temperature", "second_temperature", "second_scale"}
LOOP_KEYS = {"icp", "kico", "ripple_pole", "sampler_offset", "reset_delay", "rp", "cp", "gm", "div_delay",
             "sampler_delay", "charge_offset", "sink_ratio"}

UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# ICARUS RESET TEST

def parse_reset_output(text):
    """Unknown output bits printed by the reset test; the run must reach its last line."""
    counts = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        match = UNKNOWN.match(line)
        if match:
            counts.append(int(match.group(1)))
        elif line.startswith("unknown_outputs"):
            raise BenchError(f"unparsed reset line: {line!r}")
        elif line == "reset test done":
            finished = True
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} unknown_outputs lines")
    if not finished:
        raise BenchError("the reset test did not reach its end")
    return counts[0]


def reset_test(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = workdir / "tb_reset.vvp"
    if image.exists():
        image.unlink()
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(s) for s in RTL],
                           capture_output=True, text=True, timeout=TOOL_MINUTES * 60)
    if built.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{built.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir,
                            timeout=TOOL_MINUTES * 60)
    (workdir / "tb_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            print(f"# reset: {line[1:].strip()}")
    return parse_reset_output(result.stdout)


# COCOTB RESULTS

def parse_results(path, expected):
    """(name, passed, message) for each expected cocotb test; a missing or stray test fails the run."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no cocotb results at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled cocotb results {path}: {error}") from error
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in found:
            raise BenchError(f"test {name} reported twice")
        trouble = case.find("failure")
        if trouble is None:
            trouble = case.find("error")
        if case.find("skipped") is not None:
            found[name] = (False, "skipped")
        elif trouble is not None:
            lines = (trouble.get("message") or trouble.text or "").strip().splitlines()
            found[name] = (False, lines[0] if lines else "failed")
        else:
            found[name] = (True, "")
    missing = [name for name in expected if name not in found]
    stray = [name for name in found if name not in expected]
    if missing or stray:
        raise BenchError(f"cocotb results lack {missing} or add {stray}")
    return [(name, *found[name]) for name in expected]


def cocotb_run(workdir, module, tests):
    """One Verilator build of goovan_ctrl and one cocotb session of the given tests."""
    from cocotb_tools.runner import get_runner
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    results = workdir / f"{module}.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("verilator")
    build_dir = workdir / "verilator"
    runner.build(sources=RTL, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"), log_file=workdir / "verilator_build.log")
    # The runner hands the simulator this process's sys.path as PYTHONPATH and drops any given.
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build_dir, test_dir=workdir,
                testcase=list(tests), extra_env={"COCOTB_RANDOM_SEED": "1"}, results_xml=str(results),
                log_file=workdir / f"{module}.log")
    return parse_results(results, tests)


# CASE FILE

def load_cases(path=CASES):
    """Loop figures, the default band map and the cases; an unknown key or a missing field fails."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no case file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"garbled case file {path}: {error}") from error
    for key in ("loop", "map", "case"):
        if key not in data:
            raise BenchError(f"the case file has no [{key}]")
    names = set()
    for case in data["case"]:
        unknown = set(case) - CASE_KEYS
        if unknown:
            raise BenchError(f"case {case.get('name')}: unknown keys {sorted(unknown)}")
        for key in ("name", "n_div", "expect", "phases"):
            if key not in case:
                raise BenchError(f"case {case.get('name')} has no {key}")
        if case["name"] in names:
            raise BenchError(f"case {case['name']} is given twice")
        names.add(case["name"])
        if case["expect"] not in ("lock", "no_band"):
            raise BenchError(f"case {case['name']}: unknown outcome {case['expect']!r}")
        if case["n_div"] not in (10, 12, 14, 16):
            raise BenchError(f"case {case['name']}: N = {case['n_div']} does not exist")
        if set(case.get("map", {})) - MAP_KEYS or set(case.get("loop", {})) - LOOP_KEYS:
            raise BenchError(f"case {case['name']}: unknown map or loop keys")
    return data["loop"], data["map"], data["case"]


def phases_of(case):
    """Window phases: a count spreads the first divider edge over one reference period."""
    phases = case["phases"]
    if isinstance(phases, int):
        if phases < 1:
            raise BenchError(f"case {case['name']}: no phase")
        return [TREF * k / phases for k in range(phases)]
    return [float(value) for value in phases]


def loop_parameters(loop, n_div, overrides=None):
    from model.loop import LoopParameters
    figures = {key: value for key, value in loop.items() if not isinstance(value, dict)}
    per_n = loop.get(f"n{n_div}")
    if per_n is None:
        raise BenchError(f"the case file has no loop figures for N = {n_div}")
    figures.update(per_n)
    figures.update(overrides or {})
    try:
        return LoopParameters(
            n_div=n_div, icp=figures["icp"], isink=figures["icp"] * figures["sink_ratio"],
            reset_delay=figures["reset_delay"], rp=figures["rp"], cp=figures["cp"],
            ripple_tau=1 / (2 * math.pi * figures["ripple_pole"]), gm=figures["gm"], kico=figures["kico"],
            f_center=n_div / TREF, code_center=64, kdac=0.0, div_delay=figures["div_delay"],
            sampler_offset=figures.get("sampler_offset", 0.0), sampler_delay=figures["sampler_delay"],
            charge_offset=figures["charge_offset"], tref=TREF)
    except KeyError as error:
        raise BenchError(f"loop figure {error} is missing for N = {n_div}") from error


def band_map(defaults, spec, n_div):
    """Equal band steps from the defaults and the case's changes, scaled to its anchor."""
    from model.ring import BandMap
    figures = dict(defaults)
    figures.update(spec or {})
    unit = BandMap.geometric(1.0, figures["band_step"], figures["dac_span"])
    if "anchor" in figures:
        band, code, ratio = figures["anchor"]
        f_low = ratio * n_div / TREF / unit.frequency(band, code)
    else:
        f_low = figures["f_low"]
    rows = (np.asarray(unit.frequencies) * f_low).tolist()
    if "second_scale" in figures:
        return BandMap(rows, figures.get("temperature", 25.0), (np.asarray(rows) * figures["second_scale"]).tolist(),
                       figures["second_temperature"])
    return BandMap(rows, figures.get("temperature", 25.0))


def hop_codes(ring, band):
    """(HOP_UP, HOP_DN) of a band from its map, each landing the ring slow of where it was.

    Up from the band at code 112 the step is rounded up and one added; down at
    code 16 it is rounded down and one taken off.
    """
    def code_for(target, other):
        low, high = 0.0, 127.0
        if not ring.frequency(other, low) <= target <= ring.frequency(other, high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if ring.frequency(other, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    up = down = 0
    if band < 15:
        landing = code_for(ring.frequency(band, 112), band + 1)
        up = 127 if landing is None else min(127, math.ceil(112 - landing) + 1)
    if band > 0:
        landing = code_for(ring.frequency(band, 16), band - 1)
        down = 0 if landing is None else max(0, math.floor(landing - 16) - 1)
    return up, down


def hop_registers(ring):
    writes = []
    for band in range(16):
        up, down = hop_codes(ring, band)
        writes += [(HOP_SEL, band), (HOP_UP, up), (HOP_DN, down)]
    return writes


def case_jobs(case, loop, defaults):
    """One start job a window phase, with the case's map and loop."""
    from model.controller import start_job
    n_div = case["n_div"]
    params = loop_parameters(loop, n_div, case.get("loop"))
    ring = band_map(defaults, case.get("map"), n_div)
    registers = [tuple(pair) for pair in case.get("registers", [])]
    if case.get("hops_from_map"):
        registers = hop_registers(ring) + registers
    bus = [dict(operation) for operation in case.get("bus", [])]
    if case["expect"] == "no_band":
        bus += [{"cycle": cycle, "read": STATUS} for cycle in NO_BAND_READS]
    temperature = case.get("temperature", ring.temperature)
    if isinstance(temperature, list):
        temperature = [(cycle * TREF, value) for cycle, value in temperature]
    keywords = dict(temperature=temperature, cycles=case.get("cycles", 1500),
                    after_lock=None if case.get("hops_each_way") or case.get("relock") else case.get("after_lock", 100),
                    registers=registers, bus=bus)
    if "ctrl" in case:
        keywords["ctrl"] = case["ctrl"]
    jobs = [start_job(params, ring, n_div, name=f"{case['name']}@{index}", phase=phase, **keywords)
            for index, phase in enumerate(phases_of(case))]
    return jobs, params, ring


# JUDGING AN ANSWER

def lock_rises(answer):
    return [cycle for cycle, _, value in answer["lock"] if value == 1]


def lock_falls(answer):
    return [cycle for cycle, _, value in answer["lock"][1:] if value == 0]


def slips_after(answer, cycle):
    """Divider edges less reference cycles from the given cycle to the end; 0 when no cycle slipped."""
    rises = answer["rises"]
    if not 0 <= cycle < len(rises) - 1:
        raise BenchError(f"{answer['name']}: cycle {cycle} is outside the run")
    edges = np.asarray(answer["div_edges"])
    counted = np.count_nonzero((edges >= rises[cycle]) & (edges < rises[-1]))
    return int(counted) - (len(rises) - 1 - cycle)


def judge_lock(case, answer, params, ring):
    problems = []
    rises = lock_rises(answer)
    if not rises:
        return ["never locked" + (", ended in NO_BAND" if answer["no_band"] else "")]
    if answer["no_band"]:
        problems.append("passed through NO_BAND")
    first = rises[0]
    limit = case.get("lock_within_us")
    if limit is not None and answer["lock_time_s"] > limit * 1e-6:
        problems.append(f"lock after {answer['lock_time_s'] * 1e6:.2f} us")
    target = case["n_div"] / TREF
    codes = answer["locked_codes"]
    f_lock = ring.frequency(codes["band"], codes["dac"], answer["temperature"][first])
    if abs(f_lock / target - 1) > FREQUENCY_AT_LOCK:
        problems.append(f"locked {100 * (f_lock / target - 1):+.2f} % off frequency")
    if case.get("relock"):
        problems += judge_relock(answer, rises)
    elif lock_falls(answer):
        problems.append(f"lock fell at cycle {lock_falls(answer)[0]}")
    last = rises[-1]
    slip = slips_after(answer, last)
    if slip:
        problems.append(f"{slip:+d} divider edges against the reference after lock")
    if len(answer["rises"]) - last < END_CYCLES:
        problems.append("too few cycles after lock to judge")
    else:
        lock_point = params.tref / 20 - params.reset_delay
        mean = float(np.mean(answer["phase_s"][-END_CYCLES:]))
        if abs(mean - lock_point) > LOCK_POINT_WINDOW:
            problems.append(f"mean phase {mean * 1e12:.1f} ps at the end, against {lock_point * 1e12:.1f} ps")
    if "final_band" in case and answer["band"][-1] != case["final_band"]:
        problems.append(f"ends on band {answer['band'][-1]}, not {case['final_band']}")
    if "samp_trim" in case and codes["samp_trim"] != case["samp_trim"]:
        problems.append(f"sampler trim {codes['samp_trim']}, expected {case['samp_trim']}")
    if "samp_trim" in case:
        problems += judge_preset_in_search(answer)
    if "dac_mean" in case:
        mean = float(np.mean(answer["dac"][last:]))
        if abs(mean - case["dac_mean"]) > DAC_MEAN_WINDOW:
            problems.append(f"mean DAC code {mean:.3f} in lock, expected {case['dac_mean']}")
    if "hops_each_way" in case:
        problems += judge_hops(case, answer)
    return problems


def judge_preset_in_search(answer):
    """The pump must be off (preset high) from the search's start until acquisition."""
    states = answer["states"]
    starts = [cycle for cycle, _, state in states if state == SEARCH]
    ends = [cycle for cycle, _, state in states if state == 4]
    if not starts or not ends:
        return ["no band search or no acquisition"]
    held = answer["preset"][starts[0]:ends[0]]
    return [] if all(value == 1 for value in held) else ["preset dropped during the search"]


def judge_hops(case, answer):
    problems = []
    hops = answer["hops"]
    downs = sum(hop["to_band"] < hop["from_band"] for hop in hops)
    ups = sum(hop["to_band"] > hop["from_band"] for hop in hops)
    if min(downs, ups) < case["hops_each_way"]:
        problems.append(f"{downs} hops down and {ups} up")
    for hop in hops:
        if hop["excursion_s"] * 1e12 > case["max_excursion_ps"]:
            problems.append(f"hop at cycle {hop['cycle']} moved the phase {hop['excursion_s'] * 1e12:.1f} ps")
    return problems


def judge_relock(answer, rises):
    problems = []
    falls = lock_falls(answer)
    if not falls or len(rises) < 2 or rises[-1] < falls[0]:
        return ["no loss of lock followed by relock"]
    searches = [cycle for cycle, _, state in answer["states"] if state == SEARCH and cycle >= falls[0]]
    if not searches:
        problems.append("no band search after the loss of lock")
    reads = [(cycle, value) for cycle, address, value in answer["reads"] if address == STATUS]
    if len(reads) != 2:
        return problems + [f"{len(reads)} STATUS reads, expected 2"]
    (first_cycle, before), (_, after) = reads
    if first_cycle < rises[-1]:
        problems.append("STATUS read before the relock")
    if not before & LOSS_BIT or not before & LOCK_BIT:
        problems.append(f"STATUS 0x{before:02x} after relock, expected lock and the sticky loss")
    if after & LOSS_BIT:
        problems.append(f"STATUS 0x{after:02x} after the clearing write")
    return problems


def judge_no_band(case, answer):
    problems = []
    if not answer["no_band"]:
        return [f"no NO_BAND (states {[state for _, _, state in answer['states']]})"]
    if lock_rises(answer):
        problems.append("lock rose")
    entry = min(cycle for cycle, _, state in answer["states"] if state == NO_BAND)
    released = [cycle for cycle, value in enumerate(answer["preset"]) if value != 1]
    if released:
        problems.append(f"preset released at cycle {released[0]}")
    if answer["states"][-1][2] != NO_BAND:
        problems.append("left NO_BAND with enable set")
    reads = [value for cycle, address, value in answer["reads"] if address == STATUS and cycle > entry]
    if not reads:
        problems.append("no STATUS read in NO_BAND")
    elif any(value & (NO_BAND_BIT | STATE_BITS) != NO_BAND_BIT | NO_BAND for value in reads):
        problems.append(f"STATUS reads {sorted(set(reads))} in NO_BAND")
    return problems


def judge_bypass(answer):
    """filter_bypass must be high until the sequencer leaves the bias wait and low from then on."""
    bypass = answer["filter_bypass"]
    if len(bypass) != len(answer["rises"]):
        raise BenchError(f"{answer['name']}: {len(bypass)} filter_bypass values for {len(answer['rises'])} cycles")
    later = [cycle for cycle, _, state in answer["states"] if state not in (IDLE, BIAS)]
    if not later:
        return ["never left the bias wait"]
    wrong = [cycle for cycle, value in enumerate(bypass) if value != int(cycle < later[0])]
    if wrong:
        return [f"filter_bypass {bypass[wrong[0]]} at cycle {wrong[0]}, with the bias wait left at cycle {later[0]}"]
    return []


def judge(case, answer, params, ring):
    """Problems of one answer against its case's expected outcome; none means a pass."""
    if case["expect"] == "no_band":
        return judge_no_band(case, answer) + judge_bypass(answer)
    return judge_lock(case, answer, params, ring) + judge_bypass(answer)


def summary(case, answer, ring):
    """One line of what a start did, for the log."""
    if answer["lock_time_s"] is None:
        entry = [cycle for cycle, _, state in answer["states"] if state == NO_BAND]
        return f"NO_BAND at cycle {entry[0]}" if entry else f"no lock, states {[s for _, _, s in answer['states']]}"
    codes = answer["locked_codes"]
    first = lock_rises(answer)[0]
    offset = ring.frequency(codes["band"], codes["dac"], answer["temperature"][first]) * TREF / case["n_div"] - 1
    text = (f"lock after {answer['lock_time_s'] * 1e6:.3f} us on band {codes['band']} code {codes['dac']} "
            f"({100 * offset:+.2f} %), samp_trim {codes['samp_trim']}, trim {codes['trim']}, "
            f"end phase {np.mean(answer['phase_s'][-END_CYCLES:]) * 1e12:.1f} ps")
    if answer["hops"]:
        worst = max(hop["excursion_s"] for hop in answer["hops"])
        text += f", {len(answer['hops'])} hops, largest excursion {worst * 1e12:.1f} ps"
    return text


# MODEL CASES

def simulate_groups(groups, workdir, sessions):
    """{job name: answer} for every case's jobs, in one session while none fails.

    A job that raises ends its whole session, so a failed session is split in
    halves by case until the case that raised is found; its jobs then carry the
    error in place of an answer.
    """
    from model import controller, logic
    from model.loop import ModelError
    jobs = [job for _, group in groups for job in group]
    folder = workdir / f"model_{next(sessions)}"
    try:
        return {job["name"]: answer for job, answer in zip(jobs, controller.simulate(jobs, folder))}
    except (logic.LogicError, ModelError) as error:
        if len(groups) == 1:
            return {job["name"]: f"model run failed ({str(error).splitlines()[0]})" for job in jobs}
        log(f"logic bench: a session of {len(groups)} cases failed ({error}); split in halves")
    half = len(groups) // 2
    return simulate_groups(groups[:half], workdir, sessions) | simulate_groups(groups[half:], workdir, sessions)


def simulate_jobs(groups, workdir):
    answers = simulate_groups(groups, workdir, itertools.count())
    if all(isinstance(answer, str) for answer in answers.values()):
        raise BenchError("every model case failed to run")
    return answers


def model_cases(workdir, path=CASES):
    loop, defaults, cases = load_cases(path)
    planned = [(case, *case_jobs(case, loop, defaults)) for case in cases]
    answers = simulate_jobs([(case["name"], jobs) for case, jobs, _, _ in planned], workdir)
    outcomes = []
    for case, jobs, params, ring in planned:
        problems = []
        for job in jobs:
            answer = answers.get(job["name"])
            if answer is None:
                problems.append(f"{job['name']}: no answer")
            elif isinstance(answer, str):
                problems.append(f"{job['name']}: {answer}")
            else:
                found = judge(case, answer, params, ring)
                problems += [f"{job['name']}: {problem}" for problem in found]
                print(f"# {job['name']}: {summary(case, answer, ring)}")
        shown = "; ".join(problems[:MISSES_SHOWN])
        if len(problems) > MISSES_SHOWN:
            shown += f"; {len(problems) - MISSES_SHOWN} more"
        outcomes.append((case["name"], not problems, shown))
    return outcomes


# REPORT

def report(outcomes):
    """A line for each case; returns the number of misses."""
    failures = 0
    for name, passed, message in outcomes:
        failures += not passed
        print(f"# case {name}: {'pass' if passed else 'MISS'}{'' if passed else ' (' + message + ')'}")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.process_time()

    unknown = reset_test(workdir)
    outcomes = cocotb_run(workdir, REGISTER_MODULE, REGISTER_CASES)
    outcomes += model_cases(workdir)

    failures = report(outcomes)
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"unknown_outputs = {unknown}")
    children = os.times()
    print(f"# CPU {time.process_time() - began + children.children_user + children.children_system:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        log(f"logic bench: {error}")
        sys.exit(1)
