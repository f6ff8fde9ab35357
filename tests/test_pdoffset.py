"""Tests of tadlo.pdoffset (bench pd_offset) on inputs whose answers are known.

Times in seconds; PS converts. The input clock is 4.8 GHz with 20% duty, FB at half the rate,
as in the bench.
"""

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tadlo import pdoffset as pd
from tadlo import waves

PS = 1e-12
T = 1 / 4.8e9
VDD = 0.7
ROOT = pathlib.Path(__file__).parents[1]


# ---------------------------------------------------------------- one run (synthetic waves)


class W(dict):
    path = "synthetic"


def pwl(t, corners):
    ct, cv = zip(*corners)
    return np.interp(t, ct, cv)


def clock(t, tx, duty=0.2, tr=15 * PS, n=5):
    """INP and INN: complementary, rising crossing of INP over INN at tx + m T."""
    c = [(0.0, 0.0)]
    for m in range(n):
        r = tx + m * T
        f = r + duty * T
        c += [(r - tr / 2, 0.0), (r + tr / 2, VDD), (f - tr / 2, VDD), (f + tr / 2, 0.0)]
    inp = pwl(t, c)
    return inp, VDD - inp


def run_waves(tx=70 * PS, pre=-20 * PS, d=1.3 * PS, late=None, t_end=None, dt=0.25 * PS, chan=0, fb_edge=10 * PS):
    """Waves of one channel: FB rises at tx + pre and at tx + 2T + d, high for T each time;
    LATE is a PWL given as corners (default: low throughout)."""
    if t_end is None:
        t_end = tx + 2 * T + d + 120 * PS
    rng = np.random.default_rng(1)
    t = np.unique(np.concatenate([np.arange(0, t_end, dt), rng.uniform(0, t_end, 400), [t_end]]))
    inp, inn = clock(t, tx)
    c = [(0.0, 0.0)]
    for a in (tx + pre, tx + 2 * T + d):
        c += [(a - fb_edge / 2, 0.0), (a + fb_edge / 2, VDD), (a + T - fb_edge / 2, VDD), (a + T + fb_edge / 2, 0.0)]
    fb = pwl(t, c)
    lt = pwl(t, late or [(0.0, 0.0), (t_end, 0.0)])
    w = W({"time": t, f"v(inp{chan})": inp, f"v(inn{chan})": inn, f"v(fb{chan})": fb, f"v(late{chan})": lt})
    return w


def test_read_compare_measures_skew_and_delay():
    tx = 70 * PS
    t2 = tx + 2 * T + 1.3 * PS
    # LATE low, rises 25 ps after the tested FB crossing (a 4 ps ramp centred there)
    late = [(0.0, 0.0), (t2 + 23 * PS, 0.0), (t2 + 27 * PS, VDD), (1e-9, VDD)]
    r = pd.read_compare(run_waves(d=1.3 * PS, late=late), 0, VDD, T, preset=0)
    assert r["d"] == pytest.approx(1.3 * PS, abs=1e-15)
    assert r["d_pre"] == pytest.approx(-20 * PS, abs=1e-15)
    assert r["state"] == 1
    assert r["delay"] == pytest.approx(25 * PS, abs=1e-15)
    assert r["delay_pre"] is None


def test_read_compare_sign_fb_early_is_negative():
    r = pd.read_compare(run_waves(d=-2.7 * PS), 0, VDD, T, preset=0)
    assert r["d"] == pytest.approx(-2.7 * PS, abs=1e-15)
    assert r["state"] == 0 and r["delay"] is None


def test_read_compare_preset_from_the_other_level():
    tx = 70 * PS
    t1 = tx + 20 * PS
    late = [(0.0, 0.0), (t1 + 18 * PS, 0.0), (t1 + 22 * PS, VDD), (1e-9, VDD)]
    r = pd.read_compare(run_waves(pre=20 * PS, d=-5 * PS, late=late + []), 0, VDD, T, preset=1)
    assert r["delay_pre"] == pytest.approx(20 * PS, abs=1e-15)
    assert r["state"] == 1  # LATE stays high: no flip at the tested compare
    assert r["delay"] is None


