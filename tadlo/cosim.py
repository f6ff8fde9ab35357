"""The controller's RTL (rtl/*.sv, top tadlo_ctrl) under Icarus with cocotb, around the model.

:func:`run_cases` builds the RTL with cocotb's runner (Icarus, -g2012), runs the cocotb test
module tadlo.cosim_cocotb with a JSON configuration (the model's parameters and the cases),
and returns the records it wrote. :func:`model_bench` is bench model's procedure: the lock
times from reset at 3.2 and 4.8 GHz with 20, 50 and 80% input duty, and the loop bench's case
(4.8 GHz, 20% duty, the even line preset three fine steps above its lock position and the odd
line three below through the force path, a 20 ps input step) timed by tadlo.measure.settle_ns
with the loop bench's settings, its trajectory written code by code (:func:`write_acquire`).

A case is a dict: name, period (ps), duty, cycles (input cycles to simulate at most), and
optionally force = [pe, po] (the force path's presets), steps = [[time_ps, step_ps], ...]
(input phase steps), delay_steps (steps of the receiver and divider's delay, a drift),
pd_stuck / dd_stuck (0 or 1: that detector's output held), move = {to, t0, t1} (a move of the
operating point: :func:`move_of`), params (the model's parameters for this case, in
:func:`params_to_dict`'s form, in place of the run's), after_lock (CLK8 edges to run after
lock is set, then stop), en_low = [first, last] (CLK8 edges with en low), clears = {name:
[first, last]} (a clear input of the controller high over those edges), force_off (force_en
low from the edge after this one), dd_stuck_from = [edge, value] and dd_release (dd_high held
at value from that edge until the release edge).
"""

from __future__ import annotations

import json
import math
import os
import pathlib
import sys

import numpy as np

from tadlo import headroom as hroom
from tadlo import loopcal, measure
from tadlo.model import TOP, DelayTable, ModelError, Move, Params, Stimulus, even_lock_position, \
    odd_lock_position

ROOT = pathlib.Path(__file__).resolve().parent.parent
F48 = 1e6 / 4800.0   # ps
F32 = 1e6 / 3200.0
DUTIES = (0.2, 0.5, 0.8)

# The loop bench's timing (benches/loop.tcl), in CLK8 cycles, and its settling settings.
LOOP_PRE_CYCLES = 24
LOOP_POST_CYCLES = 14
LOOP_OFFSET = 3
LOOP_STEP_PS = 20.0
LOOP_DUTY = 0.2          # the loop bench's input duty (its DUTY; by hand -duty)
SETTLE = dict(band_ps=2.0, average=8, final_cycles=64, min_hold=64)


class CosimError(RuntimeError):
    """The cosimulation could not run or did not write its records."""


# ---------------------------------------------------------------------------------------------
# Codes


# The decoder of a line's code words is tadlo.loopcal's (the calibration decodes the pins with
# it too): a position, or None for a code the Line codes do not allow.
position_of = loopcal.position_of


# ---------------------------------------------------------------------------------------------
# Serialisation for the cocotb process


def params_to_dict(p: Params):
    return {"table": [[int(a), float(b)] for a, b in zip(p.table.positions, p.table.delays)],
            "odd_table": [[int(a), float(b)] for a, b in zip(p.odd_table.positions, p.odd_table.delays)],
            "t_rd": p.t_rd, "t_rep": p.t_rep, "t_div4": p.t_div4, "t_cq": p.t_cq, "t_out": p.t_out,
            "pd_offset": p.pd_offset, "dd_offset_pct": p.dd_offset_pct, "dm": p.dm, "n0": p.n0,
            "dd_sense": p.dd_sense, "clk8_cycles": p.clk8_cycles, "pd_latency": p.pd_latency,
            "dd_latency": p.dd_latency, "skew_e": p.skew_e, "skew_o": p.skew_o}


def params_from_dict(d):
    d = dict(d)
    table = DelayTable(d.pop("table"))
    odd = DelayTable(d.pop("odd_table"))
    return Params(table=table, odd_table=odd, **d)


