"""The C bring-up library against the register block and the controller's RTL around the model,
at each corner.

The library (build/clib/libtadlo.so, ctypes) runs in a thread of a cocotb test
(tadlo.clib_cocotb): its HAL's read and write are APB3 transfers on tadlo_logic's port under
Icarus, its delay a wait of simulated time (DELAY_UNIT_PS a unit). The phase-domain model
closes both loops around the controller, with the parameters of bench model's block runs at
that corner (tests/cases/model_CORNER.txt; tests/cases/README.md says which run made each).
One simulation a corner runs all its cases; the tests below judge its records. These run real
simulations: cocotb, Icarus and gcc must be installed, and a missing one is a failure.
"""

import math
import pathlib

import pytest

from tadlo import clib, cosim
from tadlo.model import (TOP, ModelError, even_lock_position, odd_lock_position, open_loop,
                         read_params_file)

CORNERS = ("tt", "ss", "ff")
CASES = pathlib.Path(__file__).resolve().parent / "cases"
DELAY_UNIT_PS = 100_000        # one delay unit: 100 ns (10 PCLK cycles), a firmware's poll
LOCK_TIMEOUT = 100             # units: 10 us, against a lock within about 1 us (1000 input cycles)
NOCLK_TIMEOUT = 40             # units: 4 us, beyond CLK8_RUN's 640 ns
PCLK_PS = clib.PCLK_PS
LONG_MARGIN = 1.10             # the period beyond the span: 10% above the longest FB delay
RECAL_PHASES = 4               # CLK8's phases against PCLK a rate (a case each), a quarter of CLK8 apart
RECAL_IDLES = (0, 1, 2, 3)     # PCLK cycles before each disable in a case: four recalibrations
RECAL_TIMEOUT = 20             # units: 2 us for each relock (about 0.3 us from RESET)
RECAL_RUN_PS = 12_000_000     # the model's run a recalibration case may use (the calls take about 3 us)
CTL_BUSY = 1 << 18             # STATUS.CTL_BUSY
STOP_AFTER = 200               # CLK8 edges in TRACK before the input clock stops
STOP_IDLE = 150                # PCLK cycles waited after the bring-up: CLK8_RUN falls (64 after the stop)


def long_period(params):
    """A period with no lock position: above the longest FB delay t_rd + D(TOP) + t_rep, so no
    whole number of periods N >= 1 falls within the line's reach [FB(0), FB(TOP)]."""
    return LONG_MARGIN * params.fb_delay(TOP)


def detector_lock(params, T, duty, pe=None):
    """The lock that the model's own detectors make at fixed codes (tadlo.model.open_loop, the
    detectors' last decisions): the even line's smallest position, within 8 of the loop
    equation's, at which the phase detector reads LATE with LATE 0 one position below (the
    equation's lock moved by pd_offset); then, with the even line at pe (None: that position),
    the odd line's smallest position, within 8 of the equation's odd lock from pe, at which the
    duty detector reads the duty above its threshold with it below one position lower (the
    equation's moved by dd_offset and the arcs' skews). Returns (pe, po); no such position fails."""
    pe_eq, _ = even_lock_position(params, T)

    def late(q):
        return open_loop(params, T, duty, q, q + 60, cycles=160).pd_log[-1][1]

    if pe is None:
        pe = next((q for q in range(pe_eq - 8, pe_eq + 9) if late(q) == 1 and late(q - 1) == 0), None)
        assert pe is not None, f"the phase detector turns LATE nowhere within 8 of P = {pe_eq}"
    po_eq = odd_lock_position(params, T, pe)

    def above(q):
        high = open_loop(params, T, duty, pe, q, cycles=160).dd_log[-1][1]
        return high if params.dd_sense > 0 else 1 - high

    po = next((q for q in range(po_eq - 8, po_eq + 9) if above(q) == 1 and above(q - 1) == 0), None)
    assert po is not None, f"the duty detector turns above its threshold nowhere within 8 of P = {po_eq}"
    return pe, po


