"""The coarse section's schematics are generated (cells/coarse_draw.py): the committed files must
be the generator's output, xschem's netlist of the committed cell, flattened by
scripts/netlist.tcl, must be the generator's expected netlist device by device, and the drawing
check must stop on nets that touch."""
import filecmp
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
sys.path.insert(0, CELLS)
import coarse_draw as cd  # noqa: E402

FILES = ["coarse.sch"] + [f"{p}.{e}" for p in ("coarse_stage", "coarse_tap", "coarse_nand4s",
                                               "coarse_nor2s", "coarse_nand2s") for e in ("sch", "sym")]


def test_committed_files_are_the_generators(tmp_path):
    assert subprocess.run([sys.executable, os.path.join(CELLS, "coarse_draw.py"), "-o", str(tmp_path)],
                          capture_output=True, text=True, timeout=120).returncode == 0
    for f in FILES:
        assert filecmp.cmp(tmp_path / f, os.path.join(CELLS, f), shallow=False), f
        assert cd.HEAD in open(os.path.join(CELLS, f)).read(), f


def parse(text):
    got = {}
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][0] not in "MC":
            continue
        if t[0][0] == "M":
            got[t[0]] = (t[1], t[2], t[3], t[4], t[5], int(re.search(r"nfin=(\d+)", line).group(1)))
        else:
            assert t[3] == "{cwire}", line
            got[t[0]] = (t[1], t[2], "cwire")
    return got


def test_netlist_is_the_expected_one(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed: the drawing cannot be checked")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    r = subprocess.run(["xschem", "--rcfile", os.path.join(ROOT, "xschemrc"), "-n", "-s", "-q", "-x",
                        "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path),
                        "-N", "raw.spice", os.path.join(CELLS, "coarse.sch")],
                       capture_output=True, text=True, timeout=300, env=env)
    assert (tmp_path / "raw.spice").exists(), r.stdout + r.stderr
    r = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "netlist.tcl"), "-flatten",
                        str(tmp_path / "raw.spice"), str(tmp_path / "flat.spice"), "coarse"],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    text = (tmp_path / "flat.spice").read_text()
    ports = ["IN"] + [f"C{k}" for k in range(cd.NC)] + ["TA", "TB", "VDD", "VSS"]
    assert re.search(r"^\.subckt coarse " + " ".join(ports) + r"\s*$", text, re.M)
    got = parse(text)
    exp = cd.expected()
    assert sorted(got) == sorted(exp)
    assert {k: got[k] for k in exp if got[k] != exp[k]} == {}
    # the counts the cell's page gives
    assert sum(1 for v in got.values() if v[-1] != "cwire") == cd.transistors() == 510
    assert sum(1 for v in got.values() if v[-1] == "cwire") == 236


def test_expected_netlist_known_parts():
    exp = cd.expected()
    # stage 0 from IN, stage 27 from T26, the dummy from T27; the tap NAND2 of tap 27
    assert exp["MXS0_MN1"][:2] == ("M0", "IN")
    assert exp["MXS27_MP1"][:2] == ("M27", "T26")
    assert exp["MN1_28"][:2] == ("M28", "T27") and "MCT_28" not in exp
    assert exp["MXT27_MNA"][:3] == ("XT27_X", "T27", "VSS")
    # the last groups: taps 24, 26 (even) and 25, 27 (odd), two inputs tied to VDD
    assert [exp[f"MXBE3_MP{i}"][1] for i in range(4)] == ["A24", "A26", "VDD", "VDD"]
    assert [exp[f"MXBO3_MP{i}"][1] for i in range(4)] == ["A25", "A27", "VDD", "VDD"]
    # every input of a NAND4 once at every stack position
    for g in ("XBE0", "XBO2"):
        for p in range(4):
            assert sorted(exp[f"M{g}_MN{s}{p}"][1] for s in range(4)) == \
                sorted(exp[f"M{g}_MP{i}"][1] for i in range(4))
    # 14 taps a side, each on exactly one NAND4 input
    taps = [v[1] for k, v in exp.items() if re.match(r"MXB[EO]\d_MP\d$", k) and v[1] != "VDD"]
    assert sorted(taps) == sorted(f"A{k}" for k in range(cd.NC))


def test_drawing_check_stops_on_touching_nets(tmp_path):
    s = cd.Sch("t")
    s.wire(0, 0, 100, 0, "A")
    s.wire(50, 0, 50, 50, "B")          # B's end on A's wire
    with pytest.raises(cd.DrawError):
        s.write(str(tmp_path / "t.sch"))
    s = cd.Sch("t")
    s.wire(0, 0, 100, 0, "A")
    s.wire(50, 0, 150, 0, "B")          # overlapping along a line
    with pytest.raises(cd.DrawError):
        s.write(str(tmp_path / "t.sch"))
    s = cd.Sch("t")
    s.wire(0, 0, 100, 0, "A")
    s.wire(50, -50, 50, 50, "B")        # a crossing: no junction, no error
    s.wire(50, 0, 50, 0, "B")
    s.write(str(tmp_path / "t.sch"))
    assert sum(l.startswith("N ") for l in open(tmp_path / "t.sch")) == 2
    s = cd.Sch("t")
    s.wire(0, 0, 100, 0, "A")
    s.wire(40, 0, 40, 30, "A")          # a junction of one net splits its wire
    s.write(str(tmp_path / "t.sch"))
    assert sum(l.startswith("N ") for l in open(tmp_path / "t.sch")) == 3
