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
- :func:`summary`: the worst magnitude over the seeds.

Units: duty in % of the period, times in seconds, voltages in volts. Anything that cannot be
measured raises :class:`DdError`; nothing is filled in.
"""

from __future__ import annotations

import argparse
import re
import sys

import numpy as np

from tadlo import measure as _m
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
               settle=150e-12):
    """One compare of one run. ``w``: waves (name -> array, with ``time``). Returns a dict:

    - ``duty_pct``: CK's duty from its VDD/2 crossings over the whole CK periods whose rising
      edges lie inside the integration window (INT's rising to falling VDD/2 crossing);
    - ``held``: HIGH (0/1) at CMP's rising VDD/2 crossing, what the previous compare left;
    - ``decision``: HIGH (0/1) at the end of the run, which must be at least ``settle`` after
      CMP's crossing;
    - ``window_ps``: the window's length, which must be 8 periods within 5 ps.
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
    rise = _m.crossings(t, w[ck], vdd / 2, "rise")
    fall = _m.crossings(t, w[ck], vdd / 2, "fall")
    r = _m.in_window(rise, t0, t1)
    if r.size < 6:
        raise DdError(f"{r.size} CK rising edges in the window; at least 6 needed")
    try:
        duty = _m.duty_pct(rise, fall, t0, float(r[-1]) + period / 2)
    except _m.MeasureError as e:
        raise DdError(f"CK duty: {e}") from None
    hv = float(np.interp(tc, t, w[high]))
    held = _state(hv, vdd, "when CMP rises")
    dec = _state(float(w[high][-1]), vdd, "at the end of the run")
    return {"duty_pct": duty, "held": held, "decision": dec, "window_ps": win * 1e12}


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
    """Worst magnitude over the seeds: offsets {seed: signed offset %} -> (worst %, its seed).
    Raises on an empty set or a value that is not finite."""
    if not offsets:
        raise DdError("no seeds")
    for s, v in offsets.items():
        if not np.isfinite(v):
            raise DdError(f"seed {s}: offset is not finite")
    seed = max(sorted(offsets), key=lambda s: abs(offsets[s]))
    return abs(float(offsets[seed])), seed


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


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.ddoffset", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    tr = sub.add_parser("trial", help="read compares: 'trial = FILE duty_pct held decision' each")
    tr.add_argument("--waves", required=True, nargs="+")
    tr.add_argument("--vdd", type=float, required=True)
    tr.add_argument("--period-ps", type=float, required=True)
    tr.add_argument("--settle-ps", type=float, default=150.0)
    fl = sub.add_parser("flip", help="the flip of one seed from its trials file")
    fl.add_argument("--trials", required=True)
    fl.add_argument("--resolution", type=float, default=0.1)
    sm = sub.add_parser("summary", help="worst magnitude of SEED=OFFSET pairs")
    sm.add_argument("pairs", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "trial":
            lines = []
            for path in a.waves:
                w = _waves.read(path, require=("v(ck)", "v(int)", "v(cmp)", "v(high)"))
                try:
                    r = read_trial(w, a.vdd, a.period_ps * 1e-12, settle=a.settle_ps * 1e-12)
                except DdError as e:
                    raise DdError(f"{path}: {e}") from None
                lines.append(f"trial = {path} {r['duty_pct']:.6f} {r['held']} {r['decision']} "
                             f"{r['window_ps']:.3f}")
            print("\n".join(lines))
        elif a.cmd == "flip":
            f_, wd = flip(read_trials_file(a.trials), a.resolution)
            print(f"flip_pct = {f_:.6f}")
            print(f"width_pct = {wd:.6f}")
        else:
            offs = {}
            for p in a.pairs:
                k, _, v = p.partition("=")
                if not _ or k in offs:
                    raise DdError(f"expected distinct SEED=OFFSET pairs, got {p!r}")
                try:
                    offs[k] = float(v)
                except ValueError:
                    raise DdError(f"unparsed offset in {p!r}") from None
            worst, seed = summary(offs)
            print(f"offset_pct = {worst:.4f}")
            print(f"worst_seed = {seed}")
    except (DdError, _waves.WaveError, OSError) as e:
        print(f"ddoffset: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
