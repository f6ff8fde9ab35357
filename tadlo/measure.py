"""The loop bench's measurements: edges, phase error, duty, jitter, settling, lock and power.

Units: every time in and out of the functions is in seconds unless the name says otherwise
(``_ps``, ``_ns``); voltages in volts, currents in amperes. Results are in the unit that the
function's name gives.

Edges (the loop bench's definition, Tadlo: blocks, ports and benches):
- input rising edges are the rising crossings of CKP - CKN through 0 at the pins;
- output edges are CKOUT's crossings of VDD/2.

Sign conventions:
- an edge offset or phase error is output edge time minus its matched input rising edge time:
  positive means the output is late;
- duty is the output's high time (rising edge to the next falling edge) over its period, in %;
- power is delivered by the supply: an ngspice voltage source's current ``i(V)`` flows from
  its + node through the source to its - node, so it is negative while the source delivers
  power, and power = -VDD x i.

Any input that these functions cannot measure raises :class:`MeasureError` (or
:class:`NotSettled` for a step response that does not settle); no figure is ever made up.

Run ``python3 -m tadlo.measure loop --help`` for the loop bench's command line.
"""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from tadlo import waves as _waves


class MeasureError(ValueError):
    """A measurement cannot be made from the inputs given (too few edges, a missing or
    extra edge, a window outside the run, a supply that absorbs power...)."""


class NotSettled(MeasureError):
    """The phase error after the step does not settle into its band (or cannot be shown to)."""


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("time or signal holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise MeasureError("time does not strictly increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times (s) at which ``v`` crosses ``level`` going up (``edge='rise'``) or down ('fall').

    Linear interpolation between samples. A rising crossing is a step from below ``level`` to
    at or above it; a falling one from at or above to below.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _arrays(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.flatnonzero(~above[:-1] & above[1:])
    else:
        idx = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def input_edges(t, ckp, ckn, edge="rise"):
    """Crossings (s) of the differential input CKP - CKN through 0; 'rise' is CKP going above CKN."""
    t, ckp = _arrays(t, ckp)
    _, ckn = _arrays(t, ckn)
    return crossings(t, ckp - ckn, 0.0, edge)


def output_edges(t, ckout, vdd, edge="rise"):
    """Crossings (s) of the single-ended output CKOUT through ``vdd``/2 (V)."""
    return crossings(t, ckout, vdd / 2.0, edge)


def in_window(edges, t0, t1):
    """The edges (s) with t0 <= edge < t1."""
    edges = np.asarray(edges, dtype=float)
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0!r}, {t1!r})")
    return edges[(edges >= t0) & (edges < t1)]


