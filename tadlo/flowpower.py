"""Bench flow's switching activity: the routed netlist replaying a locked, tracking run of the RTL.

The run (:func:`activity_case`) is bench logic's case "lock from reset 4.8 GHz 50%" (tadlo.cosim's
lock cases: the RTL under Icarus with cocotb, its loops closed around the phase-domain model with
the typed-in tt figures of tests/cases/model_tt.txt), run on for AFTER_LOCK CLK8 edges after lock
instead of bench logic's 64. Its record holds the pd_late and dd_high that the RTL read at each
CLK8 edge. The flow's final netlist (6_final.v), with the kit's cells modelled from the typical
Liberty's functions by yosys (read_liberty, write_verilog), is then driven with those inputs at
the same times under Icarus, which writes a VCD of every net of the netlist over a window of
whole CLK8 periods in tracking: from WINDOW_SKIP edges after the edge at which lock rose to the
last edge. The netlist's top decides the bench: tadlo_ctrl, the controller alone, is replayed
by tb/tb_activity.sv with its inputs at the run's times; tadlo_logic, the controller with its
register block, by tb/tb_activity_logic.sv, which enables the controller over the APB bus and
aligns the run on the edge at which the controller leaves RESET (the first whose even code is
not P = 0's). The netlist's outputs at every edge of the replay must equal the RTL's
(positions decoded from the codes, PRE / INT / CMP, and for tadlo_ctrl lock_e, lock_o and
lock, which tadlo_logic has inside), or the replay is not the run and nothing is reported.

flow/report.tcl reads the VCD (read_vcd) and reports power at the typical corner from it, beside
the vectorless figure. This module writes ``activity/activity.json`` in the run folder with the
run's description (case, edges, the lock edge, the window) for tadlo.flowreport.

Run ``python3 -m tadlo.flowpower RUN_DIR LIB...`` (the typical Liberty files, as the flow lists
them in TC_NLDM_LIB_FILES). Exit status 2 on any error.
"""

from __future__ import annotations

import gzip
import json
import pathlib
import re
import shutil
import subprocess
import sys

from tadlo import cosim
from tadlo.model import ModelError, read_params_file

ROOT = cosim.ROOT
PARAMS = ROOT / "tests" / "cases" / "model_tt.txt"
TBS = {"tadlo_ctrl": ROOT / "tb" / "tb_activity.sv",
       "tadlo_logic": ROOT / "tb" / "tb_activity_logic.sv"}
DESIGN_NAME = "tadlo_logic"     # flow/config.mk's DESIGN_NAME
DESIGN_PATH = ("asap7", DESIGN_NAME, "base")
AFTER_LOCK = 512        # CLK8 edges run after lock
WINDOW_SKIP = 16        # edges after lock rose before the window opens
SUBDIR = "activity"
T_RST_PS = 2000         # tb_activity's reset, before the model's time 0
# The outputs compared edge by edge, as the record names them, for each top.
COMPARED = {"tadlo_ctrl": ("pe", "po", "pre", "intg", "cmp", "lock_e", "lock_o", "lock"),
            "tadlo_logic": ("pe", "po", "pre", "intg", "cmp")}


class ActivityError(RuntimeError):
    """The replay could not be made, or it is not the run."""


def activity_case():
    """Bench logic's lock case at 4.8 GHz and 50% input duty, run on AFTER_LOCK edges after lock."""
    base = [c for c in cosim.lock_cases() if c["name"] == "lock from reset 4.8 GHz 50%"]
    if len(base) != 1:
        raise ActivityError("tadlo.cosim has no case 'lock from reset 4.8 GHz 50%'")
    case = dict(base[0])
    n8 = 8
    case["after_lock"] = AFTER_LOCK
    case["cycles"] = n8 * (AFTER_LOCK + 200)
    case["name"] = case["name"] + f", run on {AFTER_LOCK} CLK8 edges after lock"
    return case


def lock_edge(rec):
    """Index of the first edge at which lock reads 1."""
    for i, e in enumerate(rec["edges"]):
        if e["lock"] == "1":
            return i
    raise ActivityError(f"case {rec['name']!r}: lock never rose")


