"""Calibration of the loop bench: where the lines lock, from open-loop runs.

The bench runs the whole analog top with the line codes held at a position P and measures
the delay from the input's rising crossing to the feedback clock FB's rising edge,
D(P) = T_rcv + T_div2 + T_line(P) + T_replica, known modulo the input period T.

The steady FB edges give D(P) modulo T only. The whole delay comes from the first edge
after reset, when nothing is yet inside the line: the first rising edge of the divider's
output E after the reset is released, the input rising crossing just before it, and the
first FB rise after it. That first edge is only a guide to the number of whole periods:
D = D_steady + T round((D_first - D_steady) / T), so that positions far apart (a period or
more of delay between them) need no unwrapping guess.

The even lock position solves the loop equation D(P_E) = N x T for the smallest whole N
reachable; the odd one solves D(P_O) = D(P_E) + T/2, since both lines are the same cell and
the odd line must lag the even one by half an input period.

    python3 -m tadlo.loopcal fb-delay --waves FILE --period-ps T [--skip-cycles N] [--after-ns T0]
                                      [--fixed]
    python3 -m tadlo.loopcal stair --waves FILE [--waves FILE ...] --period-ps T --release-ns T0 --vdd V
    python3 -m tadlo.loopcal stair-lock --waves FILE [--waves FILE ...] --period-ps T --release-ns T0 --vdd V
    python3 -m tadlo.loopcal solve --period-ps T --table P1,D1,P2,D2,...

stair and stair-lock read one run, or the staircase's pieces run side by side (one --waves
each), their figures merged as one run's (merge_pieces).

Units: ps for delays and periods, positions are controller steps (0 .. TOP, 432 on a 28-tap line).
"""

import argparse
import re
import sys

import numpy as np

from tadlo import measure, waves

# The lines' coarse taps (the controller's NC, rtl/tadlo_ctrl.sv) and their top position.
NC = 28
TOP = 16 * (NC - 1)    # 432
# Where the controller's even search starts (rtl/tadlo_ctrl.sv, parameter ESTART): a lock keeps
# at least D(ESTART) - D(0) of room below it for the drift the operating range brings
# (docs/design/drift.md). Where no lock position lies at or above it, the search starts again
# from 0. tests/test_lock_solver.py checks that this equals the RTL's default.
ESTART = 64


def fb_delay_ps(t, ckp, ckn, fb, period_ps, skip_cycles=0, vdd=None, after=None):
    """Mean delay (ps, in [0, T)) from the latest input rising crossing to each FB rise.

    FB is a half-rate clock: each of its rising edges is matched to the input rising
    crossing that came last before it. The first skip_cycles input periods are left out
    (start-up), and so is every FB rise up to the time ``after`` (s) when it is given.
    Raises ValueError if there are fewer than three edges or the delays spread by more
    than 5 ps (the line was not in a steady state).
    """
    if vdd is None:
        vdd = float(np.max(fb))
    ref = measure.input_edges(t, ckp, ckn, "rise")
    fbr = measure.crossings(t, fb, vdd / 2.0, "rise")
    t0 = t[0] + skip_cycles * period_ps * 1e-12
    if after is not None:
        t0 = max(t0, after)
    fbr = fbr[fbr > t0]
    if len(ref) < 2 or len(fbr) < 3:
        raise ValueError("fb-delay: too few edges (input %d, FB %d)" % (len(ref), len(fbr)))
    d = []
    for e in fbr:
        before = ref[ref <= e]
        if len(before) == 0:
            continue
        d.append((e - before[-1]) * 1e12)
    d = np.array(d)
    if len(d) < 3:
        raise ValueError("fb-delay: too few matched FB edges")
    # The delay is known modulo T: average it on the circle, so that edges that fall
    # just before and just after an input crossing agree.
    ang = 2 * np.pi * d / period_ps
    mean = np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi) * period_ps / (2 * np.pi)
    dev = (d - mean + period_ps / 2) % period_ps - period_ps / 2
    if np.ptp(dev) > 5.0:
        raise ValueError("fb-delay: delays spread %.2f ps: not a steady state" % np.ptp(dev))
    return float(mean)


def first_edge(t, ckp, ckn, e, fb, t_after, vdd=None):
    """(delay ps, FB rise time s) of the first edge after t_after: see first_delay_ps."""
    t = np.asarray(t, float)
    if vdd is None:
        vdd = float(np.max(fb))
    ref = measure.input_edges(t, ckp, ckn, "rise")
    er = measure.crossings(t, e, vdd / 2.0, "rise")
    er = er[er > t_after]
    if len(er) == 0:
        raise ValueError("first-delay: no rising edge of E after %.4g s" % t_after)
    before = ref[ref <= er[0]]
    if len(before) == 0:
        raise ValueError("first-delay: no input crossing before E's first rise")
    fbr = measure.crossings(t, fb, vdd / 2.0, "rise")
    fbr = fbr[fbr > er[0]]
    if len(fbr) == 0:
        raise ValueError("first-delay: no FB rise after E's first rise")
    return float((fbr[0] - before[-1]) * 1e12), float(fbr[0])


def first_delay_ps(t, ckp, ckn, e, fb, t_after, vdd=None):
    """Whole delay (ps) of the first edge after t_after (s): from the input rising crossing
    that last came before E's first rising edge after t_after, to FB's first rise after
    that E edge. Raises ValueError when an edge is missing (no E rise, no input crossing
    before it, or no FB rise after it)."""
    return first_edge(t, ckp, ckn, e, fb, t_after, vdd)[0]


def lag_ps(t, a, b, level, after, edge_a="rise", edge_b="rise", min_edges=2):
    """Mean lag (ps) of each crossing of ``b`` after ``after`` (s) behind the latest crossing
    of ``a`` before it: the delay from a block's input edge to its output edge. Raises
    ValueError with fewer than ``min_edges`` matched edges or a spread over 5 ps (no steady
    state)."""
    t = np.asarray(t, float)
    ea = measure.crossings(t, a, level, edge_a)
    eb = measure.crossings(t, b, level, edge_b)
    eb = eb[eb > after]
    d = []
    for e in eb:
        before = ea[ea <= e]
        if len(before):
            d.append((e - before[-1]) * 1e12)
    d = np.array(d)
    if len(d) < max(1, min_edges):
        raise ValueError("lag: fewer than %d matched edges" % max(1, min_edges))
    if np.ptp(d) > 5.0:
        raise ValueError("lag: delays spread %.2f ps: not a steady state" % np.ptp(d))
    return float(d.mean())


def fixed_delays_ps(t, ckp, ckn, e, de, fb, clk8, after, vdd, after_line=None):
    """The loop's fixed delays (ps) from an open-loop run: t_rd (input rising crossing to
    E's rise: receiver and divide-by-2) and t_div4 (E's rise to CLK8's: the divide-by-4,
    whose output rises once in 8 input cycles, so one edge suffices) on the edges after
    ``after`` (s, the reset's release); t_rep (DE's rise to FB's: the replica) on the edges
    after ``after_line`` (default ``after``), once the line's output is steady."""
    t = np.asarray(t, float)
    if after_line is None:
        after_line = after
    ref = measure.input_edges(t, ckp, ckn, "rise")
    er = measure.crossings(t, e, vdd / 2.0, "rise")
    er = er[er > after]
    d = [(x - ref[ref <= x][-1]) * 1e12 for x in er if np.any(ref <= x)]
    if len(d) < 2 or np.ptp(d) > 5.0:
        raise ValueError("fixed delays: no steady E edges after the input's")
    return {"t_rd_ps": float(np.mean(d)),
            "t_rep_ps": lag_ps(t, de, fb, vdd / 2.0, after_line),
            "t_div4_ps": lag_ps(t, e, clk8, vdd / 2.0, after, min_edges=1)}


def whole_delay_ps(steady_ps, first_ps, period_ps):
    """The steady delay (known modulo T) with as many whole periods as the first edge shows."""
    return float(steady_ps + period_ps * np.round((first_ps - steady_ps) / period_ps))


def unwrap(table, period_ps):
    """Positions and delays, sorted, with whole periods added so that the delay rises.

    table: pairs (P, delay mod T). Between two neighbouring positions the delay is taken
    to rise by less than one period, which holds for positions 64 steps apart.
    """
    pts = sorted(table)
    if len(pts) < 2:
        raise ValueError("solve: need two positions at least")
    ps_ = [p for p, _ in pts]
    if len(set(ps_)) != len(ps_):
        # repeated positions: keep the mean of their delays
        merged = {}
        for p, d in pts:
            merged.setdefault(p, []).append(d)
        pts = sorted((p, float(np.mean(v))) for p, v in merged.items())
    pos = [pts[0][0]]
    dl = [pts[0][1]]
    for p, d in pts[1:]:
        k = np.floor((dl[-1] - d) / period_ps) + 1 if d < dl[-1] else 0
        dl.append(d + k * period_ps)
        pos.append(p)
    return np.array(pos, float), np.array(dl, float)