def move_of(case):
    """The case's move of the operating point (tadlo.model.Move), or None: case["move"] =
    {"to": the parameters at the move's end (params_to_dict), "t0": ps, "t1": ps}."""
    mv = case.get("move")
    if mv is None:
        return None
    try:
        return Move(params_from_dict(mv["to"]), mv["t0"], mv["t1"])
    except (KeyError, TypeError) as exc:
        raise ModelError(f"case {case.get('name')!r}: a move needs to, t0 and t1 ({exc})") from None


def stimulus_of(case):
    return Stimulus(case["period"], case["duty"], int(case["cycles"]), steps=case.get("steps", []),
                    delay_steps=case.get("delay_steps", []))


# ---------------------------------------------------------------------------------------------
# Running


def run_cases(params: Params, cases, build_dir=None, tag="cosim"):
    """Build the RTL and run the cases under Icarus with cocotb; returns the list of records."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise CosimError(f"cocotb is not installed (pip package cocotb): {exc}") from None
    build = pathlib.Path(build_dir or ROOT / "build" / "cosim").resolve()
    build.mkdir(parents=True, exist_ok=True)
    cfg_path = build / f"{tag}_config.json"
    res_path = build / f"{tag}_results.json"
    if res_path.exists():
        res_path.unlink()
    with open(cfg_path, "w") as fh:
        json.dump({"params": params_to_dict(params), "cases": cases, "results": str(res_path)}, fh)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError(f"no rtl/*.sv under {ROOT}")
    env_path = str(ROOT) + (os.pathsep + os.environ["PYTHONPATH"] if os.environ.get("PYTHONPATH") else "")
    os.environ["PYTHONPATH"] = env_path
    runner = get_runner("icarus")
    log = build / f"{tag}_build.log"
    runner.build(sources=sources, hdl_toplevel="tadlo_ctrl", build_dir=str(build / "sim"),
                 always=True, timescale=("1ps", "1ps"), log_file=str(log))
    # cocotb's own seed fixed (the benches draw from their own seeded generators).
    runner.test(test_module="tadlo.cosim_cocotb", seed=1, hdl_toplevel="tadlo_ctrl",
                build_dir=str(build / "sim"), test_dir=str(build),
                extra_env={"TADLO_COSIM_CONFIG": str(cfg_path), "PYTHONPATH": env_path},
                results_xml=str(build / f"{tag}_results.xml"), log_file=str(build / f"{tag}_run.log"))
    if not res_path.exists():
        raise CosimError(f"the cocotb run wrote no records (log {build / (tag + '_run.log')})")
    with open(res_path) as fh:
        records = json.load(fh)["records"]
    if len(records) != len(cases):
        raise CosimError(f"{len(records)} records for {len(cases)} cases")
    return records


# ---------------------------------------------------------------------------------------------
# Reading records


def first_edge(rec, flag):
    """Index (into rec['edges']) of the first edge at which the flag reads 1, or None."""
    for i, e in enumerate(rec["edges"]):
        if e[flag] == "1":
            return i
    return None


def lock_cycles(rec):
    """(even, odd) input cycles of the lock that holds: from the reset's release to the CLK8
    edge that last set lock_e before lock_o was first set (the code transfer that the odd lock
    follows), and from that edge to the one that set lock_o; None where a flag was never set.
    Where the even search restarted after the odd search's failure (lock_e set, cleared by
    the restart, set again) it counts the second lock, not the one given up."""
    edges, T = rec["edges"], rec["period"]
    io = first_edge(rec, "lock_o")
    end = len(edges) if io is None else io + 1
    ie = None
    for i in range(end):
        if edges[i]["lock_e"] == "1" and (i == 0 or edges[i - 1]["lock_e"] != "1"):
            ie = i
    even = None if ie is None else edges[ie]["t"] / T
    odd = None if (ie is None or io is None) else (edges[io]["t"] - edges[ie]["t"]) / T
    return even, odd


def cycles_int(x):
    """A count of input cycles, rounded to the nearest whole cycle (edge times carry the
    fixed delays, a fraction of a period)."""
    return None if x is None else int(round(x))


def lock_cases():
    """The lock-time cases of the specification's rows: 3.2 and 4.8 GHz x 20, 50, 80%."""
    out = []
    for f, T in (("4.8", F48), ("3.2", F32)):
        for d in DUTIES:
            out.append({"name": f"lock from reset {f} GHz {int(d * 100)}%", "period": T, "duty": d,
                        "cycles": 2400, "after_lock": 64})
    return out


