"""Tests of tadlo.headroom on known answers, both orders, and bad input."""

import math

import pytest

from tadlo.headroom import HeadroomError, headroom


def line(d0=100.0, step=2.0, top=432):
    return {p: d0 + step * p for p in range(top + 1)}


def test_known_answer():
    # D(P) = 100 + 2 P to the top, 432: at P = 40, 80 ps above the bottom and 2 (432 - 40) =
    # 784 ps below the top
    below, above = headroom(line(), 40)
    assert below == pytest.approx(80.0, abs=1e-12) and above == pytest.approx(784.0, abs=1e-12)


def test_unequal_sides_in_both_orders():
    t = line(step=1.0, top=100)
    b1, a1 = headroom(t, 10)          # near the bottom: little below, much above
    b2, a2 = headroom(t, 90)          # near the top: the other way round
    assert (b1, a1) == pytest.approx((10.0, 90.0)) and (b2, a2) == pytest.approx((90.0, 10.0))
    assert b1 < a1 and b2 > a2


def test_rows_and_uneven_steps():
    rows = [(0, 200.0), (1, 201.0), (2, 205.0), (3, 210.0)]
    assert headroom(rows, 2) == pytest.approx((5.0, 5.0))
    assert headroom(list(reversed(rows)), 1) == pytest.approx((1.0, 9.0))   # row order does not matter
    assert headroom(rows, 0) == pytest.approx((0.0, 10.0))
    assert headroom(rows, 3) == pytest.approx((10.0, 0.0))


@pytest.mark.parametrize("table, pos", [
    ({0: 1.0, 1: 2.0, 3: 4.0}, 1),                 # position 2 missing
    ({0: 1.0, 1: 2.0, 2: 1.5}, 1),                 # the delay falls
    ({0: 1.0, 1: math.nan, 2: 3.0}, 1),            # not finite
    ({0: 1.0, 1: "2", 2: 3.0}, 1),                 # not a number
    ({0: 1.0}, 0),                                 # one position
    ({}, 0),
    ([(0, 1.0), (0, 2.0), (1, 3.0)], 0),           # a position twice
    ([(0, 1.0, 5), (1, 2.0)], 0),                  # a garbled row
    ({0: 1.0, 1.5: 2.0}, 0),                       # a position not whole
    (line(top=10), 11),                            # lock beyond the top
    (line(top=10), -1),
    (line(top=10), 2.0),
    (None, 0),
])
def test_bad_input_fails(table, pos):
    with pytest.raises(HeadroomError):
        headroom(table, pos)


# ---- move_room: the room of both lines for a move of the operating point after lock

from tadlo import loopcal
from tadlo.headroom import move_room, read_move_ends, straight_paths


def stub_solver(pe, po, n):
    def solve(fe, fo, period, start):
        return pe, po, n
    return solve


def paths(fixed, d0, step, top=10):
    return [fixed + d0 + step * p for p in range(top + 1)]


def test_move_room_known_answer():
    # At b the even path is 200 + 2 P (0 .. 10: 200 .. 220) and the odd path 190 + 3 P
    # (190 .. 220). A lock at N = 2 of T = 105: N T = 210, the odd target 262.5.
    fe_b, fo_b = paths(100, 100, 2.0), paths(90, 100, 3.0)
    r = move_room(paths(0, 1, 1.0), paths(0, 1, 1.0), fe_b, fo_b, 105.0, 0, stub_solver(4, 7, 2))
    assert r["even_below"] == pytest.approx(10.0) and r["even_above"] == pytest.approx(10.0)
    assert r["odd_below"] == pytest.approx(72.5) and r["odd_above"] == pytest.approx(-42.5)
    assert r["least"] == pytest.approx(-42.5) and r["where"] == "odd_above"
    assert (r["pe"], r["po"], r["n"]) == (4, 7, 2)


def test_move_room_picks_the_worst_in_both_orders():
    # The same two operating points, each way: the faster point's path is shorter, so a lock
    # held from the slow point to the fast one runs out above, the other way below.
    slow, fast = paths(100, 150, 2.0), paths(80, 120, 1.5)
    s2f = move_room(slow, slow, fast, fast, 200.0, 0, stub_solver(5, 5, 1))   # N T = 200
    f2s = move_room(fast, fast, slow, slow, 200.0, 0, stub_solver(5, 5, 1))
    assert s2f["even_below"] == pytest.approx(0.0) and s2f["even_above"] == pytest.approx(15.0)
    assert f2s["even_below"] == pytest.approx(-50.0) and f2s["even_above"] == pytest.approx(70.0)
    assert s2f["where"] == "odd_above" and s2f["least"] == pytest.approx(215 - 300.0)
    assert f2s["odd_above"] == pytest.approx(270 - 300.0)
    assert f2s["where"] == "even_below" and f2s["least"] == pytest.approx(-50.0)
    assert s2f["least"] < f2s["least"]


