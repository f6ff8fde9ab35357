"""Every by-hand script that `make` lists (scripts/help.tcl), and the by-hand benches behind
them, in dry run (-dry-run 1, make ... DRY=1): each writes its decks or prints its plan, runs
no simulation (no run's log or waves beside a deck), and a broken one fails here. About 15 s
of one core in all (no ngspice, no Icarus run: the decks' Icarus builds only)."""

import os
import re
import shutil
import subprocess
import uuid

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(*cmd, timeout=300):
    if shutil.which(cmd[0]) is None:
        pytest.fail("%s is not installed" % cmd[0])
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run(list(cmd), capture_output=True, text=True, cwd=ROOT, env=env, timeout=timeout)


def ok(*cmd, timeout=300):
    out = run(*cmd, timeout=timeout)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "dry run" in out.stdout
    return out.stdout


def decks(folder, names):
    """Each named sub-folder holds a deck and nothing of a run."""
    for n in names:
        d = os.path.join(folder, n)
        assert os.path.isfile(os.path.join(d, "deck.sp")), d
        for f in ("run.log", "waves.txt", "rc"):
            assert not os.path.exists(os.path.join(d, f)), os.path.join(d, f)


@pytest.fixture
def repo_dir():
    """A folder inside the repository's build/ (scripts that name their run folder in a
    record want one there), removed afterwards."""
    d = os.path.join(ROOT, "build", "test_dry_runs", uuid.uuid4().hex[:8])
    os.makedirs(d)
    yield d
    shutil.rmtree(d, ignore_errors=True)


# Each target of `make` (scripts/help.tcl) and the test below that runs its script in dry run.
TARGETS = {"loop": "test_make_loop", "converge": "test_converge", "wireload": "test_wireload",
           "lineskew": "test_lineskew", "powerblocks": "test_powerblocks", "test": "test_make_test",
           "sim": "test_sim", "netlist": "test_builds", "logic": "test_builds", "clib": "test_builds",
           "plots": "test_plots", "docs-plots": "test_docs_plots", "deps": "test_builds",
           "clean": "test_builds"}


def test_every_target_of_make_has_its_dry_run():
    help_text = open(os.path.join(ROOT, "scripts", "help.tcl")).read()
    listed = set(re.findall(r"^  make ([a-z-]+)", help_text, re.M))
    assert listed == set(TARGETS)
    for name in TARGETS.values():
        assert name in globals(), name
    mk = open(os.path.join(ROOT, "Makefile")).read()
    for t in listed:
        recipe = re.search(r"^%s:.*\n\t(.*)$" % re.escape(t), mk, re.M)
        assert recipe and "$(D)" in recipe.group(1), t


def test_make_loop(tmp_path):
    out = ok("tclsh", "scripts/loop.tcl", "tt", "-dry-run", "1", "-dir", str(tmp_path))
    decks(tmp_path, ["stair_1", "stair_2", "stair_3"])
    assert "would run signoff sim signoff/tadlo.toml loop --corner tt" in out
    assert "scripts/lock_plot.tcl" in out


def test_bench_loop_and_model_dry_runs(tmp_path):
    # bench loop from given lock positions: the closed run's deck, preset from the record
    out = ok("tclsh", "benches/loop.tcl", "loop", "-corner", "tt", "-dry-run", "1", "-lock", "80,140",
             "-dir", str(tmp_path / "lock"))
    decks(tmp_path / "lock", ["closed"])
    assert "loop: lock positions even 80 odd 140; preset even 83 odd 137" in out
    assert "preset = 83 137" in (tmp_path / "lock" / "closed" / "window.txt").read_text()
    assert '"pe": 80' in (tmp_path / "lock" / "calibration.json").read_text()
    # bench model: its staircase as one run
    ok("tclsh", "benches/loop.tcl", "model", "-corner", "ff", "-dry-run", "1", "-dir", str(tmp_path / "model"))
    decks(tmp_path / "model", ["stair_1"])
    assert not (tmp_path / "model" / "stair_2").exists()
    # the per-position runs of -positions
    ok("tclsh", "benches/loop.tcl", "loop", "-corner", "tt", "-dry-run", "1", "-positions", "0,184",
       "-dir", str(tmp_path / "pos"))
    decks(tmp_path / "pos", ["cal_static_0", "cal_static_184"])
    # bench model takes no lock positions by hand
    bad = run("tclsh", "benches/loop.tcl", "model", "-corner", "tt", "-dry-run", "1", "-lock", "80,140",
              "-dir", str(tmp_path / "bad"))
    assert bad.returncode == 1 and "needs this run's calibration" in bad.stderr


def test_sim():
    out = ok("tclsh", "scripts/sim.tcl", "loop", "ss", "-dry-run", "1")
    assert "would run signoff sim signoff/tadlo.toml loop --corner ss" in out
    assert "tclsh benches/loop.tcl loop" in out
    assert run("tclsh", "scripts/sim.tcl", "nobench", "tt", "-dry-run", "1").returncode == 2
    assert run("tclsh", "scripts/sim.tcl", "loop", "nocorner", "-dry-run", "1").returncode == 2


