"""Tests of tadlo.rj (bench rj, the random jitter estimate) on inputs whose answers are known."""

import math

import numpy as np
import pytest

from tadlo import rj, waves

K_B = 1.380649e-23
TEMP = 300.15


# ---------------------------------------------------------------- the estimator's arithmetic


def rc_case(R=1e3, C=1e-15, slew=0.7 / 10e-12, n=20001):
    """An RC node (R's noise current 4kT/R one-sided into C) read by a threshold of slope
    `slew`: a unit charge at tau before the reading moves the node by exp(tau / RC) / C and the
    crossing by that over the slew. Its jitter is sqrt(kT/C) / slew."""
    rc = R * C
    tau = np.linspace(-30 * rc, 0.0, n)
    h = np.exp(tau / rc) / C / slew
    s = 4 * K_B * TEMP / R
    return tau, h, s, math.sqrt(K_B * TEMP / C) / slew


def test_thermal_known_answer_kt_over_c():
    tau, h, s, want = rc_case()
    got = math.sqrt(rj.thermal_variance(tau, h, s))
    assert got == pytest.approx(want, rel=2e-3)
    # a factor of 2 in the PSD convention would move it by sqrt(2): far outside
    assert abs(got / want - 1) < 0.01


def test_thermal_known_answer_other_values():
    tau, h, s, want = rc_case(R=5e3, C=4e-15, slew=0.35 / 20e-12)
    assert math.sqrt(rj.thermal_variance(tau, h, s)) == pytest.approx(want, rel=2e-3)
    # the answer does not depend on R (kT/C)
    tau2, h2, s2, want2 = rc_case(R=20e3, C=4e-15, slew=0.35 / 20e-12)
    assert want2 == pytest.approx(want)
    assert math.sqrt(rj.thermal_variance(tau2, h2, s2)) == pytest.approx(want, rel=2e-3)


def test_thermal_per_sample_psd():
    # a PSD that is on for half the window gives half the variance of a constant one
    tau = np.linspace(0, 10e-12, 10001)
    h = np.full_like(tau, 2e15)
    s = np.where(tau < 5e-12, 1e-24, 0.0)
    assert rj.thermal_variance(tau, h, s) == pytest.approx(0.5 * 1e-24 * 4e30 * 5e-12, rel=1e-3)


def test_flicker_known_answer():
    # h constant over W, K constant: (h W sqrt(K))^2 ln(f_hi / f_lo)
    tau = np.linspace(0, 20e-12, 201)
    h0, K = 3e15, 4e-17
    got = rj.flicker_variance(tau, np.full_like(tau, h0), K, 1e4, 1.2e9)
    want = (h0 * 20e-12 * math.sqrt(K)) ** 2 * math.log(1.2e9 / 1e4)
    assert got == pytest.approx(want, rel=1e-9)
    # a sign change of h inside the window cancels (the slow noise moves both halves alike)
    hs = np.where(tau < 10e-12, h0, -h0)
    assert rj.flicker_variance(tau, hs, K, 1e4, 1.2e9) < 1e-3 * want


def test_bad_integrals_fail():
    with pytest.raises(rj.RjError):
        rj.thermal_variance([0, 1e-12], [1, 1], -1e-24)
    with pytest.raises(rj.RjError):
        rj.thermal_variance([0, 1e-12], [1, float("nan")], 1e-24)
    with pytest.raises(rj.RjError):
        rj.thermal_variance([1e-12, 0], [1, 1], 1e-24)
    with pytest.raises(rj.RjError):
        rj.flicker_variance([0, 1e-12], [1, 1], 1e-17, 1e6, 1e5)


# ---------------------------------------------------------------- worst picks, both orders


def test_worst_both_orders():
    assert rj.worst({"rise": 0.3, "fall": 0.5}) == ("fall", 0.5)
    assert rj.worst({"rise": 0.5, "fall": 0.3}) == ("rise", 0.5)
    with pytest.raises(rj.RjError):
        rj.worst({})
    with pytest.raises(rj.RjError):
        rj.worst({"rise": float("nan"), "fall": 0.1})


def kinds(e0, e1, o0, o1):
    res = {}
    for k, v in (("E0", e0), ("E1", e1), ("O0", o0), ("O1", o1)):
        d = {b: 0.0 for b in rj.BLOCKS}
        d["line_e" if k[0] == "E" else "line_o"] = v * 0.75
        d["obuf"] = v * 0.25
        d.update(thermal=v * 0.6, flicker=v * 0.4, total=v)
        res[k] = d
    return res


def test_summary_picks_worst_edge_and_kind():
    ps2 = 1e-24
    f, wk = rj.summary(kinds(0.04 * ps2, 0.09 * ps2, 0.16 * ps2, 0.01 * ps2))
    assert wk == "O0"
    assert f["rms_estimate_ps"] == pytest.approx(0.4)
    assert f["rj_rise_ps"] == pytest.approx(0.3)
    assert f["rj_fall_ps"] == pytest.approx(0.4)
    assert f["rj_line_o_ps"] == pytest.approx(math.sqrt(0.75 * 0.16))
    assert f["rj_thermal_ps"] == pytest.approx(math.sqrt(0.6 * 0.16))
    # the other order: rising edges worse, and the other kind of each
    f, wk = rj.summary(kinds(0.25 * ps2, 0.09 * ps2, 0.01 * ps2, 0.16 * ps2))
    assert wk == "E0"
    assert f["rms_estimate_ps"] == pytest.approx(0.5)
    assert f["rj_fall_ps"] == pytest.approx(0.4)
    assert f["rj_line_e_ps"] == pytest.approx(math.sqrt(0.75 * 0.25))


# ---------------------------------------------------------------- noise table


def table_text(drop=None, garble=None):
    lines = ["noise run", "NT nmos 0.0 0.0 1.0E-13 1.0E-13"]
    for kind in ("nmos", "pmos"):
        for vg in ("0.0000", "0.7000"):
            for vd in ("0.0000", "0.7000"):
                # S = S_th + K / f with S_th = 4e-24 and K = 4e-18 (on) at 1 MHz and 1 GHz
                on = vg == "0.7000"
                sth, k = (4e-24, 4e-18) if on else (1e-28, 0.0)
                a_lo = math.sqrt(sth + k / 1e6)
                a_hi = math.sqrt(sth + k / 1e9)
                line = f"NT {kind} {vg} {vd} {a_lo:.6E} {a_hi:.6E}"
                if drop == (kind, vg, vd):
                    continue
                if garble == (kind, vg, vd):
                    line = line.replace("E", "Q", 1)
                lines.append(line)
    return "\n".join(lines)


def test_noise_table_known_answer():
    t = rj.parse_noise_table(table_text(), 1e6, 1e9)
    vg, vd, sth, k = t["nmos"]
    assert sth[1, 1] == pytest.approx(4e-24, rel=1e-4)
    assert k[1, 1] == pytest.approx(4e-18, rel=1e-4)
    s, kk = rj.device_noise(t, "nmos", 3, np.array([0.7]), np.array([0.7]), np.array([0.0]))
    assert s[0] == pytest.approx(3 * 4e-24, rel=1e-4)
    # pmos: source at the higher terminal, gate low is on
    s, kk = rj.device_noise(t, "pmos", 2, np.array([0.0]), np.array([0.0]), np.array([0.7]))
    assert kk[0] == pytest.approx(2 * 4e-18, rel=1e-4)
    s, kk = rj.device_noise(t, "pmos", 2, np.array([0.0]), np.array([0.7]), np.array([0.7]))
    assert kk[0] == pytest.approx(0.0, abs=1e-25)


