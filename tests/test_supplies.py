"""Tests of benches/lib/supplies.tcl: the power-by-block deck's supply pin a block, each fed
from VDDA through its own resistor."""

import os
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def tcl(script, tmp_path):
    f = tmp_path / "t.tcl"
    f.write_text("source %s\nsource %s\n%s\n" % (os.path.join(ROOT, "benches", "lib", "circuit.tcl"),
                                                 os.path.join(ROOT, "benches", "lib", "supplies.tcl"), script))
    return subprocess.run(["tclsh", str(f)], capture_output=True, text=True, timeout=60)


def test_split_of_the_analog_top(tmp_path):
    top = os.path.join(ROOT, "spice", "tadlo.spice")
    r = tcl("puts [supplies::split_top [circuit::slurp %s] tadlo]" % top, tmp_path)
    assert r.returncode == 0, r.stderr
    out = r.stdout
    head = [l for l in out.splitlines() if l.startswith(".subckt")][0].split()
    assert head[1] == "tadlo_supplies"
    assert head[-11:] == ["VDD_rcv", "VDD_div2", "VDD_div4", "VDD_line_e", "VDD_line_o", "VDD_xor",
                          "VDD_obuf", "VDD_replica", "VDD_bbpd", "VDD_ddet", "VSS"]
    assert "VDD" not in head
    lines = {l.split()[0]: l.split() for l in out.splitlines() if l.startswith("X")}
    want = {"Xrcv": "VDD_rcv", "Xdiv2": "VDD_div2", "Xdiv4": "VDD_div4", "Xle": "VDD_line_e", "Xlo": "VDD_line_o",
            "Xxor": "VDD_xor", "Xobuf": "VDD_obuf", "Xrep": "VDD_replica", "Xpd": "VDD_bbpd", "Xdd": "VDD_ddet"}
    assert set(lines) == set(want)
    for inst, pin in want.items():
        assert pin in lines[inst] and "VDD" not in lines[inst]
        # the node list is the original's with VDD renamed: same length, VDD's place
        assert lines[inst][-3] == pin


GROUPS = ("rcv", "div2", "div4", "line_e", "line_o", "xor", "obuf", "replica", "bbpd", "ddet")


def test_split_deck_feeds_each_group_from_vdda(tmp_path):
    top = os.path.join(ROOT, "spice", "tadlo.spice")
    r = tcl("set d \"* t\\nXDUT [join [circuit::top_pins] { }] tadlo\\n.end\\n\"\n"
            "puts [supplies::split_deck $d [circuit::slurp %s] tadlo]" % top, tmp_path)
    assert r.returncode == 0, r.stderr
    out = r.stdout.splitlines()
    assert out[1].endswith(" VDD_ddet VSS tadlo_supplies") and " VDDA " not in out[1]
    # the copy's definition in the deck, then one 0.1 ohm resistor a group from VDDA (no source)
    assert out[2].startswith("* tadlo_supplies") and ".ends tadlo_supplies" in out
    k = out.index(".ends tadlo_supplies")
    assert out[k + 1:k + 11] == ["RP%s VDDA VDD_%s 0.1" % (g.upper(), g) for g in GROUPS]
    assert out[k + 11] == ".end"
    assert not [l for l in out if l.startswith("VP")]


@pytest.mark.parametrize("body, match", [
    ("Xrcv A B VDD VSS rcv\nXnew A B VDD VSS rcv\n", "Xnew of t is in no supply group"),
    ("Xrcv A B VDD VSS rcv\nR1 A VDD 1k\n", "R1 of t is on VDD"),
    ("Xrcv A B VDDX VSS rcv\n", "Xrcv of t has no VDD node"),
])
def test_bad_tops_fail(tmp_path, body, match):
    text = ".subckt t A B VDD VSS\n%s.ends t\n" % body
    r = tcl("puts [supplies::split_top {%s} t]" % text, tmp_path)
    assert r.returncode != 0 and match in r.stderr


def test_group_without_instance_and_missing_top_fail(tmp_path):
    r = tcl("puts [supplies::split_top {.subckt t A VDD VSS\nXrcv A B VDD VSS rcv\n.ends\n} t]", tmp_path)
    assert r.returncode != 0 and "group div2 finds none" in r.stderr
    r = tcl("puts [supplies::split_top {.subckt u A VDD VSS\n.ends\n} t]", tmp_path)
    assert r.returncode != 0 and "no subcircuit t" in r.stderr
    r = tcl("puts [supplies::split_top {.subckt t A VSS\nXrcv A B VSS rcv\n.ends\n} t]", tmp_path)
    assert r.returncode != 0 and "no VDD pin" in r.stderr
