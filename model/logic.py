import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "goovan_integ.sv"]
TOPLEVEL = "goovan_integ"
JOB_ENV = "GOOVAN_MODEL_JOB"

# Integral gains in 1/128 of a DAC LSB
GAIN_ACQ = 64
GAIN_TRK = 1


class LogicError(RuntimeError):
    pass


class RtlLogic:
    """goovan_integ under cocotb, one rising ref_clk edge per call to edge."""

    HALF = 1.0  # ns of simulator time for each clock phase

    def __init__(self, dut, gain_acq=GAIN_ACQ, gain_trk=GAIN_TRK):
        self.dut = dut
        self.gains = (gain_acq, gain_trk)

    async def _clock(self):
        from cocotb.triggers import Timer
        self.dut.ref_clk.value = 1
        await Timer(self.HALF, unit="ns")
        self.dut.ref_clk.value = 0
        await Timer(self.HALF, unit="ns")

    async def start(self, code):
        from cocotb.triggers import Timer
        dut = self.dut
        code = int(round(code))
        if not 0 <= code <= 127:
            raise LogicError(f"preset code {code} is outside the DAC")
        dut.gain_acq.value, dut.gain_trk.value = self.gains
        dut.preset_code.value = code
        dut.hold.value = 1
        dut.samp.value = 0
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        await Timer(self.HALF, unit="ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await self._clock()
        dut.hold.value = 0
        value = int(dut.dac.value)
        if value != code:
            raise LogicError(f"the logic holds code {value}, not the preset {code}")
        return value

    async def edge(self, decision):
        from cocotb.triggers import Timer
        self.dut.samp.value = int(decision.samp)
        self.dut.ref_clk.value = 1
        await Timer(self.HALF, unit="ns")
        value = self.dut.dac.value
        if not value.is_resolvable:
            raise LogicError(f"dac is unknown: {value}")
        self.dut.ref_clk.value = 0
        await Timer(self.HALF, unit="ns")
        return int(value)


def simulate(jobs, workdir, sources=SOURCES, toplevel=TOPLEVEL, test_module="model.cocotb_loop",
             build="logic_build"):
    """Run every job of the model around the RTL in one Verilator session.

    Each job is a dict that the test module reads; the answers come back in
    the same order.
    """
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / "model_jobs.json"
    answer_path = workdir / "model_answers.json"
    results = workdir / "model_results.xml"
    for path in (answer_path, results):
        if path.exists():
            path.unlink()
    job_path.write_text(json.dumps({"jobs": jobs, "answers": str(answer_path)}))
    # The runner hands its own sys.path to the simulator as PYTHONPATH, so the
    # project must be on it by an absolute path.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("verilator")
    build_dir = workdir / build
    log = workdir / f"{build}.log"
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=log)
    env = {JOB_ENV: str(job_path),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path),
           "COCOTB_RESOLVE_X": "ERROR"}
    test_log = workdir / "logic_test.log"
    # The runner exits on a failed test under pytest and on a simulator crash.
    try:
        runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir,
                    test_dir=workdir, extra_env=env, results_xml=str(results), log_file=test_log)
    except SystemExit as stop:
        failures = _failures(results) if results.exists() else []
        raise LogicError(f"the model's cocotb run stopped with {stop.code}: {failures}; see {test_log}") from None
    failures = _failures(results)
    if failures:
        raise LogicError(f"the model's cocotb run failed: {failures}; see {test_log}")
    if not answer_path.exists():
        raise LogicError("the model's cocotb run wrote no answers")
    answers = json.loads(answer_path.read_text())
    if len(answers) != len(jobs):
        raise LogicError(f"{len(answers)} answers for {len(jobs)} jobs")
    return answers


def _failures(results):
    if not Path(results).exists():
        raise LogicError("the model's cocotb run wrote no results")
    tree = ElementTree.parse(results)
    cases = tree.findall(".//testcase")
    if not cases:
        raise LogicError("the model's cocotb run reports no test")
    failed = []
    for case in cases:
        for kind in ("failure", "error"):
            found = case.find(kind)
            if found is not None:
                failed.append(f"{case.get('name')} ({found.get('type')}: {found.get('message')})")
    return failed
