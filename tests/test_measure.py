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


def test_read_ngspice_wrdata_file(tmp_path):
    """The test runs tests/cases/two_pulses.cir in ngspice and reads what its wrdata wrote."""
    deck = tmp_path / "two_pulses.cir"
    deck.write_text((CASES / "two_pulses.cir").read_text())
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    w = waves.read(tmp_path / "two_pulses.txt", require=["v(a)", "V(B)", "i(va)"])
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


def test_settle_average_aligned_to_the_last_cycle():
    """An 8-cycle average is dated by the last of its cycles: a -20 ps error for the first 10
    cycles after the step, then 1 ps. An 8-cycle mean stays 2.5 ps or more off while it holds
    any of those 10 cycles, so the first settled mean is the one ending at cycle 17; dated by
    its first cycle it would read 7 cycles (1.46 ns) early."""
    n_before, n_after = 50, 300
    t_step = n_before * T
    ref = np.arange(n_before + n_after) * T + 30 * PS
    ref[n_before:] += 20 * PS
    err = np.full(ref.size, 1.0)
    err[n_before:n_before + 10] = -19.0
    out = ref + err * PS
    got = m.settle_ns(t_step, ref, out, T, ref[-1] + T / 2, band_ps=2.0, final_cycles=64, average=8)
    assert got == pytest.approx((ref[n_before + 17] - t_step) / NS, abs=0.25 * T / NS)
    # per cycle (no average) the first settled cycle is cycle 10
    got1 = m.settle_ns(t_step, ref, out, T, ref[-1] + T / 2, band_ps=2.0, final_cycles=64, average=1)
    assert got1 == pytest.approx((ref[n_before + 10] - t_step) / NS, abs=0.25 * T / NS)


@pytest.mark.parametrize("min_hold, n_after, ok", [
    (100, 90, False),     # settles at cycle 12 and holds 78 cycles: fewer than the 100 asked
    (100, 130, True),     # holds 118
    (64, 90, True),       # holds 78 >= 64
    (None, 90, True),     # without min_hold: at least as long as it took to settle (12)
])
def test_settle_min_hold(min_hold, n_after, ok):
    n_before = 50
    t_step = n_before * T
    ref = np.arange(n_before + n_after) * T + 30 * PS
    ref[n_before:] += 20 * PS
    err = np.full(ref.size, 1.0)
    err[n_before:n_before + 12] = -19.0
    out = ref + err * PS
    args = (t_step, ref, out, T, ref[-1] + T / 2)
    if ok:
        got = m.settle_ns(*args, band_ps=2.0, final_cycles=64, min_hold=min_hold)
        assert got == pytest.approx((ref[n_before + 12] - t_step) / NS, abs=0.25 * T / NS)
    else:
        with pytest.raises(m.NotSettled, match="100 cycles"):
            m.settle_ns(*args, band_ps=2.0, final_cycles=64, min_hold=min_hold)


def test_settle_model_error_pct():
    assert m.settle_model_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert m.settle_model_error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert m.settle_model_error_pct(10.0, 5.0) == pytest.approx(100.0)   # relative to the transistors'
    assert m.settle_model_error_pct(5.0, 10.0) == pytest.approx(50.0)
    for bad in ((10.0, 0.0), (10.0, -1.0), (float("nan"), 10.0), (None, 10.0), (10.0, float("inf")), (-1.0, 10.0)):
        with pytest.raises(m.MeasureError):
            m.settle_model_error_pct(*bad)


# ---------------------------------------------------------------- lock and power


def flag(t, edges, start=0.0):
    v = np.full_like(t, start)
    for e, kind in edges:
        v = np.where(t >= e, VDD if kind == "rise" else 0.0, v)
    return v


# release 2 ns, window from 10 ns, end 30 ns
@pytest.mark.parametrize("start, edges, held", [
    (0.0, [(5 * NS, "rise")], True),                                   # set before the window, held
    (0.0, [(12 * NS, "rise")], False),                                 # set only after the window began
    (0.0, [(5 * NS, "rise"), (15 * NS, "fall"), (16 * NS, "rise")], False),  # dropped in the window
    (0.0, [(5 * NS, "rise"), (25 * NS, "fall")], False),              # dropped before the end
    (0.0, [(5 * NS, "rise"), (35 * NS, "fall")], True),               # dropped after the end
    (0.0, [], False),                                                  # never set
    (VDD, [], False),                                                  # high from the supply ramp on: never reported
    (VDD, [(1 * NS, "fall"), (5 * NS, "rise")], True),                 # high in reset, low after it, then set
    (VDD, [(3 * NS, "fall"), (5 * NS, "rise")], True),                 # low only after the release
    (VDD, [(1 * NS, "fall"), (1.5 * NS, "rise")], False),              # up again before the release, never low after it
])
def test_lock_held(start, edges, held):
    t = np.linspace(0, 40 * NS, 4001)
    v = flag(t, edges, start)
    assert m.lock_held(t, v, VDD, 2 * NS, 10 * NS, 30 * NS) is held
    with pytest.raises(m.MeasureError):
        m.lock_held(t, v, VDD, 2 * NS, 10 * NS, 50 * NS)
    with pytest.raises(m.MeasureError):
        m.lock_held(t, v, VDD, 2 * NS, 31 * NS, 30 * NS)


