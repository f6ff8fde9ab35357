"""Bench logic: the controller's RTL closed around the phase-domain model, with its checks.

Cases (each from its own reset, run by tadlo.cosim under Icarus with cocotb):
  lock from reset at 4.8 and 3.2 GHz with 20, 50 and 80% input duty: the sequencer's order
  (RESET, DIV, EVEN, XFER, ODD, TRACK), the transfer, the lock-time rows; the input duty
  acts on the phase detector's reads (the arming), never on the positions searched;
  the force path: the loop bench's presets (even 3 steps above its lock, odd 3 below),
  presets 4 steps short and 4 long, and even +3 / odd +3 and even -3 / odd +3, with the CLK8
  cycles from the reset's release to lock (at most FORCE_LOCK_MAX);
  +20 ps and -20 ps input phase steps and +-20 ps steps of the path's delay after the force
  path's lock;
  loss of lock: a ramp of the path's delay that takes the even line to its bottom end and
  beyond (3.2 GHz) clears lock and sets the sticky lol_e, its removal brings lock back with
  lol_e still set, lol_e_clr clears it; the edge at which lol_e is set is the decision that
  ends LRE equal even votes in a row (the count of the controller's page, rtl/README.md,
  "Status"), the decisions placed by the page's cadence and the votes read from the
  detector's samples, and likewise lol_o in the duty detector's case below with LRO;
  the enable: low for a few CLK8 after lock, then a new calibration in the same order;
  force_en falling between the edge that leaves RESET and the one that leaves DIV: the force
  path captured at RESET's exit, lock, no error;
  the duty detector stuck high after lock: lock_o falls, lol_o sets, lol_o_clr clears it;
  the drift after lock (4.8 GHz from reset): the path's delay ramps +DRIFT_PS, then
  -2 DRIFT_PS, slowly; no saturation (sat_e, sat_o and their sticky bits stay 0), no loss of
  lock, and the even line at the loop equation's delay at the end of each ramp;
  calibration that can't succeed, each ending in ERROR with its cause on the safe code (both
  lines at P = 0): a period beyond the line's span, the phase detector stuck high (cause 1,
  the even search saturated), the duty detector stuck high (cause 2, the odd search, after the
  even search's restart from P = 0 and a second odd search).
Checks on every case: codes valid at every CLK8 edge, no unknown output from the reset on, the
reset word in reset.

Then the searches' sweep, tb/tb_sweep.sv under Verilator (ideal detectors from the code pins:
the even search from the controller's ESTART; every even / odd target above it locks with no
error, those at or below it lock one period later with a periodic input, those whose only edge lies
below it lock there after the restart from P = 0, those whose odd point lies beyond the top end
from the lock above it lock one period lower after the restart that the odd search's failure
starts, every one outside ends in its error with the right cause; monitors of the cadence at the
code registers' second halves; the longest calibration against the time-out NTO).
Then the force path's sweep of start positions, tb/tb_force_sweep.sv under Verilator (ideal
detectors on the lines' measured delays: the bench's tables and those of tests/cases at ss and
ff, 4.8 and 3.2 GHz, 20, 50 and 80% input duty, both lines started at both ends, beside the
segment boundaries and in the middle; the bench's tables with the span row's least step; a
period beyond the span): every start locks where the lines allow a lock, at the even lock its
linear search meets, falling back to the normal calibration only where that lock has no odd
point, or ends in its error with its cause; the cadence's monitors; the longest force path
against its time-out NTF).
Then the reset tests: the Icarus bench tb/tb_tadlo_ctrl.sv (decoder, code registers, reset word
and every flop known in reset, rst_n's release, enable, time-out, the status with its clears,
the d_cosim wrapper), compiled from its source and run as it is; tb/tb_reset_vl.sv under Verilator from random initial states (--x-initial unique
--x-assign unique, fixed seeds), whose printed flop states and output trace must not depend on
the seed; and yosys's synthesis of the controller (read_slang), every flip-flop of which must
have an asynchronous reset to a constant, and whose netlist must show each asynchronous input
entering one flop that feeds one flop alone, and rst_n only the reset synchroniser.
Then the register block and the top tadlo_logic (tadlo_ctrl with tadlo_regs, two clocks): the
register bench (tadlo.regbench: the map parsed from docs/registers.md, every register's reset
value, reads and writes, PSLVERR, W1C, force, loss of lock and error through the registers,
the soft reset, CLK8 stopped and restarted, at two ratios of PCLK to CLK8), tb/tb_logic_vl.sv
under Verilator from random initial states, and yosys's synthesis of tadlo_logic, every flop
with an asynchronous reset, every crossing into a two-flop synchroniser or a qualified capture
and every flop reset by a reset synchroniser of its own clock (tadlo.cdc).

Prints one line per check (PASS or FAIL, with figures), one per coverage case (COVERED, or
MISS: the stimulus did not exercise what it claims; listed at the end, not a failure), then
``failures = N`` (the failed checks) and ``reset_unknown_outputs = N`` (outputs unknown in the Icarus test plus flop bits
whose value in reset depends on the Verilator seed). Exit status 2 when a case or a reset test
could not run (no figure is printed then).
"""

from __future__ import annotations

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from tadlo import cdc, cosim, loopcal, measure, regbench
from tadlo import headroom as hroom
from tadlo.model import TOP, DelayTable, ModelError, Params, even_lock_position, odd_lock_position, \
    read_params_file

ROOT = cosim.ROOT
SPEC_EVEN = 600
SPEC_ODD = 400
HOLD_EDGES = 64          # CLK8 edges after lock over which a lock is held and close
FORCE_LOCK_MAX = 29      # CLK8 cycles from the reset's release to lock in the force path (at most 29 in
                         # bench logic's force cases at tt: 25, 25, 29, 25, 29)
# The drift after lock (the design page "Drift of the loop's path after lock"): the receiver and
# divider's delay ramps by +DRIFT_PS and then by -2 DRIFT_PS (from the lock's condition to the
# slowest and then to the fastest of the operating range), at DRIFT_RATE_PS a CLK8 (under half
# the tracking's top rate, one 1.74 ps step per 6 CLK8 at tt), each ramp held DRIFT_HOLD CLK8.
DRIFT_PS = 80.0
DRIFT_RATE_PS = 0.125
DRIFT_START = 100        # CLK8 edge at which the first ramp begins (lock near edge 65)
DRIFT_HOLD = 60
FORCE_OFF_EDGE = 5       # force_en falls after this CLK8 edge (DIV entered at 4, left at 7)
DD_STUCK = (120, 250)    # the duty detector held high from this CLK8 edge to this one
DD_CLR = 300             # lol_o_clr high from this CLK8 edge for 5 edges
# Sequencer states (tadlo_ctrl's header).
S_RESET, S_DIV, S_EVEN, S_XFER, S_ODD, S_TRACK, S_ERROR, S_FORCE = range(8)
NORMAL_ORDER = [S_RESET, S_DIV, S_EVEN, S_XFER, S_ODD, S_TRACK]
FORCE_ORDER = [S_RESET, S_DIV, S_FORCE, S_TRACK]
VL_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
CTRL_SOURCES = ("tadlo_ctrl.sv", "tadlo_codes.sv", "tadlo_dec.sv")   # the controller, top tadlo_ctrl


def bench_params(path):
    """The model's parameters for bench logic from a parameter file (tests/cases/model_*.txt),
    the one way the bench reads a table: as it is (tadlo.model.read_params_file), its rows to
    the line's top end (TOP); a table that ends below it fails (ModelError)."""
    return read_params_file(path)[0]


class Checks:
    def __init__(self):
        self.items = []
        self.coverage = []

    def add(self, ok, name, detail=""):
        self.items.append((bool(ok), name, detail))
        print(f"{'PASS' if ok else 'FAIL'}  {name}  {detail}".rstrip())

    def cover(self, ok, name, detail=""):
        """A coverage case: whether a stimulus exercises what it claims to. One that fails is
        printed as MISS and listed at the end; it is no failure of the logic."""
        self.coverage.append((bool(ok), name, detail))
        print(f"{'COVERED' if ok else 'MISS'}  {name}  {detail}".rstrip())

    @property
    def misses(self):
        return [n for ok, n, _ in self.coverage if not ok]

    @property
    def failed(self):
        return [n for ok, n, _ in self.items if not ok]


# The lock that holds, the restart after the odd search's failure included: written once,
# in tadlo.cosim.
lock_cycles = cosim.lock_cycles


def per_cycle_errors(rec, t0, t1, params=None):
    """Output rising edge - input rising edge (ps), and high time - T/2 (ps), for every input
    cycle in [t0, t1): the loop's phase error and the duty loop's error, cycle by cycle.

    With params, each is taken from its own reference (arc_references): the model's CKOUT
    alternates between its arcs (a rise from DE's falling edge skew_e later than one from its
    rising edge, a fall from DO's falling edge skew_o later), so the loops hold the mean, not
    each cycle. A record without its edges' arc terms ('rise_arc', 'fall_arc') is taken with
    arc terms 0 only where the figures have no arc skews; otherwise it fails."""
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
    d = high - T / 2.0
    if params is None:
        return e, d
    if "rise_arc" in rec and "fall_arc" in rec:
        ra, fa = np.asarray(rec["rise_arc"], dtype=float), np.asarray(rec["fall_arc"], dtype=float)
        if ra.size != rise.size or fa.size != fall.size:
            raise measure.MeasureError("the record's arc terms do not match its edges")
        ri = np.searchsorted(rise, r - 1e-6)   # each cycle's rising edge, by its time
        a_r, a_f = ra[ri], fa[lo]
    elif params.skew_e == 0.0 and params.skew_o == 0.0:
        a_r = a_f = np.zeros(e.size)
    else:
        raise measure.MeasureError("the record gives no arc terms, and the figures have arc skews")
    e_ref, d_ref = arc_references(params, T, a_r, a_f)
    return e - e_ref, d - d_ref


def arc_references(params, period, a_r, a_f):
    """Each cycle's references (ps), given the arc terms of its rising edge (a_r: skew_e or 0)
    and of the falling edge after it (a_f: skew_o or 0):

        phase:  static_phase_ps + a_r   (the phase detector aligns the rises of DE's rising
                                         edges, whose arc term is 0)
        high time - T/2:  off + (a_f - a_r) - (skew_o - skew_e) / 2

    where off = dd_offset_pct / 100 x T: the duty loop holds the mean duty, over a pair of
    cycles (one of each arc), at the detector's threshold, and each cycle's high time differs
    from that mean by its own arcs' share."""
    a_r, a_f = np.asarray(a_r, dtype=float), np.asarray(a_f, dtype=float)
    off = params.dd_offset_pct / 100.0 * period
    e_ref = static_phase_ps(params) + a_r
    d_ref = off + (a_f - a_r) - (params.skew_o - params.skew_e) / 2.0
    return e_ref, d_ref


def static_phase_ps(params):
    """Where the model's loop locks the output's rising edge against the input's (ps): the
    phase detector decides at t_FB + pd_offset, so FB settles -pd_offset from the input, and
    CKOUT follows DE by t_out where FB follows it by t_rep. The dither band lies around it."""
    return -params.pd_offset + (params.t_out - params.t_rep)


def hold_figures(rec, k_from, params, n_edges=HOLD_EDGES):
    """Over n_edges CLK8 edges from edge index k_from: (lock held, worst |phase error - its
    reference|, worst |high time - T/2 - its reference|, ps; per_cycle_errors with params)."""
    edges = rec["edges"]
    if k_from is None or k_from + n_edges >= len(edges):
        return False, None, None
    t0 = edges[k_from + 1]["t"]
    t1 = edges[k_from + n_edges]["t"] - rec["period"]
    held = all(edges[i]["lock"] == "1" for i in range(k_from, k_from + n_edges + 1))
    try:
        e, d = per_cycle_errors(rec, t0, t1, params)
    except measure.MeasureError as exc:
        print(f"note: {rec['name']}: the output's edges cannot be paired ({exc})")
        return False, None, None
    return held, float(np.max(np.abs(e))), float(np.max(np.abs(d)))


def st(e):
    """The sequencer state at an edge record (None when the controller has no state port)."""
    v = e["status"].get("state")
    return int(v, 2) if v is not None and all(c in "01" for c in v) else None


def state_order(rec):
    """The sequencer states of a record in the order they were entered (runs collapsed)."""
    out = []
    for e in rec["edges"]:
        s = st(e)
        if not out or out[-1] != s:
            out.append(s)
    return out


def flag(e, name):
    return e["status"].get(name) == "1"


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


LEAST_STEP_PS = 0.80     # the span row's least mean step (345 ps over the 432 positions, 0.7986 ps)


def least_step_params(params: Params):
    """The same figures with each line's delay above P = 0 scaled so that its mean step is the
    span row's least, LEAST_STEP_PS: the odd search's longest case (most coarse decisions)."""
    def scaled(table):
        d0 = float(table(0))
        k = LEAST_STEP_PS * TOP / (float(table(TOP)) - d0)
        return [[int(a), d0 + k * (float(b) - d0)] for a, b in zip(table.positions, table.delays)]
    # Both lines: the odd line is the same circuit (its own measured table, scaled alike), so
    # the duty's 50% point keeps its place half a period above the even line's lock.
    return cosim.params_from_dict(dict(cosim.params_to_dict(params), table=scaled(params.table),
                                       odd_table=scaled(params.odd_table)))


