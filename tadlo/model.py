"""Tadlo's phase-domain model: edge times of the analog path, codes from the real controller.

The model follows every input rising edge through the blocks of "Tadlo: blocks, ports and
benches" with the polarities of "Architecture and the contracts between blocks". Times are
in ps, from the release of the power-on reset (t = 0); positions are the controller's
P = 0 .. TOP (432: 28 taps).

Equations (n counts input rising edges after the reset, k counts CLK8 rising edges):

  input        t_in(n) = t_first + n T + s(n), s(n) the sum of the phase steps whose time
               is at or before t_first + n T; the input is high on [t_in(n), t_in(n) + d T)
               (d the input duty).
  divider      E and O toggle at t_E(n) = t_in(n) + t_rd + r(n) (receiver + divider; r(n)
               the sum of the path's delay steps, a drift, at or before the edge); E rises
               at even n (E = 0, O = 1 in reset).
  CLK8         div4 of E: t_8(k) = t_E(n0 + 8 k) + t_div4, n0 = 2 (Q rises at E's second
               rising edge after the reset).
  codes        the controller's registered codes after CLK8 edge k reach the lines at
               t_c(k) = t_8(k) + t_cq; a line's code before the first edge is P = 0.
  lines        an edge takes the code in force when it enters its line:
                 t_DE(n) = t_E(n) + D(P_E(t_E(n))),  t_DO(n) = t_E(n) + D(P_O(t_E(n))) + dm,
               D(P) the delay of one line, interpolated (SciPy, PCHIP) from a table of
               (position, delay) measured at the corner; dm the odd line's extra delay.
  output       CKOUT = not (DE xor DO) after the XOR and buffer (t_out): every DE and DO
               edge toggles it, so with 0 < Delta = t_DO - t_DE < T it rises t_out after
               DE's edges and falls t_out after DO's; duty = Delta / T.
  replica      FB = DE through copies of the XOR and buffer: FB rises at
               t_FB(n) = t_DE(n) + t_rep for even n.
  phase det.   at each FB rise, LATE = 1 if the input is high at t_FB(n) + pd_offset, held
               to the next compare. The controller reads it at t_8(k).
  duty det.    while INT is high (from t_c(k) to t_c(k + 1), 8 input cycles) it integrates
               CKOUT's duty u; at CMP's rise HIGH = 1 if u > 50% + dd_offset (dd_sense = +1,
               the designed sense) or if u < 50% + dd_offset (dd_sense = -1, the sense
               measured on an inverted detector), held; the controller reads it at the edge
               that ends CMP.
  lock         even loop: t_rd + D(P_E) + t_rep = N T (the loop equation); odd loop:
               D(P_O) + dm - D(P_E) = T / 2.
  move         a change of operating point (:class:`Move`): from t0 to t1 every path delay
               (t_rd, t_rep, t_out, t_div4, dm, the skews and both lines' D(P)) goes on a
               straight line in time from its value in the run's parameters to its value in
               the move's, a(n) = (t_in(n) - t0) / (t1 - t0) clipped to 0 .. 1, taken at each
               input edge: x(n) = x_a + a(n) (x_b - x_a). The detectors' offsets, latencies
               and senses, t_cq, n0 and clk8_cycles stay those of the run's parameters.

The controller itself is not modelled here: tadlo.cosim runs the project's SystemVerilog
under Icarus (cocotb), and this model answers pd_late and dd_high from the codes it
registers at each CLK8 edge (:meth:`PhaseModel.step`). The output's edge times
(:meth:`PhaseModel.output_edges`, :meth:`PhaseModel.input_rising`) go to tadlo.measure's
settling code unchanged.

This module holds the equations and the parameters only. The cosimulation is tadlo.cosim,
the logic bench tadlo.logicbench, and the command line that runs them tadlo.cli
(``python3 -m tadlo.cli -h``), each above this one: waves -> measure -> loopcal -> model ->
cosim -> logicbench -> cli.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from tadlo import loopcal

NC = loopcal.NC        # the lines' coarse taps, the controller's NC (28)
TOP = loopcal.TOP      # 432: the top end of a line


class ModelError(ValueError):
    """Parameters, a table or a call that the model cannot use (never silently repaired)."""


def _finite(name, x, lo=None, hi=None, lo_open=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(v):
        raise ModelError(f"{name} must be finite, got {x!r}")
    if lo is not None and (v < lo or (lo_open and v == lo)):
        raise ModelError(f"{name} = {v} is below its range (>{'' if lo_open else '='} {lo})")
    if hi is not None and v > hi:
        raise ModelError(f"{name} = {v} is above its range (<= {hi})")
    return v


# ---------------------------------------------------------------------------------------------
# Delay per code


class DelayTable:
    """D(P) of one line, ps, at every position 0 .. TOP, from measured (P, delay_ps) pairs.

    The pairs must include both ends (0 and TOP) and hold whole, distinct positions. Between
    the pairs the delay is interpolated by tadlo.loopcal.position_values (a shape-preserving
    cubic, scipy.interpolate.PchipInterpolator), which keeps a measured bow and never
    overshoots. A table that does not rise everywhere (a faulty or mismatched line) is taken
    as measured; ``falls`` lists the pairs of neighbouring positions where it does not rise.
    """

    def __init__(self, pairs):
        try:
            pts = [(p, d) for p, d in pairs]
        except (TypeError, ValueError):
            raise ModelError("a delay table is a list of (position, delay_ps) pairs") from None
        if len(pts) < 2:
            raise ModelError(f"a delay table needs at least 2 pairs, got {len(pts)}")
        pos, dl = [], []
        for p, d in pts:
            pv = _finite("table position", p, 0, TOP)
            if pv != int(pv):
                raise ModelError(f"table position {p!r} is not a whole position")
            pos.append(int(pv))
            dl.append(_finite(f"table delay at P = {int(pv)}", d, 0.0, lo_open=True))
        order = np.argsort(pos)
        pos = np.array(pos)[order]
        dl = np.array(dl)[order]
        try:
            values = loopcal.position_values(list(zip(pos, dl)))
        except ValueError as exc:
            raise ModelError(str(exc)) from None
        self.positions = pos
        self.delays = dl
        self.values = values
        # A measured table need not rise (a mismatched line, a faulty stage): the model runs
        # it as it is, and says where it falls.
        fall = np.flatnonzero(np.diff(dl) <= 0)
        self.falls = [(int(pos[k]), int(pos[k + 1])) for k in fall]

    def __call__(self, p):
        if not (0 <= p <= TOP) or int(p) != p:
            raise ModelError(f"position {p!r} outside 0 .. {TOP}")
        return float(self.values[int(p)])

    @property
    def span_ps(self):
        return float(self.values[-1] - self.values[0])

    def step_ps(self, p):
        """The fine step (ps) at position p: D(p + 1) - D(p), at the top D(p) - D(p - 1)."""
        p = int(min(max(p, 0), TOP - 1))
        return float(self.values[p + 1] - self.values[p])

    @classmethod
    def from_fb_delays(cls, pairs, period_ps, t_rd_ps, t_rep_ps):
        """A line's table from the loop bench's calibration: FB delays D_FB(P), known modulo
        the calibration's period, = t_rd + D(P) + t_rep. Whole periods are added so that the
        delay rises with P (tadlo.loopcal.unwrap) and, at P = 0, the fewest that leave the line
        a positive delay."""
        period_ps = _finite("calibration period", period_ps, 0.0, lo_open=True)
        for p, d in pairs:
            _finite("FB delay", d)
            if not 0 <= float(d) < period_ps:
                raise ModelError(f"FB delay {d} ps at P = {p} is not within one period "
                                 f"[0, {period_ps}) ps")
        try:
            pos, dl = loopcal.unwrap([(int(p), float(d)) for p, d in pairs], period_ps)
        except ValueError as exc:
            raise ModelError(str(exc)) from None
        line = dl - t_rd_ps - t_rep_ps
        k = max(0, math.ceil((-line[0] + 1e-9) / period_ps)) if line[0] <= 0 else 0
        return cls(zip(pos, line + k * period_ps))


# ---------------------------------------------------------------------------------------------
# Parameters and stimulus


@dataclass
class Params:
    """Block figures at one corner, ps unless named otherwise.

    table      DelayTable: one line's delay per position
    t_rd       input pins' rising crossing to E's / O's edge (receiver + divide-by-2)
    t_rep      DE's rising edge to FB's (replica of the XOR and buffer)
    t_out      DE's or DO's edge to CKOUT's (XOR and buffer); None: t_rep (the replica's
               promise)
    t_div4     E's rising edge to CLK8's
    t_cq       CLK8's rising edge to the new codes and PRE / INT / CMP at the analog pins
    pd_offset  the phase detector decides as if FB came this much later
    dd_offset_pct  the duty detector's threshold above 50% (% of duty)
    dd_sense   the duty detector's sense, as measured (benches/dd_offset.tcl -nominal-only's
               sense_nominal): +1 HIGH = 1 when the duty is above its threshold (the designed
               sense), -1 HIGH = 1 when it is below (an inverted detector)
    dm         the odd path's extra delay: with odd_table, only the odd arc's excess through
               the XOR and buffer; without it, the odd line's at equal codes as well
    n0         input edge (counted from 0 after reset) whose E rise makes CLK8's first rise
    odd_table  DelayTable of the odd line's own delay (from E's edge), measured; None: the
               even line's table (the two lines alike)
    clk8_cycles  input periods in a CLK8 period (measured by counting: 8 by design)
    pd_latency   FB's rise to PD_LATE's change (the phase detector's compare)
    dd_latency   CMP's rise at the pin to DD_HIGH's change (the duty detector's compare)
    skew_e     the even path's falling arc less its rising arc: the CKOUT rise that DE's falling
               edge makes (odd n) comes this much later than the one its rising edge makes
               (even n) at the same code (divide-by-2, line, XOR and buffer together; t_out is
               the rising arc's)
    skew_o     the odd path's likewise: the CKOUT fall that DO's falling edge makes (even n)
               against the one its rising edge makes (odd n; D_O, dm and t_out are those arcs')
    """

    table: DelayTable
    t_rd: float
    t_rep: float
    t_div4: float
    t_cq: float = 20.0
    t_out: float | None = None
    pd_offset: float = 0.0
    dd_offset_pct: float = 0.0
    dm: float = 0.0
    dd_sense: int = 1
    n0: int = 2
    odd_table: DelayTable | None = None
    clk8_cycles: int = 8
    pd_latency: float = 0.0
    dd_latency: float = 0.0
    skew_e: float = 0.0
    skew_o: float = 0.0

    def __post_init__(self):
        if not isinstance(self.table, DelayTable):
            raise ModelError("Params.table must be a DelayTable")
        if self.odd_table is None:
            self.odd_table = self.table
        if not isinstance(self.odd_table, DelayTable):
            raise ModelError("Params.odd_table must be a DelayTable")
        if int(self.clk8_cycles) != self.clk8_cycles or not 2 <= self.clk8_cycles <= 64 \
                or int(self.clk8_cycles) % 2:
            raise ModelError(f"clk8_cycles must be an even whole number 2 .. 64, got {self.clk8_cycles!r}")
        self.clk8_cycles = int(self.clk8_cycles)
        # A detector's answer comes tens of ps after its compare (the staircase measures it);
        # the bound takes garbage out and still admits a latency a controller cycle longer
        # (8 periods at 3.2 GHz, 2500 ps, and more), as the model's comparison with itself
        # needs (row model_dynamics: one more controller cycle of detector latency).
        self.pd_latency = _finite("pd_latency", self.pd_latency, 0.0, 4000.0)
        self.dd_latency = _finite("dd_latency", self.dd_latency, 0.0, 4000.0)
        for name in ("t_rd", "t_rep", "t_div4", "t_cq"):
            setattr(self, name, _finite(name, getattr(self, name), 0.0, lo_open=True))
        self.t_out = self.t_rep if self.t_out is None else _finite("t_out", self.t_out, 0.0, lo_open=True)
        self.pd_offset = _finite("pd_offset", self.pd_offset, -100.0, 100.0)
        self.dd_offset_pct = _finite("dd_offset_pct", self.dd_offset_pct, -25.0, 25.0)
        self.dm = _finite("dm", self.dm, -100.0, 100.0)
        self.skew_e = _finite("skew_e", self.skew_e, -50.0, 50.0)
        self.skew_o = _finite("skew_o", self.skew_o, -50.0, 50.0)
        if int(self.n0) != self.n0 or not 0 <= self.n0 < 8:
            raise ModelError(f"n0 must be a whole number 0 .. 7, got {self.n0!r}")
        self.n0 = int(self.n0)
        try:
            ok = not isinstance(self.dd_sense, bool) and float(self.dd_sense) in (1.0, -1.0)
        except (TypeError, ValueError):
            ok = False
        if not ok:
            raise ModelError(f"dd_sense must be 1 or -1, got {self.dd_sense!r}")
        self.dd_sense = int(float(self.dd_sense))

    def fb_delay(self, p):
        """The even loop's delay, input to FB: t_rd + D(P) + t_rep."""
        return self.t_rd + self.table(p) + self.t_rep

    def odd_fb_delay(self, p):
        """The odd path in FB's frame: t_rd + D_O(P) + dm + t_rep (its output edge less the
        even output's, plus the even loop's delay, at equal input edges)."""
        return self.t_rd + self.odd_table(p) + self.dm + self.t_rep


@dataclass
class Stimulus:
    """The input clock: period (ps), duty (0 .. 1), cycles, and phase steps (time_ps, step_ps):
    every input edge whose nominal time is at or after time_ps moves step_ps later."""

    period: float
    duty: float
    cycles: int
    steps: list = field(default_factory=list)
    t_first: float | None = None
    delay_steps: list = field(default_factory=list)

    def __post_init__(self):
        self.period = _finite("period", self.period, 1.0)
        self.duty = _finite("duty", self.duty, 0.0, 1.0, lo_open=True)
        if self.duty >= 1.0:
            raise ModelError(f"duty must be below 1, got {self.duty}")
        if int(self.cycles) != self.cycles or self.cycles < 16:
            raise ModelError(f"cycles must be a whole number of at least 16, got {self.cycles!r}")
        self.cycles = int(self.cycles)
        self.t_first = 0.5 * self.period if self.t_first is None else _finite("t_first", self.t_first, 0.0)
        steps = []
        for s in self.steps:
            if len(s) != 2:
                raise ModelError(f"a phase step is (time_ps, step_ps), got {s!r}")
            steps.append((_finite("step time", s[0], 0.0), _finite("step", s[1], -self.period / 2, self.period / 2)))
        self.steps = sorted(steps)
        dsteps = []
        for s in self.delay_steps:
            if len(s) != 2:
                raise ModelError(f"a delay step is (time_ps, step_ps), got {s!r}")
            dsteps.append((_finite("delay step time", s[0], 0.0),
                           _finite("delay step", s[1], -self.period / 2, self.period / 2)))
        self.delay_steps = sorted(dsteps)

    def path_shift(self):
        """Extra delay (ps) of the receiver and divider for each input edge: the sum of the
        delay steps at or before the edge's nominal time (a drift of the path, not of the input)."""
        nominal = self.t_first + self.period * np.arange(self.cycles)
        out = np.zeros(self.cycles)
        for ts, dt in self.delay_steps:
            out[nominal >= ts] += dt
        return out

    def rising(self):
        nominal = self.t_first + self.period * np.arange(self.cycles)
        t = nominal.copy()
        for ts, dt in self.steps:
            t[nominal >= ts] += dt
        if np.any(np.diff(t) <= 0.1 * self.period):
            raise ModelError("phase steps leave two input edges less than a tenth of a period apart")
        return t



@dataclass
class Move:
    """A move of the operating point during a run: the path's delays go from those of the
    run's parameters to those of ``to`` (a Params) on a straight line in time from t0 to t1
    (ps from the reset's release), and stay there after t1."""

    to: "Params"
    t0: float
    t1: float

    def __post_init__(self):
        if not isinstance(self.to, Params):
            raise ModelError("Move.to must be a Params")
        self.t0 = _finite("move start", self.t0, 0.0)
        self.t1 = _finite("move end", self.t1, 0.0)
        if not self.t1 > self.t0:
            raise ModelError(f"a move must end after it starts: {self.t0} to {self.t1} ps")

    def fraction(self, t):
        """a(t): 0 up to t0, 1 from t1, a straight line between (t, ps; an array)."""
        return np.clip((np.asarray(t, dtype=float) - self.t0) / (self.t1 - self.t0), 0.0, 1.0)


# ---------------------------------------------------------------------------------------------
# The model


class PhaseModel:
    """One run of the analog path, advanced one CLK8 edge at a time by :meth:`step`.

    The caller (the cosimulation) reports the codes that the controller registered at CLK8 edge
    k, with its INT and CMP outputs; the model returns what the controller reads at edge k + 1.
    Edge times are computed only when the codes behind them are known: an edge that enters a
    line at or after the next code change is never computed early.
    """

    def __init__(self, params: Params, stim: Stimulus, pd_stuck=None, dd_stuck=None, move=None):
        self.p = params
        self.s = stim
        self.T = stim.period
        self.t_in = stim.rising()
        if move is not None and not isinstance(move, Move):
            raise ModelError("move must be a Move")
        self.move = move
        # a(n) at each input edge: 0 without a move (every delay the run's parameters').
        self._a = np.zeros(self.t_in.size) if move is None else move.fraction(self.t_in)
        self.t_e = self.t_in + self._path("t_rd") + stim.path_shift()
        div = params.clk8_cycles
        idx = params.n0 + div * np.arange((stim.cycles - params.n0 + div - 1) // div)
        idx = idx[idx < stim.cycles]
        self.t_clk8 = self.t_e[idx] + self._path("t_div4")[idx]
        if np.any(np.diff(self.t_clk8) <= 0):
            raise ModelError("the move leaves CLK8's edges out of order")
        self._rep, self._out, self._dm = self._path("t_rep"), self._path("t_out"), self._path("dm")
        self._ske, self._sko = self._path("skew_e"), self._path("skew_o")
        self.pd_stuck = pd_stuck
        self.dd_stuck = dd_stuck
        # Code schedule: change times and positions (P = 0 from the reset).
        self._ct = [-math.inf]
        self._pe = [0]
        self._po = [0]
        self._k = -1                       # last CLK8 edge reported
        self._horizon = -math.inf          # no code change before this time is still to come
        self._de = []                      # DE, DO edge times of input edges 0 .. len-1
        self._do = []
        # Duty detector state.
        self._int_prev = False
        self._int_start = None
        self._window = None                # last completed INT window (a, b)
        self._dd_times = []                # CMP rises: (time, HIGH, duty)
        self.dd_log = []
        self.pd_log = []                   # (t_FB, LATE)
        self._pd_n = 0                     # next even input edge whose FB is still to decide
        self._pd_times = []
        self._pd_vals = []

    # -- the path's delays at each input edge (the move) ------------------------------------
    def _path(self, name):
        """A fixed delay of the path (a Params field) at every input edge, as an array."""
        a = getattr(self.p, name)
        if self.move is None:
            return np.full(self.t_in.size, float(a))
        return a + self._a * (getattr(self.move.to, name) - a)

    def _line(self, n, p, odd=False):
        """D(p) (odd: D_O(p)) for input edge n."""
        tab = self.p.odd_table if odd else self.p.table
        d = tab(p)
        a = self._a[n]
        if a == 0.0:
            return d
        return d + a * ((self.move.to.odd_table if odd else self.move.to.table)(p) - d)

    # -- code schedule ---------------------------------------------------------------------
    def _code_at(self, t):
        i = bisect.bisect_right(self._ct, t) - 1
        return self._pe[i], self._po[i]

    def _edges_until(self, t):
        """Compute DE / DO for every input edge that enters its line before t."""
        if t > self._horizon:
            raise ModelError(f"edges up to {t:.3f} ps need codes not yet known (known to "
                             f"{self._horizon:.3f} ps)")
        n = len(self._de)
        while n < self.s.cycles and self.t_e[n] < t:
            pe, po = self._code_at(self.t_e[n])
            self._de.append(self.t_e[n] + self._line(n, pe))
            self._do.append(self.t_e[n] + self._line(n, po, odd=True) + self._dm[n])
            n += 1

    def input_high(self, x):
        """True if the input is high at time x (ps)."""
        m = int(np.searchsorted(self.t_in, x, side="right")) - 1
        return m >= 0 and x < self.t_in[m] + self.s.duty * self.T

    # -- detectors ---------------------------------------------------------------------------
    def _pd_until(self, t):
        """Phase detector compares at FB rises before t."""
        self._edges_until(t)
        while True:
            n = self._pd_n
            if n >= len(self._de):
                return
            t_fb = self._de[n] + self._rep[n]
            if t_fb >= t:
                return
            late = self.input_high(t_fb + self.p.pd_offset)
            self._pd_times.append(t_fb + self.p.pd_latency)   # LATE changes this much later
            self._pd_vals.append(int(late))
            self.pd_log.append((t_fb, int(late)))
            self._pd_n = n + 2

    def pd_late_at(self, t):
        if self.pd_stuck is not None:
            return int(self.pd_stuck)
        self._pd_until(t)
        i = bisect.bisect_left(self._pd_times, t) - 1
        return self._pd_vals[i] if i >= 0 else 0

    def ckout_toggles(self, t, arcs=False):
        """CKOUT's edges before t: (times, levels after each), sorted; CKOUT = 0 in reset.
        DE's edges make CKOUT's rises t_out later, its falling edges (odd n) skew_e later still;
        DO's make its falls, its falling edges (even n) skew_o later than its rising ones.
        With arcs=True also each edge's arc term: the skew its arc adds (skew_e, skew_o or 0)."""
        self._edges_until(t - float(np.max(self._out)))
        de = np.asarray(self._de, dtype=float)
        do = np.asarray(self._do, dtype=float)
        ae = self._ske[:de.size] * (np.arange(de.size) % 2 == 1)
        ao = self._sko[:do.size] * (np.arange(do.size) % 2 == 0)
        ev = np.concatenate((de + self._out[:de.size] + ae, do + self._out[:do.size] + ao))
        arc = np.concatenate((ae, ao))
        keep = ev < t
        ev, arc = ev[keep], arc[keep]
        order = np.argsort(ev, kind="stable")
        ev, arc = ev[order], arc[order]
        levels = (np.arange(ev.size) + 1) % 2
        return (ev, levels, arc) if arcs else (ev, levels)

    def high_time(self, a, b):
        """CKOUT's high time (ps) within [a, b)."""
        ev, lv = self.ckout_toggles(b)
        pts = np.concatenate(([a], ev[(ev > a)], [b]))
        i0 = int(np.searchsorted(ev, a, side="right"))
        lvl0 = lv[i0 - 1] if i0 > 0 else 0
        lvls = np.concatenate(([lvl0], lv[i0:]))[: pts.size - 1]
        return float(np.sum(np.diff(pts) * lvls))

    def dd_high_at(self, t):
        if self.dd_stuck is not None:
            return int(self.dd_stuck)
        i = bisect.bisect_left([x[0] for x in self._dd_times], t) - 1
        return self._dd_times[i][1] if i >= 0 else 0

    # -- one CLK8 edge -----------------------------------------------------------------------
    def step(self, k, pe, po, intg, cmp):
        """The controller registered positions pe, po and its INT, CMP outputs at CLK8 edge k
        (0 = the first edge after the reset). Returns (pd_late, dd_high) read at edge k + 1,
        or None when the run has no edge k + 1."""
        if k != self._k + 1:
            raise ModelError(f"CLK8 edges must come in order: got {k} after {self._k}")
        for name, v in (("P_E", pe), ("P_O", po)):
            if int(v) != v or not 0 <= v <= TOP:
                raise ModelError(f"{name} = {v!r} at CLK8 edge {k} is not a position")
        self._k = k
        t_c = self.t_clk8[k] + self.p.t_cq
        self._horizon = t_c
        self._ct.append(t_c)
        self._pe.append(int(pe))
        self._po.append(int(po))
        # No code changes before the next edge's (none at all after the last edge).
        self._horizon = self.t_clk8[k + 1] + self.p.t_cq if k + 1 < self.t_clk8.size else math.inf
        # INT: a window from the edge it rises to the edge it falls; CMP decides on it.
        if intg and not self._int_prev:
            self._int_start = t_c
        if not intg and self._int_prev and self._int_start is not None:
            self._window = (self._int_start, t_c)
            self._int_start = None
        self._int_prev = bool(intg)
        if cmp and self._window is not None:
            a, b = self._window
            u = self.high_time(a, b) / (b - a)
            thr = 0.5 + self.p.dd_offset_pct / 100.0
            high = int(u > thr) if self.p.dd_sense > 0 else int(u < thr)
            self._dd_times.append((t_c + self.p.dd_latency, high))
            self.dd_log.append((t_c, high, u))
            self._window = None
        if k + 1 >= self.t_clk8.size:
            return None
        t_read = self.t_clk8[k + 1]
        return self.pd_late_at(t_read), self.dd_high_at(t_read)

    @property
    def clk8_edges(self):
        return self.t_clk8

    # -- outputs -----------------------------------------------------------------------------
    def input_rising(self):
        return self.t_in.copy()

    def output_edges(self, t_end=None, arcs=False):
        """CKOUT's rising and falling edge times (ps) computed so far (before t_end); with
        arcs=True also each edge's arc term (ps): (rise, fall, rise_arc, fall_arc)."""
        t_end = self._horizon if t_end is None else min(t_end, self._horizon)
        ev, lv, arc = self.ckout_toggles(t_end, arcs=True)
        if arcs:
            return ev[lv == 1], ev[lv == 0], arc[lv == 1], arc[lv == 0]
        return ev[lv == 1], ev[lv == 0]


# ---------------------------------------------------------------------------------------------
# Static answers (open loop, fixed codes): the loop equations and a duty from known delays


def open_loop(params, period, duty, pe, po, cycles=64):
    """Run the model with the codes held at (pe, po) from the first CLK8 edge: returns the
    model after ``cycles`` input cycles (its detectors' last decisions in pd_log, dd_log)."""
    m = PhaseModel(params, Stimulus(period, duty, cycles))
    for k in range(m.t_clk8.size):
        ph = k % 3  # PRE, INT, CMP repeating from the first edge
        if m.step(k, pe, po, intg=(ph == 1), cmp=(ph == 2)) is None:
            break
    return m


def _lock(params, period, start=loopcal.ESTART):
    fe = np.array([params.fb_delay(p) for p in range(TOP + 1)])
    fo = np.array([params.odd_fb_delay(p) for p in range(TOP + 1)])
    try:
        return loopcal.lock_positions(fe, fo, period, start)
    except ValueError as exc:
        raise ModelError(str(exc)) from None


def even_lock_position(params, period, start=loopcal.ESTART):
    """The even lock position and its N (tadlo.loopcal.lock_positions, the project's one
    solver): the smallest P at or above the search's start (the controller's ESTART; 0 for
    the lock that a search from the bottom finds) whose FB delay t_rd + D(P) + t_rep reaches
    N T."""
    pe, _, n = _lock(params, period, start)
    return pe, n


def odd_lock_position(params, period, pe):
    """The smallest P at which the odd path reaches the even one's (at pe) plus T / 2:
    D_O(P) + dm - D(pe) >= T / 2 (the rule of tadlo.loopcal.lock_positions)."""
    fo = np.array([params.odd_fb_delay(p) for p in range(TOP + 1)])
    try:
        return loopcal.odd_lock(params.fb_delay(int(pe)), fo, period)
    except ValueError as exc:
        raise ModelError(str(exc)) from None


# ---------------------------------------------------------------------------------------------
# Parameter files (tests/cases): 'name = value' lines and 'P delay_ps' rows


# The model's parameters, the one list of them: (key, the Params field it sets, what it is).
# The key is the name in a parameter file (tests/cases/model_*.txt), in a calibration record
# (tadlo.calrec: its "params"), and after --set on the command line (tadlo.cli); every file
# that names the parameters takes them from here. The order is that in which the
# calibration prints them (the staircase's, then t_cq, then the detectors').
PARAMS = (
    ("t_rd_ps", "t_rd", "input rising crossing to E's rise (receiver + divide-by-2)"),
    ("t_rep_ps", "t_rep", "DE's rise to FB's (replica)"),
    ("t_div4_ps", "t_div4", "E's rise to CLK8's (divide-by-4)"),
    ("t_out_ps", "t_out", "DE's edges to the CKOUT rises they make (XOR + buffer)"),
    ("dm_ps", "dm", "the odd arc's excess through the XOR and buffer (DO to CKOUT's fall less DE "
                    "to its rise); the odd line's own delays are its own table"),
    ("n0", "n0", "the input edge whose E rise makes CLK8's first rise"),
    ("clk8_cycles", "clk8_cycles", "input periods in a CLK8 period, counted"),
    ("pd_latency_ps", "pd_latency", "phase detector: FB's rise to PD_LATE's change"),
    ("dd_latency_ps", "dd_latency", "duty detector: CMP's rise to DD_HIGH's change"),
    ("skew_e_ps", "skew_e", "the even path's falling arc less its rising arc, input to CKOUT's rise"),
    ("skew_o_ps", "skew_o", "the odd path's falling arc less its rising arc, input to CKOUT's fall"),
    ("t_cq_ps", "t_cq", "CLK8 to the codes and PRE, INT, CMP at the analog pins"),
    ("pd_offset_ps", "pd_offset", "phase detector: it decides as if FB came this much later"),
    ("dd_offset_pct", "dd_offset_pct", "duty detector: its threshold above 50 % (% of duty)"),
    ("dd_sense", "dd_sense", "duty detector's sense (1: HIGH = 1 above the threshold, as designed; -1 below)"),
)
PARAM_KEYS = {k: f for k, f, _ in PARAMS}
PARAM_WHAT = {k: w for k, _, w in PARAMS}
# Each path's falling arc against its rising one: a parameter file gives both or neither, and
# one that gives neither (a file written before the staircase measured them) runs with both
# arcs alike (skew 0), which read_params_file reports in its info ("arcs"). A calibration
# record gives both (tadlo.calrec), and so do the files scripts/model_params.py writes from one.
ARC_KEYS = ("skew_e_ps", "skew_o_ps")
# Every other parameter a file or a record must give: the model assumes none of them (n0 alone
# may be left out of a file, at 2).
OPTIONAL_KEYS = ("n0",)
REQUIRED_KEYS = tuple(k for k in PARAM_KEYS if k not in ARC_KEYS + OPTIONAL_KEYS)
# The parameters that are whole numbers.
INT_KEYS = ("n0", "clk8_cycles", "dd_sense")
INFO_KEYS = ("corner", "source", "table_kind", "cal_period_ps")


def read_params_file(path, **override):
    """Params from a text file: '# ...' comments, 'key = value' lines (the keys of PARAM_KEYS,
    all of REQUIRED_KEYS among them, and corner, source, table_kind = line | fb | fbmod,
    cal_period_ps for an fbmod table) and rows of two numbers 'P delay_ps'. Anything else, a
    repeated key or a missing one, raises ModelError; so does a table whose rows do not reach
    both ends 0 and TOP (DelayTable)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc}") from None
    vals, info, rows, odd = {}, {}, [], []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" in line:
            key, _, v = (x.strip() for x in line.partition("="))
            if key in vals or key in info:
                raise ModelError(f"{path}:{i}: {key} given twice")
            if key in PARAM_KEYS:
                vals[key] = _finite(key, v)
            elif key in INFO_KEYS:
                info[key] = v
            else:
                raise ModelError(f"{path}:{i}: unknown key {key!r}")
            continue
        f = line.split()
        if len(f) == 3 and f[0] == "odd":
            odd.append((_finite(f"{path}:{i} position", f[1]), _finite(f"{path}:{i} delay", f[2])))
            continue
        if len(f) != 2:
            raise ModelError(f"{path}:{i}: not a 'P delay_ps' row, an 'odd P delay_ps' row nor "
                             f"'key = value': {raw!r}")
        rows.append((_finite(f"{path}:{i} position", f[0]), _finite(f"{path}:{i} delay", f[1])))
    for key in REQUIRED_KEYS:
        if key not in vals:
            raise ModelError(f"{path}: missing {key}")
    arcs = [k for k in ARC_KEYS if k in vals]
    if len(arcs) == 1:
        raise ModelError(f"{path}: gives {arcs[0]} without the other path's skew")
    info["arcs"] = ("rising and falling (skew_e_ps, skew_o_ps)" if arcs else
                    "one: the file gives no skew_e_ps, skew_o_ps (each path's falling arc taken as its rising one)")
    if not odd:
        raise ModelError(f"{path}: no 'odd P delay_ps' rows (the odd line's own table)")
    info["given"] = sorted(PARAM_KEYS[k] for k in vals)
    return make_params(rows, info.get("table_kind", "line"), info.get("cal_period_ps"),
                       {PARAM_KEYS[k]: v for k, v in vals.items()}, override, odd), info


def make_params(rows, kind, cal_period, fixed, override=None, odd_rows=None):
    """Params from table rows of one kind (line: one line's delay; fb: whole FB delays, input
    to FB; fbmod: FB delays modulo cal_period) and the fixed parameters. odd_rows: the odd
    line's own delays, as one line's delay (kind line) or whole from the input's rising
    crossing to DO's rise (kind fb); None: the even line's table for both lines."""
    kw = dict(fixed)
    kw.update({k: v for k, v in (override or {}).items() if v is not None})
    for k in ("clk8_cycles", "n0", "dd_sense"):
        if k in kw and float(kw[k]) == int(float(kw[k])):
            kw[k] = int(float(kw[k]))
    if kind == "line":
        table = DelayTable(rows)
        odd = None if odd_rows is None else DelayTable(odd_rows)
    elif kind == "fb":
        # Whole FB delays (the loop calibration's, periods included): less the fixed delays.
        table = DelayTable([(p, _finite("FB delay", d) - kw["t_rd"] - kw["t_rep"]) for p, d in rows])
        odd = None if odd_rows is None else \
            DelayTable([(p, _finite("odd delay", d) - kw["t_rd"]) for p, d in odd_rows])
    elif kind == "fbmod":
        if cal_period is None:
            raise ModelError("an FB table modulo the period needs cal_period_ps")
        if odd_rows is not None:
            raise ModelError("an FB table modulo the period takes no odd rows")
        table = DelayTable.from_fb_delays(rows, float(cal_period), kw["t_rd"], kw["t_rep"])
        odd = None
    else:
        raise ModelError(f"table_kind must be line, fb or fbmod, got {kind!r}")
    return Params(table=table, odd_table=odd, **kw)
