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
                  high_end=None):
    """Waves of one trial: CK of the given duty (%), INT high for ``window`` from t0, CMP
    rising at its end, HIGH at ``held`` until 40 ps after CMP, then at ``decision``."""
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
        "v(high)": ramp_wave([t1 + 40 * PS] if held != decision else [], t_stop, held),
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


@pytest.mark.parametrize("offsets,worst,seed", [
    ({1: -2.5, 2: 1.0}, 2.5, 1),
    ({1: 1.0, 2: -2.5}, 2.5, 2),
    ({1: 2.0, 2: -1.0, 3: 0.3}, 2.0, 1),
    ({1: -1.0, 2: 0.3, 3: 2.0}, 2.0, 3),
])
def test_summary_worst_magnitude(offsets, worst, seed):
    assert dd.summary(offsets) == (pytest.approx(worst), seed)


def test_summary_fails():
    with pytest.raises(dd.DdError):
        dd.summary({})
    with pytest.raises(dd.DdError):
        dd.summary({1: float("nan"), 2: 1.0})


def test_cli_flip_and_summary(tmp_path):
    tf = tmp_path / "trials.txt"
    tf.write_text("49.95 1 0\n50.02 0 1\n45.0 0 0\n")
    p = run_cli("flip", "--trials", str(tf))
    assert p.returncode == 0, p.stderr
    assert "flip_pct = 49.985000" in p.stdout and "width_pct = 0.070000" in p.stdout
    p = run_cli("summary", "1=0.5", "2=-1.25", "3=1.0")
    assert p.returncode == 0 and "offset_pct = 1.2500" in p.stdout and "worst_seed = 2" in p.stdout


@pytest.mark.parametrize("text", ["49.95 1\n", "49.95 one 0\n", ""])
def test_cli_flip_garbled_fails(tmp_path, text):
    tf = tmp_path / "trials.txt"
    tf.write_text(text)
    assert run_cli("flip", "--trials", str(tf)).returncode == 2
    assert run_cli("flip", "--trials", str(tmp_path / "none.txt")).returncode == 2


def test_cli_summary_garbled_fails():
    assert run_cli("summary", "1=0.5", "1=0.7").returncode == 2
    assert run_cli("summary", "1=abc").returncode == 2
    assert run_cli("summary", "0.5").returncode == 2