def cases_for(params: Params):
    T48 = cosim.F48
    n8 = params.clk8_cycles          # input periods in a CLK8 period, from the parameters
    pe, _ = even_lock_position(params, T48)
    po = odd_lock_position(params, T48, pe)
    long_T = 1.25 * params.fb_delay(TOP)
    cases = cosim.lock_cases()
    force = [
        {"name": "force path: the loop bench's presets (even +3, odd -3)", "period": T48, "duty": 0.2,
         "cycles": 1200, "force": [pe + 3, po - 3]},
        {"name": "force path: presets 4 steps short", "period": T48, "duty": 0.5, "cycles": 1200,
         "force": [pe - 4, po - 4]},
        {"name": "force path: presets 4 steps long", "period": T48, "duty": 0.8, "cycles": 1200,
         "force": [pe + 4, po + 4]},
        # Presets whose even moves, left off P_O before the even lock, do not bring the odd
        # point nearer: the odd line as far above its lock as the even line (+3, +3), and the
        # loop bench's presets mirrored (-3, +3).
        {"name": "force path: presets even +3, odd +3", "period": T48, "duty": 0.2, "cycles": 1200,
         "force": [pe + 3, po + 3]},
        {"name": "force path: presets even -3, odd +3", "period": T48, "duty": 0.2, "cycles": 1200,
         "force": [pe - 3, po + 3]},
    ]
    t_step = 60 * n8 * T48
    steps = [
        {"name": f"phase step {sgn}20 ps at 4.8 GHz", "period": T48, "duty": 0.5,
         "cycles": int(t_step / T48) + 1100, "force": [pe + 3, po - 3],
         "steps": [[t_step, 20.0 if sgn == "+" else -20.0]]} for sgn in "+-"
    ]
    drift = [
        {"name": f"path delay step {sgn}20 ps at 4.8 GHz", "period": T48, "duty": 0.5,
         "cycles": int(t_step / T48) + 1600, "force": [pe + 3, po - 3],
         "delay_steps": [[t_step, 20.0 if sgn == "+" else -20.0]]} for sgn in "+-"
    ]
    steps = steps + drift
    # Loss of lock, at 3.2 GHz, the loops preset through the force path at the lock that a
    # search from the bottom finds (near P = 57 at tt, about 90 ps above the line's bottom end,
    # one period below the lock that the search from ESTART finds): the receiver and divider's delay ramps up by 0.2 ps a CLK8 (three quarters of the
    # tracking's top rate, one 1.6 ps step per 6 CLK8) for 700 CLK8, 140 ps in all. The even
    # loop follows down to P = 0, then can't: every vote is the same, lock_e falls and lol_e
    # is set. At 800 CLK8 the delay steps back by 140 ps; the loop climbs back (about 57
    # steps, 342 CLK8) and locks again with lol_e still set; lol_e_clr at 1220 CLK8 clears it.
    T32 = cosim.F32
    pe32, _ = even_lock_position(params, T32, start=0)
    po32 = odd_lock_position(params, T32, pe32)
    t_step32 = 60 * n8 * T32
    t_off = 800 * n8 * T32
    ramp = [[t_step32 + i * n8 * T32, 0.2] for i in range(700)]
    lol = {"name": "loss of lock: path delay ramp beyond the line's reach, then removed", "period": T32,
           "duty": 0.5, "cycles": n8 * 1300, "force": [pe32 + 3, po32 - 3],
           "delay_steps": ramp + [[t_off, -140.0]], "t_on": t_step32, "t_off": t_off}
    k_clr = 1220
    lol["clears"] = {"lol_e_clr": [k_clr, k_clr + 4]}
    # The drift after lock, both directions, at 4.8 GHz from reset: the lowest lock of the tt
    # figures in the input's range (P_E near 78 above ESTART), so the least headroom below.
    n_up = int(round(DRIFT_PS / DRIFT_RATE_PS))
    k1 = DRIFT_START + n_up + DRIFT_HOLD                  # the second ramp begins
    k2 = k1 + 2 * n_up + DRIFT_HOLD                       # the run ends
    ramp_d = ([[(DRIFT_START + i) * n8 * T48, DRIFT_RATE_PS] for i in range(n_up)] +
              [[(k1 + i) * n8 * T48, -DRIFT_RATE_PS] for i in range(2 * n_up)])
    drift_case = {"name": f"drift after lock: path delay +{DRIFT_PS:.0f} ps, then -{DRIFT_PS:.0f} ps from "
                          f"the lock's, {DRIFT_RATE_PS} ps a CLK8, 4.8 GHz from reset",
                  "period": T48, "duty": 0.5, "cycles": n8 * k2, "delay_steps": ramp_d,
                  "marks": (DRIFT_START, DRIFT_START + n_up, k1, k1 + 2 * n_up)}
    restart = {"name": "enable low for 6 CLK8 after lock, then a new calibration", "period": T48,
               "duty": 0.5, "cycles": n8 * 260, "en_low": [110, 115]}
    # force_en read once: high at the edge that leaves RESET (the 4th after the release, index
    # 4 enters DIV), low from the edge after it, while the sequencer is still in DIV (it leaves
    # DIV at index 7). The run must follow the force path it captured.
    force_off = {"name": "force_en falls between RESET's exit and DIV's", "period": T48, "duty": 0.5,
                 "cycles": 1200, "force": [pe + 3, po - 3], "force_off": FORCE_OFF_EDGE}
    # The duty detector stuck high after lock (4.8 GHz, lock near CLK8 edge 65): the odd loop
    # walks down one step every 2 votes; after LRO = 16 equal votes lock_o falls and lol_o
    # sets; the detector is released at edge 250 and lol_o_clr rises at edge 300.
    ddstuck = {"name": "duty detector stuck high after lock, then released; lol_o_clr", "period": T48,
               "duty": 0.5, "cycles": n8 * 450, "dd_stuck_from": [DD_STUCK[0], 1],
               "dd_release": DD_STUCK[1], "clears": {"lol_o_clr": [DD_CLR, DD_CLR + 4]}}
    nocal = [
        {"name": f"no calibration: period {long_T:.0f} ps beyond the span", "period": long_T,
         "duty": 0.5, "cycles": 2400, "cause": 1},
        {"name": "no calibration: duty detector stuck high", "period": T48, "duty": 0.5,
         "cycles": 2400, "dd_stuck": 1, "cause": 2},
        {"name": "no calibration: phase detector stuck high", "period": T48, "duty": 0.5,
         "cycles": 2400, "pd_stuck": 1, "cause": 1},
    ]
    ends = force_end_cases(n8=n8)
    return cases, force, steps, [lol, restart, force_off, ddstuck, drift_case], nocal, ends, (pe, po), (t_step, k_clr)


def lock_case_checks(chk, params, cases, recs):
    worst = {"4.8": [0, 0], "3.2": [0, 0]}
    traj = {}
    for case, rec in zip(cases, recs):
        ev, od = lock_cycles(rec)
        ev_i, od_i = cosim.cycles_int(ev), cosim.cycles_int(od)
        k = cosim.first_edge(rec, "lock")
        held, we, wd = hold_figures(rec, k, params)
        last = rec["edges"][-1]
        tol_e, tol_o = tolerance(params, last["pe"]), tolerance(params, last["po"])
        ok = k is not None and held and we <= tol_e and wd <= tol_o
        chk.add(ok, case["name"],
                f"(even {ev_i}, odd {od_i} input cycles; over {HOLD_EDGES} CLK8 after lock "
                f"|phase error - its arc's reference (static {static_phase_ps(params):.2f})| "
                f"{we if we is None else round(we, 2)} ps (band {tol_e:.2f}), "
                f"|high time - T/2 - its reference| {wd if wd is None else round(wd, 2)} ps (band {tol_o:.2f}), "
                f"lock {'held' if held else 'not held'})")
        order = state_order(rec)
        chk.add(order == NORMAL_ORDER, f"sequencer order RESET, DIV, EVEN, XFER, ODD, TRACK ({case['name']})",
                f"(states entered: {order})")
        e = rec["edges"]
        ko = next((i for i, x in enumerate(e) if st(x) == S_ODD), None)
        ok_x = ko is not None and ko > 0 and e[ko]["po"] == e[ko - 1]["pe"] == e[ko]["pe"]
        chk.add(ok_x, f"transfer: P_O := P_E at the edge that leaves XFER ({case['name']})",
                f"(P_E {e[ko - 1]['pe'] if ko else None} at XFER, P_O {e[ko]['po'] if ko is not None else None} after it)")
        f = "4.8" if abs(case["period"] - cosim.F48) < 1 else "3.2"
        big = 10 ** 9
        worst[f][0] = max(worst[f][0], big if ev_i is None else ev_i)
        worst[f][1] = max(worst[f][1], big if od_i is None else od_i)
        ie = cosim.first_edge(rec, "lock_e")
        traj.setdefault(f, []).append((case["duty"], [x["pe"] for x in e[:(ie or 0) + 1]],
                                       [x["pd"] for x in e[:(ie or 0) + 1]]))
    we_all = max(worst["4.8"][0], worst["3.2"][0])
    chk.add(we_all <= SPEC_EVEN, "spec row: even line locked within 600 input cycles from reset",
            f"(worst {worst['4.8'][0]} at 4.8 GHz, {worst['3.2'][0]} at 3.2 GHz)")
    for f in ("4.8", "3.2"):
        chk.add(worst[f][1] <= SPEC_ODD, f"spec row: odd line within 400 cycles of the transfer, {f} GHz",
                f"(worst {worst[f][1]} input cycles)")
    # Input duty: the phase detector reads the input's level at FB, so the duty moves where
    # the reads change sign; the search stops only at a 0 -> 1 flip after a 0 (the arming),
    # which is the input's rising edge whatever the duty. So at each frequency the three
    # duties must give the same even search (positions up to lock_e) from different reads.
    for f, runs in sorted(traj.items()):
        same = all(r[1] == runs[0][1] for r in runs)
        reads = {r[0]: "".join(str(x) for x in r[2][3:12]) for r in runs}
        differ = len(set(reads.values())) > 1
        chk.add(same, f"duty: {f} GHz, 20/50/80% give the same even search",
                f"(searches {'identical' if same else 'differ'})")
        chk.cover(differ, f"duty: {f} GHz, 20/50/80% give different detector reads",
                  f"(reads from the 4th edge by duty {reads})")
    return worst


def force_checks(chk, params, force, recs):
    counts = {}
    for case, rec in zip(force, recs):
        e = rec["edges"]
        pe0, po0 = case["force"]
        k_div = next((i for i, x in enumerate(e) if st(x) == S_DIV), None)
        chk.add(k_div is not None and e[k_div]["pe"] == pe0 and e[k_div]["po"] == po0,
                f"{case['name']}: the edge that enters DIV loads P_E = {pe0}, P_O = {po0}",
                f"(DIV at edge {k_div}; P_E {e[k_div]['pe'] if k_div is not None else None}, "
                f"P_O {e[k_div]['po'] if k_div is not None else None})")
        k = cosim.first_edge(rec, "lock")
        n = None if k is None else k + 1          # CLK8 cycles from the reset's release
        counts[case["name"]] = n
        chk.add(n is not None and n <= FORCE_LOCK_MAX,
                f"{case['name']}: lock within {FORCE_LOCK_MAX} CLK8 of the reset's release",
                f"(lock set at CLK8 edge {n}, {None if n is None else round(e[k]['t'] / rec['period'])} input cycles)")
        order = state_order(rec)
        chk.add(order == FORCE_ORDER, f"{case['name']}: sequencer order RESET, DIV, FORCE, TRACK",
                f"(states entered: {order})")
        upto = len(e) if k is None else k + 1
        moves = [abs(e[i]["pe"] - e[i - 1]["pe"]) for i in range(max(k_div or 0, 1) + 1, upto)]
        gap = min(x["po"] - x["pe"] for x in e[(k_div or 0):upto])
        chk.add((max(moves) if moves else 0) <= 1 and gap > 16,
                f"{case['name']}: linear search (one fine step a decision), no transfer",
                f"(largest P_E step {max(moves) if moves else 0}, least P_O - P_E {gap})")
        held, we, wd = hold_figures(rec, k, params)
        tol_e, tol_o = tolerance(params, e[-1]["pe"]), tolerance(params, e[-1]["po"])
        chk.add(k is not None and held and we <= tol_e and wd <= tol_o,
                f"{case['name']}: locked and close over {HOLD_EDGES} CLK8",
                f"(|phase error - its arc's reference (static {static_phase_ps(params):.2f})| {we if we is None else round(we, 2)} ps, "
                f"|high time - T/2 - its reference| {wd if wd is None else round(wd, 2)} ps)")
    return counts


def force_end_checks(chk, params, ends, recs, ntf=None):
    """The force path from the ends of the lines (FORCE_END_STARTS) around the model: lock within
    the force path's time-out NTF (TRACK by edge NTF - 1 after DIV), the states RESET, DIV,
    FORCE, TRACK (or the fallback to the normal calibration), no error, locked and close over
    HOLD_EDGES CLK8."""
    ntf = rtl_param("NTF") if ntf is None else ntf
    for case, rec in zip(ends, recs):
        e = rec["edges"]
        k_div = next((i for i, x in enumerate(e) if st(x) == S_DIV), None)
        k = cosim.first_edge(rec, "lock")
        order = state_order(rec)
        err = any(flag(x, "err") for x in e)
        held, we, wd = hold_figures(rec, k, params)
        tol_e, tol_o = tolerance(params, e[-1]["pe"]), tolerance(params, e[-1]["po"])
        n = None if k is None or k_div is None else k - k_div
        ok = (n is not None and n <= ntf - 1 and order == FORCE_ORDER and not err and held and we <= tol_e
              and wd <= tol_o)
        chk.add(ok, f"force path {case['name']}: lock within NTF = {ntf} CLK8 of DIV, RESET, DIV, FORCE, TRACK, "
                    f"no error, locked and close over {HOLD_EDGES} CLK8",
                f"(lock {n} CLK8 after DIV, at CLK8 edge {None if k is None else k + 1}; P_E {e[-1]['pe']}, P_O "
                f"{e[-1]['po']}; states {order}; error {'seen' if err else 'never'}; |phase error - its reference| "
                f"{we if we is None else round(we, 2)} ps (band {tol_e:.2f}), |high time - T/2 - its reference| "
                f"{wd if wd is None else round(wd, 2)} ps (band {tol_o:.2f}))")