def test_read_compare_other_channel_name():
    r = pd.read_compare(run_waves(d=0.4 * PS, chan=3), 3, VDD, T, preset=0)
    assert r["d"] == pytest.approx(0.4 * PS, abs=1e-15)


@pytest.mark.parametrize("kw, preset, what", [
    ({}, 1, "presetting compare"),
    ({"late": [(0.0, 0.0), (4e-10, 0.0), (4.04e-10, VDD), (1e-9, VDD)]}, 0, "between the compares"),
    ({"late": [(0.0, 0.0), (5.6e-10, 0.0), (5.62e-10, 0.35), (1e-9, 0.35)]}, 0, "not within 10%"),
    ({"t_end": 70 * PS + 2 * T + 60 * PS}, 0, "less than 100 ps"),
])
def test_read_compare_refuses(kw, preset, what):
    with pytest.raises(pd.PdOffsetError, match=what):
        pd.read_compare(run_waves(**kw), 0, VDD, T, preset=preset)


def test_read_compare_refuses_a_glitch():
    t2 = 70 * PS + 2 * T + 1.3 * PS
    late = [(0.0, 0.0), (t2 + 20 * PS, 0.0), (t2 + 22 * PS, VDD), (t2 + 30 * PS, VDD), (t2 + 32 * PS, 0.0), (1e-9, 0.0)]
    with pytest.raises(pd.PdOffsetError, match="glitched"):
        pd.read_compare(run_waves(late=late), 0, VDD, T, preset=0)


def test_read_compare_refuses_a_missing_fb_edge_and_a_missing_vector():
    w = run_waves()
    w["v(fb0)"] = np.where(w["time"] > 300 * PS, 0.0, w["v(fb0)"])  # no tested compare
    with pytest.raises(pd.PdOffsetError, match="FB must rise"):
        pd.read_compare(w, 0, VDD, T, preset=0)
    w = run_waves()
    del w["v(late0)"]
    with pytest.raises(pd.PdOffsetError, match="no vector"):
        pd.read_compare(w, 0, VDD, T, preset=0)


def test_read_compare_checks_the_time_step():
    w = run_waves(dt=0.25 * PS)
    # the random extra points make steps shorter still; 0.3 ps passes and 0.1 ps does not
    pd.read_compare(w, 0, VDD, T, preset=0, max_step=0.3 * PS)
    with pytest.raises(pd.PdOffsetError, match="time step"):
        pd.read_compare(w, 0, VDD, T, preset=0, max_step=0.1 * PS)


# ---------------------------------------------------------------- the search


class FakeCell:
    """LATE = 1 when the measured skew (source + c) reaches the threshold; after1's
    threshold is after0's plus the hysteresis."""

    def __init__(self, thr, hyst=0.0, c=-1.5 * PS):
        self.thr, self.hyst, self.c = thr, hyst, c

    def __call__(self, dr, x):
        d = x + self.c
        th = self.thr + (self.hyst if dr == "after1" else 0.0)
        return {"d": d, "d_pre": -20 * PS, "state": int(d >= th), "delay": 30 * PS if (d >= th) == (dr == "after0") else None,
                "delay_pre": None}


def run_search(cells, bracket=16 * PS, halvings=9, c=-1.5 * PS):
    s = pd.Search(list(cells), -bracket - c, bracket - c, halvings)
    rounds = 0
    while True:
        tests = s.tests()
        if not tests:
            break
        res = {}
        for k, chan, dr, x in tests:
            res.setdefault(k, []).append(cells[k](dr, x))
        s.update(res)
        rounds += 1
        assert rounds < 40
    return s, rounds


