"""Tests of tadlo.loopcal: the loop bench's calibration (FB delay, lock positions)."""

import numpy as np
import pytest

from tadlo import loopcal

T_PS = 208.333


def clocks(delay_ps, n=24, dt=0.5e-12, vdd=0.7):
    """Input pins (20% duty) and a half-rate FB delayed by delay_ps from input rises."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp
    tf = t - delay_ps * 1e-12
    fb = np.where((np.floor(tf / T) % 2 == 0) & (tf >= 0), vdd, 0.0)
    return t, ckp, ckn, fb


@pytest.mark.parametrize("delay", [37.0, 150.5, 5.0])
def test_fb_delay_known(delay):
    t, p, n, fb = clocks(delay)
    d = loopcal.fb_delay_ps(t, p, n, fb, T_PS, skip_cycles=4)
    assert d == pytest.approx(delay, abs=0.6)


def test_fb_delay_modulo_period():
    # a delay of T + 40 ps reads as 40 ps: the delay is known modulo T
    t, p, n, fb = clocks(T_PS + 40.0)
    assert loopcal.fb_delay_ps(t, p, n, fb, T_PS, 4) == pytest.approx(40.0, abs=0.6)


def test_fb_delay_at_the_crossing_wraps_cleanly():
    # FB edges on both sides of an input crossing average on the circle, not to T/2
    t, p, n, fb = clocks(0.2)
    d = loopcal.fb_delay_ps(t, p, n, fb, T_PS, 4)
    assert min(d, T_PS - d) < 1.0


def test_fb_delay_no_edges_fails():
    t, p, n, fb = clocks(30.0)
    with pytest.raises(ValueError):
        loopcal.fb_delay_ps(t, p, n, np.zeros_like(fb), T_PS, 4)


TABLE_POSITIONS = (0, 64, 128, 192, 256, 320, 384, loopcal.TOP)     # 0 .. 432


def test_solve_known_line():
    # D(P) = 100 + 1.6 P ps: from ESTART = 64 (D 202.4 ps < T) the first reachable N is 1, at
    # P = 67.7; the odd lies half a period later, at P = 132.8
    assert loopcal.TOP == 432 and loopcal.ESTART == 64
    table = [(p, (100 + 1.6 * p) % T_PS) for p in TABLE_POSITIONS]
    pe, po, n = loopcal.solve(table, T_PS)
    # the first positions at or past the targets: N T at 67.7, D(68) + T/2 at 133.1
    assert (pe, po, n) == (68, 134, 1)


def test_solve_order_does_not_matter():
    table = [(p, (100 + 1.6 * p) % T_PS) for p in TABLE_POSITIONS]
    assert loopcal.solve(list(reversed(table)), T_PS) == loopcal.solve(table, T_PS)


def test_solve_table_short_of_the_top_fails():
    # a table that ends at 368 (a 24-tap line's top) does not cover the line
    table = [(p, 150 + 1.6 * p) for p in (0, 184, 368)]
    with pytest.raises(ValueError, match="cover 0 to 432"):
        loopcal.solve(table, T_PS, whole=True)


def test_solve_out_of_range_fails():
    # a line too short for the odd's half period beyond the even lock: D(P) = 150 + 0.2 P
    # reaches T at P = 291.7, and the odd target D(292) + T/2 = 312.6 ps lies past the top's
    # 236.4 ps, from ESTART and from 0 alike
    table = [(p, 150 + 0.2 * p) for p in (0, 216, 432)]
    with pytest.raises(ValueError, match="odd lock position lies beyond"):
        loopcal.solve(table, T_PS)


def test_solve_needs_two_points():
    with pytest.raises(ValueError):
        loopcal.solve([(0, 10.0)], T_PS)


def first_edge_clocks(delay_ps, e_lag_ps=12.0, start_cycle=3, n=12, dt=0.5e-12, vdd=0.7):
    """Input pins from t = 0, E rising e_lag_ps after input crossing start_cycle and toggling
    at every input rise after it, FB = E delayed by delay_ps - e_lag_ps (FB low before)."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp
    te = t - start_cycle * T - e_lag_ps * 1e-12
    e = np.where((te >= 0) & (np.floor(te / T) % 2 == 0), vdd, 0.0)
    tf = t - start_cycle * T - delay_ps * 1e-12
    fb = np.where((tf >= 0) & (np.floor(tf / T) % 2 == 0), vdd, 0.0)
    return t, ckp, ckn, e, fb


