"""Tests of tadlo.ddoffset, the duty detector's offset bench: the
reading of one compare, the flip of one seed and the worst over the seeds."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tadlo import ddoffset as dd

PS = 1e-12
T = 1 / 4.8e9
VDD = 0.7
ROOT = pathlib.Path(__file__).parents[1]


# ---------------------------------------------------------------- one compare


def ramp_wave(edges, t_stop, start, tr=10 * PS, hi=VDD):
    """A 0..hi signal starting at ``start`` (0/1) that toggles at each edge time, with ramps
    of ``tr`` centred there, sampled at its corners and on a fine grid: (t, v)."""
    bt, bv = [0.0], [start * hi]
    lvl = start
    for e in edges:
        bt += [e - tr / 2, e + tr / 2]
        bv += [lvl * hi, (1 - lvl) * hi]
        lvl = 1 - lvl
    bt.append(t_stop)
    bv.append(lvl * hi)
    return np.array(bt), np.array(bv)


def compare_waves(duty, held, decision, t0=725 * PS, settle=350 * PS, window=8 * T,
                  high_end=None, latency=40 * PS):
    """Waves of one trial: CK of the given duty (%), INT high for ``window`` from t0, CMP
    rising at its end (its VDD/2 crossing there), HIGH at ``held`` until ``latency`` after
    CMP, then at ``decision``."""
    t1 = t0 + window
    t_stop = t1 + settle
    ck = []
    k = 1
    while (k + 1) * T < t_stop:
        ck += [k * T, k * T + duty / 100 * T]
        k += 1
    grid = np.arange(0.0, t_stop, 0.5 * PS)
    sigs = {
        "v(ck)": ramp_wave(ck, t_stop, 0),
        "v(int)": ramp_wave([t0, t1], t_stop, 0, tr=20 * PS),
        "v(cmp)": ramp_wave([t1], t_stop, 0, tr=20 * PS),
        "v(high)": ramp_wave([t1 + latency] if held != decision else [], t_stop, held),
    }
    corners = np.unique(np.concatenate([s[0] for s in sigs.values()]))
    near = np.abs(grid[:, None] - corners[None, :]).min(axis=1) < 1e-15
    t = np.unique(np.concatenate([grid[~near], corners]))
    w = {"time": t}
    for name, (bt, bv) in sigs.items():
        w[name] = np.interp(t, bt, bv)
    if high_end is not None:
        w["v(high)"][-1] = high_end
    return w


@pytest.mark.parametrize("duty,held,decision", [(47.3, 0, 1), (52.7, 1, 0), (50.05, 1, 1), (49.4, 0, 0)])
def test_read_trial_known(duty, held, decision):
    r = dd.read_trial(compare_waves(duty, held, decision), VDD, T)
    assert r["duty_pct"] == pytest.approx(duty, abs=0.01)
    assert r["held"] == held
    assert r["decision"] == decision
    assert r["window_ps"] == pytest.approx(8 * T / PS, abs=0.1)


def test_read_trial_duty_is_high_time_not_low_time():
    # a swapped edge would read 100 - duty
    r = dd.read_trial(compare_waves(40.0, 0, 0), VDD, T)
    assert r["duty_pct"] == pytest.approx(40.0, abs=0.01)


def test_read_trial_wrong_window_fails():
    with pytest.raises(dd.DdError, match="window"):
        dd.read_trial(compare_waves(50, 0, 1, window=7 * T), VDD, T)


def test_read_trial_short_run_fails():
    with pytest.raises(dd.DdError, match="after CMP"):
        dd.read_trial(compare_waves(50, 0, 1, settle=100 * PS), VDD, T)


def test_read_trial_undecided_fails():
    with pytest.raises(dd.DdError, match="not at a rail"):
        dd.read_trial(compare_waves(50, 0, 1, high_end=0.35), VDD, T)


def test_read_trial_no_cmp_fails():
    w = compare_waves(50, 0, 1)
    w["v(cmp)"] = np.zeros_like(w["time"])
    with pytest.raises(dd.DdError, match="CMP"):
        dd.read_trial(w, VDD, T)


def write_wrdata(path, w, names):
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<15}" for n in ["time", *names]) + " \n")
        for row in zip(w["time"], *[w[n] for n in names]):
            f.write(" ".join(f"{x: .15e}" for x in row) + " \n")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "tadlo.ddoffset", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_trial(tmp_path):
    names = ["v(ck)", "v(int)", "v(cmp)", "v(high)"]
    a, b = tmp_path / "a.txt", tmp_path / "b.txt"
    write_wrdata(a, compare_waves(48.2, 0, 0), names)
    write_wrdata(b, compare_waves(51.6, 0, 1), names)
    p = run_cli("trial", "--vdd", "0.7", "--period-ps", str(T / PS), "--waves", str(a), str(b))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 2
    fa, fb = (ln.split() for ln in lines)
    assert fa[2] == str(a) and float(fa[3]) == pytest.approx(48.2, abs=0.01) and fa[4:6] == ["0", "0"]
    assert fb[2] == str(b) and float(fb[3]) == pytest.approx(51.6, abs=0.01) and fb[4:6] == ["0", "1"]
    # the latency, last: '-' where HIGH kept what it held, CMP's rise to HIGH's change else
    assert len(fa) == len(fb) == 8 and fa[7] == "-" and float(fb[7]) == pytest.approx(40.0, abs=0.05)


def test_cli_trial_missing_vector_and_file_fail(tmp_path):
    a = tmp_path / "a.txt"
    write_wrdata(a, compare_waves(48.2, 0, 0), ["v(ck)", "v(int)", "v(cmp)"])
    assert run_cli("trial", "--vdd", "0.7", "--period-ps", "208.333", "--waves", str(a)).returncode == 2
    p = run_cli("trial", "--vdd", "0.7", "--period-ps", "208.333", "--waves", str(tmp_path / "none.txt"))
    assert p.returncode == 2 and p.stdout == ""


# ---------------------------------------------------------------- flip and worst


def test_flip_known():
    trials = [(45.0, 0, 0), (55.0, 0, 1), (50.2, 1, 1), (49.95, 1, 0), (50.02, 0, 1), (49.95, 1, 0)]
    f, w = dd.flip(trials)
    assert f == pytest.approx(49.985)
    assert w == pytest.approx(0.07)


def test_flip_order_does_not_matter():
    trials = [(50.02, 0, 1), (49.95, 1, 0), (55.0, 0, 1), (45.0, 0, 0)]
    assert dd.flip(trials) == pytest.approx(dd.flip(list(reversed(trials))))


@pytest.mark.parametrize("trials", [
    [(49.0, 0, 0), (49.5, 0, 0)],                          # never decided 1
    [(51.0, 0, 1)],                                        # never decided 0
    [(49.9, 0, 0), (50.0, 1, 1), (50.05, 1, 0)],           # 0 above a 1: the held state moves it
    [(49.8, 0, 0), (50.0, 0, 1)],                          # bracket 0.2 %, wider than 0.1 %
    [(49.9, 0, 2), (50.0, 0, 1)],                          # a decision that is not 0 or 1
])
def test_flip_fails(trials):
    with pytest.raises(dd.DdError):
        dd.flip(trials)


@pytest.mark.parametrize("offsets,worst,seed,mid", [
    ({1: (-2.5, 0.1), 2: (1.0, 0.1)}, 2.55, 1, -2.5),
    ({1: (1.0, 0.1), 2: (-2.5, 0.1)}, 2.55, 2, -2.5),
    ({1: (2.0, 0.2), 2: (-1.0, 0.2), 3: (0.3, 0.2)}, 2.1, 1, 2.0),
    ({1: (-1.0, 0.2), 2: (0.3, 0.2), 3: (2.0, 0.2)}, 2.1, 3, 2.0),
    # the wider bracket decides when the midpoints are near: 1.20 + 0.10 > 1.25 + 0.02
    ({1: (1.25, 0.04), 2: (-1.20, 0.20)}, 1.30, 2, -1.20),
    ({1: (-1.20, 0.20), 2: (1.25, 0.04)}, 1.30, 1, -1.20),
])
def test_summary_worst_bound(offsets, worst, seed, mid):
    b, s, m = dd.summary(offsets)
    assert (b, s, m) == (pytest.approx(worst), seed, pytest.approx(mid))


def test_summary_fails():
    with pytest.raises(dd.DdError):
        dd.summary({})
    with pytest.raises(dd.DdError):
        dd.summary({1: (float("nan"), 0.1), 2: (1.0, 0.1)})
    with pytest.raises(dd.DdError):
        dd.summary({1: (0.5, float("inf"))})
    with pytest.raises(dd.DdError):
        dd.summary({1: (0.5, -0.1)})


def test_cli_flip_and_summary(tmp_path):
    tf = tmp_path / "trials.txt"
    tf.write_text("49.95 1 0\n50.02 0 1\n45.0 0 0\n")
    p = run_cli("flip", "--trials", str(tf))
    assert p.returncode == 0, p.stderr
    assert "flip_pct = 49.985000" in p.stdout and "width_pct = 0.070000" in p.stdout
    p = run_cli("summary", "1=0.5:0.1", "2=-1.25:0.1", "3=1.0:0.1")
    assert p.returncode == 0, p.stderr
    assert "offset_pct = 1.3000" in p.stdout and "worst_seed = 2" in p.stdout
    assert "offset_worst_mid_pct = -1.2500" in p.stdout


@pytest.mark.parametrize("text", ["49.95 1\n", "49.95 one 0\n", ""])
def test_cli_flip_garbled_fails(tmp_path, text):
    tf = tmp_path / "trials.txt"
    tf.write_text(text)
    assert run_cli("flip", "--trials", str(tf)).returncode == 2
    assert run_cli("flip", "--trials", str(tmp_path / "none.txt")).returncode == 2


def test_cli_summary_garbled_fails():
    assert run_cli("summary", "1=0.5:0.1", "1=0.7:0.1").returncode == 2
    assert run_cli("summary", "1=abc:0.1").returncode == 2
    assert run_cli("summary", "1=0.5").returncode == 2          # no width
    assert run_cli("summary", "1=0.5:x").returncode == 2
    assert run_cli("summary", "0.5:0.1").returncode == 2


# ---------------------------------------------------------------- the search


def run_search(flips, center=50.5, half=2.0, stop=0.25, shift=-0.5, hyst=0.0, max_moves=2,
               rounds=40):
    """Drives a Search with synthetic cells: measured duty = source + shift; a cell decides 1
    above its flip, moved by +hyst when it holds 0 and -hyst when it holds 1."""
    s = dd.Search(list(flips), center, half, stop, max_moves)
    n = 0
    while not s.done():
        tr = s.trials()
        assert tr and n < rounds
        res = []
        for k, src, held in tr:
            duty = src + shift
            thr = flips[k] + (hyst if held == 0 else -hyst)
            res.append((k, src, held, duty, int(duty > thr)))
        s.update(res)
        n += 1
    return s, n


@pytest.mark.parametrize("flips", [{"a": 50.13, "b": 48.71}, {"b": 48.71, "a": 50.13}])
def test_search_known_flips_any_order(flips):
    s, n = run_search(flips)
    for k, f in flips.items():
        mid, w = dd.flip(s.cell_trials(k), 0.3)
        assert abs(mid - f) <= w / 2 + 1e-9 and w <= 0.25 + 1e-9
    assert n <= 6                        # 4 halvings, then at most one round of end checks
    assert all(len(s.cell_trials(k)) <= 6 for k in flips)


def test_search_ends_checked_with_the_adverse_state():
    s, _ = run_search({"a": 50.13})
    runs = s.cell_trials("a")
    (mid, w) = dd.flip(runs, 0.3)
    lo, hi = mid - w / 2, mid + w / 2
    assert any(abs(d - lo) < 1e-9 and h == 1 and x == 0 for d, h, x in runs)
    assert any(abs(d - hi) < 1e-9 and h == 0 and x == 1 for d, h, x in runs)


@pytest.mark.parametrize("f", [53.4, 46.2])
def test_search_moves_beyond_the_bracket(f):
    s, _ = run_search({"a": f})
    mid, w = dd.flip(s.cell_trials("a"), 0.3)
    assert abs(mid - f) <= w / 2 + 1e-9


def test_search_out_of_moves_leaves_no_flip():
    s, _ = run_search({"a": 62.0}, max_moves=1)
    with pytest.raises(dd.DdError, match="no flip"):
        dd.flip(s.cell_trials("a"), 0.3)


def test_search_hysteresis_is_reported():
    s, _ = run_search({"a": 50.1}, hyst=0.4)
    with pytest.raises(dd.DdError, match="inconsistent"):
        dd.flip(s.cell_trials("a"), 0.3)


def test_search_rejects_wrong_results_and_bad_set_up():
    s = dd.Search(["a"], 50.0, 2.0, 0.25)
    with pytest.raises(dd.DdError):
        s.update([("a", 49.0, 0, 49.0, 0)])          # not the trial asked for
    with pytest.raises(dd.DdError):
        s.update([("a", 50.0, 0, 50.0, 2)])          # not a decision
    with pytest.raises(dd.DdError):
        s.update([])                                 # a missing result
    for args in ((["a", "a"], 50, 2, 0.25), ([], 50, 2, 0.25), (["a"], 50, 2, 5.0),
                 (["a"], 97, 2, 0.25), (["a"], 50, -1, 0.25)):
        with pytest.raises(dd.DdError):
            dd.Search(*args)
    with pytest.raises(dd.DdError):
        dd.Search.from_state({"stop": 0.25})


def test_cli_search_round_trip(tmp_path):
    st = tmp_path / "search.json"
    p = run_cli("search-init", "--state", str(st), "--keys", "a,b", "--center", "50.5",
                "--half", "2", "--stop", "0.25")
    assert p.returncode == 0, p.stderr
    flips = {"a": 50.13, "b": 49.2}
    for _ in range(12):
        lines = p.stdout.splitlines()
        if lines == ["search = done"]:
            break
        res = []
        for ln in lines:
            tag, _, k, src, held = ln.split()
            assert tag == "trial"
            d = float(src) - 0.5
            res.append(f"{k}:{src}:{held}:{d:.6f}:{int(d > flips[k])}")
        p = run_cli("search-step", "--state", str(st), "--result", *res)
        assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == ["search = done"]
    out = tmp_path / "a.txt"
    p = run_cli("search-trials", "--state", str(st), "--key", "a", "--out", str(out))
    assert p.returncode == 0, p.stderr
    mid, w = dd.flip(dd.read_trials_file(out), 0.3)
    assert abs(mid - 50.13) <= w / 2 + 1e-6
    assert run_cli("search-step", "--state", str(st), "--result", "a:1:0:1").returncode == 2
    assert run_cli("search-step", "--state", str(tmp_path / "none.json"), "--result",
                   "a:50:0:50:1").returncode == 2
    assert run_cli("search-trials", "--state", str(st), "--key", "zz", "--out", str(out)).returncode == 2


@pytest.mark.parametrize("duty", [47.3, 52.7])
def test_ck_duty_known(duty):
    w = compare_waves(duty, 0, 0)
    assert dd.ck_duty(w, VDD, T, 725 * PS, 725 * PS + 8 * T) == pytest.approx(duty, abs=0.01)


def test_ck_duty_short_window_fails():
    w = compare_waves(50.0, 0, 0)
    with pytest.raises(dd.DdError):
        dd.ck_duty(w, VDD, T, 725 * PS, 725 * PS + 3 * T)


def test_cli_ckduty(tmp_path):
    f = tmp_path / "w.txt"
    write_wrdata(f, compare_waves(48.6, 0, 0), ["v(ck)", "v(int)", "v(cmp)", "v(high)"])
    p = run_cli("ckduty", "--waves", str(f), "--vdd", "0.7", "--t0", "725e-12",
                "--t1", str(725e-12 + 8 * T), "--period-ps", str(T / PS))
    assert p.returncode == 0, p.stderr
    assert float(p.stdout.split("=")[1]) == pytest.approx(48.6, abs=0.01)
    f.write_text("time v(x)\n0 0\n")
    p = run_cli("ckduty", "--waves", str(f), "--vdd", "0.7", "--t0", "0", "--t1", "1e-9",
                "--period-ps", "208")
    assert p.returncode == 2


# ---------------------------------------------------------------- sense
@pytest.mark.parametrize("trials, want", [
    ([(40.0, 0, 0), (60.0, 0, 1)], 1),      # designed: HIGH above the threshold
    ([(60.0, 0, 1), (40.0, 0, 0)], 1),      # either order
    ([(40.0, 0, 1), (60.0, 0, 0)], -1),     # inverted: HIGH below it
    ([(60.0, 0, 0), (40.0, 0, 1)], -1),
    ([(40.0, 1, 0), (60.0, 1, 1)], 1),
])
def test_sense_known(trials, want):
    assert dd.sense(trials) == want


@pytest.mark.parametrize("trials, why", [
    ([(40.0, 0, 0), (60.0, 0, 0)], "no flip"),           # a latch that keeps what it held
    ([(40.0, 0, 1), (60.0, 0, 1)], "no flip"),
    ([(40.0, 0, 0)], "two trials"),
    ([(40.0, 0, 0), (50.0, 0, 1), (60.0, 0, 1)], "two trials"),
    ([(50.0, 0, 0), (50.0, 0, 1)], "one duty"),
    ([(40.0, 1, 0), (60.0, 0, 1)], "different states"),
    ([(40.0, 0, 2), (60.0, 0, 1)], "0 or 1"),
    ([(float("nan"), 0, 0), (60.0, 0, 1)], "finite"),
    ([("x", 0, 0), (60.0, 0, 1)], "trials"),
])
def test_sense_fails(trials, why):
    with pytest.raises(dd.DdError, match=why):
        dd.sense(trials)


def test_cli_sense(capsys):
    assert dd._cli(["sense", "--result", "40.0:0:1", "60.0:0:0"]) == 0
    assert capsys.readouterr().out.strip() == "sense = -1"
    assert dd._cli(["sense", "--result", "60.0:0:1", "40.0:0:0"]) == 0
    assert capsys.readouterr().out.strip() == "sense = 1"


@pytest.mark.parametrize("args", [["40.0:0", "60.0:0:1"], ["40.0:0:x", "60.0:0:1"], ["40:0:0", "60:0:0"]])
def test_cli_sense_garbled_fails(args, capsys):
    assert dd._cli(["sense", "--result", *args]) == 2


# ---------------------------------------------------------------- designed-sense search on an inverted cell


def one_cell_search(thr, inverted, center=50.0, half=2.0, stop=0.25, max_moves=2):
    """The bench's Search on one cell whose HIGH flips at ``thr`` % (the CK duty read equal to
    the source duty), in the designed sense or inverted; returns the cell's trials."""
    srch = dd.Search(["c"], center, half, stop, max_moves)
    for _ in range(40):
        tr = srch.trials()
        if not tr:
            break
        res = []
        for k, src, held in tr:
            above = src > thr
            dec = int(above != inverted)
            res.append((k, src, held, src, dec))
        srch.update(res)
    assert srch.done()
    return srch.cell_trials("c")


