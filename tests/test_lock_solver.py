"""The project's one lock solver (tadlo.loopcal.lock_positions) as the calibration and the
model call it, and the model's tables that do not rise."""

import pathlib
import re

import numpy as np

from tadlo.model import TOP
import pytest

from tadlo import loopcal
from tadlo.model import DelayTable, ModelError, Params, PhaseModel, Stimulus, even_lock_position, \
    odd_lock_position

T48 = 1e6 / 4800.0
T_RD, T_REP = 51.0, 45.0


def params(line, odd=None, dm=0.0):
    return Params(table=DelayTable(line), odd_table=None if odd is None else DelayTable(odd), t_rd=T_RD,
                  t_rep=T_REP, t_div4=57.0, t_cq=52.0, t_out=44.6, dm=dm, pd_offset=0.8, dd_offset_pct=-0.1)


def test_known_answer():
    # FB delay 280 + 1.74 P: N = 2 at (416.67 - 280) / 1.74 = 78.5 -> 79; the odd at
    # FB(79) + T/2 = 521.46 -> (521.46 - 280) / 1.74 = 138.8 -> 139
    fe = 280.0 + 1.74 * np.arange(TOP + 1)
    assert loopcal.lock_positions(fe, fe, T48) == (79, 139, 2)
    # the odd line 3.48 ps slower (two steps): its lock two positions lower
    assert loopcal.lock_positions(fe, fe + 3.48, T48)[1] == 137


def test_calibration_and_model_agree():
    # the same measured rows through the calibration's command (whole FB delays, the odd
    # line's own table in FB's frame) and through the model's Params
    rows = [(p, 280.0 + 1.74 * p + 0.002 * p * (TOP - p) / 10) for p in (0, 16, 20, 24, 28, 32, 48, 80, 112, 144,
                                                                          176, 208, 240, 272, 304, 336, 368, TOP)]
    odd = [(p, T_RD + d - T_RD - T_REP + 1.3 + T_RD) for p, d in rows]      # input to DO: 1.3 ps slower
    dm = 0.9
    pe_c, po_c, _ = loopcal.solve(rows, T48, odd_table=odd, odd_offset_ps=T_REP + dm, whole=True)
    p = params([(q, d - T_RD - T_REP) for q, d in rows], [(q, d - T_RD) for q, d in odd], dm)
    pe_m, _ = even_lock_position(p, T48)
    assert (pe_m, odd_lock_position(p, T48, pe_m)) == (pe_c, po_c)


def test_no_position_fails():
    fe = 100.0 + 0.2 * np.arange(TOP + 1)         # never reaches a period
    with pytest.raises(ValueError, match="no even lock"):
        loopcal.lock_positions(fe, fe, T48)
    fe = 150.0 + 0.2 * np.arange(TOP + 1)         # reaches T, not T + T/2 on the odd line
    with pytest.raises(ValueError, match="odd lock"):
        loopcal.lock_positions(fe, fe, T48)
    with pytest.raises(ValueError):
        loopcal.lock_positions(fe[:-1], fe, T48)


def test_table_that_does_not_rise_is_simulated():
    # a slipped stage: the delay falls by 60 ps from 192 to 208 and rises again; the model
    # takes it, names the fall, solves on it and runs a case on it (no refusal)
    rows = [(p, 180.0 + 1.74 * p - (60.0 if p >= 208 else 0.0)) for p in range(0, TOP + 1, 16)]
    t = DelayTable(rows)
    assert t.falls == [(192, 208)]
    p = params(rows)
    pe, n = even_lock_position(p, T48)
    assert p.fb_delay(pe) >= n * T48 > p.fb_delay(pe - 1)
    m = PhaseModel(p, Stimulus(T48, 0.5, 64))
    for k in range(m.t_clk8.size - 1):
        m.step(k, 200, 210, intg=(k % 3 == 1), cmp=(k % 3 == 2))
    rise, fall = m.output_edges()
    assert rise.size > 20 and fall.size > 20


