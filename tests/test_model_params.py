"""Tests of scripts/model_params.py: the parameter file written from a bench's calibration
record (tadlo.calrec)."""

import io
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params  # noqa: E402

from tadlo import calrec  # noqa: E402
from tadlo.model import PARAM_KEYS, read_params_file  # noqa: E402

VALUES = {"t_rd_ps": 51.0, "t_rep_ps": 45.0, "t_div4_ps": 57.5, "t_out_ps": 44.5, "dm_ps": 0.125, "n0": 2,
          "clk8_cycles": 8, "pd_latency_ps": 21.5, "dd_latency_ps": 33.25, "skew_e_ps": -3.0,
          "skew_o_ps": 1.5, "t_cq_ps": 52.0, "pd_offset_ps": 0.75, "dd_offset_pct": -0.125, "dd_sense": -1}


def record(tmp_path, drop=(), table=None, odd=None):
    rec = {"record": calrec.FORMAT, "version": calrec.VERSION, "bench": "model", "corner": "tt",
           "period_ps": 208.333, "table_kind": "fb",
           "params": {k: {"value": v, "source": "the staircase, figure %s" % k}
                      for k, v in VALUES.items() if k not in drop},
           "table": table if table is not None else
           [{"P": 0, "ps": 280.5, "line": "even", "source": "even line, 2 clean edges, spread 0.243 ps"},
            {"P": 432, "ps": 920.25, "line": "odd", "source": "odd line, 4 clean edges, spread 0.411 ps"}],
           "odd_table": odd if odd is not None else
           [{"P": 0, "ps": 236.0, "line": "even", "source": "even line + the odd line's excess at 48 (1.000 ps)"},
            {"P": 432, "ps": 877.5, "line": "odd", "source": "odd line, 4 clean edges"}],
           "lock": {"pe": 78, "po": 138, "source": "solve"}}
    (tmp_path / "calibration.json").write_text(json.dumps(rec))
    return tmp_path


def test_known_answer_reads_back(tmp_path):
    out = io.StringIO()
    model_params.write(*model_params.read(str(record(tmp_path))), "a run", out)
    f = tmp_path / "model_tt.txt"
    f.write_text(out.getvalue())
    p, info = read_params_file(str(f))
    assert info["corner"] == "tt" and info["table_kind"] == "fb"
    # every parameter of the model's one list, the arcs' skews among them
    assert info["arcs"].startswith("rising and falling")
    assert (p.t_rd, p.t_rep, p.t_div4, p.t_cq, p.t_out, p.dm) == (51.0, 45.0, 57.5, 52.0, 44.5, 0.125)
    assert (p.pd_offset, p.dd_offset_pct, p.dd_sense, p.n0) == (0.75, -0.125, -1, 2)
    assert (p.clk8_cycles, p.pd_latency, p.dd_latency, p.skew_e, p.skew_o) == (8, 21.5, 33.25, -3.0, 1.5)
    # the table is whole FB delays: D(P) = FB - t_rd - t_rep; the odd line's own, less t_rd
    assert p.table(0) == pytest.approx(280.5 - 96.0) and p.table(432) == pytest.approx(920.25 - 96.0)
    assert p.odd_table(432) == pytest.approx(877.5 - 51.0)
    text = out.getvalue()
    assert "432   920.2500    # odd line, 4 clean edges" in text
    assert "the staircase, figure t_cq_ps" in text       # each parameter's source
    assert [ln.split(" = ")[0] for ln in text.splitlines()
            if " = " in ln and not ln.startswith("#") and ln.split(" = ")[0] in PARAM_KEYS] == list(PARAM_KEYS)


@pytest.mark.parametrize("key", list(PARAM_KEYS))
def test_missing_parameter_fails(tmp_path, key):
    with pytest.raises(ValueError, match=key):
        model_params.read(str(record(tmp_path, drop=(key,))))


def test_one_row_or_none_fails(tmp_path):
    with pytest.raises(ValueError, match="table of two rows"):
        model_params.read(str(record(tmp_path, table=[{"P": 0, "ps": 280.5}])))
    with pytest.raises(ValueError, match="odd_table of two rows"):
        model_params.read(str(record(tmp_path, odd=[])))


def test_garbled_or_missing_record_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="not a number"):
        d = record(tmp_path)
        rec = json.loads((d / "calibration.json").read_text())
        rec["params"]["t_rd_ps"]["value"] = "51"
        (d / "calibration.json").write_text(json.dumps(rec))
        model_params.read(str(d))
    assert model_params.main(["model_params.py", str(tmp_path / "none"), "a run"]) == 2
    assert "cannot read the calibration record" in capsys.readouterr().err
