"""benches/model.tcl by hand (the command the page on the phase-domain model gives) on the
tt parameters (tests/cases/model_tt.txt), and tests/faults/model_sensitivity.tcl's variants of them: the model
runs (the controller's RTL under Icarus with cocotb, about 15 s of one core), a file that
lacks a parameter or is for another corner fails, and the sensitivity script writes every
variant as it says."""

import os
import re
import shutil
import subprocess

import pytest

from tadlo import cosim
from tadlo.model import even_lock_position, odd_lock_position, read_params_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = os.path.join(ROOT, "tests", "cases", "model_tt.txt")
COMMAND = "tclsh benches/model.tcl -corner tt -table tests/cases/model_tt.txt"


def tclsh(*args, timeout=600):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run(["tclsh", *args], capture_output=True, text=True, cwd=ROOT, env=env, timeout=timeout)


def figures(text):
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))


def test_the_documented_command_is_this_one():
    doc = open(os.path.join(ROOT, "docs", "design", "model.md")).read()
    assert COMMAND in doc
    assert COMMAND in open(os.path.join(ROOT, "benches", "model.tcl")).read()


def test_model_by_hand_on_the_tt_parameters(tmp_path):
    out = tclsh("benches/model.tcl", "-corner", "tt", "-table", "tests/cases/model_tt.txt", "-dir", str(tmp_path))
    assert out.returncode == 0, out.stdout + out.stderr
    fig = figures(out.stdout)
    # The model on the tt file (its arcs' skews given), as run on this commit's model: the
    # worst lock counts over the six cases (even at 3.2 GHz), the same as bench model's own
    # run at tt on the calibration record the file was written from (even_lock 347, odd_lock
    # 264; the file's header names the run), and the loop case's settling.
    assert fig["even_lock_cycles"] == "347" and fig["odd_lock_cycles"] == "264"
    assert float(fig["model_settle_ns"]) == pytest.approx(1.7908, abs=1e-4)
    # the loop case's lock, the loop equations on the file's tables at 4.8 GHz, and its
    # presets 3 codes off (even above, odd below). By the rows: FB 395.17 ps at 64 and 422.62
    # at 80 against 2T = 416.67 ps, P near 76.5 on a straight line; the odd line's rows 459.71
    # at 128 and 515.10 at 160, plus dm 1.13 and t_rep 44.64, against FB(77) + T/2 = 521.1 ps,
    # P near 137.1
    p, _ = read_params_file(TT)
    pe, _ = even_lock_position(p, cosim.F48)
    po = odd_lock_position(p, cosim.F48, pe)
    assert (pe, po) == (77, 138)
    assert f"loop case: lock positions even {pe} odd {po}, preset {pe + 3} {po - 3}" in out.stdout
    assert "arcs rising and falling (skew_e_ps, skew_o_ps)" in out.stdout
    assert (tmp_path / "acquire.csv").is_file() and (tmp_path / "acquire_phase.csv").is_file()


@pytest.mark.parametrize("edit, match", [
    (lambda t: re.sub(r"(?m)^t_cq_ps = .*\n", "", t), "missing t_cq_ps"),
    (lambda t: t.replace("corner = tt", "corner = ss"), "is for corner ss, not tt"),
    (lambda t: re.sub(r"(?m)^skew_o_ps = .*\n", "", t), "skew_e_ps without the other"),
    (lambda t: t.replace("dm_ps = ", "bogus_ps = 1.0\ndm_ps = "), "unknown key 'bogus_ps'"),
])
def test_model_by_hand_on_a_bad_file_fails(tmp_path, edit, match):
    f = tmp_path / "bad.txt"
    f.write_text(edit(open(TT).read()))
    out = tclsh("benches/model.tcl", "-corner", "tt", "-table", str(f), "-dir", str(tmp_path / "run"))
    assert out.returncode == 2, out.stdout + out.stderr
    assert match in out.stdout + out.stderr
    assert not (tmp_path / "run" / "acquire.csv").exists()


def test_model_sensitivity_writes_every_variant(tmp_path):
    out = tclsh("tests/faults/model_sensitivity.tcl", "-dir", str(tmp_path), "-dry-run", "1", timeout=60)
    assert out.returncode == 0, out.stderr
    names = [ln.split(":")[0] for ln in out.stdout.splitlines()]
    assert len(names) == 15 and names[0] == "base"
    assert all("would run: tclsh" in ln and "benches/model.tcl -corner tt" in ln for ln in out.stdout.splitlines())
    assert not [p for p in tmp_path.iterdir() if p.name.startswith("run_")]      # nothing ran
    base, _ = read_params_file(TT)
    for name in names:
        p, info = read_params_file(str(tmp_path / (name + ".txt")))
        assert info["corner"] == "tt"
    assert read_params_file(str(tmp_path / "dd+10.txt"))[0].dd_offset_pct == 10.0
    assert read_params_file(str(tmp_path / "ddsense-1.txt"))[0].dd_sense == -1
    assert read_params_file(str(tmp_path / "n0=7.txt"))[0].n0 == 7
    # the slope scaled about position 0, both lines' tables alike: half the span at 0.5
    half = read_params_file(str(tmp_path / "slope0.5.txt"))[0]
    for t in ("table", "odd_table"):
        assert getattr(half, t).span_ps == pytest.approx(0.5 * getattr(base, t).span_ps, abs=1e-3), t
        assert getattr(half, t)(0) == pytest.approx(getattr(base, t)(0), abs=1e-9), t
    # one case by name; an unknown one fails
    one = tclsh("tests/faults/model_sensitivity.tcl", "-dir", str(tmp_path / "one"), "-dry-run", "1",
                "-cases", "pd+16", timeout=60)
    assert one.returncode == 0 and one.stdout.startswith("pd+16: dry run")
    assert tclsh("tests/faults/model_sensitivity.tcl", "-dir", str(tmp_path), "-cases", "nope", timeout=60).returncode == 2