@pytest.mark.parametrize("delay", [80.0, 2.3 * T_PS, 3.6 * T_PS])
def test_first_delay_is_whole(delay):
    # delays past one and two periods read whole, not modulo T
    t, p, n, e, fb = first_edge_clocks(delay)
    d = loopcal.first_delay_ps(t, p, n, e, fb, t_after=2.5 * T_PS * 1e-12)
    assert d == pytest.approx(delay, abs=0.6)


def test_first_delay_ignores_edges_before_reset():
    # an E edge before t_after (a start-up glitch) is not the first edge
    t, p, n, e, fb = first_edge_clocks(300.0)
    glitch = (t > 1.0e-10) & (t < 1.2e-10)
    e = np.where(glitch, 0.7, e)
    d = loopcal.first_delay_ps(t, p, n, e, fb, t_after=2.5 * T_PS * 1e-12)
    assert d == pytest.approx(300.0, abs=0.6)


def test_first_delay_missing_edges_fail():
    t, p, n, e, fb = first_edge_clocks(300.0)
    with pytest.raises(ValueError):
        loopcal.first_delay_ps(t, p, n, np.zeros_like(e), fb, 2.5 * T_PS * 1e-12)
    with pytest.raises(ValueError):
        loopcal.first_delay_ps(t, p, n, e, np.zeros_like(fb), 2.5 * T_PS * 1e-12)


@pytest.mark.parametrize("steady,first,whole", [(40.0, 2 * T_PS + 43.0, 2 * T_PS + 40.0),
                                                 (200.0, T_PS - 5.0, 200.0),
                                                 (3.0, T_PS + 206.0, 2 * T_PS + 3.0)])
def test_whole_delay_rounds_to_the_steady_value(steady, first, whole):
    # the first edge may differ from steady state by a few ps either way
    assert loopcal.whole_delay_ps(steady, first, T_PS) == pytest.approx(whole, abs=1e-9)


def test_solve_with_whole_delays_far_apart():
    # positions 216 steps apart, whole delays: D(P) = 150 + 1.6 P, N = 1 at P = 36.5, the
    # odd at D(37) + T/2 = 102.1
    # (the search from 0); from ESTART = 64 (D 252.4 ps) the next, N = 2 at P = 166.7, the odd
    # at D(167) + T/2 = 232.1
    table = [(p, 150 + 1.6 * p) for p in (0, 216, 432)]
    pe, po, n = loopcal.solve(table, T_PS)
    assert (pe, po, n) == (167, 233, 2)
    assert loopcal.solve(table, T_PS, whole=True) == (167, 233, 2)
    fe = loopcal.position_values(sorted(table))
    assert loopcal.lock_positions(fe, fe, T_PS, start=0) == (37, 103, 1)


def test_fb_delay_after_leaves_out_earlier_edges():
    # a slow first edge (FB 6 ps late once) spreads the delays beyond 5 ps unless left out
    t, p, n, fb = clocks(50.0)
    T = T_PS * 1e-12
    first = (t > 4 * T + 40e-12) & (t < 4 * T + 56e-12)
    fb2 = np.where(first, 0.0, fb)  # the FB rise at 4 T + 50 ps comes 6 ps late
    with pytest.raises(ValueError):
        loopcal.fb_delay_ps(t, p, n, fb2, T_PS, skip_cycles=3)
    d = loopcal.fb_delay_ps(t, p, n, fb2, T_PS, skip_cycles=3, after=4 * T + 60e-12)
    assert d == pytest.approx(50.0, abs=0.6)


