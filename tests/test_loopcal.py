"""Tests of tadlo.loopcal: the loop bench's calibration (FB delay, lock positions)."""

import numpy as np
import pytest

from tadlo import loopcal

T_PS = 208.333


def clocks(delay_ps, n=24, dt=0.5e-12, vdd=0.7):
    """Input pins (20% duty) and a half-rate FB delayed by delay_ps from input rises."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp
    tf = t - delay_ps * 1e-12
    fb = np.where((np.floor(tf / T) % 2 == 0) & (tf >= 0), vdd, 0.0)
    return t, ckp, ckn, fb


@pytest.mark.parametrize("delay", [37.0, 150.5, 5.0])
def test_fb_delay_known(delay):
    t, p, n, fb = clocks(delay)
    d = loopcal.fb_delay_ps(t, p, n, fb, T_PS, skip_cycles=4)
    assert d == pytest.approx(delay, abs=0.6)


def test_fb_delay_modulo_period():
    # a delay of T + 40 ps reads as 40 ps: the delay is known modulo T
    t, p, n, fb = clocks(T_PS + 40.0)
    assert loopcal.fb_delay_ps(t, p, n, fb, T_PS, 4) == pytest.approx(40.0, abs=0.6)


def test_fb_delay_at_the_crossing_wraps_cleanly():
    # FB edges on both sides of an input crossing average on the circle, not to T/2
    t, p, n, fb = clocks(0.2)
    d = loopcal.fb_delay_ps(t, p, n, fb, T_PS, 4)
    assert min(d, T_PS - d) < 1.0


def test_fb_delay_no_edges_fails():
    t, p, n, fb = clocks(30.0)
    with pytest.raises(ValueError):
        loopcal.fb_delay_ps(t, p, n, np.zeros_like(fb), T_PS, 4)


def test_solve_known_line():
    # D(P) = 100 + 1.6 P ps: the first reachable N is 1 (D(0) < T), at P = 67.7; the odd
    # lies half a period later, at P = 132.8
    table = [(p, (100 + 1.6 * p) % T_PS) for p in (0, 64, 128, 192, 256, 320, 368)]
    pe, po, n = loopcal.solve(table, T_PS)
    assert (pe, po, n) == (68, 133, 1)


def test_solve_order_does_not_matter():
    table = [(p, (100 + 1.6 * p) % T_PS) for p in (0, 64, 128, 192, 256, 320, 368)]
    assert loopcal.solve(list(reversed(table)), T_PS) == loopcal.solve(table, T_PS)


def test_solve_out_of_range_fails():
    # a line too short for the odd's half period beyond the even lock
    table = [(p, 150 + 0.2 * p) for p in (0, 184, 368)]
    with pytest.raises(ValueError):
        loopcal.solve(table, T_PS)


def test_solve_needs_two_points():
    with pytest.raises(ValueError):
        loopcal.solve([(0, 10.0)], T_PS)
