from dataclasses import dataclass, field, asdict, replace

from .loop import LoopModel, ModelError, Node
from .ring import BandMap


@dataclass
class Trims:
    samp_step: float = 0.66e-3      # sampler offset per trim code (V)
    duty_at_16: float = 0.5         # clk_out duty at trim 16
    duty_step: float = 0.005        # duty per trim code
    dcc_offset: float = 0.0         # duty comparator offset, as duty

    def as_dict(self):
        return asdict(self)

    def sampler_threshold(self, offset, samp_trim):
        """vp - vmid at which samp splits: a higher code lowers it, so a high decision means too high a code."""
        return offset - (samp_trim - 16) * self.samp_step

    def duty(self, trim):
        return self.duty_at_16 + (trim - 16) * self.duty_step

    def dcc(self, trim):
        return int(self.duty(trim) - 0.5 + self.dcc_offset > 0)


def profile_points(points, cast, name, axis):
    """(position, value) pairs of a profile, a single number standing for a constant."""
    if isinstance(points, (int, float)):
        points = [(0, float(points))]
    points = [(cast(position), float(value)) for position, value in points]
    if not points:
        raise ModelError(f"a {name} profile needs a point")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ModelError(f"{name} points must come in rising {axis}")
    return points


class Temperature:
    """Piecewise-linear temperature against time, held beyond its end points."""

    def __init__(self, points):
        self.points = profile_points(points, float, "temperature", "time")

    def at(self, t):
        points = self.points
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]


class Reference:
    """Reference period against cycle, counted from reset release.

    The frequency is linear in cycle between points and held beyond the end
    points. Cycle k lasts the period at k.
    """

    def __init__(self, points):
        self.points = profile_points(points, int, "reference", "cycle")
        if any(not period > 0 for _, period in self.points):
            raise ModelError("a reference period must be positive")

    def period(self, cycle):
        points = self.points
        if cycle <= points[0][0]:
            return points[0][1]
        for (c0, p0), (c1, p1) in zip(points, points[1:]):
            if cycle <= c1:
                if p0 == p1 or cycle == c0:
                    return p0
                if cycle == c1:
                    return p1
                return 1 / (1 / p0 + (1 / p1 - 1 / p0) * (cycle - c0) / (c1 - c0))
        return points[-1][1]

    def rises(self, first, count, held=0):
        """count + 1 rising edges from first, the first held of them before reset release."""
        # Over a stretch of one period each edge is taken from the stretch's first
        # edge and not summed, so a constant profile gives first + k*period exactly.
        rises = [first]
        anchor, since, stretch = first, 0, None
        for index in range(count):
            period = self.period(index - held)
            if period != stretch:
                anchor, since, stretch = rises[-1], index, period
            rises.append(anchor + (index + 1 - since) * period)
        return rises

    def breaks(self):
        """Cycles at which the reference's slope changes."""
        return [cycle for cycle, _ in self.points]


@dataclass
class Outputs:
    """Codes from the controller for one reference cycle."""
    band: int
    dac: int
    preset: int
    samp_trim: int
    trim: int
    nsel: int


# BAND-STEP CHARGE
# A band step moves charge into vring as it switches a leg: the ring bench measures it
# (hop_charge_fc), always out of vring on a step up and into it on a step down. The model
# takes it at the row's limit of 2.5 fC with those signs, as a phase step of Kico times
# the charge in ring cycles.
HOP_CHARGE = {+1: -2.5e-15, -1: +2.5e-15}


@dataclass
class PlantModel(LoopModel):
    """The loop model around the controller: ring from a band map, preset, sampler and duty trims.

    While preset is high, vp and gm's input sit at vmid and the pump (UP source
    and sink) is off, while the PFD keeps running on the edges.
    """
    band_map: BandMap = None
    trims: Trims = field(default_factory=Trims)
    band: int = 8
    preset: int = 1
    samp_trim: int = 16
    temperature: float = 25.0
    f_free: float = 0.0
    div_falls: list = field(default_factory=list)

    @classmethod
    def begin(cls, p, band_map, trims, first_rise, lead, band=8, code=64, temperature=25.0, period=None):
        """Ring free at the reset codes, with its first divider edge lead after first_rise.

        period is the reference's first cycle, tref unless given.
        """
        half = (p.tref if period is None else period) / 2
        model = cls(replace(p), first_rise - half, 0.0, 0.0, Node(), float(code),
                    band_map=band_map, trims=trims, band=band, temperature=temperature)
        model._tune()
        if half + lead - p.div_delay <= 0:
            raise ModelError("the first divider edge must fall after the start")
        model.target = model.f_free * (half + lead - p.div_delay)
        return model

    def _tune(self):
        self.f_free = self.band_map.frequency(self.band, self.code, self.temperature)

    # RING
    def frequency(self, vg):
        return self.f_free + self.p.kico * self.p.gm * vg

    def pump_current(self):
        if self.preset:
            return 0.0
        return super().pump_current()

    # PFD
    def _ref_rise(self, now):
        # A slipping divider leaves UP high over a reference edge; its pulse
        # began at the first edge.
        if not self.up:
            self.up_since = now
        self.up = True
        if self.dn:
            self._both_high(now)

    def _div_edge(self, now):
        super()._div_edge(now)
        self.div_falls.append(now + 0.5 * self.p.n_div / self.frequency(self.node.vg))

    def _reset(self, now):
        if self.up and not self.preset:
            self.up_widths.append(now - self.up_since)
            self.node.v += self.p.charge_offset / self.p.cp
        self.up = self.dn = False
        self.reset_at = float("inf")

    def settle(self, outputs, temperature):
        """Take the controller's codes at a rising edge."""
        if not 0 <= outputs.nsel <= 3:
            raise ModelError(f"nsel {outputs.nsel} does not exist")
        self.p.n_div = 10 + 2 * outputs.nsel
        if outputs.band != self.band and not self.preset:
            self.phase += self.p.kico * HOP_CHARGE[1 if outputs.band > self.band else -1]
        self.band = outputs.band
        self.code = float(outputs.dac)
        self.preset = outputs.preset
        self.samp_trim = outputs.samp_trim
        self.temperature = temperature
        if self.preset:
            self.node = Node()
        self._tune()

    def cycle(self, outputs, temperature, rise, fall, next_rise):
        """One reference cycle with the codes read at rise; returns the sampler's decision at fall."""
        if not self.time <= rise < fall < next_rise:
            raise ModelError("reference edges out of order")
        self._run_until(rise)
        self.settle(outputs, temperature)
        self._ref_rise(rise)
        self._run_until(fall)
        threshold = self.trims.sampler_threshold(self.p.sampler_offset, self.samp_trim)
        samp = int(self.node.v > threshold)
        self._run_until(next_rise)
        return samp