def position_values(table):
    """A line's delay (ps) at every position 0 .. TOP from measured (P, delay_ps) pairs: the
    one interpolation of the project (scipy.interpolate.PchipInterpolator, which keeps a
    measured bow, never overshoots and takes a table that does not rise as it is). The pairs
    must hold distinct whole positions, both ends 0 and TOP among them. Raises ValueError."""
    from scipy.interpolate import PchipInterpolator
    pts = sorted((float(p), float(d)) for p, d in table)
    if len(pts) < 2:
        raise ValueError("a delay table needs at least 2 pairs, got %d" % len(pts))
    pos = np.array([p for p, _ in pts])
    dl = np.array([d for _, d in pts])
    if not (np.isfinite(pos).all() and np.isfinite(dl).all()):
        raise ValueError("a delay table holds a value that is not finite")
    if np.any(pos != np.round(pos)):
        raise ValueError("a delay table holds a position that is not whole")
    if np.any(np.diff(pos) == 0):
        raise ValueError("a delay table holds a position twice")
    if pos[0] != 0 or pos[-1] != TOP:
        raise ValueError("a delay table must cover 0 to %d, got %g to %g" % (TOP, pos[0], pos[-1]))
    return PchipInterpolator(pos, dl)(np.arange(TOP + 1))


def lock_positions(fb_even, fb_odd, period_ps, start=ESTART):
    """The lock positions of both loops, the one solver of the project (the calibration's
    ``solve`` and tadlo.model's even_lock_position and odd_lock_position call it).

    fb_even[P]: the even loop's whole delay, input rising crossing to FB's rise, at every
    position P = 0 .. TOP; fb_odd[P]: the odd path's delay in the same frame (its output's
    edge less the even output's, plus fb_even, at equal input edges). The even loop locks at
    the smallest P >= start whose delay reaches N T, N the smallest whole number >= 1 with
    N T >= fb_even[start] that the line reaches (the bang-bang detector's stable point: early
    below, late at it; the controller's search starts at ESTART); where no such position
    exists, or where the odd loop's position from that even lock lies beyond the span, as the
    search from 0 (the controller's one restart) does: the smallest P whose delay reaches N T,
    N from fb_even[0]. The odd loop locks at the smallest P whose delay reaches
    fb_even[P_E] + T / 2. Neither array need rise.
    Returns (P_E, P_O, N); raises ValueError where no position reaches its target."""
    fe = np.asarray(fb_even, float)
    fo = np.asarray(fb_odd, float)
    if fe.shape != (TOP + 1,) or fo.shape != (TOP + 1,):
        raise ValueError("lock_positions needs delays at every position 0 .. %d" % TOP)
    if not (np.isfinite(fe).all() and np.isfinite(fo).all()):
        raise ValueError("lock_positions: a delay that is not finite")
    if not period_ps > 0:
        raise ValueError("lock_positions: the period must be positive")
    if isinstance(start, bool) or int(start) != start or not 0 <= start <= TOP:
        raise ValueError("lock_positions: the search's start %r is not a position" % (start,))
    need = None
    starts = (int(start), 0) if start else (0,)
    for k, s0 in enumerate(starts):
        n = max(1, int(np.ceil(fe[s0] / period_ps - 1e-9)))
        top = float(np.max(fe[s0:]))
        pe = None
        while n * period_ps <= top:
            above = np.flatnonzero(fe[s0:] >= n * period_ps)
            if above.size:
                pe = s0 + int(above[0])
                break
            n += 1
        if pe is None:
            if need is None:
                need = (n * period_ps, top)
            continue
        try:
            return pe, odd_lock(fe[pe], fo, period_ps), n
        except ValueError:
            # The controller restarts the even search from 0 once where the odd search from
            # the lock that the search from ESTART found fails; a second failure is its error.
            if k + 1 == len(starts):
                raise
    raise ValueError("solve: no even lock position in range (needs %.1f ps, top %.1f ps)" % need)


def odd_lock(fb_even_pe, fb_odd, period_ps):
    """The odd lock position: the smallest P whose odd delay (FB's frame, every position)
    reaches the even loop's delay at its position, fb_even_pe, plus T / 2."""
    fo = np.asarray(fb_odd, float)
    target = float(fb_even_pe) + period_ps / 2.0
    ao = np.flatnonzero(fo >= target)
    if not ao.size:
        raise ValueError("solve: the odd lock position lies beyond the line's span "
                         "(needs %.1f ps, top %.1f ps)" % (target, float(np.max(fo))))
    return int(ao[0])


def solve(table, period_ps, odd_table=None, odd_offset_ps=0.0, whole=False):
    """Return (P_E, P_O, N) from a table of FB delays (P, delay ps) by :func:`lock_positions`.

    table: the even loop's FB delays, whole (``whole``) or known modulo T (whole periods are
    then added so that the delay rises: :func:`unwrap`). odd_table: the odd line's own delays
    (P, ps, input rising crossing to its output's rise, whole), to which odd_offset_ps is
    added to put them in FB's frame (t_rep plus the odd arc's excess through the XOR); without
    it the odd loop is solved on the even table (the two lines alike)."""
    if whole:
        pts = sorted(table)
        if len(pts) < 2:
            raise ValueError("solve: need two positions at least")
    else:
        pos, dl = unwrap(table, period_ps)
        pts = list(zip(pos, dl))
    fe = position_values(pts)
    fo = fe if odd_table is None else position_values(odd_table) + float(odd_offset_ps)
    return lock_positions(fe, fo, period_ps)


# ---------------------------------------------------------------------------------------------
# The staircase: both lines of the analog top stepped through many positions in one run


NF = 16


def position_of(c_bits, f_bits):
    """A line's position from its code words as printed MSB first (c: NC bits, f: 16), or None
    when the code is not one that the architecture page's Line codes allow: exactly one even
    and one odd coarse bit, on adjacent taps, and F a thermometer F0 .. F(n-1)."""
    if len(c_bits) != NC or len(f_bits) != NF or any(ch not in "01" for ch in c_bits + f_bits):
        return None
    c = [c_bits[NC - 1 - k] == "1" for k in range(NC)]
    f = [f_bits[NF - 1 - i] == "1" for i in range(NF)]
    ev = [k for k in range(0, NC, 2) if c[k]]
    od = [k for k in range(1, NC, 2) if c[k]]
    if len(ev) != 1 or len(od) != 1 or abs(ev[0] - od[0]) != 1:
        return None
    n = sum(f)
    if any(f[i] for i in range(n, NF)):
        return None
    ke, ko = ev[0], od[0]
    p = NF * ke + n * (ko - ke)     # TA = the even tap, TB = the odd tap
    s = min(ke, ko)
    if not (NF * s <= p <= NF * (s + 1)) or p > TOP:
        return None
    return p


def code_bits(p):
    """(C, F) of position p as strings MSB first (C(NC-1) .. C0, C27 .. C0 at NC = 28; F15 ..
    F0): the inverse of position_of, as "Architecture and the contracts between blocks" (Line
    codes) defines them."""
    if int(p) != p or not 0 <= p <= TOP:
        raise ValueError("position %r outside 0 .. %d" % (p, TOP))
    p = int(p)
    if p == TOP:
        s, f = NC - 2, NF
    else:
        s, f = p // NF, p % NF
    if s % 2 == 0:
        ta, tb, n = s, s + 1, f
    else:
        ta, tb, n = s + 1, s, NF - f
    c = "".join("1" if k in (ta, tb) else "0" for k in reversed(range(NC)))
    fb = "".join("1" if k < n else "0" for k in reversed(range(NF)))
    return c, fb


def _latest_before(ref, x):
    """The latest value of the sorted array ref at or before x, or None."""
    i = int(np.searchsorted(ref, x, side="right")) - 1
    return None if i < 0 else float(ref[i])


def _pulses_ok(rise, fall, t0, min_width):
    """True when every high and low pulse of a signal after t0, between its edges, lasts at
    least min_width (s): no glitch."""
    ev = np.sort(np.concatenate((rise[rise > t0], fall[fall > t0])))
    return ev.size < 3 or float(np.min(np.diff(ev))) >= min_width


def _held(changes, prev_exit, exit_):
    """True when no code pin crossed from the previous edge's exit to 5 ps after this one's:
    the edge went through its line with the code held since the edge ahead of it left."""
    return not np.any((changes > prev_exit) & (changes < exit_ + 5e-12))