def test_search_finds_each_threshold_within_its_bracket():
    cells = {"nominal": FakeCell(-1.28 * PS), "1": FakeCell(3.21 * PS), "2": FakeCell(-7.77 * PS)}
    s, rounds = run_search(cells)
    assert rounds == 13  # the end, 9 halvings, after1's 3 halvings
    th = s.thresholds()
    for k, cell in cells.items():
        for dr in pd.DIRECTIONS:
            value, width = th[k][dr]
            assert width == pytest.approx(32 * PS / 2 ** 9, rel=1e-6)
            assert abs(value - cell.thr) <= width / 2 + 1e-18


def test_search_follows_hysteresis_in_either_direction():
    cells = {"nominal": FakeCell(0.5 * PS, hyst=1.0 * PS), "1": FakeCell(-2.0 * PS, hyst=-0.4 * PS)}
    s, rounds = run_search(cells)
    th = s.thresholds()
    assert th["nominal"]["after1"][0] == pytest.approx(1.5 * PS, abs=0.04 * PS)
    assert th["1"]["after1"][0] == pytest.approx(-2.4 * PS, abs=0.04 * PS)
    assert all(th[k][dr][1] <= 0.0625 * PS * 1.0001 for k in th for dr in pd.DIRECTIONS)
    figs = dict(pd.summary(s))
    assert figs["hysteresis_nominal_ps"] == pytest.approx(1.0, abs=0.07)
    # the worst magnitude counts either threshold: seed 1's after1 at -2.4 ps
    assert figs["offset_ps"] == pytest.approx(2.4, abs=0.04)
    assert figs["offset_seed1_ps"] == pytest.approx(-2.2, abs=0.04)


@pytest.mark.parametrize("hyst", [6.0 * PS, -9.0 * PS])
def test_search_gallops_to_a_large_hysteresis(hyst):
    s, rounds = run_search({"nominal": FakeCell(0.3 * PS, hyst=hyst), "1": FakeCell(-0.2 * PS)})
    th = s.thresholds()
    assert th["nominal"]["after1"][0] == pytest.approx(0.3 * PS + hyst, abs=0.035 * PS)
    assert rounds <= 25


def test_search_fails_when_the_hysteresis_leaves_the_bracket():
    with pytest.raises(pd.PdOffsetError, match="below the bracket"):
        run_search({"nominal": FakeCell(-10 * PS, hyst=-7 * PS), "1": FakeCell(0.0)})


@pytest.mark.parametrize("order", [("1", "2"), ("2", "1")])
def test_summary_picks_the_worst_seed_in_either_order(order):
    thr = {"1": -3.0 * PS, "2": 2.0 * PS}
    cells = {"nominal": FakeCell(-1.0 * PS)}
    for k in order:
        cells[k] = FakeCell(thr[k])
    s, _ = run_search(cells)
    figs = dict(pd.summary(s))
    assert figs["offset_ps"] == pytest.approx(3.0, abs=0.035)
    assert figs["offset_worst_seed"] == "1"
    assert figs["offset_nominal_ps"] == pytest.approx(-1.0, abs=0.035)
    assert figs["offset_seed1_ps"] == pytest.approx(-3.0, abs=0.035)
    assert figs["offset_seed2_ps"] == pytest.approx(2.0, abs=0.035)


@pytest.mark.parametrize("thr, what", [(17 * PS, "above the bracket"), (-17 * PS, "at or beyond the bracket's lower end")])
def test_search_fails_outside_the_bracket(thr, what):
    with pytest.raises(pd.PdOffsetError, match=what):
        s, _ = run_search({"nominal": FakeCell(0.0), "1": FakeCell(thr)})
        s.thresholds()


def test_thresholds_refuse_a_wide_bracket_and_an_unfinished_search():
    s, _ = run_search({"nominal": FakeCell(0.0), "1": FakeCell(1.0 * PS)}, halvings=4)  # 2 ps wide
    with pytest.raises(pd.PdOffsetError, match="wide"):
        s.thresholds()
    s = pd.Search(["nominal", "1"], -16 * PS, 16 * PS, 9)
    with pytest.raises(pd.PdOffsetError, match="not done"):
        s.thresholds()