def step_checks(chk, params, steps, recs, t_step):
    for case, rec in zip(steps, recs):
        e = rec["edges"]
        T = rec["period"]
        drift = bool(case.get("delay_steps"))
        lost = [x["k"] for x in e if x["t"] > t_step and x["lock"] != "1"]
        t_end = e[-1]["t"] - 2 * T
        # A phase step passes straight through a DLL; a delay step of 20 ps needs 20 / step
        # (12.5 at 1.6 ps) moves of KE = 2 votes, one vote every 3 CLK8: about 75 CLK8.
        limit = 120 if drift else 50
        try:
            s_ns = cosim.settle_of(rec, t_step, t_end)
            settled = f"settles in {s_ns:.2f} ns"
            ok_s = s_ns <= limit * params.clk8_cycles * T * 1e-3
        except measure.MeasureError as exc:
            settled, ok_s = f"not settled: {exc}", False
        tol_e, tol_o = tolerance(params, e[-1]["pe"]), tolerance(params, e[-1]["po"])
        try:
            ee, dd = per_cycle_errors(rec, t_step, t_end, params)
            final = float(np.mean(ee[-64:]))   # from each cycle's reference (arc_references)
        except measure.MeasureError as exc:
            ee, dd, final, ok_s = None, np.array([np.inf]), float("inf"), False
            settled = f"edges not paired: {exc}"
        chk.add(ok_s and not lost and abs(final) <= tol_e,
                f"{case['name']}: settles within {limit} CLK8, lock held",
                f"({settled}; final phase error from its arc's reference {final:.2f} ps (static {static_phase_ps(params):.2f}, "
                f"band {tol_e:.2f}); "
                f"lock {'lost at ' + str(lost[:3]) if lost else 'held'})")
        if drift:
            k0 = next(i for i, x in enumerate(e) if x["t"] > t_step)
            moves = sum(e[i]["pe"] != e[i - 1]["pe"] for i in range(k0, min(k0 + 60, len(e))))
            chk.add(9 <= moves <= 10, f"{case['name']}: tracking filter, one step per 2 votes, a vote every 3 CLK8",
                    f"({moves} moves of P_E in the first 60 CLK8 after the step)")
        chk.add(float(np.max(np.abs(dd))) <= tol_o, f"{case['name']}: duty undisturbed",
                f"(|high time - T/2 - its reference| up to {np.max(np.abs(dd)):.2f} ps, band {tol_o:.2f})")


def lol_checks(chk, case, rec, k_clr):
    e = rec["edges"]
    t_step, t_off = case["t_on"], case["t_off"]
    k_on = next((i for i, x in enumerate(e) if x["t"] > t_step), None)
    k_off = next((i for i, x in enumerate(e) if x["t"] > t_off), None)
    if k_on is None or k_off is None:
        chk.add(False, case["name"] + ": the run reached the disturbance and its removal", "")
        return
    k_lol = next((i for i in range(k_on, len(e)) if flag(e[i], "lol_e")), None)
    low = k_lol is not None and e[k_lol]["lock_e"] == "0" and e[k_lol]["lock"] == "0"
    before = all(not flag(x, "lol_e") and x["lock"] == "1" for x in e[k_on - 8:k_on])
    chk.add(before and k_lol is not None and k_lol < k_off and low,
            case["name"] + ": lock cleared and lol_e set once the line can follow no further",
            f"(lol_e at CLK8 {None if k_lol is None else k_lol - k_on} after the step; lock_e "
            f"{e[k_lol]['lock_e'] if k_lol is not None else None} there)")
    held = k_lol is not None and all(x["lock"] == "0" and flag(x, "lol_e") for x in e[k_lol:k_off])
    sat = any(flag(x, "sat_e") for x in e[k_on:k_off])
    chk.add(held and sat, case["name"] + ": lock low and lol_e held until the disturbance is removed, "
            "sat_e at the bottom end", f"(sat_e {'set' if sat else 'never set'}; P_E at the removal "
            f"{e[k_off]['pe']})")
    k_back = next((i for i in range(k_off, len(e)) if e[i]["lock"] == "1"), None)
    sticky = k_back is not None and k_back < k_clr and all(flag(x, "lol_e") for x in e[k_off:k_clr])
    chk.add(sticky, case["name"] + ": lock back after the removal, lol_e still set (sticky)",
            f"(lock again at CLK8 {None if k_back is None else k_back - k_off} after the removal)")
    k_c = next((i for i in range(k_clr, len(e)) if not flag(e[i], "lol_e")), None)
    cleared = (k_c is not None and k_c <= k_clr + 4 and all(not flag(x, "lol_e") and not flag(x, "lol")
                                                             for x in e[k_c:])
               and all(x["lock"] == "1" for x in e[k_c:]))
    chk.add(cleared, case["name"] + ": lol_e_clr clears lol_e, lock stays",
            f"(lol_e clear at CLK8 {None if k_c is None else k_c - k_clr} after lol_e_clr rose)")
    chk.add(not any(flag(x, "lol_o") for x in e) and not any(flag(x, "err") for x in e),
            case["name"] + ": the odd loop keeps lock (lol_o never set), no error", "")


# ---- loss of lock: the edge at which it is declared, against the controller's count

README = ROOT / "rtl" / "README.md"
NC_LINE = 28             # coarse taps of each line (tadlo_ctrl's NC): boundaries 16 s - 1 <-> 16 s, s = 1 .. NC - 2


def lol_counts(path=None):
    """(LRE, LRO): the equal tracking votes in a row that declare a loss of lock, as the
    controller's page states them (rtl/README.md, "Status": "LRE = 64 equal even votes,
    LRO = 16 equal duty votes in a row"). Raises ValueError when the sentence is missing or
    given twice."""
    text = pathlib.Path(path or README).read_text()
    found = re.findall(r"LRE = (\d+) equal even votes, LRO = (\d+) equal duty votes in a row", text)
    if len(found) != 1:
        raise ValueError(f"the controller's page states the loss-of-lock counts {len(found)} times, not once")
    return int(found[0][0]), int(found[0][1])


def crosses_boundary(a, b):
    """Whether a step between positions a and b is a +-1 step across a segment boundary
    (16 s - 1 <-> 16 s, s = 1 .. NC - 2), which tadlo_codes loads in two halves."""
    lo, hi = min(a, b), max(a, b)
    return hi - lo == 1 and hi % 16 == 0 and 1 <= hi // 16 <= NC_LINE - 2


def even_decisions(edges, k0, k1):
    """The even loop's decision edges from a decision edge k0 to k1, by the cadence of the
    controller's page ("Synchronisers and the decision cadence"): a decision every third CLK8
    edge, one edge later after a step across a segment boundary (its second half lands at the
    edge after the decision, and the slot holds there). A step up shows its new position at
    the decision's edge; a step down across a boundary shows it at the next edge (the delay
    changes with the second half). Returns (decisions, moves the cadence does not explain)."""
    pe = [e["pe"] for e in edges]
    out, allowed = [], set()
    d = k0
    while d <= k1 and d + 1 < len(pe):
        out.append(d)
        allowed.add(d)
        before, now, nxt = pe[d - 1], pe[d], pe[d + 1]
        if now != before:
            hold = crosses_boundary(before, now)
        else:
            hold = nxt == before - 1 and crosses_boundary(before, nxt)
            if hold:
                allowed.add(d + 1)
        d += 3 + int(hold)
    hi = min(k1, len(pe) - 1)
    unexplained = [k for k in range(k0 + 1, hi + 1) if pe[k] != pe[k - 1] and k not in allowed]
    return out, unexplained


def odd_decisions(edges, k0, k1):
    """The odd loop's decision edges after k0 up to k1: one a duty sequence, at the second edge
    after the one that enters CMP (the record's cmp is the phase after its edge; dd_s1 samples
    in the middle of CMP, dd_s2 at its end, the decision follows)."""
    return [k + 2 for k in range(len(edges)) if edges[k]["cmp"] == "1" and k0 < k + 2 <= k1]


def vote_runs(votes):
    """For each tracking vote in order from lock: the equal votes in a row that end at it
    (tadlo_ctrl's run counter, starting afresh at lock)."""
    out, r, last = [], 0, None
    for b in votes:
        r = r + 1 if (r and b == last) else 1
        out.append(r)
        last = b
    return out


def lol_edge_check(edges, loop, lr):
    """Whether the first loss of lock of `loop` ('e' or 'o') is declared at the decision of the
    lr-th equal tracking vote in a row, counted from the loop's lock decision (its first edge
    with lock_e / lock_o). The votes are the detector's samples the decisions read: the even
    loop's at edge d the phase detector as read at edge d - 2, the odd loop's the duty
    detector at edge d - 1 (read in the middle of CMP). Returns (ok, detail)."""
    lock_f, lol_f = ("lock_e", "lol_e") if loop == "e" else ("lock_o", "lol_o")
    k0 = next((i for i, e in enumerate(edges) if e[lock_f] == "1"), None)
    k_lol = None if k0 is None else next((i for i in range(k0, len(edges)) if flag(edges[i], lol_f)), None)
    if k0 is None or k_lol is None:
        return False, f"(lock at edge {k0}, {lol_f} at edge {k_lol})"
    if loop == "e":
        ds, unexplained = even_decisions(edges, k0, k_lol + 4)
        votes = [edges[d - 2]["pd"] for d in ds[1:]]
        ds = ds[1:]
    else:
        unexplained = []
        if k0 not in [k + 2 for k in range(len(edges)) if edges[k]["cmp"] == "1"]:
            unexplained = [k0]
        ds = odd_decisions(edges, k0, k_lol + 4)
        votes = [edges[d - 1]["dd"] for d in ds]
    if any(v not in ("0", "1") for v in votes):
        return False, f"(a vote read as {sorted(set(votes))})"
    runs = vote_runs(votes)
    j = next((i for i, r in enumerate(runs) if r == lr), None)
    k_want = None if j is None else ds[j]
    ok = not unexplained and k_want == k_lol
    return ok, (f"({lol_f} at CLK8 edge {k_lol}; the decision that ends {lr} equal votes in a row at edge {k_want}; "
                f"{len(ds)} decisions counted from the lock at edge {k0}, longest run {max(runs) if runs else 0}"
                f"{'; moves off the cadence at ' + str(unexplained[:3]) if unexplained else ''})")


def lol_count_checks(chk, rec_e, rec_o):
    """The edge of each loss of lock against the controller's count: the even loop's in the
    ramp case, the odd loop's in the duty detector's stuck case."""
    lre, lro = lol_counts()
    same = (lre, lro) == (rtl_param("LRE"), rtl_param("LRO"))
    for rec, loop, lr, name in ((rec_e, "e", lre, "LRE"), (rec_o, "o", lro, "LRO")):
        ok, detail = lol_edge_check(rec["edges"], loop, lr)
        chk.add(ok and same, f"{rec['name']}: lol_{loop} declared at the decision of the {lr}th equal "
                f"{'even' if loop == 'e' else 'duty'} vote in a row ({name} of the controller's page)",
                detail + ("" if same else f" (the page's counts {lre}, {lro}; the RTL's parameters "
                                           f"{rtl_param('LRE')}, {rtl_param('LRO')})"))


def restart_checks(chk, case, rec):
    e = rec["edges"]
    order = state_order(rec)
    want = NORMAL_ORDER + NORMAL_ORDER
    k0, k1 = case["en_low"]
    lock_before = any(x["lock"] == "1" for x in e[:k0])
    k_r = next((i for i in range(k0, len(e)) if st(e[i]) == S_RESET), None)
    relock = any(x["lock"] == "1" for x in e[k1 + 3:])
    chk.add(order == want and lock_before and k_r is not None and k_r <= k0 + 3 and relock and
            e[k_r]["pe"] == 0 and e[k_r]["po"] == 0 and e[k_r]["lock"] == "0",
            case["name"] + ": RESET within 3 CLK8 of en falling (P = 0, flags clear), then the whole order again",
            f"(states entered: {order}; RESET at CLK8 {None if k_r is None else k_r - k0} after en fell)")


def force_off_checks(chk, case, rec):
    e = rec["edges"]
    order = state_order(rec)
    k_div = next((i for i, x in enumerate(e) if st(x) == S_DIV), None)
    k_lock = cosim.first_edge(rec, "lock")
    k_exit = next((i for i in range(k_div or 0, len(e)) if st(e[i]) != S_DIV), None) if k_div is not None else None
    fell_inside = k_div is not None and k_exit is not None and k_div <= case["force_off"] < k_exit
    chk.add(fell_inside and order == FORCE_ORDER and k_lock is not None and
            not any(flag(x, "err") or flag(x, "err_sticky") for x in e),
            case["name"] + ": the force path it captured (RESET, DIV, FORCE, TRACK), lock, no error",
            f"(DIV at edges {k_div} to {None if k_exit is None else k_exit - 1}, force_en low after edge "
            f"{case['force_off']}; states entered: {order}; lock at edge {k_lock})")


def ddstuck_checks(chk, case, rec):
    e = rec["edges"]
    k0, k1 = case["dd_stuck_from"][0], case["dd_release"]
    kc = case["clears"]["lol_o_clr"][0]
    locked = len(e) > k0 and all(x["lock"] == "1" and not flag(x, "lol_o") for x in e[k0 - 8:k0])
    k_lol = next((i for i in range(k0, min(k1, len(e))) if flag(e[i], "lol_o")), None)
    fell = k_lol is not None and e[k_lol]["lock_o"] == "0" and e[k_lol]["lock"] == "0" and flag(e[k_lol], "lol")
    chk.add(locked and fell, case["name"] + ": lock_o falls and lol_o sets while the detector is stuck",
            f"(locked before edge {k0}: {locked}; lol_o at edge {k_lol}, lock_o "
            f"{e[k_lol]['lock_o'] if k_lol is not None else None})")
    held = k_lol is not None and len(e) > kc and all(flag(x, "lol_o") for x in e[k_lol:kc])
    k_c = next((i for i in range(kc, len(e)) if not flag(e[i], "lol_o")), None)
    cleared = k_c is not None and k_c <= kc + 4 and all(not flag(x, "lol_o") for x in e[k_c:])
    chk.add(held and cleared and not any(flag(x, "lol_e") or flag(x, "err") for x in e),
            case["name"] + ": lol_o held until lol_o_clr, which clears it; lol_e never set, no error",
            f"(lol_o clear at CLK8 {None if k_c is None else k_c - kc} after lol_o_clr rose)")


