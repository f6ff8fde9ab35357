"""The staircase in pieces run side by side (tadlo.loopcal merge_pieces, and the stair and
stair-lock commands with several runs): every figure from the pieces that hold what it needs,
known answers on the synthetic staircase of tests/test_loopcal.py split in two, both orders of
the pieces, and a piece that disagrees, lacks what a figure needs, or is garbled or missing,
fails."""

import numpy as np
import pytest

from tadlo import loopcal
from test_loopcal import LIST_E, LIST_O, T_PS, stair_waves

# Two pieces of the synthetic staircase (LIST_E, LIST_O; each list a run's stepper list, the
# first entry the first edge out of the reset): A holds the pairs up to (80, 128), so both
# lines' 48 and 80 (dm) in one piece; B ramps from the first entries to (112, 160), one entry
# a step, and holds it to its end.
PIECE_A = ([0, 0, 0, 16, 16, 24, 24, 32, 32, 48, 48, 80, 80],
           [48, 48, 48, 64, 64, 72, 72, 80, 80, 96, 96, 128, 128])
PIECE_B = ([0, 32, 64, 112, 112, 112, 112, 112],
           [48, 80, 128, 160, 160, 160, 160, 160])
WHOLE = 38.0 + 150.0 + 36.0      # t_rd + d_e(0) + t_rep of stair_waves' defaults


def fb_known(p, base=150.0):
    return 38.0 + base + 1.7 * p + 36.0


def waves_of(lists, **kw):
    """A piece's synthetic waves, at least as long as the whole staircase's (42 periods)."""
    return stair_waves(lists=lists, tail=max(0, 2 * (len(LIST_E) - len(lists[0]))), **kw)


def edges(lists, **kw):
    w, rel = waves_of(lists, **kw)
    return loopcal.stair_edges(w, T_PS, rel, 0.7)