def loop_case(params: Params, lock=None, pre_cycles=LOOP_PRE_CYCLES, post_cycles=LOOP_POST_CYCLES,
              preset=None, duty=None):
    """The loop bench's case, and its step time and end (ps from the reset's release), the lock
    positions and the presets (default: even LOOP_OFFSET above lock, odd LOOP_OFFSET below)."""
    T = F48
    if lock is None:
        pe, _ = even_lock_position(params, T)
        po = odd_lock_position(params, T, pe)
    else:
        pe, po = lock
    if preset is None:
        preset = (min(pe + LOOP_OFFSET, TOP), max(po - LOOP_OFFSET, 0))
    pe0, po0 = (int(x) for x in preset)
    for name, v in (("even", pe0), ("odd", po0)):
        if not 0 <= v <= TOP:
            raise ModelError(f"the {name} preset {v} is not a position")
    # As in the loop bench: the step comes PRE_CYCLES controller cycles after the reset's
    # release, the run ends POST_CYCLES after it, and settling is judged up to 2 periods before.
    t_step = pre_cycles * 8 * T
    t_end = t_step + post_cycles * 8 * T
    cycles = int(math.ceil(t_end / T)) + 16
    duty = LOOP_DUTY if duty is None else float(duty)
    if not 0.2 <= duty <= 0.8:
        raise ModelError(f"the loop case's input duty {duty} is outside 0.2 .. 0.8")
    case = {"name": f"loop case 4.8 GHz {duty * 100:.4g}% preset {pe0} {po0}, 20 ps step", "period": T,
            "duty": duty,
            "cycles": cycles, "force": [pe0, po0], "steps": [[t_step, LOOP_STEP_PS]]}
    return case, t_step, t_end - 2 * T, (pe, po)


ACQUIRE_HEADER = "edge,t_ns,pe,po,lock_e,lock_o,lock,lol_e,lol_o"


def write_acquire(rec, path):
    """The case's trajectory as CSV (ACQUIRE_HEADER): one row per CLK8 rising edge from the
    reset's release (edge 0 the first), its time (ns from the release), the positions after
    that edge's update, and the flags read then. Raises CosimError when an edge has no valid
    code or the controller has no lol_e / lol_o output."""
    rows = [ACQUIRE_HEADER]
    for e in rec["edges"]:
        st = e.get("status", {})
        if "lol_e" not in st or "lol_o" not in st:
            raise CosimError("the controller has no lol_e / lol_o output for the trajectory")
        if e["pe"] is None or e["po"] is None:
            raise CosimError(f"no valid code at CLK8 edge {e['k']}")
        rows.append(",".join(str(x) for x in (e["k"], f"{e['t'] / 1000.0:.6f}", e["pe"], e["po"], e["lock_e"],
                                               e["lock_o"], e["lock"], st["lol_e"], st["lol_o"])))
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def phase_rows(rec, t_end):
    """The loop case's output phase error at each CLK8 edge from the reset's release to
    t_end (ps from the release; the loop bench's step): tadlo.measure.edge_phase_errors on
    the model's own edge times, as the loop bench computes the transistors'."""
    ps = 1e-12
    c8 = np.array([e["t"] for e in rec["edges"]]) * ps
    lock = [int(e["lock"] == "1") for e in rec["edges"]]
    start = measure.preset_start([e["pe"] for e in rec["edges"]], [e["po"] for e in rec["edges"]])
    return measure.edge_phase_errors(c8, np.asarray(rec["t_in"]) * ps, np.asarray(rec["rise"]) * ps,
                                     np.asarray(rec["fall"]) * ps, rec["period"] * ps, t_end * ps, lock,
                                     start)