def test_lock_rise_time_and_flag_low():
    t = np.linspace(0, 40 * NS, 4001)
    v = flag(t, [(1 * NS, "fall"), (7.05 * NS, "rise")], VDD)
    assert m.lock_rise_ns(t, v, VDD, 2 * NS, 30 * NS) == pytest.approx(7.05, abs=0.011)
    assert m.lock_rise_ns(t, np.full_like(t, VDD), VDD, 2 * NS, 30 * NS) is None
    lol = flag(t, [(20 * NS, "rise")])
    assert m.flag_low(t, lol, VDD, 5 * NS, 19 * NS) is True
    assert m.flag_low(t, lol, VDD, 5 * NS, 21 * NS) is False
    assert m.flag_low(t, np.full_like(t, VDD), VDD, 5 * NS, 6 * NS) is False
    with pytest.raises(m.MeasureError):
        m.flag_low(t, lol, VDD, 5 * NS, 41 * NS)


def _rows(pe, po, t0=0.0):
    return [{"t_ns": t0 + k, "pe": e, "po": o} for k, (e, o) in enumerate(zip(pe, po))]


def test_codes_within_judges_each_loops_state():
    # P_E dithers 99/101 and the odd difference 99/101 with it: P_O swings 198..202 about a
    # mean of 200.67, 2.67 steps from its low end, while each loop is within 1.33 of its own
    pe = [99, 101, 101] * 4
    po = [e + d for e, d in zip(pe, [99, 101, 101] * 4)]
    rows = _rows(pe, po)
    ce, co, cd = m.dither_centre(rows, 0, 12)
    assert (ce, co, cd) == (pytest.approx(100 + 1 / 3), pytest.approx(200 + 2 / 3), pytest.approx(100 + 1 / 3))
    assert m.codes_within(rows, ce, cd, 0, 11)
    # the odd difference drifts 3 steps while P_E holds: the odd loop has left its dither
    drift = _rows([100] * 12, [200] * 6 + [203] * 6)
    assert not m.codes_within(drift, 100.0, 100.0, 0, 11)
    # the even position drifts 3 and P_O follows it (the difference holds): the even loop has
    assert not m.codes_within(_rows([100] * 6 + [103] * 6, [200] * 6 + [203] * 6), 100.0, 100.0, 0, 11)
    # either sign of a drift fails
    assert not m.codes_within(_rows([100] * 12, [200] * 6 + [197] * 6), 100.0, 100.0, 0, 11)
    with pytest.raises(m.MeasureError, match="no CLK8 edge"):
        m.codes_within(rows, ce, cd, 50, 60)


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


# ---------------------------------------------------------------- codes and trajectories


def test_line_code_round_trip_and_zigzag():
    ps = list(range(0, m.TOP + 1))
    cols = [m.line_code(p) for p in ps]
    c = np.array([x[0] for x in cols]).T
    f = np.array([x[1] for x in cols]).T
    assert list(m.line_position(c, f)) == ps
    # segment 1 is odd: its fine count runs down (the zig-zag), P = 17 has 15 fine bits set
    c17, f17 = m.line_code(17)
    assert c17[1] == c17[2] == 1 and sum(c17) == 2 and sum(f17) == 15
    assert m.TOP == 432 and len(c17) == 28
    # the top: taps 26 and 27, every fine bit set (all on TB's tap 27)
    ct, ft = m.line_code(432)
    assert ct[26] == ct[27] == 1 and sum(ct) == 2 and sum(ft) == 16
    with pytest.raises(m.MeasureError):
        m.line_code(433)
    bad_c, bad_f = m.line_code(40)
    bad_c = list(bad_c)
    bad_c[10] = 1                       # a third tap
    with pytest.raises(m.MeasureError, match="not a line code"):
        m.line_position(np.array(bad_c)[:, None], np.array(bad_f)[:, None])
    c5, f5 = m.line_code(5)
    f5 = list(f5)
    f5[0], f5[7] = 0, 1                  # fine bits that are not a thermometer
    with pytest.raises(m.MeasureError, match="not a line code"):
        m.line_position(np.array(c5)[:, None], np.array(f5)[:, None])