def test_noise_table_missing_or_garbled_fails():
    with pytest.raises(rj.RjError):
        rj.parse_noise_table(table_text(drop=("pmos", "0.7000", "0.0000")), 1e6, 1e9)
    with pytest.raises(rj.RjError):
        rj.parse_noise_table(table_text(garble=("nmos", "0.7000", "0.7000")), 1e6, 1e9)
    with pytest.raises(rj.RjError):
        rj.parse_noise_table("no table here\n", 1e6, 1e9)


# ---------------------------------------------------------------- codes, chains, crossings


def test_line_taps_known_positions():
    t = rj.line_taps(78)          # segment 4, fine 14: taps 4 (TA) and 5 (TB), 14 units on TB
    assert (t["ta"], t["tb"], t["w_tb"]) == (4, 5, 14 / 16)
    t = rj.line_taps(213)         # segment 13 (odd), fine 5: TA tap 14, TB tap 13, n = 11
    assert (t["ta"], t["tb"], t["w_tb"]) == (14, 13, 11 / 16)
    t = rj.line_taps(432)         # the top: segment 26 at n = 16, all on TB's tap 27
    assert (t["ta"], t["tb"], t["w_tb"]) == (26, 27, 1.0)
    t = rj.line_taps(431)         # segment 26 (even), fine 15
    assert (t["ta"], t["tb"], t["w_tb"]) == (26, 27, 15 / 16)
    with pytest.raises(rj.RjError):
        rj.line_taps(433)
    with pytest.raises(rj.RjError):
        rj.line_taps(-1)


def test_selection_nodes_are_the_cells():
    # tap k's NAND2 output, its NAND4 (four same-parity taps, k // 8), its NOR2 (k // 16)
    assert rj._sel_nodes("xle", 26) == ["xle.xc.a26", "xle.xc.be3", "xle.xc.de1", "xle.ta"]
    assert rj._sel_nodes("xlo", 27) == ["xlo.xc.a27", "xlo.xc.bo3", "xlo.xc.do1", "xlo.tb"]
    assert rj._sel_nodes("xle", 8) == ["xle.xc.a8", "xle.xc.be1", "xle.xc.de0", "xle.ta"]
    assert rj._sel_nodes("xlo", 17) == ["xlo.xc.a17", "xlo.xc.bo2", "xlo.xc.do1", "xlo.tb"]
    # each is a net of the cell as cells/coarse_draw.py draws it: A(k) on its NAND4, whose
    # output drives its NOR2
    import pathlib
    import sys
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "cells"))
    import coarse_draw
    nets = {}
    for name, v in coarse_draw.expected().items():
        if name.startswith("MXB") and "_MP" in name:
            nets.setdefault(v[1], set()).add(v[0])
        if name.startswith("MXD") and "_MN" in name and len(name.split("_MN")[1]) == 1:
            nets.setdefault(v[1], set()).add(v[0])
    for k in range(coarse_draw.NC):
        a, b, d, _ = rj._sel_nodes("x", k)
        assert nets[a.split(".")[-1].upper()] == {b.split(".")[-1].upper()}, k
        assert nets[b.split(".")[-1].upper()] == {d.split(".")[-1].upper()}, k


def test_line_chain_main_tap_and_regions():
    li = rj.line_chain("xle", "de", 78)      # main: TB tap 5 (weight 14/16), later than TA's 4
    names = [n for n, _, _ in li["chain"]]
    assert names[:2] == ["xle.xc.m0", "xle.xc.t0"]
    assert "xle.xc.t5" in names and "xle.xc.t6" not in names
    regs = dict((n, r) for n, r, _ in li["chain"])
    assert regs["xle.xc.t4"] == "common" and regs["xle.xc.m5"] == "branch"
    assert names[-7:] == ["xle.tb", "xle.xm.mix", "xle.xm.m1", "xle.xm.m1b", "xle.xm.s2", "xle.xm.m2", "de"]
    assert li["side_out"] == "xle.ta" and li["offchain"] == []
    li = rj.line_chain("xlo", "do", 57)      # TA tap 4 weight 9/16 (main, later), TB tap 3
    names = [n for n, _, _ in li["chain"]]
    assert "xlo.xc.a4" in names and "xlo.xc.be0" in names and "xlo.xc.de0" in names and "xlo.ta" in names
    assert li["w_main"] == pytest.approx(9 / 16)
    li = rj.line_chain("xlo", "do", 213)     # main TB tap 13 (11/16) is the earlier: tap 14 off-chain
    assert li["offchain"] == [14] and li["k_main"] == 13


def test_crossings_both_directions():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], float)
    tc, d = rj.crossings(t, v, 0.5)
    assert list(tc) == pytest.approx([1.5, 4.5, 7.5])
    assert list(d) == [1, -1, 1]


def test_flatten_names_and_attribution():
    text = """
.subckt inv A Y VDD VSS
NP Y A VDD VDD pmos_lvt l=20n nfin=2
NN Y A S VSS nmos_lvt l=20n nfin=1
NN2 S A VSS VSS nmos_lvt l=20n nfin=1
.ends
.subckt two IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv
.ends
"""
    devs = rj.flatten(rj.parse_subckts(text), [("xobuf", ["x", "ckout", "vdd", "vss"], "two")])
    names = {d["name"]: d for d in devs}
    assert names["xobuf.x1.np"]["d"] == "xobuf.mid"
    assert names["xobuf.x2.nn"]["s"] == "xobuf.x2.s"
    assert names["xobuf.x1.np"]["nfin"] == 2
    with pytest.raises(rj.RjError):
        rj.flatten(rj.parse_subckts(text), [("xobuf", ["x", "ckout"], "two")])
    with pytest.raises(rj.RjError):
        rj.flatten(rj.parse_subckts(text), [("xobuf", ["x", "ckout", "vdd", "vss"], "three")])


def test_kick_sources_charge():
    # the Gaussian pulse's integral is the kick's charge
    line = rj.kick_sources([dict(node="xle.xc.m3", time=1e-9, q=0.02e-15)])
    amp = float(line.split("I = ")[1].split("*")[0])
    assert amp * 1e-12 * math.sqrt(2 * math.pi) == pytest.approx(0.02e-15, rel=1e-5)
    assert line.startswith("BK0 0 xle.xc.m3 I = ")


def test_cli_missing_input_fails(tmp_path, capsys):
    rc = rj.main(["estimate", "--ref", str(tmp_path / "none.txt"), "--kick", str(tmp_path / "none.txt"),
                  "--plan", str(tmp_path / "p.json"), "--noise-log", str(tmp_path / "n.log"),
                  "--f-lo", "1e6", "--f-hi", "1e9", "--cells", "c", "--deck", "d", "--pe", "78",
                  "--po", "138", "--vdd", "0.7", "--band-hi", "1.2e9", "--out-json", str(tmp_path / "o.json")])
    assert rc == 1
    assert "tadlo.rj" in capsys.readouterr().err


