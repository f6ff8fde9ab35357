"""Tests of tadlo.logicbench's own arithmetic (the checks' bands), on known answers."""

import pytest

from tadlo import logicbench
from tadlo.model import DelayTable, Params


def params(pd_offset, t_out, t_rep=40.0):
    return Params(table=DelayTable([(0, 150.0), (368, 700.0)]), t_rd=40.0, t_rep=t_rep,
                  t_div4=35.0, t_cq=20.0, t_out=t_out, pd_offset=pd_offset)


@pytest.mark.parametrize("pd, t_out, want", [
    (0.0, 40.0, 0.0),       # no threshold, output path equal to the replica
    (2.0, 40.0, -2.0),      # the detector decides as if FB came 2 ps later: FB settles 2 ps early
    (-2.0, 40.0, 2.0),      # the other sign
    (0.0, 41.5, 1.5),       # the output path 1.5 ps slower than the replica
    (2.0, 43.0, 1.0),       # both together
])
def test_static_phase_known_answer(pd, t_out, want):
    assert logicbench.static_phase_ps(params(pd, t_out)) == pytest.approx(want, abs=1e-12)
