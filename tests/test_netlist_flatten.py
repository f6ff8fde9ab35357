"""Tests of the flattening step of scripts/netlist.tcl (-flatten IN OUT CELL): a cell that draws
a repeated stage as a symbol of its own is netlisted with every transistor instance as a device
line of its own, so that each draws its own mismatch."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "netlist.tcl")
CASE = os.path.join(ROOT, "tests", "cases", "netlist_stages.spice")


def flatten(text, cell, tmp_path):
    fin = tmp_path / "in.spice"
    fout = tmp_path / "out.spice"
    fin.write_text(text)
    r = subprocess.run(["tclsh", SCRIPT, "-flatten", str(fin), str(fout), cell],
                       capture_output=True, text=True, timeout=60)
    return r, (fout.read_text() if fout.exists() else None)


def devices(text):
    return [l.split() for l in text.splitlines() if l[:1].upper() in ("M", "C")]


def test_known_answer(tmp_path):
    r, out = flatten(open(CASE).read(), "twoinv", tmp_path)
    assert r.returncode == 0, r.stderr
    # One .subckt, no instance and no stage definition left.
    assert len(re.findall(r"^\.subckt ", out, re.M)) == 1
    assert re.search(r"^\.subckt twoinv IN OUT VDD VSS$", out, re.M)
    assert not re.search(r"^X", out, re.M | re.I)
    d = {t[0]: t[1:5] for t in devices(out) if t[0][0] == "M"}
    assert sorted(d) == sorted(["MXA_MP", "MXA_MN", "MXB_X1_MP", "MXB_X1_MN", "MXB_X2_MP", "MXB_X2_MN"])
    # Ports map to the instance's nets, inner nets carry the instance's prefix.
    assert d["MXA_MN"] == ["MID", "IN", "VSS", "VSS"]
    assert d["MXB_X1_MP"] == ["XB_YB", "MID", "VDD", "VDD"]
    assert d["MXB_X2_MN"] == ["OUT", "XB_YB", "VSS", "VSS"]
    # The cell's own device is kept as it was.
    assert ["C1", "MID", "VSS", "{cwire}"] in devices(out)
    assert len(devices(out)) == 7


def test_no_stage_unchanged(tmp_path):
    text = ".subckt inv A Y VDD VSS\nMP Y A VDD VDD pmos_lvt l=20n nfin=1\n.ends\n"
    r, out = flatten(text, "inv", tmp_path)
    assert r.returncode == 0, r.stderr
    assert out == text


def test_undefined_stage_fails(tmp_path):
    text = open(CASE).read().replace("buf2\nC1", "buf3\nC1")
    r, _ = flatten(text, "twoinv", tmp_path)
    assert r.returncode != 0 and "buf3" in r.stderr


def test_port_count_fails(tmp_path):
    text = open(CASE).read().replace("XA IN MID VDD VSS inv1", "XA IN MID VDD inv1")
    r, _ = flatten(text, "twoinv", tmp_path)
    assert r.returncode != 0 and "ports" in r.stderr


def test_missing_ends_fails(tmp_path):
    text = open(CASE).read().rsplit(".ends", 1)[0]
    r, _ = flatten(text, "twoinv", tmp_path)
    assert r.returncode != 0 and ".ends" in r.stderr


def test_missing_cell_fails(tmp_path):
    r, _ = flatten(open(CASE).read(), "nocell", tmp_path)
    assert r.returncode != 0
