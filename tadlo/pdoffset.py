"""The phase detector's offset under mismatch: bench pd_offset (benches/pd_offset.tcl).

The bench runs short transients of the detector (bbpd) in its real surroundings. In each run
a first FB rising edge (the presetting compare) leaves LATE at a known level, and the second
one (the tested compare) meets the input at a skew chosen by a bisection. This module holds
the parts of the bench that are computed rather than simulated:

- (the mismatch copies of the cell are tadlo.mismatch's, the project's one convention);
- the reading of one run (:func:`read_compare`): the skew of the tested compare, measured at
  the pins as t(FB rising through vdd/2) - t(INP rising through INN), the level that LATE
  holds before and after it, and the time from FB's crossing to LATE's;
- the bisection (:class:`Search` and the ``init`` and ``step`` commands) and the figures
  (``summary``).

A channel is one copy of the detector in a run. Its direction is 'after0' (the presetting
compare leaves LATE = 0, so the tested compare can make it rise) or 'after1' (it leaves
LATE = 1). Each direction has its own threshold: the measured skew between the largest one
that left LATE = 0 and the smallest one that left LATE = 1. The two differ only by the cell's
hysteresis.

Units: seconds and volts in the functions; ps where a name or an option says so. Every input
that cannot be measured raises :class:`PdOffsetError` (or ``waves.WaveError``); no figure is
ever made up.

    python3 -m tadlo.pdoffset init --state FILE --calibration WAVES --vdd V --period-ps T --keys K1,K2
    python3 -m tadlo.pdoffset step --state FILE --run KEY=WAVES ...
    python3 -m tadlo.pdoffset summary --state FILE [--nominal-only]
    python3 -m tadlo.pdoffset combine --state d20=FILE --state d80=FILE [--nominal-only]
    python3 -m tadlo.pdoffset combine-freqs --figures f32=FILE --figures f48=FILE
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys

import numpy as np

from tadlo import figfile, measure, waves

GALLOP_WIDTHS = 8  # the first step beyond after1's span, in widths of the final bracket
AFTER1_SPAN = 8    # after1's bisection spans this many widths of after0's final bracket (3 halvings)
DIRECTIONS = ("after0", "after1")


class PdOffsetError(ValueError):
    """A run or a search that cannot give a figure."""


# ---------------------------------------------------------------- one run


def _level(t, v, at):
    return float(np.interp(at, t, v))


def read_compare(w, chan, vdd, period, preset, settle=100e-12, max_step=None):
    """Read one channel of a run: the waves ``w`` (from :func:`waves.read`) hold v(inpC),
    v(innC), v(fbC) and v(lateC) for channel C = ``chan``.

    FB rises twice in the run, at the presetting compare and at the tested one, and falls
    once between them; the run ends while FB is high, at least ``settle`` (s) after the tested
    rise. ``preset`` is the level (0 or 1) that the presetting compare must leave on LATE.

    Returns a dict: d (s, the tested compare's skew at the pins: FB's rising crossing of
    vdd/2 minus the nearest rising crossing of INP over INN, within half a period), d_pre
    (the same for the presetting compare), state (0 or 1, what LATE holds at the end of the
    run), delay (s from FB's crossing to LATE's crossing of vdd/2 when LATE changed at the
    tested compare, else None), delay_pre (the same for the presetting compare, which changes
    LATE when the run starts from the other level). Raises :class:`PdOffsetError` when an edge is missing or extra; when LATE is not
    within 10% of a rail where it must hold a level (just before each compare, ``settle``
    after the presetting one, at the end of the run); when the presetting compare left the
    wrong level; when LATE crosses vdd/2 in the precharge between the compares, or more than
    once after either compare; or, with ``max_step`` (s), when a time step within 5 ps of the
    tested compare's two crossings is longer.
    """
    if preset not in (0, 1):
        raise PdOffsetError(f"preset must be 0 or 1, got {preset!r}")
    names = [f"v(inp{chan})", f"v(inn{chan})", f"v(fb{chan})", f"v(late{chan})"]
    for n in names:
        if n not in w:
            raise PdOffsetError(f"{w.path}: no vector {n}")
    t = w["time"]
    inp, inn, fb, late = (w[n] for n in names)
    try:
        ref = measure.input_edges(t, inp, inn, "rise")
        fbr = measure.crossings(t, fb, vdd / 2.0, "rise")
        fbf = measure.crossings(t, fb, vdd / 2.0, "fall")
        lr = measure.crossings(t, late, vdd / 2.0, "rise")
        lf = measure.crossings(t, late, vdd / 2.0, "fall")
    except measure.MeasureError as exc:
        raise PdOffsetError(f"channel {chan}: {exc}") from exc
    if fbr.size != 2 or fbf.size != 1 or not (fbr[0] < fbf[0] < fbr[1]):
        raise PdOffsetError(f"channel {chan}: FB must rise, fall and rise again (presetting and tested "
                            f"compare), got {fbr.size} rising and {fbf.size} falling edges")
    if t[-1] < fbr[1] + settle:
        raise PdOffsetError(f"channel {chan}: the run ends {1e12 * (t[-1] - fbr[1]):.1f} ps after the tested "
                            f"compare, less than {1e12 * settle:.0f} ps")
    if fbr[1] - fbr[0] <= settle:
        raise PdOffsetError(f"channel {chan}: the compares are less than {1e12 * settle:.0f} ps apart")
    try:
        d_pre, d = -measure.pair_edges(fbr, ref, period)
    except measure.MeasureError as exc:
        raise PdOffsetError(f"channel {chan}: {exc}") from exc
    if max_step is not None:
        for x in (fbr[1], fbr[1] - d):
            sel = (t >= x - 5e-12) & (t <= x + 5e-12)
            steps = np.diff(t[sel])
            if steps.size == 0 or steps.max() > max_step * 1.001:
                longest = steps.max() if steps.size else float("inf")
                raise PdOffsetError(f"channel {chan}: a time step of {1e12 * longest:.3f} ps near the tested "
                                    f"compare at {1e9 * x:.4f} ns, more than {1e12 * max_step:.3f} ps")
    lo, hi = 0.1 * vdd, 0.9 * vdd

    def state_at(at, what):
        v = _level(t, late, at)
        if v < lo:
            return 0
        if v > hi:
            return 1
        raise PdOffsetError(f"channel {chan}: LATE is {v:.3f} V {what} ({1e9 * at:.4f} ns), "
                            f"not within 10% of a rail")

    first = state_at(fbr[0] - 2e-12, "before the presetting compare")
    pre_x = np.sort(np.concatenate([x[(x > fbr[0]) & (x <= fbr[0] + settle)] for x in (lr, lf)]))
    delay_pre = None
    if first != preset:
        if pre_x.size != 1:
            raise PdOffsetError(f"channel {chan}: LATE crossed vdd/2 {pre_x.size} times after the presetting compare, expected once")
        delay_pre = float(pre_x[0] - fbr[0])
    elif pre_x.size:
        raise PdOffsetError(f"channel {chan}: LATE glitched through vdd/2 after the presetting compare")
    if state_at(fbr[0] + settle, "after the presetting compare") != preset:
        raise PdOffsetError(f"channel {chan}: the presetting compare (skew {1e12 * d_pre:+.2f} ps) "
                            f"did not leave LATE = {preset}")
    # held through the precharge: no crossing from the presetting compare's settling to the
    # tested compare
    held = np.concatenate([x[(x > fbr[0] + settle) & (x < fbr[1])] for x in (lr, lf)])
    if held.size:
        raise PdOffsetError(f"channel {chan}: LATE crossed vdd/2 at {1e9 * held[0]:.4f} ns, "
                            f"between the compares")
    if state_at(fbr[1] - 2e-12, "just before the tested compare") != preset:
        raise PdOffsetError(f"channel {chan}: LATE changed before the tested compare")
    state = state_at(t[-1], "at the end of the run")
    after = np.sort(np.concatenate([lr[lr > fbr[1]], lf[lf > fbr[1]]]))
    delay = None
    if state != preset:
        if after.size != 1:
            raise PdOffsetError(f"channel {chan}: LATE crossed vdd/2 {after.size} times after the tested compare, expected once")
        delay = float(after[0] - fbr[1])
    elif after.size:
        raise PdOffsetError(f"channel {chan}: LATE glitched through vdd/2 after the tested compare and came back")
    return {"d": float(d), "d_pre": float(d_pre), "state": state, "delay": delay, "delay_pre": delay_pre}


# ---------------------------------------------------------------- the search


def _new_search(lo, hi, ends, halvings, lo_d=None, hi_d=None):
    return {"lo": lo, "hi": hi, "lo_d": lo_d, "hi_d": hi_d, "ends": list(ends),
            "halvings": int(halvings), "done_halvings": 0, "phase": "ends" if ends else "bisect", "runs": []}


class Search:
    """The bisections of the thresholds of every key (a cell: 'nominal' or a seed) on the
    source skew, each result kept with its measured skew.

    For each key the after0 threshold is searched in full: a run at the bracket's upper end,
    which must leave LATE = 1, then ``halvings`` halvings. When it is done, the after1
    threshold is bisected over AFTER1_SPAN widths of that final bracket around its midpoint,
    to the same width, without runs at the span's ends: a hysteresis of up to 3 widths
    costs nothing more. If after1's threshold lies beyond the span, the search goes on
    beyond the outermost run, first over GALLOP_WIDTHS widths of the final bracket and twice
    as far at each run whose far end does not flip LATE either (never beyond the first
    bracket), then with as many halvings as bring it to the nominal cell's width.

    In every search a result LATE = 1 moves the upper end and LATE = 0 the lower; each end
    keeps the measured skew of the run that set it, None for an end never run.

    With ``seed_bracket`` (s), the keys other than ``nominal`` wait for the nominal cell's
    after0 threshold and are then bisected from a bracket of that half-width around it (in
    source skew), ``seed_halvings`` times, without a run at an end: a seed's threshold lies
    near the nominal cell's, and a threshold outside that bracket leaves an end never run,
    which :meth:`thresholds` refuses.
    """

    def __init__(self, keys, src_lo, src_hi, halvings, nominal="nominal", seed_bracket=None, seed_halvings=None):
        if not keys:
            raise PdOffsetError("no keys to search")
        if len(set(keys)) != len(keys):
            raise PdOffsetError(f"a key is repeated in {keys}")
        if not src_hi > src_lo:
            raise PdOffsetError("the bracket's upper end must exceed its lower end")
        if halvings < 1:
            raise PdOffsetError("at least one halving")
        self.s = {"keys": list(keys), "lo": src_lo, "hi": src_hi, "halvings": int(halvings),
                  "width": (src_hi - src_lo) / 2 ** int(halvings), "searches": {}, "pending": []}
        if seed_bracket is not None:
            if nominal not in keys:
                raise PdOffsetError(f"a seed bracket around the nominal cell, but no key {nominal!r}")
            if not seed_bracket > 0 or seed_halvings is None or seed_halvings < 1:
                raise PdOffsetError("a seed bracket needs a positive half-width and at least one halving")
            self.s.update({"nominal": nominal, "seed_bracket": float(seed_bracket), "seed_halvings": int(seed_halvings)})
        for k in keys:
            if seed_bracket is None or k == nominal:
                self.s["searches"][f"{k}:after0"] = _new_search(src_lo, src_hi, ["hi"], halvings)

    @classmethod
    def load(cls, path):
        self = cls.__new__(cls)
        try:
            with open(path) as f:
                self.s = json.load(f)
        except (OSError, ValueError) as exc:
            raise PdOffsetError(f"{path}: cannot read the search state: {exc}") from exc
        for key in ("keys", "lo", "hi", "halvings", "width", "searches", "pending"):
            if key not in self.s:
                raise PdOffsetError(f"{path}: the search state lacks {key!r}")
        return self

    def save(self, path):
        with open(path, "w") as f:
            json.dump(self.s, f, indent=1)

    @property
    def done(self):
        return all(f"{k}:{dr}" in self.s["searches"] and self.s["searches"][f"{k}:{dr}"]["phase"] == "done"
                   for k in self.s["keys"] for dr in DIRECTIONS)

    def tests(self):
        """The runs of the next round: a list of (key, channel, direction, source skew in s),
        the channels of a key numbered from 0 in order. Empty once every search is done."""
        out = []
        for k in self.s["keys"]:
            chan = 0
            for dr in DIRECTIONS:
                c = self.s["searches"].get(f"{k}:{dr}")
                if c is None or c["phase"] == "done":
                    continue
                xs = [c[e] for e in c["ends"]] if c["phase"] == "ends" else [0.5 * (c["lo"] + c["hi"])]
                for x in xs:
                    out.append((k, chan, dr, x))
                    chan += 1
        self.s["pending"] = [list(t) for t in out]
        return out

    def update(self, results):
        """``results``: {key: [result of channel 0, channel 1, ...]}, each a dict from
        :func:`read_compare`, for the runs that :meth:`tests` gave last."""
        pending = self.s["pending"]
        if not pending:
            raise PdOffsetError("no runs are pending")
        want = {}
        for k, chan, dr, x in pending:
            want.setdefault(k, []).append((chan, dr, x))
        if set(results) != set(want):
            raise PdOffsetError(f"results for {sorted(results)}, expected {sorted(want)}")
        for k, items in want.items():
            if len(results[k]) != len(items):
                raise PdOffsetError(f"{k}: {len(results[k])} results, expected {len(items)}")
        by_search = {}
        for k, items in want.items():
            for chan, dr, x in items:
                r = results[k][chan]
                if r.get("state") not in (0, 1):
                    raise PdOffsetError(f"{k} {dr}: state {r.get('state')!r}")
                by_search.setdefault(f"{k}:{dr}", []).append((x, r))
        for name, got in by_search.items():
            self._advance(name, got)
        self.s["pending"] = []

    def _advance(self, name, got):
        c = self.s["searches"][name]
        k, dr = name.rsplit(":", 1)
        for x, r in got:
            c["runs"].append({"src": x, "phase": c["phase"], **r})
        if c["phase"] == "ends":
            wrong = []
            for end, (x, r) in zip(c["ends"], got):
                if r["state"] != (1 if end == "hi" else 0):
                    wrong.append((end, x, r))
            if len(got) != len(c["ends"]):
                raise PdOffsetError(f"{name}: {len(got)} results for the ends {c['ends']}")
            if wrong and dr == "after0":
                raise PdOffsetError(f"{name}: the threshold is above the bracket: at a skew of "
                                    f"{1e12 * wrong[0][2]['d']:+.2f} ps LATE = {wrong[0][2]['state']}")
            if len(wrong) == 2:
                raise PdOffsetError(f"{name}: LATE = 1 at the lower end and 0 at the upper end of the check: "
                                    f"not monotonic in the skew")
            if len(c["ends"]) == 1 and wrong and c.get("gallop"):
                # a search beyond the check of after1: the threshold is further out still; the
                # tested end becomes the known one and the step doubles, up to the first bracket
                end, x, r = wrong[0]
                step = 2.0 * c["gallop"]
                if end == "lo":
                    if x <= self.s["lo"]:
                        raise PdOffsetError(f"{name}: the threshold is below the bracket")
                    c["hi"], c["hi_d"], c["lo"] = x, r["d"], max(self.s["lo"], x - step)
                else:
                    if x >= self.s["hi"]:
                        raise PdOffsetError(f"{name}: the threshold is above the bracket")
                    c["lo"], c["lo_d"], c["hi"] = x, r["d"], min(self.s["hi"], x + step)
                c["gallop"] = step
                return
            if len(c["ends"]) == 1 and wrong:
                end = c["ends"][0]
                side = "above" if end == "hi" else "below"
                raise PdOffsetError(f"{name}: the threshold is {side} the bracket: at a skew of "
                                    f"{1e12 * wrong[0][2]['d']:+.2f} ps LATE = {wrong[0][2]['state']}")
            for x, r in got:
                if r["state"] == 1:
                    c["hi"], c["hi_d"] = x, r["d"]
                else:
                    c["lo"], c["lo_d"] = x, r["d"]
            if wrong and not c.get("gallop"):
                # the after1 check failed at one end (hysteresis): search on beyond that end,
                # first over GALLOP_WIDTHS widths of the final bracket, doubling while the
                # threshold lies further out
                end, x, r = wrong[0]
                step = GALLOP_WIDTHS * self.s["width"]
                if end == "lo":  # LATE = 1 there: the threshold is lower
                    new = _new_search(max(self.s["lo"], x - step), x, ["lo"], 0, hi_d=r["d"])
                else:            # LATE = 0 there: the threshold is higher
                    new = _new_search(x, min(self.s["hi"], x + step), ["hi"], 0, lo_d=r["d"])
                new["gallop"] = step
                new["runs"] = c["runs"]
                self.s["searches"][name] = new
                return
            if c.get("gallop"):
                span = c["hi"] - c["lo"]
                c["halvings"] = max(1, int(math.ceil(math.log2(span / self.s["width"]) - 1e-9)))
            c["phase"] = "bisect" if c["halvings"] > 0 else "done"
        else:
            (x, r), = got
            if r["state"] == 1:
                c["hi"], c["hi_d"] = x, r["d"]
            else:
                c["lo"], c["lo_d"] = x, r["d"]
            c["done_halvings"] += 1
            if c["done_halvings"] >= c["halvings"]:
                c["phase"] = "done"
                if dr == "after1" and (c["lo_d"] is None or c["hi_d"] is None):
                    # after1's threshold lies beyond the span around after0's (hysteresis):
                    # search on beyond the outermost run, as from a failed end
                    step = GALLOP_WIDTHS * self.s["width"]
                    if c["lo_d"] is None:  # LATE = 1 everywhere: the threshold is lower
                        x, xd = c["hi"], c["hi_d"]
                        new = _new_search(max(self.s["lo"], x - step), x, ["lo"], 0, hi_d=xd)
                    else:                  # LATE = 0 everywhere: the threshold is higher
                        x, xd = c["lo"], c["lo_d"]
                        new = _new_search(x, min(self.s["hi"], x + step), ["hi"], 0, lo_d=xd)
                    new["gallop"] = step
                    new["runs"] = c["runs"]
                    self.s["searches"][name] = new
                    return
        if c["phase"] == "done" and dr == "after0":
            if c["lo_d"] is None or c["hi_d"] is None:
                side = "lower" if c["lo_d"] is None else "upper"
                raise PdOffsetError(f"{name}: no run left LATE = {0 if side == 'lower' else 1}: "
                                    f"the threshold is at or beyond the bracket's {side} end")
            # the other direction: a bisection over AFTER1_SPAN widths of this final bracket
            # around its midpoint, to the same width
            w, mid = c["hi"] - c["lo"], 0.5 * (c["lo"] + c["hi"])
            half = 0.5 * AFTER1_SPAN * w
            self.s["searches"][f"{k}:after1"] = _new_search(mid - half, mid + half, [], int(round(math.log2(AFTER1_SPAN))))
            if self.s.get("seed_bracket") is not None and k == self.s["nominal"]:
                # the seeds, bisected around the nominal cell's threshold (source skew)
                mid, b = 0.5 * (c["lo"] + c["hi"]), self.s["seed_bracket"]
                for s in self.s["keys"]:
                    if s != k:
                        self.s["searches"][f"{s}:after0"] = _new_search(mid - b, mid + b, [], self.s["seed_halvings"])

    def thresholds(self, max_width=0.1e-12):
        """{key: {after0: (threshold, width), after1: ...}} (s), once done. Raises when an end of
        a final bracket was never run (the threshold lies at or outside the bracket), when the
        measured skews of the two ends are not in order (LATE not monotonic in the skew), or
        when a bracket is wider than ``max_width``."""
        if not self.done:
            raise PdOffsetError("the search is not done")
        out = {}
        for k in self.s["keys"]:
            out[k] = {}
            for dr in DIRECTIONS:
                c = self.s["searches"][f"{k}:{dr}"]
                if c["lo_d"] is None or c["hi_d"] is None:
                    side = "lower" if c["lo_d"] is None else "upper"
                    raise PdOffsetError(f"{k} {dr}: no run left LATE = {0 if side == 'lower' else 1}: "
                                        f"the threshold is at or beyond the bracket's {side} end")
                width = c["hi_d"] - c["lo_d"]
                if not width > 0:
                    raise PdOffsetError(f"{k} {dr}: LATE = 1 at {1e12 * c['hi_d']:+.4f} ps but 0 at "
                                        f"{1e12 * c['lo_d']:+.4f} ps: not monotonic in the skew")
                if width > max_width:
                    raise PdOffsetError(f"{k} {dr}: the bracket is {1e12 * width:.4f} ps wide, more than "
                                        f"{1e12 * max_width:.3f} ps")
                out[k][dr] = (0.5 * (c["lo_d"] + c["hi_d"]), width)
        return out


def summary(search, nominal="nominal", max_width=0.1e-12, nominal_only=False):
    """The figures, as a list of (name, value), in ps unless the name says otherwise.

    The offset of a key is the midpoint of its two thresholds (after0, after1), its hysteresis
    their difference (after1 - after0). offset_ps is the worst magnitude over the seeds (the
    keys other than ``nominal``) of either threshold, so that hysteresis counts against it.
    With ``nominal_only`` the search must hold the nominal cell alone, and offset_ps and the
    seeds' figures are left out."""
    th = search.thresholds(max_width)
    seeds = [k for k in search.s["keys"] if k != nominal]
    if nominal not in th:
        raise PdOffsetError(f"no key {nominal!r} (the cell without mismatch)")
    if nominal_only and seeds:
        raise PdOffsetError(f"a summary of the nominal cell alone, but the search holds seeds {seeds}")
    if not nominal_only and not seeds:
        raise PdOffsetError("no seed besides the nominal cell")
    ps = 1e12

    def tag(k):
        return "nominal" if k == nominal else f"seed{k}"

    figs = []
    if seeds:
        spread = max(abs(th[k][dr][0] - th[nominal][dr][0]) for k in seeds for dr in DIRECTIONS)
        if spread <= 2 * max(th[k][dr][1] for k in th for dr in DIRECTIONS):
            raise PdOffsetError(f"every seed's threshold is within {1e12 * spread:.4f} ps of the nominal cell's: "
                                f"the mismatch had no effect")
        worst_key = max(seeds, key=lambda k: max(abs(th[k]["after0"][0]), abs(th[k]["after1"][0])))
        worst = max(abs(th[worst_key]["after0"][0]), abs(th[worst_key]["after1"][0]))
        figs = [("offset_ps", worst * ps), ("offset_worst_seed", worst_key)]
    for k in [nominal] + seeds:
        figs.append((f"offset_{tag(k)}_ps", 0.5 * (th[k]["after0"][0] + th[k]["after1"][0]) * ps))
    for k in [nominal] + seeds:
        figs.append((f"thr_after0_{tag(k)}_ps", th[k]["after0"][0] * ps))
        figs.append((f"thr_after1_{tag(k)}_ps", th[k]["after1"][0] * ps))
    hyst = {k: th[k]["after1"][0] - th[k]["after0"][0] for k in [nominal] + seeds}
    figs.append(("hysteresis_nominal_ps", hyst[nominal] * ps))
    figs.append(("hysteresis_max_ps", max(hyst.values(), key=abs) * ps))
    figs.append(("bracket_max_ps", max(th[k][dr][1] for k in th for dr in DIRECTIONS) * ps))
    if seeds:
        offs = np.array([0.5 * (th[k]["after0"][0] + th[k]["after1"][0]) for k in seeds])
        figs.append(("offset_seed_mean_ps", float(offs.mean()) * ps))
        if offs.size > 1:
            figs.append(("offset_seed_sigma_ps", float(offs.std(ddof=1)) * ps))
    # decision delays, FB's crossing to LATE's, of the nominal cell: at the presetting compares
    # (about 20 ps from the input's crossing) and at the tested compare nearest the threshold
    for dr, edge, pre_edge in (("after0", "rise", "fall"), ("after1", "fall", "rise")):
        runs = search.s["searches"][f"{nominal}:{dr}"]["runs"]
        pres = [r for r in runs if r.get("delay_pre") is not None]
        if pres:
            figs.append((f"late_{pre_edge}_delay_ps", pres[0]["delay_pre"] * ps))
            figs.append((f"late_{pre_edge}_delay_skew_ps", pres[0]["d_pre"] * ps))
        flips = [r for r in runs if r["delay"] is not None]
        if flips:
            th0 = th[nominal][dr][0]
            near = min(flips, key=lambda r: abs(r["d"] - th0))
            figs.append((f"late_{edge}_delay_near_thr_ps", near["delay"] * ps))
            figs.append((f"late_{edge}_delay_near_thr_from_thr_ps", (near["d"] - th0) * ps))
    slow = [r["delay"] for c in search.s["searches"].values() for r in c["runs"] if r["delay"] is not None]
    if slow:
        figs.append(("late_delay_max_ps", max(slow) * ps))
    return figs


