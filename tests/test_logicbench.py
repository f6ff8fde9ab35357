"""Tests of tadlo.logicbench's own arithmetic (the checks' bands), on known answers."""

import pytest
import pathlib

from tadlo import logicbench
from tadlo.model import TOP, DelayTable, ModelError, Params


def params(pd_offset, t_out, t_rep=40.0):
    return Params(table=DelayTable([(0, 150.0), (TOP, 700.0)]), t_rd=40.0, t_rep=t_rep,
                  t_div4=35.0, t_cq=20.0, t_out=t_out, pd_offset=pd_offset)


@pytest.mark.parametrize("pd, t_out, want", [
    (0.0, 40.0, 0.0),       # no threshold, output path equal to the replica
    (2.0, 40.0, -2.0),      # the detector decides as if FB came 2 ps later: FB settles 2 ps early
    (-2.0, 40.0, 2.0),      # the other sign
    (0.0, 41.5, 1.5),       # the output path 1.5 ps slower than the replica
    (2.0, 43.0, 1.0),       # both together
])
def test_static_phase_known_answer(pd, t_out, want):
    assert logicbench.static_phase_ps(params(pd, t_out)) == pytest.approx(want, abs=1e-12)


# ---- the references of each cycle's errors (CKOUT's arcs)

def arc_params(skew_e, skew_o, dd_offset_pct=0.0):
    return Params(table=DelayTable([(0, 150.0), (TOP, 700.0)]), t_rd=40.0, t_rep=40.0,
                  t_div4=35.0, t_cq=20.0, t_out=41.0, pd_offset=0.0, skew_e=skew_e,
                  skew_o=skew_o, dd_offset_pct=dd_offset_pct)


def arc_record(T, n, static, skew_e, skew_o, high_mean, swap=False):
    """A record whose output is exactly the model's at lock: rises at static (DE's rising
    edges, even cycles) or static + skew_e (odd cycles); each fall at the rise + base high
    time + its own arc term (skew_o on the falls of odd cycles), the base set so that a pair
    of cycles has the mean high time high_mean. swap puts the rise arcs on the wrong cycles."""
    t_in = [1000.0 + T * k for k in range(n)]
    a_r = [(skew_e if (k % 2 == 1) != swap else 0.0) for k in range(n)]
    a_f = [(skew_o if k % 2 == 1 else 0.0) for k in range(n)]
    base = high_mean - (skew_o - skew_e) / 2.0
    rise = [t + static + a for t, a in zip(t_in, a_r)]
    fall = [r - a + base + f for r, a, f in zip(rise, a_r, a_f)]
    return {"period": T, "t_in": t_in, "rise": rise, "fall": fall, "rise_arc": a_r, "fall_arc": a_f,
            "name": "known"}


@pytest.mark.parametrize("skew_e, skew_o", [(-3.8, -2.1), (-2.1, -3.8), (3.0, 0.0), (0.0, 2.5)])
def test_arc_references_known_answer(skew_e, skew_o):
    T = 208.3
    p = arc_params(skew_e, skew_o, dd_offset_pct=-0.26)
    rec = arc_record(T, 40, logicbench.static_phase_ps(p), skew_e, skew_o, T / 2 - 0.0026 * T)
    e, d = logicbench.per_cycle_errors(rec, 0.0, 1e9, p)
    assert max(abs(e)) < 1e-6 and max(abs(d)) < 1e-6
    raw_e, raw_d = logicbench.per_cycle_errors(rec, 0.0, 1e9)
    # the raw errors alternate by the arcs: skew_e on the rises, skew_o - skew_e on the highs
    assert max(raw_e) - min(raw_e) == pytest.approx(abs(skew_e), abs=1e-6)


def test_arc_references_catch_a_swapped_arc_and_a_doubled_skew():
    T = 208.3
    p = arc_params(-3.8, -2.1)
    swapped = arc_record(T, 40, logicbench.static_phase_ps(p), -3.8, -2.1, T / 2, swap=True)
    # the record's own arc terms follow the swap, so read it against unswapped terms
    swapped["rise_arc"] = [(-3.8 if k % 2 == 1 else 0.0) for k in range(40)]
    e, _ = logicbench.per_cycle_errors(swapped, 0.0, 1e9, p)
    assert max(abs(e)) == pytest.approx(3.8, abs=1e-6)
    # an output whose rises from DE's falling edges come twice skew_e early, read against the
    # arc terms the figures give
    doubled = arc_record(T, 40, logicbench.static_phase_ps(p), -7.6, -2.1, T / 2)
    doubled["rise_arc"] = [(-3.8 if k % 2 == 1 else 0.0) for k in range(40)]
    e, _ = logicbench.per_cycle_errors(doubled, 0.0, 1e9, p)
    assert max(abs(e)) == pytest.approx(3.8, abs=1e-6)


def test_arc_references_duty_offset_sign():
    T = 312.5
    p = arc_params(0.0, 0.0, dd_offset_pct=1.0)
    rec = arc_record(T, 20, logicbench.static_phase_ps(p), 0.0, 0.0, T / 2 + 0.01 * T)
    _, d = logicbench.per_cycle_errors(rec, 0.0, 1e9, p)
    assert max(abs(d)) < 1e-6
    flipped = arc_params(0.0, 0.0, dd_offset_pct=-1.0)
    _, d = logicbench.per_cycle_errors(rec, 0.0, 1e9, flipped)
    assert min(d) == pytest.approx(0.02 * T, abs=1e-6)