def fixed_case(t_rd=30.0, t_line=250.0, t_rep=25.0, t_div4=40.0, n=40, dt=0.5e-12, vdd=0.7):
    """Input pins, E (half rate, t_rd after input rises from cycle 3), DE = E + t_line,
    FB = DE + t_rep, CLK8 = E / 4 + t_div4 (rising at every second E rise)."""
    T = T_PS * 1e-12
    t = np.arange(0, n * T, dt)
    ph = (t % T) / T
    ckp = np.where(ph < 0.2, vdd, 0.0)
    ckn = vdd - ckp

    def half(lag):
        x = t - 3 * T - lag * 1e-12
        return np.where((x >= 0) & (np.floor(x / T) % 2 == 0), vdd, 0.0)

    def eighth(lag):
        x = t - 3 * T - lag * 1e-12
        return np.where((x >= 0) & (np.floor(x / (4 * T)) % 2 == 0), vdd, 0.0)

    return t, ckp, ckn, half(t_rd), half(t_rd + t_line), half(t_rd + t_line + t_rep), eighth(t_rd + t_div4)


def test_fixed_delays_known():
    t, p, n, e, de, fb, c8 = fixed_case()
    fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, after=4 * T_PS * 1e-12, vdd=0.7)
    assert fx["t_rd_ps"] == pytest.approx(30.0, abs=0.6)
    assert fx["t_rep_ps"] == pytest.approx(25.0, abs=0.6)
    assert fx["t_div4_ps"] == pytest.approx(40.0, abs=0.6)


def test_fixed_delays_unequal_values_not_swapped():
    # a replica slower than the divide-by-4, and the other way round, read as given
    for rep, d4 in ((55.0, 12.0), (12.0, 55.0)):
        t, p, n, e, de, fb, c8 = fixed_case(t_rep=rep, t_div4=d4)
        fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, 4 * T_PS * 1e-12, 0.7)
        assert (round(fx["t_rep_ps"]), round(fx["t_div4_ps"])) == (round(rep), round(d4))


def test_fixed_delays_missing_edges_fail():
    t, p, n, e, de, fb, c8 = fixed_case()
    with pytest.raises(ValueError):
        loopcal.fixed_delays_ps(t, p, n, e, de, np.zeros_like(fb), c8, 4 * T_PS * 1e-12, 0.7)
    with pytest.raises(ValueError):
        loopcal.fixed_delays_ps(t, p, n, e, de, fb, np.zeros_like(c8), 4 * T_PS * 1e-12, 0.7)


def test_fixed_delays_one_clk8_edge_is_enough():
    # a run of 16 input cycles holds one or two CLK8 rises after the reset
    t, p, n, e, de, fb, c8 = fixed_case(n=16)
    fx = loopcal.fixed_delays_ps(t, p, n, e, de, fb, c8, after=9 * T_PS * 1e-12, vdd=0.7)
    assert fx["t_div4_ps"] == pytest.approx(40.0, abs=0.6)


# ---------------------------------------------------------------------------- the staircase
LIST_E = [0, 0, 0, 16, 16, 24, 24, 32, 32, 48, 48, 80, 80, 112, 112]
LIST_O = [48, 48, 48, 64, 64, 72, 72, 80, 80, 96, 96, 128, 128, 160, 160]


def _level(toggles, t, first, vdd=0.7, ramp=10e-12):
    """A waveform that starts at level `first` (0 or 1) and toggles at each of the sorted
    times, crossing vdd/2 exactly there (linear ramps of `ramp`)."""
    xs, ys = [t[0]], [first * vdd]
    lv = first
    for x in toggles:
        xs += [x - ramp / 2, x + ramp / 2]
        ys += [lv * vdd, (1 - lv) * vdd]
        lv = 1 - lv
    xs.append(t[-1])
    ys.append(lv * vdd)
    return np.interp(t, xs, ys)