def combine(per_duty):
    """The figures of several input duties: ``per_duty`` is a list of (tag, figures), each
    figures a list of (name, value) from :func:`summary`, the tags distinct (d20, d80).

    Returns every figure of each duty with its tag in front (d20_offset_ps), then the worst
    over the duties: offset_ps (largest), offset_worst_duty and offset_worst_seed (where it
    is), and offset_nominal_ps, the nominal cell's offset of largest magnitude, with
    offset_nominal_duty. Each offset_seedN_ps is that seed's offset of largest magnitude over
    the duties. Raises when a duty lacks a figure that another one has."""
    if not per_duty:
        raise PdOffsetError("no duty to combine")
    tags = [t for t, _ in per_duty]
    if len(set(tags)) != len(tags):
        raise PdOffsetError(f"a duty is repeated in {tags}")
    dicts = [(t, dict(f)) for t, f in per_duty]
    names = set(dicts[0][1])
    for t, d in dicts[1:]:
        if set(d) != names:
            raise PdOffsetError(f"duty {t} has other figures than duty {dicts[0][0]}: "
                                f"{sorted(set(d) ^ names)}")
    if "offset_nominal_ps" not in names:
        raise PdOffsetError("no offset_nominal_ps to combine")
    out = []
    for t, f in per_duty:
        out.extend((f"{t}_{n}", v) for n, v in f)
    if "offset_ps" in names:
        t, d = max(dicts, key=lambda td: td[1]["offset_ps"])
        out += [("offset_ps", d["offset_ps"]), ("offset_worst_duty", t), ("offset_worst_seed", d["offset_worst_seed"])]
    t, d = max(dicts, key=lambda td: abs(td[1]["offset_nominal_ps"]))
    out += [("offset_nominal_ps", d["offset_nominal_ps"]), ("offset_nominal_duty", t)]
    for n, _ in per_duty[0][1]:
        if re.fullmatch(r"offset_seed\d+_ps", n):
            out.append((n, max((d[n] for _, d in dicts), key=abs)))
    return out