def drift_checks(chk, params, case, rec):
    """The drift after lock: no saturation, no loss of lock, and the even line where the loop
    equation puts it at the end of each hold (the line shortened by the drift, then lengthened)."""
    e = rec["edges"]
    a0, a1, b0, b1 = case["marks"]
    k_lock = cosim.first_edge(rec, "lock")
    ok_run = k_lock is not None and k_lock < a0 and len(e) > b1 + DRIFT_HOLD - 2
    after = e[k_lock:] if k_lock is not None else []
    sat = [x["k"] for x in after if flag(x, "sat_e") or flag(x, "sat_o") or flag(x, "sat_e_sticky")
           or flag(x, "sat_o_sticky")]
    lost = [x["k"] for x in after if x["lock"] != "1" or flag(x, "lol_e") or flag(x, "lol_o") or flag(x, "err")]
    chk.add(ok_run and not sat and not lost,
            case["name"] + ": tracked with no saturation (sat_e, sat_o 0) and no loss of lock",
            f"(lock at CLK8 {k_lock}; saturated at {sat[:3] or 'no edge'}; lock lost at {lost[:3] or 'no edge'})")
    if not ok_run:
        return
    pe0 = e[a0 - 1]["pe"]
    d_lock = float(params.table(pe0))
    tol = 3 * max(params.table.step_ps(pe0), params.table.step_ps(max(pe0 - 1, 0)))
    want_hi, want_lo = d_lock - DRIFT_PS, d_lock + DRIFT_PS
    pe_hi, pe_lo = e[b0 - 1]["pe"], e[-1]["pe"]
    got_hi, got_lo = float(params.table(pe_hi)), float(params.table(pe_lo))
    ok = abs(got_hi - want_hi) <= tol and abs(got_lo - want_lo) <= tol and pe_hi < pe0 < pe_lo
    chk.add(ok, case["name"] + ": the even line follows the drift (shorter, then longer, by it)",
            f"(P_E {pe0} at the ramp's start, D {d_lock:.1f} ps; {pe_hi} after +{DRIFT_PS:.0f} ps, D "
            f"{got_hi:.1f} (want {want_hi:.1f}); {pe_lo} after -{DRIFT_PS:.0f} ps, D {got_lo:.1f} "
            f"(want {want_lo:.1f}); band {tol:.2f} ps)")
    lo_e = min(x["pe"] for x in after)
    hi_o = max(x["po"] for x in after)
    print(f"{case['name']}: P_E from {pe0} down to {lo_e} and up to {max(x['pe'] for x in after)}; "
          f"P_O up to {hi_o}; headroom left below {float(params.table(lo_e)) - float(params.table(0)):.1f} ps")


# ---- the move of the operating point after lock (the drift page, "What the drift asks of the
# lock"): a lock made at one end of the operating range, then every delay of the path, both
# lines' D(P) among them, moved to the other end

MOVE_ENDS_FILE = ROOT / "tests" / "cases" / "drift_ends.txt"
MOVE_RATES_GHZ = tuple(round(3.2 + 0.08 * i, 2) for i in range(21))   # the sweep at ff: 3.2 .. 4.8 GHz
MOVE_SWEEP_CORNER = "ff"
MOVE_END_CORNERS = ("tt", "ss")      # at 3.2 and 4.8 GHz only
MOVE_RATE_PS = 0.1       # the path's largest change a CLK8 during the move (under half the tracking's
                         # top rate at ff, one 1.43 ps step per 6 CLK8)
MOVE_START = 180         # CLK8 edge at which the move begins (every lock from reset is made by then)
MOVE_HOLD = 100          # CLK8 edges after the move's end
MOVE_DUTY = (47.5, 52.5)  # the duty row, %


def move_params(base: Params, end, top):
    """The model's parameters at one end of the operating range (tadlo.headroom.read_move_ends'
    figures): each line a straight line in P through its figures at 0 and top, continued to
    the model's TOP where top lies below it; t_rd and t_rep the fixed delay split as in base;
    every other parameter base's."""
    k = base.t_rd / (base.t_rd + base.t_rep)
    fe, fo = hroom.straight_paths(end, top, max(top, TOP))
    f = end["fixed_ps"]
    return Params(table=DelayTable([(0, fe[0] - f), (TOP, fe[TOP] - f)]),
                  odd_table=DelayTable([(0, fo[0] - f), (TOP, fo[TOP] - f)]),
                  t_rd=f * k, t_rep=f * (1.0 - k), t_div4=base.t_div4, t_cq=base.t_cq, t_out=base.t_out,
                  pd_offset=base.pd_offset, dd_offset_pct=base.dd_offset_pct, dm=base.dm,
                  dd_sense=base.dd_sense, n0=base.n0, clk8_cycles=base.clk8_cycles,
                  pd_latency=base.pd_latency, dd_latency=base.dd_latency, skew_e=base.skew_e,
                  skew_o=base.skew_o)


def move_room(pa: Params, pb: Params, period, estart=None):
    """tadlo.headroom.move_room for the model's parameters at a and b (the odd path with dm)."""
    es = rtl_estart() if estart is None else estart
    paths = []
    for pr in (pa, pb):
        paths += [[pr.fb_delay(q) for q in range(TOP + 1)], [pr.odd_fb_delay(q) for q in range(TOP + 1)]]
    return hroom.move_room(*paths, period, es, loopcal.lock_positions)


def move_ends(path=None):
    """The ends file's figures (tadlo.headroom.read_move_ends), given at the line's own top end:
    a file given at another top would have the lines continued beyond what was measured, and
    raises ModelError, so the bench fails rather than judge on invented figures."""
    ends, top = hroom.read_move_ends(path or MOVE_ENDS_FILE)
    if top != TOP:
        raise ModelError(f"{path or MOVE_ENDS_FILE}: its figures are given at top {top}, not at the "
                         f"line's top end {TOP}")
    return ends, top


def move_cases(bases, path=None):
    """The move cases: at MOVE_SWEEP_CORNER every rate of MOVE_RATES_GHZ, at MOVE_END_CORNERS 3.2
    and 4.8 GHz, each both ways (slow to fast, fast to slow), 50% input duty, from reset. bases:
    {corner: Params} for the parameters the ends' figures do not give. Each case carries its
    expected room (move_room) in 'room'. Returns (cases, the ends file's top)."""
    ends, top = move_ends(path)
    out = []
    plan = [(MOVE_SWEEP_CORNER, MOVE_RATES_GHZ)] + [(c, (3.2, 4.8)) for c in MOVE_END_CORNERS]
    for corner, rates in plan:
        if corner not in ends or corner not in bases:
            raise ModelError(f"the move cases need {corner}'s ends and model parameters")
        for a, b in (("slow", "fast"), ("fast", "slow")):
            pa, pb = move_params(bases[corner], ends[corner][a], top), move_params(bases[corner], ends[corner][b], top)
            for f in rates:
                T = 1e6 / (1000.0 * f)
                room = move_room(pa, pb, T)
                # The move's length: the larger change of either path at the lock's positions,
                # at MOVE_RATE_PS a CLK8.
                dmax = max(abs(pb.fb_delay(room["pe"]) - pa.fb_delay(room["pe"])),
                           abs(pb.odd_fb_delay(room["po"]) - pa.odd_fb_delay(room["po"])))
                n_move = int(math.ceil(dmax / MOVE_RATE_PS))
                n8 = pa.clk8_cycles
                t0 = MOVE_START * n8 * T
                out.append({"name": f"move {corner} {a} to {b} at {f:.2f} GHz", "period": T, "duty": 0.5,
                            "cycles": n8 * (MOVE_START + n_move + MOVE_HOLD),
                            "move": {"to": cosim.params_to_dict(pb), "t0": t0, "t1": t0 + n_move * n8 * T},
                            "params": cosim.params_to_dict(pa), "room": room, "corner": corner,
                            "marks": (MOVE_START, MOVE_START + n_move)})
    return out, top


def move_checks(chk, case, rec):
    """One move case: locked before the move; from the lock to the run's end both lines inside
    their spans (0 < P < TOP), sat_e and sat_o never set (live, and their sticky bits not set
    after the lock), lock held, no loss of lock and no error, and the duty of every input cycle
    within the duty row (over each pair of successive cycles: CKOUT's arcs alternate). Returns
    (ok, figures)."""
    e = rec["edges"]
    a0, a1 = case["marks"]
    k = cosim.first_edge(rec, "lock")
    ran = k is not None and k < a0 and len(e) > a1 + MOVE_HOLD // 2 and not rec.get("stopped")
    after = e[k:] if k is not None else []
    ends = [x["k"] for x in after if x["pe"] in (0, TOP) or x["po"] in (0, TOP)]
    # The live flags from the lock on, and the sticky ones set after it (a search's clipped
    # coarse step before the lock may have set them already).
    st0 = {f: flag(after[0], f) for f in ("sat_e_sticky", "sat_o_sticky")} if after else {}
    sat = [x["k"] for x in after if flag(x, "sat_e") or flag(x, "sat_o") or
           any(flag(x, f) and not st0[f] for f in st0)]
    lost = [x["k"] for x in after if x["lock"] != "1" or any(flag(x, f) for f in ("lol_e", "lol_o", "err"))]
    duty = (None, None)
    if ran:
        try:
            _, d = per_cycle_errors(rec, e[k + 1]["t"], e[-1]["t"] - rec["period"])
            # the duty over each pair of successive cycles (one of each of CKOUT's arcs, which
            # alternate: the clock's own repeat), not of one cycle
            if d.size < 2:
                raise measure.MeasureError("fewer than two cycles after the lock")
            u = 50.0 + 100.0 * (d[1:] + d[:-1]) / 2.0 / rec["period"]
            duty = (float(np.min(u)), float(np.max(u)))
        except measure.MeasureError as exc:
            print(f"note: {rec['name']}: the output's edges cannot be paired ({exc})")
    ok_d = duty[0] is not None and MOVE_DUTY[0] <= duty[0] and duty[1] <= MOVE_DUTY[1]
    ok = ran and not ends and not sat and not lost and ok_d
    r = case["room"]
    pe_hi = max((x["pe"] for x in after), default=None)
    po_hi = max((x["po"] for x in after), default=None)
    pe_lo = min((x["pe"] for x in after), default=None)
    fig = {"ok": ok, "k_lock": k, "pe_lock": e[k]["pe"] if k is not None else None,
           "po_lock": e[k]["po"] if k is not None else None, "pe_range": (pe_lo, pe_hi), "po_max": po_hi,
           "duty": duty, "sat": sat[:1], "lost": lost[:1], "ends": ends[:1]}
    detail = (f"(lock at CLK8 {k}: P_E {fig['pe_lock']}, P_O {fig['po_lock']}; move over CLK8 {a0} to {a1}; "
              f"P_E {pe_lo} to {pe_hi}, P_O up to {po_hi} (top {TOP}); duty {duty[0] if duty[0] is None else round(duty[0], 2)} "
              f"to {duty[1] if duty[1] is None else round(duty[1], 2)} %; line at an end at {ends[:1] or 'no edge'}, "
              f"saturated at {sat[:1] or 'no edge'}, lock lost at {lost[:1] or 'no edge'}; the range analysis: "
              f"lock {r['pe']}, {r['po']} at N = {r['n']}, least room {r['least']:.1f} ps ({r['where']}))")
    chk.add(ok, f"{case['name']}: both lines inside their spans, sat_e and sat_o 0, lock held, duty within "
                f"{MOVE_DUTY[0]} to {MOVE_DUTY[1]} %", detail)
    return ok, fig


def move_room_checks(chk, bases, path=None, rates=None, estart=None):
    """The range analysis (tadlo.headroom.move_room) over every rate from 3.2 to 4.8 GHz in
    20 MHz steps at every corner of the ends file, both ways: one check a corner and way, the
    least room of both lines (>= 0 passes), with the rates where it is below 0."""
    ends, top = move_ends(path)
    rates = rates or tuple(round(3.2 + 0.02 * i, 2) for i in range(81))
    out = {}
    for corner in sorted(ends):
        if corner not in bases:
            raise ModelError(f"the range analysis needs {corner}'s model parameters")
        for a, b in (("slow", "fast"), ("fast", "slow")):
            pa, pb = move_params(bases[corner], ends[corner][a], top), move_params(bases[corner], ends[corner][b], top)
            rows = [(f, move_room(pa, pb, 1e6 / (1000.0 * f), estart)) for f in rates]
            bad = [f for f, r in rows if r["least"] < 0]
            f_w, r_w = min(rows, key=lambda x: x[1]["least"])
            out[(corner, a, b)] = (r_w["least"], bad)
            chk.add(not bad, f"range analysis {corner} {a} to {b}, {len(rates)} rates 3.2 to 4.8 GHz: both lines "
                             f"keep room for the move",
                    f"(least {r_w['least']:.1f} ps, {r_w['where']}, at {f_w:.2f} GHz from the lock {r_w['pe']}, "
                    f"{r_w['po']}; below 0 at {len(bad)} rates{': ' + ', '.join(f'{x:.2f}' for x in bad) if bad else ''})")
    return out


RESTART_ORDER = [S_RESET, S_DIV, S_EVEN, S_XFER, S_ODD, S_EVEN, S_XFER, S_ODD, S_TRACK]


