import json
import os

import cocotb

from model import cases
from model.logic import JOB_ENV, RtlLogic
from model.loop import LoopParameters


@cocotb.test()
async def loop_jobs(dut):
    job_file = json.loads(open(os.environ[JOB_ENV]).read())
    answers = []
    for job in job_file["jobs"]:
        params = LoopParameters(**job["params"])
        rises = cases.reference_edges(tref=params.tref, **job["reference"])
        logic = RtlLogic(dut, *job.get("gains", ()))
        model, codes = await cases.run(params, logic, rises, job["offset"], job["code"], job.get("v", 0.0))
        answers.append({"name": job["name"], "rises": rises.tolist(), "div_edges": model.div_edges,
                        "codes": codes.tolist(), "up_widths": model.up_widths})
    with open(job_file["answers"], "w") as handle:
        json.dump(answers, handle)