def test_wave_crossings_follow_each_wave():
    # a chain of ten nodes, each 0.3 ns after the one before, of a wave that toggles every ns:
    # the last node's crossing for a wave comes three edges of the input later
    t = np.linspace(0, 40e-9, 40001)
    sq = lambda d: ((np.floor((t - d) / 1e-9) % 2) == 0).astype(float) * (t >= d)
    names = [f"n{j}" for j in range(10)]
    w = {"time": t}
    for j, n in enumerate(names):
        w[f"v({n})"] = sq(0.5e-9 + 0.3e-9 * j)
    t_in = np.arange(0, 10) * 1e-9 + 0.2e-9
    X, D = rj.wave_crossings(w, names, t_in, 0.5)
    assert X[0, 0] == pytest.approx(0.5e-9, abs=2e-12)
    assert X[0, 9] == pytest.approx(3.2e-9, abs=2e-12)
    assert X[4, 9] == pytest.approx(7.2e-9, abs=2e-12)
    assert D[0, 9] == 1 and D[1, 9] == -1
    # a run that ends before the last waves reach the end of the chain: nan there, never a guess
    cut = {k: v[t < 11e-9] for k, v in w.items()}
    X, D = rj.wave_crossings(cut, names, t_in, 0.5)
    assert X[7, 9] == pytest.approx(10.2e-9, abs=2e-12)
    assert np.isnan(X[9, 9]) and np.isnan(X[8, 9])


def test_shape_and_fit_recover_a_known_bump():
    # stage samples of a known bump (two classes, scaled differently), and one other node with
    # three kicks of the same bump at 3x: the fit must give 3x the shape
    bump = lambda u: np.exp(-((u - 0.2) / 0.6) ** 2)
    samples = []
    for cls, a in (("m", 20e3), ("t", -25e3)):
        for i in range(30):
            u = rj.U_MIN + (rj.U_MAX - rj.U_MIN) * ((i * rj.GOLD) % 1.0)
            samples.append(dict(side="E", node=f"xle.xc.{cls}{i % 5}", par=0, cls=cls, reg="common",
                                u=u, W=12e-12, h=a * bump(u), local=a * bump(u), gain=1.0))
    for u in (-0.5, 0.3, 1.2):
        samples.append(dict(side="E", node="xrcv.y", par=0, cls="", reg="merged", u=u, W=8e-12,
                            h=3 * bump(u), local=3 * bump(u), gain=1.0))
    mids, phi, n = rj.stage_shape(samples)
    assert n == 2
    assert np.max(np.abs(phi - bump(mids) / np.max(bump(mids)))) < 0.15
    f = rj.node_functions(samples, (mids, phi))
    m, h, W, ns = f[("E", "xrcv.y", 0)]
    assert ns == 3 and W == 8e-12
    assert np.max(h) == pytest.approx(3 * np.max(bump(mids)), rel=0.1)
    # a stage node takes its class's own profile, sign and size included
    m, h, W, ns = f[("E", "xle.xc.t1", 0)]
    assert np.min(h) == pytest.approx(-25e3 * np.max(bump(mids)), rel=0.1)
    with pytest.raises(rj.RjError):
        rj.stage_shape([s for s in samples if not s["cls"]])


# ---------------------------------------------------------------- reading a kick run (synthetic)


def edges(t, times):
    """0/1 levels toggling at each of the given crossing times (rising first), 1 ps linear
    edges centred on them."""
    times = np.asarray(times)
    v = (np.searchsorted(times, t) % 2).astype(float)
    for m, tc in enumerate(times):
        sel = np.abs(t - tc) <= 0.5e-12
        frac = (t[sel] - tc) / 1e-12 + 0.5
        v[sel] = frac if m % 2 == 0 else 1 - frac
    return v


def synthetic_waves(chains, contrib, t_in, T, step=5e-12):
    """Crossings of the two chains' nodes: node j of a chain crosses step * (j + 1) after its
    wave's input edge, plus the shifts of the kicks, propagated as tadlo.rj reads them: a kick's
    shift enters at its node and passes on with gain 1, except from the main tap's branch into
    the mixer (gain w_main, with the side tap's output, which carries the last common node's
    shift, at w_side). contrib: {(wave, side, node): shift}. Returns {side: waves dict}."""
    t = np.arange(0, t_in[-1] + 3 * T, 0.25e-12)
    pins = np.sort(np.concatenate([t_in, t_in + T / 2]))
    out = {}
    for side, c in chains.items():
        names = [n for n, _, _ in c["nodes"]]
        regs = [r for _, r, _ in c["nodes"]]
        li = c["line"]
        last_common = max(i for i, r in enumerate(regs) if r == "common")
        X = np.zeros((len(t_in), len(names)))
        S = np.zeros(len(t_in))
        for k in range(len(t_in)):
            sh = sh_common = sh_branch = 0.0
            prev = "merged"
            for j, n in enumerate(names):
                own = contrib.get((k, side, n), 0.0)
                if regs[j] == "branch" and prev != "branch":
                    sh_branch = sh
                if regs[j] == "merged" and prev == "branch":
                    sh = li["w_main"] * sh_branch + li["w_side"] * sh_common
                if regs[j] == "branch":
                    sh_branch += own
                    x = sh_branch
                else:
                    sh += own
                    x = sh
                if j == last_common:
                    sh_common = sh
                prev = regs[j]
                X[k, j] = t_in[k] + step * (j + 1) + x
            S[k] = t_in[k] + step * (last_common + 1.5) + sh_common
        w = {"time": t, "v(ckp)": edges(t, pins)}
        w["v(ckn)"] = 1.0 - w["v(ckp)"]
        for j, n in enumerate(names):
            w[f"v({n})"] = edges(t, X[:, j])
        w[f"v({li['side_out']})"] = edges(t, S)
        out[side] = w
    return out


def test_reading_kicks_known_contributions():
    pe, po = 78, 138
    T = 1 / 4.8e9
    chains = rj.path_chains(pe, po)
    fw, npre, nk, npost = 4, 2, 6, 2
    t_in = T / 4 + np.arange(fw + npre + nk + npost + 3) * T
    # kicks placed as make_plan places them: every third position of each chain in a wave,
    # the front shared; each with a known shift of its own
    kicks, contrib = [], {}
    rng = np.random.default_rng(1)
    for e in range(nk):
        k = fw + npre + e
        done = set()
        for side, c in chains.items():
            for i, (n, reg, cls) in enumerate(c["nodes"]):
                tag = "F" if n in rj.FRONT else side
                if i % 3 != e % 3 or (tag, n) in done:
                    continue
                done.add((tag, n))
                val = float(rng.uniform(-0.5, 0.5)) * 1e-12
                kicks.append(dict(wave=k, node=n, side=tag, time=t_in[k], q=0.02e-15))
                for s2 in ("E", "O"):
                    if tag in (s2, "F"):
                        contrib[(k, s2, n)] = val
    runs = synthetic_waves(chains, contrib, t_in, T)
    for side in ("E", "O"):
        plan = dict(pre_waves=list(range(fw, fw + npre)), kick_waves=list(range(fw + npre, fw + npre + nk)),
                    post_waves=list(range(fw + npre + nk, fw + npre + nk + npost)), kicks=kicks,
                    rel={}, width={})
        for j, (n, _, _) in enumerate(chains[side]["nodes"]):
            for par in (0, 1):
                plan["rel"][f"{side}|{par}|{n}"] = 5e-12 * (j + 1)
                plan["width"][f"{side}|{par}|{n}"] = 10e-12
        samples, closure = rj.samples_from_run(runs[side], {side: chains[side]}, plan, 1.0)
        assert len(samples) == sum(1 for kk in kicks if kk["side"] in (side, "F"))
        li = chains[side]["line"]
        regs = {s["reg"] for s in samples}
        assert regs == {"common", "branch", "merged"}
        for s in samples:
            want = contrib[(s["wave"], side, s["node"])]
            gain = li["w_main"] if s["reg"] == "branch" else 1.0
            assert s["h"] * 0.02e-15 == pytest.approx(want * gain, abs=3e-15), (s["node"], s["reg"])
            # u: the kick's time (the wave's input edge here) against the node's crossing
            assert s["u"] * 10e-12 == pytest.approx(-(plan["rel"][f"{side}|0|{s['node']}"]), abs=1e-15)
        for c in closure:
            assert c["sum"] == pytest.approx(c["ckout"], abs=5e-15)


