"""The duty detector's offset bench (dd_offset): one compare's reading, the flip, the worst.

The bench (benches/dd_offset.tcl) runs, for each mismatch seed, short transients of one copy
of the duty detector driven as in the loop, each at one CK duty, and bisects the duty at which
HIGH flips. The mismatch copies are tadlo.mismatch's. This module holds what the bench
measures and computes:

- :func:`read_trial`: from one run's waveforms (CK, INT, CMP and HIGH of the copy), the CK
  duty measured at its VDD/2 crossings inside the integration window, the state HIGH held
  when CMP rose and the decision HIGH took after it;
- :func:`flip`: from every trial of one seed, the duty at which HIGH flips (the midpoint of
  the highest duty read low and the lowest read high), with the check that the decisions are
  consistent (no duty read high below one read low, whatever state was held);
- :func:`summary`: the worst over the seeds of the bracket end farther from 50 %;
- :func:`sense`: from two compares either side of the threshold, which way HIGH goes: +1
  when HIGH = 1 above it (the designed sense), -1 when HIGH = 1 below it;
- :func:`designed_end`: where a search that assumes the designed sense ends on a cell that
  gives it no flip (an inverted detector): the offset it reports at least;
- :func:`change_latency`, :func:`latency_summary`: CMP's rise to HIGH's change in each compare
  whose HIGH changed, and their median (the phase-domain model's dd_latency).

Units: duty in % of the period, times in seconds, voltages in volts. Anything that cannot be
measured raises :class:`DdError`; nothing is filled in.
"""

from __future__ import annotations

import argparse
import re
import sys

import numpy as np

from tadlo import figfile, measure as _m
from tadlo import waves as _waves


class DdError(ValueError):
    """A reading or a flip cannot be made from the inputs given."""


# ---------------------------------------------------------------- one compare


def _state(v, vdd, what):
    """1 above 0.8 vdd, 0 below 0.2 vdd; anything between raises (not at a rail)."""
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    raise DdError(f"{what}: HIGH is {v:.3f} V, not at a rail (vdd {vdd} V)")


def read_trial(w, vdd, period, ck="v(ck)", int_="v(int)", cmp_="v(cmp)", high="v(high)",
               settle=150e-12, start=None):
    """One compare of one run. ``w``: waves (name -> array, with ``time``). Returns a dict:

    - ``duty_pct``: CK's duty from its VDD/2 crossings over the whole CK periods whose rising
      edges lie inside the integration window (INT's rising to falling VDD/2 crossing);
    - ``held``: HIGH (0/1) at CMP's rising VDD/2 crossing, what the previous compare left;
    - ``decision``: HIGH (0/1) at the end of the run, which must be at least ``settle`` after
      CMP's crossing and, where ``start`` names a wave (the cell's own compare phase, BP, which
      falls when its comparator starts: a cell that retimes CMP starts it later than CMP's
      pin), also ``settle`` after that wave's one falling VDD/2 crossing after INT's rise;
    - ``window_ps``: the window's length, which must be 8 periods within 5 ps;
    - ``latency_ps``: where HIGH changed (``decision`` differs from ``held``), CMP's rising
      VDD/2 crossing to HIGH's one VDD/2 crossing after it, ps (:func:`change_latency`);
      None where HIGH kept what it held.
    """
    t = w["time"]
    ir = _m.crossings(t, w[int_], vdd / 2, "rise")
    iff = _m.crossings(t, w[int_], vdd / 2, "fall")
    cr = _m.crossings(t, w[cmp_], vdd / 2, "rise")
    if ir.size != 1 or iff.size != 1:
        raise DdError(f"INT must rise once and fall once, got {ir.size} and {iff.size}")
    t0, t1 = float(ir[0]), float(iff[0])
    if not t1 > t0:
        raise DdError("INT falls before it rises")
    win = t1 - t0
    if abs(win - 8 * period) > 5e-12:
        raise DdError(f"integration window {win * 1e12:.2f} ps, expected 8 periods "
                      f"({8 * period * 1e12:.2f} ps)")
    cr = cr[cr > t0]
    if cr.size != 1:
        raise DdError(f"CMP must rise once after INT rises, got {cr.size}")
    tc = float(cr[0])
    if t[-1] - tc < settle:
        raise DdError(f"the run ends {(t[-1] - tc) * 1e12:.1f} ps after CMP rises; "
                      f"{settle * 1e12:.0f} ps needed")
    if start is not None:
        sf = _m.crossings(t, w[start], vdd / 2, "fall")
        sf = sf[sf > t0]
        if sf.size != 1:
            raise DdError(f"{start} must fall once after INT rises (the compare's start), got {sf.size}")
        if t[-1] - float(sf[0]) < settle:
            raise DdError(f"the run ends {(t[-1] - float(sf[0])) * 1e12:.1f} ps after {start} falls "
                          f"(the compare's start); {settle * 1e12:.0f} ps needed")
    duty = ck_duty(w, vdd, period, t0, t1, ck)
    hv = float(np.interp(tc, t, w[high]))
    held = _state(hv, vdd, "when CMP rises")
    dec = _state(float(w[high][-1]), vdd, "at the end of the run")
    lat = change_latency(t, w[high], vdd, tc, held, dec)
    return {"duty_pct": duty, "held": held, "decision": dec, "window_ps": win * 1e12, "latency_ps": lat}