@pytest.mark.parametrize("thr, side", [(49.9, "above"), (50.1, "below")])
def test_designed_end_inverted_runs_to_the_reach(thr, side):
    # Either way from the first midpoint, the designed-sense bisection on an inverted cell runs
    # to an end of its reach, centre +- 2 (1 + 2 * 2) = +- 10 %: the bound is 10 %, far above
    # the row's 2 %, on the side where it went.
    b, s = dd.designed_end(one_cell_search(thr, inverted=True))
    assert s == side
    assert b == pytest.approx(10.0, abs=1e-6)


def test_designed_end_from_an_off_centre_search():
    # Centre 50.6 (the buffer's shift): the high end is 60.6 %, the low end 40.6 %.
    assert dd.designed_end(one_cell_search(50.5, True, center=50.6)) == (pytest.approx(10.6), "above")
    assert dd.designed_end(one_cell_search(50.7, True, center=50.6)) == (pytest.approx(9.4), "below")


def test_designed_end_refuses_a_cell_with_a_flip():
    tr = one_cell_search(50.3, inverted=False)
    f, w = dd.flip(tr, resolution=0.3)
    assert abs(f - 50.3) < w
    with pytest.raises(dd.DdError, match="mixed"):
        dd.designed_end(tr)


@pytest.mark.parametrize("trials, why", [
    ([], "none"),
    ([(45.0, 0, 0), (48.0, 0, 0)], "do not pass 50"),   # all 0, but never above 50 %
    ([(55.0, 0, 1), (52.0, 0, 1)], "do not pass 50"),
    ([(55.0, 0, 2)], "0 or 1"),
    ([(float("nan"), 0, 0)], "finite"),
    ([("x", 0, 0)], "trials"),
])
def test_designed_end_fails(trials, why):
    with pytest.raises(dd.DdError, match=why):
        dd.designed_end(trials)