def stair_waves(d_e=lambda p: 150.0 + 1.7 * p, dm=2.0, t_rd=38.0, t_rep=36.0, t_div4=35.0,
                t_cq=22.0, t_cqc=20.0, t_out=30.0, t_out_o=33.0, glitch=False, late_step=None,
                kick=0.0, t_cmp=None, int_extra=0.0, pd_lat=25.0, dd_lat=400.0, c8_div=8,
                fall_e=0.0, fall_o=0.0, t_out_f=None, t_out_of=None, lists=None, tail=0):
    """Synthetic waves of a staircase run with known delays (ps): input rising crossings at
    k T, the release at 2.5 T; E rises at each odd... every other input rise after it; each
    line steps to the next entry of its list t_cqc after the first rise of E or O (the
    stepper's slots) that follows each rise at its output; late_step (ps) puts the fourth
    step of each line that much later still. fall_e,
    fall_o: each line's falling arc less its rising one; t_out_f, t_out_of: the XOR's arcs from
    DE's and DO's falling edges (default: the rising ones'). lists: (even list, odd list) of
    the stepper, of equal length (default LIST_E, LIST_O); tail: input periods added at the end,
    both lines held at their last entries (a short list still gives five CLK8 rises)."""
    list_e, list_o = (LIST_E, LIST_O) if lists is None else lists
    assert len(list_e) == len(list_o)
    T = T_PS * 1e-12
    ps = 1e-12
    n_e = len(list_e)
    t = np.arange(0, (2 * n_e + 12 + tail) * T, 0.5e-12)
    tin = np.arange(1, 2 * n_e + 12 + tail) * T
    ckp = _level(np.sort(np.concatenate((tin, tin + 0.2 * T))), t, 0)
    ckn = 0.7 - ckp
    rel = 2.5 * T
    togg = tin[tin > rel] + t_rd * ps                 # E and O toggle at every input rise
    w = {"time": t, "v(ckp)": ckp, "v(ckn)": ckn}
    w["v(xdut.e)"] = _level(togg, t, 0)
    w["v(xdut.o)"] = _level(togg, t, 1)
    lines = {}
    for side, lst, extra, first in (("e", list_e, 0.0, 0), ("o", list_o, dm, 1)):
        # rises enter at togg[0::2] (E) / togg[1::2] (O); the k-th edge pair takes lst[k]
        ent_r = togg[0::2] if side == "e" else togg[1::2]
        tg, pos_at = [], []
        for k, x in enumerate(ent_r):
            p = lst[min(k, len(lst) - 1)]
            # the first edge after a step comes `kick` ps late (the codes' change disturbs it)
            stepped = 0 < k < len(lst) and lst[k] != lst[k - 1]
            d = (d_e(p) + extra + (kick if stepped else 0.0)) * ps
            tg += [x + d, x + T + d + (fall_e if side == "e" else fall_o) * ps]
            pos_at.append(p)
        tg = np.array(tg)
        tg = tg[tg < t[-1] - 20 * ps]
        if side == "o":
            # O falls at the first toggle: DO falls then too, before its first rise
            tg = np.concatenate(([togg[0] + (d_e(lst[0]) + dm + fall_o) * ps], tg))
        lines[side] = tg
        w["v(xdut.d%s)" % side] = _level(np.sort(tg), t, first if side == "o" else 0)
        rises = tg[0::2] if side == "e" else tg[1::2]
        # the code pins: lst[k + 1] from t_cqc after the first slot (a rise of E or O) after
        # the k-th rise at the output
        chg = [(-1.0, lst[0])]
        for k, x in enumerate(rises):
            if k + 1 < len(lst):
                slot = togg[togg > x][0]
                dt = (t_cqc + (late_step if (late_step is not None and k == 4) else 0.0)) * ps
                chg.append((slot + dt, lst[k + 1]))
        for bit in range(loopcal.NC):
            for kind in ("c", "f"):
                if kind == "f" and bit >= 16:
                    continue
                lv, tog = None, []
                for x, p in chg:
                    c, f = loopcal.code_bits(p)
                    b = int((c if kind == "c" else f)[::-1][bit])
                    if lv is None:
                        lv0 = lv = b
                    elif b != lv:
                        tog.append(x)
                        lv = b
                w["v(%s%s%d)" % (kind, side, bit)] = _level(tog, t, lv0)
    fbt = lines["e"] + t_rep * ps
    if glitch:
        fbt = np.sort(np.concatenate((fbt, [fbt[6] + 0.3 * T, fbt[6] + 0.35 * T])))
    w["v(xdut.fb)"] = _level(fbt, t, 0)
    tof = t_out if t_out_f is None else t_out_f
    toof = t_out_o if t_out_of is None else t_out_of
    arc_e = np.where(np.arange(lines["e"].size) % 2 == 0, t_out, tof)       # rise, fall, ...
    arc_o = np.where(np.arange(lines["o"].size) % 2 == 0, toof, t_out_o)    # fall, rise, ...
    ck = np.sort(np.concatenate((lines["e"] + arc_e * ps, lines["o"] + arc_o * ps)))
    w["v(ckout)"] = _level(ck, t, 0)
    e_r = togg[0::2]
    c8 = e_r[1::c8_div // 2] + t_div4 * ps
    c8t = np.sort(np.concatenate((c8, c8 + c8_div / 2 * T)))
    w["v(clk8)"] = _level(c8t, t, 0)
    seq = {"pre": [], "int": [], "cmp": []}
    lv = {"pre": 1, "int": 0, "cmp": 0}
    for m, x in enumerate(c8):
        now = ("int", "cmp", "pre")[m % 3]
        prev = ("pre", "int", "cmp")[m % 3]
        for pin in (now, prev):
            lag = t_cq if pin != "cmp" or t_cmp is None else t_cmp
            if pin == "int":
                lag += int_extra
            seq[pin].append(x + lag * ps)
    for k in seq:
        w["v(%s)" % k] = _level(sorted(seq[k]), t, lv[k])
    # The detectors: LATE changes pd_lat after FB's 3rd and 5th rises, HIGH dd_lat after
    # CMP's 1st and 2nd rises (400 ps: the duty detector retimes its window to CK and changes
    # HIGH within 1.5 T + 280 ps of CMP's rise, longer than an input period).
    w["v(pd_late)"] = _level([fbt[4] + pd_lat * ps, fbt[8] + pd_lat * ps], t, 0)
    cmp_r = [x + (t_cq if t_cmp is None else t_cmp) * ps for m, x in enumerate(c8) if m % 3 == 1]
    w["v(dd_high)"] = _level([cmp_r[0] + dd_lat * ps, cmp_r[1] + dd_lat * ps], t, 0)
    return w, rel


def test_stair_known_answer():
    w, rel = stair_waves()
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    table, dm, spread = loopcal.stair_table(res)
    for p in set(LIST_E[1:]) | set(LIST_O[1:]):
        assert table[p] == pytest.approx(38.0 + 150.0 + 1.7 * p + 36.0, abs=0.05), p
    assert set(dm) == {48, 80}
    assert all(v == pytest.approx(2.0, abs=0.05) for v in dm.values())
    assert res["t_rd_ps"] == pytest.approx(38.0, abs=0.05)
    assert res["t_rep_ps"] == pytest.approx(36.0, abs=0.05)
    assert res["t_div4_ps"] == pytest.approx(35.0, abs=0.05)
    assert res["n0"] == 2
    assert res["t_cq_ps"] == pytest.approx(22.0, abs=0.05)
    assert res["t_cq_codes_ps"] == pytest.approx(20.0, abs=0.05)
    assert res["t_out_ps"] == pytest.approx(30.0, abs=0.05)
    assert res["t_out_odd_ps"] == pytest.approx(33.0, abs=0.05)
    assert res["first_fb_ps"] == pytest.approx(38.0 + 150.0 + 36.0, abs=0.05)


def test_stair_measures_clk8_period_odd_table_and_latencies():
    # CLK8 every 8 input periods, counted; the odd line's own delays (d_e + dm from E's edge,
    # so t_rd + d_e + dm from the input), and below its first position the even line's plus
    # its excess there; the detectors' latencies
    w, rel = stair_waves(dm=2.0)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["clk8_cycles"] == 8
    assert res["pd_latency_ps"] == pytest.approx(25.0, abs=0.05)
    assert res["dd_latency_ps"] == pytest.approx(400.0, abs=0.05)
    odd, src = loopcal.odd_line_table(res)
    for p in set(LIST_O[1:]):
        assert odd[p] == pytest.approx(38.0 + 150.0 + 1.7 * p + 2.0, abs=0.05), p
    assert odd[0] == pytest.approx(38.0 + 150.0 + 2.0, abs=0.05)
    assert "even line" in src[0] and "odd line" in src[64]


def test_stair_factor_two_in_clk8_period_and_latencies():
    # CLK8 every 4 input periods, latencies doubled: each figure follows
    w, rel = stair_waves(pd_lat=50.0, dd_lat=800.0, c8_div=4)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["clk8_cycles"] == 4
    assert res["pd_latency_ps"] == pytest.approx(50.0, abs=0.05)
    assert res["dd_latency_ps"] == pytest.approx(800.0, abs=0.05)


def test_stair_detector_that_never_changes_fails():
    w, rel = stair_waves()
    w["v(pd_late)"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError, match="PD_LATE"):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


def test_stair_without_dd_high_change_leaves_its_cross_check_out(capsys):
    # DD_HIGH's latency is the duty detector's nominal run's (tadlo.calrec): a staircase whose
    # compares leave DD_HIGH as it was still gives every other figure
    w, rel = stair_waves()
    w["v(dd_high)"] = np.zeros_like(w["time"])
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert "dd_latency_ps" not in res and res["pd_latency_ps"] == pytest.approx(25.0, abs=0.05)
    rec = loopcal.StairRecord()
    loopcal.print_stair(w, T_PS, rel, 0.7, rec=rec)
    out = capsys.readouterr().out
    assert "# dd_latency_stair_ps: not measured" in out and "dd_latency_ps = " not in out
    assert "dd_latency_stair_ps" not in rec.fixed and "dd_latency_ps" not in rec.fixed
    # with its changes, it is printed under its own name, 400 ps
    w, rel = stair_waves()
    rec = loopcal.StairRecord()
    loopcal.print_stair(w, T_PS, rel, 0.7, rec=rec)
    assert rec.fixed["dd_latency_stair_ps"] == pytest.approx(400.0, abs=0.05)
    assert "dd_latency_stair_ps = 400.0" in capsys.readouterr().out


def test_stair_factor_two_and_sign():
    # twice the slope and a negative dm: the table and dm follow, in both orders of the lines
    w, rel = stair_waves(d_e=lambda p: 150.0 + 3.4 * p, dm=-2.5)
    table, dm, _ = loopcal.stair_table(loopcal.stair_analysis(w, T_PS, rel, 0.7))
    assert table[160] - table[0] == pytest.approx(3.4 * 160, abs=0.1)
    assert all(v == pytest.approx(-2.5, abs=0.05) for v in dm.values())


def test_stair_step_a_slot_late_keeps_the_pairs():
    # both lines' third step lands a slot (an input period) late, as where the slot came in
    # the output rise's own Icarus time: still before the next edge's exit, so every pair's
    # second edge stays clean and the table is the same
    w0, r0 = stair_waves()
    base = loopcal.stair_analysis(w0, T_PS, r0, 0.7)
    w, rel = stair_waves(late_step=T_PS)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["clean"] == base["clean"] and res["edges"] == base["edges"]
    table, _, _ = loopcal.stair_table(res)
    assert set(table) == set(loopcal.stair_table(base)[0])
    for p, v in table.items():
        assert v == pytest.approx(38.0 + 150.0 + 1.7 * p + 36.0, abs=0.05), p


def test_stair_code_change_off_the_slots_fails():
    # a step that lands half an input period off the slots' phase (a code change near the
    # receiver's and divider's edges): the stepper's clock-to-pin lag spreads, and it fails
    w, rel = stair_waves(late_step=1.5 * T_PS)
    with pytest.raises(ValueError, match="rise to the code pins spreads"):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


@pytest.mark.parametrize("t_cqc", [20.0, 41.0])
def test_stair_slot_to_pin_lag(t_cqc):
    # the codes land t_cqc after a rise of E or O: the figure is that lag, not the line's
    # output rise to the pins (which moves with the position)
    w, rel = stair_waves(t_cqc=t_cqc)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["t_cq_codes_ps"] == pytest.approx(t_cqc, abs=0.05)


@pytest.mark.parametrize("fe, fo, tof, toof", [(-2.0, 1.0, 28.5, 33.5), (1.5, -2.5, 31.0, 32.0)])
def test_stair_falling_arcs_and_skews(fe, fo, tof, toof):
    # each line's falling arc and each XOR arc apart, unequal values in both orders: the
    # rising arcs' figures are unchanged, the skews are the line's plus the XOR's
    w, rel = stair_waves(fall_e=fe, fall_o=fo, t_out_f=tof, t_out_of=toof)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["t_out_ps"] == pytest.approx(30.0, abs=0.05)
    assert res["t_out_fall_ps"] == pytest.approx(tof, abs=0.05)
    assert res["t_out_odd_ps"] == pytest.approx(33.0, abs=0.05)
    assert res["t_out_odd_fall_ps"] == pytest.approx(toof, abs=0.05)
    for p, v in res["even_fall"].items():
        assert np.mean(v) == pytest.approx(38.0 + 150.0 + 1.7 * p + fe, abs=0.05), p
    for p, v in res["odd_fall"].items():
        assert np.mean(v) == pytest.approx(38.0 + 150.0 + 1.7 * p + 2.0 + fo, abs=0.05), p
    table, _, _ = loopcal.stair_table(res)
    for p in set(LIST_E[1:]) | set(LIST_O[1:]):
        assert table[p] == pytest.approx(38.0 + 150.0 + 1.7 * p + 36.0, abs=0.05), p
    sk = loopcal.arc_skews(res)
    assert sk["e"]["skew_ps"] == pytest.approx(fe + tof - 30.0, abs=0.05)
    assert sk["o"]["skew_ps"] == pytest.approx(fo + toof - 33.0, abs=0.05)
    assert sk["e"]["positions"] >= 3 and sk["o"]["positions"] >= 3


def test_stair_falls_with_a_step_inside_are_left_out():
    # the third step (64 -> 72 on the odd line) lands a slot late, inside the flight of the
    # fall behind the first edge at 72: that fall is not clean (no clean fall at 72), the fall
    # that left before it measures 64 (two at 64), and every clean fall gives the arc
    w, rel = stair_waves(late_step=T_PS, fall_o=1.0)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    w0, r0 = stair_waves(fall_o=1.0)
    base = loopcal.stair_analysis(w0, T_PS, r0, 0.7)
    assert 72 in base["odd_fall"] and 72 not in res["odd_fall"]
    assert len(res["odd_fall"][64]) == len(base["odd_fall"][64]) + 1
    for p, v in res["odd_fall"].items():
        assert np.mean(v) == pytest.approx(38.0 + 150.0 + 1.7 * p + 2.0 + 1.0, abs=0.05), p


def test_stair_falls_of_lines_longer_than_two_periods():
    # lines over two periods long: O's first fall (at the release) leaves the odd line after
    # O's second fall has entered it; the falls still pair one for one with their own edges
    w, rel = stair_waves(d_e=lambda p: 430.0 + 1.7 * p, fall_e=-1.0, fall_o=2.0)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["odd_fall"] and res["even_fall"]
    for p, v in res["odd_fall"].items():
        assert np.mean(v) == pytest.approx(38.0 + 430.0 + 1.7 * p + 2.0 + 2.0, abs=0.05), p
    for p, v in res["even_fall"].items():
        assert np.mean(v) == pytest.approx(38.0 + 430.0 + 1.7 * p - 1.0, abs=0.05), p


def test_arc_skews_without_clean_falls_fail():
    w, rel = stair_waves()
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    res["odd_fall"] = {}
    with pytest.raises(ValueError, match="odd line"):
        loopcal.arc_skews(res)


def test_lock_stair_rows():
    # the lock staircase's rows: each line's own positions, no cross-line table; a spread over
    # the bound fails, and so does a line without a clean edge
    w, rel = stair_waves(dm=2.0)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7, figures=False)
    assert "t_out_ps" not in res and "clk8_cycles" not in res
    fb, odd, _ = loopcal.lock_stair_rows(res)
    assert set(fb) == set(LIST_E) and set(odd) == set(LIST_O)
    for p in fb:
        assert fb[p] == pytest.approx(38.0 + 150.0 + 1.7 * p + 36.0, abs=0.05), p
    for p in odd:
        assert odd[p] == pytest.approx(38.0 + 150.0 + 1.7 * p + 2.0, abs=0.05), p
    res["odd"][64] = [300.0, 302.0]
    with pytest.raises(ValueError, match="spread"):
        loopcal.lock_stair_rows(res)
    res["odd"] = {}
    with pytest.raises(ValueError, match="no clean edge of the odd line"):
        loopcal.lock_stair_rows(res)