def change_latency(t, high, vdd, tc, held, decision):
    """The duty detector's latency in one compare: CMP's rising VDD/2 crossing ``tc`` to
    HIGH's VDD/2 crossing after it, in ps, when HIGH went from ``held`` to another
    ``decision``; None when it kept what it held. HIGH must cross VDD/2 after ``tc`` exactly
    once, in the decision's direction, where it changed, and never where it did not (a glitch
    through VDD/2 and back is no decision's reading): anything else raises."""
    t = np.asarray(t, float)
    high = np.asarray(high, float)
    up = _m.crossings(t, high, vdd / 2, "rise")
    down = _m.crossings(t, high, vdd / 2, "fall")
    up, down = up[up > tc], down[down > tc]
    if held == decision:
        if up.size or down.size:
            raise DdError(f"HIGH crossed VDD/2 {up.size + down.size} times after CMP's rise and "
                          f"ended where it was ({held})")
        return None
    want, other = (up, down) if decision == 1 else (down, up)
    if want.size != 1 or other.size:
        raise DdError(f"HIGH went from {held} to {decision} with {want.size} crossings that way and "
                      f"{other.size} the other after CMP's rise; one expected")
    return float(want[0] - tc) * 1e12


def latency_summary(values):
    """The duty detector's latency over compares: ``values`` is each compare's latency in ps,
    or None where HIGH did not change. Returns a dict: latency_ps (the median over the
    changes), n (how many changed), of (how many compares), min_ps, max_ps, spread_ps (max
    less min). Raises when no compare changed HIGH (the latency is not measured), or a value
    is not a positive finite number."""
    vals = list(values)
    got = []
    for v in vals:
        if v is None:
            continue
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or v <= 0:
            raise DdError(f"a latency must be a positive number of ps, got {v!r}")
        got.append(float(v))
    if not got:
        raise DdError(f"no compare of the {len(vals)} changed HIGH: the duty detector's latency "
                      "is not measured")
    a = np.array(got)
    return {"latency_ps": float(np.median(a)), "n": len(got), "of": len(vals),
            "min_ps": float(a.min()), "max_ps": float(a.max()), "spread_ps": float(np.ptp(a))}


def ck_duty(w, vdd, period, t0, t1, ck="v(ck)"):
    """CK's duty (%) from its VDD/2 crossings over the whole periods whose rising edges lie
    between t0 and t1, as :func:`read_trial` measures it inside the window (for the bench's
    run of the buffer alone, which sets where the search starts)."""
    t = w["time"]
    rise = _m.crossings(t, w[ck], vdd / 2, "rise")
    fall = _m.crossings(t, w[ck], vdd / 2, "fall")
    r = _m.in_window(rise, t0, t1)
    if r.size < 6:
        raise DdError(f"{r.size} CK rising edges between t0 and t1; at least 6 needed")
    try:
        return _m.duty_pct(rise, fall, t0, float(r[-1]) + period / 2)
    except _m.MeasureError as e:
        raise DdError(f"CK duty: {e}") from None


def window_end(w, vdd, int_="v(int)", ca="v(xdut.ca)", cb="v(xdut.cb)", start=None):
    """The integrating capacitors at the end of the window: (CA, CB) in volts, interpolated,
    at INT's falling VDD/2 crossing (the window's end at the cell's pin) or, where ``start``
    names the cell's compare phase (BP, which falls when the compare starts and then moves
    CA and CB down together), where that wave first falls through 0.98 VDD after INT's fall,
    as its fall begins: the window of a cell that retimes INT ends after INT's pin, and
    before BP moves. INT must fall once, and ``start`` must fall through 0.98 VDD after it."""
    t = w["time"]
    iff = _m.crossings(t, w[int_], vdd / 2, "fall")
    if iff.size != 1:
        raise DdError(f"INT must fall once, got {iff.size}")
    te = float(iff[0])
    if start is not None:
        sf = _m.crossings(t, w[start], 0.98 * vdd, "fall")
        sf = sf[sf > te]
        if sf.size < 1:
            raise DdError(f"{start} does not fall through 0.98 VDD after INT's fall")
        te = float(sf[0])
    return float(np.interp(te, t, w[ca])), float(np.interp(te, t, w[cb]))


