"""Bench logic: the controller's RTL closed around the phase-domain model, with its checks.

Cases (each from its own reset, run by tadlo.cosim under Icarus with cocotb):
  lock from reset at 4.8 and 3.2 GHz with 20, 50 and 80% input duty;
  the force path: presets 3 fine steps long and 4 short at 4.8 GHz;
  +20 ps and -20 ps input phase steps after the force path's lock;
  calibration that can't succeed: a period beyond the line's span (no lock, the even
  search resting at the top end); the duty detector stuck high (no odd lock, P_O at the top);
  the phase detector stuck high (the even search never arms: no lock).
Checks on every case: codes valid at every CLK8 edge, no unknown output from the reset on, the
reset word in reset. The specification's lock-time rows are checks too, listed by name.

Then the Icarus reset test of tb/tb_tadlo_ctrl.sv is compiled from its source and run as it
is; its figure reset_unknown_outputs is printed as the bench's.

Prints one line per check (PASS or FAIL, with figures), then ``failures = N`` (the failed
checks) and ``reset_unknown_outputs = N``. Exit status 2 when a case or the Icarus test
could not run (no figure is printed then).
"""

from __future__ import annotations

import os
import pathlib
import re
import subprocess

import numpy as np

from tadlo import cosim, measure
from tadlo.model import TOP, ModelError, Params, even_lock_position, odd_lock_position

ROOT = cosim.ROOT
SPEC_EVEN = 600
SPEC_ODD = 400
HOLD_EDGES = 64          # CLK8 edges after lock over which a lock is held and close


class Checks:
    def __init__(self):
        self.items = []

    def add(self, ok, name, detail=""):
        self.items.append((bool(ok), name, detail))
        print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}".rstrip())

    @property
    def failed(self):
        return [n for ok, n, _ in self.items if not ok]


def per_cycle_errors(rec, t0, t1):
    """Output rising edge - input rising edge (ps), and high time - T/2 (ps), for every input
    cycle in [t0, t1): the loop's phase error and the duty loop's error, cycle by cycle."""
    T = rec["period"]
    ref = np.asarray(rec["t_in"])
    ref = ref[(ref >= t0) & (ref < t1)]
    rise = np.asarray(rec["rise"])
    fall = np.asarray(rec["fall"])
    e = measure.pair_edges(ref * 1e-12, rise * 1e-12, T * 1e-12) * 1e12   # in s, for its messages
    r = ref + e
    lo = np.searchsorted(fall, r, side="right")
    if np.any(lo >= fall.size):
        raise measure.MeasureError("an output rising edge has no falling edge after it")
    high = fall[lo] - r
    return e, high - T / 2.0


def hold_figures(rec, k_from, n_edges=HOLD_EDGES):
    """Over n_edges CLK8 edges from edge index k_from: (lock held, worst |phase error|,
    worst |duty error| as high time - T/2, ps)."""
    edges = rec["edges"]
    if k_from is None or k_from + n_edges >= len(edges):
        return False, None, None
    t0 = edges[k_from + 1]["t"]
    t1 = edges[k_from + n_edges]["t"] - rec["period"]
    held = all(edges[i]["lock"] == "1" for i in range(k_from, k_from + n_edges + 1))
    try:
        e, d = per_cycle_errors(rec, t0, t1)
    except measure.MeasureError as exc:
        print(f"note: {rec['name']}: the output's edges cannot be paired ({exc})")
        return False, None, None
    return held, float(np.max(np.abs(e))), float(np.max(np.abs(d)))


def status_checks(chk, records, cases, nocal):
    """Saturation and loss of lock, when the controller has those outputs: never set where the
    loop locks and tracks; saturation set where calibration can't succeed at an end."""
    if not all(r["status_outputs"] for r in records):
        print("note: the controller has no saturation or loss-of-lock outputs: not checked")
        return
    by = {r["name"]: r for r in records}
    calm = [c["name"] for c in cases if c["name"] not in {n["name"] for n in nocal}]
    bad = [n for n in calm if any(x["status"].get(f) == "1" for x in by[n]["edges"]
                                  for f in ("lol_e", "lol_o", "lol"))]
    chk.add(not bad, "loss of lock never flagged in the runs that lock and track",
            f"({len(bad)} runs flag it: {', '.join(bad) or 'none'})")
    bad = [n for n in calm if any(by[n]["edges"][-1]["status"].get(f) == "1" for f in ("sat_e", "sat_o"))]
    chk.add(not bad, "no saturation at the end of the runs that lock",
            f"({len(bad)} runs end saturated: {', '.join(bad) or 'none'})")
    e = by[nocal[0]["name"]]["edges"][-1]["status"]
    chk.add(e.get("sat_e") == "1", nocal[0]["name"] + ": saturation flag sat_e set", f"(sat_e {e.get('sat_e')})")
    e = by[nocal[1]["name"]]["edges"][-1]["status"]
    chk.add(e.get("sat_o") == "1", nocal[1]["name"] + ": saturation flag sat_o set", f"(sat_o {e.get('sat_o')})")


