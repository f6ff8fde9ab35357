"""A line's headroom about a lock position: how far the even line can still shorten and
lengthen from there, in ps of the line's own delay.

    below = D(P) - D(0)      (room for the path to grow slower: the line shortens)
    above = D(top) - D(P)    (room for the path to grow faster: the line lengthens)

with D the line's delay table (position -> ps) and top its last position. The table must hold
every position from 0 to its top (the lock position among them) with finite delays that do not
fall as the position rises; anything else raises HeadroomError, never a figure.
"""

from __future__ import annotations

import math


class HeadroomError(ValueError):
    """A delay table or lock position that gives no headroom figure."""


def _table(table):
    if isinstance(table, dict):
        items = list(table.items())
    else:
        try:
            items = [tuple(row) for row in table]
        except TypeError:
            raise HeadroomError("the delay table is not a mapping or a list of rows") from None
    rows = {}
    for row in items:
        if len(row) != 2:
            raise HeadroomError(f"a row is not (position, ps): {row!r}")
        p, d = row
        if isinstance(p, bool) or not isinstance(p, int) or p < 0:
            raise HeadroomError(f"position {p!r} is not a whole number >= 0")
        if isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d):
            raise HeadroomError(f"the delay at position {p} is not a finite number: {d!r}")
        if p in rows:
            raise HeadroomError(f"position {p} given twice")
        rows[p] = float(d)
    if len(rows) < 2:
        raise HeadroomError("the delay table holds fewer than two positions")
    top = max(rows)
    missing = [p for p in range(top + 1) if p not in rows]
    if missing:
        raise HeadroomError(f"the delay table misses positions {missing[:5]}"
                            f"{' ...' if len(missing) > 5 else ''} of 0 .. {top}")
    for p in range(1, top + 1):
        if rows[p] < rows[p - 1]:
            raise HeadroomError(f"the delay falls from position {p - 1} ({rows[p - 1]} ps) "
                                f"to {p} ({rows[p]} ps)")
    return rows, top


def headroom(table, pos):
    """(below, above) in ps: D(pos) - D(0) and D(top) - D(pos) of the line's delay table
    (a mapping position -> ps or rows (position, ps), every position 0 .. top)."""
    rows, top = _table(table)
    if isinstance(pos, bool) or not isinstance(pos, int) or not 0 <= pos <= top:
        raise HeadroomError(f"lock position {pos!r} is not a position of the table (0 .. {top})")
    return rows[pos] - rows[0], rows[top] - rows[pos]


# ---------------------------------------------------------------------------------------------
# The room of both lines for a move of the operating point after lock

def _path(name, x, top):
    """A path's delays at every position 0 .. top as a list, checked as _table checks a line's."""
    try:
        rows, t = _table(list(enumerate(x)))
    except TypeError:
        raise HeadroomError(f"{name} is not a list of delays") from None
    except HeadroomError as exc:
        raise HeadroomError(f"{name}: {exc}") from None
    if t != top:
        raise HeadroomError(f"{name} holds positions 0 .. {t}, not 0 .. {top}")
    return [rows[p] for p in range(top + 1)]


def move_room(fe_a, fo_a, fe_b, fo_b, period_ps, start, solver):
    """The room each line keeps for a move of the operating point from a to b after a lock
    made at a, in ps of the whole path (FB's frame).

    fe_x[P]: the even loop's whole delay at operating point x, t_rd + D_E(P) + t_rep, at every
    position 0 .. top; fo_x[P]: the odd path in the same frame, t_rd + D_O(P) + dm + t_rep.
    The lock at a is the controller's (solver: tadlo.loopcal.lock_positions, the project's one
    solver, called as solver(fe_a, fo_a, period_ps, start) and returning (P_E, P_O, N)). After
    the move the even loop holds its edge, fe_b(P_E') = N T, and the odd loop half a period
    above it, fo_b(P_O') = N T + T / 2; each is inside its line while

        even_below = N T - fe_b[0]           even_above = fe_b[top] - N T
        odd_below  = N T + T/2 - fo_b[0]     odd_above  = fo_b[top] - (N T + T/2)

    are >= 0. Returns a dict with pe, po, n (the lock at a), those four and least (their
    minimum) and where (the name of the least). Raises HeadroomError on a garbled input or
    where no lock exists at a."""
    top = len(fe_a) - 1 if hasattr(fe_a, "__len__") else -1
    if top < 1:
        raise HeadroomError("the even path at a holds fewer than two positions")
    fe_a, fo_a = _path("the even path at a", fe_a, top), _path("the odd path at a", fo_a, top)
    fe_b, fo_b = _path("the even path at b", fe_b, top), _path("the odd path at b", fo_b, top)
    if isinstance(period_ps, bool) or not isinstance(period_ps, (int, float)) or not period_ps > 0:
        raise HeadroomError(f"the period {period_ps!r} is not a positive number")
    try:
        pe, po, n = solver(fe_a, fo_a, float(period_ps), start)
    except ValueError as exc:
        raise HeadroomError(f"no lock at a: {exc}") from None
    t_e = n * float(period_ps)
    t_o = t_e + float(period_ps) / 2.0
    room = {"even_below": t_e - fe_b[0], "even_above": fe_b[top] - t_e,
            "odd_below": t_o - fo_b[0], "odd_above": fo_b[top] - t_o}
    where = min(room, key=room.get)
    return dict(room, pe=int(pe), po=int(po), n=int(n), least=room[where], where=where)


