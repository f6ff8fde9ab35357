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


def lock_held(t, lock_v, vdd, t_step, t_end):
    """True when the lock flag (V) is above ``vdd``/2 at some time before ``t_step`` (s) and
    stays above it from then up to ``t_end`` (s); False otherwise.

    Raises :class:`MeasureError` when [t_step, t_end] is not inside the waveform.
    """
    t, v = _arrays(t, lock_v)
    if not (t[0] < t_step < t_end <= t[-1]):
        raise MeasureError(f"lock check needs t[0] < step < end <= t[-1]; got step {t_step!r}, "
                           f"end {t_end!r}, run {t[0]!r} to {t[-1]!r}")
    keep = t <= t_end
    t, v = t[keep], v[keep]
    high = v > vdd / 2.0
    if not high[-1]:
        return False
    low = np.flatnonzero(~high)
    if low.size == 0:
        return True  # high from the first sample, which is before the step
    j = int(low[-1])
    t_rise = t[j] + (vdd / 2.0 - v[j]) / (v[j + 1] - v[j]) * (t[j + 1] - t[j])
    return bool(t_rise < t_step)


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


def loop_figures(w, vdd, period, step, window, t_end, ckp="v(ckp)", ckn="v(ckn)", ckout="v(ckout)",
                 lock="v(lock)", supplies=("i(vdda)",), band_ps=2.0, final_cycles=64, average=1,
                 min_hold=None):
    """The loop bench's figures from a :class:`tadlo.waves.Waves` run, as an ordered dict.

    Times in seconds. ``window`` = (t0, t1) is the locked window before the step, for duty,
    phase error, jitter and power. Settling runs from ``step`` to ``t_end``. When the phase
    error does not settle, 'settle_ns' is absent, 'locked' is 0 and 'settle_failure' holds why.
    """
    t = w["time"]
    t0, t1 = window
    if not (t[0] <= t0 < t1 <= step < t_end):
        raise MeasureError("need run start <= window start < window end <= step < end")
    if t_end + period > t[-1]:
        raise MeasureError(f"the end ({t_end * 1e9:.4f} ns) must leave one period before the run's "
                           f"end ({t[-1] * 1e9:.4f} ns)")
    ref = input_edges(t, w[ckp], w[ckn], "rise")
    rise = output_edges(t, w[ckout], vdd, "rise")
    fall = output_edges(t, w[ckout], vdd, "fall")
    check_period(in_window(ref, t0, t1), period)

    signed = phase_error_ps(ref, rise, period, t0, t1)
    jr, jf = jitter_components_ps(ref, rise, fall, period, t0, t1)
    duty = duty_pct(rise, fall, t0, t1)
    power = sum(power_mw(t, w[s], vdd, t0, t1) for s in supplies)
    held = lock_held(t, w[lock], vdd, step, t_end)
    try:
        settle, failure = settle_ns(step, ref, rise, period, t_end, band_ps, final_cycles, average,
                                     min_hold), None
    except NotSettled as exc:
        settle, failure = None, str(exc)
    fig = {"locked": int(held and failure is None), "lock_held": int(held), "duty_pct": duty,
           "phase_error_ps": abs(signed), "phase_error_signed_ps": signed,
           "jitter_pp_ps": max(jr, jf), "jitter_rise_pp_ps": jr, "jitter_fall_pp_ps": jf,
           "power_mw": power}
    if failure is None:
        fig["settle_ns"] = settle
    else:
        fig["settle_failure"] = failure
    return fig


def _cli(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m tadlo.measure",
        description="Tadlo's measurements on an ngspice wrdata file (set wr_singlescale, wr_vecnames).")
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="the loop bench's figures, printed as 'name = value' lines")
    lp.add_argument("--waves", required=True, help="wrdata file of the loop run")
    lp.add_argument("--vdd", type=float, required=True, help="supply (V); output edges at vdd/2")
    lp.add_argument("--period-ps", type=float, required=True, help="input clock period (ps)")
    lp.add_argument("--step-ns", type=float, required=True, help="time of the input phase step (ns)")
    lp.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                    help="locked window before the step for duty, phase error, jitter and power (ns)")
    lp.add_argument("--end-ns", type=float, default=None,
                    help="end of the settling and lock-hold check (ns); default: one period before the run's end")
    lp.add_argument("--band-ps", type=float, default=2.0, help="settling band around the final value (ps)")
    lp.add_argument("--final-cycles", type=int, default=64, help="cycles whose mean is the final value")
    lp.add_argument("--average", type=int, default=1, help="cycles averaged into each settling sample")
    lp.add_argument("--min-hold-cycles", type=int, default=None,
                    help="cycles the settled error must hold (default: as many as it took to settle)")
    lp.add_argument("--ckp", default="v(ckp)")
    lp.add_argument("--ckn", default="v(ckn)")
    lp.add_argument("--ckout", default="v(ckout)")
    lp.add_argument("--lock", default="v(lock)")
    lp.add_argument("--supply", nargs="+", default=["i(vdda)"],
                    help="current vector(s) of the analog supply sources; their powers are added")
    a = ap.parse_args(argv)

    try:
        names = ["time", a.ckp, a.ckn, a.ckout, a.lock, *a.supply]
        w = _waves.read(a.waves, require=names)
        period = a.period_ps * 1e-12
        t_end = a.end_ns * 1e-9 if a.end_ns is not None else w["time"][-1] - period
        fig = loop_figures(w, a.vdd, period, a.step_ns * 1e-9, (a.window_ns[0] * 1e-9, a.window_ns[1] * 1e-9),
                           t_end, a.ckp, a.ckn, a.ckout, a.lock, a.supply, a.band_ps, a.final_cycles, a.average,
                           a.min_hold_cycles)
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
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