def common_checks(chk, records):
    bad_codes = [r["name"] for r in records if r.get("stopped")]
    chk.add(not bad_codes, "codes valid at every CLK8 edge of every run",
            f"({len(bad_codes)} runs with an invalid or unknown code: {', '.join(bad_codes) or 'none'})")
    unk = sum(r["reset_unknown"] for r in records) + sum(len(e["unknown"]) for r in records for e in r["edges"])
    chk.add(unk == 0, "no unknown output from the reset on (every run)", f"({unk} unknown outputs read)")
    bad_rw = [r["name"] for r in records if not r["reset_word_ok"]]
    chk.add(not bad_rw, "reset word in reset (every run)", f"({len(bad_rw)} runs without it)")


def tolerance(params, p):
    """Two fine steps of the line at position p (ps): the bang-bang loops' dither band."""
    return 2.0 * max(params.table.step_ps(p), params.table.step_ps(max(p - 1, 0)))


def cases_for(params: Params):
    T48 = cosim.F48
    pe, _ = even_lock_position(params, T48)
    po = odd_lock_position(params, T48, pe)
    long_T = 1.25 * params.fb_delay(TOP)
    cases = cosim.lock_cases()
    force = [
        {"name": "force path: presets 3 steps long", "period": T48, "duty": 0.5, "cycles": 1200,
         "force": [pe + 3, po + 3]},
        {"name": "force path: presets 4 steps short", "period": T48, "duty": 0.5, "cycles": 1200,
         "force": [pe - 4, po - 4]},
    ]
    t_step = 60 * 8 * T48
    steps = [
        {"name": f"phase step {sgn}20 ps at 4.8 GHz", "period": T48, "duty": 0.5,
         "cycles": int(t_step / T48) + 1100, "force": [pe + 3, po + 3],
         "steps": [[t_step, 20.0 if sgn == "+" else -20.0]]} for sgn in "+-"
    ]
    drift = [
        {"name": f"path delay step {sgn}20 ps at 4.8 GHz", "period": T48, "duty": 0.5,
         "cycles": int(t_step / T48) + 1100, "force": [pe + 3, po + 3],
         "delay_steps": [[t_step, 20.0 if sgn == "+" else -20.0]]} for sgn in "+-"
    ]
    steps = steps + drift
    nocal = [
        {"name": f"no calibration: period {long_T:.0f} ps beyond the span", "period": long_T,
         "duty": 0.5, "cycles": 2400},
        {"name": "no calibration: duty detector stuck high", "period": T48, "duty": 0.5,
         "cycles": 2400, "dd_stuck": 1},
        {"name": "no calibration: phase detector stuck high", "period": T48, "duty": 0.5,
         "cycles": 2400, "pd_stuck": 1},
    ]
    return cases, force, steps, nocal, (pe, po), t_step