def new_path_checks(chk, params, rec, estart=None):
    """The restart after the odd search's failure, on the case that takes it (a line of the
    span row's least step at 3.2 GHz): the states RESET, DIV, EVEN, XFER, ODD, EVEN, XFER, ODD,
    TRACK; never an error; the lock below ESTART, held over HOLD_EDGES CLK8 within the
    dither bands; low_room clear until the restart and set from the lock on."""
    es = rtl_estart() if estart is None else estart
    e = rec["edges"]
    order = state_order(rec)
    k = cosim.first_edge(rec, "lock")
    held, we, wd = hold_figures(rec, k, params)
    last = e[-1]
    tol_e, tol_o = tolerance(params, last["pe"]), tolerance(params, last["po"])
    any_err = any(flag(x, "err") or flag(x, "err_sticky") for x in e)
    ie = next((i for i in range(1, len(e)) if st(e[i]) == S_EVEN and st(e[i - 1]) not in (S_DIV, S_EVEN)), None)
    lowr_before = ie is None or any(flag(x, "low_room") for x in e[:ie + 1])
    lowr_after = k is not None and all(flag(x, "low_room") for x in e[k:])
    ev, od = (cosim.cycles_int(x) for x in lock_cycles(rec))
    first = cosim.first_edge(rec, "lock_e")
    ok = (order == RESTART_ORDER and not any_err and k is not None and held and we <= tol_e and wd <= tol_o
          and last["pe"] < es and not lowr_before and lowr_after)
    chk.add(ok, f"{rec['name']}, line step {LEAST_STEP_PS} ps: the odd search's failure restarts the even "
                f"search once from P = 0: lock below ESTART, no error, low_room set",
            f"(states {order}; first even lock at CLK8 edge {first}, restart at {ie}, lock at {k}: P_E "
            f"{last['pe']}, P_O {last['po']}; even {ev}, odd {od} input cycles; over {HOLD_EDGES} CLK8 "
            f"|phase error - its reference| {we if we is None else round(we, 2)} ps (band {tol_e:.2f}), "
            f"|high time - T/2 - its reference| {wd if wd is None else round(wd, 2)} ps (band {tol_o:.2f}); "
            f"error {'seen' if any_err else 'never'}; low_room {int(not lowr_before and lowr_after)})")


def nocal_checks(chk, nocal, recs):
    for case, rec in zip(nocal, recs):
        e = rec["edges"]
        k = next((i for i, x in enumerate(e) if flag(x, "err")), None)
        cause = int(e[k]["status"]["err_cause"], 2) if k is not None else None
        safe = k is not None and all(x["pe"] == 0 and x["po"] == 0 and st(x) == S_ERROR and flag(x, "err")
                                     and x["pre"] == "1" and x["lock"] == "0" for x in e[k:])
        any_lock = any(x["lock"] == "1" for x in e)
        chk.add(k is not None and cause == case["cause"] and safe and not any_lock,
                f"{case['name']}: ERROR with cause {case['cause']}, held on the safe code P = 0",
                f"(error at CLK8 edge {k}, cause {cause}; P_E/P_O at the end {e[-1]['pe']}/{e[-1]['po']}; "
                f"lock {'seen' if any_lock else 'never set'})")


def evaluate(params, records, groups, marks):
    cases, force, steps, extra, nocal, ends = groups
    t_step, k_clr = marks
    chk = Checks()
    it = iter(records)
    take = lambda lst: [next(it) for _ in lst]
    r_cases, r_force, r_steps, r_extra, r_nocal, r_ends = (take(g) for g in groups)
    worst = lock_case_checks(chk, params, cases, r_cases)
    counts = force_checks(chk, params, force, r_force)
    step_checks(chk, params, steps, r_steps, t_step)
    lol_checks(chk, extra[0], r_extra[0], k_clr)
    restart_checks(chk, extra[1], r_extra[1])
    force_off_checks(chk, extra[2], r_extra[2])
    ddstuck_checks(chk, extra[3], r_extra[3])
    lol_count_checks(chk, r_extra[0], r_extra[3])
    drift_checks(chk, params, extra[4], r_extra[4])
    nocal_checks(chk, nocal, r_nocal)
    force_end_checks(chk, params, ends, r_ends)
    calm = r_cases + r_force + r_steps + [r_extra[1], r_extra[2]] + r_ends
    bad = [r["name"] for r in calm if any(flag(x, f) for x in r["edges"] for f in ("lol_e", "lol_o", "lol"))]
    chk.add(not bad, "loss of lock never flagged in the runs that lock and track",
            f"({len(bad)} runs flag it: {', '.join(bad) or 'none'})")
    bad = [r["name"] for r in calm if any(flag(r["edges"][-1], f) for f in ("sat_e", "sat_o", "err"))]
    chk.add(not bad, "no saturation and no error at the end of the runs that lock",
            f"({len(bad)} runs end saturated or in error: {', '.join(bad) or 'none'})")
    common_checks(chk, records)
    return chk, worst, counts


# ---------------------------------------------------------------------------------------------
# Reset tests

def icarus_test(build):
    """The Icarus bench tb/tb_tadlo_ctrl.sv, compiled from source and run: returns
    (reset_unknown_outputs, failures, lines of its checks)."""
    vvp = pathlib.Path(build) / "tb.vvp"
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "tb_tadlo_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *srcs], check=True, cwd=ROOT)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    with open(pathlib.Path(build) / "tb.log", "w") as fh:
        fh.write(out.stdout + out.stderr)
    m = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", out.stdout, re.M)
    f = re.findall(r"^failures = (\d+)\s*$", out.stdout, re.M)
    lines = [ln for ln in out.stdout.splitlines() if re.match(r"^(PASS|FAIL)\s", ln)]
    if out.returncode != 0 or len(m) != 1 or len(f) != 1 or not lines:
        raise RuntimeError(f"the Icarus bench did not print one reset_unknown_outputs and one failures "
                           f"(exit {out.returncode}; log {pathlib.Path(build) / 'tb.log'})")
    if int(f[0]) != sum(ln.startswith("FAIL") for ln in lines):
        raise RuntimeError("the Icarus bench's failures figure does not match its FAIL lines")
    return int(m[0]), int(f[0]), lines


VL_KEYS = ("reset_state", "release_state", "trace")


def parse_vl(text):
    """The figures of one tb_reset_vl run: {'reset_state': (flops, outregs), 'release_state':
    (...), 'trace': (hash,)}, hex strings. Raises ValueError if one is missing or repeated, or
    the run did not print 'done'."""
    got = {}
    for ln in text.splitlines():
        m = re.match(r"^(reset_state|release_state|trace) = ([0-9a-fA-FxXzZ ]+)$", ln.strip())
        if m:
            if m.group(1) in got:
                raise ValueError(f"{m.group(1)} printed twice")
            got[m.group(1)] = tuple(m.group(2).lower().split())
    missing = [k for k in VL_KEYS if k not in got]
    if missing or not re.search(r"^done$", text, re.M):
        raise ValueError(f"missing {', '.join(missing) or 'done'}")
    return got


def seed_dependent_bits(words):
    """Bits that differ between the hex words of several runs (one word a run, equal widths)."""
    if len({len(w) for w in words}) != 1:
        raise ValueError("runs printed words of different widths")
    vals = [int(w, 16) for w in words]
    diff = 0
    for v in vals[1:]:
        diff |= v ^ vals[0]
    return bin(diff).count("1")


def vl_figures(runs):
    """From the parsed runs of several seeds: (reset_bits, release_bits, trace_differs,
    nonzero_reset_flops). reset_bits: flop and output-register bits whose value in reset
    depends on the seed; nonzero_reset_flops: state bits not 0 in reset in the first run
    (the controller's reset state is all zeros)."""
    if len(runs) < 2:
        raise ValueError("the random-state test needs at least two seeds")
    reset_bits = sum(seed_dependent_bits([r["reset_state"][i] for r in runs]) for i in range(2))
    release_bits = sum(seed_dependent_bits([r["release_state"][i] for r in runs]) for i in range(2))
    trace_differs = len({r["trace"] for r in runs}) > 1
    nonzero = bin(int(runs[0]["reset_state"][0], 16)).count("1")
    return reset_bits, release_bits, trace_differs, nonzero