def read_figures(path):
    """'name = value' lines of a figures file (tadlo.figfile.read_figures), raising PdOffsetError."""
    return figfile.read_figures(path, PdOffsetError)


def combine_freqs(per_freq):
    """The worst over several input frequencies: ``per_freq`` is [(tag, figures), ...], each
    figures a dict of what :func:`combine` gives for one frequency (its duties combined), the
    tags distinct (f32, f48).

    Returns offset_ps (largest) with offset_worst_freq, offset_worst_duty and
    offset_worst_seed where it is (only where the frequencies have seeds); offset_nominal_ps
    (largest magnitude) with offset_nominal_freq and offset_nominal_duty; each
    offset_seedN_ps of largest magnitude. Raises when a frequency lacks a figure that another
    has, or has no offset_nominal_ps."""
    names = figfile.check_per_rate(per_freq, "offset_nominal_ps", PdOffsetError)
    out = []
    if "offset_ps" in names:
        t, f = max(per_freq, key=lambda tf: tf[1]["offset_ps"])
        out += [("offset_ps", f["offset_ps"]), ("offset_worst_freq", t),
                ("offset_worst_duty", f["offset_worst_duty"]), ("offset_worst_seed", f["offset_worst_seed"])]
    t, f = max(per_freq, key=lambda tf: abs(tf[1]["offset_nominal_ps"]))
    out += [("offset_nominal_ps", f["offset_nominal_ps"]), ("offset_nominal_freq", t),
            ("offset_nominal_duty", f["offset_nominal_duty"])]
    for n in sorted(names, key=lambda n: (len(n), n)):
        if re.fullmatch(r"offset_seed\d+_ps", n):
            out.append((n, max((f[n] for _, f in per_freq), key=abs)))
    return out