def evaluate(params, records, cases, force, steps, nocal, lock_pos, t_step):
    chk = Checks()
    it = iter(records)
    worst = {"4.8": [0, 0], "3.2": [0, 0]}
    for case in cases:
        rec = next(it)
        ev, od = cosim.lock_cycles(rec)
        ev_i, od_i = cosim.cycles_int(ev), cosim.cycles_int(od)
        k = cosim.first_edge(rec, "lock")
        held, we, wd = hold_figures(rec, k)
        last = rec["edges"][-1]
        tol_e, tol_o = tolerance(params, last["pe"]), tolerance(params, last["po"])
        ok = k is not None and held and we <= tol_e and wd <= tol_o
        chk.add(ok, case["name"],
                f"(even {ev_i}, odd {od_i} input cycles; over {HOLD_EDGES} CLK8 after lock "
                f"|phase error| {we if we is None else round(we, 2)} ps (band {tol_e:.2f}), "
                f"|high time - T/2| {wd if wd is None else round(wd, 2)} ps (band {tol_o:.2f}), "
                f"lock {'held' if held else 'not held'})")
        ie = cosim.first_edge(rec, "lock_e")
        if ie is not None:
            e = rec["edges"][ie]
            chk.add(e["po"] == e["pe"], f"transfer at lock_e: P_O = P_E ({case['name']})",
                    f"(P_E {e['pe']}, P_O {e['po']} at the edge that set lock_e)")
        f = "4.8" if abs(case["period"] - cosim.F48) < 1 else "3.2"
        big = 10 ** 9
        worst[f][0] = max(worst[f][0], big if ev_i is None else ev_i)
        worst[f][1] = max(worst[f][1], big if od_i is None else od_i)
    we_all = max(worst["4.8"][0], worst["3.2"][0])
    chk.add(we_all <= SPEC_EVEN, "spec row: even line locked within 600 input cycles from reset",
            f"(worst {worst['4.8'][0]} at 4.8 GHz, {worst['3.2'][0]} at 3.2 GHz)")
    for f in ("4.8", "3.2"):
        chk.add(worst[f][1] <= SPEC_ODD, f"spec row: odd line within 400 cycles of the transfer, {f} GHz",
                f"(worst {worst[f][1]} input cycles)")

    for case in force:
        rec = next(it)
        e = rec["edges"]
        pe0, po0 = case["force"]
        chk.add(len(e) > 0 and e[0]["pe"] == pe0 and e[0]["po"] == po0,
                f"{case['name']}: the first CLK8 edge loads P_E = {pe0}, P_O = {po0}",
                f"(P_E {e[0]['pe'] if e else None}, P_O {e[0]['po'] if e else None})")
        k = cosim.first_edge(rec, "lock")
        chk.add(k is not None and k <= 60, f"{case['name']}: lock within 60 CLK8",
                f"(lock at CLK8 edge {k})")
        upto = len(e) if k is None else k + 1
        moves = [abs(e[i]["pe"] - e[i - 1]["pe"]) for i in range(1, upto)]
        gap = min(x["po"] - x["pe"] for x in e[:upto])
        chk.add((max(moves) if moves else 0) <= 2 and gap > 16,
                f"{case['name']}: no coarse step, no transfer",
                f"(largest P_E step {max(moves) if moves else 0}, least P_O - P_E {gap})")
        held, we, wd = hold_figures(rec, k)
        tol_e, tol_o = tolerance(params, e[-1]["pe"]), tolerance(params, e[-1]["po"])
        chk.add(k is not None and held and we <= tol_e and wd <= tol_o,
                f"{case['name']}: locked and close over {HOLD_EDGES} CLK8",
                f"(|phase error| {we if we is None else round(we, 2)} ps, "
                f"|high time - T/2| {wd if wd is None else round(wd, 2)} ps)")

    for case in steps:
        rec = next(it)
        e = rec["edges"]
        T = rec["period"]
        lost = [x["k"] for x in e if x["t"] > t_step and x["lock"] != "1"]
        t_end = e[-1]["t"] - 2 * T
        try:
            s_ns = cosim.settle_of(rec, t_step, t_end)
            settled = f"settles in {s_ns:.2f} ns"
            ok_s = s_ns <= 50 * 8 * T * 1e-3
        except measure.MeasureError as exc:
            settled, ok_s = f"not settled: {exc}", False
        tol_e, tol_o = tolerance(params, e[-1]["pe"]), tolerance(params, e[-1]["po"])
        try:
            ee, dd = per_cycle_errors(rec, t_step, t_end)
            final = float(np.mean(ee[-64:]))
        except measure.MeasureError as exc:
            # The output's edges cannot be paired with the input's: the loop has gone wrong.
            ee, dd, final, ok_s = None, np.array([np.inf]), float("inf"), False
            settled = f"edges not paired: {exc}"
        chk.add(ok_s and not lost and abs(final) <= tol_e,
                f"{case['name']}: settles within 50 CLK8, lock held",
                f"({settled}; final phase error {final:.2f} ps (band {tol_e:.2f}); "
                f"lock {'lost at ' + str(lost[:3]) if lost else 'held'})")
        if case.get("delay_steps"):
            k0 = next(i for i, x in enumerate(e) if x["t"] > t_step)
            moves = sum(e[i]["pe"] != e[i - 1]["pe"] for i in range(k0, min(k0 + 20, len(e))))
            chk.add(9 <= moves <= 10, f"{case['name']}: tracking filter, one step per 2 votes",
                    f"({moves} moves of P_E in the first 20 CLK8 after the step)")
        chk.add(float(np.max(np.abs(dd))) <= tol_o, f"{case['name']}: duty undisturbed",
                f"(|high time - T/2| up to {np.max(np.abs(dd)):.2f} ps, band {tol_o:.2f})")

    rec = next(it)   # period beyond the span
    e = rec["edges"]
    any_lock = any(x["lock_e"] == "1" or x["lock"] == "1" for x in e)
    top_held = all(x["pe"] == TOP for x in e[-16:])
    chk.add(not any_lock and top_held, nocal[0]["name"] + ": no lock, P_E held at the top",
            f"(lock_e {'set' if any_lock else 'never set'}; P_E over the last 16 edges "
            f"{sorted(set(x['pe'] for x in e[-16:]))})")
    rec = next(it)   # duty detector stuck high
    e = rec["edges"]
    any_lock = any(x["lock_o"] == "1" or x["lock"] == "1" for x in e)
    lock_e = any(x["lock_e"] == "1" for x in e)
    po_top = all(x["po"] >= TOP - 1 for x in e[-16:])
    chk.add(not any_lock and lock_e and po_top, nocal[1]["name"] + ": no lock, P_O held at the top",
            f"(lock_e {'set' if lock_e else 'never set'}, lock_o {'set' if any_lock else 'never set'}; "
            f"P_O over the last 16 edges {sorted(set(x['po'] for x in e[-16:]))})")
    rec = next(it)   # phase detector stuck high
    e = rec["edges"]
    any_lock = any(x["lock_e"] == "1" or x["lock"] == "1" for x in e)
    chk.add(not any_lock, nocal[2]["name"] + ": no lock",
            f"(lock_e {'set' if any_lock else 'never set'}; P_E at the end {e[-1]['pe']})")
    status_checks(chk, records, cases + force + steps + nocal, nocal)
    common_checks(chk, records)
    return chk


