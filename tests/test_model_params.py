"""Tests of scripts/model_params.py: the parameter file written from bench model's output."""

import io
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params  # noqa: E402

from tadlo.model import read_params_file  # noqa: E402

LOG = """loop: corner tt
fb_delay_ps(0) = 280.5000   # even line, 2 clean edges, spread 0.243 ps
fb_delay_ps(368) = 920.2500   # odd line, 4 clean edges, spread 0.411 ps
model parameter t_rd_ps = 51.0
model parameter t_rep_ps = 45.0
model parameter t_div4_ps = 57.5
model parameter t_out_ps = 44.5
model parameter dm_ps = 0.125
model parameter n0 = 2
model parameter t_cq_ps = 52.0
model parameter pd_offset_ps = 0.75
model parameter dd_offset_pct = -0.125
model parameter dd_sense = -1
model parameter clk8_cycles = 8
model parameter pd_latency_ps = 21.5
model parameter dd_latency_ps = 33.25
odd_delay_ps(0) = 236.0000   # even line + the odd line's excess at 48 (1.000 ps)
odd_delay_ps(368) = 877.5000   # odd line, 4 clean edges
"""


def test_known_answer_reads_back(tmp_path):
    par, rows, odd = model_params.parse(LOG)
    out = io.StringIO()
    model_params.write(par, rows, odd, "tt", "a run", out)
    f = tmp_path / "p.txt"
    f.write_text(out.getvalue())
    p, info = read_params_file(str(f))
    assert info["corner"] == "tt"
    assert p.t_rd == pytest.approx(51.0) and p.t_rep == pytest.approx(45.0)
    assert p.pd_offset == pytest.approx(0.75) and p.dd_offset_pct == pytest.approx(-0.125)
    assert p.t_cq == pytest.approx(52.0) and p.dm == pytest.approx(0.125)
    assert p.dd_sense == -1
    # the whole FB delay at both ends, less t_rd and t_rep, is the line's delay
    assert p.table(0) == pytest.approx(280.5 - 51.0 - 45.0, abs=1e-6)
    assert p.table(368) == pytest.approx(920.25 - 51.0 - 45.0, abs=1e-6)
    # the odd line's own delay, input to DO, less t_rd; the counted CLK8 period, the latencies
    assert p.odd_table(0) == pytest.approx(236.0 - 51.0, abs=1e-6)
    assert p.odd_table(368) == pytest.approx(877.5 - 51.0, abs=1e-6)
    assert p.clk8_cycles == 8 and p.pd_latency == pytest.approx(21.5) and p.dd_latency == pytest.approx(33.25)


@pytest.mark.parametrize("key", ["clk8_cycles", "pd_latency_ps", "dd_latency_ps"])
def test_missing_measured_parameter_fails(key):
    text = "\n".join(ln for ln in LOG.splitlines() if not ln.startswith(f"model parameter {key} "))
    with pytest.raises(ValueError, match=key):
        model_params.parse(text)


def test_no_odd_rows_fails():
    text = "\n".join(ln for ln in LOG.splitlines() if not ln.startswith("odd_delay_ps"))
    with pytest.raises(ValueError, match="odd_delay_ps"):
        model_params.parse(text)


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="pd_offset_ps"):
        model_params.parse(LOG.replace("model parameter pd_offset_ps = 0.75\n", ""))


def test_missing_sense_fails():
    with pytest.raises(ValueError, match="dd_sense"):
        model_params.parse(LOG.replace("model parameter dd_sense = -1\n", ""))


def test_garbled_row_fails():
    with pytest.raises(ValueError, match="unparsed row"):
        model_params.parse(LOG.replace("fb_delay_ps(0) = 280.5000", "fb_delay_ps(0) = x280"))


def test_one_row_fails():
    with pytest.raises(ValueError, match="fewer than two"):
        model_params.parse(LOG.replace("fb_delay_ps(368) = 920.2500   # odd line, 4 clean edges, spread 0.411 ps\n", ""))