def test_reading_kicks_unsettled_run_fails():
    pe, po = 78, 138
    T = 1 / 4.8e9
    chains = rj.path_chains(pe, po)
    t_in = T / 4 + np.arange(4 + 2 + 3 + 2 + 3) * T
    # no kicks, but the last waves come 0.1 ps later at every node: a drift, not settled
    contrib = {(k, "E", "xrcv.x"): 0.1e-12 for k in range(9, len(t_in))}
    runs = synthetic_waves({"E": chains["E"]}, contrib, t_in, T)
    plan = dict(pre_waves=[4, 5], kick_waves=[6, 7, 8], post_waves=[9, 10], kicks=[], rel={}, width={})
    with pytest.raises(rj.RjError, match="not settled"):
        rj.samples_from_run(runs["E"], {"E": chains["E"]}, plan, 1.0)
    # the same run read with the drift starting after the post waves: settled
    contrib = {(k, "E", "xrcv.x"): 0.1e-12 for k in range(11, len(t_in))}
    runs = synthetic_waves({"E": chains["E"]}, contrib, t_in, T)
    samples, closure = rj.samples_from_run(runs["E"], {"E": chains["E"]}, plan, 1.0)
    assert samples == [] and len(closure) == 3


def test_reading_kicks_garbled_layout_fails():
    pe, po = 78, 138
    T = 1 / 4.8e9
    chains = rj.path_chains(pe, po)
    t_in = T / 4 + np.arange(14) * T
    runs = synthetic_waves({"E": chains["E"]}, {}, t_in, T)
    for plan in (dict(kicks=[], rel={}, width={}),                        # no layout
                 dict(pre_waves=[4, 5], kick_waves=[5, 6], post_waves=[9, 10], kicks=[]),   # overlap
                 dict(pre_waves=[4, 5], kick_waves=[], post_waves=[9, 10], kicks=[]),
                 dict(pre_waves=[4, 5], kick_waves=[6], post_waves=[12, 14], kicks=[]),     # past the run
                 dict(pre_waves=["a"], kick_waves=[6], post_waves=[9, 10], kicks=[])):
        with pytest.raises(rj.RjError):
            rj.samples_from_run(runs["E"], {"E": chains["E"]}, plan, 1.0)


def layout_rel(chains, T, shift_o=0.0):
    """Reference crossings for wave_layout: node j of a chain 5 ps after node j - 1 (the same in
    both parities); at the nodes of both chains (XOR output and buffer) chain O's edge comes
    shift_o after chain E's."""
    rel = {}
    shared = {n for n, _, _ in chains["E"]["nodes"]} & {n for n, _, _ in chains["O"]["nodes"]}
    for side, c in chains.items():
        for j, (n, _, _) in enumerate(c["nodes"]):
            for par in (0, 1):
                rel[(side, par, n)] = 5e-12 * (j + 1)
    for n in shared - set(rj.FRONT):
        for par in (0, 1):
            rel[("O", par, n)] = rel[("E", par, n)] + shift_o
    return rel


def test_wave_layout_known_answers():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    # chain O's edge at the shared nodes half a period after E's: each unkicked wave needs only
    # its own chain's neighbours (and the other chain's of the same and the next wave) unkicked
    lay = rj.wave_layout(layout_rel(chains, T, 0.5 * T), chains, T, 6, 2, 12, 2)
    assert lay["pre"] == [7, 8] and lay["kick"] == list(range(10, 22)) and lay["post"] == [23, 24]
    assert lay["waves"] == 25
    # O's edge there 0.25 T before E's wave three later (a much longer odd path): E's wave q
    # then lies between O's waves q - 3 and q - 2 at the XOR, so the first read wave is 9 (O 6
    # before E 9), the kicks start after E 13 (next to O 10) and the post waves after O 25
    # (next to E 28)
    lay = rj.wave_layout(layout_rel(chains, T, 2.75 * T), chains, T, 6, 2, 12, 2)
    assert lay["pre"] == [9, 10] and lay["kick"] == list(range(14, 26)) and lay["post"] == [29, 30]
    n = rj.edge_neighbours(layout_rel(chains, T, 2.75 * T), chains, T, "E", 29)
    assert ("O", 26) in n and ("O", 27) in n and ("E", 28) in n and ("E", 30) in n
    assert ("O", 25) not in n and ("O", 28) not in n
    n = rj.edge_neighbours(layout_rel(chains, T, 2.75 * T), chains, T, "O", 10)
    assert ("E", 12) in n and ("E", 13) in n and ("E", 14) not in n


def test_wave_layout_garbled_fails():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    rel = layout_rel(chains, T, 0.5 * T)
    del rel[("O", 1, "x")]
    with pytest.raises(rj.RjError, match="no reference crossing"):
        rj.wave_layout(rel, chains, T, 6, 2, 12, 2)
    with pytest.raises(rj.RjError):
        rj.wave_layout(layout_rel(chains, T, 0.5 * T), chains, T, 6, 1, 12, 2)
    with pytest.raises(rj.RjError):
        rj.wave_layout(layout_rel(chains, T, 0.5 * T), chains, T, 6, 2, 0, 2)


def merged_waves(chains, t_in, T, same_tail=False):
    """Both chains' synthetic waves in one run: a node of both chains past the front carries
    both chains' edges (with same_tail, chain E's edges only, which both chains would then
    read as their own)."""
    runs = synthetic_waves(chains, {}, t_in, T)
    ref = dict(runs["E"])
    t = ref["time"]
    shared = ({n for n, _, _ in chains["E"]["nodes"]} & {n for n, _, _ in chains["O"]["nodes"]}) \
        - set(rj.FRONT)
    for k, v in runs["O"].items():
        if k.startswith("v(") and k[2:-1] in shared and not same_tail:
            times = []
            for side in ("E", "O"):
                tc, _ = rj.crossings(t, runs[side][k], 0.5)
                times += list(tc)
            ref[k] = edges(t, sorted(times))
        ref.setdefault(k, v)
    return ref


