"""Tests of tadlo.mismatch, the mismatch convention of the offset benches: draws, copies,
counts, the command line, and the sign of delvtrand on the kit's devices (through ngspice)."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tadlo import mismatch as mm

ROOT = Path(__file__).resolve().parents[1]

CELL = """\
** two cells, M and N device lines, a continued line
.subckt other A Y VDD VSS
MP Y A VDD VDD pmos_lvt l=20n nfin=1
.ends
.subckt ddet CK PRE
+ VDD VSS
*.PININFO CK:I PRE:I VDD:B VSS:B
MKP CKB CK VDD VDD pmos_lvt l=20n nfin=2
NMKN CKB CK VSS VSS nmos_lvt l=20n nfin=2
MIA1 X CA S VSS nmos_lvt
+ l=20n nfin=1
CA1 CA VSS {65f*cfac} m=1
.ends
"""


# ---------------------------------------------------------------- draws


def test_draw_known_values():
    """Box-Muller on the Mersenne Twister seeded by 'tadlo-mismatch:SEED:KEY', worked out here."""
    import random
    r = random.Random("tadlo-mismatch:3:mia1")
    u1 = 1.0 - r.random()
    u2 = r.random()
    want = 0.015 * math.sqrt(-2 * math.log(u1)) * math.cos(2 * math.pi * u2)
    assert mm.draw(3, "MIA1") == want
    assert mm.draw(3, "NMIA1") == want          # the OSDI prefix does not change the device
    assert mm.draw(3, "mia1", sigma=0.030) == pytest.approx(2 * want)


def test_draw_repeats_and_differs():
    assert mm.draw(3, "NMIA1") == mm.draw(3, "NMIA1")
    assert mm.draw(3, "NMIA1") != mm.draw(4, "NMIA1")
    assert mm.draw(3, "NMIA1") != mm.draw(3, "NMIA2")
    assert mm.draw(0, "NMIA1") == 0.0


def test_draw_sigma_and_mean():
    v = np.array([mm.draw(7, f"M{i}") for i in range(4000)])
    assert abs(v.mean()) < 0.0008
    assert v.std() == pytest.approx(0.015, rel=0.05)
    w = np.array([mm.draw(7, f"M{i}", sigma=0.0075) for i in range(4000)])
    assert w.std() == pytest.approx(0.0075, rel=0.05)


def test_device_key():
    assert mm.device_key("NMKP") == "mkp"
    assert mm.device_key("MKP") == "mkp"
    assert mm.device_key("N1") == "n1"           # an N instance of its own keeps its name
    assert mm.device_key("MN1") == "mn1"
    assert mm.device_key("NMN1") == "mn1"


@pytest.mark.parametrize("seed, dev", [(-1, "MKP"), (1.5, "MKP"), (True, "MKP"), ("2", "MKP"),
                                       (1, "CA1"), (1, "")])
def test_draw_bad_input_fails(seed, dev):
    with pytest.raises(mm.MismatchError):
        mm.draw(seed, dev)


@pytest.mark.parametrize("sigma", [0, -0.015, float("nan")])
def test_draw_bad_sigma_fails(sigma):
    with pytest.raises(mm.MismatchError):
        mm.draw(1, "MKP", sigma)


# ---------------------------------------------------------------- copies and counts


def test_copy_of_the_named_cell():
    sub, draws = mm.mismatch_copy(CELL, "ddet", 5, "ddet_s5")
    lines = sub.splitlines()
    assert lines[0] == ".subckt ddet_s5 CK PRE VDD VSS"
    assert lines[-1] == ".ends ddet_s5"
    assert [d for d, _ in draws] == ["NMKP", "NMKN", "NMIA1"]
    assert "MP Y A" not in sub                    # the other cell is not copied
    for dev, v in draws:
        assert v == mm.draw(5, dev)
        stmt = re.search(rf"^{dev} .*?delvtrand=(\S+)$", sub, re.M | re.S)
        assert stmt and float(stmt.group(1)) == pytest.approx(v, abs=1e-8)   # 7 digits written
    # the continued device line keeps its continuation and carries the shift on its last line
    i = lines.index(next(x for x in lines if x.startswith("NMIA1")))
    assert lines[i + 1].startswith("+ l=20n nfin=1 delvtrand=")
    assert "CA1 CA VSS {65f*cfac} m=1" in lines
    assert mm.mismatch_copy(CELL, "ddet", 5, "ddet_s5")[0] == sub
    assert mm.mismatch_copy(CELL, "ddet", 6, "ddet_s5")[0] != sub


def test_copy_same_draws_from_m_and_n_netlists():
    n_form = re.sub(r"^M", "NM", CELL, flags=re.M)
    _, a = mm.mismatch_copy(CELL, "ddet", 9, "x")
    _, b = mm.mismatch_copy(n_form, "ddet", 9, "x")
    assert a == b


def test_copy_only_and_fixed():
    _, d = mm.mismatch_copy(CELL, "ddet", 5, "x", only="mk.")
    d = dict(d)
    assert d["NMIA1"] == 0.0 and d["NMKP"] == mm.draw(5, "MKP") and d["NMKN"] == mm.draw(5, "MKN")
    _, d = mm.mismatch_copy(CELL, "ddet", 5, "x", only="MIA1", fixed=0.015)
    assert dict(d) == {"NMKP": 0.0, "NMKN": 0.0, "NMIA1": 0.015}


def test_copy_nominal_is_zero():
    _, d = mm.mismatch_copy(CELL, "ddet", 0, "x")
    assert len(d) == 3 and all(v == 0.0 for _, v in d)


def test_counts():
    assert mm.count_transistors(CELL, "ddet") == 3
    assert mm.count_transistors(CELL, "other") == 1
    sub, _ = mm.mismatch_copy(CELL, "ddet", 5, "ddet_s5")
    assert mm.count_shifted(sub, "ddet_s5") == 3
    assert mm.count_shifted(CELL, "ddet") == 0
    # a device that lost its shift, one with two, one with a word: not counted
    lost = re.sub(r"(NMKN .*?) delvtrand=\S+", r"\1", sub)
    assert mm.count_shifted(lost, "ddet_s5") == 2
    twice = sub.replace("NMKP CKB", "NMKP CKB delvtrand=0.01", 1)
    assert mm.count_shifted(twice, "ddet_s5") == 2
    word = re.sub(r"(NMKP .*?delvtrand=)\S+", r"\1dvt", sub)
    assert mm.count_shifted(word, "ddet_s5") == 2


@pytest.mark.parametrize("text", [
    "",                                                                          # no cell
    CELL + CELL,                                                                  # twice
    ".subckt ddet A\nMP Y A VDD VDD pmos_lvt\n",                                  # no .ends
    ".subckt ddet A\nCA1 A 0 1f\n.ends\n",                                        # no transistor
    ".subckt ddet A\nMP Y A VDD VDD pmos_lvt delvtrand=0.01\n.ends\n",            # drawn twice
    ".subckt ddet A\nX1 A B inv\n.ends\n",                                        # an instance
    ".subckt ddet A\n.subckt in B\n.ends\n.ends\n",                               # nested
])
def test_copy_garbled_fails(text):
    with pytest.raises(mm.MismatchError):
        mm.mismatch_copy(text, "ddet", 1, "x")


def test_count_of_a_cell_with_an_instance_fails():
    with pytest.raises(mm.MismatchError):
        mm.count_transistors(".subckt ddet A\nMP Y A VDD VDD pmos_lvt\nX1 A B inv\n.ends\n", "ddet")


# ---------------------------------------------------------------- command line


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "tadlo.mismatch", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_copy(tmp_path):
    src = tmp_path / "cells.spice"
    src.write_text(CELL)
    out = tmp_path / "copy.spice"
    p = run_cli("copy", "--netlist", str(src), "--cell", "ddet", "--seed", "4", "--name", "ddet_s4",
                "--out", str(out))
    assert p.returncode == 0, p.stderr
    vals = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert vals["transistors"] == "3" and vals["devices"] == "3"
    want = math.sqrt(sum(mm.draw(4, d) ** 2 for d in ("MKP", "MKN", "MIA1")) / 3) * 1e3
    assert float(vals["rms_mv"]) == pytest.approx(want, abs=1e-3)
    text = out.read_text()
    assert text.startswith("* ddet with mismatch: seed 4, sigma 15.0 mV\n")
    assert mm.count_shifted(text, "ddet_s4") == 3


def test_cli_missing_file_and_cell_fail(tmp_path):
    p = run_cli("copy", "--netlist", str(tmp_path / "none.spice"), "--cell", "ddet", "--seed", "1",
                "--name", "x", "--out", str(tmp_path / "o.spice"))
    assert p.returncode == 2 and "mismatch:" in p.stderr
    src = tmp_path / "cells.spice"
    src.write_text(CELL)
    p = run_cli("copy", "--netlist", str(src), "--cell", "nocell", "--seed", "1",
                "--name", "x", "--out", str(tmp_path / "o.spice"))
    assert p.returncode == 2 and "nocell" in p.stderr


# ---------------------------------------------------------------- the sign of delvtrand


def test_delvtrand_sign_on_the_kit(tmp_path):
    """delvtrand is a shift of the gate voltage that lowers |Vt| when positive: on a one-fin
    nmos_lvt and pmos_lvt (tt, 25 C, |Vds| = 0.7 V), Id with delvtrand = +15 mV at |Vgs| =
    0.35 V equals Id without it at |Vgs| = 0.365 V within 1 %, and -15 mV equals 0.335 V; for
    the PMOS |Vgs| + 15 mV is its gate 15 mV lower. Each is also far (over 10 %) from the
    other sign's bias, so a swapped sign fails. Needs ngspice and the kit: their absence
    fails the test."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    model = Path(pdk) / "asap7/models/ngspice/7nm_TT.pm"
    assert osdi.is_file() and model.is_file()
    assert shutil.which("ngspice"), "ngspice not found"
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\nset ng_nomodcheck\n")
    vdd, vgs, dv = 0.7, 0.35, 0.015
    # device key (ngspice names are case-blind): (delvtrand, |Vgs|); z the nominal, dp/dm
    # shifted by delvtrand, gp/gm by |Vgs|
    cases = {"z": (0.0, vgs), "dp": (dv, vgs), "dm": (-dv, vgs), "gp": (0.0, vgs + dv), "gm": (0.0, vgs - dv)}
    deck = [f"* delvtrand against a gate-voltage shift\n.include {model}\n.temp 25", f"VS s 0 {vdd}"]
    for k, (d, g) in cases.items():
        deck += [f"VGN{k} gn{k} 0 {g}", f"VN{k} dn{k} 0 {vdd}",
                 f"NN{k} dn{k} gn{k} 0 0 nmos_lvt l=20n nfin=1 delvtrand={d}",
                 f"VGP{k} gp{k} 0 {vdd - g}", f"VP{k} dp{k} 0 0",
                 f"NP{k} dp{k} gp{k} s s pmos_lvt l=20n nfin=1 delvtrand={d}"]
    names = [f"i(v{t}{k})" for t in "np" for k in cases]
    deck += [".control", "op", "print " + " ".join(names), ".endc", ".end"]
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    got = {}
    for name in names:
        m = re.search(rf"^{re.escape(name)} = (\S+)$", p.stdout, re.M | re.I)
        assert m, f"no {name} in the output"
        got[name] = abs(float(m.group(1)))
    for t in "np":
        i = {k: got[f"i(v{t}{k})"] for k in cases}
        assert i["z"] > 1e-7, (t, i)
        assert i["dp"] == pytest.approx(i["gp"], rel=0.01), (t, i)   # +15 mV: |Vgs| + 15 mV
        assert i["dm"] == pytest.approx(i["gm"], rel=0.01), (t, i)   # -15 mV: |Vgs| - 15 mV
        assert i["dp"] > 1.1 * i["gm"] and i["dm"] < i["gp"] / 1.1, (t, i)   # the other sign is far
