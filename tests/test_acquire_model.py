"""acquire_model_error_pct (row model_acquire) against the model itself: the real model and
the controller's RTL under Icarus with cocotb (tadlo.cosim), the loop bench's case from its
preset, the unmodified tt parameters (tests/cases/model_tt.txt, each path's falling arc apart
from its rising one by the skews the staircase measured) and the same with one arc a path
(skews 0), each against the same with the fine step doubled, the phase detector's offset 3 ps off, the codes a controller cycle late and the duty
detector's threshold 2 points off. Each must read above the row's 20%; the model against
itself reads 0."""

import dataclasses
import pathlib

import numpy as np
import pytest

from tadlo import cosim, measure
from tadlo.model import TOP, DelayTable, read_params_file

ROOT = pathlib.Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_tt.txt"
LIMIT_PCT = 20.0       # the locked limits' row model_acquire
PRE, POST = 50, 12     # the loop bench's PRE_CYCLES (lock + window) and POST_CYCLES


def scaled(table, p0, k, reach=48):
    """The table with its steps multiplied by k within ``reach`` positions of p0 (its delay
    at p0 kept; beyond, the table's own steps, joined on): the loop case stays in reach."""
    lo, hi = max(0, p0 - reach), min(TOP, p0 + reach)
    d0 = table(p0)

    def d(p):
        q = min(max(p, lo), hi)
        return d0 + k * (table(q) - d0) + (table(p) - table(q))
    return DelayTable([(p, d(p)) for p in list(range(0, TOP, 4)) + [TOP]])


@pytest.fixture(scope="module")
def phases(tmp_path_factory):
    # cocotb is a dependency (scripts/deps.tcl): a missing one fails here, never skips.
    import cocotb_tools.runner  # noqa: F401
    base, _ = read_params_file(pathlib.Path(__import__("os").environ.get("TADLO_TT", TT)))
    case, t_step, _, lock = cosim.loop_case(base, None, PRE, POST)
    pe, po = lock
    # the file's arcs (skew_e_ps, skew_o_ps as the staircase measured them at tt: -3.79 and
    # -2.07 ps), and the same with one arc a path
    assert base.skew_e != 0.0 and base.skew_o != 0.0, "the parameter file gives no arcs' skews"
    one = dataclasses.replace(base, skew_e=0.0, skew_o=0.0)
    variants = {"base": base, "one_arc": one}
    for tag, b in (("", base), ("one_arc_", one)):
        variants.update({
            tag + "step_x2": dataclasses.replace(b, table=scaled(b.table, pe, 2.0),
                                                 odd_table=scaled(b.odd_table, po, 2.0)),
            tag + "pd_offset_plus3": dataclasses.replace(b, pd_offset=b.pd_offset + 3.0),
            tag + "dd_offset_plus2": dataclasses.replace(b, dd_offset_pct=b.dd_offset_pct + 2.0),
        })
    # the codes a whole controller cycle later (a latency one cycle long): kept as the record
    variants["latency_plus_cycle"] = dataclasses.replace(base, t_cq=base.t_cq + 8 * case["period"])
    out = {}
    for name, p in variants.items():
        rec = cosim.run_cases(p, [case], tmp_path_factory.mktemp(name), tag=name)[0]
        assert not rec.get("stopped"), rec.get("stopped")
        out[name] = rec if name == "latency_plus_cycle" else cosim.phase_rows(rec, t_step)
    out["t_step"] = t_step
    return out


@pytest.mark.parametrize("base", ["base", "one_arc"])
def test_model_against_itself_reads_zero(phases, base):
    err, rms, initial, n = measure.acquire_model_error_pct(phases[base], phases[base])
    assert err == 0.0 and rms == 0.0 and n >= 40 and initial > 1.0


@pytest.mark.parametrize("base", ["base", "one_arc"])
@pytest.mark.parametrize("name", ["step_x2", "pd_offset_plus3", "dd_offset_plus2"])
def test_a_wrong_model_fails_the_row(phases, base, name):
    # both orders: the variant as the model against the unmodified one as the transistors,
    # and the other way round; with the arcs apart and with one arc
    v = name if base == "base" else "one_arc_" + name
    a, *_ = measure.acquire_model_error_pct(phases[v], phases[base])
    b, *_ = measure.acquire_model_error_pct(phases[base], phases[v])
    print(f"{v}: {a:.2f}% and {b:.2f}%")
    assert a > LIMIT_PCT and b > LIMIT_PCT


def test_the_arcs_show_in_the_figure(phases):
    # a model without the arcs' skews against one with them: the mean moves by half the skew
    a, *_ = measure.acquire_model_error_pct(phases["one_arc"], phases["base"])
    print(f"one arc against two: {a:.2f}%")
    assert a > 5.0


def test_codes_a_cycle_late_give_no_figure(phases):
    # codes that reach the lines a whole controller cycle late leave the cycle after the
    # preset's arrival with output edges missing (P jumps from 0 to the preset inside it): the
    # per-edge errors cannot be taken, and the bench prints no figure (the row fails)
    with pytest.raises(measure.MeasureError, match="edges within half a period"):
        cosim.phase_rows(phases["latency_plus_cycle"], phases["t_step"])