def pair_edges(ref, edges, period, center=0.0):
    """For each reference edge r, the one edge e in (r + center - period/2, r + center + period/2]
    and its offset e - r (s; positive = ``edges`` late).

    ``center`` = 0 pairs output rising edges with input rising edges (the nearest within half a
    period); ``center`` = period/2 pairs output falling edges with the input rising edge that
    starts their cycle. Raises :class:`MeasureError` when a reference edge has no such edge or
    more than one (a missing edge or a glitch), so every reference edge gets exactly one offset.
    """
    ref = np.asarray(ref, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    if ref.size == 0:
        raise MeasureError("no reference edges to pair")
    if edges.size > 1 and (np.diff(edges) <= 0).any():
        raise MeasureError("edge times do not strictly increase")
    lo = np.searchsorted(edges, ref + center - period / 2.0, side="right")
    hi = np.searchsorted(edges, ref + center + period / 2.0, side="right")
    count = hi - lo
    if (count != 1).any():
        k = int(np.argmax(count != 1))
        raise MeasureError(
            f"{int(count[k])} edges within half a period of the reference edge at {ref[k] * 1e9:.6f} ns "
            f"(expected exactly 1): a missing edge, a glitch, or the wrong period")
    return edges[lo] - ref


def check_period(ref, period, tol=0.005):
    """Raise :class:`MeasureError` unless the mean spacing of the reference edges (s) is within
    ``tol`` (relative) of ``period`` (s): catches a wrong period, a missed or a doubled edge."""
    ref = np.asarray(ref, dtype=float)
    if ref.size < 3:
        raise MeasureError(f"{ref.size} reference edges; at least 3 are needed to check the period")
    d = np.diff(ref)
    if abs(d.mean() / period - 1.0) > tol or d.min() < 0.75 * period or d.max() > 1.25 * period:
        raise MeasureError(
            f"input edges are {d.min() * 1e12:.3f} to {d.max() * 1e12:.3f} ps apart, "
            f"not the period of {period * 1e12:.3f} ps")


def phase_error_ps(ref, out_rise, period, t0, t1):
    """Static phase error (ps): mean over the input rising edges in [t0, t1) of
    (matched output rising edge - input rising edge). Signed: positive = output late."""
    r = in_window(ref, t0, t1)
    return float(pair_edges(r, out_rise, period).mean() * 1e12)


def duty_pct(out_rise, out_fall, t0, t1):
    """Output duty (%): total high time over total time of the whole output periods
    (rising edge to next rising edge, both in [t0, t1)); high time is rising edge to the one
    falling edge between them. Raises when a period has no falling edge or more than one."""
    r = in_window(out_rise, t0, t1)
    f = np.asarray(out_fall, dtype=float)
    if r.size < 2:
        raise MeasureError(f"{r.size} output rising edges in the window; duty needs a whole period")
    lo = np.searchsorted(f, r[:-1], side="right")
    hi = np.searchsorted(f, r[1:], side="left")
    if ((hi - lo) != 1).any():
        k = int(np.argmax((hi - lo) != 1))
        raise MeasureError(f"{int(hi[k] - lo[k])} output falling edges in the period starting at "
                           f"{r[k] * 1e9:.6f} ns (expected exactly 1)")
    high = f[lo] - r[:-1]
    return float(high.sum() / (r[-1] - r[0]) * 100.0)


def jitter_components_ps(ref, out_rise, out_fall, period, t0, t1):
    """Peak-to-peak (ps) over the input rising edges in [t0, t1) of the output rising edges'
    offsets and of the output falling edges' offsets from those input edges: (rise, fall)."""
    r = in_window(ref, t0, t1)
    rise = pair_edges(r, out_rise, period)
    fall = pair_edges(r, out_fall, period, center=period / 2.0)
    return float(np.ptp(rise) * 1e12), float(np.ptp(fall) * 1e12)


def jitter_pp_ps(ref, out_rise, out_fall, period, t0, t1):
    """Deterministic jitter (ps): the larger of the rising and the falling edges' peak-to-peak
    offsets from the matched input rising edges (see :func:`jitter_components_ps`)."""
    return max(jitter_components_ps(ref, out_rise, out_fall, period, t0, t1))


def settle_ns(step_time, ref, out_rise, period, t_end, band_ps=2.0, final_cycles=64, average=1,
              min_hold=None):
    """Settling time (ns) of the phase error after an input phase step at ``step_time`` (s).

    The per-cycle phase error is taken at every input rising edge in [step_time, t_end) (see
    :func:`pair_edges`); with ``average`` > 1 each cycle's value is the mean of it and the
    ``average`` - 1 cycles before it (1 = per cycle). The final value is the mean of the last
    ``final_cycles`` cycles. The result is the time from ``step_time`` to the input edge of the
    first cycle after which the error stays within +-``band_ps`` of the final value to the end.

    Raises :class:`NotSettled` when no more than ``final_cycles`` cycles follow the step, when
    any of the last ``final_cycles`` cycles lies outside the band (the run ends before it has
    settled, or the error keeps moving), or when no cycle after the step lies outside the band
    (no step response was seen, so no settling can be timed), or when the error stays in the
    band for fewer cycles after settling than it took to settle: the final value is the run's own
    mean, so a drift slower than the band over the final window would otherwise read as settled.
    ``min_hold`` (cycles), when given, replaces that last bound: the error must then hold in the
    band for at least ``min_hold`` cycles (never fewer than ``final_cycles``).
    """
    if final_cycles < 1 or average < 1 or not band_ps > 0:
        raise MeasureError("final_cycles and average must be >= 1 and band_ps > 0")
    r = in_window(ref, step_time, t_end)
    if r.size < final_cycles + average:
        raise NotSettled(f"{r.size} input cycles between the step and the end; at least "
                         f"{final_cycles + average} are needed for a final window of {final_cycles}")
    err = pair_edges(r, out_rise, period) * 1e12
    if average > 1:
        err = np.convolve(err, np.ones(average) / average, mode="valid")
        r = r[average - 1:]
    final = err[-final_cycles:].mean()
    outside = np.abs(err - final) > band_ps
    if outside[-final_cycles:].any():
        worst = np.abs(err[-final_cycles:] - final).max()
        raise NotSettled(f"the phase error moves {worst:.3f} ps from its final value {final:.3f} ps "
                         f"within the last {final_cycles} cycles, beyond the band of {band_ps} ps")
    if not outside.any():
        raise NotSettled(f"the phase error never leaves the band of {band_ps} ps around "
                         f"{final:.3f} ps after the step: no step response was seen")
    k = int(np.flatnonzero(outside)[-1]) + 1
    need = k if min_hold is None else max(int(min_hold), final_cycles)
    if err.size - k < need:
        rule = "as long as it took to settle" if min_hold is None else f"{need} cycles"
        raise NotSettled(f"in the band for {err.size - k} cycles after settling at cycle {k}: a settled "
                         f"error must hold at least {rule} (a slow drift reads "
                         f"as settled otherwise); run longer after the step")
    return float((r[k] - step_time) * 1e9)


def lock_rise_ns(t, lock_v, vdd, t_release, t_end):
    """Time (ns) of the lock flag's last rise through ``vdd``/2 in (t_release, t_end], when the
    flag is low at some time after the reset's release (``t_release``, s) and high from that
    rise up to ``t_end`` (s); None otherwise.

    A flag that is high at every sample from the release on never reported a lock: the
    logic's outputs reach the pins through an inversion, so a controller that never drives
    them leaves LOCK high from the supply ramp, and that is not a lock.
    Raises :class:`MeasureError` when [t_release, t_end] is not inside the waveform.
    """
    t, v = _arrays(t, lock_v)
    if not (t[0] <= t_release < t_end <= t[-1]):
        raise MeasureError(f"lock check needs t[0] <= release < end <= t[-1]; got release {t_release!r}, "
                           f"end {t_end!r}, run {t[0]!r} to {t[-1]!r}")
    inside = (t > t_release) & (t < t_end)
    tw = np.concatenate(([t_release], t[inside], [t_end]))
    vw = np.interp(tw, t, v)
    level = vdd / 2.0
    high = vw > level
    if not high[-1] or high.all():
        return None   # low at the end, or high all through: never reported
    j = int(np.flatnonzero(~high)[-1])
    return float((tw[j] + (level - vw[j]) / (vw[j + 1] - vw[j]) * (tw[j + 1] - tw[j])) * 1e9)


def lock_held(t, lock_v, vdd, t_release, t_by, t_end):
    """True when the lock flag (V) is low after the reset's release (``t_release``, s), rises
    through ``vdd``/2 before ``t_by`` (s; the measurement window's start) and stays high from
    then up to ``t_end`` (s); False otherwise, and False for a flag that is high from the
    release on (see :func:`lock_rise_ns`).

    Raises :class:`MeasureError` when the times are not in order inside the waveform.
    """
    if not t_release < t_by < t_end:
        raise MeasureError(f"lock check needs release < window < end; got {t_release!r}, {t_by!r}, {t_end!r}")
    rise = lock_rise_ns(t, lock_v, vdd, t_release, t_end)
    return bool(rise is not None and rise * 1e-9 < t_by)


def flag_low(t, v, vdd, t0, t1):
    """True when the flag (V) stays below ``vdd``/2 at every sample in [t0, t1] (s) and at
    both ends (interpolated). Raises :class:`MeasureError` for a span outside the run."""
    t, v = _arrays(t, v)
    if not (t[0] <= t0 <= t1 <= t[-1]):
        raise MeasureError(f"flag span [{t0!r}, {t1!r}] is not inside the run {t[0]!r} to {t[-1]!r}")
    inside = v[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, v)
    return bool((inside < vdd / 2.0).all() and (ends < vdd / 2.0).all())


# ---------------------------------------------------------------------------------------------
# Line codes and the loop's trajectory

NC, NF = 28, 16
TOP = NF * (NC - 1)      # 432, the line's top position


def line_code(p):
    """The codes of controller position ``p`` (0 .. TOP) as (C, F): NC and NF bits (0/1), as
    "Architecture and the contracts between blocks", section Line codes, defines them (two
    adjacent coarse taps, a thermometer of n fine bits; the zig-zag reverses n on odd segments)."""
    p = int(p)
    if not 0 <= p <= TOP:
        raise MeasureError(f"position {p} outside 0..{TOP}")
    if p == TOP:
        s, f = NC - 2, NF
    else:
        s, f = divmod(p, NF)
    n = f if s % 2 == 0 else NF - f
    c = [1 if k in (s, s + 1) else 0 for k in range(NC)]
    return c, [1 if k < n else 0 for k in range(NF)]


def line_position(c, f):
    """Positions decoded from code bits: ``c`` (NC x n) and ``f`` (NF x n) booleans (or one
    column each). Raises :class:`MeasureError` for a column that is not a valid code (not two
    adjacent taps, or fine bits that are not a thermometer): a garbled code has no position."""
    c = np.atleast_2d(np.asarray(c, dtype=bool))
    f = np.atleast_2d(np.asarray(f, dtype=bool))
    if c.shape[0] != NC and c.shape[1] == NC:
        c, f = c.T, f.T
    if c.shape[0] != NC or f.shape[0] != NF or c.shape[1] != f.shape[1]:
        raise MeasureError(f"codes need {NC} and {NF} rows of one length, got {c.shape} and {f.shape}")
    out = np.empty(c.shape[1], dtype=int)
    for i in range(c.shape[1]):
        taps = np.flatnonzero(c[:, i])
        n = int(f[:, i].sum())
        if taps.size != 2 or taps[1] - taps[0] != 1 or not f[:n, i].all():
            raise MeasureError(f"column {i} is not a line code: taps {taps.tolist()}, fine "
                               f"{f[:, i].astype(int).tolist()}")
        s = int(taps[0])
        out[i] = NF * s + (n if s % 2 == 0 else NF - n)
    return out


def clk8_edges(t, clk8, vdd, t_release, t_end):
    """CLK8's rising crossings of ``vdd``/2 (s) in (t_release, t_end]: the controller's edges
    from the reset's release on. Raises when there are none."""
    e = crossings(t, clk8, vdd / 2.0, "rise")
    e = e[(e > t_release) & (e <= t_end)]
    if e.size == 0:
        raise MeasureError("no CLK8 rising edge after the reset's release")
    return e


ACQUIRE_HEADER = ["edge", "t_ns", "pe", "po", "lock_e", "lock_o", "lock", "lol_e", "lol_o"]
FLAGS = ["lock_e", "lock_o", "lock", "lol_e", "lol_o"]


def trajectory(codes, flags, vdd, edges, delay):
    """The loop's state after each controller edge: one dict a CLK8 rising edge (``edges``,
    s), read ``delay`` (s) after it (the codes and flags that the edge set). ``codes`` is a
    :class:`tadlo.waves.Waves` of the code pins v(ce0)..v(fo15); ``flags`` holds v(locke),
    v(locko), v(lock), v(lole), v(lolo). Keys are those of :data:`ACQUIRE_HEADER`; t_ns is
    the edge's time."""
    edges = np.asarray(edges, dtype=float)
    at = edges + delay
    tc, tf = codes["time"], flags["time"]
    if at[-1] > min(tc[-1], tf[-1]) or at[0] < max(tc[0], tf[0]):
        raise MeasureError("a CLK8 edge's reading lies outside the run")
    pos = {}
    for side in "eo":
        c = np.array([np.interp(at, tc, codes[f"v(c{side}{k})"]) > vdd / 2 for k in range(NC)])
        f = np.array([np.interp(at, tc, codes[f"v(f{side}{k})"]) > vdd / 2 for k in range(NF)])
        pos[side] = line_position(c, f)
    pins = {"lock_e": "v(locke)", "lock_o": "v(locko)", "lock": "v(lock)", "lol_e": "v(lole)",
            "lol_o": "v(lolo)"}
    fl = {k: (np.interp(at, tf, flags[v]) > vdd / 2).astype(int) for k, v in pins.items()}
    return [dict(edge=k, t_ns=float(edges[k] * 1e9), pe=int(pos["e"][k]), po=int(pos["o"][k]),
                 **{n: int(fl[n][k]) for n in FLAGS}) for k in range(edges.size)]


def write_acquire(path, rows):
    """Write a trajectory (see :func:`trajectory`) as CSV with :data:`ACQUIRE_HEADER`."""
    with open(path, "w") as fh:
        fh.write(",".join(ACQUIRE_HEADER) + "\n")
        for r in rows:
            fh.write(",".join(f"{r[k]:.6f}" if k == "t_ns" else str(r[k]) for k in ACQUIRE_HEADER) + "\n")


def read_acquire(path):
    """Read a trajectory CSV (header :data:`ACQUIRE_HEADER`, one row per CLK8 edge from the
    reset's release, edges numbered 0, 1, 2 ...). Raises :class:`MeasureError` for a missing
    file, another header, a short or non-numeric row, or edges out of sequence."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read trajectory: {exc}") from exc
    if not lines or [h.strip() for h in lines[0].split(",")] != ACQUIRE_HEADER:
        raise MeasureError(f"{path}: header must be {','.join(ACQUIRE_HEADER)}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        f = ln.split(",")
        if len(f) != len(ACQUIRE_HEADER):
            raise MeasureError(f"{path}:{n}: {len(f)} fields, expected {len(ACQUIRE_HEADER)}")
        try:
            r = {k: (float(x) if k == "t_ns" else int(x)) for k, x in zip(ACQUIRE_HEADER, f)}
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number: {exc}") from exc
        if r["edge"] != len(rows):
            raise MeasureError(f"{path}:{n}: edge {r['edge']}, expected {len(rows)}")
        rows.append(r)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def edges_to_lock(rows):
    """CLK8 edges from the reset's release to LOCK high: the index of the first row whose lock
    reads 1. Raises :class:`MeasureError` when lock never rises."""
    for r in rows:
        if r["lock"]:
            return int(r["edge"])
    raise MeasureError("lock never rises in the trajectory")


PHASE_HEADER = ["edge", "t_ns", "lock", "n", "rise_err_ps", "fall_err_ps"]


def preset_start(pe, po):
    """The first controller edge of the acquisition: the edge after the one at which the
    codes first leave their value at edge 0 (the reset's), which is the preset's arrival
    through the force path. Every output edge paired in that edge's cycle and after has
    come through the lines with the preset or a later code. Raises when the codes never
    change."""
    pe, po = list(pe), list(po)
    for k in range(1, min(len(pe), len(po))):
        if pe[k] != pe[0] or po[k] != po[0]:
            return k + 1
    raise MeasureError("the codes never leave their reset value: no preset, no acquisition")


def edge_phase_errors(clk8, ref, rise, fall, period, t_end, lock=None, start=0):
    """The output's phase error at each controller edge (s in, ps out): for each CLK8 rising
    edge k (``clk8``, from the reset's release) whose cycle [clk8[k], clk8[k+1]) ends by
    ``t_end``, the mean over the input rising edges ``ref`` in that cycle of

      rise_err = the output rising edge within half a period of the input edge - the input
                 edge (the pairing of :func:`phase_error_ps`: the even loop's error), and
      fall_err = the output falling edge within (r, r + T] - r - T / 2 (the odd loop's: the
                 falling edge's error against half a period).

    The mean over a whole controller cycle (an even number of input edges) cancels the lines'
    alternation from one input edge to the next (a DE rise makes one output rise, a DE fall
    the next, through unlike arcs), which the model does not carry. ``lock``: the LOCK flag
    after each edge (one a CLK8 edge; default 0). Rows start at edge ``start`` (numbered from
    the release; :func:`preset_start`). Returns rows (dicts of PHASE_HEADER).
    Raises :class:`MeasureError` for a cycle with no input edge, or an input edge without
    exactly one output edge of each kind."""
    clk8 = np.asarray(clk8, dtype=float)
    ref = np.asarray(ref, dtype=float)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if clk8.size < 2:
        raise MeasureError("fewer than 2 CLK8 edges: no controller cycle")
    if np.any(np.diff(clk8) <= 0):
        raise MeasureError("CLK8 edges do not strictly increase")
    rows = []
    for k in range(int(start), clk8.size - 1):
        a, b = clk8[k], clk8[k + 1]
        if b > t_end:
            break
        r = ref[(ref >= a) & (ref < b)]
        if r.size == 0:
            raise MeasureError(f"no input rising edge in the controller cycle from {a * 1e9:.4f} ns")
        er = pair_edges(r, rise, period)
        ef = pair_edges(r, fall, period, center=period / 2.0) - period / 2.0
        rows.append(dict(edge=k, t_ns=float(a * 1e9), lock=int(lock[k]) if lock is not None else 0,
                         n=int(r.size), rise_err_ps=float(er.mean() * 1e12),
                         fall_err_ps=float(ef.mean() * 1e12)))
    if not rows:
        raise MeasureError("no whole controller cycle before the end")
    return rows


def write_phase(path, rows):
    """Write per-edge phase errors (:func:`edge_phase_errors`) as CSV with :data:`PHASE_HEADER`."""
    with open(path, "w") as fh:
        fh.write(",".join(PHASE_HEADER) + "\n")
        for r in rows:
            fh.write(",".join(f"{r[k]:.6f}" if k in ("t_ns", "rise_err_ps", "fall_err_ps") else str(r[k])
                              for k in PHASE_HEADER) + "\n")


def read_phase(path):
    """Read a per-edge phase error CSV (:data:`PHASE_HEADER`, edges numbered from the release,
    consecutive from the first row's). Raises
    :class:`MeasureError` for a missing file, another header, a short, non-numeric or
    non-finite row, edges out of sequence, or no rows."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read phase errors: {exc}") from exc
    if not lines or [h.strip() for h in lines[0].split(",")] != PHASE_HEADER:
        raise MeasureError(f"{path}: header must be {','.join(PHASE_HEADER)}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        f = ln.split(",")
        if len(f) != len(PHASE_HEADER):
            raise MeasureError(f"{path}:{n}: {len(f)} fields, expected {len(PHASE_HEADER)}")
        try:
            r = {k: (float(x) if k in ("t_ns", "rise_err_ps", "fall_err_ps") else int(x))
                 for k, x in zip(PHASE_HEADER, f)}
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number: {exc}") from exc
        if not all(np.isfinite(r[k]) for k in ("t_ns", "rise_err_ps", "fall_err_ps")):
            raise MeasureError(f"{path}:{n}: a value that is not finite")
        if rows and r["edge"] != rows[-1]["edge"] + 1:
            raise MeasureError(f"{path}:{n}: edge {r['edge']}, expected {rows[-1]['edge'] + 1}")
        if r["edge"] < 0:
            raise MeasureError(f"{path}:{n}: a negative edge number")
        if r["lock"] not in (0, 1) or r["n"] < 1:
            raise MeasureError(f"{path}:{n}: lock must be 0 or 1 and n at least 1")
        rows.append(r)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


MIN_ACQUIRE_EDGES = 8     # controller edges both acquisitions must hold at least
MIN_INITIAL_PS = 0.5      # an initial phase error below this is no acquisition to compare


def acquire_model_error_pct(model, tran):
    """The model's acquisition against the transistors' from the same preset (%), the row
    model_acquire: 100 x RMS(model - transistors) / (the preset's initial phase error).

    ``model`` and ``tran`` are per-edge phase errors (:func:`edge_phase_errors`, read by
    :func:`read_phase`), edges numbered from the reset's release, from the edge after the
    preset's arrival (:func:`preset_start`) to the end of the measured window. The difference
    is taken at every edge both hold (from the later of the two first edges, at most one
    apart), on the rising
    edges' error (the even loop) and on the falling edges' error against half a period (the
    odd loop, which moves only the falling edges), one RMS over both. The preset's initial
    phase error is the transistors' distance at edge 0 from where their loops settle (the
    mean of each error over the edges with LOCK high), as an RMS over the two errors alike.
    Returns (figure, rms_ps, initial_ps, edges compared). Raises :class:`MeasureError` when
    the two hold different numbers of edges (more than one apart), fewer than
    :data:`MIN_ACQUIRE_EDGES`, the transistors never lock, or the initial error is under
    :data:`MIN_INITIAL_PS`."""
    k0 = max(model[0]["edge"], tran[0]["edge"])
    if abs(model[0]["edge"] - tran[0]["edge"]) > 1:
        raise MeasureError(f"the model's acquisition starts at controller edge {model[0]['edge']} and "
                           f"the transistors' at {tran[0]['edge']}: not the same preset's arrival")
    model = [r for r in model if r["edge"] >= k0]
    tran = [r for r in tran if r["edge"] >= k0]
    if abs(len(model) - len(tran)) > 1:
        raise MeasureError(f"the model's acquisition holds {len(model)} controller edges and the "
                           f"transistors' {len(tran)}: not the same window")
    n = min(len(model), len(tran))
    if n < MIN_ACQUIRE_EDGES:
        raise MeasureError(f"{n} controller edges to compare; at least {MIN_ACQUIRE_EDGES} are needed")
    rm = np.array([r["rise_err_ps"] for r in model[:n]])
    fm = np.array([r["fall_err_ps"] for r in model[:n]])
    rt = np.array([r["rise_err_ps"] for r in tran[:n]])
    ft = np.array([r["fall_err_ps"] for r in tran[:n]])
    locked = np.array([bool(r["lock"]) for r in tran[:n]])
    if not locked.any():
        raise MeasureError("the transistors' LOCK never rises within the compared edges")
    d = np.concatenate((rm - rt, fm - ft))
    rms = float(np.sqrt(np.mean(d ** 2)))
    initial = float(np.sqrt(((rt[0] - rt[locked].mean()) ** 2 + (ft[0] - ft[locked].mean()) ** 2) / 2.0))
    if not initial >= MIN_INITIAL_PS:
        raise MeasureError(f"the preset's initial phase error is {initial:.3f} ps (under "
                           f"{MIN_INITIAL_PS} ps): no acquisition to compare")
    return 100.0 * rms / initial, rms, initial, n


def first_reversal(traj, k0):
    """The first controller edge at or after ``k0`` at which the even loop's position moves
    against its first move after ``k0`` (rows of a trajectory, :func:`read_acquire` or
    tadlo.cosim.write_acquire's: one a CLK8 edge, ``pe`` after that edge's update). Returns
    the edge's number, or None when the even loop never reverses there."""
    rows = [r for r in traj if r["edge"] >= k0 - 1]
    first = 0
    for a, b in zip(rows, rows[1:]):
        d = b["pe"] - a["pe"]
        if d == 0 or b["edge"] < k0:
            continue
        if first == 0:
            first = 1 if d > 0 else -1
        elif (d > 0) != (first > 0):
            return int(b["edge"])
    return None


def dynamics_model_error_pct(model, tran, model_traj, tran_traj, window_edges, step_ps):
    """The model's acquisition against the transistors' with one code of lock position allowed
    (%), the row model_dynamics (the page of blocks and ports): 100 x max(A, B, C) / |E0|.

    ``model``, ``tran``: per-edge phase errors (:func:`read_phase`), edges numbered from the
    reset's release, from the preset's arrival; ``model_traj``, ``tran_traj``: the runs'
    trajectories (:func:`read_acquire`), whose even positions give each run's first reversal;
    ``window_edges`` (k0, k1): the controller edges k0 <= k < k1 of the measured window (the
    same numbers in both runs); ``step_ps``: one fine step at the lock position (ps).

      E0  the transistors' rising-edge error at the edge where the preset arrives (the first
          edge both runs hold): the preset's phase error, input to output rising edges;
      A   the RMS over the edges from there to the edge before either run's first reversal of
          the even loop's direction of the difference of the two runs' output phase error, taken
          as :func:`acquire_model_error_pct` takes it: the rising edges' error (the even loop)
          and the falling edges' error against half a period (the odd loop), one RMS over both;
      B   the difference of the two runs' overshoot, each the deepest rising-edge error past
          its own locked dither centre (on the far side from where that run started; 0 when it
          never passes it), from the preset's arrival to the window's end;
      C   the difference of the two locked dither centres (each the midrange of the run's
          rising-edge errors over the window's edges with LOCK high) less step_ps, or 0.

    Returns (figure, dict of E0, A, B, C, the two centres and overshoots, the reversal edges and
    the edges compared). Raises :class:`MeasureError` when the runs start more than one edge
    apart, hold different edges, either never reverses before the window's end, a window has
    fewer than 2 locked edges, |E0| is under :data:`MIN_INITIAL_PS`, or step_ps is not a
    positive number."""
    if not (isinstance(step_ps, (int, float)) and np.isfinite(step_ps) and step_ps > 0):
        raise MeasureError(f"the fine step at the lock position must be a positive number of ps, not {step_ps!r}")
    k_w0, k_w1 = (int(x) for x in window_edges)
    if not k_w1 > k_w0:
        raise MeasureError(f"the window's edges {k_w0} to {k_w1} are empty")
    if abs(model[0]["edge"] - tran[0]["edge"]) > 1:
        raise MeasureError(f"the model's acquisition starts at controller edge {model[0]['edge']} and "
                           f"the transistors' at {tran[0]['edge']}: not the same preset's arrival")
    k0 = max(model[0]["edge"], tran[0]["edge"])
    if not k_w0 > k0:
        raise MeasureError(f"the window starts at edge {k_w0}, not after the preset's arrival at {k0}")
    runs = {}
    for name, ph, tr in (("model", model, model_traj), ("tran", tran, tran_traj)):
        byk = {r["edge"]: r for r in ph}
        missing = [k for k in range(k0, k_w1) if k not in byk]
        if missing:
            raise MeasureError(f"the {name} run's phase errors lack controller edges {missing[0]} to "
                               f"{missing[-1]} (needed from {k0} to the window's end {k_w1 - 1})")
        rev = first_reversal(tr, k0)
        if rev is None or rev >= k_w1:
            raise MeasureError(f"the {name} run's even loop never reverses its direction before the "
                               f"window's end (edge {k_w1})")
        rise = np.array([byk[k]["rise_err_ps"] for k in range(k0, k_w1)])
        fall = np.array([byk[k]["fall_err_ps"] for k in range(k0, k_w1)])
        win = [byk[k] for k in range(k_w0, k_w1) if byk[k]["lock"]]
        if len(win) < 2:
            raise MeasureError(f"the {name} run has {len(win)} locked edges in the window: no dither centre")
        w = np.array([r["rise_err_ps"] for r in win])
        centre = float((w.max() + w.min()) / 2.0)
        side = 1.0 if rise[0] >= centre else -1.0      # where the run started from its centre
        over = float(max(0.0, np.max(side * (centre - rise))))
        runs[name] = dict(rise=rise, fall=fall, rev=rev, centre=centre, over=over)
    e0 = float(runs["tran"]["rise"][0])
    if not abs(e0) >= MIN_INITIAL_PS:
        raise MeasureError(f"the transistors' phase error at the preset's arrival is {e0:.3f} ps (under "
                           f"{MIN_INITIAL_PS} ps in magnitude): no acquisition to compare")
    n_a = min(runs["model"]["rev"], runs["tran"]["rev"]) - k0
    if n_a < 1:
        raise MeasureError("a run reverses at the preset's arrival: no edge before the first reversal")
    da = np.concatenate((runs["model"]["rise"][:n_a] - runs["tran"]["rise"][:n_a],
                         runs["model"]["fall"][:n_a] - runs["tran"]["fall"][:n_a]))
    a = float(np.sqrt(np.mean(da ** 2)))
    b = abs(runs["model"]["over"] - runs["tran"]["over"])
    c = max(0.0, abs(runs["model"]["centre"] - runs["tran"]["centre"]) - float(step_ps))
    fig = 100.0 * max(a, b, c) / abs(e0)
    return fig, dict(e0_ps=e0, a_ps=a, b_ps=b, c_ps=c, centre_model_ps=runs["model"]["centre"],
                     centre_tran_ps=runs["tran"]["centre"], overshoot_model_ps=runs["model"]["over"],
                     overshoot_tran_ps=runs["tran"]["over"], reversal_model=runs["model"]["rev"],
                     reversal_tran=runs["tran"]["rev"], edges_a=n_a, edges=k_w1 - k0)


def settle_model_error_pct(model_ns, tran_ns):
    """The model's settling against the transistors' (%): 100 |model - tran| / tran. Raises
    :class:`MeasureError` for a figure that is not finite or a transistors' figure <= 0."""
    for name, x in (("model", model_ns), ("transistors", tran_ns)):
        if x is None or not np.isfinite(x):
            raise MeasureError(f"no {name}' settling time")
    if not tran_ns > 0:
        raise MeasureError(f"the transistors' settling time {tran_ns!r} ns is not positive")
    if model_ns < 0:
        raise MeasureError(f"the model's settling time {model_ns!r} ns is negative")
    return 100.0 * abs(model_ns - tran_ns) / tran_ns


def codes_within(rows, centre_e, centre_d, t0_ns, t1_ns, band=2.0):
    """True when every row with t0 <= t_ns <= t1 has |pe - centre_e| <= band and
    |(po - pe) - centre_d| <= band: each loop's own state within ``band`` steps of its dither.
    The even loop's state is P_E; the odd loop's is the difference P_O - P_E, because the
    controller applies every move of P_E to P_O as well and the duty loop trims only the
    difference (rtl/tadlo_ctrl.sv, ODD), so P_O itself carries both loops' dithers. Raises
    when no row lies in the span."""
    sel = [r for r in rows if t0_ns <= r["t_ns"] <= t1_ns]
    if not sel:
        raise MeasureError(f"no CLK8 edge between {t0_ns} and {t1_ns} ns")
    return all(abs(r["pe"] - centre_e) <= band and abs((r["po"] - r["pe"]) - centre_d) <= band
               for r in sel)


def dither_centre(rows, t0_ns, t1_ns):
    """Mean even position, mean odd position and mean odd difference P_O - P_E over the rows
    with t0 <= t_ns < t1 (the window's dither)."""
    sel = [r for r in rows if t0_ns <= r["t_ns"] < t1_ns]
    if not sel:
        raise MeasureError(f"no CLK8 edge between {t0_ns} and {t1_ns} ns")
    return (float(np.mean([r["pe"] for r in sel])), float(np.mean([r["po"] for r in sel])),
            float(np.mean([r["po"] - r["pe"] for r in sel])))


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power (mW) that a supply of ``vdd`` (V) delivers over [t0, t1] (s).

    ``i_supply`` is the ngspice current of the supply's voltage source (A), negative while it
    delivers power; power = -vdd x i, averaged by the trapezoid rule on the non-uniform time
    steps, with the window's ends interpolated. Raises :class:`MeasureError` when the window is
    outside the run or the mean comes out negative (the source absorbs power: a reversed source
    or the wrong vector), since a negative figure would meet any maximum.
    """
    t, i = _arrays(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"power window [{t0!r}, {t1!r}] is not inside the run {t[0]!r} to {t[-1]!r}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.interp(tw, t, i)
    p = -vdd * iw
    mean_w = float(np.sum((p[1:] + p[:-1]) * np.diff(tw)) / 2.0 / (t1 - t0))
    if mean_w < 0:
        raise MeasureError(f"the supply absorbs {-mean_w * 1e3:.4f} mW on average: check the source's "
                           f"orientation and the current vector")
    return mean_w * 1e3


# ---------------------------------------------------------------------------------------------
# Command line


# Where a CLK8 edge's codes and flags are read: 7.5 input cycles after it, half an input cycle
# before the next edge, after every output that the edge changes has settled at its pin (the
# loop deck's d_cosim answers 1 ns after the edge, ngspice's default delay).
READ_DELAY_CYCLES = 7.5
CODE_PINS = [f"v({k}{side}{i})" for side in "eo" for k, n in (("c", NC), ("f", NF)) for i in range(n)]
FLAG_PINS = ["v(lock)", "v(locke)", "v(locko)", "v(lole)", "v(lolo)", "v(err)"]


def run_checks(w, codes, vdd, period, release, t_by, t_end, read_delay):
    """The lock checks of one closed-loop run: LOCK low after the release, up before ``t_by``
    and held to ``t_end``; lol_e, lol_o and err low from LOCK's rise to the end. Returns (dict of 0/1 checks and LOCK's rise in ns, the trajectory)."""
    t = w["time"]
    edges = clk8_edges(t, w["v(clk8)"], vdd, release, t_end - read_delay)
    rows = trajectory(codes, w, vdd, edges, read_delay)
    held = lock_held(t, w["v(lock)"], vdd, release, t_by, t_end)
    rise = lock_rise_ns(t, w["v(lock)"], vdd, release, t_end)
    lol = rise is not None and all(flag_low(t, w[p], vdd, rise * 1e-9, t_end) for p in ("v(lole)", "v(lolo)"))
    # err from LOCK's rise on, like lol: before the controller's first output reaches the pins
    # (d_cosim answers late, 1 ns at ngspice's default) every flag reads high
    err = rise is not None and flag_low(t, w["v(err)"], vdd, rise * 1e-9, t_end)
    return {"lock_held": int(held), "lol_clear": int(lol), "err_clear": int(err),
            "lock_ns": rise}, rows


def loop_figures(wa, ca, wb, cb, vdd, period, release, window, step, end_a, end_b,
                 supplies=("i(vdda)",), band_ps=2.0, final_cycles=64, average=1, min_hold=None,
                 code_band=2.0, read_delay=None):
    """The loop bench's figures from its two closed-loop runs from one preset, as an ordered
    dict, and run A's trajectory (one row a CLK8 edge, :func:`trajectory`).

    Run A (``wa`` waves, ``ca`` code pins) holds the lock and the measurement window
    ``window`` = (t0, t1), where duty, phase error, jitter and power are measured; it ends at
    ``end_a``. Run B (``wb``, ``cb``) holds the lock and the 20 ps input step at ``step``;
    settling runs from the step to ``end_b``. Times in seconds; ``release`` is the reset's.

    'locked' is 1 only when all of these hold: in both runs LOCK is low after the release,
    rises before the window (run A) or the step (run B) and holds to the run's end; lol_e,
    lol_o and err stay low from LOCK's rise to the end; each loop's state (P_E, and the odd
    difference P_O - P_E: :func:`codes_within`) stays within ``code_band`` steps of its
    dither (its mean over the window) at every CLK8 edge (read
    ``read_delay`` s after it; default :data:`READ_DELAY_CYCLES` input periods) from
    the window (A) or the step (B) to the end; and the phase error settles after the step.
    When it does not settle, 'settle_ns' is absent and 'settle_failure' holds why.
    """
    t0, t1 = window
    if read_delay is None:
        read_delay = READ_DELAY_CYCLES * period
    for w, e in ((wa, end_a), (wb, end_b)):
        if w is None:
            continue
        if e + period > w["time"][-1]:
            raise MeasureError(f"the end ({e * 1e9:.4f} ns) must leave one period before the run's "
                               f"end ({w['time'][-1] * 1e9:.4f} ns)")
    if not (wa["time"][0] <= release < t0 < t1 <= end_a):
        raise MeasureError("run A needs start <= release < window start < window end <= end")
    if wb is not None and not (wb["time"][0] <= release < step < end_b):
        raise MeasureError("run B needs start <= release < step < end")
    t = wa["time"]
    ref = input_edges(t, wa["v(ckp)"], wa["v(ckn)"], "rise")
    rise = output_edges(t, wa["v(ckout)"], vdd, "rise")
    fall = output_edges(t, wa["v(ckout)"], vdd, "fall")
    check_period(in_window(ref, t0, t1), period)
    signed = phase_error_ps(ref, rise, period, t0, t1)
    jr, jf = jitter_components_ps(ref, rise, fall, period, t0, t1)
    duty = duty_pct(rise, fall, t0, t1)
    power = sum(power_mw(t, wa[s], vdd, t0, t1) for s in supplies)

    ka, rows_a = run_checks(wa, ca, vdd, period, release, t0, end_a, read_delay)
    ce, co, cd = dither_centre(rows_a, t0 * 1e9, t1 * 1e9)
    codes_a = codes_within(rows_a, ce, cd, t0 * 1e9, end_a * 1e9, code_band)
    common = {"lock_ns": ka["lock_ns"] if ka["lock_ns"] is not None else float("nan"),
              "lock_edges": edges_to_lock(rows_a) if any(r["lock"] for r in rows_a) else -1,
              "dither_even": ce, "dither_odd": co, "dither_diff": cd, "duty_pct": duty,
              "phase_error_ps": abs(signed), "phase_error_signed_ps": signed,
              "jitter_pp_ps": max(jr, jf), "jitter_rise_pp_ps": jr, "jitter_fall_pp_ps": jf,
              "power_mw": power}
    if wb is None:
        # run A alone (by hand): its own checks; 'locked' needs the step run too
        fig = {"lock_held_window": ka["lock_held"], "lol_clear_window": ka["lol_clear"],
               "err_clear_window": ka["err_clear"], "codes_held_window": int(codes_a), **common,
               "settle_failure": "no step run: locked and settle_ns need it"}
        return fig, rows_a
    kb, rows_b = run_checks(wb, cb, vdd, period, release, step, end_b, read_delay)
    codes_b = codes_within(rows_b, ce, cd, step * 1e9, end_b * 1e9, code_band)

    tb = wb["time"]
    ref_b = input_edges(tb, wb["v(ckp)"], wb["v(ckn)"], "rise")
    rise_b = output_edges(tb, wb["v(ckout)"], vdd, "rise")
    try:
        settle, failure = settle_ns(step, ref_b, rise_b, period, end_b, band_ps, final_cycles, average,
                                    min_hold), None
    except NotSettled as exc:
        settle, failure = None, str(exc)
    checks = [ka["lock_held"], kb["lock_held"], ka["lol_clear"], kb["lol_clear"], ka["err_clear"],
              kb["err_clear"], codes_a, codes_b, failure is None]
    fig = {"locked": int(all(checks)),
           "lock_held": int(ka["lock_held"] and kb["lock_held"]),
           "lol_clear": int(ka["lol_clear"] and kb["lol_clear"]),
           "err_clear": int(ka["err_clear"] and kb["err_clear"]),
           "codes_held": int(codes_a and codes_b), **common}
    if failure is None:
        fig["settle_ns"] = settle
    else:
        fig["settle_failure"] = failure
    return fig, rows_a


def acquire_phase(w, rows, vdd, period, release, t_end, read_delay=None):
    """A closed run's per-edge phase errors (:func:`edge_phase_errors`) from the reset's
    release to ``t_end`` (s; the measured window's end): CLK8's, the input's and CKOUT's
    edges from the waves ``w``, LOCK read ``read_delay`` s after each CLK8 edge (default
    :data:`READ_DELAY_CYCLES` input periods), as :func:`trajectory` reads it; ``rows``, the
    run's trajectory, gives the preset's arrival (:func:`preset_start`)."""
    if read_delay is None:
        read_delay = READ_DELAY_CYCLES * period
    t = w["time"]
    c8 = clk8_edges(t, w["v(clk8)"], vdd, release, t_end)
    if c8[-1] + read_delay > t[-1]:
        raise MeasureError("a CLK8 edge's LOCK reading lies outside the run")
    lock = np.interp(c8 + read_delay, t, w["v(lock)"]) > vdd / 2.0
    start = preset_start([r["pe"] for r in rows], [r["po"] for r in rows])
    ref = input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    rise = output_edges(t, w["v(ckout)"], vdd, "rise")
    fall = output_edges(t, w["v(ckout)"], vdd, "fall")
    return edge_phase_errors(c8, ref, rise, fall, period, t_end, lock.astype(int), start)


def window_figures(w, vdd, period, t0, t1):
    """Duty (%), signed phase error (ps) and jitter (ps, the larger of rise and fall) of one run
    over the window [t0, t1) (s), as in :func:`loop_figures`."""
    t = w["time"]
    ref = input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    rise = output_edges(t, w["v(ckout)"], vdd, "rise")
    fall = output_edges(t, w["v(ckout)"], vdd, "fall")
    check_period(in_window(ref, t0, t1), period)
    fig = {"duty_pct": duty_pct(rise, fall, t0, t1),
           "phase_error_ps": phase_error_ps(ref, rise, period, t0, t1),
           "jitter_pp_ps": jitter_pp_ps(ref, rise, fall, period, t0, t1)}
    if "v(xdut.fb)" in w:
        fig["out_minus_fb_ps"] = out_minus_fb_ps(t, w["v(ckout)"], w["v(xdut.fb)"], vdd, period, t0, t1)
    return fig


def out_minus_fb_ps(t, ckout, fb, vdd, period, t0, t1):
    """Mean (ps) over FB's rising edges in [t0, t1) of (the output's rising edge nearest to it
    - FB's edge): the output's delay behind the replica's. A locked loop holds FB on its
    detector's threshold whatever the path delays, so the closed loop's phase error moves with
    this difference, not with the delay of the path as a whole."""
    fr = in_window(crossings(t, fb, vdd / 2.0, "rise"), t0, t1)
    if fr.size == 0:
        raise MeasureError("no FB rising edge in the window")
    return float(pair_edges(fr, crossings(t, ckout, vdd / 2.0, "rise"), period).mean() * 1e12)


CONVERGE_TOL = {"duty_pct": 0.2, "phase_error_ps": 0.3, "jitter_pp_ps": 0.3, "out_minus_fb_ps": 0.3}


def convergence(figs, ref, tol=None):
    """Each run's figures against the reference run's: ``figs`` maps a run's name to its
    :func:`window_figures`; returns {name: {figure: (value, difference from ref, within)}} and
    for each name 'all' = every figure within its tolerance (:data:`CONVERGE_TOL`: 0.3 ps for
    the phase error and the jitter, 0.2 points of duty). Raises when the reference is absent."""
    tol = CONVERGE_TOL if tol is None else tol
    if ref not in figs:
        raise MeasureError(f"no reference run {ref!r} among {sorted(figs)}")
    out = {}
    for name, f in figs.items():
        row = {}
        for k, lim in tol.items():
            if k not in f and k not in figs[ref]:
                continue   # a figure that neither run has (out_minus_fb_ps without FB)
            if k not in f or k not in figs[ref]:
                raise MeasureError(f"run {name!r} or the reference has no {k}")
            d = f[k] - figs[ref][k]
            row[k] = (f[k], d, abs(d) <= lim)
        row["all"] = all(v[2] for v in row.values())
        out[name] = row
    return out


def _cli(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m tadlo.measure",
        description="Tadlo's measurements on ngspice wrdata files (set wr_singlescale, wr_vecnames).")
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="the loop bench's figures, printed as 'name = value' lines")
    lp.add_argument("--waves", required=True, help="wrdata file of run A (lock and window)")
    lp.add_argument("--codes", required=True, help="wrdata file of run A's code pins")
    lp.add_argument("--step-waves", help="wrdata file of run B (lock and step); without it (by hand "
                    "only) run A's figures and checks are printed, and neither locked nor settle_ns")
    lp.add_argument("--step-codes", help="wrdata file of run B's code pins")
    lp.add_argument("--vdd", type=float, required=True, help="supply (V); output edges at vdd/2")
    lp.add_argument("--period-ps", type=float, required=True, help="input clock period (ps)")
    lp.add_argument("--release-ns", type=float, required=True, help="the reset's release (ns)")
    lp.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                    help="run A's window for duty, phase error, jitter and power (ns)")
    lp.add_argument("--end-ns", type=float, required=True, help="end of run A's checks (ns)")
    lp.add_argument("--step-ns", type=float, default=None, help="run B's input phase step (ns)")
    lp.add_argument("--step-end-ns", type=float, default=None, help="end of run B's checks and settling (ns)")
    lp.add_argument("--band-ps", type=float, default=2.0, help="settling band around the final value (ps)")
    lp.add_argument("--final-cycles", type=int, default=64, help="cycles whose mean is the final value")
    lp.add_argument("--average", type=int, default=1, help="cycles averaged into each settling sample")
    lp.add_argument("--min-hold-cycles", type=int, default=None,
                    help="cycles the settled error must hold (default: as many as it took to settle)")
    lp.add_argument("--supply", nargs="+", default=["i(vdda)"],
                    help="current vector(s) of the analog supply sources; their powers are added")
    lp.add_argument("--acquire-out", default=None, help="write run A's trajectory here (CSV)")
    lp.add_argument("--acquire-phase-out", default=None,
                    help="write run A's phase error at each CLK8 edge from the release to --end-ns "
                         "here (CSV, PHASE_HEADER)")
    ae = sub.add_parser("acquire-error", help="acquire_model_error_pct of two per-edge phase error "
                        "CSV files (PHASE_HEADER)")
    ae.add_argument("--model", required=True, help="the model's (tadlo.cli bench --acquire-phase)")
    ae.add_argument("--tran", required=True, help="the closed run's (loop --acquire-phase-out)")
    de = sub.add_parser("dynamics-error", help="dynamics_model_error_pct of two runs' per-edge phase "
                        "errors (PHASE_HEADER) and trajectories (ACQUIRE_HEADER)")
    de.add_argument("--model", required=True, help="the model's phase errors (model/acquire_phase.csv)")
    de.add_argument("--tran", required=True, help="the closed run's (closed/acquire_phase.csv)")
    de.add_argument("--model-traj", required=True, help="the model's trajectory (model/acquire.csv)")
    de.add_argument("--tran-traj", required=True, help="the closed run's (closed/acquire.csv)")
    de.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                    help="the closed run's window (ns from time 0): its controller edges, by the "
                         "transistors' edge times, are the window of both runs")
    de.add_argument("--step-ps", type=float, required=True, help="one fine step at the lock position (ps)")
    se = sub.add_parser("settle-error", help="settle_model_error_pct of two settling times")
    se.add_argument("--model-ns", type=float, required=True)
    se.add_argument("--tran-ns", type=float, required=True)
    cv = sub.add_parser("converge", help="window figures of runs at several time steps against a reference")
    cv.add_argument("--run", nargs=2, action="append", required=True, metavar=("NAME", "WAVES"))
    cv.add_argument("--ref", required=True, help="the reference run's name")
    cv.add_argument("--vdd", type=float, required=True)
    cv.add_argument("--period-ps", type=float, required=True)
    cv.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    a = ap.parse_args(argv)

    try:
        if a.cmd == "converge":
            figs = {}
            for name, path in a.run:
                w = _waves.read(path, require=["time", "v(ckp)", "v(ckn)", "v(ckout)"])
                figs[name] = window_figures(w, a.vdd, a.period_ps * 1e-12, a.window_ns[0] * 1e-9,
                                            a.window_ns[1] * 1e-9)
            table = convergence(figs, a.ref)
            for name, row in table.items():
                for k in CONVERGE_TOL:
                    if k not in row:
                        continue
                    v, d, ok = row[k]
                    print(f"{name}.{k} = {v:.4f}")
                    print(f"{name}.{k}_diff = {d:.4f}")
                    print(f"{name}.{k}_within = {int(ok)}")
                print(f"{name}.within = {int(row['all'])}")
            return 0
        if a.cmd == "acquire-error":
            err, rms, initial, n = acquire_model_error_pct(read_phase(a.model), read_phase(a.tran))
            print(f"acquire_edges = {n}")
            print(f"acquire_rms_ps = {rms:.4f}")
            print(f"acquire_initial_ps = {initial:.4f}")
            print(f"acquire_model_error_pct = {err:.4f}")
            return 0
        if a.cmd == "dynamics-error":
            tran = read_phase(a.tran)
            ks = [r["edge"] for r in tran if a.window_ns[0] <= r["t_ns"] < a.window_ns[1]]
            if not ks:
                raise MeasureError(f"no controller edge of the closed run in the window {a.window_ns} ns")
            fig, d = dynamics_model_error_pct(read_phase(a.model), tran, read_acquire(a.model_traj),
                                              read_acquire(a.tran_traj), (min(ks), max(ks) + 1), a.step_ps)
            for k in ("e0_ps", "a_ps", "b_ps", "c_ps", "centre_model_ps", "centre_tran_ps",
                      "overshoot_model_ps", "overshoot_tran_ps"):
                print(f"dynamics_{k} = {d[k]:.4f}")
            for k in ("reversal_model", "reversal_tran", "edges_a", "edges"):
                print(f"dynamics_{k} = {d[k]}")
            print(f"dynamics_model_error_pct = {fig:.4f}")
            return 0
        if a.cmd == "settle-error":
            print(f"settle_model_error_pct = {settle_model_error_pct(a.model_ns, a.tran_ns):.4f}")
            return 0
        names = ["time", "v(ckp)", "v(ckn)", "v(ckout)", "v(clk8)", *FLAG_PINS, *a.supply]
        wa = _waves.read(a.waves, require=names)
        ca = _waves.read(a.codes, require=["time", *CODE_PINS])
        step_args = (a.step_waves, a.step_codes, a.step_ns, a.step_end_ns)
        if all(x is None for x in step_args):
            wb = cb = None
            step = end_b = None
        elif any(x is None for x in step_args):
            raise MeasureError("the step run needs --step-waves, --step-codes, --step-ns and --step-end-ns")
        else:
            # The bench's one closed run is both runs: its files are read once.
            same_w = os.path.samefile(a.step_waves, a.waves) if os.path.exists(a.step_waves) else False
            same_c = os.path.samefile(a.step_codes, a.codes) if os.path.exists(a.step_codes) else False
            wb = wa if same_w else _waves.read(a.step_waves, require=names[:-len(a.supply)])
            cb = ca if same_c else _waves.read(a.step_codes, require=["time", *CODE_PINS])
            step, end_b = a.step_ns * 1e-9, a.step_end_ns * 1e-9
        ns = 1e-9
        fig, rows = loop_figures(wa, ca, wb, cb, a.vdd, a.period_ps * 1e-12, a.release_ns * ns,
                                 (a.window_ns[0] * ns, a.window_ns[1] * ns), step,
                                 a.end_ns * ns, end_b, a.supply, a.band_ps, a.final_cycles,
                                 a.average, a.min_hold_cycles)
        if a.acquire_out:
            write_acquire(a.acquire_out, rows)
        phase_failure = None
        if a.acquire_phase_out:
            # A run whose per-edge phase error cannot be measured still gives its other
            # figures; acquire_model_error_pct then has no transistors' file and fails.
            if os.path.exists(a.acquire_phase_out):
                os.remove(a.acquire_phase_out)
            try:
                write_phase(a.acquire_phase_out, acquire_phase(wa, rows, a.vdd, a.period_ps * 1e-12,
                                                               a.release_ns * ns, a.end_ns * ns))
            except MeasureError as exc:
                phase_failure = str(exc)
    except (_waves.WaveError, MeasureError) as exc:
        print(f"tadlo.measure: error: {exc}", file=sys.stderr)
        return 2
    for name, value in fig.items():
        if name == "settle_failure":
            continue
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if "settle_failure" in fig:
        msg = fig["settle_failure"].replace("=", " ")
        print(f"FAILED settle_ns not measured: {msg}")
    if phase_failure is not None:
        print(f"FAILED the closed run's phase error per controller edge not measured: "
              f"{phase_failure.replace('=', ' ')}")
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