def test_stair_glitch_fails():
    w, rel = stair_waves(glitch=True)
    with pytest.raises(ValueError, match="glitch"):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


def test_stair_missing_vector_fails():
    w, rel = stair_waves()
    del w["v(ckout)"]
    with pytest.raises(KeyError):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


def test_stair_garbled_code_fails():
    w, rel = stair_waves()
    w["v(ce5)"] = np.full_like(w["time"], 0.7)     # two even coarse bits set
    with pytest.raises(ValueError, match="no valid code"):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


@pytest.mark.parametrize("p", [0, 1, 15, 16, 17, 31, 32, 100, 367, 368, 415, 416, 417, 431, 432])
def test_code_bits_round_trip(p):
    assert loopcal.position_of(*loopcal.code_bits(p)) == p


def test_code_bits_known_at_the_ends():
    # 28 coarse bits, MSB first: 0 is taps 0 and 1 with no fine bit; the top, 432, segment 26
    # at n = 16 (taps 26 and 27, every fine bit); 417 segment 26 at n = 1; past the top fails
    assert loopcal.code_bits(0) == ("0" * 26 + "11", "0" * 16)
    assert loopcal.code_bits(432) == ("11" + "0" * 26, "1" * 16)
    assert loopcal.code_bits(417) == ("11" + "0" * 26, "0" * 15 + "1")
    assert loopcal.code_bits(400) == ("0110" + "0" * 24, "1" * 16)   # segment 25 (odd), n = 16
    with pytest.raises(ValueError):
        loopcal.code_bits(433)
    assert loopcal.position_of("0" * 24 + "11", "0" * 16) is None        # 26 bits
    assert loopcal.position_of("0" * 22 + "11", "0" * 16) is None        # a 24-tap word


