"""Tests of scripts/area.py: the analog blocks' area estimate from their devices."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import area  # noqa: E402

INV = """.subckt inv A Y VDD VSS
MP Y A VDD VDD pmos_lvt l=20n nfin=3 asej={1}
MN Y A VSS VSS nmos_lvt l=20n nfin=2
CW Y VSS 0.15f m=1
.ends
"""
PAIR = """* two inverters and a mixer of one device
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS
+ inv
.ends pair
"""
TOP = """.subckt tadlo A Y VDD VSS
Xp A B VDD VSS pair
Xi B Y VDD VSS inv
.ends tadlo
"""


def test_tiny_netlist_known_answer():
    rows = area.blocks(area.parse([("inv", INV), ("pair", PAIR), ("top", TOP)]))
    # pair holds instances: one row for each of them; inv is a leaf: one row
    assert rows == [("Xp (pair): X1 (inv)", 2, 5), ("Xp (pair): X2 (inv)", 2, 5), ("Xi (inv)", 2, 5)]
    lines, nd, nf = area.table(rows, util=0.2)
    assert (nd, nf) == (6, 15)
    # one fin under one gate: 54 nm x 27 nm = 0.001458 um2; 5 fins = 0.00729 um2, / 0.2 = 0.0365
    assert area.FIN_AREA_UM2 == pytest.approx(0.001458)
    assert lines[2] == "| Xp (pair): X1 (inv) | 2 | 5 | 0.007 | 0.04 |"
    assert "| 6 | 15 | 0.022 | **0.1** |" in lines[-1]


def test_real_top_counts_every_device():
    nl = os.path.join(area.ROOT, "build", "netlist")
    if not os.path.isdir(nl):
        pytest.fail("no build/netlist: run make netlist")
    rows = area.blocks(area.parse(area.read_texts(nl, os.path.join(area.ROOT, "spice"))))
    # the row 'devices' of the datasheet read 1491 transistors in the analog top with coarse
    # sections of 24 taps (402 each) and the duty detector of 157; at 28 taps each coarse
    # section has 510 (cells/coarse.md, 2 x 108 more), and the detector's retiming of INT
    # (three ddlat stages of 12, their two clock inverters and the compare's start gate) 46
    # more (203 in ddet): 1491 + 216 + 46
    assert sum(n for _, n, _ in rows) == 1753


@pytest.mark.parametrize("bad, match", [
    (INV.replace(" nfin=2", ""), "no whole nfin"),
    (INV.replace("nfin=2", "nfin=2.5"), "no whole nfin"),
    (INV.replace("l=20n nfin=3", "l=30n nfin=3"), "gate length"),
    (INV.replace(".ends\n", ""), "no .ends"),
    (INV.replace("pmos_lvt", "res"), "not 'M D G S B MODEL"),
    (INV.replace("nfin=3", "nfin=3 m=2"), "multiplier"),
])
def test_garbled_leaf_fails(bad, match):
    with pytest.raises(area.AreaError, match=match):
        area.blocks(area.parse([("inv", bad), ("pair", PAIR), ("top", TOP)]))


def test_unknown_subcircuit_or_missing_top_fails():
    with pytest.raises(area.AreaError, match="no file defines subcircuit inv"):
        area.blocks(area.parse([("pair", PAIR), ("top", TOP)]))
    with pytest.raises(area.AreaError, match="the top tadlo"):
        area.blocks(area.parse([("inv", INV)]))


def test_missing_netlists_fail(tmp_path, capsys):
    assert area.main(["--netlist", str(tmp_path)]) == 1
    assert "no netlists" in capsys.readouterr().err