def test_arc_references_without_arc_terms_fail_where_the_figures_have_skews():
    T = 208.3
    p = arc_params(-3.8, -2.1)
    rec = arc_record(T, 20, logicbench.static_phase_ps(p), -3.8, -2.1, T / 2)
    del rec["rise_arc"], rec["fall_arc"]
    with pytest.raises(logicbench.measure.MeasureError):
        logicbench.per_cycle_errors(rec, 0.0, 1e9, p)
    rec0 = arc_record(T, 20, logicbench.static_phase_ps(arc_params(0.0, 0.0)), 0.0, 0.0, T / 2)
    del rec0["rise_arc"], rec0["fall_arc"]
    e, d = logicbench.per_cycle_errors(rec0, 0.0, 1e9, arc_params(0.0, 0.0))
    assert max(abs(e)) < 1e-6 and max(abs(d)) < 1e-6
    bad = arc_record(T, 20, logicbench.static_phase_ps(p), -3.8, -2.1, T / 2)
    bad["rise_arc"] = bad["rise_arc"][:-1]
    with pytest.raises(logicbench.measure.MeasureError):
        logicbench.per_cycle_errors(bad, 0.0, 1e9, p)


# ---- the sweep's output

SWEEP_OK = """sweep estart = 32
sweep_in runs = 3284 ok = 3284
sweep_below runs = 4 ok = 4
sweep_low runs = 2068 ok = 2068
low_room_clr ok = 1
sweep_odd runs = 2494 ok = 2494
odd_restart locked_upper = 114 locked_lower = 1996 restarts = 2040
sweep_out runs = 47 ok = 47
monitor even_moves_off_slot = 0 even_stale_reads = 0 int_at_landing = 0 moves_at_landing = 0 invalid_codes = 0
edges = 276589
longest lock_edges = 172 error_edges = 173
coverage landings_e = 10 landings_o = 20 deferred = 3
done
"""


def test_sweep_in_runs_known_answer():
    # ESTART = 0 is the list of the search from the bottom: 1, 16, 17, 18, 95 .. 424 (top 432)
    assert logicbench.sweep_in_runs(0, 432) == 431 + 416 + 415 + 414 + 337 + 336 + 321 + 320 + 282 + 132 + 8
    assert logicbench.sweep_in_runs(32, 432) == 3412 - 4 * 32


def test_sweep_low_runs_known_answer():
    # ESTART = 64: TE 1, 16, 17, 63, 64 over every DT of the span (top 432), and the 5 periodic runs
    assert logicbench.sweep_low_runs(64, 432) == 431 + 416 + 415 + 369 + 368 + 5
    assert logicbench.sweep_low_runs(32, 432) == 2068
    assert logicbench.sweep_low_runs(48, 368) == 367 + 352 + 351 + 321 + 320 + 5


def test_sweep_odd_runs_known_answer():
    # TE 1, 16, 17, ESTART - 1, ESTART and 1 again (the other period), every DT of the span
    assert logicbench.sweep_odd_runs(64, 432) == 431 + 416 + 415 + 369 + 368 + 431
    assert logicbench.sweep_odd_runs(32, 432) == 2494
    assert logicbench.sweep_odd_runs(48, 368) == 367 + 352 + 351 + 321 + 320 + 367


def test_rtl_param_reads_nto(tmp_path):
    f = tmp_path / "c.sv"
    f.write_text("module m #(\n    parameter int NTO = 128,   // x\n    parameter int ESTART = 48  // y\n) ();\n")
    assert logicbench.rtl_param("NTO", f) == 128
    assert logicbench.rtl_param("NTO") >= 16          # the product's own
    with pytest.raises(ValueError):
        logicbench.rtl_param("NT", f)


def test_rtl_estart_reads_the_parameter(tmp_path):
    f = tmp_path / "c.sv"
    f.write_text("module m #(\n    parameter int NTO = 128,   // x\n    parameter int ESTART = 48  // y\n) ();\n")
    assert logicbench.rtl_estart(f) == 48
    assert logicbench.rtl_estart() % 16 == 0         # the product's own
    for bad in ("parameter int ESTART = 4x8\n", "module m;\n",
                "parameter int ESTART = 16,\nparameter int ESTART = 32\n"):
        f.write_text(bad)
        with pytest.raises(ValueError):
            logicbench.rtl_estart(f)


def test_parse_sweep_known_answer():
    got = logicbench.parse_sweep("bad_in TE 33 DT 5: ...\n" + SWEEP_OK.replace("ok = 3284", "ok = 3283"))
    assert got["in"] == (3284, 3283) and got["out"] == (47, 47) and got["edges"] == 276589
    assert got["below"] == (4, 4) and got["estart"] == 32
    assert got["low"] == (2068, 2068) and got["low_clr"] == 1
    assert got["monitor"]["even_stale_reads"] == 0 and got["bad"] == ["bad_in TE 33 DT 5: ..."]
    assert got["coverage"] == (10, 20, 3)
    assert got["odd"] == (2494, 2494) and got["odd_restart"] == (114, 1996, 2040)
    assert got["longest"] == (172, 173)


@pytest.mark.parametrize("text", [
    SWEEP_OK.replace("done\n", ""),                                   # not finished
    SWEEP_OK.replace("sweep_out runs = 47 ok = 47\n", ""),            # a figure missing
    SWEEP_OK.replace("sweep_low runs = 2068 ok = 2068\n", ""),
    SWEEP_OK.replace("low_room_clr ok = 1\n", ""),
    SWEEP_OK + "low_room_clr ok = 1\n",                              # repeated
    SWEEP_OK.replace("sweep_below runs = 4 ok = 4\n", ""),
    SWEEP_OK.replace("sweep estart = 32\n", ""),
    SWEEP_OK.replace(" invalid_codes = 0", ""),                       # a monitor missing
    SWEEP_OK + "sweep_in runs = 1 ok = 1\n",                          # repeated
    SWEEP_OK.replace("coverage landings_e = 10 landings_o = 20 deferred = 3\n", ""),
    SWEEP_OK.replace("sweep_odd runs = 2494 ok = 2494\n", ""),
    SWEEP_OK.replace("odd_restart locked_upper = 114 locked_lower = 1996 restarts = 2040\n", ""),
    SWEEP_OK + "odd_restart locked_upper = 1 locked_lower = 1 restarts = 1\n",
    SWEEP_OK.replace("longest lock_edges = 172 error_edges = 173\n", ""),
    SWEEP_OK + "longest lock_edges = 1 error_edges = 1\n",
    SWEEP_OK + "sweep_odd runs = 1 ok = 1\n",
    "",
])
def test_parse_sweep_fails_on_a_missing_or_repeated_figure(text):
    with pytest.raises(ValueError):
        logicbench.parse_sweep(text)