def _decode(w, side, x, vdd):
    """Position held by the code pins of one side ('e' or 'o') at time x (s), from the pins'
    levels (a pin above vdd/2 is a 1), or None for a code the Line codes do not allow."""
    t = w["time"]
    c = "".join("1" if np.interp(x, t, w["v(c%s%d)" % (side, k)]) > vdd / 2 else "0"
                for k in reversed(range(NC)))
    f = "".join("1" if np.interp(x, t, w["v(f%s%d)" % (side, k)]) > vdd / 2 else "0"
                for k in reversed(range(NF)))
    return position_of(c, f)


def stair_edges(w, period_ps, t_release, vdd, sep_ps=60.0, figures=True):
    """The edges of one staircase run of the analog top (benches/lib/calib.tcl), before any
    figure is formed: the delays of every clean edge per position and the lags behind every
    fixed figure, as lists. stair_figures forms the figures from them; merge_pieces pools the
    lists of several runs (the staircase's pieces) first.

    w: waveforms (tadlo.waves) with time, v(ckp), v(ckn), v(xdut.e), v(xdut.o), v(xdut.de),
    v(xdut.do), v(xdut.fb), v(ckout), v(clk8), v(pre), v(int), v(cmp) and every code pin
    v(ce0) .. v(fo15). t_release (s): the reset's release. In the run each line's codes step
    to the next position of its list after each rising edge at its output, at the first rise
    of E or O after it (the stepper's slots), all at one phase of the input period.

    Every rising edge of E after the release enters the even line; the k-th rise of DE and of
    FB after the first E rise is that edge (the line is first-in first-out; a glitch on DE,
    DO or FB, a pulse under T/2, fails the run). An edge is clean, and measures the position
    the code pins hold at its exit, if no code pin of its line crossed vdd/2 from the previous
    edge's exit to 5 ps after its own: the code was held through the whole input period pair
    before it (the first edge after a step is disturbed by the change although it reaches its
    tap after it). The odd line likewise with O, DO. The first edge after the release (from
    lines that were still in reset) is kept apart.

    figures=False: the delays per position (even, odd, their falls, fb), t_rd and t_rep only
    (a lock staircase, whose positions lie near the lock: rows for the table, every other figure
    from the main staircase).

    Returns a dict:
      figures: the argument
      even, odd: {P: [delays ps]}, input rising crossing to the line's output rise (DE, DO),
          clean edges after the first
      even_fall, odd_fall: {P: [delays ps]}, input rising crossing to the line's output fall
          (the falling arc: E's, O's falls), clean edges
      fb: {P: [delays ps]}, input rising crossing to FB's rise, clean even edges after the first
      first_even_ps, first_odd_ps, first_fb_ps: the first edge's delays (input to DE, DO, FB)
      rd, rd_odd: [ps] input crossing to each rise of E, of O after the release
      rep: [ps] DE's rise to FB's, clean even edges
      dmin_ps: the shortest delay through a line; clean, edges: counts of clean and of all
          edges of both lines
    and with figures:
      div4: [ps] E's rise to each CLK8 rise; n0: the input edge (from 0) whose E rise makes
          CLK8's first rise (E rises at even n)
      clk8_per: [count] input rising crossings in each CLK8 period after the release
      pd_lat, dd_lat: [ps] FB's rise to each crossing of PD_LATE, CMP's rise to each of
          DD_HIGH, of the compares of held entries (empty when the detector did not change
          there)
      cq, cmp: [ps] CLK8's rise to each crossing of PRE and INT, of CMP
      cq_codes: [ps] the latest rise of E or O (the stepper's slots) to each crossing of a
          code pin
      out: {t_out_ps, t_out_fall_ps, t_out_odd_ps, t_out_odd_fall_ps: [ps]}: DE's rises and
          falls to the CKOUT rises they make, DO's rises and falls to the CKOUT falls they
          make (edges at least sep_ps from any edge of the other line, whose CKOUT edge comes
          before the other line's next edge and within T/2)
    Raises ValueError when an edge or a pin is missing, a code is invalid, a glitch shows, or
    what every staircase run holds by its construction is not there (three rises through each
    line, a clean FB edge, three CLK8 rises with a steady lag behind E and equal periods, four
    crossings of PRE and INT and two of CMP with steady lags, code pins' crossings at one lag
    behind E's and O's rises, within 10 ps). What depends on the positions a run holds (a detector's change, edges
    of the two lines apart) may be missing: stair_figures decides."""
    t = np.asarray(w["time"], float)
    T = period_ps * 1e-12
    lvl = vdd / 2.0
    ref = measure.input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    ref = ref[ref > t_release - T]
    edges = {}
    for name in ("e", "o", "de", "do", "fb", "ckout", "clk8"):
        v = w["v(%s)" % name] if name in ("ckout", "clk8") else w["v(xdut.%s)" % name]
        edges[name] = (measure.crossings(t, v, lvl, "rise"), measure.crossings(t, v, lvl, "fall"))
    out = {"figures": bool(figures)}
    lines = {}
    lw = None
    for side, inp, outp in (("e", "e", "de"), ("o", "o", "do")):
        er = edges[inp][0]
        er = er[er > t_release]
        if er.size < 3:
            raise ValueError("stair: fewer than 3 rises of %s after the release" % inp.upper())
        r, f = edges[outp]
        if not _pulses_ok(r, f, er[0], 0.5 * T):
            raise ValueError("stair: a glitch (a pulse under T/2) on %s" % outp.upper())
        if np.any((r > t_release) & (r < er[0])):
            raise ValueError("stair: %s rose before the first edge entered its line" % outp.upper())
        xr = r[r > er[0]]
        n = min(er.size, xr.size)
        if n < 3:
            raise ValueError("stair: fewer than 3 edges through the %s line" % ("even" if side == "e" else "odd"))
        er, xr = er[:n], xr[:n]
        if np.any(xr <= er) or np.any(np.diff(xr) < 0.5 * T):
            raise ValueError("stair: %s's rises do not follow %s's one for one" % (outp.upper(), inp.upper()))
        tin = []
        for x in er:
            b = _latest_before(ref, x)
            if b is None or x - b > T:
                raise ValueError("stair: no input crossing within a period before a rise of %s" % inp.upper())
            tin.append(b)
        lines[side] = (er, xr, np.array(tin))
        dmin = float(np.min(xr - er))
        lw = dmin if lw is None else min(lw, dmin)
    out["dmin_ps"] = lw * 1e12
    # Code changes of each side: every crossing of its pins after the release. The stepper
    # sets both lines' codes at its slots, the rises of E and of O (one an input period): each
    # crossing's lag behind the latest of them is its clock-to-pin delay (cq_codes).
    changes = {}
    cq_codes = []
    slots = np.sort(np.concatenate((edges["e"][0], edges["o"][0])))
    for side, outp in (("e", "de"), ("o", "do")):
        ch = []
        for k in range(NC):
            for pin in ("c%s%d" % (side, k),) + (("f%s%d" % (side, k),) if k < NF else ()):
                v = w["v(%s)" % pin]
                for e in ("rise", "fall"):
                    c = measure.crossings(t, v, lvl, e)
                    ch.extend(c[c > t_release])
        ch = np.sort(np.array(ch))
        changes[side] = ch
        for c in ch:
            b = _latest_before(slots, c)
            if b is not None and c - b < T:
                cq_codes.append((c - b) * 1e12)
    # Held entries: an edge whose code did not change since the edge ahead left the line, or
    # up to the next edge's exit (a position held for two edges; every entry of a one-run
    # staircase, none of a ramp's).
    held = {}
    for side in ("e", "o"):
        er, xr, tin = lines[side]
        h2 = [k > 0 and _held(changes[side], xr[k - 1], xr[k]) for k in range(xr.size)]
        held[side] = np.array([h2[k] or (k + 1 < xr.size and h2[k + 1]) for k in range(xr.size)])
    clean_n = 0
    total = 0
    for side in ("e", "o"):
        er, xr, tin = lines[side]
        ch = changes[side]
        table = {}
        for k in range(er.size):
            total += 1
            if k > 0 and not _held(ch, xr[k - 1], xr[k]):
                continue
            d = (xr[k] - tin[k]) * 1e12
            if k == 0:
                out["first_%s_ps" % ("even" if side == "e" else "odd")] = d
                continue
            p = _decode(w, side, xr[k], vdd)
            if p is None:
                raise ValueError("stair: the %s code pins hold no valid code at %.4g s" % (side.upper(), xr[k]))
            clean_n += 1
            table.setdefault(p, []).append(d)
        out["even" if side == "e" else "odd"] = table
    out["clean"], out["edges"] = clean_n, total
    # The falling arc: each falling edge of E (O) after the release enters its line, the k-th
    # fall of DE (DO) after the first is that edge (O falls first, at the first input edge after
    # the release, E second). Its delay counts from the input rising crossing that made it; it
    # is clean when no code pin of its line crossed from the earlier of its entry and the exit
    # of the rising edge ahead of it to 5 ps after its own exit. The first fall after the
    # release (out of a line that was in reset until then, for O) is left out.
    for side, inp, outp in (("e", "e", "de"), ("o", "o", "do")):
        ef = edges[inp][1]
        ef = ef[ef > t_release]
        xf = edges[outp][1]
        xf = xf[xf > (ef[0] if ef.size else np.inf)]
        n = min(ef.size, xf.size)
        if n < 2:
            raise ValueError("stair: fewer than 2 falling edges through the %s line" % ("even" if side == "e" else "odd"))
        ef, xf = ef[:n], xf[:n]
        if np.any(xf <= ef) or np.any(np.diff(xf) < 0.5 * T):
            raise ValueError("stair: %s's falls do not follow %s's one for one" % (outp.upper(), inp.upper()))
        rise_exit = lines[side][1]
        ch = changes[side]
        table = {}
        for k in range(1, n):
            b = _latest_before(ref, ef[k])
            if b is None or ef[k] - b > T:
                raise ValueError("stair: no input crossing within a period before a fall of %s" % inp.upper())
            ahead = _latest_before(rise_exit, xf[k])
            start = ef[k] if ahead is None else min(ef[k], ahead)
            if np.any((ch > start) & (ch < xf[k] + 5e-12)):
                continue
            pf = _decode(w, side, xf[k], vdd)
            if pf is None:
                raise ValueError("stair: the %s code pins hold no valid code at %.4g s" % (side.upper(), xf[k]))
            table.setdefault(pf, []).append((xf[k] - b) * 1e12)
        out["even_fall" if side == "e" else "odd_fall"] = table
    # FB: the k-th rise after the first E rise is the k-th even edge.
    er, xr, tin = lines["e"]
    fbr = edges["fb"][0]
    if not _pulses_ok(fbr, edges["fb"][1], er[0], 0.5 * T):
        raise ValueError("stair: a glitch (a pulse under T/2) on FB")
    fbr = fbr[fbr > er[0]][: er.size]
    fb_line = fbr
    fb, rep = {}, []
    ch = changes["e"]
    for k in range(fbr.size):
        lag = fbr[k] - xr[k]
        if not 0 < lag < T:
            raise ValueError("stair: FB's rise %d is not within a period after DE's" % k)
        if k == 0:
            out["first_fb_ps"] = (fbr[k] - tin[k]) * 1e12
            continue
        if not _held(ch, xr[k - 1], xr[k]):
            continue
        p = _decode(w, "e", xr[k], vdd)
        fb.setdefault(p, []).append((fbr[k] - tin[k]) * 1e12)
        rep.append(lag * 1e12)
    if not rep:
        raise ValueError("stair: no clean FB edge")
    out["fb"] = fb
    out["rep"] = rep
    out["rd"] = [float(x) for x in (lines["e"][0] - lines["e"][2]) * 1e12]
    out["rd_odd"] = [float(x) for x in (lines["o"][0] - lines["o"][2]) * 1e12]
    if not figures:
        return out
    # CLK8: each rise after the release from the latest E rise.
    e_all = edges["e"][0]
    e_all = e_all[e_all > t_release]
    c8 = edges["clk8"][0]
    c8 = c8[c8 > t_release]
    lags, first = [], None
    for c in c8:
        b = _latest_before(e_all, c)
        if b is not None and c - b < T:
            lags.append((c - b) * 1e12)
            if first is None:
                first = int(np.flatnonzero(e_all == b)[0])
    if len(lags) < 2:
        raise ValueError("stair: fewer than 2 CLK8 rises after E's")
    if np.ptp(lags) > 5.0:
        raise ValueError("stair: CLK8's lag behind E spreads %.2f ps" % np.ptp(lags))
    out["div4"] = lags
    out["n0"] = 2 * first
    # CLK8's period, counted: the input rising crossings in each CLK8 period after the
    # release (every period must hold the same whole number of them).
    if c8.size < 3:
        raise ValueError("stair: fewer than 3 CLK8 rises after the release: its period is not measured")
    per = [int(np.count_nonzero((ref >= a) & (ref < b))) for a, b in zip(c8[:-1], c8[1:])]
    if min(per) != max(per) or per[0] < 2:
        raise ValueError("stair: CLK8's periods hold %d to %d input periods" % (min(per), max(per)))
    out["clk8_per"] = per
    # The detectors' latencies: FB's rise to each crossing of PD_LATE (the phase detector
    # compares at FB's rise and holds), and CMP's rise at the duty detector's pin to each
    # crossing of DD_HIGH (it compares at CMP's rise and holds); stair_figures takes the
    # median over the changes (a compare near the threshold resolves more slowly). A change
    # counts when what it compared came from held entries, as every edge of a one-run
    # staircase does: for PD_LATE the FB edge, for DD_HIGH every rise out of either line in
    # the CLK8 period before CMP's rise (the duty integrated) and a period more; a ramp's
    # compares are left out, as its delays are.
    cmp_r = measure.crossings(t, w["v(cmp)"], lvl, "rise")
    cl8 = per[0] * T

    def fb_held(b):
        k = np.flatnonzero(np.isclose(fb_line, b, rtol=0, atol=1e-15))
        return k.size > 0 and bool(held["e"][k[0]])

    def int_held(b):
        return all(bool(np.all(held[sd][(lines[sd][1] > b - cl8 - T) & (lines[sd][1] <= b)])) for sd in ("e", "o"))

    for key, pin, src, span, ok in (("pd_lat", "v(pd_late)", edges["fb"][0], T, fb_held),
                                    ("dd_lat", "v(dd_high)", cmp_r, cl8, int_held)):
        lg = []
        for e in ("rise", "fall"):
            for c in measure.crossings(t, w[pin], lvl, e):
                if c <= t_release:
                    continue
                b = _latest_before(src, c)
                if b is not None and c - b < span and ok(b):
                    lg.append((c - b) * 1e12)
        out[key] = lg
    # t_cq: CLK8's rise to PRE and INT at the analog pins, whose kit inverters drive light
    # loads as the code pins' do. CMP's inverter drives the duty detector's compare driver,
    # a heavier load, so its lag is a figure of its own (t_cmp_ps), held to the same spread.
    c8r = edges["clk8"][0]

    def lags_of(pins):
        lg = []
        for pin in pins:
            for e in ("rise", "fall"):
                for c in measure.crossings(t, w["v(%s)" % pin], lvl, e):
                    if c <= t_release:
                        continue
                    b = _latest_before(c8r, c)
                    if b is not None and c - b < T:
                        lg.append((c - b) * 1e12)
        return lg

    cq = lags_of(("pre", "int"))
    cmp_lags = lags_of(("cmp",))
    if len(cq) < 4:
        raise ValueError("stair: fewer than 4 crossings of PRE and INT after a CLK8 rise")
    if len(cmp_lags) < 2:
        raise ValueError("stair: fewer than 2 crossings of CMP after a CLK8 rise")
    if np.ptp(cq) > 10.0:
        raise ValueError("stair: CLK8 to PRE/INT spreads %.2f ps" % np.ptp(cq))
    if np.ptp(cmp_lags) > 10.0:
        raise ValueError("stair: CLK8 to CMP spreads %.2f ps" % np.ptp(cmp_lags))
    out["cq"] = cq
    out["cmp"] = cmp_lags
    if not cq_codes:
        raise ValueError("stair: no code pin crossed after a rise of E or O")
    # Every code change lands at one phase of the input period (the stepper's slots): a lag
    # that spreads more than the pins' own (the bound of PRE's and INT's) is a code change
    # elsewhere, near the receiver's and the divider's edges or a line's.
    if np.ptp(cq_codes) > 10.0:
        raise ValueError("stair: E's or O's rise to the code pins spreads %.2f ps" % np.ptp(cq_codes))
    out["cq_codes"] = cq_codes
    # t_out: a line's edge to the CKOUT edge it makes, edges clear of the other line's; each
    # arc apart: DE's rise (t_out_ps) and fall (t_out_fall_ps) to CKOUT's rises, DO's rise
    # (t_out_odd_ps) and fall (t_out_odd_fall_ps) to CKOUT's falls.
    ck_r, ck_f = edges["ckout"]
    de_all = np.sort(np.concatenate(edges["de"]))
    do_all = np.sort(np.concatenate(edges["do"]))
    sep = sep_ps * 1e-12
    out["out"] = {}
    for key, own, other, ck in (("t_out_ps", edges["de"][0], do_all, ck_r),
                                ("t_out_fall_ps", edges["de"][1], do_all, ck_r),
                                ("t_out_odd_ps", edges["do"][0], de_all, ck_f),
                                ("t_out_odd_fall_ps", edges["do"][1], de_all, ck_f)):
        lags = []
        ck_all = np.sort(np.concatenate((ck_r, ck_f)))
        for x in own[own > er[0]]:
            if np.min(np.abs(other - x)) < sep:
                continue
            # The CKOUT edge it makes: the first after it, of the expected direction, before
            # the other line's next edge and within half a period.
            later = other[other > x]
            limit = min(later[0] - x if later.size else T, 0.5 * T)
            nxt = ck_all[ck_all > x]
            if nxt.size and nxt[0] - x < limit and np.any(np.isclose(ck, nxt[0], rtol=0, atol=1e-15)):
                lags.append((nxt[0] - x) * 1e12)
        out["out"][key] = lags
    return out