def test_cli_designed_end_and_garbled_file(tmp_path):
    f = tmp_path / "trials.txt"
    f.write_text("".join(f"{d:.6f} {h} {x}\n" for d, h, x in one_cell_search(49.9, True)))
    p = run_cli("designed-end", "--trials", str(f))
    assert p.returncode == 0
    assert p.stdout.split() == ["bound_pct", "=", "10.000000", "side", "=", "above"]
    f.write_text("50.1 0 0\n60.1 0 zero\n")
    assert run_cli("designed-end", "--trials", str(f)).returncode == 2
    assert run_cli("designed-end", "--trials", str(tmp_path / "none.txt")).returncode == 2


# ---------------------------------------------------------------- window end, gain, frequencies


def window_waves(ca_end, cb_end, t0=725 * PS, window=8 * T, settle=350 * PS):
    """INT high for ``window`` from t0; CA and CB ramp from 0 at t0 to their ends at INT's
    fall and then hold."""
    t1 = t0 + window
    t = np.arange(0.0, t1 + settle, 0.5 * PS)
    bt, bv = ramp_wave([t0, t1], t1 + settle, 0, tr=20 * PS)
    ramp = np.clip((t - t0) / window, 0.0, 1.0)
    return {"time": t, "v(int)": np.interp(t, bt, bv), "v(xdut.ca)": ca_end * ramp,
            "v(xdut.cb)": cb_end * ramp}


