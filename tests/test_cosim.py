"""The controller's RTL under Icarus (cocotb) closed around the model: tadlo.cosim.

Runs real simulations (a few seconds): cocotb and Icarus must be installed; a missing one is
a failure, never a skip.
"""

import pytest

from tadlo import cosim
from tadlo.model import TOP, DelayTable, Params, even_lock_position, odd_lock_position

T48 = 1e6 / 4800.0


def params():
    return Params(table=DelayTable([(0, 148.0), (TOP, 148.0 + 1.5 * TOP)]), t_rd=40.0, t_rep=60.0, t_div4=35.0)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    p = params()
    pe, _ = even_lock_position(p, T48)
    po = odd_lock_position(p, T48, pe)
    cases = [
        {"name": "reset", "period": T48, "duty": 0.5, "cycles": 1600, "after_lock": 8},
        {"name": "force", "period": T48, "duty": 0.2, "cycles": 400, "force": [pe + 3, po + 3]},
        {"name": "stuck", "period": T48, "duty": 0.5, "cycles": 400, "pd_stuck": 1},
    ]
    return p, (pe, po), cosim.run_cases(p, cases, tmp_path_factory.mktemp("cosim"), tag="t")


def test_lock_from_reset_at_the_loop_equations_positions(records):
    p, (pe, po), rec = records
    r = rec[0]
    assert not r.get("stopped") and r["reset_word_ok"] and r["reset_unknown"] == 0
    ev, od = cosim.lock_cycles(r)
    assert ev is not None and od is not None and 0 < ev < 600
    last = r["edges"][-1]
    assert abs(last["pe"] - pe) <= 2 and abs(last["po"] - po) <= 3
    # The code transfer: within the two CLK8 edges after the one that set lock_e, the odd
    # line takes the even code.
    ie = cosim.first_edge(r, "lock_e")
    assert any(e["po"] == e["pe"] for e in r["edges"][ie:ie + 3])


def test_force_path_loads_presets_and_locks(records):
    _, (pe, po), rec = records
    e = rec[1]["edges"]
    # the start positions load at the edge that enters DIV, the 5th after the reset's release
    # (edge index 4: two edges of the reset's synchroniser, two of the enable's)
    assert (e[4]["pe"], e[4]["po"]) == (pe + 3, po + 3) and (e[3]["pe"], e[3]["po"]) == (0, 0)
    k = cosim.first_edge(rec[1], "lock")
    assert k is not None and k < 32
    assert len(rec[1]["rise"]) > 300 and len(rec[1]["t_in"]) > 300


def test_stuck_phase_detector_never_locks(records):
    r = records[2][2]
    assert cosim.first_edge(r, "lock_e") is None
    # a detector that always says late never arms the coarse search's flip: P_E only rises
    pes = [x["pe"] for x in r["edges"]]
    assert pes[-1] > pes[0] and all(b >= a for a, b in zip(pes, pes[1:]))
    assert all(x["pd"] == "1" for x in r["edges"][1:])


