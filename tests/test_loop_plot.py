"""Tests of `make loop`'s last step: scripts/lock_plot.tcl finds the closed run of bench loop
under a signoff output folder and scripts/plot_lock.py draws it, on tests/cases/loop_run, a
small synthetic run (tests/cases/make_loop_run.py: made there, not simulated) with the known
answers that its generator states."""

import filecmp
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "loop_run"
CLOSED = RUN / "spec" / "loop" / "tt" / "closed"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import make_loop_run  # noqa: E402
import plot_lock  # noqa: E402


def lock_plot(*args):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "lock_plot.tcl"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_fixture_is_its_generators(tmp_path):
    d = pathlib.Path(make_loop_run.write(str(tmp_path)))
    for f in ("waves.txt", "codes.txt", "window.txt"):
        assert filecmp.cmp(d / f, CLOSED / f, shallow=False), f


def test_last_step_draws_the_run(tmp_path):
    out = tmp_path / "plots" / "lock_transient_tt.png"
    r = lock_plot("-from", RUN.relative_to(ROOT), "-corner", "tt", "-commit", "abc1234", "-out", out)
    assert r.returncode == 0, r.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size > 10000


def test_title_names_the_run_and_commit():
    name = plot_lock.run_name(str(CLOSED))
    assert name == "tests/cases/loop_run/spec/loop/tt/closed"
    t = plot_lock.title(name, "abc1234")
    assert "run folder tests/cases/loop_run/spec/loop/tt/closed" in t and "commit abc1234" in t
    assert not t.split("run folder ")[1].startswith("/")   # never an absolute path


def test_known_answers():
    s = plot_lock.series(str(CLOSED))
    m = np.arange(64)
    want = np.maximum(2.0, 12.0 - 0.25 * m)
    assert len(s["err_ps"]) == 64
    assert np.allclose(s["err_ps"], want, atol=1e-6)      # a swapped sign or edge would not
    assert (s["pe0"], s["po0"]) == (81, 135)
    # one value a CLK8 cycle of 8 code rows, from the preset's load on
    assert list(s["pe"][::8]) == make_loop_run.PE_SEQ
    assert list(s["po"][::8]) == make_loop_run.PO_SEQ
    assert s["window_ns"] == pytest.approx([40 / 4.8, 56 / 4.8])


def test_no_run_at_that_corner_fails(tmp_path):
    r = lock_plot("-from", RUN.relative_to(ROOT), "-corner", "ss", "-commit", "abc1234",
                  "-out", tmp_path / "x.png")
    assert r.returncode == 1
    assert "no closed run of bench loop at ss" in r.stderr
    assert not (tmp_path / "x.png").exists()


def test_missing_commit_fails(tmp_path):
    r = lock_plot("-from", RUN.relative_to(ROOT), "-corner", "tt", "-out", tmp_path / "x.png")
    assert r.returncode == 2 and "-commit" in r.stderr


@pytest.mark.parametrize("garble", ["row", "window", "codes"])
def test_garbled_run_fails(tmp_path, garble):
    d = tmp_path / "closed"
    shutil.copytree(CLOSED, d)
    if garble == "row":
        with open(d / "waves.txt", "a") as fh:
            fh.write("1e-8 0.7 oops\n")
    elif garble == "window":
        (d / "window.txt").write_text("corner = tt\nvdd = 0.7\n")
    else:
        (d / "codes.txt").unlink()
    with pytest.raises((ValueError, OSError)):
        plot_lock.series(str(d))


def test_run_outside_the_repository_fails(tmp_path):
    shutil.copytree(CLOSED, tmp_path / "closed")
    with pytest.raises(SystemExit, match="not inside the repository"):
        plot_lock.main(str(tmp_path / "closed"), str(tmp_path / "x.png"), "abc1234")
    assert not (tmp_path / "x.png").exists()


def test_preset_read_once_its_load_has_settled(tmp_path):
    # a copy of the run with one more code row 4 ps after the preset's load, decoding to
    # neither the reset position nor the preset (as a sample inside the pins' edge does): the
    # preset is still 81 / 135, and the trace starts at it
    d = pathlib.Path(make_loop_run.write(str(tmp_path)))
    lines = (d / "codes.txt").read_text().splitlines()
    t_load = 8.5 * make_loop_run.T                       # the first row holding the preset
    k = next(i for i, l in enumerate(lines[1:], 1) if abs(float(l.split()[0]) - t_load) < 1e-15)
    ce, fe = make_loop_run.code_bits(64)
    co, fo = make_loop_run.code_bits(128)
    bits = ce + fe + co + fo + [0, 0, 0]
    extra = "%.15g " % (t_load - 0.45 * make_loop_run.T + 4e-12) + " ".join("0.7" if b else "0" for b in bits)
    lines.insert(k, extra)
    (d / "codes.txt").write_text("\n".join(lines) + "\n")
    s = plot_lock.series(str(d))
    assert (s["pe0"], s["po0"]) == (81, 135)
    assert s["pe"][0] == 81 and s["po"][0] == 135
