"""The lock staircase's stepper lists (benches/lib/calib.tcl, lock_list and lock_window):
known answers, each list rising by at most 32 positions an edge up to its window, every
window position held for two edges, the window clipped to the line's ends (0 and 432, the
top of a line of 28 taps)."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "lib" / "circuit.tcl"
CALIB = ROOT / "benches" / "lib" / "calib.tcl"
TOP = 432


def tcl(script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    # calib.tcl is a library: sourcing it defines its procedures and settings only. It takes
    # the line's size from circuit.tcl (circuit::top), which benches/loop.tcl sources first;
    # circuit.tcl prints the bench's CPU time at the exit (bench_cpu_min), left out here.
    out = subprocess.run(["tclsh"], input="source {%s}\nsource {%s}\n" % (CIRCUIT, CALIB) + script,
                         capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    lines = [x for x in out.stdout.splitlines() if not x.startswith("bench_cpu_min = ")]
    return " ".join(lines).split()


def window(p, below=7, above=4):
    lo, hi = (int(x) for x in tcl("puts [lock_window %d %d %d]" % (p, below, above)))
    return list(range(lo, hi + 1))


def test_lock_window_known_and_clipped():
    assert tcl("puts [circuit::top]") == [str(TOP)]
    assert window(80) == list(range(73, 85))
    assert window(140, 10, 1) == list(range(130, 142))
    assert window(3) == list(range(0, 8))
    assert window(366) == list(range(359, 371))           # a 24-tap line's top is no end now
    assert window(430) == list(range(423, TOP + 1))
    assert window(TOP, 10, 1) == list(range(422, TOP + 1))


def test_lock_lists_start_at_the_staircase_first_positions():
    # the pieces' first edges (lock_piece_lists) at the staircase's own first positions, the
    # first-position cases below
    assert tcl("puts [list [lindex $STAIR_POS_E 0] [lindex $STAIR_POS_O 0]]") == ["0", "48"]


def test_lock_windows_of_the_bench():
    # the bench's windows: 12 positions a line, the odd one lower (it falls with P_E first)
    got = tcl("puts [list $LOCK_BELOW_E $LOCK_ABOVE_E $LOCK_BELOW_O $LOCK_ABOVE_O]")
    be, ae, bo, ao = (int(x) for x in got)
    assert (be, ae, bo, ao) == (7, 4, 10, 1)


@pytest.mark.parametrize("first, p", [(0, 80), (48, 140), (0, 143), (48, 216), (0, 5), (48, 50),
                                      (0, 428), (48, TOP)])
def test_lock_list_ramps_then_holds(first, p):
    w = window(p)
    got = [int(x) for x in tcl("puts [lock_list %d {%s}]" % (first, " ".join(map(str, w))))]
    assert got[0] == min(first, w[0])
    n = len(got) - 2 * len(w)
    assert n >= 1 and got[n:] == [q for q in w for _ in (0, 1)]
    # rising, by at most 32 positions an edge (as the staircase's own lists step)
    assert all(0 <= b - a <= 32 for a, b in zip(got, got[1:]))


def test_lock_list_known_answer_tt():
    w = window(80)
    got = [int(x) for x in tcl("puts [lock_list 0 {%s}]" % " ".join(map(str, w)))]
    assert got[:5] == [0, 32, 64, 73, 73] and len(got) == 3 + 24


def test_lock_list_known_answer_at_the_top():
    # the odd line's window at the top (10 below, clipped at 432) from its first position 48:
    # 48 up by 32 to 400, then 422 .. 432 twice each
    w = window(TOP, 10, 1)
    got = [int(x) for x in tcl("puts [lock_list 48 {%s}]" % " ".join(map(str, w)))]
    assert got[:12] == list(range(48, 401, 32)) and got[12:14] == [422, 422]
    assert got[-2:] == [TOP, TOP] and len(got) == 12 + 22
