"""cocotb test module: the RTL controller (tadlo_ctrl, under Icarus) with the phase-domain model.

Started by :func:`tadlo.cosim.run_cases`, never by hand: the environment variable
TADLO_COSIM_CONFIG names a JSON file with the parameters, the cases and the path of the
results file. For each case the controller is reset (detector inputs unknown during the
reset, as the analog blocks' outputs are), then clocked at the model's CLK8 edge times; after
each rising edge the registered codes, INT and CMP go to :meth:`PhaseModel.step`, and the
answers are driven onto pd_late and dd_high half a CLK8 period before the next edge, where
the controller reads them. Every output is recorded at every edge; the checks are made by the
caller on the records (tadlo.logicbench, tadlo.cosim.model_bench).
"""

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from tadlo import cosim
from tadlo.model import NC, PhaseModel

OUTPUTS = ("ce", "fe", "co", "fo", "pre", "intg", "cmp", "lock_e", "lock_o", "lock")
# Status outputs (saturation, loss of lock), read when the controller has them; 0 in reset.
STATUS = ("sat_e", "sat_o", "lol_e", "lol_o", "lol", "state", "err", "err_cause", "sat_e_sticky",
          "sat_o_sticky", "err_sticky", "err_sticky_cause", "low_room")
# The clears of the sticky status (level inputs, synchronised in the controller).
CLEARS = ("lol_e_clr", "lol_o_clr", "sat_e_clr", "sat_o_clr", "err_clr", "low_room_clr")
# Reset word (both lines at P = 0, PRE high, flags low), MSB first as cocotb prints it.
RESET_WORD = {"ce": format(3, f"0{NC}b"), "fe": "0" * 16, "co": format(3, f"0{NC}b"), "fo": "0" * 16,
              "pre": "1", "intg": "0", "cmp": "0", "lock_e": "0", "lock_o": "0", "lock": "0"}


def _bits(dut, name):
    return str(getattr(dut, name).value).lower()


async def _wait_until(t_ps):
    now = get_sim_time(unit="ps")
    if t_ps <= now:
        raise RuntimeError(f"cosim: time {t_ps} ps is not after now ({now} ps)")
    await Timer(int(t_ps - now), unit="ps")