def gain(points):
    """The integrator's gain, mV of CA - CB per % of CK duty: the least-squares slope of
    ``points`` [(duty_pct, ca_minus_cb_volts), ...]. Needs two distinct duties at least, and
    the duties must span 0.1 % or more."""
    try:
        d = np.array([float(x) for x, _ in points])
        v = np.array([float(y) for _, y in points])
    except (TypeError, ValueError):
        raise DdError(f"a gain needs (duty, difference) points, got {points!r}") from None
    if d.size < 2 or not (np.all(np.isfinite(d)) and np.all(np.isfinite(v))):
        raise DdError("a gain needs two finite points at least")
    if d.max() - d.min() < 0.1:
        raise DdError(f"the duties span {d.max() - d.min():.4f} %, less than 0.1 %")
    dm = d - d.mean()
    return float(np.dot(dm, v - v.mean()) / np.dot(dm, dm)) * 1e3


def _combine(per, label):
    """The worst over several readings of one bench: ``per`` is [(tag, figures), ...] (rates
    f32, f48 or phases ph0 .. ph7), each figures a dict name -> value. ``label`` names what
    the tags are ('freq', 'phase') in the names it adds."""
    names = figfile.check_per_rate(per, "offset_nominal_pct", DdError)
    out = []
    if "offset_pct" in names:
        t, f = max(per, key=lambda tf: tf[1]["offset_pct"])
        out += [("offset_pct", f["offset_pct"]), (f"offset_worst_{label}", t), ("worst_seed", f["worst_seed"])]
        for n in ("offset_worst_phase", "offset_worst_mid_pct"):
            if n in names and n != f"offset_worst_{label}":
                out.append((n, f[n]))
    t, f = max(per, key=lambda tf: abs(tf[1]["offset_nominal_pct"]))
    out += [("offset_nominal_pct", f["offset_nominal_pct"]), (f"offset_nominal_{label}", t)]
    if "offset_nominal_phase" in names and label != "phase":
        out.append(("offset_nominal_phase", f["offset_nominal_phase"]))
    for n in sorted(names, key=lambda n: (len(n), n)):
        if re.fullmatch(r"offset_seed\d+_pct", n):
            out.append((n, max((f[n] for _, f in per), key=abs)))
    if "resolution_pct" in names:
        out.append(("resolution_pct", max(f["resolution_pct"] for _, f in per)))
    return out


def combine_freqs(per_freq):
    """The figures of several input frequencies: ``per_freq`` is [(tag, figures), ...], each
    figures a dict name -> value (a float, or a string for worst_seed and the phase tags)
    from one frequency's search, the tags distinct (f32, f48).

    Returns [(name, value), ...], the worst over the frequencies: offset_pct (largest, with
    offset_worst_freq and worst_seed where it is, and that frequency's offset_worst_phase and
    offset_worst_mid_pct where the frequencies have them; only where they have seeds),
    offset_nominal_pct (largest magnitude, with offset_nominal_freq and that frequency's
    offset_nominal_phase where present), each offset_seedN_pct of largest magnitude and
    resolution_pct (largest). Raises when a frequency lacks a figure that another has, or has
    no offset_nominal_pct."""
    return _combine(per_freq, "freq")


def combine_phases(per_phase):
    """The figures of one frequency over the phases of the window against CK: ``per_phase``
    is [(tag, figures), ...], the tags distinct (ph0 .. ph7), each figures one phase's, as
    :func:`combine_freqs` takes a frequency's (offset_pct, worst_seed, offset_worst_mid_pct,
    offset_nominal_pct, offset_seedN_pct, resolution_pct).

    Returns [(name, value), ...], the worst over the phases: offset_pct (largest, with
    offset_worst_phase, worst_seed and offset_worst_mid_pct of that phase), offset_nominal_pct
    (largest magnitude, with offset_nominal_phase), each offset_seedN_pct of largest
    magnitude and resolution_pct (largest). Raises as :func:`combine_freqs` does."""
    return _combine(per_phase, "phase")


def read_figures(path):
    """'name = value' lines of a figures file (tadlo.figfile.read_figures), raising DdError."""
    return figfile.read_figures(path, DdError)


# ---------------------------------------------------------------- flip of one seed


