import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.controller import band_of, code_of
from model.logic import JOB_ENV, LogicError
from model.loop import LoopParameters
from model.plant import Outputs, PlantModel, Reference, Temperature, Trims
from model.ring import BandMap

STATUS = 0xA
OUTPUTS = ("leg", "seg", "bin", "nsel", "trim", "samp_trim", "preset", "filter_bypass", "lock", "prdata")
FIRST_RISE = 2e-9
RESET_AT = 0.5e-9
HELD_CYCLES = 2          # rising edges with rst_n low
NO_BAND = 6
NO_BAND_CYCLES = 64


class Bus:
    """APB master that moves only on falling reference edges; paddr rests on STATUS."""

    def __init__(self, dut, operations):
        self.dut = dut
        self.queue = sorted(operations, key=lambda operation: operation["cycle"])
        self.active = None
        self.phase = None
        self.reads = []
        self._idle()

    def _idle(self):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = STATUS
        dut.pwdata.value = 0

    @property
    def idle(self):
        return self.active is None

    def access_edge(self, cycle, prdata):
        """The rising edge that ends an access; a read takes prdata just after it."""
        if self.phase == "access" and "read" in self.active:
            self.reads.append([cycle, self.active["read"], prdata])

    def fall(self, cycle):
        dut = self.dut
        if self.phase == "setup":
            dut.penable.value = 1
            self.phase = "access"
            return
        if self.phase == "access":
            self.active = self.phase = None
            self._idle()
        if self.queue and self.queue[0]["cycle"] <= cycle:
            self.active = self.queue.pop(0)
            write = "write" in self.active
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = self.active["write"] if write else self.active["read"]
            dut.pwdata.value = self.active.get("data", 0) if write else 0
            self.phase = "setup"

    @property
    def done(self):
        return not self.queue and self.active is None


class Session:
    """Simulator time in ps, offset so that each job starts at its own zero."""

    def __init__(self):
        self.base = int(get_sim_time(unit="ps"))

    async def until(self, t):
        now = int(get_sim_time(unit="ps"))
        await Timer(max(self.base + int(round(t * 1e12)) - now, 1), unit="ps")


def read_outputs(dut):
    """Every output as an integer, with the band and DAC code decoded from their lines."""
    values = {}
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            raise LogicError(f"{name} is unknown: {value}")
        values[name] = int(value)
    values["band"] = band_of(values["leg"])
    values["dac"] = code_of(values["seg"], values["bin"])
    return values


async def run_job(dut, job):
    p = LoopParameters(**job["params"])
    band_map = BandMap.from_dict(job["band_map"])
    trims = Trims(**job["trims"])
    profile = Temperature(job["temperature"])
    reference = Reference(job.get("reference", p.tref))
    first_period = reference.period(-HELD_CYCLES)
    release = FIRST_RISE + (HELD_CYCLES - 0.5) * first_period
    session = Session()

    # RESET
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.samp.value = 0
    dut.dcc.value = 0
    dut.rst_n.value = 1
    bus = Bus(dut, job["bus"])
    await session.until(RESET_AT)
    dut.rst_n.value = 0

    model = PlantModel.begin(p, band_map, trims, FIRST_RISE, job["phase"], temperature=profile.at(0.0),
                             period=first_period)
    record = {key: [] for key in ("rises", "band", "dac", "preset", "filter_bypass", "state", "lock",
                                  "temperature")}
    state = 0
    lock_cycle = None
    no_band_cycle = None
    locked_codes = None
    falls = []
    emitted = 0
    total = HELD_CYCLES + job["cycles"]
    rises = reference.rises(FIRST_RISE, total, HELD_CYCLES)

    for index in range(total):
        rise = rises[index]
        next_rise = rises[index + 1]
        fall = 0.5 * (rise + next_rise)
        cycle = index - HELD_CYCLES

        # RISING EDGE AND OUTPUTS
        await session.until(rise)
        dut.ref_clk.value = 1
        await session.until(rise + 1e-12)
        values = read_outputs(dut)
        if cycle >= 0:
            bus.access_edge(cycle, values["prdata"])
            if bus.idle:
                state = values["prdata"] & 7
            temperature = profile.at(rise - release)
            for key, value in (("rises", rise), ("band", values["band"]), ("dac", values["dac"]),
                               ("preset", values["preset"]), ("filter_bypass", values["filter_bypass"]),
                               ("state", state), ("lock", values["lock"]), ("temperature", temperature)):
                record[key].append(value)
            if values["lock"] and lock_cycle is None:
                lock_cycle = cycle
                locked_codes = {key: values[key] for key in ("band", "dac", "trim", "samp_trim", "nsel")}
            if state == NO_BAND and no_band_cycle is None:
                no_band_cycle = cycle
        else:
            temperature = profile.at(0.0)

        # MODEL CYCLE
        outputs = Outputs(values["band"], values["dac"], values["preset"], values["samp_trim"], values["trim"],
                          values["nsel"])
        samp = model.cycle(outputs, temperature, rise, fall, next_rise)
        dcc = trims.dcc(values["trim"])

        # EDGES UP TO THE NEXT RISE
        events = [(fall, "fall")]
        for edge in model.div_edges[emitted:]:
            events.append((edge, "div_rise"))
        emitted = len(model.div_edges)
        falls.extend(model.div_falls)
        model.div_falls.clear()
        events += [(time, "div_fall") for time in falls if time < next_rise]
        falls = [time for time in falls if time >= next_rise]
        events.sort(key=lambda event: event[0])
        for time, kind in events:
            await session.until(time)
            if kind == "fall":
                dut.ref_clk.value = 0
                dut.samp.value = samp
                dut.dcc.value = dcc
                if index == HELD_CYCLES - 1:
                    dut.rst_n.value = 1
                elif cycle >= 0:
                    bus.fall(cycle)
            elif kind == "div_rise":
                dut.div_clk.value = 1
            else:
                dut.div_clk.value = 0

        # EARLY STOP
        after_lock = job.get("after_lock")
        if lock_cycle is not None and after_lock is not None and cycle - lock_cycle >= after_lock and bus.done:
            break
        if no_band_cycle is not None and cycle - no_band_cycle >= NO_BAND_CYCLES and bus.done:
            break

    await session.until(rises[index + 1])
    return {"name": job["name"], "release_s": release, "lock_cycle": lock_cycle, "locked_codes": locked_codes,
            "div_edges": model.div_edges, "up_widths": model.up_widths, "reads": bus.reads, **record}


@cocotb.test()
async def controller_jobs(dut):
    with open(os.environ[JOB_ENV]) as handle:
        job_file = json.load(handle)
    answers = [await run_job(dut, job) for job in job_file["jobs"]]
    with open(job_file["answers"], "w") as handle:
        json.dump(answers, handle)