MOVE_END_KEYS = ("fixed_ps", "de0_ps", "detop_ps", "do0_ps", "dotop_ps")
MOVE_ENDS = ("slow", "fast")


def read_move_ends(path):
    """The path's figures at both ends of the operating range (tests/cases/drift_ends.txt):
    ({corner: {end: {key: ps}}}, top), the keys MOVE_END_KEYS, the ends MOVE_ENDS, top the
    line's last position the figures are given at. '# ...' comments, one 'top = N' line, and
    rows 'corner end fixed de0 detop do0 dotop'. A missing, repeated or garbled row, an end of
    a corner missing, or a line whose top lies below its bottom raises HeadroomError."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise HeadroomError(f"cannot read {path}: {exc}") from None
    out, top = {}, None
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.startswith("top"):
            k, _, v = (x.strip() for x in line.partition("="))
            if k != "top" or top is not None or not v.isdigit() or int(v) < 1:
                raise HeadroomError(f"{path}:{i}: not one 'top = N' line: {raw!r}")
            top = int(v)
            continue
        f = line.split()
        if len(f) != 2 + len(MOVE_END_KEYS) or f[1] not in MOVE_ENDS:
            raise HeadroomError(f"{path}:{i}: not a row 'corner end {' '.join(MOVE_END_KEYS)}': {raw!r}")
        try:
            vals = [float(x) for x in f[2:]]
        except ValueError:
            raise HeadroomError(f"{path}:{i}: a figure is not a number: {raw!r}") from None
        if not all(math.isfinite(v) and v > 0 for v in vals):
            raise HeadroomError(f"{path}:{i}: a figure is not a positive number: {raw!r}")
        row = dict(zip(MOVE_END_KEYS, vals))
        if row["detop_ps"] <= row["de0_ps"] or row["dotop_ps"] <= row["do0_ps"]:
            raise HeadroomError(f"{path}:{i}: a line's top end is not above its bottom end")
        if f[1] in out.setdefault(f[0], {}):
            raise HeadroomError(f"{path}:{i}: {f[0]} {f[1]} given twice")
        out[f[0]][f[1]] = row
    if top is None:
        raise HeadroomError(f"{path}: no 'top = N' line")
    if not out:
        raise HeadroomError(f"{path}: no rows")
    for c, ends in out.items():
        if set(ends) != set(MOVE_ENDS):
            raise HeadroomError(f"{path}: corner {c} lacks an end ({sorted(set(MOVE_ENDS) - set(ends))})")
    return out, top


def straight_paths(end, top, to_top=None):
    """(fe, fo): the even and odd paths (FB's frame, ps) at every position 0 .. to_top (default
    top) of one end of read_move_ends, each line a straight line in P through its two figures
    at 0 and top (beyond top, the same line continued), plus the fixed delay; dm is 0 (the odd
    arc's excess is the model's own parameter)."""
    to_top = top if to_top is None else int(to_top)
    if to_top < top:
        raise HeadroomError(f"positions to {to_top}, below the figures' top {top}")
    fe = [end["fixed_ps"] + end["de0_ps"] + (end["detop_ps"] - end["de0_ps"]) * p / top for p in range(to_top + 1)]
    fo = [end["fixed_ps"] + end["do0_ps"] + (end["dotop_ps"] - end["do0_ps"]) * p / top for p in range(to_top + 1)]
    return fe, fo