def flip(trials, resolution=0.1):
    """The duty (%) at which HIGH flips, from trials [(duty_pct, held, decision), ...].

    Returns (flip_pct, width_pct): the midpoint and width of the bracket between the highest
    duty decided 0 and the lowest decided 1. Raises if a side is missing, if the decisions are
    inconsistent (a duty decided 1 at or below one decided 0: the flip then depends on the held
    state or is not monotonic), or if the bracket is wider than ``resolution``."""
    trials = [(float(d), int(h), int(x)) for d, h, x in trials]
    for d, h, x in trials:
        if x not in (0, 1) or h not in (0, 1):
            raise DdError(f"decision and held state must be 0 or 1, got {h}, {x}")
        if not np.isfinite(d):
            raise DdError("a duty is not finite")
    lows = [d for d, _, x in trials if x == 0]
    highs = [d for d, _, x in trials if x == 1]
    if not lows or not highs:
        raise DdError(f"no flip inside the trials: {len(lows)} decided 0, {len(highs)} decided 1")
    lo, hi = max(lows), min(highs)
    if hi <= lo:
        bad = sorted((d, h, x) for d, h, x in trials if lo >= d >= hi)
        raise DdError(f"inconsistent decisions: 1 at {hi:.4f} % but 0 at {lo:.4f} % "
                      f"(duty, held, decision: {bad})")
    if hi - lo > resolution + 1e-9:
        raise DdError(f"bracket {lo:.4f} to {hi:.4f} % is wider than {resolution} %")
    return 0.5 * (lo + hi), hi - lo


def summary(offsets):
    """Worst over the seeds: offsets {seed: (signed offset %, bracket width %)} -> (bound %,
    its seed, its signed midpoint offset %). A seed's bound is the end of its bracket farther
    from 50 %, |offset| + width / 2: the flip lies inside the bracket, so the bound is never
    below the offset's magnitude. Ties go to the lower seed in sorted order. Raises on an
    empty set, a value that is not finite or a negative width."""
    if not offsets:
        raise DdError("no seeds")
    for s, (v, w) in offsets.items():
        if not (np.isfinite(v) and np.isfinite(w)):
            raise DdError(f"seed {s}: offset or width is not finite")
        if w < 0:
            raise DdError(f"seed {s}: negative bracket width {w}")
    bound = {s: abs(float(v)) + 0.5 * float(w) for s, (v, w) in offsets.items()}
    seed = max(sorted(offsets), key=lambda s: bound[s])
    return bound[seed], seed, float(offsets[seed][0])


def sense(trials):
    """The detector's sense from two compares either side of its threshold: ``trials`` is
    [(duty_pct, held, decision), (duty_pct, held, decision)], one at a duty below the
    threshold and one above, in either order, both with the same held state (so that a
    latch that never decides, and so keeps what it held, reads as no flip).

    Returns +1 when HIGH is 0 at the lower duty and 1 at the higher (the designed sense:
    HIGH = 1 when the duty is above the threshold) and -1 when it is 1 at the lower and 0 at
    the higher (an inverted detector). Raises when there are not exactly two trials, when
    their duties are equal or not finite, their held states differ, a value is not 0 or 1,
    or both decided alike (no flip between the two duties)."""
    try:
        rows = [(float(d), int(h), int(x)) for d, h, x in trials]
    except (TypeError, ValueError):
        raise DdError(f"a sense needs (duty, held, decision) trials, got {trials!r}") from None
    if len(rows) != 2:
        raise DdError(f"a sense needs two trials, one either side of the threshold, got {len(rows)}")
    for d, h, x in rows:
        if not np.isfinite(d):
            raise DdError("a duty is not finite")
        if h not in (0, 1) or x not in (0, 1):
            raise DdError(f"decision and held state must be 0 or 1, got {h}, {x}")
    (d0, h0, x0), (d1, h1, x1) = sorted(rows)
    if not d1 > d0:
        raise DdError(f"the two trials are at one duty ({d0:.4f} %)")
    if h0 != h1:
        raise DdError(f"the two trials held different states ({h0} at {d0:.4f} %, {h1} at {d1:.4f} %)")
    if x0 == x1:
        raise DdError(f"no flip between {d0:.4f} and {d1:.4f} %: HIGH decided {x0} at both")
    return 1 if (x0, x1) == (0, 1) else -1


def designed_end(trials):
    """Where a search that assumes the designed sense ends on a cell that gives it no flip:
    ``trials`` [(duty_pct, held, decision), ...] are every run of that search on one cell.

    On an inverted detector (HIGH = 1 below its threshold) each decision sends a bisection in
    the designed sense away from the threshold, so it runs to an end of its reach with every
    decision alike: all 0 (the designed-sense flip would lie above every duty tried) or all 1
    (below every one). Returns (bound_pct, side): the offset that search reports at least,
    the highest duty tried minus 50 (side 'above') or 50 minus the lowest (side 'below'),
    always positive. Raises when the decisions are mixed (the cell has a flip or is
    inconsistent: :func:`flip` is the reading then), when a value is not 0 or 1 or not
    finite, when there are no trials, or when the duties tried do not pass 50 % on the side
    the search went to."""
    try:
        rows = [(float(d), int(h), int(x)) for d, h, x in trials]
    except (TypeError, ValueError):
        raise DdError(f"the search's end needs (duty, held, decision) trials, got {trials!r}") from None
    if not rows:
        raise DdError("the search's end needs trials, got none")
    for d, h, x in rows:
        if not np.isfinite(d):
            raise DdError("a duty is not finite")
        if h not in (0, 1) or x not in (0, 1):
            raise DdError(f"decision and held state must be 0 or 1, got {h}, {x}")
    decs = {x for _, _, x in rows}
    if len(decs) != 1:
        raise DdError("the decisions are mixed: the search found a flip or inconsistent decisions")
    duties = [d for d, _, _ in rows]
    if decs == {0}:
        bound, side = max(duties) - 50.0, "above"
    else:
        bound, side = 50.0 - min(duties), "below"
    if not bound > 0:
        raise DdError(f"every decision {decs.pop()}, but the duties tried ({min(duties):.4f} to "
                      f"{max(duties):.4f} %) do not pass 50 % on the side the search went to")
    return bound, side