def test_garbled_table_fails():
    with pytest.raises(ModelError, match="twice"):
        DelayTable([(0, 10.0), (0, 11.0), (TOP, 500.0)])
    with pytest.raises(ModelError, match="cover"):
        DelayTable([(0, 10.0), (300, 500.0)])


def test_clk8_period_and_latencies_enter_the_model():
    rows = [(0, 180.0), (TOP, 820.0)]
    m8 = PhaseModel(params(rows), Stimulus(T48, 0.5, 200))
    p4 = params(rows)
    p4.clk8_cycles = 4
    p4.__post_init__()
    m4 = PhaseModel(p4, Stimulus(T48, 0.5, 200))
    assert np.diff(m8.t_clk8) == pytest.approx(8 * T48)
    assert np.diff(m4.t_clk8) == pytest.approx(4 * T48)
    # a phase detector latency longer than the time from FB's rise to the read hides that compare
    p = params(rows)
    m = PhaseModel(p, Stimulus(T48, 0.2, 64))
    m.step(0, 100, 160, False, False)
    m._pd_until(m.t_clk8[1])
    t_fb = m._pd_times[-1]
    pl = params(rows)
    pl.pd_latency = (m.t_clk8[1] - t_fb) + 1.0
    ml = PhaseModel(pl, Stimulus(T48, 0.2, 64))
    ml.step(0, 100, 160, False, False)
    ml._pd_until(ml.t_clk8[1])
    assert ml._pd_times[-1] == pytest.approx(t_fb + pl.pd_latency)


def test_search_start_is_the_rtl_one():
    sv = (pathlib.Path(__file__).resolve().parents[1] / "rtl" / "tadlo_ctrl.sv").read_text()
    m = re.search(r"parameter\s+int\s+ESTART\s*=\s*(\d+)", sv)
    assert m, "rtl/tadlo_ctrl.sv has no parameter ESTART"
    assert int(m.group(1)) == loopcal.ESTART


def test_search_from_start_and_its_fallback():
    # FB delay 180 + 1.74 P: from 0 the first period (208.3 ps) is reached at P = 17; from
    # ESTART = 64 (FB 291.4 ps) the next, 416.7 ps, at P = 137
    fe = 180.0 + 1.74 * np.arange(TOP + 1)
    assert loopcal.lock_positions(fe, fe, T48, start=0)[::2] == (17, 1)
    pe, po, n = loopcal.lock_positions(fe, fe, T48)
    assert (pe, n) == (137, 2) and pe >= loopcal.ESTART
    # no lock at or above the start: the fallback from 0
    short = 180.0 + 0.30 * np.arange(TOP + 1)     # top 290.4 ps: only N = 1, at P = 95
    assert loopcal.lock_positions(short, short + 104.2, T48, start=112)[::2] == (95, 1)
    # the odd search fails from the even lock that the search from ESTART found: the one
    # restart from 0 (the controller's, after its odd search's failure). FB 300 + 1.0 P at
    # 3.2 GHz (T 312.5 ps): from 64 (364 ps) N = 2, 625 ps at P = 325, whose odd target
    # 781.25 ps lies above the top (300 + TOP = 732 ps); from 0 N = 1, 312.5 ps at P = 13 (312.0 -> 13),
    # the odd at 313 + 156.25 = 469.25 ps -> P = 170
    t32 = 1e6 / 3200.0
    line = 300.0 + 1.0 * np.arange(TOP + 1)
    assert loopcal.lock_positions(line, line, t32) == (13, 170, 1)
    assert loopcal.lock_positions(line, line, t32, start=0) == (13, 170, 1)
    # a start that is not a position fails
    for bad in (TOP + 1, -1, 2.5):
        with pytest.raises(ValueError, match="start"):
            loopcal.lock_positions(fe, fe, T48, start=bad)