def test_chains_reading_one_crossing_fail():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    cx = rj.chain_crossings(merged_waves(chains, t_in, T), chains, t_in, 0.5)
    rj.check_own_edges(cx, {"E": [4, 5], "O": [4, 5]})
    nE, XE, DE = cx["E"]
    nO, XO, DO = cx["O"]
    # each chain reads its own edge at the XOR's output: 5 ps a node after its wave's input edge
    k = 5
    assert XE[k, nE.index("x")] - t_in[k] == pytest.approx(5e-12 * (nE.index("x") + 1), abs=0.3e-12)
    assert XO[k, nO.index("x")] - t_in[k] == pytest.approx(5e-12 * (nO.index("x") + 1), abs=0.3e-12)
    # a run whose XOR output carries one edge for both chains: both read it, which must fail
    cx = rj.chain_crossings(merged_waves(chains, t_in, T, same_tail=True), chains, t_in, 0.5)
    for read in ({"E": [4, 5], "O": [4, 5]}, {"E": [5], "O": []}, {"E": [], "O": [5]}):
        with pytest.raises(rj.RjError, match="read the same crossing of (x|xobuf.x1|xobuf.x2|ckout) "):
            rj.check_own_edges(cx, read)
    # the estimate and the reading of a kick run refuse it too
    with pytest.raises(rj.RjError, match="read the same crossing"):
        rj.estimate(merged_waves(chains, t_in, T, same_tail=True), chains, {}, {}, [], None, 0.5,
                    {}, 1.2e9)


def test_estimate_splits_by_node_known_answer():
    # every device's noise is white and constant (a 2 x 2 table of one amplitude), every node's
    # sensitivity a constant h0 over the whole span of u: a device of nfin fins on a node adds
    # 1/2 nfin S h0^2 (U_MAX - U_MIN) W, and the nodes' shares add up to the kind's total
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    ref = merged_waves(chains, t_in, T)
    a = 2e-12                       # A/sqrt(Hz) at both frequencies: S = 4e-24, K = 0
    lines = [f"NT {kind} {vg} {vd} {a} {a}" for kind in ("nmos", "pmos") for vg in (0.0, 1.0)
             for vd in (0.0, 1.0)]
    table = rj.parse_noise_table("\n".join(lines), 1e6, 1e9)
    W, h0 = 10e-12, 3e15
    mids = np.linspace(rj.U_MIN, rj.U_MAX, 15)
    funcs = {}
    for side in ("E", "O"):
        for n, _, _ in chains[side]["nodes"]:
            for par in (0, 1):
                funcs[(side, n, par)] = (mids, np.full_like(mids, h0), W, 4)
    dev = lambda name, inst, nfin, node: dict(name=name, kind="nmos", nfin=nfin, d=node, g=node,
                                              s="vss", b="vss", inst=[inst])
    att = [(dev("a", "xrcv", 1, "xrcv.y"), "E", "xrcv.y", 1.0, []),
           (dev("b", "xrcv", 2, "xrcv.y"), "E", "xrcv.y", 1.0, []),
           (dev("c", "xle", 5, "xle.xc.m1"), "E", "xle.xc.m1", 1.0, [])]
    bands = {b: 1e6 for b in rj.BLOCKS}
    res = rj.estimate(ref, chains, {}, funcs, att, table, 1.0, bands, 1.2e9)
    unit = 0.5 * 4e-24 * h0 ** 2 * (rj.U_MAX - rj.U_MIN) * W
    for kind in ("E0", "E1"):
        nodes = res[kind]["nodes"]
        assert nodes["xrcv.y"] == pytest.approx(3 * unit, rel=1e-6)
        assert nodes["xle.xc.m1"] == pytest.approx(5 * unit, rel=1e-6)
        assert sum(nodes.values()) == pytest.approx(res[kind]["total"], rel=1e-12)
        assert res[kind]["rcv"] == pytest.approx(3 * unit, rel=1e-6)
        assert res[kind]["line_e"] == pytest.approx(5 * unit, rel=1e-6)
    assert res["O0"]["total"] == 0 and res["O0"]["nodes"] == {}
    # a device on a node with no sensitivity: an error, never a zero
    del funcs[("E", "xle.xc.m1", 0)]
    with pytest.raises(rj.RjError, match="no sensitivity"):
        rj.estimate(ref, chains, {}, funcs, att, table, 1.0, bands, 1.2e9)


# ---------------------------------------------------------------- the lock positions


def delay_waves(chains, t_in, T, t_rep=30e-12):
    """merged_waves with FB: DE's edges t_rep later. Node j of a chain crosses 5 ps (j + 1)
    after its wave's input edge; at the nodes of both chains chain E's edges rise and chain
    O's fall (the lock's arcs)."""
    w = merged_waves(chains, t_in, T)
    tc, _ = rj.crossings(w["time"], w["v(de)"], 0.5)
    w["v(fb)"] = edges(w["time"], tc + t_rep)
    return w


def test_path_delays_known_answer():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    d = rj.path_delays(delay_waves(chains, t_in, T), chains, 0.5)
    nE = [n for n, _, _ in chains["E"]["nodes"]]
    nO = [n for n, _, _ in chains["O"]["nodes"]]
    assert d["d_e"] == pytest.approx(5 * (nE.index("de") + 1), abs=0.3)
    assert d["d_o"] == pytest.approx(5 * (nO.index("do") + 1), abs=0.3)
    # an M node every second position of the chain: 10 ps a stage
    assert d["stage_e"] == pytest.approx(10.0, abs=0.3) and d["stage_o"] == pytest.approx(10.0, abs=0.3)
    assert d["t_rep"] == pytest.approx(30.0, abs=0.3)
    assert d["t_out"] == pytest.approx(5 * (nE.index("ckout") - nE.index("de")), abs=0.3)
    # (the synthetic falling edges sit up to a quarter of the 0.25 ps grid off)
    assert d["t_out_odd"] == pytest.approx(5 * (nO.index("ckout") - nO.index("do")), abs=0.6)
    assert d["dm"] == pytest.approx(d["t_out_odd"] - d["t_out"], abs=1e-9)


def test_path_delays_garbled_fail():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    w = delay_waves(chains, t_in, T)
    # no FB vector, or FB a whole period late
    bad = dict(w)
    del bad["v(fb)"]
    with pytest.raises((rj.RjError, KeyError)):
        rj.path_delays(bad, chains, 0.5)
    with pytest.raises(rj.RjError, match="FB"):
        rj.path_delays(delay_waves(chains, t_in, T, t_rep=T + 5e-12), chains, 0.5)
    # CKOUT's edges swapped between the chains (DE's rise making CKOUT fall): not the lock's arcs
    sw = dict(w)
    sw["v(ckout)"] = 1.0 - w["v(ckout)"]
    with pytest.raises(rj.RjError, match="lock's arc"):
        rj.path_delays(sw, chains, 0.5)
    # a run too short for two whole waves
    cut = {k: v[w["time"] < t_in[1] + 0.2e-9] for k, v in w.items()}
    with pytest.raises(rj.RjError, match="two whole waves"):
        rj.path_delays(cut, chains, 0.5)


def test_path_delays_of_a_run_of_the_top():
    # the same waves under the top's instance (the pins at the deck's own level): the same
    # delays; a prefix that no vector carries fails
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    w = delay_waves(chains, t_in, T)
    top = waves.Waves({(k if k == "time" or k[2:-1] in rj.TOP_PINS else "v(xdut." + k[2:]): v
                       for k, v in w.items()}, "top")
    assert "v(xdut.de)" in top and "v(ckout)" in top and "v(xdut.ckout)" not in top
    d = rj.path_delays(w, chains, 0.5)
    dt = rj.path_delays(rj.unprefixed(top, "xdut."), chains, 0.5)
    assert dt == pytest.approx(d)
    with pytest.raises(rj.RjError, match="prefix"):
        rj.unprefixed(top, "xtop.")
    with pytest.raises((rj.RjError, waves.WaveError)):
        rj.path_delays(top, chains, 0.5)
    p = rj.delay_probes(chains, "xdut.")
    assert "v(xdut.fb)" in p and "v(ckp)" in p and "v(ckout)" in p and "v(xdut.xle.xc.m0)" in p
    assert "v(xdut.ckout)" not in p and "v(fb)" not in p
    assert set(rj.delay_probes(chains)) == {x.replace("xdut.", "") for x in p}