# Bad arguments after lock, each with its own code: [op, arguments, the code]
BAD = [
    ("wait_lock", {"timeout": 0}, "TADLO_ERR_TIMEOUT_ARG"),
    ("reset", {"timeout": -5}, "TADLO_ERR_TIMEOUT_ARG"),
    ("clear_sticky", {"sticky": 1, "err_sticky": 0, "timeout": 0}, "TADLO_ERR_TIMEOUT_ARG"),
    ("bring_up", {"timeout": 0}, "TADLO_ERR_TIMEOUT_ARG"),
    ("bring_up", {"timeout": 10, "null_hal": True}, "TADLO_ERR_NULL"),
    ("read_codes", {"null_hal": True}, "TADLO_ERR_NULL"),
    ("set_force", {"pos_e": TOP + 1, "pos_o": 0}, "TADLO_ERR_RANGE"),
    ("set_force", {"pos_e": 0, "pos_o": -1}, "TADLO_ERR_RANGE"),
    ("clear_sticky", {"sticky": 0x20, "err_sticky": 0, "timeout": 10}, "TADLO_ERR_RANGE"),
]
BAD_ARGS = [[n, dict(a, bad=want)] for n, a, want in BAD]


def recal_name(rate, i):
    return f"disable and enable after lock, {rate}, CLK8 phase {i}/{RECAL_PHASES}"


def recal_cases(u):
    """The bring-up sequence's recalibration (ENABLE 0, then 1) after lock, then wait_lock:
    at each rate, RECAL_PHASES cases a quarter of CLK8 apart against PCLK, each with one
    recalibration after each of RECAL_IDLES idle PCLK cycles."""
    out = []
    for rate, T in (("4.8 GHz", cosim.F48), ("3.2 GHz", cosim.F32)):
        for i in range(RECAL_PHASES):
            ops = [["bring_up", {"timeout": LOCK_TIMEOUT}]]
            for j in RECAL_IDLES:
                ops += [["idle", {"pclk": j}], ["disable"], ["enable"], ["wait_lock", {"timeout": RECAL_TIMEOUT}]]
            out.append(dict(u, name=recal_name(rate, i), period=T, duty=0.5,
                            cycles=int(RECAL_RUN_PS / T),
                            phase_ps=int(round(i * 8 * T / RECAL_PHASES)), ops=ops))
    return out


