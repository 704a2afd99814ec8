import math
from dataclasses import dataclass, field, asdict


class ModelError(RuntimeError):
    pass


@dataclass
class LoopParameters:
    n_div: int
    icp: float                  # UP current (A)
    isink: float                # constant sink (A)
    reset_delay: float          # PFD reset, adds to every UP pulse (s)
    rp: float                   # proportional resistor to vmid (ohm)
    cp: float                   # proportional capacitor (F)
    ripple_tau: float           # R*C of the ripple pole ahead of gm (s)
    gm: float                   # transconductor (A/V)
    kico: float                 # ring frequency per proportional current (Hz/A)
    f_center: float             # ring frequency at code_center with gm balanced (Hz)
    code_center: float
    kdac: float                 # ring frequency per DAC code (Hz)
    div_delay: float = 0.0      # ring edge to div_clk (s)
    sampler_offset: float = 0.0  # vp - vmid at which samp splits (V)
    sampler_delay: float = 0.0  # falling clock to a settled decision (s)
    charge_offset: float = 0.0  # pump charge per cycle beyond the pulse and sink (C)
    tref: float = 1 / 300e6

    def as_dict(self):
        return asdict(self)

    def crossover_hz(self):
        """Proportional crossover Kico*Gm*Rp*Icp/(2*pi*N)."""
        return self.kico * self.gm * self.rp * self.icp / (2 * math.pi * self.n_div)


@dataclass
class Decision:
    samp: int                   # 1 when vp was above vmid plus the offset
    area: float                 # integral of vp - vmid over the cycle (V*s)


@dataclass
class Node:
    """Proportional node v (vp - vmid) and its copy vg behind the ripple pole."""
    v: float = 0.0
    vg: float = 0.0

    def advance(self, current, rp, tau_p, tau_r, span):
        """State after span seconds of constant pump current, and the integrals of v and vg.

        v relaxes towards current*rp with tau_p, and vg follows v through tau_r.
        """
        target = current * rp
        b = self.v - target
        ep = math.exp(-span / tau_p)
        er = math.exp(-span / tau_r)
        v_area = target * span + b * tau_p * (1 - ep)
        if abs(tau_p - tau_r) > 1e-9 * max(tau_p, tau_r):
            c = b * tau_p / (tau_p - tau_r)
            h = self.vg - target - c
            vg = target + c * ep + h * er
            vg_area = target * span + c * tau_p * (1 - ep) + h * tau_r * (1 - er)
        else:
            # equal poles: vg - target = (b*s/tau + h)*exp(-s/tau)
            tau = tau_p
            h = self.vg - target
            vg = target + (b * span / tau + h) * ep
            vg_area = (target * span + h * tau * (1 - ep)
                       + b * (tau - (tau + span) * ep))
        return Node(target + b * ep, vg), v_area, vg_area