class Search:
    """The count-limited bisection of every cell's flip, in source duty (%), all cells a round.

    Each cell starts from the bracket ``center`` +- ``half`` with neither end run; each round
    runs its midpoint with the held state that its previous run left (0 before the first),
    until the bracket is ``stop`` wide or narrower. Then its ends are checked with the held
    state that would push each across: the low end with 1 held, the high end with 0 held,
    each only if no run at that duty held that state yet. If such a check finds the flip
    beyond an end that had not been run before (the low end decided 1 or the high end 0), the
    bracket moves one width (2 ``half``) that way and the bisection goes on, at most
    ``max_moves`` times a cell; a check that contradicts an earlier run at the same duty ends
    the cell (:func:`flip` then reports the inconsistency). The state is a dict that JSON
    keeps, so the bench can hold it in a file between rounds.

    ``start`` {key: (lo, hi)} starts those cells from a bracket already found (another
    phase's, moved by the nominal cell's shift between the phases) in the ends' checks, with
    no run yet: where both ends decide as the bracket says (two runs), the cell is done; where
    one does not, the bracket moves and the bisection goes on as above. Each such bracket
    must be no wider than 2 ``half`` and its reach must fit in 0 to 100 %."""

    def __init__(self, keys, center, half, stop, max_moves=2, start=None):
        if not keys or len(set(keys)) != len(keys):
            raise DdError(f"the cells must be distinct and at least one: {keys!r}")
        for name, v in (("center", center), ("half", half), ("stop", stop)):
            if not (isinstance(v, (int, float)) and np.isfinite(v)):
                raise DdError(f"{name} must be a number, got {v!r}")
        reach = half * (1 + 2 * max_moves)
        if not (half > 0 and 0 < stop < 2 * half and max_moves >= 0
                and center - reach > 0 and center + reach < 100):
            raise DdError(f"bracket {center} +- {half} (stop {stop}, {max_moves} moves) "
                          "does not fit in 0 to 100 %")
        self.stop = float(stop)
        self.half = float(half)
        self.max_moves = int(max_moves)
        self.cells = {k: {"lo": float(center) - half, "hi": float(center) + half, "last": 0,
                          "phase": "bisect", "moves": 0, "runs": []} for k in keys}
        for k, br in (start or {}).items():
            if k not in self.cells:
                raise DdError(f"a start bracket for {k!r}, which is not a cell of the search")
            try:
                lo, hi = (float(x) for x in br)
            except (TypeError, ValueError):
                raise DdError(f"{k}: a start bracket is (lo, hi), got {br!r}") from None
            if not (np.isfinite(lo) and np.isfinite(hi) and 0 < hi - lo <= 2 * half + 1e-9
                    and lo - 2 * half * max_moves > 0 and hi + 2 * half * max_moves < 100):
                raise DdError(f"{k}: start bracket {lo} to {hi} is empty, wider than {2 * half} "
                              f"or its reach does not fit in 0 to 100 %")
            self.cells[k].update(lo=lo, hi=hi, phase="ends")

    @classmethod
    def from_state(cls, st):
        self = cls.__new__(cls)
        try:
            self.stop, self.half, self.max_moves = float(st["stop"]), float(st["half"]), int(st["max_moves"])
            self.cells = st["cells"]
            for c in self.cells.values():
                c["lo"], c["hi"], c["phase"], c["runs"]
        except (KeyError, TypeError, ValueError) as e:
            raise DdError(f"garbled search state: {e}") from None
        return self

    def state(self):
        return {"stop": self.stop, "half": self.half, "max_moves": self.max_moves, "cells": self.cells}

    def done(self):
        return all(c["phase"] == "done" for c in self.cells.values())

    @staticmethod
    def _ran(c, src, held):
        return any(abs(r[0] - src) < 1e-9 and r[1] == held for r in c["runs"])

    def trials(self):
        """The next round: [(key, source duty, held), ...]; empty when every cell is done."""
        out = []
        for k, c in self.cells.items():
            if c["phase"] == "bisect":
                out.append((k, 0.5 * (c["lo"] + c["hi"]), c["last"]))
            elif c["phase"] == "ends":
                for src, held in ((c["lo"], 1), (c["hi"], 0)):
                    if not self._ran(c, src, held):
                        out.append((k, src, held))
        return out

    def update(self, results):
        """Results of the round that :meth:`trials` gave: [(key, src, held, duty, dec), ...],
        exactly those trials. Advances every cell that ran."""
        want = sorted((k, round(s, 9), h) for k, s, h in self.trials())
        got = sorted((k, round(float(s), 9), int(h)) for k, s, h, _, _ in results)
        if want != got:
            raise DdError(f"results do not match the round asked for: {got} against {want}")
        by = {}
        for k, s, h, d, x in results:
            if int(x) not in (0, 1) or not np.isfinite(float(d)):
                raise DdError(f"{k}: a decision must be 0 or 1 and a duty finite, got {x}, {d}")
            by.setdefault(k, []).append((float(s), int(h), float(d), int(x)))
        for k, rs in by.items():
            c = self.cells[k]
            if c["phase"] == "bisect":
                (s, h, d, x), = rs
                c["runs"].append([s, h, d, x])
                c["last"] = x
                if x:
                    c["hi"] = s
                else:
                    c["lo"] = s
                if c["hi"] - c["lo"] <= self.stop + 1e-9:
                    c["phase"] = "ends"
                    if not any(kk == k for kk, _, _ in self.trials()):
                        c["phase"] = "done"   # both ends already ran with the adverse state
                continue
            # the ends' checks
            prior = [list(r) for r in c["runs"]]
            for s, h, d, x in rs:
                c["runs"].append([s, h, d, x])
            moved = False
            for s, h, d, x in rs:
                at_lo = abs(s - c["lo"]) < 1e-9
                beyond = (x == 1) if at_lo else (x == 0)
                if not beyond:
                    continue
                run_before = any(abs(r[0] - s) < 1e-9 for r in prior)
                if run_before or c["moves"] >= self.max_moves or moved:
                    c["phase"] = "done"   # inconsistent, or out of moves: flip() reports it
                    moved = False
                    break
                w = 2 * self.half
                c["lo"], c["hi"] = (s - w, s) if at_lo else (s, s + w)
                c["moves"] += 1
                c["last"] = x
                c["phase"] = "bisect"
                moved = True
            if not moved and c["phase"] == "ends":
                c["phase"] = "done"

    def bracket(self, key):
        """A done cell's last bracket in source duty, (lo, hi): where a search at another
        phase of the same cell starts (``start``)."""
        c = self.cells.get(key)
        if c is None:
            raise DdError(f"no cell {key} in the search")
        if c["phase"] != "done":
            raise DdError(f"cell {key} is not done")
        return float(c["lo"]), float(c["hi"])

    def cell_trials(self, key):
        """Every run of one cell as (duty_pct, held, decision), for :func:`flip`."""
        return [(r[2], r[1], r[3]) for r in self.cells[key]["runs"]]


