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
    python3 -m tadlo.loopcal solve --period-ps T --table P1,D1,P2,D2,...

Units: ps for delays and periods, positions are controller steps (0..368).
"""

import argparse
import sys

import numpy as np

from tadlo import measure, waves

TOP = 368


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


def solve(table, period_ps):
    """Return (P_E, P_O, N): the even and odd lock positions, and the even's N."""
    pos, dl = unwrap(table, period_ps)
    if np.any(np.diff(dl) <= 0):
        raise ValueError("solve: the delay does not rise with the position")
    n = int(np.ceil(dl[0] / period_ps - 1e-9))
    if n < 1:
        n = 1
    while True:
        target = n * period_ps
        if target > dl[-1]:
            raise ValueError("solve: no even lock position in range (needs %.1f ps, top %.1f ps)"
                             % (target, dl[-1]))
        pe = float(np.interp(target, dl, pos))
        target_o = target + period_ps / 2.0
        if target_o <= dl[-1]:
            po = float(np.interp(target_o, dl, pos))
            return int(round(pe)), int(round(po)), n
        raise ValueError("solve: the odd lock position lies beyond the line's span "
                         "(needs %.1f ps, top %.1f ps)" % (target_o, dl[-1]))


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
    b = sub.add_parser("solve")
    b.add_argument("--period-ps", type=float, required=True)
    b.add_argument("--table", required=True)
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
        else:
            vals = [float(x) for x in args.table.split(",")]
            if len(vals) % 2 or not vals:
                raise ValueError("solve: the table needs pairs P,D")
            table = [(int(vals[i]), vals[i + 1]) for i in range(0, len(vals), 2)]
            pe, po, n = solve(table, args.period_ps)
            print("pos_even = %d\npos_odd = %d\nperiods = %d" % (pe, po, n))
    except (ValueError, OSError, KeyError) as e:
        print("tadlo.loopcal: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