def capture_cases(params: Params, lock, late_frac=0.25):
    """Where the input's duty acts: the force path with both lines preset late by late_frac of
    a period (FB inside the input's high phase at 50 and 80% duty, after it at 20%), at each
    duty. The bang-bang detector samples the input's level, so the fine search walks down to
    the same rising edge while FB reads high and up towards the next one while it reads low:
    a late offset comes back to its edge only within d T (41.7 ps at 20% and 4.8 GHz), and
    one step per decision reaches the next edge only if the controller's time-out allows.
    Returns the cases."""
    T = F48
    pe, po = lock
    m = int(round(late_frac * T / params.table.step_ps(pe)))
    out = []
    for d in DUTIES:
        out.append({"name": f"capture {int(d * 100)}%: even preset {pe + m} ({late_frac:.2f} T late)",
                    "period": T, "duty": d, "cycles": 2400, "force": [min(pe + m, TOP), min(po + m, TOP)],
                    "after_lock": 16})
    return out


def settle_of(rec, t_step, t_end):
    """tadlo.measure.settle_ns on the model's edge times, with the loop bench's settings."""
    ps = 1e-12
    ref = np.asarray(rec["t_in"]) * ps
    rise = np.asarray(rec["rise"]) * ps
    return measure.settle_ns(t_step * ps, ref, rise, rec["period"] * ps, t_end * ps, **SETTLE)


def lock_figures(cases, records):
    """The lock rows' figures over the lock cases: (even, odd, unlocked). even and odd are the
    worst counts of input cycles (lock_cycles) over the cases. A loop that did not lock within
    its case's run (``cycles`` input cycles, the whole of the case) counts as cycles + 1, one
    more than any lock the run could have shown, so that the row reads a figure beyond the
    run's bound rather than none; the odd loop of a case whose even loop never locked counts
    so too. unlocked lists (case name, cycles) once for each loop that did not lock, with the
    bound. Raises CosimError when cases and records do not pair up, a case has no count of
    cycles, or a case stopped before its end (an invalid code: its run bounds no lock)."""
    if len(cases) != len(records) or not records:
        raise CosimError(f"{len(records)} records for {len(cases)} lock cases")
    worst_e = worst_o = 0
    unlocked = []
    for case, rec in zip(cases, records):
        if case["name"] != rec["name"]:
            raise CosimError(f"record {rec['name']!r} for case {case['name']!r}")
        n = int(case["cycles"])
        if n < 1:
            raise CosimError(f"case {case['name']!r} has no run length")
        if rec.get("stopped"):
            raise CosimError(f"case {case['name']!r} stopped: {rec['stopped']}")
        ev, od = lock_cycles(rec)
        ev_i, od_i = cycles_int(ev), cycles_int(od)
        print(f"case {rec['name']}: even {ev_i if ev_i is not None else 'no lock'}, "
              f"odd {od_i if od_i is not None else 'no lock'} input cycles")
        if ev_i is None:
            unlocked.append((f"{rec['name']}, even loop", n))
            ev_i = n + 1
        if od_i is None:
            unlocked.append((f"{rec['name']}, odd loop", n))
            od_i = n + 1
        worst_e, worst_o = max(worst_e, ev_i), max(worst_o, od_i)
    return worst_e, worst_o, unlocked


def headroom_figures(params: Params, cases, records):
    """Each line's headroom after lock (tadlo.headroom: D(P) - D(0) below, D(top) - D(P)
    above, in ps of the line's own delay table) at the positions where the controller locked
    in the lock cases from reset, the least over the input duties at each rate: a dict
    {(line, side, rate): ps}, line 'even' or 'odd', side 'below' or 'above', rate '48' or '32'
    (GHz x 10). Raises CosimError when a case did not lock or a table gives no headroom."""
    tables = {"even": {p: params.table(p) for p in range(TOP + 1)},
              "odd": {p: params.odd_table(p) for p in range(TOP + 1)}}
    out = {}
    for case, rec in zip(cases, records):
        rate = "48" if abs(case["period"] - F48) < 1e-6 else "32" if abs(case["period"] - F32) < 1e-6 else None
        if rate is None:
            raise CosimError(f"headroom: case {case['name']} is at neither 3.2 nor 4.8 GHz")
        ev, od = lock_cycles(rec)
        if ev is None or od is None:
            raise CosimError(f"headroom: case {case['name']} did not lock both loops")
        last = rec["edges"][-1]
        for line, pos in (("even", last["pe"]), ("odd", last["po"])):
            try:
                below, above = hroom.headroom(tables[line], int(pos))
            except hroom.HeadroomError as exc:
                raise CosimError(f"headroom of the {line} line: {exc}") from None
            for side, v in (("below", below), ("above", above)):
                key = (line, side, rate)
                out[key] = min(out.get(key, v), v)
    return out


