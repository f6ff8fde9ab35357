"""Tests of tadlo.lineskew: the lines' skew, the alternation by stage, the lock positions from a
run at guessed positions, the summary over seeds, the code-change check, and the mismatched
copies of the lines (with tadlo.mismatch's scope)."""

import math

import numpy as np
import pytest

from tadlo import lineskew as L
from tadlo import mismatch as mm
from tadlo import waves as W

VDD = 0.7
T = 208.333e-12          # input period
DT = 0.5e-12


def ramp_wave(t, edges, v0, tr=6e-12):
    """A 0..VDD waveform starting at level v0 (0 or 1) that toggles at each edge time (its
    VDD/2 crossing), with linear ramps of tr."""
    v = np.full(t.size, VDD * v0, float)
    lvl = v0
    for e in edges:
        lvl = 1 - lvl
        a = np.clip((t - (e - tr / 2)) / tr, 0, 1)
        v = np.where(t >= e - tr / 2, (1 - a) * VDD * (1 - lvl) + a * VDD * lvl, v)
    return v


def path_waves(d_rcv=15e-12, d_div=(20.4e-12, 20.0e-12), d_line_e=(300.0e-12, 298.5e-12),
               d_line_o=(400.0e-12, 401.2e-12), arc_a=(36.0e-12, 34.5e-12), arc_b=(35.0e-12, 35.3e-12),
               n_in=12, t1=2 * T, fb_extra=40e-12, startup_edges=()):
    """Waves of the top's path: input rising crossings at t1 + k T; CK rises d_rcv later; E
    toggles at every CK rise (rises first, d_div[0] when it rises, [1] when it falls), O the
    complement; DE / DO follow with the line delays (rise, fall); CKOUT rises at each DE edge
    (arc_a[0] after a DE rise, [1] after a DE fall) and falls at each DO edge (arc_b[0] after a
    DO rise, [1] after a DO fall). FB rises fb_extra after each DE rise."""
    tin = t1 + T * np.arange(n_in)
    tend = tin[-1] + 700e-12
    t = np.arange(0, tend, DT)
    ckp = ramp_wave(t, np.ravel([[x, x + 0.3 * T] for x in tin]), 0)
    ckn = VDD - ckp
    tck_r = tin + d_rcv
    ck = ramp_wave(t, np.ravel([[x, x + 0.3 * T] for x in tck_r]), 0)
    te = [x + (d_div[0] if k % 2 == 0 else d_div[1]) for k, x in enumerate(tck_r)]
    e = ramp_wave(t, te, 0)
    o = ramp_wave(t, te, 1)
    tde = [x + (d_line_e[0] if k % 2 == 0 else d_line_e[1]) for k, x in enumerate(te)]
    tdo = [x + (d_line_o[1] if k % 2 == 0 else d_line_o[0]) for k, x in enumerate(te)]
    tde_all = sorted(list(startup_edges) + tde)
    de = ramp_wave(t, tde_all, 0)
    do = ramp_wave(t, tdo, 1)
    up = [x + (arc_a[0] if k % 2 == 0 else arc_a[1]) for k, x in enumerate(tde)]
    dn = [x + (arc_b[1] if k % 2 == 0 else arc_b[0]) for k, x in enumerate(tdo)]
    ev = sorted([(x, 1) for x in up] + [(x, -1) for x in dn])
    # CKOUT: starts low, rises at 'up', falls at 'dn' (they alternate by construction)
    ck_out = ramp_wave(t, [x for x, _ in ev], 0)
    fb = ramp_wave(t, np.ravel([[x + fb_extra, x + fb_extra + 0.4 * T] for x in tde[0::2]]), 0)
    data = {"time": t, "v(ckp)": ckp, "v(ckn)": ckn, "v(xdut.ck)": ck, "v(xdut.e)": e, "v(xdut.o)": o,
            "v(xdut.de)": de, "v(xdut.do)": do, "v(ckout)": ck_out, "v(xdut.fb)": fb}
    return W.Waves(data, "synthetic")


# ---------------------------------------------------------------- skew and alternation


