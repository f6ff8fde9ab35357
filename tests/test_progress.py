"""Tests of scripts/progress.tcl: the progress lines of `make sim` and `make loop`."""

import os
import re
import subprocess
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "progress.tcl")


def run_dir(path, tran, rc=None, log=None, age=0):
    path.mkdir(parents=True)
    (path / "deck.sp").write_text("* a deck\n.tran %s uic\n.end\n" % tran)
    if log is not None:
        (path / "run.log").write_text(log)
    if rc is not None:
        (path / "rc").write_text("%s\n" % rc)
    if age:
        t = time.time() - age
        os.utime(path / "deck.sp", (t, t))


def fake_loop(tmp_path):
    """The run folder of bench loop at tt with the calibration ended and the closed run a
    quarter through its 104.27 ns, 10 minutes after its deck was written."""
    top = tmp_path / "loop"
    run_dir(top / "tt" / "stair", "4.167p 3.3e-9 0 4.167p", rc=0, log="x")
    (top / "tt" / "pd_offset.log").write_text("offset_nominal_ps = 1\n")
    (top / "tt" / "pd_offset.rc").write_text("0\n")
    run_dir(top / "tt" / "pd_offset" / "f48" / "d20" / "r0" / "nominal", "1p 1n", rc=0, log="x")
    run_dir(top / "tt" / "pd_offset" / "f48" / "d20" / "r1" / "nominal", "1p 1n", rc=0, log="x")
    log = "Doing analysis\n" + "".join(" Reference value :  %.5e\r" % t for t in (1e-9, 2e-8, 2.606771e-8))
    run_dir(top / "tt" / "closed", "4.167p 1.042708e-07 0 4.167p", log=log, age=600)
    return top


def report(folder, since=0):
    r = subprocess.run(["tclsh", SCRIPT, str(folder), str(since)], capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout.splitlines(), r.stderr


def test_known_state(tmp_path):
    rc, lines, err = report(fake_loop(tmp_path))
    assert rc == 0, err
    assert len(lines) == 3
    assert re.fullmatch(r"progress \d\d:\d\d:\d\d: \S+/loop: tt/pd_offset ended \(exit status 0\)", lines[0])
    assert lines[1].endswith("tt/stair ended (exit status 0)")
    last = lines[2]
    assert "4 runs ended" in last and "tt/pd_offset: 2 of its own runs ended" in last
    # 26.07 ns of 104.27 is 25 %; 10 minutes for a quarter leaves 30
    assert "running: tt/closed at 26.07 of 104.27 ns simulated (25.0 %), about 30 min left in it" in last
    assert re.search(r"; latest file written \d+ s ago: tt/\S+$", last)


def test_since_leaves_out_an_earlier_run(tmp_path):
    top = fake_loop(tmp_path)
    rc, lines, _ = report(top, int(time.time()) + 5)
    assert rc == 0 and len(lines) == 1
    assert lines[0].endswith("0 runs ended; no ngspice run in progress") and "min in)" in lines[0]


def test_missing_folder_is_reported(tmp_path):
    rc, lines, _ = report(tmp_path / "none")
    assert rc == 0 and lines[0].endswith("no run folder %s yet" % (tmp_path / "none"))


def test_run_without_progress_or_stop(tmp_path):
    run_dir(tmp_path / "b" / "tt" / "r", "1p 2n", log="Circuit: x\n")
    run_dir(tmp_path / "b" / "tt" / "s", "1p", log=" Reference value :  1e-9\r")
    run_dir(tmp_path / "b" / "tt" / "w", "1p 2n")
    rc, lines, _ = report(tmp_path / "b")
    assert rc == 0
    assert "running: tt/r (no simulated time in its log yet)" in lines[-1]
    assert "running: tt/s (no simulated time in its log yet)" in lines[-1]
    assert "waiting: tt/w (deck written, no log yet)" in lines[-1]


def test_runner_keeps_the_exit_status_and_reports(tmp_path):
    top = fake_loop(tmp_path)
    # the folder of an earlier run: every file written 5 s or more before the runner starts
    for d, _, files in os.walk(top):
        for f in files:
            p = os.path.join(d, f)
            t = min(os.path.getmtime(p), time.time() - 5)
            os.utime(p, (t, t))
    t = tmp_path / "r.tcl"
    t.write_text("source %s\nset progress::PERIOD_MS 300\n"
                 "exit [progress::run %s bench [list sh -c {echo out; sleep 1.2; echo err >&2; exit 3}]]\n"
                 % (SCRIPT, top))
    r = subprocess.run(["tclsh", str(t)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 3
    assert r.stdout.startswith("out\n") and r.stderr == "err\n"
    # the runner reports only what was written after it started: the fake folder is older
    assert re.search(r"^progress \S+ \(0 min in\): bench: 0 runs ended; no ngspice run in progress$", r.stdout, re.M)
    t.write_text("source %s\nset progress::PERIOD_MS 300\n"
                 "exit [progress::run %s bench [list sh -c {exit 0}]]\n" % (SCRIPT, tmp_path / "none"))
    assert subprocess.run(["tclsh", str(t)], capture_output=True, timeout=60).returncode == 0
    t.write_text("source %s\nexit [progress::run %s bench [list /nonexistent/cmd]]\n" % (SCRIPT, top))
    r = subprocess.run(["tclsh", str(t)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 1 and "cannot start" in r.stderr