def test_path_delays_few_stages_no_stage_delay():
    # at position 20 the even line's path holds two coarse stages: no stage delay of its own
    T = 1 / 4.8e9
    chains = rj.path_chains(20, 138)
    t_in = T / 4 + np.arange(8) * T
    d = rj.path_delays(delay_waves(chains, t_in, T), chains, 0.5)
    assert math.isnan(d["stage_e"]) and d["stage_o"] == pytest.approx(10.0, abs=0.05)
    with pytest.raises(rj.RjError, match="even stage"):
        rj.lock_from_delays(20, 138, d, 208.3)
    assert rj.lock_from_delays(20, 138, d, 208.3, stage_e=10.0)["pe"] >= 0


LOCK_D = dict(d_e=400.0, d_o=460.0, t_rep=40.0, dm=2.0, stage_e=32.0, stage_o=32.0)


def test_lock_from_delays_known_answer():
    # a run at (116, 166), 2 ps a position; the even FB delay 440 ps at 116, so 336 ps at
    # ESTART (64): N = 2 at T = 200, 400 ps at 96; the odd path in FB's frame 502 ps at 166,
    # the target 400 + 100 at 165. The search's start lies 64 ps from 2 T.
    from tadlo import loopcal
    assert loopcal.ESTART == 64
    r = rj.lock_from_delays(116, 166, LOCK_D, 200.0)
    assert (r["pe"], r["po"], r["n"]) == (96, 165, 2)
    assert r["margin_ps"] == pytest.approx(64.0, abs=1e-6)
    # a longer period: N = 1 would need 300 ps, below D(64), so N = 2: 600 ps at 196; the odd
    # target 750 ps at 290
    r = rj.lock_from_delays(116, 166, LOCK_D, 300.0)
    assert (r["pe"], r["po"], r["n"]) == (196, 290, 2)
    # the stage delays given override the run's: 1 ps a position moves the lock twice as far
    # (FB 388 ps at 64, 400 ps at 76; the odd target 500 ps at 164)
    r = rj.lock_from_delays(116, 166, LOCK_D, 200.0, stage_e=16.0, stage_o=16.0)
    assert (r["pe"], r["po"]) == (76, 164)
    # dm enters the odd loop's frame with its sign: 10 ps more puts the odd lock 4 codes lower
    r = rj.lock_from_delays(116, 166, dict(LOCK_D, dm=10.0), 200.0)
    assert r["po"] == 161
    # a run at (100, 150): FB 368 ps at ESTART, 32 ps from 2 T, the lock at 80 and 149
    r = rj.lock_from_delays(100, 150, LOCK_D, 200.0)
    assert (r["pe"], r["po"], r["n"]) == (80, 149, 2)
    assert r["margin_ps"] == pytest.approx(32.0, abs=1e-6)


def test_lock_from_delays_garbled_fail():
    for bad in (dict(LOCK_D, d_e=math.nan), {k: v for k, v in LOCK_D.items() if k != "t_rep"},
                dict(LOCK_D, stage_o=-1.0), dict(LOCK_D, stage_e=0.0)):
        with pytest.raises(rj.RjError):
            rj.lock_from_delays(100, 150, bad, 200.0)
    with pytest.raises(rj.RjError, match="position"):
        rj.lock_from_delays(433, 150, LOCK_D, 200.0)           # past the top, 432
    with pytest.raises(rj.RjError, match="position"):
        rj.lock_from_delays(100, -1, LOCK_D, 200.0)
    with pytest.raises(rj.RjError):
        rj.lock_from_delays(100, 150, LOCK_D, 0.0)
    # a line whose span cannot reach the odd target: the solver's error, never a position
    with pytest.raises(rj.RjError, match="lock solver"):
        rj.lock_from_delays(100, 150, dict(LOCK_D, d_o=-600.0), 200.0)


def test_find_positions_from_estart():
    from tadlo import loopcal
    pe, po = rj.find_positions()
    assert pe == loopcal.ESTART and po == pe + 64


def test_cli_lock_and_missing_delay(capsys):
    args = ["lock", "--pe", "100", "--po", "150", "--period-ps", "200"]
    for k, v in LOCK_D.items():
        args += ["--delay", f"{k}={v}"]
    full = args + ["--delay", "t_out=50", "--delay", "t_out_odd=52"]
    assert rj.main(full) == 0
    out = capsys.readouterr().out
    assert "pos_even = 80" in out and "pos_odd = 149" in out and "periods = 2" in out
    # path: the odd side's input-to-CKOUT at its lock, 460 - 2 + 52
    assert "path_ps = 510.0000" in out
    assert rj.main(args) == 1                                  # no t_out, t_out_odd
    assert rj.main(full + ["--delay", "d_e=abc"]) == 1          # garbled
    assert rj.main(full + ["--delay", "q=1"]) == 1              # unknown name


# ---------------------------------------------------------------- the worse of two rates


def test_worse_rate_both_orders():
    assert rj.worse_rate({"f32": {"rms_estimate_ps": 1.04}, "f48": {"rms_estimate_ps": 0.96}}) == ("f32", 1.04)
    assert rj.worse_rate({"f32": {"rms_estimate_ps": 0.96}, "f48": {"rms_estimate_ps": 1.04}}) == ("f48", 1.04)
    for bad in ({"f48": {"rms_estimate_ps": 1.0}},                       # one rate
                {"f32": {"rms_estimate_ps": 1.0}, "f48": {}},             # a rate without the figure
                {"f32": {"rms_estimate_ps": 1.0}, "f48": None},
                {"f32": {"rms_estimate_ps": math.nan}, "f48": {"rms_estimate_ps": 1.0}}):
        with pytest.raises(rj.RjError):
            rj.worse_rate(bad)


def test_cli_worse(tmp_path, capsys):
    a, b = tmp_path / "a.json", tmp_path / "b.json"
    a.write_text('{"figures": {"rms_estimate_ps": 0.8}, "worst_kind": "E0"}')
    b.write_text('{"figures": {"rms_estimate_ps": 1.1}, "worst_kind": "O1"}')
    out = tmp_path / "rj.json"
    assert rj.main(["worse", "--rate", f"f48={a}", "--rate", f"f32={b}", "--out-json", str(out)]) == 0
    text = capsys.readouterr().out
    assert "rms_estimate_ps = 1.1\n" in text and "rj_rate_ghz = 3.2" in text
    import json
    assert json.loads(out.read_text())["worst_kind"] == "O1"
    assert rj.main(["worse", "--rate", f"f48={a}", "--rate", f"f32={tmp_path / 'none.json'}",
                    "--out-json", str(out)]) == 1
    (tmp_path / "g.json").write_text("{garbled")
    assert rj.main(["worse", "--rate", f"f48={a}", "--rate", f"f32={tmp_path / 'g.json'}",
                    "--out-json", str(out)]) == 1


# ---------------------------------------------------------------- the swept nodes


def test_sweep_nodes_known_answer():
    s = rj.sweep_nodes(rj.path_chains(78, 138))
    # the main taps: 78 is tap 5 (weight 14/16), 138 tap 9 (10/16)
    assert s["E"] == ["xdiv2.sb", "xle.xc.a5", "xle.xm.s2", "x"]
    assert s["O"] == ["xdiv2.s", "xlo.xc.a9", "xlo.xm.s2", "x"]


