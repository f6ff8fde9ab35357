"""Tests of tadlo.model (the phase-domain model) and tadlo.cosim's code decoding.

Known answers come from a line whose delay is linear, 148 ps + 1.5 ps x P, with fixed
delays t_rd = 40 ps, t_rep = 60 ps: the FB delay is 248 + 1.5 P ps.
"""

import math

import numpy as np
import os

import pytest

from tadlo import cosim, loopcal, measure
from tadlo.model import (TOP, DelayTable, ModelError, Move, Params, PhaseModel, Stimulus,
                         even_lock_position, odd_lock_position, open_loop, read_params_file)

T48 = 1e6 / 4800.0
T32 = 1e6 / 3200.0
LIN = [(0, 148.0), (TOP, 148.0 + 1.5 * TOP)]


def params(**kw):
    base = dict(table=DelayTable(LIN), t_rd=40.0, t_rep=60.0, t_div4=35.0)
    base.update(kw)
    return Params(**base)


def last_pd(p, period, pe, po=None, duty=0.5):
    m = open_loop(p, period, duty, pe, pe + 60 if po is None else po, cycles=160)
    return [v for _, v in m.pd_log][-1]


# ---------------------------------------------------------------------------- delay table
def test_table_interpolates_and_keeps_the_ends():
    t = DelayTable([(0, 100.0), (184, 300.0), (TOP, 400.0)])
    assert t(0) == pytest.approx(100.0)
    assert t(184) == pytest.approx(300.0)
    assert t(TOP) == pytest.approx(400.0)
    v = t.values
    assert np.all(np.diff(v) > 0)                 # monotone: PCHIP never overshoots
    assert 100.0 < t(92) < 300.0 and 300.0 < t((184 + TOP) // 2) < 400.0


@pytest.mark.parametrize("pairs, why", [
    ([(0, 148.0)], "at least 2"),
    ([(0, 148.0), (200, 400.0)], "cover"),                       # top end missing
    ([(0, 148.0), (0, 150.0), (TOP, 700.0)], "twice"),
    ([(0, float("nan")), (TOP, 700.0)], "finite"),
    ([(0, -5.0), (TOP, 700.0)], "below"),
    ([(0, 148.0), (12.5, 160.0), (TOP, 700.0)], "whole"),
    ([(0, 148.0), (TOP + 1, 700.0)], "above"),
    ([(0, "abc"), (TOP, 700.0)], "number"),
])
def test_garbled_table_fails(pairs, why):
    # (a table that does not rise is not garbled: the model takes it, tests/test_lock_solver.py)
    with pytest.raises(ModelError, match=why):
        DelayTable(pairs)


def test_fb_table_recovers_the_line():
    # FB delays modulo 208.333 ps of the linear line; the unwrap must give the line back.
    p = params()
    pos = [0, 64, 128, 192, 256, 320, 384, TOP]
    fb = [(q, p.fb_delay(q) % T48) for q in pos]
    t = DelayTable.from_fb_delays(fb, T48, 40.0, 60.0)
    for q in pos:
        assert t(q) == pytest.approx(148.0 + 1.5 * q, abs=1e-6)


def test_whole_fb_table_less_fixed_delays():
    from tadlo.model import make_params
    fixed = dict(t_rd=40.0, t_rep=60.0, t_div4=35.0)
    p = make_params([(0, 248.0), (TOP, 248.0 + 552.0)], "fb", None, fixed)
    assert p.table(0) == pytest.approx(148.0) and p.table(TOP) == pytest.approx(700.0)
    with pytest.raises(ModelError, match="table_kind"):
        make_params([(0, 248.0), (TOP, 800.0)], "fbx", None, fixed)
    with pytest.raises(ModelError, match="cal_period_ps"):
        make_params([(0, 48.0), (TOP, 100.0)], "fbmod", None, fixed)


def test_fb_table_outside_one_period_fails():
    with pytest.raises(ModelError, match="within one period"):
        DelayTable.from_fb_delays([(0, 250.0), (TOP, 100.0)], T48, 40.0, 60.0)


@pytest.mark.parametrize("kw, why", [
    (dict(t_rd=-1.0), "t_rd"), (dict(t_rep=float("inf")), "t_rep"), (dict(t_div4=0.0), "t_div4"),
    (dict(dd_offset_pct=60.0), "dd_offset_pct"), (dict(n0=9), "n0"), (dict(t_cq="x"), "t_cq"),
    (dict(dd_sense=0), "dd_sense"), (dict(dd_sense=2), "dd_sense"), (dict(dd_sense="up"), "dd_sense"),
    (dict(dd_sense=True), "dd_sense"),
])
def test_garbled_parameters_fail(kw, why):
    with pytest.raises(ModelError, match=why):
        params(**kw)


@pytest.mark.parametrize("kw, why", [
    (dict(period=0.0), "period"), (dict(duty=1.0), "duty"), (dict(duty=0.0), "duty"),
    (dict(cycles=4), "cycles"), (dict(steps=[(100.0,)]), "phase step"),
])
def test_garbled_stimulus_fails(kw, why):
    base = dict(period=T48, duty=0.5, cycles=64)
    base.update(kw)
    with pytest.raises(ModelError, match=why):
        Stimulus(**base)


# ---------------------------------------------------------------------------- loop equation
@pytest.mark.parametrize("period", [T48, T32])
def test_even_lock_position_solves_the_loop_equation(period):
    p = params()
    pe, n = even_lock_position(p, period)
    # 248 + 1.5 P = N T: the first P at or past it, from the search's start ESTART = 64
    # (FB 344 ps there: N = 2 at both rates, P = 113 at 4.8 GHz, 252 at 3.2 GHz).
    exact = (n * period - 248.0) / 1.5
    assert pe == math.ceil(exact)
    assert n == 2
    # loopcal's solver on the same FB delays (modulo T, so its N counts from the delay at
    # P = 0) agrees within one step.
    table = [(q, p.fb_delay(q) % period) for q in range(0, TOP + 1, 16)]
    pe_cal, po_cal, _ = loopcal.solve(table, period)
    assert abs(pe_cal - pe) <= 1
    po = odd_lock_position(p, period, pe)
    assert abs(po - pe - period / 2 / 1.5) <= 1
    assert abs(po_cal - po) <= 1


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_phase_detector_flips_at_the_lock_position(duty):
    # Early (0) one step below the lock position, late (1) at it: the detector's sign.
    p = params()
    pe, _ = even_lock_position(p, T48)
    assert last_pd(p, T48, pe - 1, duty=duty) == 0
    assert last_pd(p, T48, pe, duty=duty) == 1
    # Well past the rising edge, inside the input's high phase: late; past the falling: early.
    inside = pe + int(0.5 * duty * T48 / 1.5)
    after = pe + int((duty * T48 + 10.0) / 1.5)
    assert last_pd(p, T48, inside, duty=duty) == 1
    assert last_pd(p, T48, after, duty=duty) == 0


def test_phase_detector_offset_moves_the_flip_by_its_sign():
    p = params()
    pe, _ = even_lock_position(p, T48)
    # An offset of +3 ps: the detector sees FB 3 ps later, so it reads late 2 steps sooner.
    q = params(pd_offset=3.0)
    assert last_pd(q, T48, pe - 2) == 1 and last_pd(q, T48, pe - 3) == 0
    r = params(pd_offset=-3.0)
    assert last_pd(r, T48, pe + 1) == 0 and last_pd(r, T48, pe + 2) == 1


def test_stuck_detector():
    p = params()
    m = PhaseModel(p, Stimulus(T48, 0.5, 64), pd_stuck=1, dd_stuck=0)
    assert m.step(0, 0, 0, False, False) == (1, 0)


# ---------------------------------------------------------------------------- duty and edges
@pytest.mark.parametrize("gap", [40, 80])
def test_duty_from_known_delays(gap):
    # Delta = 1.5 ps x gap: duty = Delta / T (19.2 ps / 208.3 = 28.8%, then 57.6%).
    p = params()
    pe = 100
    m = open_loop(p, T48, 0.2, pe, pe + gap, cycles=200)
    rise, fall = m.output_edges()
    t0, t1 = rise[20], rise[-3]
    assert measure.duty_pct(rise, fall, t0, t1) == pytest.approx(100 * 1.5 * gap / T48, abs=0.01)
    # The output rises at DE's edges: t_in + t_rd + D(P_E) + t_out, i.e. FB - N T from the input.
    ref = m.input_rising()
    off = measure.pair_edges(ref[(ref >= t0) & (ref < t1)], rise, T48)
    expect = (p.fb_delay(pe) + T48 / 2) % T48 - T48 / 2
    assert np.allclose(off, expect, atol=1e-6)
    # And falls at DO's edges.
    offf = measure.pair_edges(ref[(ref >= t0) & (ref < t1)], fall, T48, center=T48 / 2)
    assert np.allclose(offf - off, 1.5 * gap, atol=1e-6)


@pytest.mark.parametrize("se, so", [(3.0, -2.0), (-2.0, 3.0)])
def test_arc_skews_move_alternate_edges(se, so):
    # skew_e moves the CKOUT rises that DE's falling edges make (every other one), skew_o the
    # falls that DO's falling edges make; FB (DE's rises) and the other edges stay where they were.
    pe, po = 100, 160
    m0 = open_loop(params(), T48, 0.2, pe, po, cycles=200)
    m = open_loop(params(skew_e=se, skew_o=so), T48, 0.2, pe, po, cycles=200)
    assert m.pd_log == m0.pd_log
    # edges after the codes are in force (from the 40th input edge), paired one for one
    t0 = m0.input_rising()[40]
    r0, f0 = (x[x > t0] for x in m0.output_edges())
    r, f = (x[x > t0 - 5.0] for x in m.output_edges())
    n = 2 * ((min(r.size, r0.size, f.size, f0.size) - 2) // 2)
    r, r0, f, f0 = r[:n], r0[:n], f[:n], f0[:n]
    dr, df = r - r0, f - f0
    assert np.allclose(np.sort(np.unique(np.round(dr, 6))), sorted((0.0, se)))
    assert np.allclose(np.sort(np.unique(np.round(df, 6))), sorted((0.0, so)))
    # alternate: one edge of each kind in every pair
    assert np.allclose(dr[0::2] + dr[1::2], se) and np.allclose(df[0::2] + df[1::2], so)
    # the rises that DE's rising edges make are FB's, less t_rep, plus t_out: unmoved
    fb_rises = np.array([t for t, _ in m.pd_log]) - m.p.t_rep + m.p.t_out
    unmoved = r[np.isclose(dr, 0.0) & (r < fb_rises.max() + 1.0)]
    assert unmoved.size > 20
    assert np.all(np.min(np.abs(unmoved[:, None] - fb_rises[None, :]), axis=1) < 1e-6)


def test_swapped_lines_show_in_the_edges():
    # P_O below P_E: Delta < 0, so the output now rises at DO's edges, not at DE's.
    p = params()
    m = open_loop(p, T48, 0.5, 200, 160, cycles=200)
    rise, fall = m.output_edges()
    ref = m.input_rising()
    t0, t1 = rise[20], rise[-3]
    off = measure.pair_edges(ref[(ref >= t0) & (ref < t1)], rise, T48)
    de = (p.fb_delay(200) + T48 / 2) % T48 - T48 / 2
    do = (p.fb_delay(160) + T48 / 2) % T48 - T48 / 2
    assert np.allclose(off, do, atol=1e-6) and not np.allclose(off, de, atol=1.0)
    assert measure.duty_pct(rise, fall, t0, t1) == pytest.approx(100 * 1.5 * 40 / T48, abs=0.01)


@pytest.mark.parametrize("gap, high", [(72, 1), (66, 0)])
def test_duty_detector_decides_above_half(gap, high):
    # Delta = 108 ps > T/2 = 104.2 ps -> HIGH; 99 ps -> LOW.
    p = params()
    m = open_loop(p, T48, 0.5, 100, 100 + gap, cycles=120)
    assert m.dd_log and all(h == high for _, h, _ in m.dd_log[1:])
    assert m.dd_log[-1][2] == pytest.approx(1.5 * gap / T48, abs=1e-9)


def test_duty_detector_offset():
    # 51.8% duty: HIGH with no offset, LOW with a +2% threshold.
    p0, p2 = params(), params(dd_offset_pct=2.0)
    m0 = open_loop(p0, T48, 0.5, 100, 172, cycles=120)
    m2 = open_loop(p2, T48, 0.5, 100, 172, cycles=120)
    assert m0.dd_log[-1][1] == 1 and m2.dd_log[-1][1] == 0


@pytest.mark.parametrize("gap, high", [(72, 0), (66, 1)])
def test_inverted_duty_detector_decides_below_half(gap, high):
    # the measured sense -1: the same duties as above, the other decisions
    p = params(dd_sense=-1)
    m = open_loop(p, T48, 0.5, 100, 100 + gap, cycles=120)
    assert m.dd_log and all(h == high for _, h, _ in m.dd_log[1:])
    assert m.dd_log[-1][2] == pytest.approx(1.5 * gap / T48, abs=1e-9)


def test_inverted_duty_detector_keeps_its_threshold():
    # 51.8% duty against a +2% threshold: below it, so HIGH with the sense -1 (LOW with +1)
    m = open_loop(params(dd_offset_pct=2.0, dd_sense=-1), T48, 0.5, 100, 172, cycles=120)
    assert m.dd_log[-1][1] == 1
    m = open_loop(params(dd_offset_pct=-2.0, dd_sense=-1), T48, 0.5, 100, 172, cycles=120)
    assert m.dd_log[-1][1] == 0


def test_clk8_and_code_timing():
    # A t_cq of 250 ps (longer than a period) puts the code change after the E edge that
    # follows CLK8's own: that edge must still take the old code, the one after the new.
    p = params(t_cq=250.0)
    m = PhaseModel(p, Stimulus(T48, 0.5, 64))
    assert np.allclose(np.diff(m.clk8_edges), 8 * T48)
    assert m.clk8_edges[0] == pytest.approx(0.5 * T48 + 2 * T48 + 40.0 + 35.0)
    m.step(0, 0, 0, False, False)
    m.step(1, 100, 100, False, False)       # new codes from t_8(1) + t_cq
    m.pd_late_at(m.clk8_edges[2])
    tc = m.clk8_edges[1] + p.t_cq
    n1 = 2 + 8 + 1
    assert m.t_e[n1] < tc < m.t_e[n1 + 1]
    for n, de in enumerate(m._de):
        want = p.table(100) if m.t_e[n] >= tc else p.table(0)
        assert de - m.t_e[n] == pytest.approx(want)
    with pytest.raises(ModelError, match="in order"):
        m.step(5, 0, 0, False, False)
    with pytest.raises(ModelError, match="not a position"):
        m.step(2, TOP + 1, 0, False, False)


def test_edges_are_not_computed_before_their_codes():
    m = PhaseModel(params(), Stimulus(T48, 0.5, 64))
    m.step(0, 0, 0, False, False)
    with pytest.raises(ModelError, match="not yet known"):
        m.high_time(0.0, m.clk8_edges[3])


def test_input_phase_step():
    s = Stimulus(T48, 0.5, 64, steps=[(10 * T48, 20.0)])
    t = s.rising()
    assert t[9] == pytest.approx(9.5 * T48) and t[10] == pytest.approx(10.5 * T48 + 20.0)


def test_move_of_the_operating_point():
    # From a (t_rd 40, t_rep 60, D = 148 + 1.5 P) to b (t_rd 30, t_rep 50, D = 120 + 1.2 P)
    # between 20 T and 40 T: before, DE - t_in = 40 + D_a; after, 30 + D_b; half way, the mean.
    # FB follows t_rep likewise; the odd line's own table moves the same way.
    pa = params()
    pb = params(table=DelayTable([(0, 120.0), (TOP, 120.0 + 1.2 * TOP)]), t_rd=30.0, t_rep=50.0)
    s = Stimulus(T48, 0.5, 128)
    mv = Move(pb, s.t_first + 20 * T48, s.t_first + 40 * T48)
    m = PhaseModel(pa, s, move=mv)
    for k in range(m.clk8_edges.size - 1):
        m.step(k, 100, 100, False, False)
    m.pd_late_at(m.clk8_edges[-1])
    de = np.asarray(m._de) - m.t_in[:len(m._de)]
    assert de[10] == pytest.approx(40.0 + 148.0 + 150.0)
    assert de[30] == pytest.approx(0.5 * (40.0 + 148.0 + 150.0) + 0.5 * (30.0 + 120.0 + 120.0))
    assert de[60] == pytest.approx(30.0 + 120.0 + 120.0)
    fb = dict(m.pd_log)
    t_fb = [t for t in fb if t > m.t_in[60]][0]
    n = int(np.argmin(np.abs(np.asarray(m._de) + 50.0 - t_fb)))
    assert t_fb == pytest.approx(m._de[n] + 50.0)
    # Without the move, the same run keeps a's delays throughout.
    m0 = PhaseModel(pa, s)
    for k in range(m0.clk8_edges.size - 1):
        m0.step(k, 100, 100, False, False)
    m0.pd_late_at(m0.clk8_edges[-1])
    assert (np.asarray(m0._de) - m0.t_in[:len(m0._de)])[60] == pytest.approx(338.0)


@pytest.mark.parametrize("t0, t1, to", [(100.0, 100.0, "p"), (200.0, 100.0, "p"), (0.0, 100.0, None),
                                        (float("nan"), 100.0, "p")])
def test_garbled_move_fails(t0, t1, to):
    with pytest.raises(ModelError):
        Move(params() if to else to, t0, t1)


# ---------------------------------------------------------------------------- parameter files
def write(tmp_path, text):
    f = tmp_path / "p.txt"
    f.write_text(text)
    return f


REST = ("t_cq_ps = 21\nt_out_ps = 33\ndm_ps = -1.5\npd_offset_ps = 2.5\ndd_offset_pct = -0.4\ndd_sense = -1\n"
        "clk8_cycles = 8\npd_latency_ps = 20\ndd_latency_ps = 30\nodd 0 150\nodd %d 705\n" % TOP + "")


def test_params_file(tmp_path):
    f = write(tmp_path, "corner = tt\n# a comment\nt_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n"
                        + REST + "0 148\n%d 700\n" % TOP)
    p, info = read_params_file(f)
    assert info["corner"] == "tt" and p.t_rd == 40.0 and p.table(TOP) == pytest.approx(700.0)
    assert (p.t_cq, p.t_out, p.dm, p.pd_offset, p.dd_offset_pct) == (21.0, 33.0, -1.5, 2.5, -0.4)
    assert p.dd_sense == -1
    assert p.odd_table(TOP) == pytest.approx(705.0) and p.clk8_cycles == 8
    assert (p.pd_latency, p.dd_latency) == (20.0, 30.0)
    # a file without the arcs' skews says so, and runs with both arcs alike
    assert (p.skew_e, p.skew_o) == (0.0, 0.0) and info["arcs"].startswith("one")


def test_params_file_with_arc_skews(tmp_path):
    # unequal values, both signs: each lands on its own path
    f = write(tmp_path, "t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\nskew_e_ps = -3.0\nskew_o_ps = 1.5\n"
                        + REST + "0 148\n%d 700\n" % TOP)
    p, info = read_params_file(f)
    assert (p.skew_e, p.skew_o) == (-3.0, 1.5) and info["arcs"].startswith("rising and falling")


@pytest.mark.parametrize("key", ["skew_e_ps", "skew_o_ps"])
def test_params_file_with_one_skew_fails(tmp_path, key):
    f = write(tmp_path, "t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n%s = 1.0\n" % key + REST + "0 148\n%d 700\n" % TOP)
    with pytest.raises(ModelError, match="without the other"):
        read_params_file(f)


@pytest.mark.parametrize("key", ["t_cq_ps", "t_out_ps", "dm_ps", "pd_offset_ps", "dd_offset_pct", "dd_sense",
                                 "clk8_cycles", "pd_latency_ps", "dd_latency_ps"])
def test_params_file_without_a_parameter_fails(tmp_path, key):
    # the model assumes no parameter: a file that leaves one out fails
    rest = "".join(l + "\n" for l in REST.splitlines() if not l.startswith(key))
    f = write(tmp_path, "t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n" + rest + "0 148\n%d 700\n" % TOP)
    with pytest.raises(ModelError, match="missing " + key):
        read_params_file(f)


@pytest.mark.parametrize("text, why", [
    ("t_rd_ps = 40\nt_rep_ps = 60\n" + REST + "0 148\n%d 700\n" % TOP, "missing t_div4_ps"),
    ("t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n" + REST + "0 148 3\n%d 700\n" % TOP, "not a 'P delay_ps' row"),
    ("t_rd_ps = 40\nt_rd_ps = 41\nt_rep_ps = 60\nt_div4_ps = 35\n" + REST + "0 148\n%d 700\n" % TOP, "twice"),
    ("t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\nbogus = 1\n" + REST + "0 148\n%d 700\n" % TOP, "unknown key"),
    ("t_rd_ps = forty\nt_rep_ps = 60\nt_div4_ps = 35\n" + REST + "0 148\n%d 700\n" % TOP, "number"),
    ("t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n" + REST + "0 148\n", "at least 2"),
    ("t_rd_ps = 40\nt_rep_ps = 60\nt_div4_ps = 35\n" + REST.replace("odd 0 150\nodd %d 705\n" % TOP + "", "")
     + "0 148\n%d 700\n" % TOP, "odd P delay_ps"),
])
def test_garbled_params_file_fails(tmp_path, text, why):
    with pytest.raises(ModelError, match=why):
        read_params_file(write(tmp_path, text))


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_params_file(tmp_path / "none.txt")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_files_read_as_they_are(corner):
    # model_CORNER.txt, from the 28-tap line's calibration: rows at 0 and TOP (432), read as they
    # are (the tables are FB delays, input to FB, and the odd line's from the input to DO), with
    # every measured row kept and both arcs' skews given
    f = cosim.ROOT / "tests" / "cases" / f"model_{corner}.txt"
    p, info = read_params_file(f)
    assert info["corner"] == corner and p.dd_sense == 1
    assert info["arcs"].startswith("rising and falling")
    rows, odd = [], []
    for ln in f.read_text().splitlines():
        x = ln.split("#", 1)[0].split()
        if len(x) == 2:
            rows.append((int(x[0]), float(x[1])))
        elif len(x) == 3 and x[0] == "odd":
            odd.append((int(x[1]), float(x[2])))
    assert rows[0][0] == 0 and rows[-1][0] == TOP and odd[0][0] == 0 and odd[-1][0] == TOP
    for q, d in rows:
        assert p.fb_delay(q) == pytest.approx(d, abs=1e-9), q
    for q, d in odd:
        assert p.t_rd + p.odd_table(q) == pytest.approx(d, abs=1e-9), q
    # both lines' tables rise everywhere, and their spans (the FB rows' and the odd rows' at TOP
    # less at 0) agree within 0.5 % (identical stages; 746.02 / 746.30, 964.19 / 964.14,
    # 621.50 / 620.53 ps at tt / ss / ff)
    assert p.table.falls == [] and p.odd_table.falls == []
    assert p.table.span_ps == pytest.approx(rows[-1][1] - rows[0][1], abs=1e-9)
    assert p.odd_table.span_ps == pytest.approx(odd[-1][1] - odd[0][1], abs=1e-9)
    assert p.odd_table.span_ps == pytest.approx(p.table.span_ps, rel=0.005)


def test_table_of_a_shorter_line_fails(tmp_path):
    # the tt file with its rows cut at 368 (a 24-tap line's top end): the model refuses it, as
    # it refuses any table that does not reach TOP
    text = (cosim.ROOT / "tests" / "cases" / "model_tt.txt").read_text()
    keep = []
    for ln in text.splitlines():
        x = ln.split("#", 1)[0].split()
        q = int(x[-2]) if len(x) in (2, 3) and x[-2].isdigit() else None
        if q is None or q <= 368:
            keep.append(ln)
    f = tmp_path / "short.txt"
    f.write_text("\n".join(keep) + "\n")
    with pytest.raises(ModelError, match="cover 0 to %d, got 0 to 368" % TOP):
        read_params_file(f)


# ---------------------------------------------------------------------------- codes
def encode(p, nc=None):
    """The architecture page's Line codes, MSB-first strings (as the RTL prints them)."""
    nc = loopcal.NC if nc is None else nc
    if p == 16 * (nc - 1):
        s, f = nc - 2, 16
    else:
        s, f = divmod(p, 16)
    n = f if s % 2 == 0 else 16 - f
    c = "".join("1" if k in (s, s + 1) else "0" for k in reversed(range(nc)))
    fb = "".join("1" if i < n else "0" for i in reversed(range(16)))
    return c, fb


def test_position_of_every_code():
    for p in range(TOP + 1):
        assert cosim.position_of(*encode(p)) == p


@pytest.mark.parametrize("c, f", [
    ("0" * (loopcal.NC - 3) + "111", "0" * 16),                 # three taps
    ("0" * (loopcal.NC - 4) + "1010", "0" * 16),                # two even taps
    ("0" * (loopcal.NC - 3) + "011", "0" * 15 + "x"),           # unknown bit
    ("0" * (loopcal.NC - 2) + "11", "0" * 14 + "10"),           # not a thermometer
    ("0" * (loopcal.NC - 2) + "11", "0" * 15),                  # short word
])
def test_position_of_invalid_code(c, f):
    assert cosim.position_of(c, f) is None


# ---------------------------------------------------------------------------- command line
# tadlo.cli's parameters from a calibration record or a parameter file, each missing one
# failing: tests/test_calrec.py.


def test_the_command_line_is_tadlo_cli_above_the_model():
    import subprocess
    import sys
    out = subprocess.run([sys.executable, "-m", "tadlo.cli", "-h"], capture_output=True, text=True,
                         cwd=cosim.ROOT)
    assert out.returncode == 0 and "bench" in out.stdout and "logic" in out.stdout
    # The model module keeps to its equations: it imports no command line or bench.
    src = open(os.path.join(cosim.ROOT, "tadlo", "model.py")).read()
    imports = [ln for ln in src.splitlines() if ln.lstrip().startswith(("import ", "from "))]
    assert imports and not [ln for ln in imports if any(m in ln for m in ("cli", "cosim", "logicbench", "runpy"))]