def test_sweep_checks_fail_on_a_miss_and_a_monitor():
    for mod, failed in ((lambda g: g, 0),
                        (lambda g: dict(g, **{"in": (3284, 3283)}), 1),
                        (lambda g: dict(g, monitor=dict(g["monitor"], even_stale_reads=1)), 1),
                        (lambda g: dict(g, out=(46, 46)), 1),
                        (lambda g: dict(g, low=(2068, 2067)), 1),
                        (lambda g: dict(g, low=(2067, 2067)), 1),     # a run short
                        (lambda g: dict(g, low_clr=0), 1),
                        (lambda g: dict(g, below=(4, 3)), 1),
                        (lambda g: dict(g, estart=0), 1),
                        (lambda g: dict(g, odd=(2494, 2493)), 1),
                        (lambda g: dict(g, odd=(2493, 2493)), 1),     # a run short
                        (lambda g: dict(g, longest=(191, 192)), 0),   # at the time-out's limits
                        (lambda g: dict(g, longest=(192, 150)), 1),   # TRACK at the time-out's edge
                        (lambda g: dict(g, longest=(150, 193)), 1)):  # an error after it
        chk = logicbench.Checks()
        logicbench.sweep_checks(chk, mod(logicbench.parse_sweep(SWEEP_OK)), estart=32, nto=192)
        assert len(chk.failed) == failed


def test_sweep_checks_list_a_missing_outcome_as_a_miss():
    for up, lo in ((0, 2494), (2494, 0)):
        chk = logicbench.Checks()
        g = dict(logicbench.parse_sweep(SWEEP_OK), odd_restart=(up, lo, 2040))
        logicbench.sweep_checks(chk, g, estart=32, nto=192)
        assert not chk.failed and len(chk.misses) == 1


# ---- the lock that holds, and the restart after the odd search's failure

def _lock_rec(lock_e, lock_o, states=None, low_room=None, pe=None, T=100.0):
    edges = []
    for k, (a, b) in enumerate(zip(lock_e, lock_o)):
        stt = {"state": format(states[k] if states else 2, "03b"), "err": "0", "err_sticky": "0",
               "low_room": str(low_room[k]) if low_room else "0"}
        edges.append({"k": k, "t": 8 * T * k, "lock_e": str(a), "lock_o": str(b), "lock": str(a & b),
                      "pe": pe[k] if pe else 30, "po": 200, "status": stt})
    return {"edges": edges, "period": T, "name": "r"}


def test_lock_cycles_known_answers():
    # lock_e set once at edge 3, lock_o at edge 6: 24 and 24 input cycles (8 a CLK8)
    ev, od = logicbench.lock_cycles(_lock_rec([0, 0, 0, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0, 1, 1]))
    assert (ev, od) == (24.0, 24.0)
    # lock_e given up at edge 5 and set again at edge 7: the second lock counts
    ev, od = logicbench.lock_cycles(_lock_rec([0, 0, 1, 1, 0, 0, 0, 1, 1, 1], [0] * 9 + [1]))
    assert (ev, od) == (56.0, 16.0)
    # no odd lock: the last even lock, no odd figure
    assert logicbench.lock_cycles(_lock_rec([0, 1, 0, 1], [0, 0, 0, 0])) == (24.0, None)
    assert logicbench.lock_cycles(_lock_rec([0, 0], [0, 0])) == (None, None)


def _restart_rec(order_ok=True, err=False, lowr_early=False, lowr_late=True, pe_end=30):
    # RESET, DIV, EVEN, XFER, ODD, EVEN (restart at 6), XFER, ODD, TRACK (lock at 10), 80 edges
    st = [0, 1, 2, 3, 4, 4, 2, 3, 4, 4] + [5] * 70
    if not order_ok:
        st[6] = 4
    n = len(st)
    lock_e = [0, 0, 0, 1, 1, 1, 0, 1, 1, 1] + [1] * 70
    lock_o = [0] * 10 + [1] * 70
    lowr = [1 if (lowr_early and k >= 4) or (lowr_late and k >= 7) else 0 for k in range(n)]
    rec = _lock_rec(lock_e, lock_o, states=st, low_room=lowr, pe=[360] * 6 + [pe_end] * 74)
    if err:
        rec["edges"][8]["status"]["err"] = "1"
    return rec


@pytest.mark.parametrize("kw, failed", [
    ({}, 0),
    (dict(order_ok=False), 1),        # no restart
    (dict(err=True), 1),              # an error on the way
    (dict(lowr_early=True), 1),       # low_room before the restart
    (dict(lowr_late=False), 1),       # low_room not set at the lock
    (dict(pe_end=48), 1),             # the lock not below ESTART
])
def test_new_path_checks_known_answer_and_each_slip(monkeypatch, kw, failed):
    monkeypatch.setattr(logicbench, "hold_figures", lambda rec, k, params, n_edges=0: (True, 0.5, 0.5))
    chk = logicbench.Checks()
    logicbench.new_path_checks(chk, params(0.0, 40.0), _restart_rec(**kw), estart=48)
    assert len(chk.failed) == failed


# ---- the synchronisers' structure on a yosys JSON netlist

def _flop(d, q, r="9"):
    return {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "R": "input", "Q": "output"},
            "connections": {"C": [2], "D": [d], "R": [r], "Q": [q]}}