def half_quarter(params, period):
    """CLK8's high time and the inputs' change after an edge, ps, as tadlo.cosim_cocotb has them."""
    half = int(round(params.clk8_cycles / 2 * period))
    quarter = int(round(params.clk8_cycles / 4 * period))
    return half, quarter


def div_edge(rec):
    """Index of the edge at which the controller leaves RESET: the first whose even position is
    not 0 (the search's start, or the force path's preset, is loaded there)."""
    for i, e in enumerate(rec["edges"]):
        if e["pe"] not in (0, None):
            return i
    raise ActivityError(f"case {rec['name']!r}: the even line never left P = 0")


def stimulus_text(rec, half, quarter, k_from, k_to, k_div=None):
    """The replay's stimulus file from a record (k_div: tb_activity_logic's alignment edge)."""
    edges = rec["edges"]
    if not 0 <= k_from < k_to < len(edges):
        raise ActivityError(f"window {k_from} .. {k_to} outside the record's {len(edges)} edges")
    head = f"{len(edges)} {half} {quarter} {k_from} {k_to}"
    if k_div is not None:
        if not 0 < k_div < k_from:
            raise ActivityError(f"alignment edge {k_div} not inside 1 .. {k_from - 1}")
        head += f" {k_div}"
    lines = [head]
    for k, e in enumerate(edges):
        if e["k"] != k:
            raise ActivityError(f"record edge {k} is numbered {e['k']}")
        if e["pd"] not in ("0", "1") or e["dd"] not in ("0", "1"):
            raise ActivityError(f"edge {k}: inputs {e['pd']!r}, {e['dd']!r} are not 0 or 1")
        lines.append(f"{int(round(e['t']))} {e['pd']} {e['dd']}")
    return "\n".join(lines) + "\n"


def parse_outputs(text, top="tadlo_ctrl", first=0):
    """The replay's output file -> list of dicts (the record's names; positions decoded); its
    lines number the run's edges from `first` on, one after the other."""
    nf = 11 if top == "tadlo_ctrl" else 8
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        f = raw.split()
        if len(f) != nf or not f[0].isdigit() or int(f[0]) != first + len(out):
            raise ActivityError(f"replay output line {n} garbled: {raw!r}")
        k, ce, fe, co, fo = int(f[0]), f[1], f[2], f[3], f[4]
        g = {"k": k, "pe": cosim.position_of(ce, fe), "po": cosim.position_of(co, fo),
             "pre": f[5], "intg": f[6], "cmp": f[7]}
        if top == "tadlo_ctrl":
            g.update({"lock_e": f[8], "lock_o": f[9], "lock": f[10]})
        out.append(g)
    return out


def compare(rec, replay, k_to, top="tadlo_ctrl", first=0):
    """Mismatches between the record and the replay over edges first .. k_to (a list of
    strings)."""
    bad = []
    if len(replay) != k_to + 1 - first:
        bad.append(f"the replay wrote {len(replay)} edges, not {k_to + 1 - first}")
    for e, g in zip(rec["edges"][first:k_to + 1], replay):
        for name in COMPARED[top]:
            if g[name] is None or str(g[name]) != str(e[name]):
                bad.append(f"edge {e['k']}: {name} {g[name]} on the netlist, {e[name]} in the RTL")
    return bad


def netlist_top(netlist):
    """The top module of the flow's netlist (ORFS writes one module, the design)."""
    names = re.findall(r"^module\s+(\w+)", netlist.read_text(), re.M)
    if len(names) != 1 or names[0] not in TBS:
        raise ActivityError(f"{netlist}: modules {names}, not one of {sorted(TBS)}")
    return names[0]


def cell_models(libs, out_v, work):
    """The kit's cells as Verilog modules from the Liberty files' functions (yosys)."""
    plain = []
    work = work / "lib"
    work.mkdir(exist_ok=True)
    for lib in libs:
        p = pathlib.Path(lib)
        if not p.is_file():
            raise ActivityError(f"missing Liberty file {p}")
        if p.suffix == ".gz":
            q = work / p.name[:-3]
            with gzip.open(p, "rb") as src, open(q, "wb") as dst:
                shutil.copyfileobj(src, dst)
            p = q
        plain.append(str(p))
    script = f"read_liberty -ignore_miss_func {' '.join(plain)}; write_verilog -noattr {out_v}"
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    shutil.rmtree(work)
    if r.returncode != 0 or not out_v.is_file():
        raise ActivityError(f"yosys could not model the cells: {r.stderr.strip()[-400:]}")


