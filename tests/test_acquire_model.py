"""acquire_model_error_pct (row model_acquire) against the model itself: the real model and
the controller's RTL under Icarus with cocotb (tadlo.cosim), the loop bench's case from its
preset, the unmodified tt parameters (tests/cases/model_tt.txt) against the same with the
fine step doubled and with the phase detector's offset 3 ps off. Each must read above the
row's 20%; the model against itself reads 0."""

import dataclasses
import pathlib

import numpy as np
import pytest

from tadlo import cosim, measure
from tadlo.model import DelayTable, read_params_file

ROOT = pathlib.Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_tt.txt"
LIMIT_PCT = 20.0       # the locked limits' row model_acquire
PRE, POST = 50, 12     # the loop bench's PRE_CYCLES (lock + window) and POST_CYCLES


def scaled(table, p0, k, reach=48):
    """The table with its steps multiplied by k within ``reach`` positions of p0 (its delay
    at p0 kept; beyond, the table's own steps, joined on): the loop case stays in reach."""
    lo, hi = max(0, p0 - reach), min(368, p0 + reach)
    d0 = table(p0)

    def d(p):
        q = min(max(p, lo), hi)
        return d0 + k * (table(q) - d0) + (table(p) - table(q))
    return DelayTable([(p, d(p)) for p in list(range(0, 368, 4)) + [368]])


@pytest.fixture(scope="module")
def phases(tmp_path_factory):
    # cocotb is a dependency (scripts/deps.tcl): a missing one fails here, never skips.
    import cocotb_tools.runner  # noqa: F401
    base, _ = read_params_file(pathlib.Path(__import__("os").environ.get("TADLO_TT", TT)))
    case, t_step, _, lock = cosim.loop_case(base, None, PRE, POST)
    pe, po = lock
    variants = {
        "base": base,
        "step_x2": dataclasses.replace(base, table=scaled(base.table, pe, 2.0),
                                       odd_table=scaled(base.odd_table, po, 2.0)),
        "pd_offset_plus3": dataclasses.replace(base, pd_offset=base.pd_offset + 3.0),
    }
    out = {}
    for name, p in variants.items():
        rec = cosim.run_cases(p, [case], tmp_path_factory.mktemp(name), tag=name)[0]
        assert not rec.get("stopped"), rec.get("stopped")
        out[name] = cosim.phase_rows(rec, t_step)
    return out


def test_model_against_itself_reads_zero(phases):
    err, rms, initial, n = measure.acquire_model_error_pct(phases["base"], phases["base"])
    assert err == 0.0 and rms == 0.0 and n >= 40 and initial > 1.0


@pytest.mark.parametrize("name", ["step_x2", "pd_offset_plus3"])
def test_a_wrong_model_fails_the_row(phases, name):
    # both orders: the variant as the model against the unmodified one as the transistors,
    # and the other way round
    a, *_ = measure.acquire_model_error_pct(phases[name], phases["base"])
    b, *_ = measure.acquire_model_error_pct(phases["base"], phases[name])
    print(f"{name}: {a:.2f}% and {b:.2f}%")
    assert a > LIMIT_PCT and b > LIMIT_PCT
