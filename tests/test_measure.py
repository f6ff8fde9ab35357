"""Tests of tadlo.waves and tadlo.measure on signals whose answers are known.

Every time here is in seconds; PS and NS convert. The clock is 4.8 GHz, the loop bench's rate.
"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tadlo import measure as m
from tadlo import waves

PS, NS = 1e-12, 1e-9
T = 1 / 4.8e9          # input period, s
VDD = 0.7
CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parents[1]


def pwl_clock(rise, fall, t_stop, tr=10 * PS, lo=0.0, hi=VDD, seed=1):
    """A clock whose ramps (tr from lo to hi) cross mid-level at the given edge times, sampled
    at its corners and at random non-uniform points: (t, v)."""
    edges = sorted([(e, lo, hi) for e in rise] + [(e, hi, lo) for e in fall])
    start = lo if edges[0][1] == lo else hi
    bt, bv = [0.0], [start]
    for e, a, b in edges:
        bt += [e - tr / 2, e + tr / 2]
        bv += [a, b]
    bt.append(t_stop)
    bv.append(bv[-1])
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate([bt, rng.uniform(0, t_stop, int(t_stop / (3 * PS)))]))
    return t, np.interp(t, bt, bv)


def write_wrdata(path, names, columns):
    """Write columns in ngspice's wrdata layout (header of names, then one row per time)."""
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<15}" for n in names) + " \n")
        for row in zip(*columns):
            f.write(" ".join(f"{x: .15e}" for x in row) + " \n")


# ---------------------------------------------------------------- reader


def test_read_ngspice_wrdata_file():
    """tests/cases/two_pulses.txt was written by ngspice from tests/cases/two_pulses.cir."""
    w = waves.read(CASES / "two_pulses.txt", require=["v(a)", "V(B)", "i(va)"])
    assert list(w) == ["time", "v(a)", "v(b)", "i(va)"]
    assert all(len(v) == len(w["time"]) for v in w.values())
    assert m.input_edges(w["time"], w["v(a)"], w["v(b)"]) == pytest.approx([22 * PS, 222 * PS], abs=1e-15)
    assert m.output_edges(w["time"], w["v(a)"], VDD, "fall") == pytest.approx([120 * PS], abs=1e-15)
    high = (w["time"] > 40 * PS) & (w["time"] < 100 * PS)
    assert w["i(va)"][high] == pytest.approx(-0.7e-3)  # a source delivering power reads negative


def test_read_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="cannot read"):
        waves.read(tmp_path / "nothing.txt")


def test_read_missing_vector(tmp_path):
    p = tmp_path / "w.txt"
    write_wrdata(p, ["time", "v(a)"], [[0, 1e-12], [0, 1]])
    with pytest.raises(waves.WaveError, match="no vector 'v\\(ckout\\)'"):
        waves.read(p, require=["v(ckout)"])
    with pytest.raises(waves.WaveError):
        waves.read(p)["v(b)"]


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("time v(a)\n", "time point"),
    ("time v(a)\n0 0\n", "time point"),
    ("v(a) time\n0 0\n1 1\n", "must start with 'time'"),
    ("time v(a) v(a)\n0 0 0\n1 1 1\n", "repeated"),
    ("time v(a)\n0 0\n1e-12 0.3x\n2e-12 0.7\n", "not a number"),
    ("time v(a)\n0 0\n1e-12\n2e-12 0.7\n", "1 fields"),
    ("time v(a)\n0 0\n1e-12 0.1 0.2\n", "3 fields"),
    ("time v(a)\n0 0\n1e-12 nan\n", "not finite"),
    ("time v(a)\n0 0\n1e-12 1\n\n0 0\n1e-12 1\n", "blank line"),
    ("time v(a)\n0 0\n1e-12 1\n1e-12 0\n", "does not increase"),
    ("time v(a)\n0 0\n2e-12 1\n1e-12 0\n", "does not increase"),
])
def test_read_garbled(tmp_path, text, why):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(waves.WaveError, match=why):
        waves.read(p)


# ---------------------------------------------------------------- edges, phase, duty