OUT_KEYS = ("t_out_ps", "t_out_fall_ps", "t_out_odd_ps", "t_out_odd_fall_ps")


def stair_figures(raw, strict=True):
    """The figures of a staircase run (or of its pieces pooled, merge_pieces) from
    stair_edges's lists: the per-position dicts and first edges as they are, and

      t_rd_ps, t_rd_odd_ps (means of rd, rd_odd), t_rep_ps (of rep), and with figures:
      t_div4_ps (of div4), n0, clk8_cycles and clk8_periods_n (the periods' count and how many),
      pd_latency_ps, dd_latency_ps (medians; _max_ps, _n beside them), t_cq_ps and
      t_cq_spread_ps (mean and spread of cq), t_cmp_ps, t_cq_codes_ps, and t_out_ps,
      t_out_fall_ps, t_out_odd_ps, t_out_odd_fall_ps (means, _n beside them).

    A figure that needs what the lists may lack (a detector's change for its latency, three
    clear edges for each t_out arc): strict raises ValueError without it, else it is left out
    of the result; dd_latency_ps is left out either way (CROSS_CHECK_LATENCY). Every bound of stair_edges applies again (the lists may be pooled): CLK8's
    lag and periods, PRE's and INT's and CMP's lags."""
    out = {k: raw[k] for k in ("even", "odd", "even_fall", "odd_fall", "fb", "first_even_ps",
                               "first_odd_ps", "first_fb_ps", "dmin_ps", "clean", "edges")}
    if not raw["rep"]:
        raise ValueError("stair: no clean FB edge")
    out["t_rep_ps"] = float(np.mean(raw["rep"]))
    out["t_rd_ps"] = float(np.mean(raw["rd"]))
    out["t_rd_odd_ps"] = float(np.mean(raw["rd_odd"]))
    if not raw["figures"]:
        return out
    lags = raw["div4"]
    if len(lags) < 2:
        raise ValueError("stair: fewer than 2 CLK8 rises after E's")
    if np.ptp(lags) > 5.0:
        raise ValueError("stair: CLK8's lag behind E spreads %.2f ps" % np.ptp(lags))
    out["t_div4_ps"] = float(np.mean(lags))
    out["n0"] = raw["n0"]
    per = raw["clk8_per"]
    if not per:
        raise ValueError("stair: fewer than 3 CLK8 rises after the release: its period is not measured")
    if min(per) != max(per) or per[0] < 2:
        raise ValueError("stair: CLK8's periods hold %d to %d input periods" % (min(per), max(per)))
    out["clk8_cycles"] = per[0]
    out["clk8_periods_n"] = len(per)
    for key, name in (("pd_lat", "PD_LATE"), ("dd_lat", "DD_HIGH")):
        lg = raw[key]
        fig = key.replace("_lat", "_latency")
        if not lg:
            if strict and fig + "_ps" not in CROSS_CHECK_LATENCY:
                raise ValueError("stair: %s did not change after the release: its latency is not measured" % name)
            continue
        out[fig + "_ps"] = float(np.median(lg))
        out[fig + "_max_ps"] = float(np.max(lg))
        out[fig + "_n"] = len(lg)
    cq, cmp_lags = raw["cq"], raw["cmp"]
    if len(cq) < 4:
        raise ValueError("stair: fewer than 4 crossings of PRE and INT after a CLK8 rise")
    if len(cmp_lags) < 2:
        raise ValueError("stair: fewer than 2 crossings of CMP after a CLK8 rise")
    if np.ptp(cq) > 10.0:
        raise ValueError("stair: CLK8 to PRE/INT spreads %.2f ps" % np.ptp(cq))
    if np.ptp(cmp_lags) > 10.0:
        raise ValueError("stair: CLK8 to CMP spreads %.2f ps" % np.ptp(cmp_lags))
    out["t_cq_ps"] = float(np.mean(cq))
    out["t_cq_spread_ps"] = float(np.ptp(cq))
    out["t_cmp_ps"] = float(np.mean(cmp_lags))
    if not raw["cq_codes"]:
        raise ValueError("stair: no code pin crossed after a rise of E or O")
    out["t_cq_codes_ps"] = float(np.mean(raw["cq_codes"]))
    for key in OUT_KEYS:
        lags = raw["out"][key]
        if len(lags) < 3:
            if strict:
                raise ValueError("stair: fewer than 3 clear edges for %s" % key)
            continue
        out[key] = float(np.mean(lags))
        out[key.replace("_ps", "_n")] = len(lags)
    return out