def reset_test(build):
    """The Icarus bench tb/tb_tadlo_ctrl.sv, compiled from source and run: returns
    (reset_unknown_outputs, lines of its reset checks)."""
    vvp = pathlib.Path(build) / "tb.vvp"
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "tb_tadlo_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *srcs], check=True, cwd=ROOT)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    with open(pathlib.Path(build) / "tb.log", "w") as fh:
        fh.write(out.stdout + out.stderr)
    m = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", out.stdout, re.M)
    if out.returncode != 0 or len(m) != 1:
        raise RuntimeError(f"the Icarus reset test did not print one reset_unknown_outputs "
                           f"(exit {out.returncode}; log {pathlib.Path(build) / 'tb.log'})")
    lines = [ln for ln in out.stdout.splitlines() if re.match(r"^(PASS|FAIL)\s+(reset|no unknown)", ln)]
    return int(m[0]), lines


def main(params: Params, build_dir=None, tb_vvp=None):
    build = pathlib.Path(build_dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        cases, force, steps, nocal, lock_pos, t_step = cases_for(params)
        allc = cases + force + steps + nocal
        records = cosim.run_cases(params, allc, build, tag="logic")
        chk = evaluate(params, records, cases, force, steps, nocal, lock_pos, t_step)
        unknown, lines = reset_test(build)
    except (cosim.CosimError, ModelError, RuntimeError, subprocess.SubprocessError, OSError,
            measure.MeasureError, KeyError, IndexError) as exc:
        print(f"tadlo.model logic: error: {exc}")
        return 2
    print("Icarus reset test (tb/tb_tadlo_ctrl.sv, run as it is):")
    for ln in lines:
        print("  " + ln)
    n = len(chk.failed)
    print(f"{len(chk.items) - n} passed, {n} failed")
    if n:
        print("failed checks: " + "; ".join(chk.failed))
    print(f"failures = {n}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0