def cases_for(params):
    T48, T32 = cosim.F48, cosim.F32
    pe, _ = even_lock_position(params, T48)
    po = odd_lock_position(params, T48, pe)
    force = [pe + 3, po - 3]                 # the loop bench's presets
    lock_ops = [["bring_up", {"timeout": LOCK_TIMEOUT}], ["read_codes"], ["read_status"], ["read_error"],
                ["read_codes"]]
    u = {"unit_ps": DELAY_UNIT_PS}
    return [
        dict(u, name="lock 4.8 GHz 20%", period=T48, duty=0.2, cycles=8 * 700,
             ops=lock_ops + BAD_ARGS + [["set_force", {"pos_e": 10, "pos_o": 20}], ["clear_force"],
                                        ["read_status"]]),
        dict(u, name="lock 3.2 GHz 50%", period=T32, duty=0.5, cycles=8 * 900,
             ops=lock_ops + [["bring_up", {"timeout": LOCK_TIMEOUT}], ["read_codes"]]),
        dict(u, name="force 4.8 GHz 20%", period=T48, duty=0.2, cycles=8 * 700, force=force,
             ops=[["bring_up", {"timeout": LOCK_TIMEOUT, "force": force}], ["read_codes"], ["read_status"]]),
        dict(u, name="no input clock", period=T48, duty=0.5, cycles=800, clock="none",
             ops=[["check"], ["bring_up", {"timeout": NOCLK_TIMEOUT}], ["enable"],
                  ["wait_lock", {"timeout": NOCLK_TIMEOUT // 2}], ["read_status"], ["read_error"]]),
        dict(u, name="input clock stops in the even search", period=T48, duty=0.5, cycles=8 * 700,
             stop_in_state=[2, 6],
             ops=[["bring_up", {"timeout": NOCLK_TIMEOUT}], ["read_status"], ["read_codes"]]),
        dict(u, name="period beyond the span", period=long_period(params), duty=0.5, cycles=8 * 500,
             ops=[["bring_up", {"timeout": LOCK_TIMEOUT}], ["read_error"], ["read_status"],
                  ["clear_sticky", {"sticky": 0x1F, "err_sticky": 1, "timeout": LOCK_TIMEOUT}],
                  ["read_error"]]),
        # two odd searches to the line's top end and a restarted even search before ERROR, then
        # the library's poll and read: at ff ERROR at CLK8 edge 422 of the run (the first 256 in
        # RESET) and the library's last call done at edge 557 of these 600 CLK8 periods
        dict(u, name="duty detector stuck high", period=T48, duty=0.5, cycles=8 * 600, dd_stuck=1,
             ops=[["bring_up", {"timeout": LOCK_TIMEOUT}], ["read_error"]]),
        dict(u, name="input clock stops after lock", period=T48, duty=0.5, cycles=8 * 700,
             stop_in_state=[5, STOP_AFTER],
             ops=[["bring_up", {"timeout": LOCK_TIMEOUT}], ["idle", {"pclk": STOP_IDLE}],
                  ["wait_lock", {"timeout": NOCLK_TIMEOUT}], ["disable"], ["enable"],
                  ["wait_lock", {"timeout": NOCLK_TIMEOUT}], ["read_status"]]),
        *recal_cases(u),
        # the harness's own guard: past budget_ps every HAL call fails, so a wait longer than
        # the budget ends on a bus error instead of running on
        dict(u, name="harness budget", period=T48, duty=0.5, cycles=800, clock="none", budget_ps=3_000_000,
             ops=[["bring_up", {"timeout": 1000}]]),
    ]


@pytest.fixture(scope="module", params=CORNERS)
def corner(request, tmp_path_factory):
    name = request.param
    params, _ = read_params_file(CASES / f"model_{name}.txt")
    cases = cases_for(params)
    records = clib.run_cases(params, cases, tmp_path_factory.mktemp(f"clib_{name}"), tag=f"clib_{name}")
    return name, params, {c["name"]: (c, r) for c, r in zip(cases, records)}


def op(rec, name, nth=0):
    found = [o for o in rec["ops"] if o["op"] == name]
    assert len(found) > nth, f"{rec['name']}: no op {name} #{nth}"
    return found[nth]


def ctrl_rows(rec):
    f = rec["ctrl_fields"]
    return [dict(zip(f, row)) for row in rec["ctrl"]]


def clean_run(case, rec, clock_runs=True):
    assert not rec.get("stopped"), rec.get("stopped")
    assert not rec["over_budget"]
    for o in rec["ops"]:
        assert o["hal_errors"] == [], (o["op"], o["hal_errors"])
        if "used" in o:
            # the library's count of units is the delay it asked of the HAL, one unit a call
            assert o["used"] == o["delay_units"] == o["delay_calls"], o
    if clock_runs:
        assert "model_ended" not in rec, "the model's run ended before the library did"
        assert rec["clk8_edges"] > 50


def pos_reads(rec, o):
    """The POS reads of an op: [(time ps, (pe, po))]."""
    i0, i1 = o["log"]
    return [(t, (v & 0x1FF, (v >> 16) & 0x1FF)) for t, kind, addr, v, err in rec["bus"][i0:i1]
            if kind == "r" and addr == 0x0C]


def assert_codes_are_the_controllers(case, rec, o):
    """Every POS read of the op equals the controller's (pos_e, pos_o) at a CLK8 edge of the
    snapshot's reach before the read (the map: at most about 10 PCLK and 6 CLK8 cycles), and
    the controller's line codes (ce/fe, co/fo) decode to the same positions."""
    reach = 12 * PCLK_PS + 8 * 8 * case["period"]
    rows = ctrl_rows(rec)
    reads = pos_reads(rec, o)
    assert reads, f"{case['name']}: {o['op']} read no POS"
    for t, (pe, po) in reads:
        near = [r for r in rows if t - reach <= r["t"] <= t]
        assert near, f"no CLK8 edge within {reach} ps before the read at {t}"
        hit = [i for i, r in enumerate(rows) if t - reach <= r["t"] <= t and (r["pos_e"], r["pos_o"]) == (pe, po)]
        assert hit, f"POS read ({pe}, {po}) at {t} ps; the controller held {[(r['pos_e'], r['pos_o']) for r in near]}"
        # the line codes carry the position at that edge, or, for a step down across a segment
        # boundary (its two halves on two edges, the line codes' rule), at the next one
        for i in hit:
            codes = [(r["pe_code"], r["po_code"]) for r in rows[i:i + 2]]
            assert (pe, po) in codes, f"positions ({pe}, {po}) at CLK8 edge {rows[i]['k']}, line codes {codes}"
    assert tuple(o["codes"]) == reads[-1][1]


# ---------------------------------------------------------------------------------------------
# Lock from reset through the library, at both rates


@pytest.mark.parametrize("name, T", [("lock 4.8 GHz 20%", cosim.F48), ("lock 3.2 GHz 50%", cosim.F32)])
def test_bring_up_locks_and_reads_the_controllers_codes(corner, name, T):
    cname, params, recs = corner
    case, rec = recs[name]
    clean_run(case, rec)
    b = op(rec, "bring_up")
    assert b["rc"] == "TADLO_OK", (cname, b)
    assert 0 <= b["used"] < LOCK_TIMEOUT
    rows = ctrl_rows(rec)
    # the controller locked in TRACK by the end, with no error
    assert rows[-1]["state"] == 5 and rows[-1]["lock"] == 1 and rows[-1]["err"] == 0
    # the lock the model's detectors make: the even line's, and the odd line's from the even
    # position read (the odd loop's lock follows the even line's)
    pe, po = b["codes"]
    pe_ref, _ = detector_lock(params, T, case["duty"])
    _, po_ref = detector_lock(params, T, case["duty"], pe=pe)
    assert abs(pe - pe_ref) <= 2 and abs(po - po_ref) <= 3, (cname, (pe, po), (pe_ref, po_ref))
    for o in (b, op(rec, "read_codes", 0), op(rec, "read_codes", 1)):
        assert o["rc"] == "TADLO_OK"
        assert_codes_are_the_controllers(case, rec, o)
    st = op(rec, "read_status")
    assert st["rc"] == "TADLO_OK"
    assert {k: st["status"][k] for k in ("lock", "lock_e", "lock_o", "state", "clk8_run")} == \
        {"lock": 1, "lock_e": 1, "lock_o": 1, "state": 5, "clk8_run": 1}
    er = op(rec, "read_error")
    assert er["rc"] == "TADLO_OK" and er["error"] == {"err": 0, "cause": 0, "err_sticky": 0, "sticky_cause": 0}


def test_bad_arguments_give_their_codes_and_touch_no_register(corner):
    cname, _, recs = corner
    case, rec = recs["lock 4.8 GHz 20%"]
    bad = [o for o in rec["ops"] if o.get("bad")]
    assert len(bad) == len(BAD)
    for o in bad:
        assert o["rc"] == o["bad"], (cname, o)
        assert o["log"][0] == o["log"][1] and o["delay_calls"] == 0
        if "used" in o:
            assert o["used"] == 0
    # the controller kept its lock through them (no reset, no write)
    st = op(rec, "read_status", 1)["status"]
    assert st["lock"] == 1 and st["state"] == 5


def test_second_bring_up_resets_and_locks_again(corner):
    """A bring-up on a locked controller: the controller passes through RESET and calibrates
    again, and the codes are read. The reset's first poll reads a sample of the old lock; on
    this bus the transfers after the reset's wait (release, force, enable) take longer than a
    sample's age, so here they too would keep that sample out of the lock's poll: the wait
    itself is checked against a register file in tests/test_clib.py
    (test_reset_waits_out_samples_of_the_old_lock)."""
    cname, params, recs = corner
    case, rec = recs["lock 3.2 GHz 50%"]
    clean_run(case, rec)
    first, second = op(rec, "bring_up", 0), op(rec, "bring_up", 1)
    assert first["rc"] == second["rc"] == "TADLO_OK", (cname, first, second)
    rows = ctrl_rows(rec)
    t1 = rec["bus"][second["log"][0]][0]
    after = [r for r in rows if r["t"] >= t1]
    assert after and after[0]["lock"] == 1                    # locked when it began
    i_reset = next(i for i, r in enumerate(after) if r["state"] == 0)
    assert any(r["state"] == 2 for r in after[i_reset:])      # a new even search
    # lock was read only once the new calibration had locked
    t_lock = next(r["t"] for r in after[i_reset:] if r["lock"] == 1)
    polls = [(t, v) for t, kind, addr, v, _ in rec["bus"][second["log"][0]:second["log"][1]]
             if kind == "r" and addr == 0x10]
    # the reset's first poll read the old lock (a sample taken before SOFT_RESET: the case
    # exercises the stale sample), and the poll that returned lock came after the new lock
    assert polls[0][1] & 1 and polls[0][0] < t_lock
    assert polls[-1][1] & 1 and polls[-1][0] > t_lock
    assert rec["bus"][second["log"][0]][1:3] == ["r", 0x00]   # ID first
    assert_codes_are_the_controllers(case, rec, second)
    assert_codes_are_the_controllers(case, rec, op(rec, "read_codes", 2))


def test_stuck_duty_detector_returns_the_odd_cause(corner):
    cname, _, recs = corner
    case, rec = recs["duty detector stuck high"]
    clean_run(case, rec)
    last = ctrl_rows(rec)[-1]
    b, er = op(rec, "bring_up"), op(rec, "read_error")["error"]
    assert last["state"] == 6 and last["err_cause"] == 2
    assert er["err"] == 1 and er["cause"] == 2
    assert b["rc"] == clib_cause_rc(2) == "TADLO_ERR_SAT_O", (cname, b)


def test_force_configuration_refused_while_enabled(corner):
    _, _, recs = corner
    case, rec = recs["lock 4.8 GHz 20%"]
    sf = [o for o in rec["ops"] if o["op"] == "set_force" and not o.get("bad")]
    assert len(sf) == 1 and sf[0]["rc"] == "TADLO_ERR_ENABLED"
    assert op(rec, "clear_force")["rc"] == "TADLO_ERR_ENABLED"
    for o in (sf[0], op(rec, "clear_force")):
        i0, i1 = o["log"]
        assert i1 > i0 and all(kind == "r" for _, kind, *_ in rec["bus"][i0:i1])   # read CONTROL, wrote nothing


# ---------------------------------------------------------------------------------------------
# The force path through the registers


def test_force_through_the_registers(corner):
    cname, params, recs = corner
    case, rec = recs["force 4.8 GHz 20%"]
    clean_run(case, rec)
    b = op(rec, "bring_up")
    assert b["rc"] == "TADLO_OK", (cname, b)
    writes = [(addr, v) for _, kind, addr, v, _ in rec["bus"][b["log"][0]:b["log"][1]] if kind == "w"]
    fe, fo = case["force"]
    assert (0x08, fe | (fo << 16)) in writes
    rows = ctrl_rows(rec)
    div = [i for i, r in enumerate(rows) if r["state"] == 1]
    assert div, "the controller never entered DIV"
    # the presets load at the edge that enters DIV, and the sequencer takes the force path
    assert (rows[div[0]]["pos_e"], rows[div[0]]["pos_o"]) == (fe, fo)
    assert (rows[div[0] - 1]["pos_e"], rows[div[0] - 1]["pos_o"]) == (0, 0)
    assert any(r["state"] == 7 for r in rows[div[0]:]) and not any(r["state"] == 2 for r in rows)
    assert rows[-1]["lock"] == 1 and rows[-1]["state"] == 5
    # the presets lie 3 codes off the loop equation's lock (cases_for); the loops end where the
    # model's detectors lock, the odd line's from the even position read
    pe, po = b["codes"]
    pe_ref, _ = detector_lock(params, case["period"], case["duty"])
    _, po_ref = detector_lock(params, case["period"], case["duty"], pe=pe)
    assert abs(pe - pe_ref) <= 3 and abs(po - po_ref) <= 3, (cname, (pe, po), (pe_ref, po_ref))
    assert_codes_are_the_controllers(case, rec, b)
    assert_codes_are_the_controllers(case, rec, op(rec, "read_codes"))


# ---------------------------------------------------------------------------------------------
# A missing clock: a time-out error, no hang


def test_no_input_clock_times_out(corner):
    _, _, recs = corner
    case, rec = recs["no input clock"]
    clean_run(case, rec, clock_runs=False)
    assert rec["clk8_edges"] == 0
    assert op(rec, "check")["rc"] == "TADLO_OK"          # the bus answers without CLK8
    b = op(rec, "bring_up")
    assert (b["rc"], b["used"]) == ("TADLO_ERR_NO_CLOCK", NOCLK_TIMEOUT)
    w = op(rec, "wait_lock")
    assert (w["rc"], w["used"]) == ("TADLO_ERR_NO_CLOCK", NOCLK_TIMEOUT // 2)
    assert w["status"]["clk8_run"] == 0 and w["status"]["lock"] == 0
    st = op(rec, "read_status")
    assert st["rc"] == "TADLO_OK" and st["status"]["clk8_run"] == 0
    # the simulated time is bounded by the time-outs (each poll a few PCLK cycles)
    assert rec["t_end"] - rec["t0"] < (NOCLK_TIMEOUT * 1.5) * (DELAY_UNIT_PS + 20 * PCLK_PS)


def test_clock_stopping_in_the_search_times_out(corner):
    _, _, recs = corner
    case, rec = recs["input clock stops in the even search"]
    clean_run(case, rec, clock_runs=False)
    assert "clk8_stopped_at" in rec
    rows = ctrl_rows(rec)
    assert rows[-1]["state"] == 2 and rows[-1]["lock"] == 0
    b = op(rec, "bring_up")
    assert (b["rc"], b["used"]) == ("TADLO_ERR_NO_CLOCK", NOCLK_TIMEOUT)
    st = op(rec, "read_status")["status"]
    # the status holds its last sample, one of the states the controller passed within the
    # snapshot's reach before CLK8 stopped (under 120 ns, the map), with no lock
    reach = 12 * PCLK_PS + 8 * 8 * case["period"]
    seen = {r["state"] for r in rows if r["t"] >= rows[-1]["t"] - reach}
    assert st["clk8_run"] == 0 and st["lock"] == 0 and st["state"] in seen, (st, seen)


# ---------------------------------------------------------------------------------------------
# A period beyond the line's span: no lock position, the error with the register block's cause


def test_long_period_has_no_lock_position(corner):
    cname, params, recs = corner
    T = long_period(params)
    fb = [params.fb_delay(p) for p in range(TOP + 1)]
    assert T > params.table.span_ps
    assert all(not (fb[0] <= n * T <= fb[-1]) for n in range(1, int(math.ceil(fb[-1] / T)) + 2))
    for start in (0, 64):
        with pytest.raises(ModelError):
            even_lock_position(params, T, start=start)


def test_period_beyond_the_span_returns_the_error_and_its_cause(corner):
    cname, params, recs = corner
    case, rec = recs["period beyond the span"]
    clean_run(case, rec)
    rows = ctrl_rows(rec)
    last = rows[-1]
    assert last["state"] == 6 and last["err"] == 1 and last["lock"] == 0
    b = op(rec, "bring_up")
    er = op(rec, "read_error", 0)
    assert er["rc"] == "TADLO_OK" and er["error"]["err"] == 1
    # the library's code is that of the cause the register block reports, which is the
    # controller's: 1, the even search beyond the line's end
    assert b["rc"] == clib_cause_rc(er["error"]["cause"])
    assert er["error"]["cause"] == last["err_cause"] == 1
    assert b["rc"] == "TADLO_ERR_SAT_E"
    assert er["error"]["err_sticky"] == 1 and er["error"]["sticky_cause"] == 1
    assert b["used"] < LOCK_TIMEOUT
    st = op(rec, "read_status")["status"]
    assert st["state"] == 6 and st["lock"] == 0
    c = op(rec, "clear_sticky")
    assert c["rc"] == "TADLO_OK"
    er2 = op(rec, "read_error", 1)["error"]
    # the sticky error cleared; the live error stands while the controller stays in ERROR
    assert er2["err"] == 1 and er2["cause"] == 1 and er2["err_sticky"] == 0 and er2["sticky_cause"] == 0


# ---------------------------------------------------------------------------------------------
# The status a wait judges: taken after the last write, with CLK8 running


@pytest.mark.parametrize("rate", ["4.8 GHz", "3.2 GHz"])
def test_recalibration_reads_lock_only_after_the_relock(corner, rate):
    """disable, enable, wait_lock after lock (the bring-up sequence's recalibration), at each of
    RECAL_PHASES phases of CLK8 against PCLK and RECAL_IDLES idle PCLK cycles before each
    disable: the controller passes RESET after each disable, and each wait returns either
    TADLO_OK from a poll read after the controller's new lock (its STATUS word with LOCK and
    CTL_BUSY 0) or TADLO_ERR_TIMEOUT; never a lock read before the relock."""
    cname, params, recs = corner
    outcomes = []
    for i in range(RECAL_PHASES):
        case, rec = recs[recal_name(rate, i)]
        clean_run(case, rec)
        assert op(rec, "bring_up")["rc"] == "TADLO_OK", (cname, case["name"])
        rows = ctrl_rows(rec)
        dis = [o for o in rec["ops"] if o["op"] == "disable"]
        waits = [o for o in rec["ops"] if o["op"] == "wait_lock"]
        assert len(dis) == len(waits) == len(RECAL_IDLES)
        for j, (d, w) in enumerate(zip(dis, waits)):
            where = (cname, case["name"], f"idle {RECAL_IDLES[j]}")
            assert d["rc"] == "TADLO_OK", where
            t_dis = next(t for t, kind, addr, v, _ in rec["bus"][d["log"][0]:d["log"][1]] if kind == "w" and addr == 0x04)
            after = [r for r in rows if r["t"] > t_dis]
            i_rst = next((k for k, r in enumerate(after) if r["state"] == 0 and r["lock"] == 0), None)
            assert i_rst is not None, where + ("the controller did not pass RESET after the disable",)
            t_relock = next((r["t"] for r in after[i_rst:] if r["lock"] == 1 and r["state"] == 5), None)
            polls = [(t, v) for t, kind, addr, v, _ in rec["bus"][w["log"][0]:w["log"][1]] if kind == "r" and addr == 0x10]
            assert polls, where
            if w["rc"] == "TADLO_OK":
                t_last, v_last = polls[-1]
                assert t_relock is not None and t_last > t_relock, where + (f"lock read at {t_last} ps, the "
                                                                            f"controller relocked at {t_relock}",)
                assert v_last & 1 and not v_last & CTL_BUSY and (v_last >> 8) & 7 == 5, where + (hex(v_last),)
            else:
                assert w["rc"] == "TADLO_ERR_TIMEOUT", where + (w["rc"],)
            outcomes.append(w["rc"])
    assert len(outcomes) == RECAL_PHASES * len(RECAL_IDLES)


def test_clock_stopped_after_lock_is_no_clock(corner):
    """Lock through the library, then the input clock stops (STOP_AFTER CLK8 edges in TRACK):
    once CLK8_RUN has fallen, wait_lock on the last sample (locked, in TRACK) runs out with
    TADLO_ERR_NO_CLOCK, and so does disable, enable and wait_lock (CTL_BUSY held: the write
    never reaches the controller)."""
    cname, _, recs = corner
    case, rec = recs["input clock stops after lock"]
    clean_run(case, rec, clock_runs=False)
    assert "clk8_stopped_at" in rec
    rows = ctrl_rows(rec)
    t_stop = rows[-1]["t"]
    assert rows[-1]["state"] == 5 and rows[-1]["lock"] == 1
    b = op(rec, "bring_up")
    assert b["rc"] == "TADLO_OK", (cname, b)
    assert rec["bus"][b["log"][1] - 1][0] < t_stop        # the bring-up returned on a running clock
    w1, w2 = op(rec, "wait_lock", 0), op(rec, "wait_lock", 1)
    assert rec["bus"][w1["log"][0]][0] > t_stop + 64 * PCLK_PS    # after CLK8_RUN's fall
    assert (w1["rc"], w1["used"]) == ("TADLO_ERR_NO_CLOCK", NOCLK_TIMEOUT), (cname, w1)
    assert {k: w1["status"][k] for k in ("lock", "state", "clk8_run", "ctl_busy")} == \
        {"lock": 1, "state": 5, "clk8_run": 0, "ctl_busy": 0}
    assert op(rec, "disable")["rc"] == op(rec, "enable")["rc"] == "TADLO_OK"
    assert (w2["rc"], w2["used"]) == ("TADLO_ERR_NO_CLOCK", NOCLK_TIMEOUT), (cname, w2)
    assert w2["status"]["ctl_busy"] == 1 and w2["status"]["clk8_run"] == 0
    st = op(rec, "read_status")["status"]
    assert st["ctl_busy"] == 1 and st["clk8_run"] == 0


_LIB = None


def clib_cause_rc(cause):
    global _LIB
    if _LIB is None:
        _LIB = clib.load()
    return _LIB.cause_rc(cause)


def test_harness_budget_ends_a_long_wait_on_bus_errors(corner):
    _, _, recs = corner
    case, rec = recs["harness budget"]
    assert rec["over_budget"]
    b = op(rec, "bring_up")
    assert b["rc"] == "TADLO_ERR_BUS" and b["hal_errors"] and "budget" in b["hal_errors"][0]
    assert 0 < b["used"] < 1000
    assert rec["t_end"] - rec["t0"] < case["budget_ps"] + 10 * (DELAY_UNIT_PS + 20 * PCLK_PS)