async def run_case(dut, params, case):
    """One case from reset; returns its record (a dict of lists). A case may carry parameters
    of its own (case["params"], cosim.params_to_dict's form) in place of the run's."""
    if case.get("params") is not None:
        params = cosim.params_from_dict(case["params"])
    stim = cosim.stimulus_of(case)
    model = PhaseModel(params, stim, pd_stuck=case.get("pd_stuck"), dd_stuck=case.get("dd_stuck"),
                       move=cosim.move_of(case))
    force = case.get("force")
    status = [n for n in STATUS if hasattr(dut, n)]
    outputs = OUTPUTS + tuple(status)
    reset_word = dict(RESET_WORD, **{n: "0" * len(_bits(dut, n)) for n in status})
    rec = {"name": case["name"], "edges": [], "reset_word_ok": None, "reset_unknown": 0,
           "status_outputs": status}

    # Reset, with the detectors' outputs unknown while the analog blocks are in reset.
    dut.clk8.value = 0
    has_en = hasattr(dut, "en")
    clears = [n for n in CLEARS if hasattr(dut, n)]
    if has_en:
        dut.en.value = 1
    for n in clears:
        getattr(dut, n).value = 0
    en_low = case.get("en_low")
    clr = case.get("clears", {})       # clear name: [first, last] CLK8 edge it is high
    unknown_clears = [n for n in clr if n not in clears]
    if unknown_clears:
        raise RuntimeError(f"cosim: the controller has no clear {unknown_clears}")
    force_off = case.get("force_off")  # force_en falls after this CLK8 edge
    dd_from = case.get("dd_stuck_from")   # [edge, value]: dd_high held from this edge on
    dut.force_en.value = 1 if force else 0
    dut.force_pos_e.value = int(force[0]) if force else 0
    dut.force_pos_o.value = int(force[1]) if force else 0
    dut.pd_late.value = Logic("X")
    dut.dd_high.value = Logic("X")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    await ReadOnly()
    words = {n: _bits(dut, n) for n in outputs}
    rec["reset_word_ok"] = all(words[n] == reset_word[n] for n in outputs)
    rec["reset_unknown"] = sum(any(c not in "01" for c in words[n]) for n in outputs)
    await Timer(500, unit="ps")
    dut.pd_late.value = 0
    dut.dd_high.value = 0
    await Timer(500, unit="ps")
    dut.rst_n.value = 1
    t0 = get_sim_time(unit="ps")          # the model's time 0: the reset's release

    after_lock = case.get("after_lock")     # edges to run after lock, or None: run them all
    k_lock = None
    nk = model.t_clk8.size
    half = int(round(params.clk8_cycles / 2 * stim.period))      # half a CLK8 period
    quarter = int(round(params.clk8_cycles / 4 * stim.period))
    for k in range(nk):
        await _wait_until(t0 + int(round(model.t_clk8[k])))
        pd_in, dd_in = _bits(dut, "pd_late"), _bits(dut, "dd_high")   # read at this edge
        dut.clk8.value = 1
        await ReadOnly()
        w = {n: _bits(dut, n) for n in outputs}
        unknown = [n for n in outputs if any(c not in "01" for c in w[n])]
        pe = cosim.position_of(w["ce"], w["fe"])
        po = cosim.position_of(w["co"], w["fo"])
        rec["edges"].append({"k": k, "t": float(model.t_clk8[k]), "pe": pe, "po": po,
                             "pre": w["pre"], "intg": w["intg"], "cmp": w["cmp"],
                             "lock_e": w["lock_e"], "lock_o": w["lock_o"], "lock": w["lock"],
                             "pd": pd_in, "dd": dd_in, "unknown": unknown,
                             "status": {n: w[n] for n in status}})
        if pe is None or po is None or unknown:
            # An invalid or unknown code cannot drive the model: record it and stop the case.
            rec["stopped"] = f"invalid or unknown outputs at CLK8 edge {k}: {unknown or 'code'}"
            break
        out = model.step(k, pe, po, intg=(w["intg"] == "1"), cmp=(w["cmp"] == "1"))
        if w["lock"] == "1" and k_lock is None:
            k_lock = k
        if out is None or (after_lock is not None and k_lock is not None and k - k_lock >= after_lock):
            break
        await Timer(quarter, unit="ps")
        dut.pd_late.value = int(out[0])
        stuck = dd_from and k + 1 >= dd_from[0] and k + 1 < case.get("dd_release", 10 ** 9)
        dut.dd_high.value = int(dd_from[1]) if stuck else int(out[1])
        if has_en:
            dut.en.value = 0 if (en_low and en_low[0] <= k + 1 <= en_low[1]) else 1
        for n, (a, b) in clr.items():
            getattr(dut, n).value = 1 if a <= k + 1 <= b else 0
        if force and force_off is not None and k >= force_off:
            dut.force_en.value = 0
        await Timer(half - quarter, unit="ps")
        dut.clk8.value = 0
    t_last = rec["edges"][-1]["t"] if rec["edges"] else 0.0
    rise, fall, rise_arc, fall_arc = model.output_edges(t_last, arcs=True)
    rec["t_in"] = [float(x) for x in model.input_rising() if x < t_last]
    rec["rise"] = [float(x) for x in rise]
    rec["fall"] = [float(x) for x in fall]
    # each edge's arc term (the skew_e or skew_o its arc adds, or 0): bench logic's references
    rec["rise_arc"] = [float(x) for x in rise_arc]
    rec["fall_arc"] = [float(x) for x in fall_arc]
    rec["period"] = stim.period
    rec["pd_log"] = [[float(a), int(b)] for a, b in model.pd_log]
    rec["dd_log"] = [[float(a), int(b), float(u)] for a, b, u in model.dd_log]
    await Timer(1, unit="ps")              # leave the read-only phase of the last edge
    dut.clk8.value = 0
    await Timer(1000, unit="ps")
    return rec


@cocotb.test()
async def cases(dut):
    """Every case of the configuration, each from its own reset."""
    with open(os.environ["TADLO_COSIM_CONFIG"]) as fh:
        cfg = json.load(fh)
    params = cosim.params_from_dict(cfg["params"])
    records = []
    for case in cfg["cases"]:
        records.append(await run_case(dut, params, case))
    with open(cfg["results"], "w") as fh:
        json.dump({"records": records}, fh)