def test_window_end_known_and_not_swapped():
    va, vb = dd.window_end(window_waves(0.41, 0.37), VDD)
    assert va == pytest.approx(0.41, abs=1e-3) and vb == pytest.approx(0.37, abs=1e-3)
    va, vb = dd.window_end(window_waves(0.37, 0.41), VDD)
    assert va == pytest.approx(0.37, abs=1e-3) and vb == pytest.approx(0.41, abs=1e-3)


def test_window_end_int_never_falls_fails():
    w = window_waves(0.4, 0.4)
    w["v(int)"] = np.zeros_like(w["time"])
    with pytest.raises(dd.DdError):
        dd.window_end(w, VDD)


def test_gain_known_slope_and_sign():
    pts = [(48.0, -0.0276), (50.0, 0.0), (52.0, 0.0276)]
    assert dd.gain(pts) == pytest.approx(13.8, rel=1e-6)
    assert dd.gain(list(reversed(pts))) == pytest.approx(13.8, rel=1e-6)
    assert dd.gain([(d, -v) for d, v in pts]) == pytest.approx(-13.8, rel=1e-6)


def test_gain_needs_two_duties():
    with pytest.raises(dd.DdError):
        dd.gain([(50.0, 0.01)])
    with pytest.raises(dd.DdError):
        dd.gain([(50.0, 0.01), (50.0, 0.02)])
    with pytest.raises(dd.DdError):
        dd.gain([(49.0, "x"), (51.0, 0.02)])