def test_move_room_the_24_tap_fault_at_ff():
    # The ff figures of a 24-tap line (given at 0 and 368; the failure note "The odd line's
    # room above a lock (the controller)"), 3.2 GHz, with the project's solver from ESTART = 48:
    # the lock at 2T (P_E 222, P_O 316), then the odd path's top at the fast point, 74.8 + 134.6
    # + 525.3 TOP / 368 ps, against 625 + 156.25 ps: on a 24-tap line (TOP 368) 46.55 ps short;
    # the same straight line continued to a 28-tap line's top (432) keeps 44.8 ps.
    slow = {"fixed_ps": 89.4, "de0_ps": 163.0, "detop_ps": 781.0, "do0_ps": 163.0, "dotop_ps": 781.0}
    fast = {"fixed_ps": 74.8, "de0_ps": 134.6, "detop_ps": 659.9, "do0_ps": 134.6, "dotop_ps": 659.9}
    fe_a, fo_a = straight_paths(slow, 368, loopcal.TOP)
    fe_b, fo_b = straight_paths(fast, 368, loopcal.TOP)
    r = move_room(fe_a, fo_a, fe_b, fo_b, 312.5, 48, loopcal.lock_positions)
    assert (r["pe"], r["po"], r["n"]) == (222, 316, 2)
    o_top = 74.8 + 134.6 + 525.3 * 432 / 368
    assert r["odd_above"] == pytest.approx(o_top - 781.25, abs=1e-9)
    assert r["odd_above"] == pytest.approx(44.81, abs=0.005) and r["where"] == "odd_above"
    assert r["even_above"] == pytest.approx(o_top - 625.0, abs=1e-9)


def test_move_room_the_28_tap_ends_at_ff():
    # tests/cases/drift_ends.txt at ff (the 28-tap line's measured ends, top 432), 3.2 GHz, from
    # ESTART = 64: slow to fast, the even path at 64 (89.44 + 169.06 + 724.65 x 64 / 432 = 365.9
    # ps) lies above T, so the lock is at 2T (P_E 219, P_O 313); after the move the odd line
    # keeps 74.76 + 755.66 - 781.25 = 49.17 ps, the even one 74.76 + 756.18 - 625 = 205.94.
    # Fast to slow: the lock at T (P_E 70), and 312.5 - 89.44 - 169.06 = 54.0 ps left below.
    ends, top = read_move_ends("tests/cases/drift_ends.txt")
    assert top == 432
    sl, fa = straight_paths(ends["ff"]["slow"], top), straight_paths(ends["ff"]["fast"], top)
    r = move_room(*sl, *fa, 312.5, 64, loopcal.lock_positions)
    assert (r["pe"], r["po"], r["n"]) == (219, 313, 2) and r["where"] == "odd_above"
    assert r["odd_above"] == pytest.approx(49.17, abs=1e-9)
    assert r["even_above"] == pytest.approx(205.94, abs=1e-9)
    r = move_room(*fa, *sl, 312.5, 64, loopcal.lock_positions)
    assert (r["pe"], r["n"]) == (70, 1) and r["where"] == "even_below"
    assert r["even_below"] == pytest.approx(54.0, abs=1e-9)


@pytest.mark.parametrize("bad", ["short", "falls", "nan", "period", "nolock", "notalist"])
def test_move_room_bad_input_fails(bad):
    fe, fo = paths(100, 100, 2.0), paths(100, 100, 2.0)
    args = [fe, fo, list(fe), list(fo), 105.0, 0, stub_solver(1, 2, 1)]
    if bad == "short":
        args[2] = fe[:-1]
    elif bad == "falls":
        args[3] = list(fo)
        args[3][4] = 0.0
    elif bad == "nan":
        args[1] = list(fo)
        args[1][2] = math.nan
    elif bad == "period":
        args[4] = 0.0
    elif bad == "nolock":
        def solver(*a):
            raise ValueError("no edge")
        args[6] = solver
    elif bad == "notalist":
        args[2] = [1.0] * 10 + ["x"]
    with pytest.raises(HeadroomError):
        move_room(*args)


ENDS_OK = """top = 10
ff slow 90 160 780 160 780
ff fast 75 135 660 135 660
"""


def test_read_move_ends(tmp_path):
    f = tmp_path / "ends.txt"
    f.write_text("# a comment\n" + ENDS_OK)
    ends, top = read_move_ends(f)
    assert top == 10 and ends["ff"]["fast"]["detop_ps"] == 660.0 and ends["ff"]["slow"]["fixed_ps"] == 90.0
    fe, fo = straight_paths(ends["ff"]["slow"], top, 20)
    assert fe[0] == pytest.approx(250.0) and fe[10] == pytest.approx(870.0) and fe[20] == pytest.approx(1490.0)


@pytest.mark.parametrize("text", [
    ENDS_OK.replace("top = 10\n", ""),                       # no top
    ENDS_OK + "top = 12\n",                                  # top twice
    ENDS_OK.replace("ff fast", "ff slow"),                   # an end twice, the other missing
    ENDS_OK.replace("660 135 660", "660 135"),               # a figure missing
    ENDS_OK.replace("660 135 660", "660 135 x"),             # not a number
    ENDS_OK.replace("780 160 780", "100 160 780"),           # the even line's top below its bottom
    ENDS_OK.replace("fast", "cold"),                         # not an end
    "top = 10\n",                                            # no rows
])
def test_read_move_ends_garbled_fails(tmp_path, text):
    f = tmp_path / "ends.txt"
    f.write_text(text)
    with pytest.raises(HeadroomError):
        read_move_ends(f)


def test_read_move_ends_missing_file_fails(tmp_path):
    with pytest.raises(HeadroomError):
        read_move_ends(tmp_path / "none.txt")