def stair_analysis(w, period_ps, t_release, vdd, sep_ps=60.0, figures=True):
    """The figures of one staircase run of the analog top (benches/lib/calib.tcl): stair_edges
    and stair_figures (strict: every figure or ValueError). Returns stair_figures's dict: the
    per-position dicts even, odd, even_fall, odd_fall, fb ({P: [delays ps]}), first_even_ps,
    first_odd_ps, first_fb_ps, t_rd_ps, t_rd_odd_ps, t_rep_ps, dmin_ps, clean, edges, and with
    figures t_div4_ps, n0, clk8_cycles, clk8_periods_n, pd_latency_ps, dd_latency_ps (where
    DD_HIGH changed: CROSS_CHECK_LATENCY; with _max_ps, _n), t_cq_ps, t_cq_spread_ps, t_cmp_ps, t_cq_codes_ps, t_out_ps, t_out_fall_ps,
    t_out_odd_ps, t_out_odd_fall_ps (with _n). Raises ValueError when an edge, a pin or a
    figure is missing, a code is invalid, a glitch shows."""
    return stair_figures(stair_edges(w, period_ps, t_release, vdd, sep_ps, figures), strict=True)


# ---- the staircase in pieces ----------------------------------------------------------------
# The calibration runs its staircase as pieces side by side (benches/lib/calib.tcl): each an
# ngspice run of the same deck with its own part of the stepper's lists. Every figure comes
# from the pieces that hold what it needs, their lists pooled as one run's would be; a fixed
# figure given by two pieces or more must agree across them as closely as one run holds that
# figure's own edges: counts exactly; the lags of the pins the stepper drives through the
# bridges and kit inverters (t_cq, t_cmp, t_cq_codes: CLK8, or E's and O's rises, to the pins)
# within the 10 ps their lags may spread in one run (at tt CMP's three lags in a piece spread
# 2.6 ps, its load the duty detector's compare driver), CLK8's lag behind E (t_div4) within
# its 5 ps; every other delay, through the receiver, the divider, the lines, the replica or the
# XOR and buffer, within the bound the staircase holds one position's clean edges to
# (max_spread_ps, 1.5 ps by default: one delay read on other edges). The detectors' latencies are medians over their changes,
# each change a compare of its own whose latency depends on how far from the threshold it
# falls and on its direction (at tt the phase detector's four changes in the one-run staircase
# read 22.5 to 34.5 ps): two pieces' medians are not one delay read twice and are not held to
# each other; the changes of every piece that has one are pooled and the median taken over
# them all, as one run takes it over its own.
POOLED = ("rd", "rd_odd", "rep", "div4", "clk8_per", "cq", "cmp", "cq_codes")
DELAY_FIGURES = ("t_rd_ps", "t_rd_odd_ps", "t_rep_ps", "t_div4_ps", "t_cq_ps", "t_cmp_ps",
                 "t_cq_codes_ps") + OUT_KEYS + ("first_even_ps", "first_odd_ps", "first_fb_ps")
COUNT_FIGURES = ("n0", "clk8_cycles")
# The agreement bounds (ps) that are one run's own spread bounds, not a position's.
AGREE_PS = {"t_cq_ps": 10.0, "t_cmp_ps": 10.0, "t_cq_codes_ps": 10.0, "t_div4_ps": 5.0}
LATENCY_FIGURES = ("pd_latency_ps", "dd_latency_ps")
# DD_HIGH's latency in the staircase is a cross-check only: whether DD_HIGH changes there at
# all depends on the duties the staircase happens to hold (at ff with CLK8 at 16 input periods
# its one compare left it as it was). The model's dd_latency comes from the duty detector's own
# nominal run (benches/dd_offset.tcl -nominal-only 1, tadlo.calrec), whose compares decide
# both ways; the staircase gives it where a piece has a change (printed as
# dd_latency_stair_ps), and its absence is no error.
CROSS_CHECK_LATENCY = ("dd_latency_ps",)