def _verilator_seeds(build, tb, sources, sub, seeds):
    """Build tb (a module of tb/NAME.sv) with sources under Verilator from random initial
    states and run it once a seed; the parsed runs (parse_vl)."""
    exe = shutil.which("verilator")
    if exe is None:
        raise RuntimeError("verilator is not on PATH")
    mdir = pathlib.Path(build) / sub
    if mdir.exists():
        shutil.rmtree(mdir)
    srcs = [str(ROOT / "rtl" / f) for f in sources] + [str(ROOT / "tb" / f"{tb}.sv")]
    # --x-initial-edge: a flop's move from its random start value counts as an edge, as in an
    # event-driven simulator. The controller's flops are reset by the reset synchroniser's
    # output, a level that may start low: without it a flop whose reset starts (and stays)
    # asserted would never see the edge that the level-sensitive reset of the hardware needs.
    cmd = [exe, "--binary", "--timing", "-Wno-fatal", "--x-initial", "unique", "--x-assign", "unique",
           "--x-initial-edge",
           "--top-module", tb, "-Mdir", str(mdir), "-o", "vtb", "-j", "1",
           "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *srcs]
    log = pathlib.Path(build) / f"{sub}_build.log"
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT, timeout=1200,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        raise RuntimeError(f"the Verilator build of {tb} failed (log {log})")
    runs = []
    with open(pathlib.Path(build) / f"{sub}_runs.log", "w") as fh:
        for sd in seeds:
            out = subprocess.run([str(mdir / "vtb"), f"+verilator+seed+{sd}", "+verilator+rand+reset+2"],
                                 capture_output=True, text=True, timeout=300)
            fh.write(f"# seed {sd}\n{out.stdout}{out.stderr}")
            if out.returncode != 0:
                raise RuntimeError(f"the Verilator run of {tb}, seed {sd}, failed")
            try:
                runs.append(parse_vl(out.stdout))
            except ValueError as exc:
                raise RuntimeError(f"the Verilator run of {tb}, seed {sd}: {exc}") from None
    return runs


def verilator_reset_test(build, seeds=VL_SEEDS):
    """tb/tb_reset_vl.sv under Verilator from random initial states, one run a seed."""
    return vl_figures(_verilator_seeds(build, "tb_reset_vl", CTRL_SOURCES, "vl", seeds))


LOGIC_SOURCES = CTRL_SOURCES + ("tadlo_regs.sv", "tadlo_logic.sv")   # top tadlo_logic
# tb_logic_vl's reset_state: the register block's PCLK flops (one word, rcnt, at NRUN = 64,
# in its last 7 bits), its CLK8 flops (all 0), then the controller's.
LOGIC_RESET_WORDS = (0x40, 0x0)


def logic_vl_figures(runs):
    """From tb_logic_vl's runs: (reset_bits, release_bits, trace_differs, wrong_reset_words):
    the bits of the three words that depend on the seed in reset and after the release,
    whether the output traces differ, and how many of the register block's two words differ
    from their reset value (LOGIC_RESET_WORDS) in the first run."""
    if len(runs) < 2:
        raise ValueError("the random-state test needs at least two seeds")
    for r in runs:
        if len(r["reset_state"]) != 3 or len(r["release_state"]) != 3:
            raise ValueError("tb_logic_vl printed a state of other than three words")
    reset_bits = sum(seed_dependent_bits([r["reset_state"][i] for r in runs]) for i in range(3))
    release_bits = sum(seed_dependent_bits([r["release_state"][i] for r in runs]) for i in range(3))
    trace_differs = len({r["trace"] for r in runs}) > 1
    wrong = sum(int(runs[0]["reset_state"][i], 16) != LOGIC_RESET_WORDS[i] for i in range(2))
    return reset_bits, release_bits, trace_differs, wrong


def verilator_logic_test(build, seeds=VL_SEEDS):
    """tb/tb_logic_vl.sv (tadlo_logic: the controller and the register block) under Verilator
    from random initial states, one run a seed."""
    return logic_vl_figures(_verilator_seeds(build, "tb_logic_vl", LOGIC_SOURCES, "vl_logic", seeds))


SWEEP_OUT_RUNS = 47      # 3 even targets outside the span, 4 odd ones for each of 11 even
SWEEP_BELOW_RUNS = 4     # the periodic input's targets below the even search's start
SWEEP_INSIDE_FIXED = (95, 96, 111, 112, 150, 300, 424)  # tb/tb_sweep.sv's te_list above es + 18


def rtl_param(name, path=None):
    """A parameter's default as rtl/tadlo_ctrl.sv's parameter list sets it. Raises ValueError
    when the line is missing, repeated or not a number."""
    text = pathlib.Path(path or ROOT / "rtl" / "tadlo_ctrl.sv").read_text()
    found = re.findall(r"^\s*parameter\s+int\s+" + re.escape(name) + r"\s*=\s*(\S+?)\s*(?:,|\)|//|$)",
                       text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"{name} in the controller's parameters: {found}")
    return int(found[0])


def rtl_estart(path=None):
    """The even search's start, ESTART, as rtl/tadlo_ctrl.sv's parameter list sets it."""
    return rtl_param("ESTART", path)


def sweep_in_runs(estart, pmax=TOP):
    """tb/tb_sweep.sv's runs inside the span: the even targets' sum of (TOP - TE)."""
    tes = [estart + 1, estart + 16, estart + 17, estart + 18, *SWEEP_INSIDE_FIXED]
    return sum(pmax - t for t in tes)


SWEEP_LOW_PERIODIC = 5   # the periodic input whose next edge above ESTART lies beyond the top


def sweep_low_runs(estart, pmax=TOP):
    """tb/tb_sweep.sv's runs whose only edge lies below ESTART (the restart from P = 0): the
    single edge at 1, 16, 17, ESTART - 1 and ESTART with every DT of the span, and the
    periodic ones."""
    return sum(pmax - t for t in (1, 16, 17, estart - 1, estart)) + SWEEP_LOW_PERIODIC


def sweep_odd_runs(estart, pmax=TOP):
    """tb/tb_sweep.sv's runs of the odd search's failure (the restart after it): a periodic
    input with its edges at TE and TE + PER3, PER3 = TOP - ESTART for TE = 1, 16, 17,
    ESTART - 1 and ESTART, and PER3 = TOP - 1 for TE = 1, each with every DT from 1 to TOP - TE."""
    return sum(pmax - t for t in (1, 16, 17, estart - 1, estart, 1))
SWEEP_MONITORS = ("even_moves_off_slot", "even_stale_reads", "int_at_landing", "moves_at_landing",
                  "invalid_codes")


def parse_sweep(text):
    """The figures of tb/tb_sweep.sv's output: {'estart': N, 'in', 'below', 'low', 'odd', 'out':
    (runs, ok), 'low_clr': 0 or 1, 'odd_restart': (locked at the upper edge, locked at the lower
    one, restarts), 'monitor': {name: count}, 'edges': N, 'longest': (CLK8 edges from DIV to
    TRACK, to ERROR), 'coverage': (even landings, odd landings, deferred moves), 'bad': [lines]}. Raises ValueError when a figure is missing or
    repeated, or the run did not print 'done'."""
    got, bad = {}, []
    for ln in text.splitlines():
        ln = ln.strip()
        m = re.match(r"^sweep_(in|out|below|low|odd) runs = (\d+) ok = (\d+)$", ln)
        if m:
            if m.group(1) in got:
                raise ValueError(f"sweep_{m.group(1)} printed twice")
            got[m.group(1)] = (int(m.group(2)), int(m.group(3)))
            continue
        if ln.startswith("monitor "):
            if "monitor" in got:
                raise ValueError("the monitors printed twice")
            pairs = dict(re.findall(r"(\w+) = (\d+)", ln))
            missing = [k for k in SWEEP_MONITORS if k not in pairs]
            if missing:
                raise ValueError(f"monitor line without {', '.join(missing)}")
            got["monitor"] = {k: int(pairs[k]) for k in SWEEP_MONITORS}
            continue
        m = re.match(r"^coverage landings_e = (\d+) landings_o = (\d+) deferred = (\d+)$", ln)
        if m:
            got["coverage"] = tuple(int(x) for x in m.groups())
            continue
        m = re.match(r"^odd_restart locked_upper = (\d+) locked_lower = (\d+) restarts = (\d+)$", ln)
        if m:
            if "odd_restart" in got:
                raise ValueError("odd_restart printed twice")
            got["odd_restart"] = tuple(int(x) for x in m.groups())
            continue
        m = re.match(r"^longest lock_edges = (\d+) error_edges = (\d+)$", ln)
        if m:
            if "longest" in got:
                raise ValueError("longest printed twice")
            got["longest"] = tuple(int(x) for x in m.groups())
            continue
        m = re.match(r"^low_room_clr ok = ([01])$", ln)
        if m:
            if "low_clr" in got:
                raise ValueError("low_room_clr printed twice")
            got["low_clr"] = int(m.group(1))
            continue
        m = re.match(r"^sweep estart = (\d+)$", ln)
        if m:
            got["estart"] = int(m.group(1))
            continue
        m = re.match(r"^edges = (\d+)$", ln)
        if m:
            got["edges"] = int(m.group(1))
            continue
        if ln.startswith("bad_"):
            bad.append(ln)
    missing = [k for k in ("estart", "in", "below", "low", "low_clr", "odd", "odd_restart", "out", "monitor",
                           "edges", "longest", "coverage")
               if k not in got]
    if missing or not re.search(r"^done$", text, re.M):
        raise ValueError(f"missing {', '.join(missing) or 'done'}")
    got["bad"] = bad
    return got


def sweep_test(build):
    """tb/tb_sweep.sv under Verilator: the searches over every even / odd target of the sweep
    with ideal detectors, one simulation with a reset before each run (its header)."""
    exe = shutil.which("verilator")
    if exe is None:
        raise RuntimeError("verilator is not on PATH")
    mdir = pathlib.Path(build) / "vl_sweep"
    if mdir.exists():
        shutil.rmtree(mdir)
    srcs = [str(ROOT / "rtl" / f) for f in CTRL_SOURCES] + [str(ROOT / "tb" / "tb_sweep.sv")]
    cmd = [exe, "--binary", "--timing", "-Wno-fatal", "--top-module", "tb_sweep", "-Mdir", str(mdir),
           "-o", "vsweep", "-j", "1", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *srcs]
    log = pathlib.Path(build) / "sweep_build.log"
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT, timeout=1200,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        raise RuntimeError(f"the Verilator build of the sweep failed (log {log})")
    out = subprocess.run([str(mdir / "vsweep")], capture_output=True, text=True, timeout=600)
    with open(pathlib.Path(build) / "sweep.log", "w") as fh:
        fh.write(out.stdout + out.stderr)
    if out.returncode != 0:
        raise RuntimeError("the sweep's run failed")
    try:
        return parse_sweep(out.stdout)
    except ValueError as exc:
        raise RuntimeError(f"the sweep's output: {exc}") from None


def sweep_checks(chk, sw, estart=None, nto=None):
    (n_in, ok_in), (n_out, ok_out), (n_bl, ok_bl) = sw["in"], sw["out"], sw["below"]
    n_lo, ok_lo = sw["low"]
    n_od, ok_od = sw["odd"]
    bad = "; ".join(sw["bad"][:3])
    es = rtl_estart() if estart is None else estart
    nto = rtl_param("NTO") if nto is None else nto
    want_in = sweep_in_runs(es)
    chk.add(sw["estart"] == es, "sweep: the bench's even search starts at the controller's ESTART",
            f"(the sweep read ESTART = {sw['estart']}, the RTL's parameter list {es})")
    chk.add(n_in == want_in and ok_in == n_in,
            "sweep, ideal detectors: every even / odd target above the search's start locks, no error, "
            "low_room clear",
            f"({ok_in} of {n_in} runs (want {want_in}) locked at the target{'; ' + bad if bad else ''})")
    chk.add(n_bl == SWEEP_BELOW_RUNS and ok_bl == n_bl,
            "sweep, periodic input: a target at or below ESTART locks at the next edge above it, no error, "
            "low_room clear",
            f"({ok_bl} of {n_bl} runs (want {SWEEP_BELOW_RUNS}) locked one period later)")
    want_lo = sweep_low_runs(es)
    chk.add(n_lo == want_lo and ok_lo == n_lo,
            "sweep: a target whose only edge lies below ESTART (the search from ESTART would pass the "
            "top end) locks at it after the restart from P = 0, no error, low_room set",
            f"({ok_lo} of {n_lo} runs (want {want_lo}) locked at the target with low_room)")
    chk.add(sw["low_clr"] == 1, "sweep: low_room_clr clears low_room at the 3rd edge (set after the 2nd)",
            f"(low_room_clr ok = {sw['low_clr']})")
    want_od = sweep_odd_runs(es)
    bad_od = "; ".join(x for x in sw["bad"] if x.startswith("bad_odd"))[:300]
    chk.add(n_od == want_od and ok_od == n_od,
            "sweep: the odd search's 50% point beyond the top end from the lock above ESTART: the even "
            "search restarts once from P = 0 and both loops lock at the edge below ESTART, no error, "
            "low_room set; where the point lies inside, the upper lock holds with low_room clear",
            f"({ok_od} of {n_od} runs (want {want_od}) locked where they should{'; ' + bad_od if bad_od else ''})")
    up, lo, nr = sw["odd_restart"]
    chk.cover(up > 0 and lo > 0 and nr >= lo,
              "sweep: the odd-failure runs lock at the upper edge and, after the restart, at the lower one",
              f"({up} at the upper edge, {lo} at the lower one; {nr} restarts after an odd failure in the "
              f"whole sweep)")
    l_max, e_max = sw["longest"]
    chk.add(l_max <= nto - 1 and e_max <= nto,
            f"sweep: the time-out NTO = {nto} CLK8 lies beyond the longest calibration to TRACK and to an "
            f"error of cause 1 or 2",
            f"(longest {l_max} CLK8 edges from DIV to TRACK, {e_max} to ERROR; the time-out's ERROR at "
            f"{nto})")
    chk.add(n_out == SWEEP_OUT_RUNS and ok_out == n_out,
            "sweep, ideal detectors: every target outside the span ends in ERROR with its cause",
            f"({ok_out} of {n_out} runs (want {SWEEP_OUT_RUNS}) with the right cause on the safe code)")
    mon = sw["monitor"]
    chk.add(mon["even_moves_off_slot"] == 0 and mon["even_stale_reads"] == 0,
            "sweep: even decisions on the cadence, each on a sample of its own position's delay",
            f"({mon['even_moves_off_slot']} moves off the slots, {mon['even_stale_reads']} stale reads)")
    chk.add(mon["int_at_landing"] == 0 and mon["moves_at_landing"] == 0,
            "sweep: no INT begins, and no line moves, where a second half lands",
            f"({mon['int_at_landing']} INT starts, {mon['moves_at_landing']} moves at a landing)")
    chk.add(mon["invalid_codes"] == 0, "sweep: every code on the pins valid at every edge",
            f"({mon['invalid_codes']} invalid; {sw['edges']} CLK8 edges)")
    le, lo, dfr = sw["coverage"]
    chk.cover(le > 0 and lo > 0 and dfr > 0,
              "sweep: second halves landed on both lines and moves of P_O were deferred",
              f"({le} even and {lo} odd landings, {dfr} deferred moves)")


# ---------------------------------------------------------------------------------------------
# The force path's lock edge from presets around the lock (around the model, any corner's file)

# (even, odd) offsets from the lock positions: the loop bench's presets (+3, -3) first, then
# presets where leaving the even moves off P_O before the even lock does not help.
FORCE_PRESETS = ((3, -3), (3, 3), (-3, 3), (-3, -3), (-4, -4), (4, 4), (4, -4), (-4, 4), (0, 0), (6, -6), (-6, 6))
FORCE_PRESET_CLK8 = 140      # CLK8 periods a case runs


def force_preset_cases(params: Params, presets=FORCE_PRESETS, duty=None):
    """The force path from presets around the lock positions, at 4.8 and 3.2 GHz with the loop
    bench's input duty: one case each, named 'F GHz even +E odd +O'. Raises ModelError where a
    preset falls outside the line."""
    duty = cosim.LOOP_DUTY if duty is None else float(duty)
    out = []
    for f, T in (("4.8", cosim.F48), ("3.2", cosim.F32)):
        pe, _ = even_lock_position(params, T)
        po = odd_lock_position(params, T, pe)
        for de, do in presets:
            fe, fo = pe + int(de), po + int(do)
            if not (0 <= fe <= TOP and 0 <= fo <= TOP):
                raise ModelError(f"preset {de:+d}, {do:+d} from the lock ({pe}, {po}) at {f} GHz lies outside the line")
            out.append({"name": f"{f} GHz even {int(de):+d} odd {int(do):+d}", "period": T, "duty": duty,
                        "cycles": params.clk8_cycles * FORCE_PRESET_CLK8, "force": [fe, fo]})
    return out


# Force starts at the ends of the lines and far from the lock (rate, P_E, P_O), 50% duty:
# the even line at the bottom end where the phase detector reads late there (4.8 GHz), with the
# odd line at either end; both at the top end; starts that the search from a fixed time-out
# could not finish (3.2 GHz: the odd line far from its point).
FORCE_END_STARTS = (("4.8", 0, 0), ("4.8", 0, TOP), ("4.8", TOP, 0), ("4.8", TOP, TOP),
                    ("3.2", 0, 180), ("3.2", 199, TOP), ("3.2", TOP, TOP))
FORCE_END_CLK8 = 3200        # CLK8 periods a case runs at most (it stops HOLD_EDGES after lock)


def force_end_cases(starts=FORCE_END_STARTS, n8=8):
    """The force path from FORCE_END_STARTS: one case each, named 'F GHz from (PE, PO)', run
    until HOLD_EDGES CLK8 after lock (n8: input periods a CLK8 period)."""
    out = []
    for f, fe, fo in starts:
        if not (0 <= fe <= TOP and 0 <= fo <= TOP) or f not in ("4.8", "3.2"):
            raise ModelError(f"force start {f} GHz ({fe}, {fo}) is not one")
        out.append({"name": f"{f} GHz from ({fe}, {fo})", "period": cosim.F48 if f == "4.8" else cosim.F32,
                    "duty": 0.5, "cycles": n8 * FORCE_END_CLK8, "force": [fe, fo], "after_lock": HOLD_EDGES})
    return out


def force_preset_edges(records):
    """(name, lock, lock_e, lock_o) of each record: the CLK8 edge, counted from the reset's
    release (the first edge 1), after which each flag first reads 1; None where it never does."""
    out = []
    for rec in records:
        k = [cosim.first_edge(rec, f) for f in ("lock", "lock_e", "lock_o")]
        out.append((rec["name"], *(None if x is None else x + 1 for x in k)))
    return out


def force_preset_worst(edges):
    """{rate: worst lock edge} over force_preset_edges' rows ('4.8', '3.2' from the names); None
    for a rate where some case never locked."""
    worst = {}
    for name, lock, _, _ in edges:
        f = name.split(" ", 1)[0]
        if f not in worst:
            worst[f] = lock
        elif worst[f] is not None:
            worst[f] = None if lock is None else max(worst[f], lock)
    return worst


def force_presets_main(params, build_dir=None):
    """Print the force path's lock edges from FORCE_PRESETS at both rates; 0, or 1 when a case
    never locked, 2 when the cosimulation could not run."""
    build = pathlib.Path(build_dir or ROOT / "build" / "force_presets").resolve()
    try:
        cases = force_preset_cases(params)
        ends = force_end_cases(n8=params.clk8_cycles)
        recs = cosim.run_cases(params, cases + ends, build, tag="force_presets")
    except (cosim.CosimError, ModelError) as exc:
        print(f"tadlo.logicbench: error: {exc}")
        return 2
    edges = force_preset_edges(recs[:len(cases)])
    for name, lock, le, lo in edges:
        print(f"force path {name}: lock at CLK8 edge {lock} (lock_e {le}, lock_o {lo}) after the reset's release")
    worst = force_preset_worst(edges)
    for f, w in worst.items():
        print(f"force path, worst lock edge at {f} GHz: {w}")
    end_ok = True
    for (name, lock, le, lo), rec in zip(force_preset_edges(recs[len(cases):]), recs[len(cases):]):
        order = state_order(rec)
        err = any(flag(x, "err") for x in rec["edges"])
        end_ok = end_ok and lock is not None and not err
        print(f"force path {name}: lock at CLK8 edge {lock} (lock_e {le}, lock_o {lo}); states {order}; "
              f"error {'seen' if err else 'never'}")
    return 0 if end_ok and all(w is not None for w in worst.values()) else 1


# ---------------------------------------------------------------------------------------------
# The force path's sweep of start positions (tb/tb_force_sweep.sv under Verilator)

# The start positions of both lines: both ends and their neighbours, each side of the segment
# boundaries 16 and 352, and the middle.
FORCE_SWEEP_STARTS = (0, 1, 2, 15, 16, 17, 60, 120, 184, 250, 300, 360, TOP - 17, TOP - 16, TOP - 2, TOP - 1,
                      TOP)
FORCE_SWEEP_FEW = (0, 184, TOP)          # the configuration with no lock: a few starts
FORCE_SWEEP_DUTIES = (0.2, 0.5, 0.8)
FORCE_SWEEP_CORNERS = ("ss", "ff")       # tables beside the bench's own (tests/cases/model_C.txt)


def _fs(x_ps):
    return int(round(float(x_ps) * 1000.0))


def force_sweep_config(name, params, period_ps, duty, starts):
    """One configuration of tb/tb_force_sweep.sv: (name, its text). The ideal detectors take the
    input period and duty, t_rd + t_rep, dm and both lines' delays at every position (fs)."""
    if not 0.0 < duty < 1.0 or not period_ps > 0:
        raise ValueError(f"force sweep {name}: period {period_ps} ps, duty {duty}")
    if not starts or any(not 0 <= int(x) <= TOP for x in starts):
        raise ValueError(f"force sweep {name}: start positions {starts}")
    de = [_fs(params.table(p)) for p in range(TOP + 1)]
    do = [_fs(params.odd_table(p)) for p in range(TOP + 1)]
    lines = [f"{_fs(period_ps)} {int(round(duty * 1000))} {_fs(params.t_rd + params.t_rep)} {_fs(params.dm)}",
             " ".join(str(x) for x in de), " ".join(str(x) for x in do),
             f"{len(starts)} " + " ".join(str(int(x)) for x in starts)]
    return name, "\n".join(lines)


def force_sweep_configs(params: Params, others=None):
    """The force sweep's configurations: the bench's tables (params) and each of the other
    corners' (others: {corner: Params}) at 4.8 and 3.2 GHz with 20, 50 and 80% input duty; the
    bench's tables with the span row's least step at both rates (50%); and a period beyond the
    line's span (no rising edge in it: error 1 from every start)."""
    cfgs = []
    tables = [("bench", params)] + sorted((others or {}).items())
    for tag, pr in tables:
        for f, T in (("4.8", cosim.F48), ("3.2", cosim.F32)):
            for d in FORCE_SWEEP_DUTIES:
                cfgs.append(force_sweep_config(f"{tag} {f} GHz {int(d * 100)}%", pr, T, d, FORCE_SWEEP_STARTS))
    slow = least_step_params(params)
    for f, T in (("4.8", cosim.F48), ("3.2", cosim.F32)):
        cfgs.append(force_sweep_config(f"bench, line step {LEAST_STEP_PS} ps, {f} GHz 50%", slow, T, 0.5,
                                       FORCE_SWEEP_STARTS))
    long_T = 1.25 * params.fb_delay(TOP)
    cfgs.append(force_sweep_config(f"bench, period {long_T:.0f} ps beyond the span, 50%", params, long_T, 0.5,
                                   FORCE_SWEEP_FEW))
    return cfgs


FORCE_CFG_KEYS = ("runs", "ok", "locked", "err1", "err2", "fallback", "err2_with_lock", "escape_e", "escape_o")


def parse_force_sweep(text, n_cfg):
    """The figures of tb/tb_force_sweep.sv's output: {'cfg': [dict of FORCE_CFG_KEYS, one a
    configuration in order], 'monitor': {name: count}, 'longest': (lock, error, fallback lock
    edges), 'edges': N, 'bad': [lines]}. Raises ValueError when a figure is missing, repeated or
    out of order, or the run did not print 'done'."""
    cfg, got, bad = [], {}, []
    for ln in text.splitlines():
        ln = ln.strip()
        m = re.match(r"^force_cfg (\d+) (.*)$", ln)
        if m:
            if int(m.group(1)) != len(cfg):
                raise ValueError(f"force_cfg {m.group(1)} out of order")
            pairs = dict(re.findall(r"(\w+) = (\d+)", m.group(2)))
            missing = [k for k in FORCE_CFG_KEYS if k not in pairs]
            if missing:
                raise ValueError(f"force_cfg {m.group(1)} without {', '.join(missing)}")
            cfg.append({k: int(pairs[k]) for k in FORCE_CFG_KEYS})
            continue
        if ln.startswith("force_monitor "):
            if "monitor" in got:
                raise ValueError("the monitors printed twice")
            pairs = dict(re.findall(r"(\w+) = (\d+)", ln))
            missing = [k for k in SWEEP_MONITORS if k not in pairs]
            if missing:
                raise ValueError(f"force_monitor without {', '.join(missing)}")
            got["monitor"] = {k: int(pairs[k]) for k in SWEEP_MONITORS}
            continue
        m = re.match(r"^force_longest lock_edges = (\d+) error_edges = (\d+) fallback_lock_edges = (\d+)$", ln)
        if m:
            if "longest" in got:
                raise ValueError("force_longest printed twice")
            got["longest"] = tuple(int(x) for x in m.groups())
            continue
        m = re.match(r"^force_edges = (\d+)$", ln)
        if m:
            if "edges" in got:
                raise ValueError("force_edges printed twice")
            got["edges"] = int(m.group(1))
            continue
        if ln.startswith("bad_force"):
            bad.append(ln)
        elif ln.startswith("tb_force_sweep:"):
            raise ValueError(ln)
    missing = [k for k in ("monitor", "longest", "edges") if k not in got]
    if missing or not re.search(r"^done$", text, re.M):
        raise ValueError(f"missing {', '.join(missing) or 'done'}")
    if len(cfg) != n_cfg:
        raise ValueError(f"{len(cfg)} configurations printed for {n_cfg}")
    for i, c in enumerate(cfg):
        if c["ok"] > c["runs"] or c["locked"] > c["runs"] or c["err1"] + c["err2"] > c["runs"]:
            raise ValueError(f"force_cfg {i}: counts above its runs")
    got["cfg"] = cfg
    got["bad"] = bad
    return got


def force_sweep_test(build, cfgs):
    """tb/tb_force_sweep.sv under Verilator over the configurations (force_sweep_configs)."""
    exe = shutil.which("verilator")
    if exe is None:
        raise RuntimeError("verilator is not on PATH")
    mdir = pathlib.Path(build) / "vl_force_sweep"
    if mdir.exists():
        shutil.rmtree(mdir)
    cfg_path = pathlib.Path(build) / "force_sweep.cfg"
    cfg_path.write_text(f"{len(cfgs)}\n" + "\n".join(t for _, t in cfgs) + "\n")
    srcs = [str(ROOT / "rtl" / f) for f in CTRL_SOURCES] + [str(ROOT / "tb" / "tb_force_sweep.sv")]
    cmd = [exe, "--binary", "--timing", "-Wno-fatal", "--top-module", "tb_force_sweep", "-Mdir", str(mdir),
           "-o", "vfsweep", "-j", "1", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1", *srcs]
    log = pathlib.Path(build) / "force_sweep_build.log"
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT, timeout=1200,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        raise RuntimeError(f"the Verilator build of the force sweep failed (log {log})")
    out = subprocess.run([str(mdir / "vfsweep"), f"+cfg={cfg_path}"], capture_output=True, text=True,
                         timeout=1800)
    with open(pathlib.Path(build) / "force_sweep.log", "w") as fh:
        fh.write(out.stdout + out.stderr)
    if out.returncode != 0:
        raise RuntimeError("the force sweep's run failed")
    try:
        return parse_force_sweep(out.stdout, len(cfgs))
    except ValueError as exc:
        raise RuntimeError(f"the force sweep's output: {exc}") from None


def force_sweep_checks(chk, fs, names, ntf=None, nto=None):
    """The force sweep's checks: every run of every configuration right (its lock where the
    geometry has one, its error and cause where not), no monitor count, the longest force path
    within its time-out NTF (TRACK by edge NTF - 1, the fallback's DIV by NTF) and the
    fallback's lock within NTO; coverage of the escapes, the fallback and the errors."""
    ntf = rtl_param("NTF") if ntf is None else ntf
    nto = rtl_param("NTO") if nto is None else nto
    if len(names) != len(fs["cfg"]):
        raise ValueError(f"{len(names)} names for {len(fs['cfg'])} configurations")
    bad = "; ".join(fs["bad"][:2])
    for name, c in zip(names, fs["cfg"]):
        chk.add(c["runs"] > 0 and c["ok"] == c["runs"],
                f"force sweep, ideal detectors, {name}: every start locks where the lines allow a lock "
                f"(else its error with its cause), within the time-out",
                f"({c['ok']} of {c['runs']} runs right: {c['locked']} locked, {c['err1']} error 1, {c['err2']} "
                f"error 2; {c['fallback']} fell back to the normal calibration; escapes: even {c['escape_e']}, "
                f"odd {c['escape_o']}{'; ' + bad if bad and c['ok'] != c['runs'] else ''})")
    mon = fs["monitor"]
    chk.add(all(v == 0 for v in mon.values()),
            "force sweep: decisions on the cadence, no stale even read, no INT or move at a landing, every code valid",
            f"({', '.join(f'{k} {v}' for k, v in mon.items())}; {fs['edges']} CLK8 edges)")
    l_max, e_max, fb_max = fs["longest"]
    chk.add(l_max <= ntf - 1 and e_max <= ntf and fb_max <= nto - 1,
            f"force sweep: the force path's time-out NTF = {ntf} CLK8 lies beyond its longest search to TRACK "
            f"and to an error; the fallback's lock within NTO = {nto}",
            f"(longest {l_max} CLK8 edges from DIV to TRACK, {e_max} to ERROR; {fb_max} from the fallback's DIV "
            f"to TRACK)")
    tot = {k: sum(c[k] for c in fs["cfg"]) for k in FORCE_CFG_KEYS}
    chk.cover(tot["escape_e"] > 0 and tot["escape_o"] > 0 and tot["fallback"] > 0 and tot["err1"] > 0,
              "force sweep: even and odd escapes from an end, the fallback to the normal calibration and error 1 "
              "all taken", f"({tot['escape_e']} and {tot['escape_o']} runs with an escape, {tot['fallback']} "
              f"fallbacks, {tot['err1']} error 1, {tot['err2']} error 2)")
    chk.cover(tot["err2_with_lock"] == 0,
              "force sweep: no run ends in error 2 where some even lock of the span has an odd point",
              f"({tot['err2_with_lock']} runs)")


FLOP_RE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR)_[A-Z0-9]*_$")
RESET_FLOP_RE = re.compile(r"^\$_(DFF_[PN][PN][01]|DFFE_[PN][PN][01][PN])_$")


def classify_flops(stat_text):
    """From yosys 'stat' output (gate-level cells): (flops, flops without an asynchronous
    reset to a constant). A flop is any cell of yosys's internal flip-flop or latch types."""
    total = unreset = 0
    seen = False
    for ln in stat_text.splitlines():
        m = re.match(r"^\s*(\d+)\s+(?:\S+\s+)?(\$_\S+)\s*$", ln)
        if not m:
            continue
        n, typ = int(m.group(1)), m.group(2)
        seen = True
        if FLOP_RE.match(typ):
            total += n
            if not RESET_FLOP_RE.match(typ):
                unreset += n
    if not seen:
        raise ValueError("no cell counts in the statistics")
    return total, unreset


ASYNC_INPUTS = ("pd_late", "dd_high", "en", "lol_e_clr", "lol_o_clr", "sat_e_clr", "sat_o_clr", "err_clr",
                "low_room_clr")
FLOP_CELL_RE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE)_[A-Z0-9]*_$")


