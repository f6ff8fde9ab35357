"""Tests of tadlo.headroom on known answers, both orders, and bad input."""

import math

import pytest

from tadlo.headroom import HeadroomError, headroom


def line(d0=100.0, step=2.0, top=368):
    return {p: d0 + step * p for p in range(top + 1)}


def test_known_answer():
    # D(P) = 100 + 2 P: at P = 40, 80 ps above the bottom and 2 (368 - 40) = 656 ps below the top
    below, above = headroom(line(), 40)
    assert below == pytest.approx(80.0, abs=1e-12) and above == pytest.approx(656.0, abs=1e-12)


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