def test_line_skew_known_answer_both_lines():
    w = path_waves()
    ch = L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 3)
    sk = L.line_skew_ps(ch, T)
    assert sk["rise"] == pytest.approx(300.0, abs=0.02)
    assert sk["fall"] == pytest.approx(298.5, abs=0.02)
    assert sk["skew"] == pytest.approx(1.5, abs=0.02)
    ch = L.chain(w, VDD, T, 1.8 * T, "o", 900e-12, 3)
    sk = L.line_skew_ps(ch, T)
    assert sk["skew"] == pytest.approx(400.0 - 401.2, abs=0.02)   # sign: rise minus fall


def test_line_skew_sign_swapped_delays():
    w = path_waves(d_line_e=(298.5e-12, 300.0e-12))
    sk = L.line_skew_ps(L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 3), T)
    assert sk["skew"] == pytest.approx(-1.5, abs=0.02)


def test_alternation_stages_add_up():
    w = path_waves()
    alt = L.alternation(L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 10))
    assert alt["d_rcv"][2] == pytest.approx(0.0, abs=0.02)
    assert alt["d_div"][2] == pytest.approx(0.4, abs=0.02)
    assert alt["d_line"][2] == pytest.approx(1.5, abs=0.02)
    assert alt["d_arc"][2] == pytest.approx(1.5, abs=0.02)
    parts = sum(alt[k][2] for k in ("d_rcv", "d_div", "d_line", "d_arc"))
    assert alt["d_total"][2] == pytest.approx(parts, abs=1e-6)
    assert alt["d_total"][2] == pytest.approx(3.4, abs=0.05)
    # the odd half: O falls where E rises, so O's rising edges are E's falling ones
    alt = L.alternation(L.chain(w, VDD, T, 1.8 * T, "o", 900e-12, 10))
    assert alt["d_div"][2] == pytest.approx(-0.4, abs=0.02)
    assert alt["d_line"][2] == pytest.approx(-1.2, abs=0.02)
    assert alt["d_arc"][2] == pytest.approx(-0.3, abs=0.02)


def test_startup_edges_before_t_out_from_are_not_paired():
    # a settling pulse on DE right after the start: paired, it breaks the senses
    w = path_waves(startup_edges=(420e-12, 460e-12))
    with pytest.raises(L.SkewError):
        L.line_skew_ps(L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 3), T)
    tof = 2 * T + 15e-12 + 20.4e-12 + 0.6 * 300e-12
    sk = L.line_skew_ps(L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 3, t_out_from=tof), T)
    assert sk["skew"] == pytest.approx(1.5, abs=0.02)


def test_chain_failures():
    w = path_waves()
    with pytest.raises(L.SkewError):          # a delay bound below the line's delay
        L.chain(w, VDD, T, 1.8 * T, "e", 250e-12, 3)
    with pytest.raises(L.SkewError):          # more edges than the run holds
        L.chain(w, VDD, T, 1.8 * T, "e", 900e-12, 40)
    bad = dict(w)
    del bad["v(xdut.de)"]
    with pytest.raises(W.WaveError):
        L.chain(W.Waves(bad, "x"), VDD, T, 1.8 * T, "e", 900e-12, 3)
    # a swallowed edge on DE: its waveform with one edge pair removed
    w2 = dict(w)
    t = w["time"]
    de = w["v(xdut.de)"].copy()
    te, _ = L.all_edges(t, de, VDD / 2)
    de = ramp_wave(t, np.delete(te, [1, 2]), 0)
    w2["v(xdut.de)"] = de
    with pytest.raises(L.SkewError):
        L.line_skew_ps(L.chain(W.Waves(w2, "x"), VDD, T, 1.8 * T, "e", 900e-12, 4), T)


# ---------------------------------------------------------------- lock positions


def test_lock_positions_known_answer():
    # FB 40 ps after the input crossing: the even line must lose 40 ps, 25 positions at 1.6 ps
    w = path_waves(fb_extra=40e-12)
    pe, po, phi, h = L.lock_positions(w, VDD, T, 1.8 * T, 200, 260, 1.6)
    # FB rises 40 ps after DE, which is after the input by d_rcv + d_div + d_line: offset
    # from the nearest input crossing
    tot = 15e-12 + 20.4e-12 + 300e-12 + 40e-12
    off = (tot + T / 2) % T - T / 2
    assert phi == pytest.approx(off * 1e12, abs=0.05)
    per = T * 1e12 / 1.6
    want_pe = 200 - phi / 1.6
    while want_pe - per >= 0:
        want_pe -= per
    assert pe == int(round(want_pe))
    assert pe < per                               # the smallest whole number of periods
    assert pe < po <= pe + per
    # CKOUT's high time: rises after DE, falls after DO
    assert 0 < h < T * 1e12