def _figs(off, nom, s1, s2, res):
    return {"offset_pct": off, "worst_seed": "2" if abs(s2) > abs(s1) else "1", "offset_nominal_pct": nom,
            "offset_seed1_pct": s1, "offset_seed2_pct": s2, "resolution_pct": res}


def test_combine_freqs_worst_in_both_orders():
    a = ("f32", _figs(1.6, -0.30, 1.4, -0.2, 0.25))
    b = ("f48", _figs(1.0, 0.12, -0.5, 0.9, 0.27))
    for per in ([a, b], [b, a]):
        out = dict(dd.combine_freqs(per))
        assert out["offset_pct"] == 1.6 and out["offset_worst_freq"] == "f32" and out["worst_seed"] == "1"
        assert out["offset_nominal_pct"] == -0.30 and out["offset_nominal_freq"] == "f32"
        assert out["offset_seed1_pct"] == 1.4 and out["offset_seed2_pct"] == 0.9
        assert out["resolution_pct"] == 0.27


def test_combine_freqs_mismatched_or_missing_fails():
    a = ("f32", _figs(1.6, -0.30, 1.4, -0.2, 0.25))
    b = dict(a[1])
    del b["offset_seed2_pct"]
    with pytest.raises(dd.DdError):
        dd.combine_freqs([a, ("f48", b)])
    with pytest.raises(dd.DdError):
        dd.combine_freqs([a, a])
    with pytest.raises(dd.DdError):
        dd.combine_freqs([])
    with pytest.raises(dd.DdError):
        dd.combine_freqs([("f32", {"offset_pct": 1.0})])


def test_cli_combine_freqs_and_garbled_file(tmp_path):
    fa, fb = tmp_path / "a.txt", tmp_path / "b.txt"
    fa.write_text("offset_nominal_pct = -0.1200\nresolution_pct = 0.25\n")
    fb.write_text("offset_nominal_pct = 0.3700\nresolution_pct = 0.26\n")
    p = run_cli("combine-freqs", "--figures", f"f32={fa}", "--figures", f"f48={fb}")
    assert p.returncode == 0, p.stderr
    assert "offset_nominal_pct = 0.3700" in p.stdout and "offset_nominal_freq = f48" in p.stdout
    assert "offset_pct" not in p.stdout.replace("offset_nominal_pct", "")
    fb.write_text("offset_nominal_pct = 0.37\nthis is not a figure\n")
    p = run_cli("combine-freqs", "--figures", f"f32={fa}", "--figures", f"f48={fb}")
    assert p.returncode != 0 and "unparsed" in p.stderr
    p = run_cli("combine-freqs", "--figures", f"f32={fa}", "--figures", f"f48={tmp_path / 'none.txt'}")
    assert p.returncode != 0


def test_cli_window(tmp_path):
    a = tmp_path / "a.txt"
    write_wrdata(a, window_waves(0.52, 0.50), ["v(int)", "v(xdut.ca)", "v(xdut.cb)"])
    p = run_cli("window", "--vdd", "0.7", "--waves", str(a))
    assert p.returncode == 0, p.stderr
    f = p.stdout.split()
    assert f[2] == str(a) and float(f[3]) == pytest.approx(0.52, abs=1e-3) and float(f[4]) == pytest.approx(0.50, abs=1e-3)
    write_wrdata(a, window_waves(0.52, 0.50), ["v(int)", "v(xdut.ca)"])
    assert run_cli("window", "--vdd", "0.7", "--waves", str(a)).returncode != 0


def test_cli_combine_freqs_keeps_the_seed_name(tmp_path):
    fa, fb = tmp_path / "a.txt", tmp_path / "b.txt"
    fa.write_text("offset_nominal_pct = 0.1213\noffset_pct = 1.0032\nworst_seed = 8\nresolution_pct = 0.2501\n")
    fb.write_text("offset_nominal_pct = 0.3695\noffset_pct = 1.4947\nworst_seed = 4\nresolution_pct = 0.2504\n")
    p = run_cli("combine-freqs", "--figures", f"f32={fa}", "--figures", f"f48={fb}")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "offset_pct = 1.4947" in lines and "worst_seed = 4" in lines and "offset_worst_freq = f48" in lines


# ---------------------------------------------------------------- the latency of a compare


