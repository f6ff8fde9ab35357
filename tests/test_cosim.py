"""The controller's RTL under Icarus (cocotb) closed around the model: tadlo.cosim.

Runs real simulations (a few seconds): cocotb and Icarus must be installed; a missing one is
a failure, never a skip.
"""

import pytest

from tadlo import cosim
from tadlo.model import DelayTable, Params, even_lock_position, odd_lock_position

T48 = 1e6 / 4800.0


def params():
    return Params(table=DelayTable([(0, 148.0), (368, 700.0)]), t_rd=40.0, t_rep=60.0, t_div4=35.0)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    p = params()
    pe, _ = even_lock_position(p, T48)
    po = odd_lock_position(p, T48, pe)
    cases = [
        {"name": "reset", "period": T48, "duty": 0.5, "cycles": 1600, "after_lock": 8},
        {"name": "force", "period": T48, "duty": 0.2, "cycles": 400, "force": [pe + 3, po + 3]},
        {"name": "stuck", "period": T48, "duty": 0.5, "cycles": 400, "pd_stuck": 1},
    ]
    return p, (pe, po), cosim.run_cases(p, cases, tmp_path_factory.mktemp("cosim"), tag="t")


def test_lock_from_reset_at_the_loop_equations_positions(records):
    p, (pe, po), rec = records
    r = rec[0]
    assert not r.get("stopped") and r["reset_word_ok"] and r["reset_unknown"] == 0
    ev, od = cosim.lock_cycles(r)
    assert ev is not None and od is not None and 0 < ev < 600
    last = r["edges"][-1]
    assert abs(last["pe"] - pe) <= 2 and abs(last["po"] - po) <= 3
    # The edge that set lock_e passed the even code to the odd line.
    ie = cosim.first_edge(r, "lock_e")
    assert r["edges"][ie]["po"] == r["edges"][ie]["pe"]


def test_force_path_loads_presets_and_locks(records):
    _, (pe, po), rec = records
    e = rec[1]["edges"]
    assert (e[0]["pe"], e[0]["po"]) == (pe + 3, po + 3)
    k = cosim.first_edge(rec[1], "lock")
    assert k is not None and k < 30
    assert len(rec[1]["rise"]) > 300 and len(rec[1]["t_in"]) > 300


def test_stuck_phase_detector_never_locks(records):
    r = records[2][2]
    assert cosim.first_edge(r, "lock_e") is None
    assert r["edges"][-1]["pe"] == 368          # the search rests at the top end
    assert all(x["pd"] == "1" for x in r["edges"][1:])
