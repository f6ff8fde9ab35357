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
