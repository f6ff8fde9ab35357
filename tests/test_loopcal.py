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


def first_edge_clocks(delay_ps, e_lag_ps=12.0, start_cycle=3, n=12, dt=0.5e-12, vdd=0.7):
    """Input pins from t = 0, E rising e_lag_ps after input crossing start_cycle and toggling
    at every input rise after it, FB = E delayed by delay_ps - e_lag_ps (FB low before)."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp
    te = t - start_cycle * T - e_lag_ps * 1e-12
    e = np.where((te >= 0) & (np.floor(te / T) % 2 == 0), vdd, 0.0)
    tf = t - start_cycle * T - delay_ps * 1e-12
    fb = np.where((tf >= 0) & (np.floor(tf / T) % 2 == 0), vdd, 0.0)
    return t, ckp, ckn, e, fb


@pytest.mark.parametrize("delay", [80.0, 2.3 * T_PS, 3.6 * T_PS])
def test_first_delay_is_whole(delay):
    # delays past one and two periods read whole, not modulo T
    t, p, n, e, fb = first_edge_clocks(delay)
    d = loopcal.first_delay_ps(t, p, n, e, fb, t_after=2.5 * T_PS * 1e-12)
    assert d == pytest.approx(delay, abs=0.6)


def test_first_delay_ignores_edges_before_reset():
    # an E edge before t_after (a start-up glitch) is not the first edge
    t, p, n, e, fb = first_edge_clocks(300.0)
    glitch = (t > 1.0e-10) & (t < 1.2e-10)
    e = np.where(glitch, 0.7, e)
    d = loopcal.first_delay_ps(t, p, n, e, fb, t_after=2.5 * T_PS * 1e-12)
    assert d == pytest.approx(300.0, abs=0.6)


def test_first_delay_missing_edges_fail():
    t, p, n, e, fb = first_edge_clocks(300.0)
    with pytest.raises(ValueError):
        loopcal.first_delay_ps(t, p, n, np.zeros_like(e), fb, 2.5 * T_PS * 1e-12)
    with pytest.raises(ValueError):
        loopcal.first_delay_ps(t, p, n, e, np.zeros_like(fb), 2.5 * T_PS * 1e-12)


@pytest.mark.parametrize("steady,first,whole", [(40.0, 2 * T_PS + 43.0, 2 * T_PS + 40.0),
                                                 (200.0, T_PS - 5.0, 200.0),
                                                 (3.0, T_PS + 206.0, 2 * T_PS + 3.0)])
def test_whole_delay_rounds_to_the_steady_value(steady, first, whole):
    # the first edge may differ from steady state by a few ps either way
    assert loopcal.whole_delay_ps(steady, first, T_PS) == pytest.approx(whole, abs=1e-9)


def test_solve_with_whole_delays_far_apart():
    # positions 184 steps apart, whole delays: D(P) = 150 + 1.6 P, N = 1 at P = 36.5
    table = [(p, 150 + 1.6 * p) for p in (0, 184, 368)]
    pe, po, n = loopcal.solve(table, T_PS)
    assert (pe, po, n) == (36, 102, 1)


def test_fb_delay_after_leaves_out_earlier_edges():
    # a slow first edge (FB 6 ps late once) spreads the delays beyond 5 ps unless left out
    t, p, n, fb = clocks(50.0)
    T = T_PS * 1e-12
    first = (t > 4 * T + 40e-12) & (t < 4 * T + 56e-12)
    fb2 = np.where(first, 0.0, fb)  # the FB rise at 4 T + 50 ps comes 6 ps late
    with pytest.raises(ValueError):
        loopcal.fb_delay_ps(t, p, n, fb2, T_PS, skip_cycles=3)
    d = loopcal.fb_delay_ps(t, p, n, fb2, T_PS, skip_cycles=3, after=4 * T + 60e-12)
    assert d == pytest.approx(50.0, abs=0.6)


def fixed_case(t_rd=30.0, t_line=250.0, t_rep=25.0, t_div4=40.0, n=40, dt=0.5e-12, vdd=0.7):
    """Input pins, E (half rate, t_rd after input rises from cycle 3), DE = E + t_line,
    FB = DE + t_rep, CLK8 = E / 4 + t_div4 (rising at every second E rise)."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp

    def half(lag):
        x = t - 3 * T - lag * 1e-12
        return np.where((x >= 0) & (np.floor(x / T) % 2 == 0), vdd, 0.0)

    def eighth(lag):
        x = t - 3 * T - lag * 1e-12
        return np.where((x >= 0) & (np.floor(x / (4 * T)) % 2 == 0), vdd, 0.0)

    return t, ckp, ckn, half(t_rd), half(t_rd + t_line), half(t_rd + t_line + t_rep), eighth(t_rd + t_div4)


def test_fixed_delays_known():
    t, p, n, e, de, fb, c8 = fixed_case()
    fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, after=4 * T_PS * 1e-12, vdd=0.7)
    assert fx["t_rd_ps"] == pytest.approx(30.0, abs=0.6)
    assert fx["t_rep_ps"] == pytest.approx(25.0, abs=0.6)
    assert fx["t_div4_ps"] == pytest.approx(40.0, abs=0.6)


def test_fixed_delays_unequal_values_not_swapped():
    # a replica slower than the divide-by-4, and the other way round, read as given
    for rep, d4 in ((55.0, 12.0), (12.0, 55.0)):
        t, p, n, e, de, fb, c8 = fixed_case(t_rep=rep, t_div4=d4)
        fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, 4 * T_PS * 1e-12, 0.7)
        assert (round(fx["t_rep_ps"]), round(fx["t_div4_ps"])) == (round(rep), round(d4))


def test_fixed_delays_missing_edges_fail():
    t, p, n, e, de, fb, c8 = fixed_case()
    with pytest.raises(ValueError):
        loopcal.fixed_delays_ps(t, p, n, e, de, np.zeros_like(fb), c8, 4 * T_PS * 1e-12, 0.7)
    with pytest.raises(ValueError):
        loopcal.fixed_delays_ps(t, p, n, e, de, fb, np.zeros_like(c8), 4 * T_PS * 1e-12, 0.7)


def test_fixed_delays_one_clk8_edge_is_enough():
    # a run of 16 input cycles holds one or two CLK8 rises after the reset
    t, p, n, e, de, fb, c8 = fixed_case(n=16)
    fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, after=9 * T_PS * 1e-12, vdd=0.7)
    assert fx["t_div4_ps"] == pytest.approx(40.0, abs=0.6)
