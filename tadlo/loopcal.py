"""Calibration of the loop bench: where the lines lock, from open-loop runs.

The bench runs the whole analog top with the line codes held at a position P and measures
the delay from the input's rising crossing to the feedback clock FB's rising edge,
D(P) = T_rcv + T_div2 + T_line(P) + T_replica, known modulo the input period T.

The even lock position solves the loop equation D(P_E) = N x T for the smallest whole N
reachable; the odd one solves D(P_O) = D(P_E) + T/2, since both lines are the same cell and
the odd line must lag the even one by half an input period.

    python3 -m tadlo.loopcal fb-delay --waves FILE --period-ps T [--skip-cycles N]
    python3 -m tadlo.loopcal solve --period-ps T --table P1,D1,P2,D2,...

Units: ps for delays and periods, positions are controller steps (0..368).
"""

import argparse
import sys

import numpy as np

from tadlo import measure, waves

TOP = 368


def fb_delay_ps(t, ckp, ckn, fb, period_ps, skip_cycles=0, vdd=None):
    """Mean delay (ps, in [0, T)) from the latest input rising crossing to each FB rise.

    FB is a half-rate clock: each of its rising edges is matched to the input rising
    crossing that came last before it. The first skip_cycles input periods are left out
    (start-up). Raises ValueError if there are too few edges or the delays spread by
    more than 5 ps (the line was not in a steady state).
    """
    if vdd is None:
        vdd = float(np.max(fb))
    ref = measure.input_edges(t, ckp, ckn, "rise")
    fbr = measure.crossings(t, fb, vdd / 2.0, "rise")
    t0 = t[0] + skip_cycles * period_ps * 1e-12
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
            d = fb_delay_ps(w["time"], w["v(ckp)"], w["v(ckn)"], w["v(xdut.fb)"],
                            args.period_ps, args.skip_cycles)
            print("fb_delay_ps = %.4f" % d)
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