@dataclass
class LoopModel:
    """Edge-by-edge model of the proportional loop around one integral-path code.

    Times are absolute seconds. The ring phase counts ring cycles; the divider
    gives an edge each time it passes the next multiple of N, div_delay later.
    """
    p: LoopParameters
    time: float
    phase: float
    target: float
    node: Node = field(default_factory=Node)
    code: float = 0.0
    up: bool = False
    dn: bool = False
    up_since: float = 0.0
    reset_at: float = math.inf
    div_pending: list = field(default_factory=list)
    div_edges: list = field(default_factory=list)
    up_widths: list = field(default_factory=list)

    @classmethod
    def start(cls, p, first_rise, offset, code, v=0.0, vg=None):
        """Loop half a reference period before first_rise, with the first divider
        edge due offset after it at the present ring frequency."""
        vg = v if vg is None else vg
        model = cls(p, first_rise - p.tref / 2, 0.0, 0.0, Node(v, vg), code)
        lead = p.tref / 2 + offset - p.div_delay
        if lead <= 0:
            raise ModelError("the first divider edge must fall after the start")
        model.target = model.frequency(vg) * lead
        return model

    # RING
    def frequency(self, vg):
        p = self.p
        return p.f_center + p.kdac * (self.code - p.code_center) + p.kico * p.gm * vg

    def pump_current(self):
        return (self.p.icp if self.up else 0.0) - self.p.isink

    def _ring_phase(self, node_start, span):
        p = self.p
        _, _, vg_area = node_start.advance(self.pump_current(), p.rp, p.rp * p.cp, p.ripple_tau, span)
        return self.phase + self.frequency(0.0) * span + p.kico * p.gm * vg_area

    def _crossing(self, span):
        """Time into the interval at which the ring phase reaches the divider target."""
        low, high = 0.0, span
        guess = span * 0.5
        for _ in range(60):
            value = self._ring_phase(self.node, guess) - self.target
            if abs(value) < 1e-9:
                return guess
            if value >= 0:
                high = guess
            else:
                low = guess
            node, _, _ = self.node.advance(self.pump_current(), self.p.rp, self.p.rp * self.p.cp,
                                           self.p.ripple_tau, guess)
            rate = self.frequency(node.vg)
            step = guess - value / rate if rate > 0 else -1.0
            guess = step if low < step < high else 0.5 * (low + high)
            if high - low < 1e-16:
                break
        return high

    def _advance(self, until):
        """Carry the node and ring phase towards until, stopping at a divider crossing."""
        p = self.p
        span = until - self.time
        crossed = self._ring_phase(self.node, span) >= self.target
        if crossed:
            span = self._crossing(span)
        node, v_area, _ = self.node.advance(self.pump_current(), p.rp, p.rp * p.cp, p.ripple_tau, span)
        self.phase = self._ring_phase(self.node, span)
        self.node = node
        self.time = self.time + span if crossed else until
        if self.frequency(node.vg) <= 0:
            raise ModelError(f"ring frequency fell to zero at {self.time:.4e} s")
        if crossed:
            self.phase = self.target
            self.target += p.n_div
            self.div_pending.append(self.time + p.div_delay)
            if len(self.div_pending) > 2:
                raise ModelError("the divider runs ahead of the reference: cycle slip")
        return v_area

    # PFD
    def _both_high(self, now):
        self.reset_at = now + self.p.reset_delay

    def _ref_rise(self, now):
        self.up = True
        self.up_since = now
        if self.dn:
            self._both_high(now)

    def _div_edge(self, now):
        self.div_edges.append(now)
        self.dn = True
        if self.up:
            self._both_high(now)

    def _reset(self, now):
        if self.up:
            self.up_widths.append(now - self.up_since)
            self.node.v += self.p.charge_offset / self.p.cp
        self.up = self.dn = False
        self.reset_at = math.inf

    def cycle(self, code, rise, fall, next_rise):
        """One reference cycle from rise to next_rise with the DAC at code.

        Returns the sampler's decision on the falling edge, which the logic
        registers at next_rise.
        """
        if not self.time <= rise < fall < next_rise:
            raise ModelError("reference edges out of order")
        if self.p.sampler_delay >= next_rise - fall:
            raise ModelError("the sampler decides after the next rising edge")
        self._run_until(rise)
        self.code = code
        self._ref_rise(rise)
        area = self._run_until(fall)
        samp = int(self.node.v > self.p.sampler_offset)
        area += self._run_until(next_rise)
        return Decision(samp, area)

    def _run_until(self, until):
        area = 0.0
        while True:
            pending = self.div_pending[0] if self.div_pending else math.inf
            event = min(pending, self.reset_at)
            if event > until:
                if self.time >= until:
                    return area
                area += self._advance(until)
            elif self.time < event:
                area += self._advance(event)
            elif event == self.reset_at:
                self._reset(event)
            else:
                self.div_pending.pop(0)
                self._div_edge(event)