def test_stair_slow_output_arcs():
    # arcs through the XOR and buffer longer than the 60 ps separation (as at ss) still count
    w, rel = stair_waves(t_out=62.0, t_out_o=64.5)
    res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
    assert res["t_out_ps"] == pytest.approx(62.0, abs=0.05)
    assert res["t_out_odd_ps"] == pytest.approx(64.5, abs=0.05)


def test_stair_first_edge_after_a_step_is_left_out():
    # the first edge after each step comes 3 ps late: only the held edges make the table
    w, rel = stair_waves(kick=3.0)
    table, _, _ = loopcal.stair_table(loopcal.stair_analysis(w, T_PS, rel, 0.7))
    for p, v in table.items():
        assert v == pytest.approx(38.0 + 150.0 + 1.7 * p + 36.0, abs=0.05), p


def test_stair_cmp_lag_apart_from_t_cq():
    """CMP's pin lags 9 ps more than PRE and INT (its heavier load): t_cq is PRE's and INT's
    lag, and CMP's is reported apart, not mixed in (both orders of the two lags)."""
    for t_cq, t_cmp in ((22.0, 31.0), (31.0, 22.0)):
        w, rel = stair_waves(t_cq=t_cq, t_cmp=t_cmp)
        res = loopcal.stair_analysis(w, T_PS, rel, 0.7)
        assert res["t_cq_ps"] == pytest.approx(t_cq, abs=0.05)
        assert res["t_cmp_ps"] == pytest.approx(t_cmp, abs=0.05)


def test_stair_pre_int_spread_fails():
    """INT 12 ps later than PRE after the same CLK8 edge: the CLK8-to-pin delay is not one
    figure, and the analysis fails."""
    w, rel = stair_waves(int_extra=12.0)
    with pytest.raises(ValueError, match="PRE/INT spreads"):
        loopcal.stair_analysis(w, T_PS, rel, 0.7)


def test_stair_lock_cli_missing_or_garbled_waves_fail(tmp_path, capsys):
    # the lock staircase's command: a missing file and a file that is not waves both fail
    args = ["stair-lock", "--period-ps", str(T_PS), "--release-ns", "0.52", "--vdd", "0.7"]
    assert loopcal._cli(args + ["--waves", str(tmp_path / "none.txt")]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ckp)\n0 0\nnot numbers\n")
    assert loopcal._cli(args + ["--waves", str(bad)]) == 1
    assert "tadlo.loopcal" in capsys.readouterr().err