def test_pieces_known_answer():
    res, by_piece, sources = loopcal.merge_pieces([edges(PIECE_A), edges(PIECE_B)])
    table, dm, _ = loopcal.stair_table(res)
    assert set(table) == set(LIST_E) | set(LIST_O)
    for p, v in table.items():
        assert v == pytest.approx(fb_known(p), abs=0.05), p
    assert set(dm) == {48, 80} and all(v == pytest.approx(2.0, abs=0.05) for v in dm.values())
    # each row from the piece that held it
    assert sources[("fb", 112)] == [2] and sources[("odd", 160)] == [2]
    assert sources[("fb", 48)] == [1] and sources[("odd", 48)] == [1]
    for k, v in (("t_rd_ps", 38.0), ("t_rep_ps", 36.0), ("t_div4_ps", 35.0), ("t_cq_ps", 22.0),
                 ("t_cq_codes_ps", 20.0), ("t_out_ps", 30.0), ("t_out_odd_ps", 33.0),
                 ("pd_latency_ps", 25.0), ("dd_latency_ps", 400.0), ("first_fb_ps", WHOLE)):
        assert res[k] == pytest.approx(v, abs=0.05), k
    assert res["n0"] == 2 and res["clk8_cycles"] == 8
    assert [i for i, _ in by_piece["t_rd_ps"]] == [1, 2]
    # the pieces' clean edges and CLK8 periods add up
    own = [loopcal.stair_figures(edges(x)) for x in (PIECE_A, PIECE_B)]
    assert res["clean"] == sum(f["clean"] for f in own)
    assert res["clk8_periods_n"] == sum(f["clk8_periods_n"] for f in own)
    sk = loopcal.arc_skews(res)
    assert sk["e"]["skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_pieces_agree_with_the_whole_run():
    w, rel = stair_waves()
    whole = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    res, _, _ = loopcal.merge_pieces([edges(PIECE_A), edges(PIECE_B)])
    t_whole, dm_whole, _ = loopcal.stair_table(whole)
    t_res, dm_res, _ = loopcal.stair_table(res)
    assert set(t_whole) == set(t_res)
    for p in t_whole:
        assert t_res[p] == pytest.approx(t_whole[p], abs=0.01), p
    for k in ("t_rd_ps", "t_rep_ps", "t_div4_ps", "t_cq_ps", "t_out_ps", "t_out_fall_ps",
              "t_out_odd_ps", "t_out_odd_fall_ps", "pd_latency_ps", "dd_latency_ps"):
        assert res[k] == pytest.approx(whole[k], abs=0.01), k


def test_one_piece_is_the_run_itself():
    w, rel = stair_waves()
    whole = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    res, by_piece, _ = loopcal.merge_pieces([loopcal.stair_edges(w, T_PS, rel, 0.7)])
    for k, v in whole.items():
        assert res[k] == v, k
    assert all(len(v) == 1 for v in by_piece.values())


def test_pieces_in_both_orders():
    # unequal pieces (B's t_rd 0.8 ps longer, its lines 1 ps shorter): the pooled figures and
    # the shortest line are the same whichever piece comes first
    a = edges(PIECE_A)
    b = edges(PIECE_B, t_rd=38.8, d_e=lambda p: 149.0 + 1.7 * p)
    ab, by_ab, src_ab = loopcal.merge_pieces([a, b])
    ba, by_ba, src_ba = loopcal.merge_pieces([b, a])
    pooled = np.mean(a["rd"] + b["rd"])
    assert ab["t_rd_ps"] == pytest.approx(pooled, abs=1e-9) and ba["t_rd_ps"] == pytest.approx(pooled, abs=1e-9)
    assert 38.0 < pooled < 38.8
    assert ab["dmin_ps"] == pytest.approx(149.0, abs=0.05) and ba["dmin_ps"] == ab["dmin_ps"]
    for k in ("t_rep_ps", "t_div4_ps", "t_cq_ps", "t_out_ps", "t_out_odd_ps", "pd_latency_ps",
              "dd_latency_ps", "first_fb_ps", "n0", "clk8_cycles", "clean", "edges"):
        assert ab[k] == pytest.approx(ba[k], abs=1e-9), k
    for line in ("even", "odd", "fb"):
        assert {p: sorted(v) for p, v in ab[line].items()} == {p: sorted(v) for p, v in ba[line].items()}
    assert src_ab[("fb", 112)] == [2] and src_ba[("fb", 112)] == [1]
    assert dict(by_ab["t_rd_ps"])[2] == pytest.approx(38.8, abs=0.05)
    assert dict(by_ba["t_rd_ps"])[1] == pytest.approx(38.8, abs=0.05)


@pytest.mark.parametrize("kw, name", [({"t_rd": 40.0}, "t_rd_ps"), ({"t_rep": 38.0}, "t_rep_ps"),
                                      ({"t_out": 32.0}, "t_out_ps"), ({"t_out_o": 35.0}, "t_out_odd_ps"),
                                      ({"c8_div": 4}, "clk8_cycles")])
def test_pieces_that_disagree_fail(kw, name):
    # a delay through the path 2 ps off in one piece (over the 1.5 ps bound), or CLK8's period
    # halved: in both orders
    a, b = edges(PIECE_A), edges(PIECE_B, **kw)
    for pieces in ([a, b], [b, a]):
        with pytest.raises(ValueError, match="disagree on %s" % name):
            loopcal.merge_pieces(pieces)


@pytest.mark.parametrize("kw, name, fails", [({"t_cq": 25.0}, "t_cq_ps", False),
                                             ({"t_cq": 34.0}, "t_cq_ps", True),
                                             ({"t_cmp": 31.0}, "t_cmp_ps", False),
                                             ({"t_cmp": 40.0}, "t_cmp_ps", True),
                                             ({"t_cqc": 23.0}, "t_cq_codes_ps", False),
                                             ({"t_cqc": 32.0}, "t_cq_codes_ps", True),
                                             ({"t_div4": 39.0}, "t_div4_ps", False),
                                             ({"t_div4": 41.0}, "t_div4_ps", True)])
def test_pin_lags_held_to_their_own_spread_bound(kw, name, fails):
    # the lags of the stepper's pins (10 ps in one run) and CLK8's (5 ps): 3 or 4 ps apart
    # they agree, 12 or 6 ps apart they do not, in both orders
    a = edges(PIECE_A, t_cmp=22.0) if name == "t_cmp_ps" else edges(PIECE_A)
    b = edges(PIECE_B, **kw)
    for pieces in ([a, b], [b, a]):
        if fails:
            with pytest.raises(ValueError, match="disagree on %s" % name):
                loopcal.merge_pieces(pieces)
        else:
            res, by_piece, _ = loopcal.merge_pieces(pieces)
            v = sorted(x for _, x in by_piece[name])
            assert v[1] - v[0] > 1.5


def test_a_figure_from_the_pieces_that_give_it():
    # t_out's clear edges in piece B only: the figure is B's, A's lags do not enter it
    a, b = edges(PIECE_A), edges(PIECE_B, t_out=30.5)
    a["out"]["t_out_ps"] = a["out"]["t_out_ps"][:2]        # fewer than 3: A does not give it
    res, by_piece, _ = loopcal.merge_pieces([a, b])
    assert [i for i, _ in by_piece["t_out_ps"]] == [2]
    assert res["t_out_ps"] == pytest.approx(30.5, abs=0.05)
    assert res["t_out_n"] == len(b["out"]["t_out_ps"])


def test_a_figure_no_piece_gives_fails():
    a, b = edges(PIECE_A), edges(PIECE_B)
    a["pd_lat"], b["pd_lat"] = [], []
    with pytest.raises(ValueError, match="no piece gives pd_latency_ps"):
        loopcal.merge_pieces([a, b])
    a, b = edges(PIECE_A), edges(PIECE_B)
    a["out"]["t_out_odd_ps"], b["out"]["t_out_odd_ps"] = [], []
    with pytest.raises(ValueError, match="no piece gives t_out_odd_ps"):
        loopcal.merge_pieces([a, b])


def test_dd_high_latency_is_a_cross_check_only():
    # DD_HIGH's latency in the staircase (the model's comes from the duty detector's nominal
    # run): a piece without a change gives none, and no piece with one leaves it out, no error
    a, b = edges(PIECE_A, dd_lat=430.0), edges(PIECE_B)
    b["dd_lat"] = []
    res, by_piece, _ = loopcal.merge_pieces([a, b])
    assert [i for i, _ in by_piece["dd_latency_ps"]] == [1]
    assert res["dd_latency_ps"] == pytest.approx(430.0, abs=0.05) and res["dd_latency_n"] == len(a["dd_lat"])
    a["dd_lat"] = []
    res, by_piece, _ = loopcal.merge_pieces([a, b])
    assert "dd_latency_ps" not in res and "dd_latency_ps" not in by_piece
    assert res["pd_latency_ps"] == pytest.approx(25.0, abs=0.05)


def test_no_piece_fails():
    with pytest.raises(ValueError, match="no piece"):
        loopcal.merge_pieces([])


def test_dm_needs_both_lines_in_one_piece():
    # the even line's 48 and 80 in one piece, the odd line's in the other only
    a = edges(([0, 0, 0, 16, 16, 48, 48, 80, 80], [48, 64, 64, 96, 96, 128, 128, 160, 160]))
    b = edges(([0, 16, 16, 24, 24, 32, 32, 32, 32], [48, 48, 48, 80, 80, 96, 96, 96, 96]))
    with pytest.raises(ValueError, match="different pieces only"):
        loopcal.merge_pieces([a, b])


def test_spread_bound_on_each_piece_and_pooled():
    a, b = edges(PIECE_A), edges(PIECE_B)
    b["odd"][160] = [300.0, 302.0]
    with pytest.raises(ValueError, match="piece 2: .*spread"):
        loopcal.merge_pieces([a, b])
    # one position in both pieces, each tight but 2 ps apart: the pooled edges spread
    a, b = edges(PIECE_A), edges(PIECE_B)
    b["even"][80] = [x + 2.0 for x in a["even"][80]]
    res, _, sources = loopcal.merge_pieces([a, b])
    assert sources[("even", 80)] == [1, 2]
    with pytest.raises(ValueError, match="spread"):
        loopcal.stair_table(res)


def test_garbled_or_missing_piece_fails(tmp_path, capsys):
    wa, rel = waves_of(PIECE_A)
    wb, _ = waves_of(PIECE_B)
    wb["v(ce5)"] = np.full_like(wb["time"], 0.7)            # two even coarse bits set
    with pytest.raises(ValueError, match="piece 2: .*no valid code"):
        loopcal.print_stair([wa, wb], T_PS, rel, 0.7)
    wb, _ = waves_of(PIECE_B)
    del wb["v(xdut.fb)"]
    with pytest.raises(KeyError):
        loopcal.print_stair([wa, wb], T_PS, rel, 0.7)
    # the command: a second piece's file missing, or not waves
    good = tmp_path / "a.txt"
    names = sorted(wa)
    np.savetxt(good, np.column_stack([wa[k] for k in ["time"] + [n for n in names if n != "time"]]),
               header=" ".join(["time"] + [n for n in names if n != "time"]), comments="")
    args = ["stair", "--period-ps", str(T_PS), "--release-ns", str(rel * 1e9), "--vdd", "0.7",
            "--waves", str(good)]
    assert loopcal._cli(args + ["--waves", str(tmp_path / "none.txt")]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ckp)\n0 0\nnot numbers\n")
    assert loopcal._cli(args + ["--waves", str(bad)]) == 1
    assert loopcal._cli(["stair-lock"] + args[1:] + ["--waves", str(bad)]) == 1
    assert "tadlo.loopcal" in capsys.readouterr().err


def test_print_stair_of_pieces(capsys):
    wa, rel = waves_of(PIECE_A)
    wb, _ = waves_of(PIECE_B)
    loopcal.print_stair([wa, wb], T_PS, rel, 0.7)
    out = capsys.readouterr().out
    lines = out.splitlines()
    row = [x for x in lines if x.startswith("fb_delay_ps(112) = ")][0]
    assert row.endswith(", piece 2") and "even line, " in row
    assert float(row.split("=")[1].split("#")[0]) == pytest.approx(fb_known(112), abs=0.05)
    assert [x for x in lines if x.startswith("t_rd_ps = ")][0].split("#")[1].strip().startswith("pieces 1 2")
    assert "pieces = 2" in lines
    assert any(x.startswith("piece 2: t_rd_ps = 38.0") for x in lines)
    # the odd line's own rows carry their piece too
    assert [x for x in lines if x.startswith("odd_delay_ps(160) = ")][0].endswith(", piece 2")


def test_lock_staircase_in_pieces(capsys):
    # each piece's rows, one line's positions each, joined; a piece without a clean edge of
    # a line fails
    wa, rel = waves_of(PIECE_A)
    wb, _ = waves_of(PIECE_B)
    fb, odd = loopcal.print_lock_stair([wa, wb], T_PS, rel, 0.7)
    assert set(fb) == set(PIECE_A[0]) | {112} and set(odd) == set(PIECE_A[1][1:]) | {160}
    for p in fb:
        assert fb[p] == pytest.approx(fb_known(p), abs=0.05), p
    assert "fb_delay_ps(112) = " in capsys.readouterr().out
    raws = [loopcal.stair_edges(w, T_PS, rel, 0.7, figures=False) for w in (wa, wb)]
    raws[1]["odd"] = {}
    res, _, _ = loopcal.merge_pieces(raws)
    loopcal.lock_stair_rows(res)          # joined, the odd line still has A's rows
    with pytest.raises(ValueError, match="no clean edge of the odd line"):
        loopcal.lock_stair_rows(loopcal.stair_figures(raws[1], strict=False))


def test_latencies_of_held_entries_only():
    # stair_waves changes LATE after FB's 3rd and 5th rises: in piece B the 3rd is a ramp
    # entry's (64), left out, the 5th a held one's (112), counted; every change of the
    # one-run lists counts
    b = edges(PIECE_B)
    assert len(b["pd_lat"]) == 1 and b["pd_lat"][0] == pytest.approx(25.0, abs=0.05)
    w, rel = stair_waves()
    assert len(loopcal.stair_edges(w, T_PS, rel, 0.7)["pd_lat"]) == 2
    # HIGH after CMP's 1st and 2nd rises: B's first compare integrated its ramp
    assert len(b["dd_lat"]) == 1
    assert len(loopcal.stair_edges(w, T_PS, rel, 0.7)["dd_lat"]) == 2


def test_latencies_pooled_not_held_to_each_other():
    # the pieces' detectors 6 ps apart (compares of their own): no disagreement, the median
    # over every change of both, in both orders
    a, b = edges(PIECE_A, pd_lat=22.0, dd_lat=430.0), edges(PIECE_B, pd_lat=28.0, dd_lat=436.0)
    for pieces in ([a, b], [b, a]):
        res, by_piece, _ = loopcal.merge_pieces(pieces)
        assert res["pd_latency_ps"] == pytest.approx(np.median(a["pd_lat"] + b["pd_lat"]), abs=1e-9)
        assert res["pd_latency_n"] == len(a["pd_lat"]) + len(b["pd_lat"]) == 3
        assert res["pd_latency_ps"] == pytest.approx(22.0, abs=0.05)     # A's two, B's one
        assert res["dd_latency_ps"] == pytest.approx(430.0, abs=0.05)
        assert res["pd_latency_max_ps"] == pytest.approx(28.0, abs=0.05)
        assert sorted(v for _, v in by_piece["pd_latency_ps"]) == pytest.approx([22.0, 28.0], abs=0.05)