def model_bench(params: Params, build_dir=None, lock=None, pre_cycles=LOOP_PRE_CYCLES,
                post_cycles=LOOP_POST_CYCLES, preset=None, acquire=None, duty=None, acquire_phase=None):
    """Bench model: prints even_lock_cycles, odd_lock_cycles (worst of the six cases) and
    model_settle_ns (the loop's case), and writes the loop case's trajectory to ``acquire``
    and its output phase error at each CLK8 edge to the step (:func:`phase_rows`) to
    ``acquire_phase`` when given. Returns the exit status (0 when all were measured)."""
    cases = lock_cases()
    lcase, t_step, t_end, (pe, po) = loop_case(params, lock, pre_cycles, post_cycles, preset, duty)
    capture = capture_cases(params, (pe, po))
    records = run_cases(params, cases + capture + [lcase], build_dir, tag="model")
    for rec in records[len(cases):len(cases) + len(capture)]:
        ev, _ = lock_cycles(rec)
        last = rec["edges"][-1]
        st = last.get("status", {})
        when = "no lock_e" if ev is None else f"lock_e after {cycles_int(ev)} input cycles"
        print(f"{rec['name']}: {when}, last P_E = {last['pe']} "
              f"(loop equation: {pe}), err {st.get('err', '?')} cause {st.get('err_cause', '?')}")
    records = records[:len(cases)] + records[len(cases) + len(capture):]
    status = 0
    try:
        worst_e, worst_o, unlocked = lock_figures(cases, records[:-1])
    except CosimError as exc:
        print(f"FAILED lock: {str(exc).replace('=', ' ')}: even_lock_cycles and odd_lock_cycles not printed")
        status = 1
    else:
        for name, n in unlocked:
            print(f"not locked within {n} input cycles: {name} (its lock count reads {n + 1})")
        print(f"even_lock_cycles = {worst_e}")
        print(f"odd_lock_cycles = {worst_o}")
    try:
        hr = headroom_figures(params, cases, records[:len(cases)])
    except CosimError as exc:
        print(f"FAILED headroom: {str(exc).replace('=', ' ')}: the headroom figures not printed")
        status = 1
    else:
        for (line, side, rate), v in sorted(hr.items()):
            print(f"headroom_{line}_{side}_f{rate}_ps = {v:.4g}")
        print(f"headroom_min_ps = {min(hr.values()):.4g}")
    rec = records[-1]
    print(f"loop case: lock positions even {pe} odd {po}, preset {lcase['force'][0]} {lcase['force'][1]}")
    if rec.get("stopped"):
        print(f"FAILED loop case: {rec['stopped']}")
        status = 1
    ev, od = lock_cycles(rec)
    print(f"loop case: lock_e at {cycles_int(ev)}, lock_o {cycles_int(od)} input cycles later")
    if acquire:
        try:
            write_acquire(rec, acquire)
            print(f"loop case: trajectory in {acquire}")
        except CosimError as exc:
            print(f"FAILED loop case trajectory: {exc}")
            status = 1
    if acquire_phase:
        try:
            pathlib.Path(acquire_phase).parent.mkdir(parents=True, exist_ok=True)
            measure.write_phase(acquire_phase, phase_rows(rec, t_step))
            print(f"loop case: phase error per controller edge in {acquire_phase}")
        except measure.MeasureError as exc:
            print(f"FAILED loop case phase error per controller edge: {str(exc).replace('=', ' ')}")
            status = 1
    try:
        print(f"model_settle_ns = {settle_of(rec, t_step, t_end):.4f}")
    except measure.MeasureError as exc:
        print(f"FAILED model_settle_ns not measured: {str(exc).replace('=', ' ')}")
        status = 1
    return status