@pytest.mark.parametrize("held,decision,lat", [(0, 1, 40.0), (1, 0, 40.0), (0, 1, 85.0), (1, 0, 85.0)])
def test_read_trial_latency_known(held, decision, lat):
    # CMP's VDD/2 crossing to HIGH's, whichever way HIGH goes: 85 ps reads 85, not 40 or 170
    r = dd.read_trial(compare_waves(50.3, held, decision, latency=lat * PS), VDD, T)
    assert r["latency_ps"] == pytest.approx(lat, abs=0.05)


@pytest.mark.parametrize("held", [0, 1])
def test_read_trial_no_change_has_no_latency(held):
    assert dd.read_trial(compare_waves(49.0, held, held), VDD, T)["latency_ps"] is None


def test_latency_glitch_fails():
    # HIGH through VDD/2 and back after CMP, ending where it was: no decision's reading
    w = compare_waves(49.0, 0, 0)
    t = w["time"]
    tc = 725 * PS + 8 * T
    w["v(high)"] = np.where((t > tc + 30 * PS) & (t < tc + 60 * PS), VDD, 0.0)
    with pytest.raises(dd.DdError, match="ended where it was"):
        dd.read_trial(w, VDD, T)
    # a change that goes back and forth twice after CMP
    w = compare_waves(50.3, 0, 1)
    t = w["time"]
    w["v(high)"] = np.where(((t > tc + 30 * PS) & (t < tc + 50 * PS)) | (t > tc + 80 * PS), VDD, 0.0)
    with pytest.raises(dd.DdError, match="one expected"):
        dd.read_trial(w, VDD, T)


@pytest.mark.parametrize("vals", [[79.2, None, 100.6, 88.9, None], [None, 88.9, 100.6, None, 79.2]])
def test_latency_summary_known_in_either_order(vals):
    r = dd.latency_summary(vals)
    assert r["latency_ps"] == pytest.approx(88.9) and r["n"] == 3 and r["of"] == 5
    assert (r["min_ps"], r["max_ps"]) == (pytest.approx(79.2), pytest.approx(100.6))
    assert r["spread_ps"] == pytest.approx(21.4)


@pytest.mark.parametrize("vals, match", [
    ([None, None], "no compare of the 2 changed HIGH"),
    ([], "no compare of the 0"),
    ([80.0, -3.0], "positive"),
    ([80.0, float("nan")], "positive"),
    ([80.0, "80"], "positive"),
])
def test_latency_summary_fails(vals, match):
    with pytest.raises(dd.DdError, match=match):
        dd.latency_summary(vals)


def test_cli_latency_known_and_garbled():
    p = run_cli("latency", "-", "92.5", "-", "80.0")
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == ["latency_ps = 86.2500", "latency_n = 2", "latency_compares = 4",
                                     "latency_min_ps = 80.0000", "latency_max_ps = 92.5000",
                                     "latency_spread_ps = 12.5000"]
    # no change: the latency is not measured, and the command fails
    p = run_cli("latency", "-", "-")
    assert p.returncode == 2 and p.stdout == "" and "not measured" in p.stderr
    assert run_cli("latency", "80.0", "abc").returncode == 2
    assert run_cli("latency", "80.0", "0").returncode == 2


# ---------------------------------------------------------------- the window's phase against CK


def with_start(w, t_fall):
    """The waves with v(xdut.bp), the cell's compare phase: high, falling once at ``t_fall``."""
    bt, bv = ramp_wave([t_fall], w["time"][-1], 1, tr=20 * PS)
    w = dict(w)
    w["v(xdut.bp)"] = np.interp(w["time"], bt, bv)
    return w


def test_read_trial_settle_counts_from_the_compare_start():
    # CMP at the pin at t0 + 8T; a retiming cell starts its compare (BP falls) 300 ps later.
    t1 = 725 * PS + 8 * T
    w = with_start(compare_waves(51.0, 0, 1, settle=500 * PS), t1 + 300 * PS)
    r = dd.read_trial(w, VDD, T, settle=150 * PS, start="v(xdut.bp)")
    assert r["decision"] == 1 and r["duty_pct"] == pytest.approx(51.0, abs=0.01)
    # 500 ps of run after CMP is enough from CMP, not from a start 400 ps after it
    w = with_start(compare_waves(51.0, 0, 1, settle=500 * PS), t1 + 400 * PS)
    assert dd.read_trial(w, VDD, T, settle=150 * PS)["decision"] == 1
    with pytest.raises(dd.DdError, match="compare's start"):
        dd.read_trial(w, VDD, T, settle=150 * PS, start="v(xdut.bp)")


def test_read_trial_start_wave_never_or_twice_fails():
    w = compare_waves(51.0, 0, 1, settle=500 * PS)
    w["v(xdut.bp)"] = np.full_like(w["time"], VDD)
    with pytest.raises(dd.DdError, match="must fall once"):
        dd.read_trial(w, VDD, T, start="v(xdut.bp)")
    t1 = 725 * PS + 8 * T
    bt, bv = ramp_wave([t1 + 20 * PS, t1 + 60 * PS, t1 + 100 * PS], w["time"][-1], 1, tr=10 * PS)
    w["v(xdut.bp)"] = np.interp(w["time"], bt, bv)
    with pytest.raises(dd.DdError, match="must fall once"):
        dd.read_trial(w, VDD, T, start="v(xdut.bp)")