def test_converge(tmp_path):
    # a loop run's closed deck (by hand, dry run) and a trajectory for its codes
    ok("tclsh", "benches/loop.tcl", "loop", "-corner", "tt", "-dry-run", "1", "-lock", "80,140",
       "-dir", str(tmp_path / "loop"))
    rows = ["edge,t_ns,pe,po,lock_e,lock_o,lock,lol_e,lol_o"]
    rows += ["%d,%.4f,%d,140,1,1,1,0,0" % (k, 0.5 + k * 1.6666667, 80 + k % 2) for k in range(60)]
    (tmp_path / "traj.csv").write_text("\n".join(rows) + "\n")
    out = ok("tclsh", "scripts/converge.tcl", "-dry-run", "1", "-corners", "tt,ff",
             "-runs", "%s,%s" % (tmp_path / "loop", tmp_path / "none"),
             "-codes-from", "%s,%s" % (tmp_path / "traj.csv", tmp_path / "traj.csv"), "-dir", str(tmp_path / "conv"))
    decks(tmp_path / "conv", ["tt_g50", "tt_g100", "tt_g200", "tt_t200"])
    assert "no loop run at ff" in out and "would run bench loop there" in out
    assert not (tmp_path / "none").exists()


def test_wireload(repo_dir):
    table = os.path.join(ROOT, "docs", "design", "wireload_results.md")
    before = open(table).read()
    out = ok("tclsh", "scripts/wireload.tcl", "-dry-run", "1", "-corners", "tt", "-dir", repo_dir)
    decks(os.path.join(repo_dir, "tt", "cal"), ["stair_1", "stair_2", "stair_3"])
    assert "-cwire-out 0.3f" in out and open(table).read() == before


def test_lineskew(tmp_path):
    out = ok("tclsh", "benches/line.tcl", "-corner", "tt", "-dry-run", "1", "-dir", str(tmp_path))
    decks(tmp_path, ["p0", "p432", "skew_first"])
    assert "one run a seed" in out


def test_powerblocks(tmp_path):
    # no positions given: the finder's deck (the lock positions come from its run) and the
    # main deck at the finder's positions; no position is typed into the script
    out = ok("tclsh", "benches/powerblocks.tcl", "-corner", "tt", "-dry-run", "1", "-dir", str(tmp_path))
    decks(tmp_path, ["find", "run"])
    # the finder at the even search's start, ESTART = 64, the odd line 64 positions above
    assert "positions even 64 odd 128" in out
    assert "v(xdut.fb)" in open(os.path.join(tmp_path, "find", "deck.sp")).read()
    src = open(os.path.join(ROOT, "benches", "powerblocks.tcl")).read()
    assert "RECORDED" not in src and "78 137" not in src
    # positions given: the main deck alone, at them
    given = tmp_path / "given"
    out = ok("tclsh", "benches/powerblocks.tcl", "-corner", "tt", "-dry-run", "1", "-dir", str(given),
             "-positions", "78,137")
    decks(given, ["run"])
    assert not os.path.exists(os.path.join(given, "find"))
    assert "fixed codes 78 137" in open(os.path.join(given, "run", "deck.sp")).read()


def test_drift(tmp_path):
    ok("tclsh", "benches/drift.tcl", "-corner", "tt", "-dry-run", "1", "-dir", str(tmp_path))
    decks(tmp_path, ["own", "t0", "t105", "v0.665", "v0.735"])
    # its arithmetic: the delays from phases, the odd path's predicted move
    st = run("tclsh", "benches/drift.tcl", "-selftest")
    assert st.returncode == 0 and "drift selftest: all passed" in st.stdout, st.stdout + st.stderr


def test_make_test():
    out = ok("tclsh", "scripts/test.tcl", "-dry-run", "1")
    assert "would run signoff run signoff/tadlo.toml" in out and "would run python3 -m pytest -q tests" in out


def test_plots(tmp_path):
    out = ok("tclsh", "scripts/plots.tcl", "-dry-run", "1", "-dir", str(tmp_path))
    decks(tmp_path, ["p0", "p32", "p130", "p432"])
    assert "scripts/plot_delay.py" in out


def test_docs_plots():
    png = os.path.join(ROOT, "docs", "plots", "lock_transient_tt.png")
    stamp = os.stat(png).st_mtime_ns if os.path.exists(png) else None
    out = ok("tclsh", "scripts/docs_plots.tcl", "lock", "tests/cases/loop_run/spec/loop/tt", "HEAD", "-dry-run", "1")
    assert "would draw docs/plots/lock_transient_tt.png" in out
    assert (os.stat(png).st_mtime_ns if os.path.exists(png) else None) == stamp
    bad = run("tclsh", "scripts/docs_plots.tcl", "stair", "tests/cases/loop_run/spec/loop/tt", "HEAD", "-dry-run", "1")
    assert bad.returncode == 1 and "no calibration.json" in bad.stderr


def test_builds():
    for script, want in (("netlist", "xschem"), ("logic", "iverilog"), ("clib", "gcc"), ("deps", "deps: dry run"),
                         ("clean", "would remove")):
        out = ok("tclsh", "scripts/%s.tcl" % script, "-dry-run", "1")
        assert want in out, script
    assert os.path.isdir(os.path.join(ROOT, "build"))
    # through make, as DRY=1 passes it
    out = run("make", "-s", "clean", "DRY=1")
    assert out.returncode == 0 and "clean: dry run" in out.stdout and os.path.isdir(os.path.join(ROOT, "build"))