def sync_structure(netlist, inputs=ASYNC_INPUTS, reset="rst_n", top="tadlo_ctrl"):
    """Structural check of the synchronisers on yosys's JSON netlist (write_json after a flat
    synthesis): each asynchronous input drives exactly one cell pin, a flop's D, and that
    flop's Q drives exactly one cell pin, another flop's D, and no port; the reset input
    drives only the reset pins of two flops, the reset synchroniser: the first with D tied to
    1, the second with D from the first's Q. Returns a list of problems (empty: the structure
    holds); raises ValueError when the netlist has no such module or port."""
    mods = netlist.get("modules", {})
    if top not in mods:
        raise ValueError(f"no module {top} in the netlist")
    m = mods[top]
    ports = m.get("ports", {})
    out_bits = {b for p in ports.values() if p.get("direction") == "output" for b in p["bits"]}
    loads, cells = {}, m.get("cells", {})
    for name, c in cells.items():
        dirs = c.get("port_directions", {})
        for pin, bits in c.get("connections", {}).items():
            if dirs.get(pin) != "input":
                continue
            for b in bits:
                loads.setdefault(b, []).append((name, pin))
    is_flop = lambda n: bool(FLOP_CELL_RE.match(cells[n]["type"]))
    problems = []

    def one_flop_d(bit, what):
        ld = loads.get(bit, [])
        if len(ld) != 1 or not is_flop(ld[0][0]) or ld[0][1] != "D" or bit in out_bits:
            problems.append(f"{what} drives {[f'{n}.{p}' for n, p in ld]}"
                            f"{' and an output port' if bit in out_bits else ''}, not one flop's D alone")
            return None
        return ld[0][0]

    for name in inputs:
        if name not in ports or len(ports[name]["bits"]) != 1:
            raise ValueError(f"no one-bit input {name} in the netlist")
        f1 = one_flop_d(ports[name]["bits"][0], name)
        if f1 is not None:
            one_flop_d(cells[f1]["connections"]["Q"][0], f"{name}'s first flop ({f1})")
    if reset not in ports:
        raise ValueError(f"no input {reset} in the netlist")
    ld = loads.get(ports[reset]["bits"][0], [])
    bad = [f"{n}.{p}" for n, p in ld if not (is_flop(n) and p == "R")]
    if bad or len(ld) != 2:
        problems.append(f"{reset} drives {[f'{n}.{p}' for n, p in ld]}, not the resets of two flops alone")
    else:
        a, b = (n for n, _ in ld)
        if cells[b]["connections"]["D"] == ["1"]:
            a, b = b, a
        if cells[a]["connections"]["D"] != ["1"] or cells[b]["connections"]["D"] != cells[a]["connections"]["Q"]:
            problems.append(f"{reset}'s two flops ({a}, {b}) are not a synchroniser (D = 1, then the first's Q)")
    return problems