def test_cli_trial_start_wave(tmp_path):
    t1 = 725 * PS + 8 * T
    names = ["v(ck)", "v(int)", "v(cmp)", "v(high)", "v(xdut.bp)"]
    a = tmp_path / "a.txt"
    write_wrdata(a, with_start(compare_waves(48.2, 0, 0, settle=500 * PS), t1 + 300 * PS), names)
    base = ["trial", "--vdd", "0.7", "--period-ps", str(T / PS), "--waves", str(a)]
    args = base + ["--settle-ps", "150"]
    p = run_cli(*args, "--start-wave", "v(xdut.bp)")
    assert p.returncode == 0, p.stderr
    assert p.stdout.split()[4:6] == ["0", "0"]
    p = run_cli(*base, "--settle-ps", "250", "--start-wave", "v(xdut.bp)")
    assert p.returncode == 2 and "compare's start" in p.stderr
    write_wrdata(a, compare_waves(48.2, 0, 0, settle=500 * PS), names[:-1])
    assert run_cli(*args, "--start-wave", "v(xdut.bp)").returncode == 2     # no such wave


def drive(s, flips, shift=-0.5, rounds=40):
    """Runs a Search to its end on synthetic cells (measured = source + shift; 1 above the flip)."""
    n = 0
    while not s.done():
        tr = s.trials()
        assert tr and n < rounds
        s.update([(k, src, h, src + shift, int(src + shift > flips[k])) for k, src, h in tr])
        n += 1
    return n


def test_search_from_a_start_bracket_checks_its_ends_only():
    # the flip (measured 50.13, source 50.63) lies inside the bracket 50.5 .. 50.75: two runs
    s = dd.Search(["a"], 50.5, 0.5, 0.25, 4, start={"a": (50.5, 50.75)})
    assert sorted(s.trials()) == [("a", 50.5, 1), ("a", 50.75, 0)]
    n = drive(s, {"a": 50.13})
    assert n == 1 and len(s.cell_trials("a")) == 2
    assert s.bracket("a") == (50.5, 50.75)
    mid, w = dd.flip(s.cell_trials("a"), 0.3)
    assert mid == pytest.approx(50.125) and w == pytest.approx(0.25)


@pytest.mark.parametrize("f", [51.37, 48.91])
def test_search_from_a_start_bracket_moves_either_way(f):
    s = dd.Search(["a", "b"], 50.5, 0.5, 0.25, 4, start={"a": (50.5, 50.75), "b": (50.5, 50.75)})
    drive(s, {"a": f, "b": 50.13})
    mid, w = dd.flip(s.cell_trials("a"), 0.3)
    assert abs(mid - f) <= w / 2 + 1e-9 and w <= 0.25 + 1e-9
    lo, hi = s.bracket("a")
    assert lo - 0.5 <= f <= hi - 0.5                       # in source duty: measured + 0.5
    assert len(s.cell_trials("b")) == 2


def test_search_start_brackets_bad_fail():
    for st in ({"z": (50.0, 50.25)}, {"a": (50.25, 50.0)}, {"a": (50.0, 52.0)},
               {"a": (1.0, 1.25)}, {"a": ("x", 50.25)}, {"a": (50.0,)}):
        with pytest.raises(dd.DdError):
            dd.Search(["a"], 50.5, 0.5, 0.25, 4, start=st)
    s = dd.Search(["a"], 50.5, 2.0, 0.25)
    with pytest.raises(dd.DdError, match="not done"):
        s.bracket("a")
    with pytest.raises(dd.DdError, match="no cell"):
        s.bracket("b")


def test_cli_search_start_and_bracket(tmp_path):
    st = tmp_path / "s.json"
    p = run_cli("search-init", "--state", str(st), "--keys", "a,b", "--center", "50.5", "--half", "0.5",
                "--stop", "0.25", "--max-moves", "4", "--start", "a:50.5:50.75", "b:50.25:50.5")
    assert p.returncode == 0, p.stderr
    assert sorted(p.stdout.splitlines()) == ["trial = a 50.500000 1", "trial = a 50.750000 0",
                                             "trial = b 50.250000 1", "trial = b 50.500000 0"]
    res = ["a:50.5:1:50.0:0", "a:50.75:0:50.25:1", "b:50.25:1:49.75:0", "b:50.5:0:50.0:1"]
    p = run_cli("search-step", "--state", str(st), "--result", *res)
    assert p.returncode == 0 and p.stdout.splitlines() == ["search = done"], p.stderr
    p = run_cli("search-bracket", "--state", str(st), "--key", "b")
    assert p.returncode == 0 and p.stdout.split() == ["bracket", "=", "50.250000", "50.500000"]
    assert run_cli("search-bracket", "--state", str(st), "--key", "c").returncode == 2
    for bad in ("a:50.5", "a:x:50.75", "zz:50.5:50.75"):
        p = run_cli("search-init", "--state", str(st), "--keys", "a", "--center", "50.5", "--half", "0.5",
                    "--stop", "0.25", "--start", bad)
        assert p.returncode == 2, bad


def _pfigs(off, seed, mid, nom, s1, s2, res):
    return {"offset_pct": off, "worst_seed": seed, "offset_worst_mid_pct": mid, "offset_nominal_pct": nom,
            "offset_seed1_pct": s1, "offset_seed2_pct": s2, "resolution_pct": res}