def traj(pe, po, lock_at):
    return [dict(edge=k, t_ns=1.0 + k, pe=a, po=b, lock_e=int(k >= lock_at), lock_o=int(k >= lock_at),
                 lock=int(k >= lock_at), lol_e=0, lol_o=0) for k, (a, b) in enumerate(zip(pe, po))]


def phase_rows(rise, fall, lock_at, start=5):
    return [dict(edge=start + k, t_ns=1.0 + k, lock=int(k >= lock_at), n=8, rise_err_ps=float(r),
                 fall_err_ps=float(f)) for k, (r, f) in enumerate(zip(rise, fall))]


def test_edge_phase_errors_known_answer():
    """Input rising edges every T; CLK8 every 8 T. Cycle k's output rises come e_k ps late,
    with +-1.5 ps alternating from one input edge to the next (the lines' rise/fall arcs);
    the falls come T/2 + f_k with +-0.7 ps: each cycle's mean is e_k and f_k exactly, and
    the LOCK flags and the start edge pass through."""
    n8 = 6
    ref = np.arange(8 * n8 + 4) * T + 3 * T
    c8 = ref[::8][: n8 + 1] - 0.3 * T
    e = [5.0, 4.0, 2.5, 1.0, -1.0, 0.5]
    f = [-5.0, -3.0, -1.0, 0.0, 0.5, 0.0]
    k = np.minimum(np.arange(ref.size) // 8, n8 - 1)
    alt = np.where(np.arange(ref.size) % 2 == 0, 1.0, -1.0)
    rise = ref + (np.array(e)[k] + 1.5 * alt) * PS
    fall = ref + T / 2 + (np.array(f)[k] + 0.7 * alt) * PS
    rows = m.edge_phase_errors(c8, ref, rise, fall, T, c8[-1], lock=[0, 0, 0, 1, 1, 1, 1], start=1)
    assert [r["edge"] for r in rows] == [1, 2, 3, 4, 5]
    assert [r["n"] for r in rows] == [8] * 5
    assert [r["rise_err_ps"] for r in rows] == pytest.approx(e[1:], abs=1e-6)
    assert [r["fall_err_ps"] for r in rows] == pytest.approx(f[1:], abs=1e-6)
    assert [r["lock"] for r in rows] == [0, 0, 1, 1, 1]
    # an output edge missing in a cycle fails; so does a cycle without input edges
    with pytest.raises(m.MeasureError, match="expected exactly 1"):
        m.edge_phase_errors(c8, ref, np.delete(rise, 20), fall, T, c8[-1])
    with pytest.raises(m.MeasureError, match="no input rising edge"):
        m.edge_phase_errors(c8, ref[ref < c8[3]], rise, fall, T, c8[-1])


def test_preset_start():
    assert m.preset_start([0, 0, 0, 82, 82], [0, 0, 0, 136, 136]) == 4
    assert m.preset_start([0, 0, 0, 0, 0], [0, 0, 5, 5, 5]) == 3
    with pytest.raises(m.MeasureError, match="never leave"):
        m.preset_start([0] * 5, [0] * 5)


def test_acquire_model_error_known_answers():
    # the transistors: from 6 ps late (rise) and 6 ps early (fall) to 0, lock from edge 4
    rt = [6, 4, 2, 0, 0, 0, 0, 0, 0, 0]
    ft = [-6, -4, -2, 0, 0, 0, 0, 0, 0, 0]
    tran = phase_rows(rt, ft, 4)
    assert m.acquire_model_error_pct(tran, tran) == (0.0, 0.0, pytest.approx(6.0), 10)
    # the model 1 ps later on every rise and fall: RMS 1 ps over an initial 6 ps
    late = phase_rows([x + 1 for x in rt], [x + 1 for x in ft], 4)
    err, rms, initial, n = m.acquire_model_error_pct(late, tran)
    assert (rms, initial, n) == (pytest.approx(1.0), pytest.approx(6.0), 10)
    assert err == pytest.approx(100 / 6)
    # 2 ps on the falls alone (the odd loop): RMS over both kinds, sqrt(4 / 2)
    odd = phase_rows(rt, [x + 2 for x in ft], 4)
    assert m.acquire_model_error_pct(odd, tran)[1] == pytest.approx(np.sqrt(2.0))
    # twice the step: 12, 8, 4 ps where the transistors have 6, 4, 2: the rise errors differ by
    # 6, 4, 2 and the falls alike: RMS sqrt(2 (36 + 16 + 4) / 20) = sqrt(5.6)
    x2 = phase_rows([2 * x for x in rt], [2 * x for x in ft], 4)
    err2, rms2, _, _ = m.acquire_model_error_pct(x2, tran)
    assert rms2 == pytest.approx(np.sqrt(5.6)) and err2 == pytest.approx(100 * np.sqrt(5.6) / 6)
    # the denominator is the transistors': the other order divides by the model's preset, 12 ps
    assert m.acquire_model_error_pct(tran, x2)[2] == pytest.approx(12.0)
    # a settled offset counts from where the loop settles: +3 ps everywhere leaves 6 ps
    off = phase_rows([x + 3 for x in rt], [x + 3 for x in ft], 4)
    assert m.acquire_model_error_pct(tran, off)[2] == pytest.approx(6.0)
    # starts one edge apart: compared from the later
    err3, _, _, n3 = m.acquire_model_error_pct(phase_rows(rt[1:], ft[1:], 3, start=6), tran)
    assert n3 == 9 and err3 == pytest.approx(0.0)


@pytest.mark.parametrize("case, why", [
    ("never", "never rises"),
    ("short", "at least 8"),
    ("window", "not the same window"),
    ("start", "not the same preset"),
    ("flat", "initial phase error"),
])
def test_acquire_model_error_fails(case, why):
    rt = [6, 4, 2, 0, 0, 0, 0, 0, 0, 0]
    ft = [-6, -4, -2, 0, 0, 0, 0, 0, 0, 0]
    model, tran = phase_rows(rt, ft, 4), phase_rows(rt, ft, 4)
    if case == "never":
        tran = phase_rows(rt, ft, 99)
    elif case == "short":
        model, tran = phase_rows(rt[:6], ft[:6], 4), phase_rows(rt[:6], ft[:6], 4)
    elif case == "window":
        model = phase_rows(rt[:7], ft[:7], 4)
    elif case == "start":
        model = phase_rows(rt, ft, 4, start=8)
    else:
        tran = phase_rows([0.2] * 10, [0.1] * 10, 0)
    with pytest.raises(m.MeasureError, match=why):
        m.acquire_model_error_pct(model, tran)


def test_phase_csv_round_trip_and_garbled(tmp_path):
    rows = phase_rows([6, 4, 2], [-6, -4, -2], 2)
    p = tmp_path / "acquire_phase.csv"
    m.write_phase(p, rows)
    assert p.read_text().splitlines()[0] == "edge,t_ns,lock,n,rise_err_ps,fall_err_ps"
    assert m.read_phase(p) == rows
    text = p.read_text()
    for bad, why in [(text.replace("fall_err_ps", "fall"), "header"), (text.replace("4.000000", "4.o"), "not a number"),
                     (text.replace("\n6,", "\n7,"), "expected 6"), (text + "8,1.0,1\n", "fields"),
                     (text.replace("4.000000", "nan"), "not finite"), (text.splitlines()[0] + "\n", "no rows")]:
        p.write_text(bad)
        with pytest.raises(m.MeasureError, match=why):
            m.read_phase(p)
    with pytest.raises(m.MeasureError, match="cannot read"):
        m.read_phase(tmp_path / "none.csv")


def test_acquire_csv_round_trip_and_garbled(tmp_path):
    rows = traj([103, 102, 101], [197, 198, 199], 2)
    p = tmp_path / "acquire.csv"
    m.write_acquire(p, rows)
    assert p.read_text().splitlines()[0] == "edge,t_ns,pe,po,lock_e,lock_o,lock,lol_e,lol_o"
    assert m.read_acquire(p) == rows
    text = p.read_text()
    for bad, why in [(text.replace("lol_o", "lolo"), "header"), (text.replace(",102,", ",1o2,"), "not a number"),
                     (text.replace("\n2,", "\n3,"), "expected 2"), (text + "4,1.0,1\n", "fields"),
                     (text.splitlines()[0] + "\n", "no rows")]:
        p.write_text(bad)
        with pytest.raises(m.MeasureError, match=why):
            m.read_acquire(p)
    with pytest.raises(m.MeasureError, match="cannot read"):
        m.read_acquire(tmp_path / "none.csv")


# ---------------------------------------------------------------- convergence


def test_convergence_against_the_reference():
    ref = {"duty_pct": 50.0, "phase_error_ps": -3.0, "jitter_pp_ps": 4.0}
    figs = {"t200": ref,
            "g200": {"duty_pct": 50.1, "phase_error_ps": -3.2, "jitter_pp_ps": 4.25},   # all within
            "g100": {"duty_pct": 49.75, "phase_error_ps": -3.1, "jitter_pp_ps": 4.1},  # duty 0.25 off
            "g50": {"duty_pct": 50.0, "phase_error_ps": -2.6, "jitter_pp_ps": 4.0}}    # phase 0.4 off
    t = m.convergence(figs, "t200")
    assert t["t200"]["all"] and t["g200"]["all"]
    assert not t["g100"]["all"] and not t["g100"]["duty_pct"][2] and t["g100"]["phase_error_ps"][2]
    assert not t["g50"]["all"] and t["g50"]["phase_error_ps"][1] == pytest.approx(0.4)
    # the sign of the difference is run minus reference
    assert t["g100"]["duty_pct"][1] == pytest.approx(-0.25)
    # jitter 0.35 ps off, in both directions
    for j in (4.35, 3.65):
        assert not m.convergence({"t200": ref, "x": dict(ref, jitter_pp_ps=j)}, "t200")["x"]["all"]
    with pytest.raises(m.MeasureError, match="no reference"):
        m.convergence(figs, "t400")
    with pytest.raises(m.MeasureError, match="has no"):
        m.convergence({"t200": ref, "x": {"duty_pct": 50.0}}, "t200")


# ---------------------------------------------------------------- command line


EDGE0 = 2 * NS            # first CLK8 rising edge after the release (1 ns)
T8 = 8 * T


def loop_run(folder, tau=5.0, lock_at=5 * NS, rise_pp=0.0, fall_pp=0.0, late_ps=3.0, step=True,
             lock_start=0.0, lol_at=None, err_at=None, pe=None, po=None, n=192):
    """A synthetic closed-loop run in folder/waves.txt and folder/codes.txt: 20% differential
    input, output 50% and late_ps late, (step) a 20 ps input step at 20 ns settling with tau
    cycles, CLK8 rising at 2 ns + k x 8T, LOCK from lock_at (lock_start before), lol_e from
    lol_at, err from err_at, 1.2 mA from the supply; the output's edges carry a repeating
    pattern of the given peak-to-peak (ps); the positions pe[k], po[k] set at CLK8 edge k
    (default: 103 down to 100 then a 100/101 dither; odd 197 up to 200 then 200/201)."""
    folder.mkdir(exist_ok=True)
    ref = np.arange(n) * T + 60 * PS
    t_step = 20 * NS if step else 1.0
    after = ref >= t_step
    k = np.cumsum(after) - 1
    err = np.where(after, late_ps - 20.0 * np.exp(-k / tau), late_ps) * PS
    ref = ref + np.where(after, 20 * PS, 0.0)
    t_stop = n * T + 100 * PS
    t1, ckp = pwl_clock(ref, ref + 0.2 * T, t_stop, seed=4)
    pattern = np.resize([0.0, 0.5, -0.5, 0.25], n) * PS
    t2, ckout = pwl_clock(ref + err + rise_pp * pattern, ref + err + T / 2 - fall_pp * pattern, t_stop, seed=5)
    e8 = EDGE0 + np.arange(int((t_stop - EDGE0) / T8) + 1) * T8
    t3, clk8 = pwl_clock(e8, e8 + T8 / 2, t_stop, seed=6)
    t = np.union1d(np.union1d(t1, t2), t3)
    ckp, ckout, clk8 = np.interp(t, t1, ckp), np.interp(t, t2, ckout), np.interp(t, t3, clk8)
    step_flag = lambda at, start=0.0: np.where(t > at, VDD, start) if at is not None else np.full_like(t, start)
    lock = step_flag(lock_at, lock_start)
    names = ["time", "v(ckp)", "v(ckn)", "v(ckout)", "v(clk8)", "v(lock)", "v(locke)", "v(locko)",
             "v(lole)", "v(lolo)", "v(err)", "i(vdda)"]
    write_wrdata(folder / "waves.txt", names,
                 [t, ckp, VDD - ckp, ckout, clk8, lock, lock, lock, step_flag(lol_at), np.zeros_like(t),
                  step_flag(err_at), np.full_like(t, -1.2e-3)])
    ne = e8.size
    if pe is None:
        pe = [103, 102, 101] + [100 + (j % 2) for j in range(ne)]
    if po is None:
        po = [197, 198, 199] + [200 + (j % 2) for j in range(ne)]
    # codes change 30 ps after each CLK8 edge; before the first edge both lines sit at 0
    tc = np.concatenate(([0.0], np.repeat(e8 + 30 * PS, 2) + np.tile([0, 1 * PS], ne), [t_stop]))
    cols, names = [tc], ["time"]
    for side, seq in (("e", pe), ("o", po)):
        codes = [m.line_code(0)] + [m.line_code(seq[j]) for j in range(ne)]
        for kind, idx in (("c", 0), ("f", 1)):
            for b in range(m.NC if kind == "c" else m.NF):
                lv = [codes[0][idx][b] * VDD]
                for j in range(ne):
                    lv += [codes[j][idx][b] * VDD, codes[j + 1][idx][b] * VDD]
                lv.append(codes[ne][idx][b] * VDD)
                cols.append(np.array(lv))
                names.append(f"v({kind}{side}{b})")
    write_wrdata(folder / "codes.txt", names, cols)


def run_cli(*args, cmd="loop"):
    p = subprocess.run([sys.executable, "-m", "tadlo.measure", cmd, *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    figs = dict(line.split(" = ") for line in p.stdout.splitlines() if " = " in line)
    return p, {k: float(v) for k, v in figs.items()}


def two_runs(tmp_path, a=None, b=None):
    """Runs A (lock and window, no step) and B (lock and step) in tmp_path/a and tmp_path/b;
    returns the command-line arguments that measure them."""
    loop_run(tmp_path / "a", step=False, **(a or {}))
    loop_run(tmp_path / "b", **(b or {}))
    return ["--waves", tmp_path / "a/waves.txt", "--codes", tmp_path / "a/codes.txt",
            "--step-waves", tmp_path / "b/waves.txt", "--step-codes", tmp_path / "b/codes.txt",
            "--vdd", VDD, "--period-ps", 208.333, "--release-ns", 1.0, "--window-ns", 10, 19.5,
            "--end-ns", 38, "--step-ns", 20, "--step-end-ns", 38, "--acquire-out", tmp_path / "acq.csv"]


@pytest.mark.parametrize("late_ps", [3.0, -3.0])
def test_cli_loop(tmp_path, late_ps):
    p, fig = run_cli(*two_runs(tmp_path, dict(late_ps=late_ps), dict(late_ps=late_ps)))
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 1
    assert fig["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert fig["phase_error_signed_ps"] == pytest.approx(late_ps, abs=1e-3)
    assert fig["phase_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert fig["jitter_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert fig["power_mw"] == pytest.approx(0.84, rel=1e-6)
    assert fig["lock_ns"] == pytest.approx(5.0, abs=0.01)
    assert (fig["dither_even"], fig["dither_odd"]) == (pytest.approx(100.5, abs=0.1), pytest.approx(200.5, abs=0.1))
    # 20 exp(-k/5) <= 2 first at k = 12; the first input edge after the step is at 20.08 ns.
    assert fig["settle_ns"] == pytest.approx(12 * T / NS + 0.08, abs=0.5 * T / NS)
    rows = m.read_acquire(tmp_path / "acq.csv")
    assert [r["pe"] for r in rows[:5]] == [103, 102, 101, 100, 101]
    assert [r["po"] for r in rows[:5]] == [197, 198, 199, 200, 201]
    assert rows[0]["t_ns"] == pytest.approx(EDGE0 / NS, abs=0.01)
    # each edge is read 7.5 input cycles after it: edge 0 (2.0 ns) at 3.56 ns, before LOCK rises at
    # 5 ns; edge 1 (3.67 ns) at 5.23 ns, after
    assert m.edges_to_lock(rows) == 1 and fig["lock_edges"] == 1


def one_run(tmp_path, **kw):
    """The bench's form: one run (lock, window, then the step at the window's end) given as
    both run A and run B."""
    loop_run(tmp_path / "r", **kw)
    w, c = tmp_path / "r/waves.txt", tmp_path / "r/codes.txt"
    return ["--waves", w, "--codes", c, "--step-waves", w, "--step-codes", c,
            "--vdd", VDD, "--period-ps", 208.333, "--release-ns", 1.0, "--window-ns", 10, 20,
            "--end-ns", 20, "--step-ns", 20, "--step-end-ns", 38, "--acquire-out", tmp_path / "acq.csv"]


@pytest.mark.parametrize("late_ps", [2.0, -4.0])
def test_cli_one_run(tmp_path, late_ps):
    p, fig = run_cli(*one_run(tmp_path, late_ps=late_ps))
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 1
    # the window ends at the step: its figures are the locked output's, untouched by the step
    assert fig["phase_error_signed_ps"] == pytest.approx(late_ps, abs=1e-3)
    assert fig["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert fig["settle_ns"] == pytest.approx(12 * T / NS + 0.08, abs=0.5 * T / NS)


@pytest.mark.parametrize("kw, flag", [
    (dict(lol_at=30 * NS), "lol_clear"),            # loss of lock after the step
    (dict(lock_at=12 * NS), "lock_held"),           # locks after the window began
    (dict(po=[197, 198, 199] + [200, 201] * 6 + [197] * 30), "codes_held"),   # moves after the step
])
def test_cli_one_run_not_locked(tmp_path, kw, flag):
    p, fig = run_cli(*one_run(tmp_path, **kw))
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 0 and fig[flag] == 0


@pytest.mark.parametrize("rise_pp, fall_pp", [(3.0, 7.0), (7.0, 3.0)])
def test_cli_jitter_is_the_larger(tmp_path, rise_pp, fall_pp):
    p, fig = run_cli(*two_runs(tmp_path, dict(rise_pp=rise_pp, fall_pp=fall_pp)))
    assert p.returncode == 0, p.stderr
    assert fig["jitter_rise_pp_ps"] == pytest.approx(rise_pp, abs=1e-3)
    assert fig["jitter_fall_pp_ps"] == pytest.approx(fall_pp, abs=1e-3)
    assert fig["jitter_pp_ps"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("a, b, flag", [
    ({}, dict(tau=60.0), None),                                   # the step never settles
    (dict(lock_at=12 * NS), {}, "lock_held"),                     # run A locks after its window began
    ({}, dict(lock_at=21 * NS), "lock_held"),                     # run B locks after its step
    (dict(lock_at=None, lock_start=VDD), {}, "lock_held"),        # LOCK high from the supply ramp: never reported
    ({}, dict(lock_at=None, lock_start=VDD), "lock_held"),
    (dict(lol_at=15 * NS), {}, "lol_clear"),                      # loss of lock after lock
    ({}, dict(lol_at=30 * NS), "lol_clear"),
    (dict(err_at=8 * NS), {}, "err_clear"),                       # the controller's error
    (dict(pe=[103, 102, 101, 100, 101, 100, 101] + [104] * 30), {}, "codes_held"),   # drifts 3.5 off its dither
    ({}, dict(po=[197, 198, 199] + [200, 201] * 6 + [197] * 30), "codes_held"),      # moves after the step
])
def test_cli_not_locked(tmp_path, a, b, flag):
    p, fig = run_cli(*two_runs(tmp_path, a, b))
    assert p.returncode == 0, p.stderr
    assert fig["locked"] == 0
    if flag is None:
        assert "settle_ns" not in fig and "FAILED settle_ns" in p.stdout
    else:
        assert fig[flag] == 0 and "settle_ns" in fig


@pytest.mark.parametrize("mangle, why", [
    (lambda d: (d / "a/waves.txt").unlink(), "cannot read"),
    (lambda d: (d / "b/codes.txt").unlink(), "cannot read"),
    (lambda d: (d / "a/waves.txt").write_text((d / "a/waves.txt").read_text().replace("v(ckout)", "v(out)")), "no vector"),
    (lambda d: (d / "b/waves.txt").write_text((d / "b/waves.txt").read_text().replace("v(lole)", "v(lol)")), "no vector"),
    (lambda d: (d / "a/codes.txt").write_text((d / "a/codes.txt").read_text().replace("v(fo3)", "v(fo33)")), "no vector"),
    (lambda d: (d / "a/waves.txt").write_text((d / "a/waves.txt").read_text().replace("e-11 ", "e-1l ", 1)), "not a number"),
])
def test_cli_bad_input_fails(tmp_path, mangle, why):
    args = two_runs(tmp_path)
    mangle(tmp_path)
    p, fig = run_cli(*args)
    assert p.returncode != 0 and not fig
    assert why in p.stderr


def test_cli_garbled_code_fails(tmp_path):
    """A code pin stuck high makes three taps: no position, so no figures."""
    args = two_runs(tmp_path)
    f = tmp_path / "a/codes.txt"
    lines = f.read_text().splitlines()
    col = lines[0].split().index("v(ce12)")
    out = [lines[0]]
    for ln in lines[1:]:
        x = ln.split()
        x[col] = f"{VDD: .15e}"
        out.append(" ".join(x))
    f.write_text("\n".join(out) + "\n")
    p, fig = run_cli(*args)
    assert p.returncode != 0 and not fig
    assert "not a line code" in p.stderr


def test_cli_wrong_period_fails(tmp_path):
    args = two_runs(tmp_path)
    args[args.index("--period-ps") + 1] = 416.667
    p, fig = run_cli(*args)
    assert p.returncode != 0 and not fig
    assert "not the period" in p.stderr


def test_cli_model_errors(tmp_path):
    p, fig = run_cli("--model-ns", 11.0, "--tran-ns", 10.0, cmd="settle-error")
    assert p.returncode == 0 and fig["settle_model_error_pct"] == pytest.approx(10.0)
    p, fig = run_cli("--model-ns", 11.0, "--tran-ns", 0.0, cmd="settle-error")
    assert p.returncode != 0 and not fig
    a, b = tmp_path / "m.csv", tmp_path / "t.csv"
    rt = [6, 4, 2, 0, 0, 0, 0, 0, 0, 0]
    ft = [-6, -4, -2, 0, 0, 0, 0, 0, 0, 0]
    m.write_phase(a, phase_rows([x + 1 for x in rt], [x + 1 for x in ft], 4))
    m.write_phase(b, phase_rows(rt, ft, 4))
    p, fig = run_cli("--model", a, "--tran", b, cmd="acquire-error")
    assert p.returncode == 0, p.stderr
    assert fig["acquire_model_error_pct"] == pytest.approx(100 / 6, abs=1e-3)
    assert fig["acquire_rms_ps"] == pytest.approx(1.0, abs=1e-3) and fig["acquire_edges"] == 10
    b.write_text("edge,t_ns\n")
    p, fig = run_cli("--model", a, "--tran", b, cmd="acquire-error")
    assert p.returncode != 0 and not fig
    p, fig = run_cli("--model", a, "--tran", tmp_path / "missing.csv", cmd="acquire-error")
    assert p.returncode != 0 and not fig


def test_out_minus_fb():
    """FB rises every second input period; the output 7 ps after each FB edge, and after the
    edges between them too: the mean is over FB's edges, positive when the output is late."""
    n = 40
    rin = np.arange(n) * T + 50 * PS
    tf, fb = pwl_clock(rin[::2] + 3 * PS, rin[::2] + 3 * PS + T, (n + 1) * T, seed=7)
    to, out = pwl_clock(rin + 10 * PS, rin + 10 * PS + T / 2, (n + 1) * T, seed=8)
    t = np.union1d(tf, to)
    fb, out = np.interp(t, tf, fb), np.interp(t, to, out)
    assert m.out_minus_fb_ps(t, out, fb, VDD, T, 2 * T, (n - 4) * T) == pytest.approx(7.0, abs=1e-3)
    to2, early = pwl_clock(rin - 1 * PS, rin - 1 * PS + T / 2, (n + 1) * T, seed=9)
    t2 = np.union1d(tf, to2)
    assert m.out_minus_fb_ps(t2, np.interp(t2, to2, early), np.interp(t2, tf, pwl_clock(
        rin[::2] + 3 * PS, rin[::2] + 3 * PS + T, (n + 1) * T, seed=7)[1]), VDD, T, 2 * T, (n - 4) * T) \
        == pytest.approx(-4.0, abs=1e-3)


def test_cli_converge(tmp_path):
    for name, late in (("t200", 3.0), ("g200", 3.2), ("g50", 3.5)):
        loop_run(tmp_path / name, step=False, late_ps=late)
    args = []
    for name in ("t200", "g200", "g50"):
        args += ["--run", name, tmp_path / name / "waves.txt"]
    p, fig = run_cli(*args, "--ref", "t200", "--vdd", VDD, "--period-ps", 208.333, "--window-ns", 10, 19.5,
                     cmd="converge")
    assert p.returncode == 0, p.stderr
    assert fig["g200.phase_error_ps_diff"] == pytest.approx(0.2, abs=1e-3)
    assert fig["g200.within"] == 1 and fig["g50.within"] == 0 and fig["t200.within"] == 1
    assert fig["g50.phase_error_ps"] == pytest.approx(3.5, abs=1e-3)
    p, fig = run_cli(*args, "--ref", "t100", "--vdd", VDD, "--period-ps", 208.333, "--window-ns", 10, 19.5,
                     cmd="converge")
    assert p.returncode != 0 and not fig