def _netlist(extra_load=False, reset_extra=False, one_flop=False):
    # bits: 2 clk8, 3 rst_n, 4 pd_late, 5 s1.Q, 6 s2.Q, 7 rs0.Q, 8 rs1.Q = rst_i, 10 logic out
    cells = {
        "rs0": _flop("1", 7, r=3), "rs1": _flop(7, 8, r=3),
        "s1": _flop(4, 5, r=8), "s2": _flop(5, 6, r=8),
        "g": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
              "connections": {"A": [6], "B": [6], "Y": [10]}},
    }
    if one_flop:                       # pd_late straight into the flop that feeds the logic
        del cells["s1"]
        cells["s2"] = _flop(4, 6, r=8)
    if extra_load:                     # the first flop's output also feeds logic
        cells["g"]["connections"]["B"] = [5]
    if reset_extra:                    # rst_n resets a third flop
        cells["x"] = _flop(6, 11, r=3)
    ports = {"clk8": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "pd_late": {"direction": "input", "bits": [4]}, "y": {"direction": "output", "bits": [10]}}
    return {"modules": {"tadlo_ctrl": {"ports": ports, "cells": cells}}}


def test_sync_structure_holds_on_a_two_flop_synchroniser():
    assert logicbench.sync_structure(_netlist(), inputs=("pd_late",)) == []


@pytest.mark.parametrize("kw", [dict(one_flop=True), dict(extra_load=True), dict(reset_extra=True)])
def test_sync_structure_finds_each_slip(kw):
    assert len(logicbench.sync_structure(_netlist(**kw), inputs=("pd_late",))) == 1


def test_sync_structure_fails_on_a_missing_port_or_module():
    with pytest.raises(ValueError):
        logicbench.sync_structure(_netlist(), inputs=("dd_high",))
    with pytest.raises(ValueError):
        logicbench.sync_structure({"modules": {}})


# ---- the drift case's checks on a made-up record

def _drift_rec(pe_hi, pe_lo, sat_at=None, lost_at=None, n=200):
    # line 100 + 2 P ps; lock at edge 5, P_E 60 until edge 30, pe_hi until 120, then pe_lo
    edges = []
    for k in range(n):
        pe = 60 if k < 30 else pe_hi if k < 120 else pe_lo
        st = {"sat_e": "0", "sat_o": "0", "sat_e_sticky": "0", "sat_o_sticky": "0",
              "lol_e": "0", "lol_o": "0", "err": "0"}
        if sat_at is not None and k >= sat_at:
            st["sat_e"] = st["sat_e_sticky"] = "1"
        lock = "1" if k >= 5 and (lost_at is None or k != lost_at) else "0"
        edges.append({"k": k, "t": 1000.0 * k, "pe": pe, "po": pe + 50, "lock": lock, "lock_e": lock,
                      "lock_o": lock, "status": st})
    return {"edges": edges, "period": 208.33, "name": "drift"}