def test_combine_phases_worst_in_both_orders():
    a = ("ph0", _pfigs(1.37, "2", -1.25, -0.12, 0.4, -1.25, 0.25))
    b = ("ph3", _pfigs(2.42, "1", 2.30, 1.05, 2.30, -0.3, 0.26))
    c = ("ph5", _pfigs(0.88, "1", 0.75, 0.37, 0.75, 0.2, 0.25))
    for per in ([a, b, c], [c, b, a], [b, a, c]):
        out = dict(dd.combine_phases(per))
        assert out["offset_pct"] == 2.42 and out["offset_worst_phase"] == "ph3"
        assert out["worst_seed"] == "1" and out["offset_worst_mid_pct"] == 2.30
        assert out["offset_nominal_pct"] == 1.05 and out["offset_nominal_phase"] == "ph3"
        assert out["offset_seed1_pct"] == 2.30 and out["offset_seed2_pct"] == -1.25
        assert out["resolution_pct"] == 0.26
    # the rates' combination keeps the worst rate's phase
    fa = dict(dd.combine_phases([a, c]))
    fb = dict(dd.combine_phases([b, c]))
    for per in ([("f32", fa), ("f48", fb)], [("f48", fb), ("f32", fa)]):
        out = dict(dd.combine_freqs(per))
        assert out["offset_pct"] == 2.42 and out["offset_worst_freq"] == "f48"
        assert out["offset_worst_phase"] == "ph3" and out["offset_worst_mid_pct"] == 2.30
        assert out["offset_nominal_pct"] == 1.05 and out["offset_nominal_phase"] == "ph3"


def test_combine_phases_mismatched_fails():
    a = ("ph0", _pfigs(1.37, "2", -1.25, -0.12, 0.4, -1.25, 0.25))
    b = dict(a[1])
    del b["offset_seed1_pct"]
    with pytest.raises(dd.DdError):
        dd.combine_phases([a, ("ph1", b)])
    with pytest.raises(dd.DdError):
        dd.combine_phases([a, a])


def test_cli_combine_phases_and_garbled_file(tmp_path):
    fa, fb = tmp_path / "a.txt", tmp_path / "b.txt"
    fa.write_text("offset_pct = 1.0032\nworst_seed = 8\noffset_worst_mid_pct = -0.8782\n"
                  "offset_nominal_pct = 0.1213\nresolution_pct = 0.2501\n")
    fb.write_text("offset_pct = 2.4201\nworst_seed = 4\noffset_worst_mid_pct = 2.2950\n"
                  "offset_nominal_pct = 1.1201\nresolution_pct = 0.2504\n")
    p = run_cli("combine-phases", "--figures", f"ph0={fa}", "--figures", f"ph1={fb}")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    for want in ("offset_pct = 2.4201", "offset_worst_phase = ph1", "worst_seed = 4",
                 "offset_worst_mid_pct = 2.2950", "offset_nominal_pct = 1.1201", "offset_nominal_phase = ph1"):
        assert want in lines
    fb.write_text("offset_pct = 2.42\nnot a figure\n")
    p = run_cli("combine-phases", "--figures", f"ph0={fa}", "--figures", f"ph1={fb}")
    assert p.returncode != 0 and "unparsed" in p.stderr


def retimed_window_waves(ca_end, cb_end, late=300 * PS, t0=725 * PS, window=8 * T, settle=700 * PS):
    """A cell that retimes INT: CA and CB ramp from ``late`` after INT's pin rise to ``late``
    after its fall (the retimed window), then hold until BP falls (late + 50 ps after INT's
    fall) and moves both down by 0.14 V."""
    t1 = t0 + window
    t = np.arange(0.0, t1 + settle, 0.5 * PS)
    bt, bv = ramp_wave([t0, t1], t1 + settle, 0, tr=20 * PS)
    ramp = np.clip((t - t0 - late) / window, 0.0, 1.0)
    tb = t1 + late + 50 * PS
    pt, pv = ramp_wave([tb], t1 + settle, 1, tr=20 * PS)
    bp = np.interp(t, pt, pv)
    shift = 0.14 * (1 - bp / VDD)
    return {"time": t, "v(int)": np.interp(t, bt, bv), "v(xdut.ca)": ca_end * ramp - shift,
            "v(xdut.cb)": cb_end * ramp - shift, "v(xdut.bp)": bp}


def test_window_end_at_the_compare_start_known():
    # read as BP's fall begins (0.98 VDD): both moved down by 2 % of the 0.14 V shift at most
    w = retimed_window_waves(0.41, 0.37)
    va, vb = dd.window_end(w, VDD, start="v(xdut.bp)")
    assert va == pytest.approx(0.41, abs=3e-3) and vb == pytest.approx(0.37, abs=3e-3)
    assert va - vb == pytest.approx(0.04, abs=1e-4)
    w = retimed_window_waves(0.37, 0.41)
    va, vb = dd.window_end(w, VDD, start="v(xdut.bp)")
    assert va == pytest.approx(0.37, abs=3e-3) and vb == pytest.approx(0.41, abs=3e-3)
    # at INT's pin the retimed window is still open: 300 ps of its 1667 short
    va, _ = dd.window_end(w, VDD)
    assert va == pytest.approx(0.37 * (1 - 300 / (8 * T / PS)), abs=2e-3)


def test_window_end_start_never_falls_fails(tmp_path):
    w = retimed_window_waves(0.41, 0.37)
    w["v(xdut.bp)"] = np.full_like(w["time"], VDD)
    with pytest.raises(dd.DdError, match="0.98 VDD"):
        dd.window_end(w, VDD, start="v(xdut.bp)")
    a = tmp_path / "a.txt"
    write_wrdata(a, retimed_window_waves(0.41, 0.37), ["v(int)", "v(xdut.ca)", "v(xdut.cb)", "v(xdut.bp)"])
    p = run_cli("window", "--vdd", "0.7", "--waves", str(a), "--start-wave", "v(xdut.bp)")
    assert p.returncode == 0, p.stderr
    assert float(p.stdout.split()[3]) == pytest.approx(0.41, abs=3e-3)
    write_wrdata(a, retimed_window_waves(0.41, 0.37), ["v(int)", "v(xdut.ca)", "v(xdut.cb)"])
    assert run_cli("window", "--vdd", "0.7", "--waves", str(a), "--start-wave", "v(xdut.bp)").returncode == 2