def test_summary_refuses_seeds_that_equal_the_nominal_cell():
    s, _ = run_search({"nominal": FakeCell(-1.0 * PS), "1": FakeCell(-1.0 * PS), "2": FakeCell(-1.01 * PS)})
    with pytest.raises(pd.PdOffsetError, match="no effect"):
        pd.summary(s)


def test_search_refuses_results_for_the_wrong_keys():
    s = pd.Search(["nominal", "1"], -16 * PS, 16 * PS, 9)
    s.tests()
    with pytest.raises(pd.PdOffsetError, match="expected"):
        s.update({"nominal": [FakeCell(0.0)("after0", 16 * PS)]})


# ---------------------------------------------------------------- command line and ngspice's file


def cli(*args):
    return subprocess.run([sys.executable, "-m", "tadlo.pdoffset", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def _pwl_text(corners):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in corners)


@pytest.fixture(scope="module")
def cal_waves(tmp_path_factory):
    """The waves of a calibration run as ngspice writes them (wrdata, the bench's options),
    made by a short deck of PWL sources run here: two channels, after0 and after1, the
    tested compare 1.3 ps before the input's crossing (d = -1.3 ps), the presetting compares
    20 ps before (after0) and after (after1), and LATE changing 30 ps after each presetting
    FB crossing, from the other level."""
    d = tmp_path_factory.mktemp("cal")
    tx, tr, tfb = 70 * PS, 15 * PS, 10 * PS
    lines = ["* pd_offset calibration waves for a test", "VSS VSS 0 0"]
    probes = []
    for c, (pre, l0, l1) in enumerate(((-20 * PS, VDD, 0.0), (20 * PS, 0.0, VDD))):
        cp = [(0.0, 0.0)]
        for m in range(4):
            r = tx + m * T
            cp += [(r - tr / 2, 0.0), (r + tr / 2, VDD), (r + 0.2 * T - tr / 2, VDD), (r + 0.2 * T + tr / 2, 0.0)]
        cf = [(0.0, 0.0)]
        for a in (tx + pre, tx + 2 * T - 1.3 * PS):
            cf += [(a - tfb / 2, 0.0), (a + tfb / 2, VDD), (a + T - tfb / 2, VDD), (a + T + tfb / 2, 0.0)]
        tl = tx + pre + 30 * PS
        cl = [(0.0, l0), (tl - 5 * PS, l0), (tl + 5 * PS, l1)]
        lines += [f"VP{c} inp{c} 0 PWL({_pwl_text(cp)})", f"VN{c} inn{c} 0 PWL({_pwl_text([(t, VDD - v) for t, v in cp])})",
                  f"VF{c} fb{c} 0 PWL({_pwl_text(cf)})", f"VL{c} late{c} 0 PWL({_pwl_text(cl)})"]
        probes += [f"v(inp{c})", f"v(inn{c})", f"v(fb{c})", f"v(late{c})"]
    t_end = tx + 2 * T + 125 * PS
    lines += [f".tran 0.25p {t_end:.6e} 0 0.25p", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              "run", f"wrdata waves.txt {' '.join(probes)}", ".endc", ".end"]
    (d / "deck.sp").write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return d / "waves.txt"


def test_ngspice_run_file_reads(cal_waves):
    w = waves.read(cal_waves)
    r0 = pd.read_compare(w, 0, VDD, T, preset=0, max_step=1.25 * PS)
    r1 = pd.read_compare(w, 1, VDD, T, preset=1, max_step=1.25 * PS)
    assert r0["d"] == pytest.approx(-1.3 * PS, abs=0.01 * PS)
    assert r1["d"] == pytest.approx(-1.3 * PS, abs=0.01 * PS)
    assert r0["d_pre"] == pytest.approx(-20 * PS, abs=0.01 * PS)
    assert r1["d_pre"] == pytest.approx(20 * PS, abs=0.01 * PS)
    assert r0["delay_pre"] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert r1["delay_pre"] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert r0["state"] == 0 and r1["state"] == 1 and r0["delay"] is None


def test_cli_init_and_garbled_input(tmp_path, cal_waves):
    state = tmp_path / "s.json"
    ok = cli("init", "--state", state, "--calibration", cal_waves, "--vdd", VDD,
             "--period-ps", T * 1e12, "--keys", "nominal,1", "--max-step-ps", 1.25)
    assert ok.returncode == 0, ok.stderr
    assert "src_to_pin_ps = -1.3000" in ok.stdout and "test nominal 0 after0" in ok.stdout
    assert json.loads(state.read_text())["keys"] == ["nominal", "1"]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(inp0)\n0 0\n1e-12 zz\n")
    for path in (bad, tmp_path / "missing.txt"):
        r = cli("init", "--state", tmp_path / "t.json", "--calibration", path, "--vdd", VDD,
                "--period-ps", T * 1e12, "--keys", "nominal,1")
        assert r.returncode == 2 and r.stdout == "" and "pdoffset:" in r.stderr
    r = cli("summary", "--state", state)  # a search not done gives no figure
    assert r.returncode == 2 and r.stdout == ""


# ---------------------------------------------------------------- the nominal cell alone, and several duties


def test_summary_of_the_nominal_cell_alone():
    s, _ = run_search({"nominal": FakeCell(-2.40 * PS)})
    figs = dict(pd.summary(s, nominal_only=True))
    assert figs["offset_nominal_ps"] == pytest.approx(-2.40, abs=0.035)
    assert "offset_ps" not in figs
    with pytest.raises(pd.PdOffsetError, match="no seed"):
        pd.summary(s)
    s, _ = run_search({"nominal": FakeCell(-2.40 * PS), "1": FakeCell(1.0 * PS)})
    with pytest.raises(pd.PdOffsetError, match="holds seeds"):
        pd.summary(s, nominal_only=True)


@pytest.mark.parametrize("order", [("d20", "d80"), ("d80", "d20")])
def test_combine_takes_the_worse_duty_in_either_order(order):
    # d20: worst seed 1 at -3.0 ps, nominal -1.0; d80: worst seed 2 at +3.5 ps, nominal +0.5
    cells = {"d20": {"nominal": FakeCell(-1.0 * PS), "1": FakeCell(-3.0 * PS), "2": FakeCell(1.0 * PS)},
             "d80": {"nominal": FakeCell(0.5 * PS), "1": FakeCell(-2.0 * PS), "2": FakeCell(3.5 * PS)}}
    per = [(t, pd.summary(run_search(cells[t])[0])) for t in order]
    figs = dict(pd.combine(per))
    assert figs["offset_ps"] == pytest.approx(3.5, abs=0.035)
    assert figs["offset_worst_duty"] == "d80"
    assert figs["offset_worst_seed"] == "2"
    # the nominal cell's offset of largest magnitude, with its sign
    assert figs["offset_nominal_ps"] == pytest.approx(-1.0, abs=0.035)
    assert figs["offset_nominal_duty"] == "d20"
    assert figs["offset_seed1_ps"] == pytest.approx(-3.0, abs=0.035)
    assert figs["offset_seed2_ps"] == pytest.approx(3.5, abs=0.035)
    assert figs["d20_offset_ps"] == pytest.approx(3.0, abs=0.035)
    assert figs["d80_offset_nominal_ps"] == pytest.approx(0.5, abs=0.035)


def test_combine_refuses_repeated_or_unequal_duties():
    full = pd.summary(run_search({"nominal": FakeCell(-1.0 * PS), "1": FakeCell(-3.0 * PS)})[0])
    alone = pd.summary(run_search({"nominal": FakeCell(-1.0 * PS)})[0], nominal_only=True)
    with pytest.raises(pd.PdOffsetError, match="repeated"):
        pd.combine([("d20", full), ("d20", full)])
    with pytest.raises(pd.PdOffsetError, match="other figures"):
        pd.combine([("d20", full), ("d80", alone)])
    with pytest.raises(pd.PdOffsetError, match="no duty"):
        pd.combine([])
    figs = dict(pd.combine([("d20", alone)]))
    assert figs["offset_nominal_ps"] == pytest.approx(-1.0, abs=0.035) and "offset_ps" not in figs


# ---------------------------------------------------------------- the seeds bracketed around the nominal cell


def run_search_sb(cells, seed_bracket=6 * PS, seed_halvings=7, c=-1.5 * PS):
    s = pd.Search(list(cells), -16 * PS - c, 16 * PS - c, 9, seed_bracket=seed_bracket, seed_halvings=seed_halvings)
    rounds, runs = 0, 0
    while True:
        tests = s.tests()
        if not tests:
            break
        res = {}
        for k, chan, dr, x in tests:
            res.setdefault(k, []).append(cells[k](dr, x))
            runs += 1
        s.update(res)
        rounds += 1
        assert rounds < 60
    return s, rounds, runs


def test_seeds_are_bisected_around_the_nominal_threshold():
    cells = {"nominal": FakeCell(-0.83 * PS), "1": FakeCell(1.91 * PS), "2": FakeCell(-4.37 * PS), "3": FakeCell(4.9 * PS)}
    s, rounds, runs = run_search_sb(cells)
    # nominal: the end and 9 halvings; then each seed: 7 halvings; then after1's 3 halvings
    assert rounds == 10 + 7 + 3
    assert runs == (1 + 9 + 3) + 3 * (7 + 3)
    th = s.thresholds()
    for k, cell in cells.items():
        for dr in pd.DIRECTIONS:
            value, width = th[k][dr]
            want = 32 * PS / 2 ** 9 if k == "nominal" else 12 * PS / 2 ** 7
            assert width == pytest.approx(want, rel=1e-6)
            assert abs(value - cell.thr) <= width / 2 + 1e-18
    figs = dict(pd.summary(s))
    assert figs["offset_ps"] == pytest.approx(4.9, abs=0.05)
    assert figs["offset_worst_seed"] == "3"


@pytest.mark.parametrize("thr, side", [(-7.5 * PS, "lower"), (6.0 * PS, "upper")])
def test_a_seed_outside_its_bracket_fails(thr, side):
    # the bracket is the nominal threshold (-0.83 ps) +- 6 ps
    with pytest.raises(pd.PdOffsetError, match=f"beyond the bracket's {side} end"):
        run_search_sb({"nominal": FakeCell(-0.83 * PS), "1": FakeCell(thr)})


def test_seed_bracket_refuses_bad_settings_and_no_nominal():
    with pytest.raises(pd.PdOffsetError, match="at least one halving"):
        pd.Search(["nominal", "1"], -16 * PS, 16 * PS, 9, seed_bracket=6 * PS, seed_halvings=0)
    with pytest.raises(pd.PdOffsetError, match="positive"):
        pd.Search(["nominal", "1"], -16 * PS, 16 * PS, 9, seed_bracket=-6 * PS, seed_halvings=7)
    # a final bracket wider than the summary's 0.1 ps is refused when the figures are read
    s, _, _ = run_search_sb({"nominal": FakeCell(0.0), "1": FakeCell(1.0 * PS)}, seed_bracket=8 * PS, seed_halvings=6)
    with pytest.raises(pd.PdOffsetError, match="wide"):
        pd.summary(s)
    with pytest.raises(pd.PdOffsetError, match="no key"):
        pd.Search(["1", "2"], -16 * PS, 16 * PS, 9, seed_bracket=6 * PS, seed_halvings=7)


@pytest.mark.parametrize("hyst", [0.15 * PS, -0.15 * PS, 0.5 * PS, -0.5 * PS])
def test_after1_within_its_span_costs_three_runs_and_beyond_it_gallops(hyst):
    # 0.15 ps: within 3 widths (0.19 ps for the nominal cell) of after0's threshold; 0.5 ps: beyond, found by galloping
    s, rounds, runs = run_search_sb({"nominal": FakeCell(-0.4 * PS, hyst=hyst), "1": FakeCell(1.0 * PS, hyst=hyst)})
    th = s.thresholds()
    for k, thr in (("nominal", -0.4 * PS), ("1", 1.0 * PS)):
        assert th[k]["after1"][0] == pytest.approx(thr + hyst, abs=0.05 * PS)
        assert th[k]["after0"][0] == pytest.approx(thr, abs=0.05 * PS)
    if abs(hyst) < 0.19 * PS:
        assert runs == (1 + 9 + 3) + (7 + 3)
    else:
        assert runs > (1 + 9 + 3) + (7 + 3)
    assert dict(pd.summary(s))["hysteresis_nominal_ps"] == pytest.approx(hyst / PS, abs=0.07)


# ---------------------------------------------------------------- over the input frequencies


def _ffigs(off, duty, seed, nom, s1, s2):
    return {"offset_ps": off, "offset_worst_duty": duty, "offset_worst_seed": seed,
            "offset_nominal_ps": nom, "offset_nominal_duty": duty,
            "offset_seed1_ps": s1, "offset_seed2_ps": s2}


def test_combine_freqs_worst_in_both_orders():
    from tadlo import pdoffset as pdo
    a = ("f32", _ffigs(3.1, "d20", "1", -0.9, 3.1, -1.0))
    b = ("f48", _ffigs(2.2, "d80", "2", 1.4, 0.5, -2.2))
    for per in ([a, b], [b, a]):
        out = dict(pdo.combine_freqs(per))
        assert out["offset_ps"] == 3.1 and out["offset_worst_freq"] == "f32"
        assert out["offset_worst_duty"] == "d20" and out["offset_worst_seed"] == "1"
        assert out["offset_nominal_ps"] == 1.4 and out["offset_nominal_freq"] == "f48"
        assert out["offset_nominal_duty"] == "d80"
        assert out["offset_seed1_ps"] == 3.1 and out["offset_seed2_ps"] == -2.2


def test_combine_freqs_mismatch_missing_fail():
    from tadlo import pdoffset as pdo
    a = ("f32", _ffigs(3.1, "d20", "1", -0.9, 3.1, -1.0))
    b = dict(a[1])
    del b["offset_seed2_ps"]
    for bad in ([a, ("f48", b)], [a, a], [], [("f32", {"offset_ps": 1.0})]):
        with pytest.raises(pdo.PdOffsetError):
            pdo.combine_freqs(bad)


def test_cli_combine_freqs_nominal_only_and_garbled(tmp_path):
    import subprocess
    import sys
    root = __import__("pathlib").Path(__file__).parents[1]
    fa, fb = tmp_path / "a.txt", tmp_path / "b.txt"
    fa.write_text("d20_offset_nominal_ps = -0.8\noffset_nominal_ps = -0.8251\noffset_nominal_duty = d20\n")
    fb.write_text("d20_offset_nominal_ps = 1.1\noffset_nominal_ps = 1.1000\noffset_nominal_duty = d80\n")

    def run(*args):
        return subprocess.run([sys.executable, "-m", "tadlo.pdoffset", "combine-freqs", *args], cwd=root,
                              capture_output=True, text=True)
    p = run("--figures", f"f32={fa}", "--figures", f"f48={fb}")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "offset_nominal_ps = 1.1000" in lines and "offset_nominal_freq = f48" in lines
    assert not any(ln.startswith("offset_ps") for ln in lines)
    fb.write_text("offset_nominal_ps = 1.1\ngarbage here\n")
    p = run("--figures", f"f32={fa}", "--figures", f"f48={fb}")
    assert p.returncode != 0 and "unparsed" in p.stderr
    p = run("--figures", f"f32={fa}", "--figures", f"f48={tmp_path / 'missing.txt'}")
    assert p.returncode != 0


def test_read_figures_keeps_seed_names(tmp_path):
    f = tmp_path / "f.txt"
    f.write_text("offset_ps = 3.1870\noffset_worst_seed = 6\noffset_worst_duty = d20\n")
    figs = pd.read_figures(f)
    assert figs == {"offset_ps": 3.187, "offset_worst_seed": "6", "offset_worst_duty": "d20"}