def test_acquire_file_of_the_force_case(records, tmp_path):
    rec = records[2][1]
    path = tmp_path / "acquire.csv"
    cosim.write_acquire(rec, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "edge,t_ns,pe,po,lock_e,lock_o,lock,lol_e,lol_o"
    assert len(lines) == len(rec["edges"]) + 1
    rows = [l.split(",") for l in lines[1:]]
    assert [int(r[0]) for r in rows] == list(range(len(rows)))
    # times in ns from the reset's release, one CLK8 period (8 input periods) apart
    t = [float(r[1]) for r in rows]
    assert t[1] - t[0] == pytest.approx(8 * T48 / 1000.0, abs=1e-6)
    e = rec["edges"][7]
    assert rows[7][2:7] == [str(e["pe"]), str(e["po"]), e["lock_e"], e["lock_o"], e["lock"]]
    assert rows[-1][6] == "1"


def test_acquire_file_without_loss_of_lock_fails(records, tmp_path):
    rec = dict(records[2][1])
    rec["edges"] = [dict(e, status={}) for e in rec["edges"]]
    with pytest.raises(cosim.CosimError, match="lol_e"):
        cosim.write_acquire(rec, tmp_path / "a.csv")


def test_loop_case_presets_even_above_odd_below():
    p = params()
    case, t_step, t_end, (pe, po) = cosim.loop_case(p, lock=(100, 170))
    assert case["force"] == [103, 167] and (pe, po) == (100, 170)
    case, *_ = cosim.loop_case(p, lock=(100, 170), preset=(90, 180))
    assert case["force"] == [90, 180]
    with pytest.raises(Exception, match="preset"):
        cosim.loop_case(p, lock=(100, 170), preset=(90, TOP + 1))


def test_loop_case_takes_the_bench_duty():
    p = params()
    case, *_ = cosim.loop_case(p, lock=(100, 170))
    assert case["duty"] == 0.2
    case, *_ = cosim.loop_case(p, lock=(100, 170), duty=0.8)
    assert case["duty"] == 0.8 and "80%" in case["name"]
    for bad in (0.1, 0.9):
        with pytest.raises(Exception, match="duty"):
            cosim.loop_case(p, lock=(100, 170), duty=bad)


@pytest.mark.parametrize("order", [1, -1])
def test_model_bench_prints_the_worst_of_the_six_lock_cases(monkeypatch, capsys, order):
    """Six lock cases with unequal even and odd lock times, in both orders: the bench prints
    the largest of each (a min, or the first or last case, would print another number)."""
    T = cosim.F48
    even = [100, 450, 200, 300, 150, 250][::order]
    odd = [30, 60, 390, 90, 120, 45][::order]

    def fake_run_cases(params, cases, build_dir=None, tag=""):
        recs = []
        for i, c in enumerate(cases):
            e, o = (even[i], odd[i]) if i < 6 else (50, 20)
            recs.append({"name": c["name"], "period": T, "edges": [
                {"t": e * T, "lock_e": "1", "lock_o": "0", "pe": 1, "po": 1},
                {"t": (e + o) * T, "lock_e": "1", "lock_o": "1", "pe": 1, "po": 1}],
                "t_in": [], "rise": []})
        return recs

    monkeypatch.setattr(cosim, "run_cases", fake_run_cases)
    p = Params(table=DelayTable([(0, 148.0), (TOP, 148.0 + 1.5 * TOP)]), t_rd=40.0, t_rep=60.0, t_div4=35.0)
    cosim.model_bench(p, lock=(100, 150))
    out = capsys.readouterr().out
    assert "even_lock_cycles = 450" in out and "odd_lock_cycles = 390" in out


def _lock_rec(name, ev, od, T=cosim.F48, stopped=None):
    """A record whose lock_e rises at input cycle ev and lock_o od cycles later (None: never)."""
    edges = [{"t": 10 * T, "lock_e": "0", "lock_o": "0"}]
    if ev is not None:
        edges.append({"t": ev * T, "lock_e": "1", "lock_o": "0"})
        if od is not None:
            edges.append({"t": (ev + od) * T, "lock_e": "1", "lock_o": "1"})
    rec = {"name": name, "period": T, "edges": edges}
    if stopped:
        rec["stopped"] = stopped
    return rec


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_count_an_unlocked_loop_past_its_run(order, capsys):
    """A loop that never locks reads one more than its case's run (2400 + 1), in whichever
    case it lies; locked cases give their worst; the bound is listed."""
    cases = [{"name": f"c{i}", "cycles": 2400} for i in range(3)]
    recs = [_lock_rec("c0", 235, 264), _lock_rec("c1", 163, None), _lock_rec("c2", 300, 232)]
    if order < 0:
        cases, recs = cases[::-1], recs[::-1]
    e, o, unlocked = cosim.lock_figures(cases, recs)
    assert (e, o) == (300, 2401)
    assert unlocked == [("c1, odd loop", 2400)]
    e, o, unlocked = cosim.lock_figures(cases[:1], recs[:1]) if order > 0 else cosim.lock_figures(cases[-1:], recs[-1:])
    assert (e, o, unlocked) == (235, 264, [])


def test_lock_figures_even_never_locked_counts_both():
    cases = [{"name": "a", "cycles": 1200}, {"name": "b", "cycles": 1200}]
    e, o, unlocked = cosim.lock_figures(cases, [_lock_rec("a", 200, 100), _lock_rec("b", None, None)])
    assert (e, o) == (1201, 1201)
    assert [n for n, _ in unlocked] == ["b, even loop", "b, odd loop"]


@pytest.mark.parametrize("cases, recs, why", [
    ([{"name": "a", "cycles": 2400}], [_lock_rec("a", 100, None, stopped="invalid code")], "stopped"),
    ([{"name": "a", "cycles": 2400}], [_lock_rec("b", 100, 50)], "for case"),
    ([{"name": "a", "cycles": 2400}], [], "records"),
    ([{"name": "a", "cycles": 0}], [_lock_rec("a", 100, 50)], "run length"),
])
def test_lock_figures_fail_on_a_stop_or_a_mismatch(cases, recs, why):
    with pytest.raises(cosim.CosimError, match=why):
        cosim.lock_figures(cases, recs)


def test_model_bench_prints_an_unlocked_loop_as_a_failing_figure(monkeypatch, capsys):
    T = cosim.F48

    def fake_run_cases(params, cases, build_dir=None, tag=""):
        recs = []
        for i, c in enumerate(cases):
            e, o = (300, None) if i == 4 else (100, 50)
            edges = [{"t": e * T, "lock_e": "1", "lock_o": "0", "pe": 1, "po": 1}]
            if o is not None:
                edges.append({"t": (e + o) * T, "lock_e": "1", "lock_o": "1", "pe": 1, "po": 1})
            recs.append({"name": c["name"], "period": T, "edges": edges, "t_in": [], "rise": []})
        return recs

    monkeypatch.setattr(cosim, "run_cases", fake_run_cases)
    p = Params(table=DelayTable([(0, 148.0), (TOP, 148.0 + 1.5 * TOP)]), t_rd=40.0, t_rep=60.0, t_div4=35.0)
    cosim.model_bench(p, lock=(100, 150))
    out = capsys.readouterr().out
    assert "even_lock_cycles = 300" in out and "odd_lock_cycles = 2401" in out
    assert "not locked within 2400 input cycles: lock from reset 3.2 GHz 50%, odd loop" in out
    assert "FAILED lock" not in out


def _locked_rec(period, pe, po):
    edges = [{"t": 100.0 * period, "pe": pe, "po": po, "lock_e": "1", "lock_o": "0"},
             {"t": 200.0 * period, "pe": pe, "po": po, "lock_e": "1", "lock_o": "1"}]
    return {"period": period, "edges": edges}


def test_headroom_figures_known_answer_and_worst_of_duties():
    # even line 148 + 1.5 P ps; odd line 1 ps slower at every position
    p = Params(table=DelayTable([(0, 148.0), (TOP, 148.0 + 1.5 * TOP)]), odd_table=DelayTable([(0, 149.0), (TOP, 149.0 + 1.5 * TOP)]),
               t_rd=40.0, t_rep=60.0, t_div4=35.0)
    cases = [{"name": "a", "period": cosim.F48}, {"name": "b", "period": cosim.F48},
             {"name": "c", "period": cosim.F32}]
    for order in (1, -1):
        recs = [_locked_rec(cosim.F48, 80, 150), _locked_rec(cosim.F48, 90, 140), _locked_rec(cosim.F32, 200, 300)]
        hr = cosim.headroom_figures(p, cases[::order], recs[::order])
        assert hr[("even", "below", "48")] == pytest.approx(1.5 * 80)       # the lower of 80 and 90
        assert hr[("even", "above", "48")] == pytest.approx(1.5 * (TOP - 90))
        assert hr[("odd", "below", "48")] == pytest.approx(1.5 * 140)
        assert hr[("odd", "above", "48")] == pytest.approx(1.5 * (TOP - 150))
        assert hr[("even", "below", "32")] == pytest.approx(300.0)
        assert hr[("odd", "above", "32")] == pytest.approx(1.5 * (TOP - 300))


def test_headroom_figures_fail_without_lock_or_rate():
    p = params()
    rec = _locked_rec(cosim.F48, 80, 150)
    rec["edges"] = [dict(e, lock_o="0") for e in rec["edges"]]
    with pytest.raises(cosim.CosimError, match="did not lock"):
        cosim.headroom_figures(p, [{"name": "a", "period": cosim.F48}], [rec])
    with pytest.raises(cosim.CosimError, match="neither"):
        cosim.headroom_figures(p, [{"name": "a", "period": 400.0}], [_locked_rec(400.0, 80, 150)])
    with pytest.raises(cosim.CosimError, match="headroom of the even"):
        cosim.headroom_figures(p, [{"name": "a", "period": cosim.F48}], [_locked_rec(cosim.F48, TOP + 1, 150)])