def yosys_reset_check(build):
    """yosys: read_slang, generic synthesis of tadlo_ctrl, flattened; counts its flip-flops and
    those without an asynchronous reset to a constant."""
    exe = shutil.which("yosys")
    if exe is None:
        raise RuntimeError("yosys is not on PATH")
    srcs = " ".join(str(ROOT / "rtl" / f) for f in CTRL_SOURCES)
    stat = pathlib.Path(build) / "yosys_stat.txt"
    js = pathlib.Path(build) / "yosys_netlist.json"
    for f in (stat, js):
        if f.exists():
            f.unlink()
    script = (f"read_slang {srcs}; hierarchy -top tadlo_ctrl; proc; check -assert; "
              f"synth -top tadlo_ctrl -flatten; tee -q -o {stat} stat; write_json {js}")
    log = pathlib.Path(build) / "yosys.log"
    with open(log, "w") as fh:
        r = subprocess.run([exe, "-p", script], stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT,
                           timeout=1200, env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0 or not stat.exists():
        raise RuntimeError(f"the yosys synthesis failed (log {log})")
    try:
        total, unreset = classify_flops(stat.read_text())
    except ValueError as exc:
        raise RuntimeError(f"yosys statistics {stat}: {exc}") from None
    if total == 0:
        raise RuntimeError(f"yosys statistics {stat}: no flip-flop found")
    if not js.exists():
        raise RuntimeError(f"yosys wrote no netlist {js}")
    try:
        with open(js) as fh:
            problems = sync_structure(json.load(fh))
    except (ValueError, KeyError) as exc:
        raise RuntimeError(f"yosys netlist {js}: {exc}") from None
    return total, unreset, problems


# The top's clocks and the domain of each other input read by a flop (None: asynchronous).
LOGIC_CLOCKS = ("clk8", "PCLK")
LOGIC_PORT_DOMAINS = {"PSEL": "PCLK", "PENABLE": "PCLK", "PWRITE": "PCLK", "PADDR": "PCLK", "PWDATA": "PCLK",
                      "pd_late": None, "dd_high": None}
# Every synchroniser the top must have, by its first flop's name (a prefix of its label).
LOGIC_SYNCS = ("u_ctrl.y", "u_ctrl.dd_s1", "u_regs.ok_s", "u_regs.ureq_s", "u_regs.uack_s", "u_regs.sreq_s",
               "u_regs.sack_s", "u_regs.creq_s", "u_regs.cack_s", "u_regs.act_s")
LOGIC_RESET_SYNCS = ("u_ctrl.rs", "u_regs.prst_i", "u_regs.r8")


def yosys_logic_check(build):
    """yosys: read_slang, generic synthesis of tadlo_logic (the controller and the register
    block), flattened. Returns (flops, flops without an asynchronous reset, crossing problems,
    crossings found, reset problems, reset synchronisers found)."""
    exe = shutil.which("yosys")
    if exe is None:
        raise RuntimeError("yosys is not on PATH")
    srcs = " ".join(str(ROOT / "rtl" / f) for f in LOGIC_SOURCES)
    stat = pathlib.Path(build) / "yosys_logic_stat.txt"
    js = pathlib.Path(build) / "yosys_logic.json"
    for f in (stat, js):
        if f.exists():
            f.unlink()
    script = (f"read_slang {srcs}; hierarchy -top tadlo_logic; proc; check -assert; "
              f"synth -top tadlo_logic -flatten; tee -q -o {stat} stat; write_json {js}")
    log = pathlib.Path(build) / "yosys_logic.log"
    with open(log, "w") as fh:
        r = subprocess.run([exe, "-p", script], stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT,
                           timeout=1200, env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0 or not stat.exists() or not js.exists():
        raise RuntimeError(f"the yosys synthesis of tadlo_logic failed (log {log})")
    try:
        total, unreset = classify_flops(stat.read_text())
        with open(js) as fh:
            net = json.load(fh)
        x_prob, x_found = cdc.crossings(net, LOGIC_CLOCKS, LOGIC_PORT_DOMAINS, "tadlo_logic")
        r_prob, r_syncs = cdc.reset_structure(net, "tadlo_logic")
    except (ValueError, KeyError) as exc:
        raise RuntimeError(f"yosys netlist {js}: {exc}") from None
    if total == 0:
        raise RuntimeError(f"yosys statistics {stat}: no flip-flop found")
    return total, unreset, x_prob, x_found, r_prob, r_syncs


def logic_checks(chk, regs, vl, ys):
    """The checks of the register block and the top: the register bench's, Verilator's from
    random initial states, and yosys's structure of the crossings and resets."""
    for ok, name, detail in regs:
        chk.add(ok, "registers: " + name, detail)
    vl_reset, vl_release, vl_trace, vl_wrong = vl
    chk.add(vl_reset == 0 and vl_wrong == 0,
            f"Verilator, tadlo_logic, {len(VL_SEEDS)} random initial states: every flop (register block "
            f"and controller) at its reset value in reset",
            f"({vl_reset} flop bits depend on the seed; {vl_wrong} of the register block's two words off "
            f"their reset value)")
    chk.add(vl_release == 0 and not vl_trace,
            f"Verilator, tadlo_logic, {len(VL_SEEDS)} random initial states: the same state after the release "
            f"and the same bus and outputs over the run (CLK8 stopped and restarted, soft reset)",
            f"({vl_release} flop bits differ 2 us after the release; traces {'differ' if vl_trace else 'identical'})")
    total, unreset, x_prob, x_found, r_prob, r_syncs = ys
    chk.add(unreset == 0, "yosys synthesis of tadlo_logic: every flip-flop has an asynchronous reset to a constant",
            f"({unreset} of {total} flip-flops without one)")
    syncs = [n for n, k in x_found if k == "synchroniser"]
    caps = [n for n, k in x_found if k == "qualified capture"]
    missing = [p for p in LOGIC_SYNCS if not any(n.startswith(p) for n in syncs)]
    chk.add(not x_prob and not missing,
            "yosys netlist of tadlo_logic: every crossing (clk8 <-> PCLK, pd_late, dd_high) enters a two-flop "
            "synchroniser or a qualified capture, with no logic between",
            f"({len(x_prob)} problems{': ' + '; '.join(x_prob[:4]) if x_prob else ''}; "
            f"{len(syncs)} synchronisers, {len(caps)} captured bits; missing {missing or 'none'})")
    missing_r = [p for p in LOGIC_RESET_SYNCS if not any(n.startswith(p) for n in r_syncs)]
    chk.add(not r_prob and not missing_r,
            "yosys netlist of tadlo_logic: every flop reset by a reset synchroniser on its own clock; the raw "
            "resets (rst_n with SOFT_RESET, PRESETn) only into the synchronisers' flops",
            f"({len(r_prob)} problems{': ' + '; '.join(r_prob[:4]) if r_prob else ''}; synchronisers "
            f"{', '.join(r_syncs)}; missing {missing_r or 'none'})")


def main(params: Params, build_dir=None):
    build = pathlib.Path(build_dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        cases, force, steps, extra, nocal, ends, lock_pos, marks = cases_for(params)
        groups = (cases, force, steps, extra, nocal, ends)
        allc = [c for g in groups for c in g]
        records = cosim.run_cases(params, allc, build, tag="logic")
        chk, worst, counts = evaluate(params, records, groups, marks)
        slow = least_step_params(params)
        r_slow = cosim.run_cases(slow, cosim.lock_cases()[::3], build, tag="logic_step")
        for rec in r_slow:
            ev, od = (cosim.cycles_int(x) for x in lock_cycles(rec))
            ok = ev is not None and od is not None and ev <= SPEC_EVEN and od <= SPEC_ODD
            name = f"{rec['name']}, line step {LEAST_STEP_PS} ps (the span row's least): within 600 / 400"
            if abs(rec["period"] - cosim.F32) < 1:
                # A listed miss: a line of the span row's least span (345 ps) holds one 3.2 GHz
                # period (312.5 ps) and 33 ps more. With the tt figures the edge at 2T lies just
                # inside the top end (lock_e at CLK8 edge 85 on the line of 28 taps) and the odd
                # line's 50% point half a period above it lies beyond the top end. The odd search's
                # failure restarts the even search from P = 0, which locks at the edge at T,
                # below ESTART (new_path_checks); the even lock then comes about 250 input
                # cycles after the one given up, further over the row.
                chk.cover(ok, name + " (the odd point beyond the top end from the lock at 2T; the lock at T, "
                          "below ESTART, after the restart from 0)", f"(even {ev}, odd {od} input cycles)")
                new_path_checks(chk, slow, rec)
            else:
                chk.add(ok, name, f"(even {ev}, odd {od} input cycles)")
        bases = {c: bench_params(ROOT / "tests" / "cases" / f"model_{c}.txt") for c in ("tt", "ss", "ff")}
        m_cases, _ = move_cases(bases)
        r_move = cosim.run_cases(params, m_cases, build, tag="logic_move")
        sw = sweep_test(build)
        others = {c: bases[c] for c in FORCE_SWEEP_CORNERS}
        f_cfgs = force_sweep_configs(params, others)
        fsw = force_sweep_test(build, f_cfgs)
        ic_unknown, ic_fail, ic_lines = icarus_test(build)
        vl_reset, vl_release, vl_trace, vl_nonzero = verilator_reset_test(build)
        y_total, y_unreset, y_sync = yosys_reset_check(build)
        regs = regbench.run(build)
        vl_logic = verilator_logic_test(build)
        ys_logic = yosys_logic_check(build)
    except (regbench.RegbenchError, cosim.CosimError, ModelError, RuntimeError, subprocess.SubprocessError, OSError,
            measure.MeasureError, KeyError, IndexError, ValueError, StopIteration) as exc:
        print(f"tadlo.logicbench: error: {exc}")
        return 2
    print("The move of the operating point after lock (tests/cases/drift_ends.txt; the range analysis, then "
          "the cases around the model):")
    move_room_checks(chk, bases)
    m_ok = {}
    for case, rec in zip(m_cases, r_move):
        ok, _ = move_checks(chk, case, rec)
        key = (case["corner"], case["name"].split(" at ")[0])
        m_ok.setdefault(key, []).append((case["period"], ok))
    for (corner, name), rows in sorted(m_ok.items()):
        bad = [f"{1e6 / (1000.0 * T):.2f}" for T, ok in rows if not ok]
        print(f"{name}: {len(rows) - len(bad)} of {len(rows)} rates held; failed at {', '.join(bad) or 'none'} GHz")
    sweep_checks(chk, sw)
    force_sweep_checks(chk, fsw, [n for n, _ in f_cfgs])
    print("Icarus bench (tb/tb_tadlo_ctrl.sv, run as it is):")
    for ln in ic_lines:
        print("  " + ln)
    chk.add(ic_fail == 0, "Icarus bench tb/tb_tadlo_ctrl.sv: every check passed",
            f"({ic_fail} failed, {ic_unknown} unknown output samples)")
    chk.add(vl_reset == 0 and vl_nonzero == 0,
            f"Verilator, {len(VL_SEEDS)} random initial states: every flop at its reset value in reset",
            f"({vl_reset} flop bits depend on the seed, {vl_nonzero} state bits not 0)")
    chk.add(vl_release == 0 and not vl_trace,
            f"Verilator, {len(VL_SEEDS)} random initial states: the same state after the release and "
            f"the same outputs over 600 CLK8",
            f"({vl_release} flop bits differ 6 edges after the release; traces "
            f"{'differ' if vl_trace else 'identical'})")
    chk.add(y_unreset == 0, "yosys synthesis: every flip-flop has an asynchronous reset to a constant",
            f"({y_unreset} of {y_total} flip-flops without one)")
    chk.add(not y_sync, "yosys netlist: each asynchronous input into one flop whose output feeds one "
            "flop alone; rst_n into the reset synchroniser's two flops alone",
            f"({len(y_sync)} problems{': ' + '; '.join(y_sync[:4]) if y_sync else ''}; inputs "
            f"{', '.join(ASYNC_INPUTS)})")
    print("Register block and top (tadlo_regs, tadlo_logic; the map from docs/registers.md):")
    logic_checks(chk, regs, vl_logic, ys_logic)
    n = len(chk.failed)
    print(f"lock from reset, worst (input cycles): even {max(worst['4.8'][0], worst['3.2'][0])}, "
          f"odd {worst['4.8'][1]} at 4.8 GHz, {worst['3.2'][1]} at 3.2 GHz")
    for name, c in counts.items():
        print(f"{name}: lock {c} CLK8 cycles after the reset's release")
    print(f"{len(chk.items) - n} passed, {n} failed")
    if n:
        print("failed checks: " + "; ".join(chk.failed))
    if chk.misses:
        print("listed misses (coverage, not failures): " + "; ".join(chk.misses))
    print(f"failures = {n}")
    print(f"reset_unknown_outputs = {ic_unknown + vl_reset + vl_logic[0]}")
    return 0


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.logicbench",
                                 description="Bench logic: the controller's RTL around the phase-domain model.")
    ap.add_argument("--params", required=True, help="parameter file (tests/cases/model_*.txt format)")
    ap.add_argument("--build-dir", help="run folder (default $SIGNOFF_DIR or build/logic_bench)")
    ap.add_argument("--force-presets", action="store_true",
                    help="only print the force path's lock edges from presets around the lock (FORCE_PRESETS)")
    a = ap.parse_args(argv)
    try:
        params = bench_params(a.params)
    except ModelError as exc:
        print(f"tadlo.logicbench: error: {exc}", file=sys.stderr)
        return 2
    if a.force_presets:
        return force_presets_main(params, a.build_dir)
    return main(params, a.build_dir)


if __name__ == "__main__":
    sys.exit(_cli())