def test_drift_checks_known_answer_and_each_slip():
    p = Params(table=DelayTable([(0, 100.0), (TOP, 100.0 + 2.0 * TOP)]), t_rd=40.0, t_rep=40.0, t_div4=35.0,
               t_cq=20.0, t_out=40.0, pd_offset=0.0)
    case = {"name": "drift", "marks": (30, 60, 120, 121)}
    d = int(logicbench.DRIFT_PS / 2)            # positions for DRIFT_PS at 2 ps a position
    for rec, failed in ((_drift_rec(60 - d, 60 + d), 0),
                        (_drift_rec(60 + d, 60 - d), 1),          # the wrong way round
                        (_drift_rec(60 - d // 2, 60 + d), 1),     # half the drift followed
                        (_drift_rec(60 - d, 60 + d, sat_at=150), 1),
                        (_drift_rec(60 - d, 60 + d, lost_at=90), 1)):
        chk = logicbench.Checks()
        logicbench.drift_checks(chk, p, case, rec)
        assert len(chk.failed) == failed


# ---- the CLK8 period from the parameters

def test_cases_take_clk8_cycles_from_the_parameters():
    p8 = params(0.0, 40.0)
    p4 = Params(table=p8.table, t_rd=40.0, t_rep=40.0, t_div4=35.0, t_cq=20.0, t_out=40.0, clk8_cycles=4)
    for p, n in ((p8, 8), (p4, 4)):
        *_, (t_step, _k) = logicbench.cases_for(p)
        assert t_step == pytest.approx(60 * n * 1e6 / 4800.0)
        extra = logicbench.cases_for(p)[3]
        assert extra[1]["cycles"] == n * 260          # the enable case, 260 CLK8


# ---- tb_logic_vl's figures

def logic_run(reset, release, trace):
    return {"reset_state": tuple(reset), "release_state": tuple(release), "trace": (trace,)}


def test_logic_vl_figures_known_answers():
    good = logic_run(("40", "00", "f3"), ("12", "34", "56"), "aa")
    assert logicbench.logic_vl_figures([good, good]) == (0, 0, False, 0)
    # one bit of the CLK8 word and two of the controller's depend on the seed, the trace too
    other = logic_run(("40", "01", "f0"), ("12", "34", "56"), "ab")
    assert logicbench.logic_vl_figures([good, other]) == (3, 0, True, 0)
    # the PCLK word off its reset value (rcnt not at NRUN) in the first run
    off = logic_run(("00", "00", "f3"), ("12", "34", "56"), "aa")
    assert logicbench.logic_vl_figures([off, good])[3] == 1


def test_logic_vl_figures_garbled():
    good = logic_run(("40", "00", "f3"), ("12", "34", "56"), "aa")
    short = logic_run(("40", "00"), ("12", "34"), "aa")
    with pytest.raises(ValueError):
        logicbench.logic_vl_figures([good, short])
    with pytest.raises(ValueError):
        logicbench.logic_vl_figures([good])


# ---- loss of lock: the edge at which it is declared


def test_crosses_boundary_known_answers():
    assert logicbench.crosses_boundary(15, 16) and logicbench.crosses_boundary(16, 15)
    assert logicbench.crosses_boundary(79, 80) and logicbench.crosses_boundary(TOP - 16, TOP - 17)
    assert not logicbench.crosses_boundary(16, 17) and not logicbench.crosses_boundary(0, 1)
    assert not logicbench.crosses_boundary(TOP - 1, TOP)  # the top end's step shares C
    assert not logicbench.crosses_boundary(14, 16)        # not a +-1 step


def test_vote_runs_known_answer():
    assert logicbench.vote_runs("0110001") == [1, 1, 2, 1, 2, 3, 1]
    assert logicbench.vote_runs("") == []


def edges_of(pe, pd=None, cmp=None, dd=None, lock_e=None, lol_e=None, lock_o=None, lol_o=None):
    n = len(pe)
    col = lambda v, d: list(v) if v is not None else [d] * n
    pd, cmp, dd = col(pd, "0"), col(cmp, "0"), col(dd, "0")
    le, ll, lo, llo = col(lock_e, "0"), col(lol_e, "0"), col(lock_o, "0"), col(lol_o, "0")
    return [{"pe": pe[i], "pd": pd[i], "cmp": cmp[i], "dd": dd[i], "lock_e": le[i], "lock_o": lo[i],
             "status": {"lol_e": ll[i], "lol_o": llo[i]}} for i in range(n)]


def test_even_decisions_follow_the_cadence_and_its_holds():
    # decisions at 2, 5 (a step 15 -> 16 up across a boundary: hold), 9, 12 (a step 16 -> 15
    # down across it, shown at 13: hold), 16, 19
    pe = [15, 15, 15, 15, 15, 16, 16, 16, 16, 16, 16, 16, 16, 15, 15, 15, 15, 15, 15, 15, 15, 15]
    ds, bad = logicbench.even_decisions(edges_of(pe), 2, 19)
    assert ds == [2, 5, 9, 12, 16, 19] and bad == []
    # a move off the cadence is reported
    pe2 = list(pe)
    pe2[7] = 17
    pe2[8:13] = [17] * 5
    _, bad = logicbench.even_decisions(edges_of(pe2), 2, 19)
    assert 7 in bad


def lol_case(lr, k_lol_shift=0, n_dec=None):
    """A locked even loop at P = 40 (no boundary): lock at edge 3, then votes 0, 1, and lr + 2
    ones; lol_e set at the decision of the lr-th one (shifted by k_lol_shift decisions)."""
    n_dec = n_dec or lr + 4
    k0 = 3
    ds = [k0 + 3 * (i + 1) for i in range(n_dec)]
    n = ds[-1] + 4
    pd = ["0"] * n
    votes = ["0", "1"] + ["0"] + ["1"] * (n_dec - 3)
    for d, v in zip(ds, votes):
        pd[d - 2] = v
    k_lol = ds[2 + lr + k_lol_shift]          # the lr-th 1 in a row is the (3 + lr)-th vote... from index 3
    lock = ["0"] * k0 + ["1"] * (n - k0)
    lol = ["0"] * k_lol + ["1"] * (n - k_lol)
    return edges_of([40] * n, pd=pd, lock_e=lock, lol_e=lol), k_lol


def test_lol_edge_check_known_answer_and_a_count_one_short():
    e, k = lol_case(8)
    ok, detail = logicbench.lol_edge_check(e, "e", 8)
    assert ok, detail
    assert f"lol_e at CLK8 edge {k}" in detail
    e, _ = lol_case(8, k_lol_shift=-1)               # declared one vote early
    assert not logicbench.lol_edge_check(e, "e", 8)[0]
    e, _ = lol_case(8, k_lol_shift=1)                # one vote late
    assert not logicbench.lol_edge_check(e, "e", 8)[0]


def test_lol_edge_check_odd_loop_reads_the_duty_votes():
    # duty sequences of 4 edges: cmp at 1, 5, 9, ...; decisions at 3, 7, 11, ...; lock_o at 3
    n = 4 * 12 + 4
    cmp = ["1" if k % 4 == 1 else "0" for k in range(n)]
    ds = [k + 2 for k in range(n) if cmp[k] == "1" and k + 2 < n]
    dd = ["0"] * n
    votes = ["0", "1", "1", "1", "1"]                 # after the lock decision at 3
    for d, v in zip(ds[1:], votes):
        dd[d - 1] = v
    for d in ds[1 + len(votes):]:
        dd[d - 1] = "1"
    k_lol = ds[1 + 4]                                  # the 4th 1 in a row (LRO = 4 here)
    e = edges_of([100] * n, cmp=cmp, dd=dd, lock_o=["0"] * 3 + ["1"] * (n - 3),
                 lol_o=["0"] * k_lol + ["1"] * (n - k_lol))
    assert logicbench.lol_edge_check(e, "o", 4)[0]
    assert not logicbench.lol_edge_check(e, "o", 3)[0]


def test_lol_edge_check_fails_without_a_loss_of_lock_or_a_vote():
    e, _ = lol_case(8)
    for x in e:
        x["status"]["lol_e"] = "0"
    assert not logicbench.lol_edge_check(e, "e", 8)[0]
    e, _ = lol_case(8)
    e[4]["pd"] = "x"                 # the first vote after the lock (decision at 6) unknown
    ok, detail = logicbench.lol_edge_check(e, "e", 8)
    assert not ok and "x" in detail


def test_lol_counts_read_from_the_page(tmp_path):
    assert logicbench.lol_counts() == (64, 16)
    f = tmp_path / "README.md"
    f.write_text("no counts here\n")
    with pytest.raises(ValueError):
        logicbench.lol_counts(f)
    f.write_text("LRE = 64 equal even votes, LRO = 16 equal duty votes in a row\n" * 2)
    with pytest.raises(ValueError):
        logicbench.lol_counts(f)


# ---- the force path's sweep of start positions

FORCE_OK = """force_cfg 0 runs = 256 ok = 256 locked = 256 err1 = 0 err2 = 0 fallback = 0 err2_with_lock = 0 escape_e = 96 escape_o = 135
force_cfg 1 runs = 256 ok = 256 locked = 256 err1 = 0 err2 = 0 fallback = 128 err2_with_lock = 0 escape_e = 0 escape_o = 161
force_cfg 2 runs = 9 ok = 9 locked = 0 err1 = 9 err2 = 0 fallback = 0 err2_with_lock = 0 escape_e = 9 escape_o = 9
force_monitor even_moves_off_slot = 0 even_stale_reads = 0 int_at_landing = 0 moves_at_landing = 0 invalid_codes = 0
force_longest lock_edges = 2321 error_edges = 1693 fallback_lock_edges = 152
force_longest_runs lock: cfg 0 SE 250 SO 184; error: cfg 2 SE 184 SO 0; fallback lock: cfg 1 SE 250 SO 0
force_edges = 4123049
done
"""
FORCE_NAMES = ["a 4.8", "b 3.2", "c long"]


def test_parse_force_sweep_known_answer():
    got = logicbench.parse_force_sweep("bad_force cfg 1 T 312500 ...\n" + FORCE_OK, 3)
    assert [c["runs"] for c in got["cfg"]] == [256, 256, 9]
    assert got["cfg"][1]["fallback"] == 128 and got["cfg"][2]["err1"] == 9 and got["cfg"][0]["escape_o"] == 135
    assert got["longest"] == (2321, 1693, 152) and got["edges"] == 4123049
    assert got["monitor"]["int_at_landing"] == 0 and got["bad"] == ["bad_force cfg 1 T 312500 ..."]


@pytest.mark.parametrize("text, n", [
    (FORCE_OK.replace("done\n", ""), 3),                                          # not finished
    (FORCE_OK, 4),                                                               # a configuration missing
    (FORCE_OK.replace("force_cfg 1 ", "force_cfg 2 ", 1), 3),                     # out of order
    (FORCE_OK.replace(" escape_o = 161", ""), 3),                                 # a figure missing
    (FORCE_OK.replace("ok = 9 locked", "ok = 10 locked"), 3),                     # more right than run
    (FORCE_OK.replace(" invalid_codes = 0", ""), 3),                              # a monitor missing
    (FORCE_OK + "force_longest lock_edges = 1 error_edges = 1 fallback_lock_edges = 1\n", 3),   # repeated
    (FORCE_OK.replace("force_edges = 4123049\n", ""), 3),
    ("tb_force_sweep: configuration 0: even table short\n" + FORCE_OK, 3),       # the bench's own refusal
    ("", 3),
])
def test_parse_force_sweep_fails_on_a_garbled_output(text, n):
    with pytest.raises(ValueError):
        logicbench.parse_force_sweep(text, n)


def test_force_sweep_checks_fail_on_a_miss_a_monitor_and_the_time_out():
    base = logicbench.parse_force_sweep(FORCE_OK, 3)
    cfg = base["cfg"]
    for mod, failed in ((lambda g: g, 0),
                        (lambda g: dict(g, cfg=[dict(cfg[0], ok=255)] + cfg[1:]), 1),
                        (lambda g: dict(g, cfg=cfg[:2] + [dict(cfg[2], ok=8)]), 1),
                        (lambda g: dict(g, cfg=[dict(cfg[0], runs=0, ok=0)] + cfg[1:]), 1),   # nothing run
                        (lambda g: dict(g, monitor=dict(g["monitor"], moves_at_landing=1)), 1),
                        (lambda g: dict(g, longest=(6783, 6784, 191)), 0),   # at the time-outs' limits
                        (lambda g: dict(g, longest=(6784, 100, 100)), 1),    # TRACK at the time-out's edge
                        (lambda g: dict(g, longest=(100, 6785, 100)), 1),    # an error after it
                        (lambda g: dict(g, longest=(100, 100, 192)), 1)):    # the fallback's lock too late
        chk = logicbench.Checks()
        logicbench.force_sweep_checks(chk, mod(base), FORCE_NAMES, ntf=6784, nto=192)
        assert len(chk.failed) == failed


def test_force_sweep_checks_list_missing_coverage_and_refuse_a_name_count():
    base = logicbench.parse_force_sweep(FORCE_OK, 3)
    no_fb = dict(base, cfg=[dict(c, fallback=0) for c in base["cfg"]])
    chk = logicbench.Checks()
    logicbench.force_sweep_checks(chk, no_fb, FORCE_NAMES, ntf=6784, nto=192)
    assert not chk.failed and len(chk.misses) == 1
    e2 = dict(base, cfg=base["cfg"][:2] + [dict(base["cfg"][2], err2_with_lock=1)])
    chk = logicbench.Checks()
    logicbench.force_sweep_checks(chk, e2, FORCE_NAMES, ntf=6784, nto=192)
    assert not chk.failed and len(chk.misses) == 1
    with pytest.raises(ValueError):
        logicbench.force_sweep_checks(logicbench.Checks(), base, FORCE_NAMES[:2], ntf=6784, nto=192)


def test_force_sweep_config_known_answer():
    # a line 150 + 1.5 P ps (even) and 160 + 1.5 P (odd), t_rd + t_rep = 80 ps, dm 1.25 ps
    p = Params(table=DelayTable([(0, 150.0), (TOP, 150.0 + 1.5 * TOP)]),
               odd_table=DelayTable([(0, 160.0), (TOP, 160.0 + 1.5 * TOP)]),
               t_rd=40.0, t_rep=40.0, t_div4=35.0, t_cq=20.0, t_out=40.0, dm=1.25)
    name, text = logicbench.force_sweep_config("x", p, 312.5, 0.2, (0, 184, TOP))
    lines = text.split("\n")
    assert name == "x" and len(lines) == 4
    assert lines[0] == "312500 200 80000 1250"
    de, do = [int(v) for v in lines[1].split()], [int(v) for v in lines[2].split()]
    assert len(de) == len(do) == TOP + 1
    assert (de[0], de[184], de[TOP]) == (150000, 426000, round(1000 * (150.0 + 1.5 * TOP)))
    assert (do[0], do[TOP]) == (160000, round(1000 * (160.0 + 1.5 * TOP)))
    assert lines[3] == f"3 0 184 {TOP}"
    for bad in (dict(duty=0.0), dict(duty=1.0), dict(period_ps=0.0), dict(starts=(0, TOP + 1)), dict(starts=())):
        kw = dict(duty=0.5, period_ps=312.5, starts=(0, 184))
        kw.update(bad)
        with pytest.raises(ValueError):
            logicbench.force_sweep_config("x", p, kw["period_ps"], kw["duty"], kw["starts"])


def test_force_sweep_configs_cover_both_rates_the_duties_and_no_lock():
    p = Params(table=DelayTable([(0, 150.0), (TOP, 702.0)]), t_rd=40.0, t_rep=40.0, t_div4=35.0,
               t_cq=20.0, t_out=40.0)
    cfgs = logicbench.force_sweep_configs(p, {"ss": p})
    names = [n for n, _ in cfgs]
    assert len(cfgs) == 2 * 2 * 3 + 2 + 1 and len(set(names)) == len(names)
    heads = [t.split("\n")[0].split() for _, t in cfgs]
    assert {h[0] for h in heads[:12]} == {"208333", "312500"}
    assert {h[1] for h in heads[:12]} == {"200", "500", "800"}
    # the period beyond the span: 1.25 of the longest FB delay, the few starts
    assert int(heads[-1][0]) == round(1.25 * (40 + 702 + 40) * 1000) and cfgs[-1][1].endswith(f"3 0 184 {TOP}")


# ---- the force path's lock edges from presets

def _flag_rec(name, lock, lock_e, lock_o, n=10):
    """A record whose flags rise at the given edge indices (None: never)."""
    f = lambda k0, k: "1" if k0 is not None and k >= k0 else "0"
    return {"name": name, "edges": [{"lock": f(lock, k), "lock_e": f(lock_e, k), "lock_o": f(lock_o, k)}
                                    for k in range(n)]}


def test_force_preset_edges_count_from_the_first_edge_after_the_release():
    rows = logicbench.force_preset_edges([_flag_rec("4.8 GHz even +3 odd -3", 6, 4, 6),
                                          _flag_rec("3.2 GHz even +3 odd +3", None, 5, None)])
    assert rows == [("4.8 GHz even +3 odd -3", 7, 5, 7), ("3.2 GHz even +3 odd +3", None, 6, None)]


def test_force_preset_worst_picks_the_latest_and_a_miss():
    rows = [("4.8 GHz a", 25, 24, 25), ("4.8 GHz b", 29, 20, 29), ("4.8 GHz c", 21, 20, 21),
            ("3.2 GHz a", 26, 20, 26), ("3.2 GHz b", 21, 20, 21)]
    assert logicbench.force_preset_worst(rows) == {"4.8": 29, "3.2": 26}
    assert logicbench.force_preset_worst(rows[::-1]) == {"4.8": 29, "3.2": 26}
    assert logicbench.force_preset_worst(rows + [("3.2 GHz c", None, 20, None)])["3.2"] is None
    assert logicbench.force_preset_worst([("3.2 GHz c", None, 20, None)] + rows)["3.2"] is None


def test_force_preset_cases_apply_the_offsets_at_both_rates():
    p = params(0.0, 40.0)
    cases = logicbench.force_preset_cases(p, presets=((3, -3), (-4, 4)))
    assert [c["name"] for c in cases] == ["4.8 GHz even +3 odd -3", "4.8 GHz even -4 odd +4",
                                          "3.2 GHz even +3 odd -3", "3.2 GHz even -4 odd +4"]
    for c in cases:
        T = c["period"]
        pe, _ = logicbench.even_lock_position(p, T)
        po = logicbench.odd_lock_position(p, T, pe)
        de, do = (3, -3) if "+3" in c["name"] else (-4, 4)
        assert c["force"] == [pe + de, po + do] and c["duty"] == 0.2 and c["cycles"] == 8 * 140
    with pytest.raises(logicbench.ModelError):
        logicbench.force_preset_cases(p, presets=((400, 0),))


def _end_rec(states, lock_from, err_at=None, n=None):
    n = n or len(states)
    edges = []
    for k in range(n):
        stt = {"state": format(states[min(k, len(states) - 1)], "03b"), "err": "1" if err_at is not None and k >= err_at else "0"}
        edges.append({"k": k, "t": 1000.0 * k, "pe": 80, "po": 140, "lock": "1" if k >= lock_from else "0",
                      "status": stt})
    return {"edges": edges, "period": 208.33, "name": "end"}


def test_force_end_checks_known_answer_and_each_slip(monkeypatch):
    monkeypatch.setattr(logicbench, "hold_figures", lambda rec, k, params, n_edges=0: (True, 0.5, 0.5))
    p = params(0.0, 40.0)
    # RESET 4 edges, DIV at edge 4, FORCE from 7, TRACK with lock from edge 20: 16 CLK8 after DIV
    good = [0] * 4 + [1] * 3 + [7] * 13 + [5] * 10
    case = [{"name": "4.8 GHz from (0, 0)"}]
    for rec, ntf, failed in ((_end_rec(good, 20), 17, 0),
                             (_end_rec(good, 20), 16, 1),                 # TRACK at the time-out's edge
                             (_end_rec(good, 20, err_at=25), 17, 1),      # an error after it
                             (_end_rec([0] * 4 + [1] * 3 + [2] * 13 + [5] * 10, 20), 17, 1),   # not the force path
                             (_end_rec(good, 10 ** 6), 17, 1)):           # never locked
        chk = logicbench.Checks()
        logicbench.force_end_checks(chk, p, case, [rec], ntf=ntf)
        assert len(chk.failed) == failed


def test_force_end_cases_name_the_starts_and_refuse_a_bad_one():
    cases = logicbench.force_end_cases(starts=(("4.8", 0, TOP), ("3.2", 199, TOP)), n8=8)
    assert [c["name"] for c in cases] == [f"4.8 GHz from (0, {TOP})", f"3.2 GHz from (199, {TOP})"]
    assert cases[1]["force"] == [199, TOP] and cases[1]["after_lock"] == logicbench.HOLD_EDGES
    assert cases[0]["cycles"] == 8 * logicbench.FORCE_END_CLK8
    for bad in ((("4.8", 0, TOP + 1),), (("4.0", 0, 0),)):
        with pytest.raises(logicbench.ModelError):
            logicbench.force_end_cases(starts=bad)


# ---- the move of the operating point after lock

from tadlo.model import TOP


def _base():
    return Params(table=DelayTable([(0, 150.0), (TOP, 700.0)]), t_rd=30.0, t_rep=10.0, t_div4=35.0,
                  t_cq=20.0, t_out=12.0, dm=1.0)


def test_move_params_known_answer():
    # An end at top 100: the even line 100 .. 300 (2 ps a position), the odd one 90 .. 390;
    # the fixed 80 ps split 3 : 1 as in the base (t_rd 30, t_rep 10); beyond 100 the lines go on.
    end = {"fixed_ps": 80.0, "de0_ps": 100.0, "detop_ps": 300.0, "do0_ps": 90.0, "dotop_ps": 390.0}
    p = logicbench.move_params(_base(), end, 100)
    assert p.t_rd == pytest.approx(60.0) and p.t_rep == pytest.approx(20.0)
    assert p.table(0) == pytest.approx(100.0) and p.table(50) == pytest.approx(200.0)
    assert p.odd_table(100) == pytest.approx(390.0) and p.odd_table(TOP) == pytest.approx(90.0 + 3.0 * TOP)
    assert p.fb_delay(10) == pytest.approx(80.0 + 120.0)
    assert p.odd_fb_delay(0) == pytest.approx(80.0 + 90.0 + 1.0)
    assert p.t_out == 12.0 and p.dm == 1.0 and p.t_div4 == 35.0


def test_move_cases_plan_and_lengths():
    bases = {c: _base() for c in ("tt", "ss", "ff")}
    cases, top = logicbench.move_cases(bases)
    n_sweep = len(logicbench.MOVE_RATES_GHZ)
    assert top == 432 and len(cases) == 2 * n_sweep + 2 * 2 * len(logicbench.MOVE_END_CORNERS)
    ff = [c for c in cases if c["corner"] == "ff"]
    assert {c["name"].split(" at ")[0] for c in ff} == {"move ff slow to fast", "move ff fast to slow"}
    for c in cases:
        a0, a1 = c["marks"]
        mv = c["move"]
        n8 = 8 * c["period"]
        assert a0 == logicbench.MOVE_START and mv["t0"] == pytest.approx(a0 * n8)
        assert mv["t1"] == pytest.approx(a1 * n8) and a1 > a0
        assert c["cycles"] == 8 * (a1 + logicbench.MOVE_HOLD)
    # ff at 3.2 GHz, slow to fast, on the ends' own figures: the odd line's room above is the
    # least, 74.76 + 755.66 + dm (1 ps here) - 2.5 T = 50.17 ps
    c = next(x for x in ff if x["name"] == "move ff slow to fast at 3.20 GHz")
    assert c["room"]["where"] == "odd_above" and c["room"]["least"] == pytest.approx(50.17, abs=1e-6)


def _move_rec(duty=0.5, top_at=None, sat_at=None, lost_at=None, n=300, T=300.0, sticky_before=False):
    # lock at edge 10; the move over edges 100 .. 200; CKOUT high duty T of every cycle
    edges = []
    for k in range(n):
        st = {f: "0" for f in ("sat_e", "sat_o", "sat_e_sticky", "sat_o_sticky", "lol_e", "lol_o", "err")}
        if sat_at is not None and k >= sat_at:
            st["sat_o"] = st["sat_o_sticky"] = "1"
        if sticky_before and k >= 5:
            st["sat_o_sticky"] = "1"          # set by the search before the lock, and kept
        lock = "1" if k >= 10 and (lost_at is None or k < lost_at) else "0"
        po = TOP if top_at is not None and k >= top_at else 250
        edges.append({"k": k, "t": 8 * T * k, "pe": 150, "po": po, "lock": lock, "lock_e": lock,
                      "lock_o": lock, "status": st})
    t_in = [T * i for i in range(8 * n + 8)]
    return {"edges": edges, "period": T, "name": "move", "t_in": t_in,
            "rise": [t + 5.0 for t in t_in], "fall": [t + 5.0 + duty * T for t in t_in]}


def test_move_checks_known_answer_and_each_slip():
    case = {"name": "move", "marks": (100, 200), "room": {"pe": 150, "po": 250, "n": 2, "least": 10.0,
                                                          "where": "odd_above"}}
    for rec, ok in ((_move_rec(), True), (_move_rec(duty=0.45), False), (_move_rec(duty=0.56), False),
                    (_move_rec(top_at=150), False), (_move_rec(sat_at=160), False),
                    (_move_rec(lost_at=180), False), (_move_rec(n=150), False),
                    (_move_rec(sticky_before=True), True), (_move_rec(sticky_before=True, sat_at=160), False)):
        chk = logicbench.Checks()
        got, fig = logicbench.move_checks(chk, case, rec)
        assert got == ok and len(chk.failed) == (0 if ok else 1)
    chk = logicbench.Checks()
    _, fig = logicbench.move_checks(chk, case, _move_rec(duty=0.51))
    assert fig["duty"][0] == pytest.approx(51.0) and fig["duty"][1] == pytest.approx(51.0)


def test_move_ends_at_another_top_fail(tmp_path):
    # the ends file must give its figures at the line's own top end; the same figures said to
    # be at 368 would have the lines continued beyond what was measured: the bench fails
    text = pathlib.Path(logicbench.MOVE_ENDS_FILE).read_text()
    ends, top = logicbench.move_ends()
    assert top == TOP and set(ends) == {"tt", "ss", "ff"}
    bad = tmp_path / "ends.txt"
    bad.write_text(text.replace("top = %d" % TOP, "top = 368"))
    assert "top = 368" in bad.read_text()
    with pytest.raises(ModelError):
        logicbench.move_ends(bad)
    with pytest.raises(ModelError):
        logicbench.move_cases({c: _base() for c in ("tt", "ss", "ff")}, bad)