def position_spreads(res, max_spread_ps=1.5):
    """{P: the larger spread of the two lines' clean edges at P} over res's even and odd
    dicts; raises ValueError when one exceeds max_spread_ps."""
    spread = {}
    for src in (res["even"], res["odd"]):
        for p, v in src.items():
            s = float(np.ptp(v)) if len(v) > 1 else 0.0
            spread[p] = max(spread.get(p, 0.0), s)
            if s > max_spread_ps:
                raise ValueError("stair: the clean edges at P = %d spread %.2f ps" % (p, s))
    return spread


def merge_pieces(raws, max_spread_ps=1.5):
    """The staircase's pieces (stair_edges's dicts, in any order) as one run: returns
    (figures, by_piece, sources). figures: stair_figures's dict (strict) on the pooled lists;
    by_piece: {figure: [(piece, value)]}, each piece's own value of each fixed figure it gives
    (pieces counted from 1 in the order given); sources: {(line, P): [pieces]} for the
    per-position dicts (line even, odd, even_fall, odd_fall, fb).

    Checks, each a ValueError: at least one piece, all made with the same figures flag; every
    piece's own bounds (stair_edges, stair_figures, the spread of a position's clean edges); a
    position that both lines hold must be held by both in one piece (the lines' difference
    there, dm, comes from one run); every figure given by some piece (a detector's latency
    needs a change at held entries, each t_out arc three clear edges: only the pieces that give
    a figure pool their lists for it); the pieces that give a count must give the same, those
    that give a delay must agree within its bound (AGREE_PS, else max_spread_ps; not the
    latencies' medians: see above); and the pooled lists meet every bound of stair_figures."""
    raws = list(raws)
    if not raws:
        raise ValueError("stair: no piece")
    figs_flag = {bool(r["figures"]) for r in raws}
    if len(figs_flag) != 1:
        raise ValueError("stair: pieces of a staircase and of a lock staircase mixed")
    figures = figs_flag.pop()
    own = []
    for i, r in enumerate(raws, 1):
        try:
            f = stair_figures(r, strict=False)
            position_spreads(f, max_spread_ps)
        except ValueError as e:
            raise ValueError("piece %d: %s" % (i, e))
        own.append(f)
    merged = {"figures": figures}
    sources = {}
    for line in ("even", "odd", "even_fall", "odd_fall", "fb"):
        d = {}
        for i, r in enumerate(raws, 1):
            for p, v in r[line].items():
                d.setdefault(p, []).extend(v)
                sources.setdefault((line, p), []).append(i)
        merged[line] = d
    for p in sorted(set(merged["even"]) & set(merged["odd"])):
        if not any(p in r["even"] and p in r["odd"] for r in raws):
            raise ValueError("stair: P = %d is held by the even line and the odd line in different pieces only: "
                             "the lines' difference there needs both in one" % p)
    by_piece = {}
    keys = DELAY_FIGURES + (COUNT_FIGURES + LATENCY_FIGURES if figures else ())
    for k in keys:
        if not figures and k not in ("first_even_ps", "first_odd_ps", "first_fb_ps", "t_rd_ps",
                                     "t_rd_odd_ps", "t_rep_ps"):
            continue
        vals = [(i, f[k]) for i, f in enumerate(own, 1) if k in f]
        if not vals and k in CROSS_CHECK_LATENCY:
            continue
        if not vals:
            raise ValueError("stair: no piece gives %s" % k)
        by_piece[k] = vals
        v = [x for _, x in vals]
        if k in LATENCY_FIGURES:
            continue
        if k in COUNT_FIGURES:
            if len(set(v)) != 1:
                raise ValueError("stair: the pieces disagree on %s: %s"
                                 % (k, ", ".join("piece %d %d" % iv for iv in vals)))
        elif max(v) - min(v) > AGREE_PS.get(k, max_spread_ps):
            raise ValueError("stair: the pieces disagree on %s by %.2f ps (over %.2f): %s"
                             % (k, max(v) - min(v), AGREE_PS.get(k, max_spread_ps),
                                ", ".join("piece %d %.4f" % iv for iv in vals)))
    for k in ("first_even_ps", "first_odd_ps", "first_fb_ps"):
        merged[k] = float(np.mean([f[k] for f in own]))
    merged["dmin_ps"] = min(r["dmin_ps"] for r in raws)
    merged["clean"] = sum(r["clean"] for r in raws)
    merged["edges"] = sum(r["edges"] for r in raws)
    for k in POOLED:
        if k in raws[0]:
            merged[k] = [x for r in raws for x in r[k]]
    if figures:
        merged["n0"] = raws[0]["n0"]
        # The figures that need what a piece may lack: the lists of the pieces that give them.
        for key, fig in (("pd_lat", "pd_latency_ps"), ("dd_lat", "dd_latency_ps")):
            give = {i for i, _ in by_piece.get(fig, [])}
            merged[key] = [x for i, r in enumerate(raws, 1) if i in give for x in r[key]]
        merged["out"] = {}
        for key in OUT_KEYS:
            give = {i for i, _ in by_piece[key]}
            merged["out"][key] = [x for i, r in enumerate(raws, 1) if i in give for x in r["out"][key]]
    return stair_figures(merged, strict=True), by_piece, sources


def stair_table(res, max_spread_ps=1.5):
    """From stair_analysis's result: the even line's whole FB delays per position and dm.

    dm(P) = mean odd delay - mean even delay (input crossing to the line's output rise) at the
    positions both lines measured. A position measured by the odd line alone enters the table
    as its odd delay less dm (interpolated between those positions, held beyond them) plus
    the even line's input-to-FB excess (FB - DE, t_rep). Returns (table {P: delay_ps},
    dm_line_ps {P: dm}, spread_ps {P: spread of the clean edges}). Raises ValueError with no
    common position, or a position whose clean edges spread by more than max_spread_ps."""
    ev, od, fb = res["even"], res["odd"], res["fb"]
    spread = position_spreads(res, max_spread_ps)
    common = sorted(set(ev) & set(od))
    if not common:
        raise ValueError("stair: no position measured by both lines: dm unknown")
    dm = {p: float(np.mean(od[p]) - np.mean(ev[p])) for p in common}
    table = {p: float(np.mean(v)) for p, v in fb.items()}
    for p in sorted(set(od) - set(fb)):
        d = float(np.interp(p, common, [dm[q] for q in common]))
        table[p] = float(np.mean(od[p])) - d + res["t_rep_ps"]
    return table, dm, spread


def odd_line_table(res):
    """The odd line's own delays (ps, input rising crossing to DO's rise) at every position it
    measured (the mean of its clean edges), and below its lowest one the even line's delays
    plus the odd line's excess at the lowest position both measured (the staircase keeps the
    odd line above the even one). Returns ({P: delay}, {P: source}). Raises ValueError when
    a position below the odd line's first is missing from the even line or no position is
    common."""
    ev, od = res["even"], res["odd"]
    if not od:
        raise ValueError("stair: no clean edge of the odd line")
    common = sorted(set(ev) & set(od))
    if not common:
        raise ValueError("stair: no position measured by both lines")
    table = {p: float(np.mean(v)) for p, v in od.items()}
    src = {p: "odd line, %d clean edges" % len(v) for p, v in od.items()}
    q = common[0]
    exc = float(np.mean(od[q]) - np.mean(ev[q]))
    for p in sorted(ev):
        if p < min(od):
            table[p] = float(np.mean(ev[p])) + exc
            src[p] = "even line + the odd line's excess at %d (%.3f ps)" % (q, exc)
    return table, src


def arc_skews(res):
    """Each path's falling arc less its rising arc, from stair_analysis's result (ps): the
    line's (input rising crossing to the line's falling output less to its rising output, at
    the positions where both arcs have clean edges: their mean) plus the XOR and buffer's
    (the falling edge's arc to CKOUT less the rising edge's). Returns {'e': ..., 'o': ...},
    each a dict with skew_ps (the model's skew_e / skew_o), line_ps, line_spread_ps (over the
    positions), xor_ps and positions (how many). Raises ValueError when a line has no position
    with both arcs clean."""
    out = {}
    for side, rk, fk, tr, tf in (("e", "even", "even_fall", "t_out_ps", "t_out_fall_ps"),
                                 ("o", "odd", "odd_fall", "t_out_odd_ps", "t_out_odd_fall_ps")):
        rise, fall = res[rk], res[fk]
        common = sorted(set(rise) & set(fall))
        if not common:
            raise ValueError("stair: no position of the %s line with clean rising and falling edges: "
                             "its arcs' skew unknown" % rk)
        d = np.array([np.mean(fall[p]) - np.mean(rise[p]) for p in common])
        xor = res[tf] - res[tr]
        out[side] = {"skew_ps": float(d.mean() + xor), "line_ps": float(d.mean()),
                     "line_spread_ps": float(np.ptp(d)), "xor_ps": float(xor), "positions": len(common)}
    return out