def test_direct_profile_known_bump():
    # a node whose sensitivity peaks later than the stage's shape: its own profile from eight
    # samples a parity over the sweep's span gives the integral of h^2 within a few %
    bump = lambda u: 4e15 * np.exp(-((u - 0.9) / 0.85) ** 2)
    span = (-3.0, 2.0)
    us = span[0] + (span[1] - span[0]) * (np.arange(8) + 0.5) / 8
    ss = [dict(u=float(u), h=float(bump(u))) for u in us]
    g, h, ends = rj.direct_profile(list(reversed(ss)), span)
    assert np.all(np.diff(g) > 0) and g[0] == pytest.approx(span[0]) and g[-1] == pytest.approx(span[1])
    assert np.interp(us, g, h) == pytest.approx(bump(us), rel=1e-9)
    x = np.linspace(*span, 5001)
    want = rj._trapz(bump(x) ** 2, x)
    got = rj._trapz(np.interp(x, g, h) ** 2, x)
    assert got == pytest.approx(want, rel=0.03)
    # its ends: the last sample (u = 1.69) still holds 44 % of the largest (u = 1.06)
    assert ends == pytest.approx(bump(us[-1]) / np.max(bump(us)), rel=1e-6) and 0.4 < ends < 0.5
    with pytest.raises(rj.RjError):
        rj.direct_profile(ss[:3], span)                                          # too few
    with pytest.raises(rj.RjError):
        rj.direct_profile([dict(u=0.1 * i, h=1.0) for i in range(6)], span)      # a narrow cover
    with pytest.raises(rj.RjError):
        rj.direct_profile(ss[:4] + [dict(u=1.0, h=math.nan)], span)


def test_node_functions_direct_and_ends():
    bump = lambda u: np.exp(-((u - 0.2) / 0.6) ** 2)
    samples = []
    for cls, a in (("m", 20e3), ("t", -25e3)):
        for i in range(30):
            u = rj.U_MIN + (rj.U_MAX - rj.U_MIN) * ((i * rj.GOLD) % 1.0)
            samples.append(dict(side="E", node=f"xle.xc.{cls}{i % 5}", par=0, cls=cls, reg="common",
                                u=u, W=12e-12, h=a * bump(u), local=a * bump(u), gain=1.0))
    late = lambda u: 7.0 * np.exp(-((u - 1.0) / 0.4) ** 2)
    for par in (0, 1):
        for j in range(6):
            u = rj.U_MIN + (rj.U_MAX - rj.U_MIN) * (j + 0.5) / 6
            samples.append(dict(side="E", node="x", par=par, cls="", reg="merged", u=u, W=20e-12,
                                h=late(u), local=late(u), gain=1.0))
    shape = rj.stage_shape(samples)[:2]
    f = rj.node_functions(samples, shape, {("E", "x")})
    g, h, W, n, ends = f[("E", "x", 0)]
    assert n == 6 and W == 20e-12
    # its own peak (near u = 1), not the stage's (near 0.2)
    assert g[np.argmax(h)] == pytest.approx(1.0, abs=0.35)
    fit = rj.node_functions(samples, shape)[("E", "x", 0)]
    assert fit[0][np.argmax(fit[1])] < 0.6
    ends = rj.sweep_ends(f, {("E", "x")})
    assert set(ends) == {("E", "x", 0), ("E", "x", 1)} and max(ends.values()) < 0.05
    # a swept node without samples of one parity: an error
    with pytest.raises(rj.RjError, match="swept"):
        rj.node_functions([s for s in samples if not (s["node"] == "x" and s["par"] == 1)], shape, {("E", "x")})
    with pytest.raises(rj.RjError, match="swept"):
        rj.node_functions(samples, shape, {("E", "x"), ("E", "xdiv2.sb")})


def test_sweep_grid_known_answer():
    base, sweep = rj.sweep_grid(-4.0, 2, 6)
    core = [-1.5 + (j + 0.5) * 3.5 / 6 for j in range(6)]
    assert base == pytest.approx([core[1], core[4]])
    assert sweep == pytest.approx([-3.375, -2.125, core[0], core[2], core[3], core[5]])
    # a lower end above the kicked waves' span: no tail, the core over lo .. hi
    base, sweep = rj.sweep_grid(-1.0, 2, 6)
    core = [-1.0 + (j + 0.5) * 3.0 / 8 for j in range(8)]
    assert sorted(base + sweep) == pytest.approx(core)
    for bad in ((2.5, 2, 6), (-4.0, 2, 0), (-4.0, -1, 6)):
        with pytest.raises(rj.RjError):
            rj.sweep_grid(*bad)


def test_plan_sweep_waves():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(10) * T
    ref = delay_waves(chains, t_in, T)
    plan = rj.make_plan(ref, chains, 0.5, T, 6, 12, 2, 2, n_sweep=12, sweep_span=(-4.0, 2.0))
    sw = plan["sweep_waves"]
    assert len(sw) == 12 and sw == plan["kick_waves"][-12:]
    want = rj.sweep_nodes(chains)
    assert plan["sweep"] == want
    every = {(s, n) for s, ns in want.items() for n in ns}
    for k in sw:
        ks = [x for x in plan["kicks"] if x["wave"] == k]
        assert {(x["side"], x["node"]) for x in ks} == every
        assert all(x["sweep"] for x in ks)
    rel = {tuple(k.split("|")): v for k, v in plan["rel"].items()}
    width = {tuple(k.split("|")): v for k, v in plan["width"].items()}
    edge = lambda k: t_in[-1] + (k - (len(t_in) - 1)) * T
    for side, ns in want.items():
        for n in ns:
            for par in (0, 1):
                key = (side, str(par), n)
                assert plan["sweep_lo"]["|".join(key)] == -4.0   # edges 1 ps wide: no edge near
                us = [(x["time"] - edge(x["wave"]) - rel[key]) / width[key] for x in plan["kicks"]
                      if x["node"] == n and x["side"] == side and x["wave"] % 2 == par]
                # the kicked waves' two and the swept waves' six: one grid of eight a parity
                base, swp = rj.sweep_grid(-4.0, 2, 6)
                assert sorted(us) == pytest.approx(sorted(base + swp), abs=1e-6), (side, n, par)
    # SB and S, kicked in the same swept waves, never at the same u there
    for k in sw:
        u = {}
        for x in plan["kicks"]:
            if x["wave"] == k and x["node"] in ("xdiv2.sb", "xdiv2.s"):
                key = (x["side"], str(k % 2), x["node"])
                u[x["node"]] = (x["time"] - edge(k) - rel[key]) / width[key]
        assert abs(u["xdiv2.sb"] - u["xdiv2.s"]) > 0.1
    # the run's end covers the last unkicked wave to CKOUT and its bias points
    reach = max(rel[k] + rj.U_MAX * width[k] for k in rel)
    assert edge(plan["waves"] - 1) + reach <= (plan["waves"] + plan["lat"] + 0.25) * T
    assert edge(plan["waves"] - 1) + reach > (plan["waves"] + plan["lat"] - 1 + 0.25) * T - 20e-12
    for bad in (dict(n_sweep=5), dict(n_sweep=12, sweep_span=(2.0, -4.0)),
                dict(n_sweep=12, sweep_span=(math.nan, 2.0))):
        with pytest.raises(rj.RjError):
            rj.make_plan(ref, chains, 0.5, T, 6, 12, 2, 2, **bad)