def test_lock_positions_odd_moves_the_right_way():
    # a longer odd line makes CKOUT's high time longer; the odd position found moves down by
    # the difference over the slope
    a = L.lock_positions(path_waves(), VDD, T, 1.8 * T, 200, 260, 1.6)
    b = L.lock_positions(path_waves(d_line_o=(416.0e-12, 417.2e-12)), VDD, T, 1.8 * T, 200, 260, 1.6)
    assert b[3] == pytest.approx(a[3] + 16.0, abs=0.1)
    assert b[1] == a[1] - 10
    with pytest.raises(L.SkewError):
        L.lock_positions(path_waves(), VDD, T, 1.8 * T, 200, 260, 0.0)


# ---------------------------------------------------------------- summary


def test_seed_summary_worst_in_both_orders():
    a = {1: {"e": 1.0, "o": -5.0}, 2: {"e": 3.0, "o": 0.5}}
    s = L.seed_summary(a)
    assert (s["worst"], s["worst_seed"], s["worst_line"]) == (-5.0, 1, "o")
    b = {1: {"e": 1.0, "o": 0.5}, 2: {"e": -6.0, "o": 0.5}}
    s = L.seed_summary(b)
    assert (s["worst"], s["worst_seed"], s["worst_line"]) == (-6.0, 2, "e")
    assert s["sigma_e"] == pytest.approx(np.std([1.0, -6.0], ddof=1))
    assert s["sigma_o"] == pytest.approx(0.0)
    assert s["sigma"] == s["sigma_e"]
    assert s["mean_e"] == pytest.approx(-2.5)


def test_seed_summary_fails():
    with pytest.raises(L.SkewError):
        L.seed_summary({1: {"e": 1.0, "o": 1.0}})
    with pytest.raises(L.SkewError):
        L.seed_summary({1: {"e": 1.0, "o": 1.0}, 2: {"e": 1.0}})
    with pytest.raises(L.SkewError):
        L.seed_summary({0: {"e": 1.0, "o": 1.0}, 2: {"e": 1.0, "o": 2.0}})
    with pytest.raises(L.SkewError):
        L.seed_summary({1: {"e": float("nan"), "o": 1.0}, 2: {"e": 1.0, "o": 2.0}})


def test_summary_cli(capsys):
    assert L._cli(["summary", "--skew", "1:1.0:-5.0", "--skew", "2:3.0:0.5"]) == 0
    out = capsys.readouterr().out
    assert "skew_worst_ps = -5.0000" in out and "skew_worst_seed = 1" in out and "skew_worst_line = 1" in out
    assert L._cli(["summary", "--skew", "1:1.0"]) == 2


# ---------------------------------------------------------------- code changes


def _edges(n, d_of_k, start=1e-9, period=416.667e-12):
    t_in = start + np.arange(n) * period / 2
    s_in = np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    t_out = np.array([t_in[k] + d_of_k(k) for k in range(n)])
    return t_in, s_in, t_out, s_in.copy()


def test_code_change_clean_step_passes():
    # the delay steps by 1.7 ps between edges 10 and 11: the edges on either side sit half a
    # step from their neighbours' mean, none beyond a step
    t_in, s_in, t_out, s_out = _edges(24, lambda k: 300e-12 + (1.7e-12 if k > 10 else 0.0))
    r = L.code_change_check(t_in, s_in, t_out, s_out, [t_in[10] + 100e-12], 1.7, 900e-12)
    assert r["fails"] == []
    assert abs(r["worst_disp_ps"]) == pytest.approx(0.85, abs=1e-6)