def _pieces_edges(ws, period_ps, t_release, vdd, figures):
    """stair_edges of each piece's waves, an error naming its piece (counted from 1)."""
    raws = []
    for i, w in enumerate(ws, 1):
        try:
            raws.append(stair_edges(w, period_ps, t_release, vdd, figures=figures))
        except ValueError as e:
            raise ValueError("piece %d: %s" % (i, e) if len(ws) > 1 else str(e))
    return raws


def _note(sources, lines, p, n):
    """', piece N' or ', pieces N+M': where the row's edges come from (with n > 1 pieces)."""
    if n < 2:
        return ""
    src = sorted({i for line in lines for i in sources.get((line, p), [])})
    return ", piece%s %s" % ("s" if len(src) > 1 else "", "+".join(str(i) for i in src))


def _print_by_piece(by_piece, n):
    """Each piece's own value of each fixed figure, as 'piece N: name = value' lines."""
    if n < 2:
        return
    for k, vals in by_piece.items():
        for i, v in vals:
            print("piece %d: %s = %s" % (i, k, ("%d" % v) if k in COUNT_FIGURES else ("%.4f" % v)))


class StairRecord:
    """What print_stair and print_lock_stair printed, as numbers: every value exactly as its
    line shows it (the printed digits read back), so that a calibration record made from it
    holds what the bench printed. rows {P: (ps, note, pieces, line)} of the FB table, odd
    {P: (ps, note, pieces, line)} of the odd line's own table (line: the line whose edges gave
    the row, even or odd; pieces: those that hold them), fixed {name: value} of every other
    figure printed once (counts as int), given {name: pieces} for the fixed figures that
    pieces give; pieces are counted from 1 in the order of the waves."""

    def __init__(self):
        self.rows, self.odd, self.fixed, self.given = {}, {}, {}, {}

    def fig(self, name, text):
        self.fixed[name] = int(text) if re.fullmatch(r"-?\d+", text) else float(text)
        return text


def _row_pieces(sources, lines, p):
    return sorted({i for line in lines for i in sources.get((line, p), [])})


def print_stair(ws, period_ps, t_release, vdd, max_spread_ps=1.5, rec=None):
    """Prints the figures of a staircase, one run or its pieces (a list of waves, each a
    piece; merge_pieces), as 'name = value' lines. With pieces, each row notes the piece its
    edges come from, each fixed figure notes the pieces that give it and their spread, and
    each piece's own values follow as 'piece N: name = value' lines. rec: a StairRecord to
    fill with the printed figures."""
    if isinstance(ws, dict):
        ws = [ws]
    n = len(ws)
    rec = StairRecord() if rec is None else rec
    fig = rec.fig
    res, by_piece, sources = merge_pieces(_pieces_edges(ws, period_ps, t_release, vdd, True), max_spread_ps)
    table, dm, spread = stair_table(res, max_spread_ps)
    for p in sorted(table):
        src = "even" if p in res["fb"] else "odd"
        lines = ("fb",) if src == "even" else ("odd",)
        note = "%s line, %d clean edges, spread %.3f ps%s" % (
            src, len((res["fb"] if src == "even" else res["odd"])[p]), spread[p], _note(sources, lines, p, n))
        v = "%.4f" % table[p]
        print("fb_delay_ps(%d) = %s   # %s" % (p, v, note))
        rec.rows[p] = (float(v), note, _row_pieces(sources, lines, p), src)
    for p in sorted(dm):
        print("dm_line_ps(%d) = %.4f%s" % (p, dm[p], ("   #" + _note(sources, ("even", "odd"), p, n)[1:]) if n > 1 else ""))
    dm_line = float(np.mean(list(dm.values())))
    print("dm_line_ps = %s" % fig("dm_line_ps", "%.4f" % dm_line))
    print("dm_line_spread_ps = %s" % fig("dm_line_spread_ps", "%.4f" % float(np.ptp(list(dm.values())))))

    def given(k):
        if k in by_piece:
            rec.given[k if k != "t_cq_ps" else "t_cq_stair_ps"] = [i for i, _ in by_piece[k]]
        if n < 2 or k not in by_piece:
            return ""
        v = [x for _, x in by_piece[k]]
        src = "   # pieces %s" % " ".join(str(i) for i, _ in by_piece[k])
        return src if k in COUNT_FIGURES else src + ", spread %.3f ps" % (max(v) - min(v))

    for k in ("t_rd_ps", "t_rd_odd_ps", "t_rep_ps", "t_div4_ps", "t_cq_ps", "t_cq_spread_ps",
              "t_cmp_ps", "t_cq_codes_ps", "t_out_ps", "t_out_fall_ps", "t_out_odd_ps",
              "t_out_odd_fall_ps", "first_fb_ps", "dmin_ps"):
        # t_cq: this run's CLK8 to PRE/INT, at the stepper's own d_cosim delay
        name = "t_cq_stair_ps" if k == "t_cq_ps" else k
        print("%s = %s%s" % (name, fig(name, "%.4f" % res[k]), given(k)))
    # The model's dm: the odd path's extra delay to CKOUT at equal codes (its line's, and
    # its arc through the XOR and buffer against the even line's).
    print("dm_equal_codes_ps = %s" % fig("dm_equal_codes_ps", "%.4f" % (dm_line + res["t_out_odd_ps"] - res["t_out_ps"])))
    # The odd line's own table, measured (the model's D_O), and with it the model's dm: only
    # the odd arc's excess through the XOR and buffer (DO to CKOUT's fall less DE to its rise).
    odd, src = odd_line_table(res)
    for p in sorted(odd):
        own = p in res["odd"]
        v = "%.4f" % odd[p]
        print("odd_delay_ps(%d) = %s   # %s%s" % (p, v, src[p], _note(sources, ("odd",), p, n) if own else ""))
        rec.odd[p] = (float(v), src[p] + (_note(sources, ("odd",), p, n) if own else ""),
                      _row_pieces(sources, ("odd",) if own else ("even",), p), "odd" if own else "even")
    print("dm_ps = %s" % fig("dm_ps", "%.4f" % (res["t_out_odd_ps"] - res["t_out_ps"])))
    for k in OUT_KEYS:
        given(k)
    rec.given["dm_ps"] = sorted(set(rec.given["t_out_ps"]) | set(rec.given["t_out_odd_ps"]))
    # Each path's falling arc against its rising one (the model's skew_e, skew_o): CKOUT's
    # edges alternate between the two arcs from one input edge to the next.
    for side, sk in sorted(arc_skews(res).items()):
        name = "skew_%s_ps" % side
        print("%s = %s   # line %.3f ps (spread %.3f ps over %d positions), XOR and buffer %.3f ps"
              % (name, fig(name, "%.4f" % sk["skew_ps"]), sk["line_ps"], sk["line_spread_ps"], sk["positions"], sk["xor_ps"]))
        rk, fk, tr, tf = (("even", "even_fall", "t_out_ps", "t_out_fall_ps") if side == "e" else
                          ("odd", "odd_fall", "t_out_odd_ps", "t_out_odd_fall_ps"))
        rec.given[name] = sorted({i for p in set(res[rk]) & set(res[fk]) for line in (rk, fk)
                                  for i in sources.get((line, p), [])} | set(rec.given[tr]) | set(rec.given[tf]))
    print("n0 = %s%s" % (fig("n0", "%d" % res["n0"]), given("n0")))
    given("clk8_cycles")
    print("clk8_cycles = %s   # input periods in each of %d CLK8 periods%s"
          % (fig("clk8_cycles", "%d" % res["clk8_cycles"]), res["clk8_periods_n"],
             (", pieces %s" % " ".join(str(i) for i, _ in by_piece["clk8_cycles"])) if n > 1 else ""))
    for k in ("pd_latency", "dd_latency"):
        # DD_HIGH's, a cross-check (CROSS_CHECK_LATENCY), is printed as dd_latency_stair_ps
        # where the staircase has a change, and noted where it has none.
        name = k + ("_stair_ps" if k + "_ps" in CROSS_CHECK_LATENCY else "_ps")
        if k + "_ps" not in res:
            print("# %s: not measured, DD_HIGH did not change after the release at held entries "
                  "(the model's dd_latency_ps comes from the duty detector's nominal run)" % name)
            continue
        note = ""
        given(k + "_ps")
        if n > 1:
            v = [x for _, x in by_piece[k + "_ps"]]
            note = ", pieces %s (their medians %.3f to %.3f ps, compares of their own)" % (
                " ".join(str(i) for i, _ in by_piece[k + "_ps"]), min(v), max(v))
        print("%s = %s   # median of %d changes, longest %.3f ps%s"
              % (name, fig(name, "%.4f" % res[k + "_ps"]), res[k + "_n"], res[k + "_max_ps"], note))
    print("clean_edges = %d of %d" % (res["clean"], res["edges"]))
    if n > 1:
        print("pieces = %d" % n)
    _print_by_piece(by_piece, n)
    return res, table