def test_crossings_interpolate_and_differential_input():
    t = np.array([0, 1, 3, 4, 6]) * PS
    v = np.array([0, 0.2, 0.6, 0.2, 0.0])
    assert m.crossings(t, v, 0.35, "rise") == pytest.approx([1.75 * PS])
    assert m.crossings(t, v, 0.35, "fall") == pytest.approx([3.625 * PS])
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.35, "up")
    # CKN's edges 2 ps after CKP's: the differential crossing is 1 ps after CKP's own.
    rise = np.arange(4) * T + 50 * PS
    tp, ckp = pwl_clock(rise, rise + 0.2 * T, 4 * T)
    tn, ckn = pwl_clock(rise + 0.2 * T + 2 * PS, rise + 2 * PS, 4 * T)
    t = np.union1d(tp, tn)
    d = m.input_edges(t, np.interp(t, tp, ckp), np.interp(t, tn, ckn), "rise")
    assert d == pytest.approx(rise + 1 * PS, abs=1e-16)


@pytest.mark.parametrize("delay_ps, duty", [(5.0, 0.30), (-5.0, 0.30), (5.0, 0.70), (0.0, 0.50)])
def test_clean_clock_delay_and_duty(delay_ps, duty):
    """20% input, output delayed by delay_ps with the given duty: the signs and edges hold."""
    n = 40
    rin = np.arange(n) * T + 100 * PS
    t, ckp = pwl_clock(rin, rin + 0.2 * T, (n + 1) * T)
    ckn = VDD - ckp
    rout = rin + delay_ps * PS
    to, ckout = pwl_clock(rout, rout + duty * T, (n + 1) * T, seed=2)
    tt = np.union1d(t, to)
    ckp, ckn, ckout = (np.interp(tt, x, y) for x, y in ((t, ckp), (t, ckn), (to, ckout)))
    ref = m.input_edges(tt, ckp, ckn)
    r = m.output_edges(tt, ckout, VDD, "rise")
    f = m.output_edges(tt, ckout, VDD, "fall")
    w0, w1 = 2 * T, (n - 3) * T
    assert m.phase_error_ps(ref, r, T, w0, w1) == pytest.approx(delay_ps, abs=1e-3)
    assert m.duty_pct(r, f, w0, w1) == pytest.approx(100 * duty, abs=1e-3)
    assert m.jitter_pp_ps(ref, r, f, T, w0, w1) == pytest.approx(0.0, abs=1e-3)


def test_pairing_raises_on_missing_or_extra_edge():
    ref = np.arange(10) * T
    out = ref + 3 * PS
    with pytest.raises(m.MeasureError, match="0 edges"):
        m.pair_edges(ref, np.delete(out, 4), T)
    with pytest.raises(m.MeasureError, match="2 edges"):
        m.pair_edges(ref, np.sort(np.append(out, out[4] + 20 * PS)), T)
    with pytest.raises(m.MeasureError, match="not the period"):
        m.check_period(ref, T / 2)
    with pytest.raises(m.MeasureError, match="falling edges"):
        m.duty_pct(out, out[:5] + T / 2, 0, 10 * T)


# ---------------------------------------------------------------- jitter