def test_code_change_displaced_edge_fails_either_sign():
    for bump in (+3.0e-12, -3.0e-12):
        t_in, s_in, t_out, s_out = _edges(24, lambda k: 300e-12 + (bump if k == 12 else 0.0))
        r = L.code_change_check(t_in, s_in, t_out, s_out, [t_in[12] - 50e-12], 1.7, 900e-12)
        assert r["fails"] == [12]
        assert r["worst_disp_ps"] == pytest.approx(bump * 1e12, abs=1e-6)
        assert r["per_change"][0][2] == pytest.approx(bump * 1e12, abs=1e-6)


def test_code_change_swallowed_and_doubled_fail():
    t_in, s_in, t_out, s_out = _edges(24, lambda k: 300e-12)
    with pytest.raises(L.SkewError):      # an output pair swallowed
        L.code_change_check(t_in, s_in, np.delete(t_out, [5, 6]), np.delete(s_out, [5, 6]), [t_in[5]], 1.7,
                            900e-12)
    with pytest.raises(L.SkewError):      # one swallowed: the counts differ
        L.code_change_check(t_in, s_in, np.delete(t_out, [5]), np.delete(s_out, [5]), [t_in[5]], 1.7, 900e-12)
    # a doubled edge (a glitch pair) and a dropped last pair: the counts agree, senses too,
    # but the delays jump by a period: caught by the range or the trend
    to = np.sort(np.concatenate([t_out[:-2], [t_out[5] + 20e-12, t_out[5] + 30e-12]]))
    so = np.where(np.arange(24) % 2 == 0, 1.0, -1.0)
    r = None
    try:
        r = L.code_change_check(t_in, s_in, to, so, [t_in[5]], 1.7, 900e-12)
    except L.SkewError:
        pass
    assert r is None or r["fails"]


def test_code_change_two_edge_steps_known_answers_both_orders():
    """Steps made on two CLK8 edges 1666.7 ps apart: up (the delay moves at the first edge,
    the second swaps a weightless tap) and down (the first swaps, the second moves the delay).
    A clean pair of steps passes with every edge within half a step; one edge bumped by the
    second half of the down step is attributed to that half, not to the first; with two bumps
    of unequal size the worst is the larger in either order."""
    per, t8 = 416.667e-12, 1666.667e-12
    n = 60
    t_in = 1e-9 + np.arange(n) * per / 2
    s_in = np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    up1 = t_in[6] + 50e-12
    dn1 = up1 + t8 + 2 * per
    ch = [up1, up1 + t8, dn1, dn1 + t8]
    base = np.where((t_in > up1) & (t_in < dn1 + t8), 301.3e-12, 300e-12)

    def run(bumps):
        d = base.copy()
        for k, b in bumps.items():
            d[k] += b
        return L.code_change_check(t_in, s_in, t_in + d, s_in.copy(), ch, 1.7, 900e-12)

    r = run({})
    assert r["fails"] == [] and r["n_changes"] == 4
    assert abs(r["worst_disp_ps"]) == pytest.approx(0.65, abs=1e-6)

    def in_flight(c):
        k = int(np.flatnonzero(t_in < c)[-1])
        assert c - t_in[k] < per / 2
        return k

    # the edges in flight at the up step's second half and at the down step's first half,
    # where the delay does not move: a bump there is the edge's displacement, exactly
    ka, kb = in_flight(up1 + t8), in_flight(dn1)
    r = run({ka: 2.5e-12})
    assert r["fails"] == [ka]
    assert r["worst_disp_ps"] == pytest.approx(2.5, abs=1e-6)
    assert r["per_change"][1][2] == pytest.approx(2.5, abs=1e-6) and r["per_change"][1][3] == ka
    assert abs(r["per_change"][0][2]) < 1.0 and abs(r["per_change"][2][2]) < 1.3
    # two bumps, unequal, both orders: the larger is the worst, each change names its own
    for a, b in ((2.0e-12, -3.0e-12), (-3.0e-12, 2.0e-12)):
        r = run({ka: a, kb: b})
        assert r["worst_disp_ps"] == pytest.approx(-3.0, abs=1e-6)
        assert sorted(r["fails"]) == [ka, kb]
        assert r["per_change"][1][2] == pytest.approx(a * 1e12, abs=1e-6)
        assert r["per_change"][2][2] == pytest.approx(b * 1e12, abs=1e-6)