# ---------------------------------------------------------------- command line


def _read_run(path, vdd, period, presets, max_step=None):
    w = waves.read(path, require=[f"v({n}{c})" for c in range(len(presets)) for n in ("inp", "inn", "fb", "late")])
    return [read_compare(w, c, vdd, period, p, max_step=max_step) for c, p in enumerate(presets)]


def _print_tests(srch):
    tests = srch.tests()
    print(f"phase = {'done' if not tests else 'run'}")
    for k, chan, dr, x in tests:
        print(f"test {k} {chan} {dr} {x:.6e}")


def _cli(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m tadlo.pdoffset", description=__doc__.split("\n\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    i = sub.add_parser("init", help="start a search from a calibration run")
    i.add_argument("--state", required=True)
    i.add_argument("--calibration", required=True,
                   help="waves of a run of two channels (after0, after1) at a source skew of 0")
    i.add_argument("--vdd", type=float, required=True)
    i.add_argument("--period-ps", type=float, required=True)
    i.add_argument("--keys", required=True, help="comma-separated keys, 'nominal' among them")
    i.add_argument("--bracket-ps", type=float, default=16.0)
    i.add_argument("--halvings", type=int, default=9)
    i.add_argument("--seed-bracket-ps", type=float, default=None,
                   help="half-width of the seeds' bracket around the nominal cell's threshold")
    i.add_argument("--seed-halvings", type=int, default=None)
    i.add_argument("--max-step-ps", type=float, default=None, help="the longest time step allowed near a tested compare")
    s = sub.add_parser("step", help="read the runs of a round and print the next one")
    s.add_argument("--state", required=True)
    s.add_argument("--run", action="append", default=[], help="KEY=WAVES")
    r = sub.add_parser("summary", help="print the figures of a finished search")
    r.add_argument("--state", required=True)
    r.add_argument("--max-width-ps", type=float, default=0.1)
    r.add_argument("--nominal-only", action="store_true", help="the search holds the nominal cell alone")
    cb = sub.add_parser("combine", help="print the figures of the searches of several input duties and their worst")
    cb.add_argument("--state", action="append", default=[], required=True, help="TAG=FILE, one per duty")
    cb.add_argument("--max-width-ps", type=float, default=0.1)
    cb.add_argument("--nominal-only", action="store_true", help="each search holds the nominal cell alone")
    cf = sub.add_parser("combine-freqs", help="the worst over the figure files of several input frequencies")
    cf.add_argument("--figures", action="append", default=[], required=True, help="TAG=FILE, one per frequency")
    a = p.parse_args(argv)
    try:
        if a.cmd == "init":
            period = a.period_ps * 1e-12
            max_step = None if a.max_step_ps is None else a.max_step_ps * 1e-12
            keys = [k for k in a.keys.split(",") if k]
            res = _read_run(a.calibration, a.vdd, period, (0, 1), max_step)
            # the source skew 0 gave these measured skews: centre the bracket on a measured 0
            if abs(res[0]["d"] - res[1]["d"]) > 0.5e-12:
                raise PdOffsetError("calibration: the two channels' skews differ by "
                                    f"{1e12 * abs(res[0]['d'] - res[1]['d']):.3f} ps at one source skew")
            c = 0.5 * (res[0]["d"] + res[1]["d"])
            b = a.bracket_ps * 1e-12
            sb = None if a.seed_bracket_ps is None else a.seed_bracket_ps * 1e-12
            srch = Search(keys, -b - c, b - c, a.halvings, seed_bracket=sb, seed_halvings=a.seed_halvings)
            srch.s.update({"vdd": a.vdd, "period": period, "src_to_pin": c, "max_step": max_step})
            print(f"src_to_pin_ps = {1e12 * c:.4f}")
            _print_tests(srch)
            srch.save(a.state)
        elif a.cmd == "step":
            srch = Search.load(a.state)
            presets = {}
            for k, chan, dr, x in srch.s["pending"]:
                presets.setdefault(k, []).append(0 if dr == "after0" else 1)
            runs = {}
            for item in a.run:
                if "=" not in item:
                    raise PdOffsetError(f"--run takes KEY=WAVES, got {item!r}")
                k, path = item.split("=", 1)
                if k not in presets:
                    raise PdOffsetError(f"--run for {k!r}, which has no pending run")
                runs[k] = _read_run(path, srch.s["vdd"], srch.s["period"], presets[k], srch.s.get("max_step"))
            srch.update(runs)
            _print_tests(srch)
            srch.save(a.state)
        elif a.cmd == "summary":
            srch = Search.load(a.state)
            for name, v in summary(srch, max_width=a.max_width_ps * 1e-12, nominal_only=a.nominal_only):
                print(f"{name} = {v}" if isinstance(v, str) else f"{name} = {v:.4f}")
        elif a.cmd == "combine":
            per = []
            for item in a.state:
                if "=" not in item:
                    raise PdOffsetError(f"--state takes TAG=FILE, got {item!r}")
                tag, path = item.split("=", 1)
                if not re.fullmatch(r"[a-z][a-z0-9]*", tag):
                    raise PdOffsetError(f"a duty's tag is a lower-case word, got {tag!r}")
                per.append((tag, summary(Search.load(path), max_width=a.max_width_ps * 1e-12,
                                         nominal_only=a.nominal_only)))
            for name, v in combine(per):
                print(f"{name} = {v}" if isinstance(v, str) else f"{name} = {v:.4f}")
        elif a.cmd == "combine-freqs":
            per = []
            for item in a.figures:
                tag, eq, path = item.partition("=")
                if not eq or not re.fullmatch(r"[a-z][a-z0-9]*", tag):
                    raise PdOffsetError(f"--figures takes TAG=FILE, got {item!r}")
                per.append((tag, read_figures(path)))
            for name, v in combine_freqs(per):
                print(f"{name} = {v}" if isinstance(v, str) else f"{name} = {v:.4f}")
        return 0
    except (PdOffsetError, waves.WaveError, measure.MeasureError, OSError) as exc:
        print(f"pdoffset: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(_cli())