def read_trials_file(path):
    """Trials of one seed, as the bench writes them: one line 'duty_pct held decision' each."""
    out = []
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DdError(f"cannot read {path}: {e}") from None
    for n, ln in enumerate(text.splitlines(), 1):
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 3:
            raise DdError(f"{path}:{n}: expected 'duty held decision', got {ln!r}")
        try:
            d, h, x = float(parts[0]), int(parts[1]), int(parts[2])
        except ValueError:
            raise DdError(f"{path}:{n}: unparsed line {ln!r}") from None
        out.append((d, h, x))
    if not out:
        raise DdError(f"{path}: no trials")
    return out


# ---------------------------------------------------------------- command line


def _print_round(srch):
    tr = srch.trials()
    if not tr:
        print("search = done")
    for k, src, held in tr:
        print(f"trial = {k} {src:.6f} {held}")


def _search_cli(a):
    import json
    if a.cmd == "search-init":
        keys = [k for k in a.keys.split(",") if k]
        start = {}
        for item in a.start or []:
            k, c1, rest = item.partition(":")
            lo, c2, hi = rest.partition(":")
            if not (c1 and c2 and k) or k in start:
                raise DdError(f"--start takes distinct KEY:LO:HI, got {item!r}")
            try:
                start[k] = (float(lo), float(hi))
            except ValueError:
                raise DdError(f"unparsed start bracket {item!r}") from None
        srch = Search(keys, a.center, a.half, a.stop, a.max_moves, start=start)
    else:
        try:
            with open(a.state) as f:
                srch = Search.from_state(json.load(f))
        except (OSError, ValueError) as e:
            raise DdError(f"cannot read the search state {a.state}: {e}") from None
        if a.cmd == "search-bracket":
            lo, hi = srch.bracket(a.key)
            print(f"bracket = {lo:.6f} {hi:.6f}")
            return
        if a.cmd == "search-trials":
            if a.key not in srch.cells:
                raise DdError(f"no cell {a.key} in the search")
            with open(a.out, "w") as f:
                for d, h, x in srch.cell_trials(a.key):
                    f.write(f"{d:.6f} {h} {x}\n")
            return
        res = []
        for r in a.result:
            parts = r.split(":")
            if len(parts) != 5:
                raise DdError(f"expected KEY:SRC:HELD:DUTY:DECISION, got {r!r}")
            try:
                res.append((parts[0], float(parts[1]), int(parts[2]), float(parts[3]), int(parts[4])))
            except ValueError:
                raise DdError(f"unparsed result {r!r}") from None
        srch.update(res)
    with open(a.state, "w") as f:
        json.dump(srch.state(), f)
    _print_round(srch)


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.ddoffset", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    tr = sub.add_parser("trial", help="read compares: 'trial = FILE duty_pct held decision window_ps "
                        "latency_ps' each (latency '-' where HIGH kept what it held)")
    tr.add_argument("--waves", required=True, nargs="+")
    tr.add_argument("--vdd", type=float, required=True)
    tr.add_argument("--period-ps", type=float, required=True)
    tr.add_argument("--settle-ps", type=float, default=150.0)
    tr.add_argument("--start-wave", help="the cell's compare phase (e.g. v(xdut.bp)): the run must "
                    "also reach --settle-ps after its fall")
    cd = sub.add_parser("ckduty", help="CK's duty between two times")
    cd.add_argument("--waves", required=True)
    cd.add_argument("--vdd", type=float, required=True)
    cd.add_argument("--t0", type=float, required=True)
    cd.add_argument("--t1", type=float, required=True)
    cd.add_argument("--period-ps", type=float, required=True)
    si = sub.add_parser("search-init", help="start the search; prints the first round")
    si.add_argument("--state", required=True)
    si.add_argument("--keys", required=True, help="cells, comma-separated")
    si.add_argument("--center", type=float, required=True)
    si.add_argument("--half", type=float, required=True)
    si.add_argument("--stop", type=float, required=True)
    si.add_argument("--max-moves", type=int, default=2)
    si.add_argument("--start", nargs="+", help="KEY:LO:HI each: cells that start from a bracket found")
    sb = sub.add_parser("search-bracket", help="a done cell's last bracket: 'bracket = LO HI'")
    sb.add_argument("--state", required=True)
    sb.add_argument("--key", required=True)
    ss = sub.add_parser("search-step", help="enter a round's results; prints the next round")
    ss.add_argument("--state", required=True)
    ss.add_argument("--result", nargs="+", required=True, help="KEY:SRC:HELD:DUTY:DECISION each")
    st = sub.add_parser("search-trials", help="write one cell's runs as a trials file")
    st.add_argument("--state", required=True)
    st.add_argument("--key", required=True)
    st.add_argument("--out", required=True)
    fl = sub.add_parser("flip", help="the flip of one seed from its trials file")
    fl.add_argument("--trials", required=True)
    fl.add_argument("--resolution", type=float, default=0.1)
    la = sub.add_parser("latency", help="the median latency over compares, each in ps or '-' (no change)")
    la.add_argument("ps", nargs="+")
    de = sub.add_parser("designed-end", help="where a designed-sense search ends on a cell without a flip")
    de.add_argument("--trials", required=True)
    se = sub.add_parser("sense", help="the sense from two compares either side of the threshold")
    se.add_argument("--result", nargs="+", required=True, help="DUTY:HELD:DECISION, two of them")
    we = sub.add_parser("window", help="CA and CB at INT's fall: 'window = FILE CA CB' each")
    we.add_argument("--waves", required=True, nargs="+")
    we.add_argument("--vdd", type=float, required=True)
    we.add_argument("--start-wave", help="the cell's compare phase (e.g. v(xdut.bp)): read CA and CB "
                    "where it first falls through 0.98 VDD after INT's fall")
    ga = sub.add_parser("gain", help="mV of CA - CB per %% of duty from DUTY:DIFF_V points")
    ga.add_argument("points", nargs="+")
    cf = sub.add_parser("combine-freqs", help="the worst over frequencies' figure files")
    cf.add_argument("--figures", action="append", required=True, help="TAG=FILE, one per frequency")
    cp = sub.add_parser("combine-phases", help="the worst over one frequency's phases' figure files")
    cp.add_argument("--figures", action="append", required=True, help="TAG=FILE, one per phase")
    sm = sub.add_parser("summary", help="worst bound of SEED=OFFSET:WIDTH pairs")
    sm.add_argument("pairs", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.cmd.startswith("search"):
            _search_cli(a)
        elif a.cmd == "ckduty":
            w = _waves.read(a.waves, require=("v(ck)",))
            print(f"duty_pct = {ck_duty(w, a.vdd, a.period_ps * 1e-12, a.t0, a.t1):.6f}")
        elif a.cmd == "trial":
            lines = []
            for path in a.waves:
                req = ("v(ck)", "v(int)", "v(cmp)", "v(high)") + ((a.start_wave,) if a.start_wave else ())
                w = _waves.read(path, require=req)
                try:
                    r = read_trial(w, a.vdd, a.period_ps * 1e-12, settle=a.settle_ps * 1e-12,
                                   start=a.start_wave)
                except DdError as e:
                    raise DdError(f"{path}: {e}") from None
                lat = "-" if r["latency_ps"] is None else f"{r['latency_ps']:.4f}"
                lines.append(f"trial = {path} {r['duty_pct']:.6f} {r['held']} {r['decision']} "
                             f"{r['window_ps']:.3f} {lat}")
            print("\n".join(lines))
        elif a.cmd == "sense":
            rows = []
            for r in a.result:
                parts = r.split(":")
                if len(parts) != 3:
                    raise DdError(f"expected DUTY:HELD:DECISION, got {r!r}")
                try:
                    rows.append((float(parts[0]), int(parts[1]), int(parts[2])))
                except ValueError:
                    raise DdError(f"unparsed result {r!r}") from None
            print(f"sense = {sense(rows)}")
        elif a.cmd == "window":
            lines = []
            for path in a.waves:
                req = ("v(int)", "v(xdut.ca)", "v(xdut.cb)") + ((a.start_wave,) if a.start_wave else ())
                w = _waves.read(path, require=req)
                try:
                    va, vb = window_end(w, a.vdd, start=a.start_wave)
                except DdError as e:
                    raise DdError(f"{path}: {e}") from None
                lines.append(f"window = {path} {va:.6f} {vb:.6f}")
            print("\n".join(lines))
        elif a.cmd == "gain":
            pts = []
            for p in a.points:
                x, colon, y = p.partition(":")
                try:
                    pts.append((float(x), float(y)))
                except ValueError:
                    raise DdError(f"expected DUTY:DIFF_V, got {p!r}") from None
            print(f"gain_mv_per_pct = {gain(pts):.4f}")
        elif a.cmd in ("combine-freqs", "combine-phases"):
            per = []
            for item in a.figures:
                tag, eq, path = item.partition("=")
                if not eq or not re.fullmatch(r"[a-z][a-z0-9]*", tag):
                    raise DdError(f"--figures takes TAG=FILE, got {item!r}")
                per.append((tag, read_figures(path)))
            for n, v in (combine_freqs if a.cmd == "combine-freqs" else combine_phases)(per):
                print(f"{n} = {v}" if isinstance(v, str) else f"{n} = {v:.4f}")
        elif a.cmd == "latency":
            vals = []
            for x in a.ps:
                if x == "-":
                    vals.append(None)
                    continue
                try:
                    vals.append(float(x))
                except ValueError:
                    raise DdError(f"a latency is a number of ps or '-', got {x!r}") from None
            r = latency_summary(vals)
            print(f"latency_ps = {r['latency_ps']:.4f}")
            print(f"latency_n = {r['n']}")
            print(f"latency_compares = {r['of']}")
            print(f"latency_min_ps = {r['min_ps']:.4f}")
            print(f"latency_max_ps = {r['max_ps']:.4f}")
            print(f"latency_spread_ps = {r['spread_ps']:.4f}")
        elif a.cmd == "designed-end":
            b, side = designed_end(read_trials_file(a.trials))
            print(f"bound_pct = {b:.6f}")
            print(f"side = {side}")
        elif a.cmd == "flip":
            f_, wd = flip(read_trials_file(a.trials), a.resolution)
            print(f"flip_pct = {f_:.6f}")
            print(f"width_pct = {wd:.6f}")
        else:
            offs = {}
            for p in a.pairs:
                k, eq, v = p.partition("=")
                off, colon, wd = v.partition(":")
                if not eq or not colon or not k or k in offs:
                    raise DdError(f"expected distinct SEED=OFFSET:WIDTH pairs, got {p!r}")
                try:
                    offs[k] = (float(off), float(wd))
                except ValueError:
                    raise DdError(f"unparsed offset or width in {p!r}") from None
            worst, seed, mid = summary(offs)
            print(f"offset_pct = {worst:.4f}")
            print(f"worst_seed = {seed}")
            print(f"offset_worst_mid_pct = {mid:.4f}")
    except (DdError, _waves.WaveError, OSError) as e:
        print(f"ddoffset: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