def run(run_dir, libs):
    """The replay in run_dir's activity folder; returns the description written to activity.json."""
    run_dir = pathlib.Path(run_dir).resolve()
    netlist = run_dir.joinpath("results", *DESIGN_PATH, "6_final.v")
    if not netlist.is_file():
        raise ActivityError(f"missing {netlist}")
    if not libs:
        raise ActivityError("no Liberty files given")
    work = run_dir / SUBDIR
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    top = netlist_top(netlist)
    params, _ = read_params_file(PARAMS)
    case = activity_case()
    (rec,) = cosim.run_cases(params, [case], work / "cosim", tag="activity")
    if rec.get("stopped"):
        raise ActivityError(f"the run stopped: {rec['stopped']}")
    k_lock = lock_edge(rec)
    k_from = k_lock + WINDOW_SKIP
    k_to = len(rec["edges"]) - 1
    if k_to - k_from < AFTER_LOCK // 2:
        raise ActivityError(f"the window {k_from} .. {k_to} is short: the run ended early")
    half, quarter = half_quarter(params, rec["period"])
    stim = work / "stim.txt"
    k_div = div_edge(rec) if top == "tadlo_logic" else None
    first = k_div if top == "tadlo_logic" else 0
    stim.write_text(stimulus_text(rec, half, quarter, k_from, k_to, k_div))
    cells = work / "cells.v"
    cell_models(libs, cells, work)
    tb = TBS[top]
    vvp = work / f"{tb.stem}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", tb.stem, "-o", str(vvp), str(tb),
                        str(netlist), str(cells)], capture_output=True, text=True)
    if r.returncode != 0:
        raise ActivityError(f"iverilog failed: {r.stderr.strip()[-600:]}")
    outs, vcd = work / "outputs.txt", work / "activity.vcd"
    r = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}", f"+out={outs}", f"+vcd={vcd}"],
                       capture_output=True, text=True, cwd=work)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or not vcd.is_file():
        raise ActivityError(f"the replay failed: {(r.stdout + r.stderr).strip()[-600:]}")
    bad = compare(rec, parse_outputs(outs.read_text(), top, first), k_to, top, first)
    if bad:
        raise ActivityError(f"the netlist's outputs differ from the RTL's at {len(bad)} points: "
                            + "; ".join(bad[:5]))
    t0, t1 = rec["edges"][k_from]["t"], rec["edges"][k_to]["t"]
    window_ps = round(t1) - round(t0)
    if top == "tadlo_logic":
        # tb_activity_logic runs CLK8 at one period, the run's first (its header).
        window_ps = (k_to - k_from) * (round(rec["edges"][1]["t"]) - round(rec["edges"][0]["t"]))
    desc = {"case": rec["name"], "params": str(PARAMS.relative_to(ROOT)), "edges": len(rec["edges"]),
            "lock_edge": k_lock, "window_edges": [k_from, k_to], "window_periods": k_to - k_from,
            "window_ns": window_ps / 1000.0, "vcd": str(vcd.relative_to(run_dir)),
            "scope": f"{tb.stem}/dut", "top": top, "compared_edges": k_to + 1 - first}
    (work / "activity.json").write_text(json.dumps(desc, indent=1) + "\n")
    (work / "scope.txt").write_text(desc["scope"] + "\n")
    return desc


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m tadlo.flowpower RUN_DIR LIB...", file=sys.stderr)
        return 2
    try:
        d = run(argv[0], argv[1:])
    except (ActivityError, cosim.CosimError, ModelError, OSError, KeyError, ValueError) as exc:
        print(f"flowpower: {exc}", file=sys.stderr)
        return 2
    print(f"flowpower: {d['case']}: lock at edge {d['lock_edge']}, window edges "
          f"{d['window_edges'][0]} .. {d['window_edges'][1]} ({d['window_ns']:.3f} ns), "
          f"{d['compared_edges']} edges of the netlist equal to the RTL's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