def test_code_change_garbled_change_list_fails():
    t_in, s_in, t_out, s_out = _edges(24, lambda k: 300e-12)
    for bad in ([], [t_in[12], t_in[10]], [t_in[10], t_in[10]], [t_in[0] - 1e-9], [t_out[-1] + 1e-12],
                [float("nan")]):
        with pytest.raises(L.SkewError):
            L.code_change_check(t_in, s_in, t_out, s_out, bad, 1.7, 900e-12)


# ---------------------------------------------------------------- mismatched copies

NET = """\
.subckt coarse IN C0 TA TB VDD VSS
MP1_0 M0 IN VDD VDD pmos_lvt l=20n nfin=1
MN1_0 M0 IN VSS VSS nmos_lvt l=20n nfin=1
.ends
.subckt pmix TA TB F0 OUT VDD VSS
MN1 OUT TA VSS VSS nmos_lvt l=20n nfin=1
MP1 OUT TA VDD VDD pmos_lvt l=20n nfin=1
MN2 OUT TB VSS VSS nmos_lvt l=20n nfin=1
.ends
"""
LINE = """\
* line
.subckt line IN C0 F0 OUT VDD VSS
Xc IN C0 TA TB VDD VSS coarse
Xm TA TB F0 OUT VDD VSS pmix
.ends line
"""
TOP = """\
.subckt tadlo CKP CKN
+ CKOUT VDD VSS
Xrcv CKP CKN CK VDD VSS rcv
Xle E CE0 FE0 DE VDD VSS line
Xlo O CO0 FO0 DO VDD VSS line
Xxor DE DO X VDD VSS xor
.ends tadlo
"""


def test_line_copies_structure_and_draws():
    text, info = L.line_copies(NET, LINE, TOP, 5)
    assert info["top"] == "tadlo_s5"
    assert ".subckt tadlo_s5 CKP CKN" in text and "+ CKOUT VDD VSS" in text
    assert "Xle E CE0 FE0 DE VDD VSS line_e_s5" in text
    assert "Xlo O CO0 FO0 DO VDD VSS line_o_s5" in text
    assert "Xrcv CKP CKN CK VDD VSS rcv" in text            # the rest stays nominal
    assert "Xc IN C0 TA TB VDD VSS coarse_e_s5" in text and "Xm TA TB F0 OUT VDD VSS pmix_o_s5" in text
    for scope, (name, ntr, nsh, rms) in ((k, v) for k, v in info.items() if k != "top"):
        assert ntr == nsh and rms > 0
    assert info["xle.xm"] == ("pmix_e_s5", 3, 3, pytest.approx(info["xle.xm"][3]))
    # each copy draws its own shifts, from the seed, the scope and the device
    want = mm.draw(5, "MN1", scope="xle.xm")
    assert f"NMN1 OUT TA VSS VSS nmos_lvt l=20n nfin=1 delvtrand={want:.6e}" in text
    other = mm.draw(5, "MN1", scope="xlo.xm")
    assert other != want and f"delvtrand={other:.6e}" in text
    assert mm.draw(5, "MN1", scope="xle.xm") != mm.draw(5, "MN1")     # scoped differs from unscoped
    # the same seed gives the same text; another seed another
    assert L.line_copies(NET, LINE, TOP, 5)[0] == text
    assert L.line_copies(NET, LINE, TOP, 6)[0] != text


def test_line_copies_fail():
    with pytest.raises(L.SkewError):
        L.line_copies(NET, LINE, TOP.replace("Xlo O CO0 FO0 DO VDD VSS line", "Xlo O CO0 FO0 DO VDD VSS other"), 1)
    with pytest.raises(L.SkewError):
        L.line_copies(NET, LINE.replace("pmix\n", "pmux\n"), TOP, 1)
    with pytest.raises(mm.MismatchError):
        L.line_copies(NET.replace(".subckt pmix", ".subckt pmux"), LINE, TOP, 1)
    with pytest.raises(L.SkewError):
        L.line_copies(NET, LINE, TOP, -1)


def test_scope_checks():
    with pytest.raises(mm.MismatchError):
        mm.draw(1, "MN1", scope="")
    with pytest.raises(mm.MismatchError):
        mm.draw(1, "MN1", scope="a:b")
    assert mm.draw(0, "MN1", scope="xle.xc") == 0.0
    assert mm.draw(3, "MN1") == mm.draw(3, "MN1", scope=None)     # unscoped draws unchanged


