"""Tests of tadlo.flowpower's pieces: the replay's stimulus from a record, the replay's outputs
read back and compared with the record, the lock edge, on hand-made records with known answers."""

import pytest

from tadlo import flowpower as fp
from tadlo.loopcal import code_bits


def edge(k, t, pd, dd, pe=48, po=0, lock="0"):
    return {"k": k, "t": t, "pd": pd, "dd": dd, "pe": pe, "po": po, "pre": "1", "intg": "0",
            "cmp": "0", "lock_e": lock, "lock_o": lock, "lock": lock}


def record():
    return {"name": "hand-made", "edges": [edge(0, 1666.4, "0", "0"), edge(1, 3333.2, "1", "0"),
                                           edge(2, 4999.6, "0", "1", pe=49, lock="1"),
                                           edge(3, 6666.0, "1", "1", pe=49, po=3, lock="1")]}


def out_line(k, pe, po, lock="0"):
    ce, fe = code_bits(pe)
    co, fo = code_bits(po)
    return f"{k} {ce} {fe} {co} {fo} 1 0 0 {lock} {lock} {lock}"


def test_stimulus_known_answer():
    text = fp.stimulus_text(record(), 833, 417, 1, 3)
    assert text.splitlines() == ["4 833 417 1 3", "1666 0 0", "3333 1 0", "5000 0 1", "6666 1 1"]


@pytest.mark.parametrize("window", [(3, 1), (2, 2), (-1, 2), (1, 4)])
def test_stimulus_bad_window_fails(window):
    with pytest.raises(fp.ActivityError):
        fp.stimulus_text(record(), 833, 417, *window)


@pytest.mark.parametrize("field,value", [("pd", "x"), ("dd", "z"), ("k", 7)])
def test_stimulus_garbled_record_fails(field, value):
    rec = record()
    rec["edges"][2][field] = value
    with pytest.raises(fp.ActivityError):
        fp.stimulus_text(rec, 833, 417, 0, 3)


def test_replay_equal_to_record():
    text = "\n".join([out_line(0, 48, 0), out_line(1, 48, 0), out_line(2, 49, 0, "1"),
                      out_line(3, 49, 3, "1")]) + "\n"
    replay = fp.parse_outputs(text)
    assert [r["pe"] for r in replay] == [48, 48, 49, 49]
    assert [r["po"] for r in replay] == [0, 0, 0, 3]
    assert fp.compare(record(), replay, 3) == []


def test_replay_differences_found():
    # A position off by one at edge 3 and lock late at edge 2: both found, nothing else.
    text = "\n".join([out_line(0, 48, 0), out_line(1, 48, 0), out_line(2, 49, 0, "0"),
                      out_line(3, 49, 4, "1")]) + "\n"
    bad = fp.compare(record(), fp.parse_outputs(text), 3)
    assert len(bad) == 4                                   # lock_e, lock_o, lock at 2; po at 3
    assert any(b.startswith("edge 3: po 4") for b in bad)
    assert sum(b.startswith("edge 2: lock") for b in bad) == 3


def test_replay_short_or_invalid_fails():
    short = "\n".join([out_line(0, 48, 0), out_line(1, 48, 0)]) + "\n"
    assert fp.compare(record(), fp.parse_outputs(short), 3)           # too few edges
    bad_code = out_line(0, 48, 0).split()
    bad_code[1] = "1" * len(bad_code[1])                              # ce: not a valid code
    text = " ".join(bad_code) + "\n"
    assert fp.compare({"edges": record()["edges"][:1]}, fp.parse_outputs(text), 0)


@pytest.mark.parametrize("text", ["0 1 0\n", "1 " + out_line(0, 48, 0)[2:] + "\n", "x\n"])
def test_garbled_replay_output_fails(text):
    with pytest.raises(fp.ActivityError):
        fp.parse_outputs(text)


def test_lock_edge():
    assert fp.lock_edge(record()) == 2
    rec = record()
    for e in rec["edges"]:
        e["lock"] = "0"
    with pytest.raises(fp.ActivityError):
        fp.lock_edge(rec)


def test_activity_case_is_bench_logics_lock_case_run_on():
    c = fp.activity_case()
    assert c["period"] == pytest.approx(1e6 / 4800.0)
    assert c["duty"] == 0.5 and c["after_lock"] == fp.AFTER_LOCK
    assert "force" not in c and "clears" not in c and "en_low" not in c


def test_div_edge_and_logic_stimulus():
    # The edge that leaves RESET is the first whose even position is not 0: edge 1 here, when
    # the first edge still reads P = 0; the logic bench's header carries it last.
    rec = record()
    rec["edges"][0]["pe"] = 0
    assert fp.div_edge(rec) == 1
    text = fp.stimulus_text(rec, 833, 417, 2, 3, k_div=1)
    assert text.splitlines()[0] == "4 833 417 2 3 1"
    with pytest.raises(fp.ActivityError):
        fp.stimulus_text(rec, 833, 417, 2, 3, k_div=2)          # not before the window
    for e in rec["edges"]:
        e["pe"] = 0
    with pytest.raises(fp.ActivityError):
        fp.div_edge(rec)


def logic_line(j, pe, po):
    ce, fe = code_bits(pe)
    co, fo = code_bits(po)
    return f"{j} {ce} {fe} {co} {fo} 1 0 0"


def test_logic_replay_aligned_from_div_edge():
    # tadlo_logic's replay numbers the run's edges from the alignment edge (2 here) on and
    # has no lock columns; equal, then one position off.
    text = logic_line(2, 49, 0) + "\n" + logic_line(3, 49, 3) + "\n"
    replay = fp.parse_outputs(text, "tadlo_logic", 2)
    assert fp.compare(record(), replay, 3, "tadlo_logic", 2) == []
    text = logic_line(2, 49, 0) + "\n" + logic_line(3, 50, 3) + "\n"
    bad = fp.compare(record(), fp.parse_outputs(text, "tadlo_logic", 2), 3, "tadlo_logic", 2)
    assert len(bad) == 1 and bad[0].startswith("edge 3: pe 50")
    with pytest.raises(fp.ActivityError):          # numbered from the wrong edge
        fp.parse_outputs(text, "tadlo_logic", 0)
    with pytest.raises(fp.ActivityError):          # the controller's 11 columns
        fp.parse_outputs(out_line(2, 49, 0) + "\n", "tadlo_logic", 2)


def test_netlist_top(tmp_path):
    v = tmp_path / "6_final.v"
    v.write_text("module tadlo_logic (clk8);\n input clk8;\nendmodule\n")
    assert fp.netlist_top(v) == "tadlo_logic"
    v.write_text("module other (a);\nendmodule\n")
    with pytest.raises(fp.ActivityError):
        fp.netlist_top(v)
    v.write_text("module tadlo_logic (a);\nendmodule\nmodule tadlo_ctrl (a);\nendmodule\n")
    with pytest.raises(fp.ActivityError):
        fp.netlist_top(v)