def slow_node(w, node, ramp=70e-12):
    """The waves with one node's edges made ramp-long linear ones through the same crossings."""
    w = dict(w)
    t = w["time"]
    tc, _ = rj.crossings(t, w[f"v({node})"], 0.5)
    v = np.zeros_like(t)
    for m, c in enumerate(tc):
        r = np.clip((t - c) / ramp + 0.5, 0, 1)
        v = np.where(t >= c - ramp / 2, r if m % 2 == 0 else 1 - r, v)
    w[f"v({node})"] = v
    return w


def test_plan_sweep_span_kept_clear_of_the_previous_edge():
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(10) * T
    ref = delay_waves(chains, t_in, T)
    # (the synthetic swing is 0 to 1 V: vdd 1.0, so that vdd / 2 is the ramps' middle)
    # a slow node (20-80% time a fifth of a period): its sweep starts SWEEP_GAP after the end
    # of its previous edge's span (hi W after that edge, a period earlier)
    plan = rj.make_plan(slow_node(ref, "xlo.xm.s2"), chains, 1.0, T, 6, 12, 2, 2, n_sweep=12,
                        sweep_span=(-4.0, 2.0))
    W = plan["width"]["O|0|xlo.xm.s2"]
    assert W == pytest.approx(0.6 * 70e-12, rel=0.02)
    assert plan["sweep_lo"]["O|0|xlo.xm.s2"] == pytest.approx(-(T - 2.0 * W - rj.SWEEP_GAP) / W, rel=0.02)
    assert -4.0 < plan["sweep_lo"]["O|0|xlo.xm.s2"] < -2.0
    # the XOR's output: chain O's edge there comes 5 ps a position after chain E's of the same
    # wave, so O's sweep starts SWEEP_GAP after E's edge's span; E's, a period less that after
    # O's edge of the wave before, is not held back
    plan = rj.make_plan(slow_node(ref, "x", 20e-12), chains, 1.0, T, 6, 12, 2, 2, n_sweep=12,
                        sweep_span=(-4.0, 2.0))
    nE = [n for n, _, _ in chains["E"]["nodes"]]
    nO = [n for n, _, _ in chains["O"]["nodes"]]
    gap = 5e-12 * (nO.index("x") - nE.index("x"))
    WE, WO = plan["width"]["E|0|x"], plan["width"]["O|0|x"]
    assert plan["sweep_lo"]["O|0|x"] == pytest.approx(-(gap - 2.0 * WE - rj.SWEEP_GAP) / WO, rel=0.02)
    assert plan["sweep_lo"]["E|0|x"] == -4.0


def test_estimate_over_a_swept_span_known_answer():
    # a swept node's profile over -5 .. 2 (constant h0): its device adds 1/2 S h0^2 (7 W), the
    # whole of its span, not the kicked waves' 3.5 W
    T = 1 / 4.8e9
    chains = rj.path_chains(78, 138)
    t_in = T / 4 + np.arange(8) * T
    ref = merged_waves(chains, t_in, T)
    a = 2e-12
    lines = [f"NT {kind} {vg} {vd} {a} {a}" for kind in ("nmos", "pmos") for vg in (0.0, 1.0)
             for vd in (0.0, 1.0)]
    table = rj.parse_noise_table("\n".join(lines), 1e6, 1e9)
    W, h0 = 10e-12, 3e15
    mids = np.linspace(rj.U_MIN, rj.U_MAX, 15)
    funcs = {(side, n, par): (mids, np.zeros_like(mids), W, 4)
             for side in ("E", "O") for n, _, _ in chains[side]["nodes"] for par in (0, 1)}
    g = np.linspace(-5.0, 2.0, 141)
    funcs[("E", "x", 0)] = funcs[("E", "x", 1)] = (g, np.full_like(g, h0), W, 8, 0.0)
    dev = dict(name="a", kind="nmos", nfin=1, d="x", g="x", s="vss", b="vss", inst=["xxor"])
    res = rj.estimate(ref, chains, {}, funcs, [(dev, "E", "x", 1.0, [])], table, 1.0,
                      {b: 1e6 for b in rj.BLOCKS}, 1.2e9)
    want = 0.5 * 4e-24 * h0 ** 2 * 7.0 * W
    for kind in ("E0", "E1"):
        assert res[kind]["nodes"]["x"] == pytest.approx(want, rel=1e-3)


def test_node_breakdown_known_answer_and_garbled():
    kind = {"total": 10.0e-24, "nodes": {"a": 1.0e-24, "b": 4.0e-24, "c": 5.0e-24}}
    shape = {"nodes": {"a": 4.0e-24, "c": 1.0e-24}}
    rows = rj.node_breakdown(kind, shape)
    assert [r[0] for r in rows] == ["c", "b", "a"]
    assert rows[0][1] == pytest.approx(math.sqrt(5) , rel=1e-9) and rows[0][2] == pytest.approx(0.5)
    assert rows[2][3] == pytest.approx(2.0) and rows[1][3] == 0.0
    assert rj.node_breakdown(kind)[0][3] is None
    with pytest.raises(rj.RjError):
        rj.node_breakdown({"total": 0.0, "nodes": {}})


def test_cli_breakdown(tmp_path, capsys):
    f = tmp_path / "rj.json"
    f.write_text('{"worst_kind": "O0", "kinds": {"O0": {"total": 4e-24, "nodes": {"x": 3e-24, "y": 1e-24}}}}')
    assert rj.main(["breakdown", "--json", str(f)]) == 0
    out = capsys.readouterr().out
    assert "x 1.7321 75.0%" in out and "y 1.0000 25.0%" in out
    f.write_text('{"worst_kind": "O1", "kinds": {}}')
    assert rj.main(["breakdown", "--json", str(f)]) == 1
    assert rj.main(["breakdown", "--json", str(tmp_path / "none.json")]) == 1


def test_node_functions_swept_span_lower_end():
    # a swept node's lower end of its span, per side, parity and node: a missing one fails
    samples = []
    bump = lambda u: np.exp(-((u - 0.2) / 0.6) ** 2)
    for cls in ("m", "t"):
        for i in range(30):
            u = rj.U_MIN + (rj.U_MAX - rj.U_MIN) * ((i * rj.GOLD) % 1.0)
            samples.append(dict(side="E", node=f"xle.xc.{cls}{i % 5}", par=0, cls=cls, reg="common",
                                u=u, W=12e-12, h=bump(u), local=bump(u), gain=1.0))
    for par in (0, 1):
        for j in range(8):
            u = -3.0 + 5.0 * (j + 0.5) / 8
            samples.append(dict(side="E", node="x", par=par, cls="", reg="merged", u=u, W=20e-12,
                                h=bump(u), local=bump(u), gain=1.0))
    shape = rj.stage_shape(samples)[:2]
    f = rj.node_functions(samples, shape, {("E", "x")}, (-5.0, 2.0), {("E", 0, "x"): -3.0, ("E", 1, "x"): -5.0})
    assert f[("E", "x", 0)][0][0] == pytest.approx(-3.0) and f[("E", "x", 1)][0][0] == pytest.approx(-5.0)
    with pytest.raises(rj.RjError, match="lower end"):
        rj.node_functions(samples, shape, {("E", "x")}, (-5.0, 2.0), {("E", 0, "x"): -3.0})