def lock_stair_rows(res, max_spread_ps=1.5):
    """From stair_analysis's result on a lock staircase (each line stepped through positions
    near its own lock, the two lines far apart): the even line's whole FB delays per position
    (from FB) and the odd line's own delays (input rising crossing to DO's rise), each line's
    positions only. Returns (fb {P: ps}, odd {P: ps}, spread {(line, P): ps}). Raises
    ValueError when a line has no clean edge or a position's clean edges spread by more than
    max_spread_ps."""
    spread = {}
    for name, src in (("even", res["even"]), ("odd", res["odd"])):
        if not src:
            raise ValueError("stair: no clean edge of the %s line" % name)
        for p, v in src.items():
            sp = float(np.ptp(v)) if len(v) > 1 else 0.0
            if sp > max_spread_ps:
                raise ValueError("stair: the clean edges at P = %d (%s line) spread %.2f ps" % (p, name, sp))
            spread[(name, p)] = sp
    if not res["fb"]:
        raise ValueError("stair: no clean FB edge")
    fb = {p: float(np.mean(v)) for p, v in res["fb"].items()}
    odd = {p: float(np.mean(v)) for p, v in res["odd"].items()}
    return fb, odd, spread


def print_lock_stair(ws, period_ps, t_release, vdd, max_spread_ps=1.5, rec=None):
    """Prints a lock staircase's rows (lock_stair_rows), of one run or of its pieces (a list of
    waves; merge_pieces, and lock_stair_rows on each piece too), as 'fb_delay_ps(P) = ...' and
    'odd_delay_ps(P) = ...' lines, and its clean edges. rec: a StairRecord to fill with the
    printed rows."""
    if isinstance(ws, dict):
        ws = [ws]
    n = len(ws)
    rec = StairRecord() if rec is None else rec
    raws = _pieces_edges(ws, period_ps, t_release, vdd, False)
    for i, r in enumerate(raws, 1):
        try:
            lock_stair_rows(stair_figures(r, strict=False), max_spread_ps)
        except ValueError as e:
            raise ValueError("piece %d: %s" % (i, e) if n > 1 else str(e))
    res, by_piece, sources = merge_pieces(raws, max_spread_ps)
    fb, odd, spread = lock_stair_rows(res, max_spread_ps)
    for p in sorted(fb):
        v = "%.4f" % fb[p]
        note = "even line, %d clean edges, spread %.3f ps%s" % (
            len(res["fb"][p]), spread[("even", p)], _note(sources, ("fb",), p, n))
        print("fb_delay_ps(%d) = %s   # %s" % (p, v, note))
        rec.rows[p] = (float(v), note, _row_pieces(sources, ("fb",), p), "even")
    for p in sorted(odd):
        v = "%.4f" % odd[p]
        note = "odd line, %d clean edges, spread %.3f ps%s" % (
            len(res["odd"][p]), spread[("odd", p)], _note(sources, ("odd",), p, n))
        print("odd_delay_ps(%d) = %s   # %s" % (p, v, note))
        rec.odd[p] = (float(v), note, _row_pieces(sources, ("odd",), p), "odd")
    print("clean_edges = %d of %d" % (res["clean"], res["edges"]))
    if n > 1:
        print("pieces = %d" % n)
    _print_by_piece(by_piece, n)
    return fb, odd


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="tadlo.loopcal")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("fb-delay")
    a.add_argument("--waves", required=True)
    a.add_argument("--period-ps", type=float, required=True)
    a.add_argument("--skip-cycles", type=int, default=0)
    a.add_argument("--after-ns", type=float, default=None,
                   help="also the whole delay, from the first E rise after this time (needs "
                        "v(xdut.e)); the steady delay is then taken after that first edge")
    a.add_argument("--fixed", action="store_true",
                   help="also the fixed delays t_rd, t_rep and t_div4 (needs v(xdut.de), v(clk8))")
    st = sub.add_parser("stair", help="the figures of a staircase, one run or its pieces (benches/lib/calib.tcl)")
    st.add_argument("--waves", required=True, action="append",
                    help="a run's waves; given again for each further piece of the staircase")
    st.add_argument("--period-ps", type=float, required=True)
    st.add_argument("--release-ns", type=float, required=True, help="the reset's release")
    st.add_argument("--vdd", type=float, required=True)
    st.add_argument("--max-spread-ps", type=float, default=1.5,
                    help="largest spread of the clean edges of one position (the first edge after a step against the held ones)")
    sl = sub.add_parser("stair-lock", help="the rows of a lock staircase, one run or its pieces (benches/lib/calib.tcl)")
    sl.add_argument("--waves", required=True, action="append",
                    help="a run's waves; given again for each further piece")
    sl.add_argument("--period-ps", type=float, required=True)
    sl.add_argument("--release-ns", type=float, required=True, help="the reset's release")
    sl.add_argument("--vdd", type=float, required=True)
    sl.add_argument("--max-spread-ps", type=float, default=1.5)
    b = sub.add_parser("solve")
    b.add_argument("--period-ps", type=float, required=True)
    b.add_argument("--table", required=True, help="P,D,P,D,...: the even loop's FB delays")
    b.add_argument("--whole", action="store_true", help="the table's delays are whole (not modulo T)")
    b.add_argument("--odd-table", default=None, help="P,D,...: the odd line's own delays, input to its output")
    b.add_argument("--odd-offset-ps", type=float, default=0.0,
                   help="added to the odd table to put it in FB's frame (t_rep + the odd arc's excess)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "fb-delay":
            w = waves.read(args.waves)
            for name in ("v(ckp)", "v(ckn)", "v(xdut.fb)"):
                if name not in w:
                    raise ValueError("fb-delay: no vector %s in %s" % (name, args.waves))
            first = None
            if args.after_ns is not None:
                if "v(xdut.e)" not in w:
                    raise ValueError("fb-delay: no vector v(xdut.e) in %s" % args.waves)
                # the first edge after reset is slower by some ps: the steady delay is
                # taken on the FB rises after it
                first = first_edge(w["time"], w["v(ckp)"], w["v(ckn)"], w["v(xdut.e)"],
                                   w["v(xdut.fb)"], args.after_ns * 1e-9)
            d = fb_delay_ps(w["time"], w["v(ckp)"], w["v(ckn)"], w["v(xdut.fb)"],
                            args.period_ps, args.skip_cycles,
                            after=None if first is None else first[1])
            print("fb_delay_ps = %.4f" % d)
            if first is not None:
                print("first_delay_ps = %.4f" % first[0])
                print("whole_delay_ps = %.4f" % whole_delay_ps(d, first[0], args.period_ps))
            if args.fixed:
                for name in ("v(xdut.e)", "v(xdut.de)", "v(clk8)"):
                    if name not in w:
                        raise ValueError("fb-delay: no vector %s in %s" % (name, args.waves))
                if first is None:
                    raise ValueError("fb-delay: --fixed needs --after-ns")
                vdd = float(np.max(w["v(xdut.fb)"]))
                fx = fixed_delays_ps(w["time"], w["v(ckp)"], w["v(ckn)"], w["v(xdut.e)"],
                                     w["v(xdut.de)"], w["v(xdut.fb)"], w["v(clk8)"],
                                     args.after_ns * 1e-9, vdd, after_line=first[1] - 1e-12)
                for k in ("t_rd_ps", "t_rep_ps", "t_div4_ps"):
                    print("%s = %.4f" % (k, fx[k]))
        elif args.cmd == "stair":
            print_stair([waves.read(x) for x in args.waves], args.period_ps, args.release_ns * 1e-9,
                        args.vdd, args.max_spread_ps)
        elif args.cmd == "stair-lock":
            print_lock_stair([waves.read(x) for x in args.waves], args.period_ps, args.release_ns * 1e-9,
                             args.vdd, args.max_spread_ps)
        else:
            vals = [float(x) for x in args.table.split(",")]
            if len(vals) % 2 or not vals:
                raise ValueError("solve: the table needs pairs P,D")
            table = [(int(vals[i]), vals[i + 1]) for i in range(0, len(vals), 2)]
            odd = None
            if args.odd_table is not None:
                ov = [float(x) for x in args.odd_table.split(",")]
                if len(ov) % 2 or not ov:
                    raise ValueError("solve: the odd table needs pairs P,D")
                odd = [(int(ov[i]), ov[i + 1]) for i in range(0, len(ov), 2)]
            pe, po, n = solve(table, args.period_ps, odd, args.odd_offset_ps, args.whole)
            print("pos_even = %d\npos_odd = %d\nperiods = %d" % (pe, po, n))
    except (ValueError, OSError, KeyError, measure.MeasureError) as e:
        print("tadlo.loopcal: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