@pytest.mark.parametrize("rise_pp, fall_pp", [(3.0, 7.0), (7.0, 3.0)])
def test_jitter_is_the_larger_of_rise_and_fall(rise_pp, fall_pp):
    n = 64
    ref = np.arange(n) * T + 50 * PS
    pattern = np.tile([0.0, 1.0, -0.5, 0.5], n // 4)      # pp = 1.5, scaled below
    r = ref + 2 * PS + pattern * rise_pp / 1.5 * PS
    f = ref + T / 2 + pattern[::-1] * fall_pp / 1.5 * PS
    jr, jf = m.jitter_components_ps(ref, r, f, T, 0, n * T)
    assert (jr, jf) == (pytest.approx(rise_pp), pytest.approx(fall_pp))
    assert m.jitter_pp_ps(ref, r, f, T, 0, n * T) == pytest.approx(7.0)


# ---------------------------------------------------------------- settling


def stepped(n_before=50, n_after=300, tau=20.0, final_ps=1.0, step_ps=20.0, ripple_ps=0.0, kick_ps=0.0):
    """Input steps later by step_ps at t_step; the output's error decays from final - step,
    with a +-ripple_ps cycle-to-cycle ripple and kick_ps added to the last 20 cycles."""
    t_step = n_before * T
    ref = np.arange(n_before + n_after) * T + 30 * PS
    ref[n_before:] += step_ps * PS
    k = np.arange(n_after)
    err = np.full(ref.size, final_ps)
    err[n_before:] = final_ps - step_ps * np.exp(-k / tau) + ripple_ps * (-1.0) ** k
    err[-20:] += kick_ps
    return t_step, ref, ref + err * PS


def test_settle_known_response():
    t_step, ref, out = stepped(tau=20.0)
    # 20 exp(-k/20) <= 2 first at k = ceil(20 ln 10) = 47; that cycle's edge is k T + 50 ps after the step.
    expected = (47 * T + 30 * PS + 20 * PS) / NS
    got = m.settle_ns(t_step, ref, out, T, ref[-1] + T / 2, band_ps=2.0, final_cycles=64)
    assert got == pytest.approx(expected, abs=T / NS)
    assert abs(got - expected) < 0.5 * T / NS


def test_settle_band_scales():
    t_step, ref, out = stepped(tau=20.0)
    # a 4 ps band: 20 exp(-k/20) <= 4 first at k = ceil(20 ln 5) = 33.
    got = m.settle_ns(t_step, ref, out, T, ref[-1] + T / 2, band_ps=4.0)
    assert got == pytest.approx((33 * T + 50 * PS) / NS, abs=0.5 * T / NS)


@pytest.mark.parametrize("kw, why", [
    (dict(kick_ps=6.0), "final value"),          # moves 6 ps in the last 20 cycles
    (dict(tau=150.0), "as long as"),             # a slow drift, within the band over the final window
    (dict(tau=5.0, ripple_ps=3.0), "final value"),  # a +-3 ps limit cycle never fits a 2 ps band
    (dict(tau=5.0, n_after=60), "cycles between"),  # too short for a final window of 64
    (dict(step_ps=0.0), "no step response"),     # nothing to settle: not a pass
])
def test_settle_failures_do_not_pass(kw, why):
    t_step, ref, out = stepped(**kw)
    with pytest.raises(m.NotSettled, match=why):
        m.settle_ns(t_step, ref, out, T, ref[-1] + T / 2)


# ---------------------------------------------------------------- lock and power


@pytest.mark.parametrize("edges, held", [
    ([(5 * NS, "rise")], True),                                   # set before the step, held
    ([(12 * NS, "rise")], False),                                 # set only after the step
    ([(5 * NS, "rise"), (15 * NS, "fall"), (16 * NS, "rise")], False),  # dropped after the step
    ([(5 * NS, "rise"), (25 * NS, "fall")], False),              # dropped before the end
    ([(5 * NS, "rise"), (35 * NS, "fall")], True),               # dropped after the end
    ([], False),                                                  # never set
])
def test_lock_held(edges, held):
    t = np.linspace(0, 40 * NS, 4001)
    v = np.zeros_like(t)
    for e, kind in edges:
        v = np.where(t >= e, VDD if kind == "rise" else 0.0, v)
    assert m.lock_held(t, v, VDD, 10 * NS, 30 * NS) is held
    with pytest.raises(m.MeasureError):
        m.lock_held(t, v, VDD, 10 * NS, 50 * NS)


def test_power_known_current():
    rng = np.random.default_rng(3)
    t = np.unique(np.concatenate([[0, 10 * NS], rng.uniform(0, 10 * NS, 5000)]))
    i = -1.2e-3 - 0.5e-3 * np.sin(2 * np.pi * t / T)   # delivers 1.2 mA on average
    got = m.power_mw(t, i, VDD, 0.0, 10 * NS)
    assert got == pytest.approx(0.84, rel=1e-3)
    assert m.power_mw(t, np.full_like(t, -2e-3), VDD, 1 * NS, 3.3 * NS) == pytest.approx(1.4, rel=1e-12)
    with pytest.raises(m.MeasureError, match="absorbs"):
        m.power_mw(t, -i, VDD, 0.0, 10 * NS)
    with pytest.raises(m.MeasureError, match="not inside"):
        m.power_mw(t, i, VDD, 0.0, 11 * NS)


# ---------------------------------------------------------------- command line


def loop_run(path, tau=5.0, lock_at=5 * NS, rise_pp=0.0, fall_pp=0.0, late_ps=3.0):
    """A synthetic loop run: 20% differential input, output 50% and late_ps late, a 20 ps input step
    at 20 ns settling with tau cycles, lock flag from lock_at, 1.2 mA from the supply; the output's
    rising and falling edges carry a repeating pattern of the given peak-to-peak (ps)."""
    n = 192
    ref = np.arange(n) * T + 60 * PS
    t_step = 20 * NS
    after = ref >= t_step
    k = np.cumsum(after) - 1
    err = np.where(after, late_ps - 20.0 * np.exp(-k / tau), late_ps) * PS
    ref = ref + np.where(after, 20 * PS, 0.0)
    t_stop = n * T + 100 * PS
    t1, ckp = pwl_clock(ref, ref + 0.2 * T, t_stop, seed=4)
    pattern = np.resize([0.0, 0.5, -0.5, 0.25], n) * PS
    t2, ckout = pwl_clock(ref + err + rise_pp * pattern, ref + err + T / 2 - fall_pp * pattern, t_stop, seed=5)
    t = np.union1d(t1, t2)
    ckp, ckout = np.interp(t, t1, ckp), np.interp(t, t2, ckout)
    lock = np.where(t > lock_at, VDD, 0.0)
    write_wrdata(path, ["time", "v(ckp)", "v(ckn)", "v(ckout)", "v(lock)", "i(vdda)"],
                 [t, ckp, VDD - ckp, ckout, lock, np.full_like(t, -1.2e-3)])


def run_cli(*args):
    p = subprocess.run([sys.executable, "-m", "tadlo.measure", "loop", *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    figs = dict(line.split(" = ") for line in p.stdout.splitlines() if " = " in line)
    return p, {k: float(v) for k, v in figs.items()}


@pytest.mark.parametrize("late_ps", [3.0, -3.0])
def test_cli_loop(tmp_path, late_ps):
    f = tmp_path / "loop.txt"
    loop_run(f, late_ps=late_ps)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 208.333, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 1
    assert fig["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert fig["phase_error_signed_ps"] == pytest.approx(late_ps, abs=1e-3)
    assert fig["phase_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert fig["jitter_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert fig["power_mw"] == pytest.approx(0.84, rel=1e-6)
    # 20 exp(-k/5) <= 2 first at k = 12; the first input edge after the step is at 20.08 ns.
    assert fig["settle_ns"] == pytest.approx(12 * T / NS + 0.08, abs=0.5 * T / NS)


@pytest.mark.parametrize("rise_pp, fall_pp", [(3.0, 7.0), (7.0, 3.0)])
def test_cli_jitter_is_the_larger(tmp_path, rise_pp, fall_pp):
    f = tmp_path / "loop.txt"
    loop_run(f, rise_pp=rise_pp, fall_pp=fall_pp)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 208.333, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert p.returncode == 0, p.stderr
    assert fig["jitter_rise_pp_ps"] == pytest.approx(rise_pp, abs=1e-3)
    assert fig["jitter_fall_pp_ps"] == pytest.approx(fall_pp, abs=1e-3)
    assert fig["jitter_pp_ps"] == pytest.approx(7.0, abs=1e-3)


def test_cli_not_settled_and_not_locked(tmp_path):
    f = tmp_path / "loop.txt"
    loop_run(f, tau=60.0)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 208.333, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 0 and "settle_ns" not in fig
    assert "FAILED settle_ns" in p.stdout
    loop_run(f, lock_at=21 * NS)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 208.333, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert fig["locked"] == 0 and fig["lock_held"] == 0


@pytest.mark.parametrize("mangle, why", [
    (lambda f: f.unlink(), "cannot read"),
    (lambda f: f.write_text(f.read_text().replace("v(ckout)", "v(out)")), "no vector"),
    (lambda f: f.write_text(f.read_text().replace("e-11 ", "e-1l ", 1)), "not a number"),
])
def test_cli_bad_input_fails(tmp_path, mangle, why):
    f = tmp_path / "loop.txt"
    loop_run(f)
    mangle(f)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 208.333, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert p.returncode != 0 and not fig
    assert why in p.stderr


def test_cli_wrong_period_fails(tmp_path):
    f = tmp_path / "loop.txt"
    loop_run(f)
    p, fig = run_cli("--waves", f, "--vdd", VDD, "--period-ps", 416.667, "--step-ns", 20,
                     "--window-ns", 10, 19.5)
    assert p.returncode != 0 and not fig
    assert "not the period" in p.stderr