def test_cli_missing_or_garbled_input_fails(tmp_path):
    assert L._cli(["path", "--waves", str(tmp_path / "none.txt"), "--vdd", "0.7", "--period-ps", "208.3",
                   "--from-ns", "0.3", "--dmax-ps", "900"]) == 2
    g = tmp_path / "g.txt"
    g.write_text("time v(ckp)\n0 0\n1e-12 nan\n")
    assert L._cli(["path", "--waves", str(g), "--vdd", "0.7", "--period-ps", "208.3",
                   "--from-ns", "0.3", "--dmax-ps", "900"]) == 2
    assert L._cli(["codes", "--waves", str(g), "--vdd", "0.7", "--input", "v(in_b)", "--output", "v(out)",
                   "--from-ns", "0", "--to-ns", "1", "--changes-ns", "0.5", "--step-ps", "1.7",
                   "--dmax-ps", "900"]) == 2


def test_cli_path_known_answer(tmp_path, capsys):
    w = path_waves()
    p = tmp_path / "w.txt"
    names = list(w.keys())
    cols = np.column_stack([w[n] for n in names])
    with open(p, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in cols:
            f.write(" ".join(f"{x:.15g}" for x in row) + "\n")
    assert L._cli(["path", "--waves", str(p), "--vdd", str(VDD), "--period-ps", str(T * 1e12),
                   "--from-ns", str(1.8 * T * 1e9), "--dmax-ps", "900", "--edges", "8",
                   "--dest-ps", "300,400", "--alternation"]) == 0
    out = capsys.readouterr().out
    assert "skew_e_ps = 1.50" in out and "skew_o_ps = -1.20" in out
    assert "alt_e_total_ps = 3.40" in out


def _write_waves(path, data):
    names = list(data.keys())
    cols = np.column_stack([data[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in cols:
            f.write(" ".join(f"{x:.15g}" for x in row) + "\n")


def test_cli_codes_pairs_from_the_start(tmp_path, capsys):
    """A delay longer than half the period (318 ps at 416.7 ps): the output edge just after the
    first judged input edge belongs to an earlier input edge; pairing from the run's start
    gets it right. One edge 3 ps late is the one displaced edge."""
    per = 416.667e-12
    t = np.arange(0, 6e-9, 0.5e-12)
    tin = 0.26e-9 + np.arange(26) * per / 2
    d = np.full(tin.size, 318e-12)
    d[15] += 3e-12
    data = {"time": t, "v(in_b)": ramp_wave(t, tin, 1), "v(out)": ramp_wave(t, tin + d, 1)}
    p = tmp_path / "w.txt"
    _write_waves(p, data)
    assert L._cli(["codes", "--waves", str(p), "--vdd", str(VDD), "--input", "v(in_b)", "--output", "v(out)",
                   "--from-ns", "0.675", "--to-ns", "5.0", "--changes-ns", "3.3", "--step-ps", "1.7",
                   "--dmax-ps", "900", "--tag", "x_"]) == 0
    out = capsys.readouterr().out
    assert "x_displaced = 1" in out
    assert "x_worst_disp_ps = 3.0000" in out
    # a change list that is empty, out of order or not numbers fails
    for bad in ("", "3.3,2.0", "3.3,x"):
        assert L._cli(["codes", "--waves", str(p), "--vdd", str(VDD), "--input", "v(in_b)", "--output", "v(out)",
                       "--from-ns", "0.675", "--to-ns", "5.0", "--changes-ns", bad, "--step-ps", "1.7",
                       "--dmax-ps", "900"]) == 2
    # the same run with an output edge pair swallowed fails
    keep = np.ones(tin.size, bool)
    keep[[12, 13]] = False
    data["v(out)"] = ramp_wave(t, (tin + d)[keep], 1)
    _write_waves(p, data)
    assert L._cli(["codes", "--waves", str(p), "--vdd", str(VDD), "--input", "v(in_b)", "--output", "v(out)",
                   "--from-ns", "0.675", "--to-ns", "5.0", "--changes-ns", "3.3", "--step-ps", "1.7",
                   "--dmax-ps", "900"]) == 2
