"""The staircase's pieces (benches/lib/calib.tcl: stair_pairs, STAIR_PIECES, piece_pairs,
piece_lists, split_parts, lock_piece_lists): known answers for the bench's three pieces, every pair in one piece
held twice beside its partner of the one-run staircase, ramps that rise on both lines by at
most 32 positions an edge, the one-run staircase's lists as the piece of every pair, the
lock staircase's windows in parts; a pair out of order, a ramp that would hold a line, or a
piece list that misses a pair fails."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CALIB = ROOT / "benches" / "lib" / "calib.tcl"
CIRCUIT = ROOT / "benches" / "lib" / "circuit.tcl"
# The line's size and its top position as benches/lib/circuit.tcl gives them (its text: sourcing
# it would set up a bench).
NC = int(re.search(r"variable NC (\d+)", CIRCUIT.read_text()).group(1))
TOP = 16 * (NC - 1)


def tcl(script, check=True):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    # calib.tcl is a library: sourcing it defines its procedures and settings and runs nothing
    # (no global of the bench set, nothing printed, no file written).
    pre = "source {%s}\nnamespace eval circuit {}\nproc circuit::top {} { return %d }\n" % (CALIB, TOP)
    # A script on stdin runs to its end after an error; caught, it exits 1.
    body = pre + "if {[catch {\n%s\n} msg]} { puts stderr $msg; exit 1 }\n" % script
    out = subprocess.run(["tclsh"], input=body, capture_output=True, text=True, timeout=60)
    if check:
        assert out.returncode == 0, out.stderr
    return out


def test_sourcing_the_library_runs_nothing(tmp_path):
    out = subprocess.run(["tclsh"], input="source {%s}\nputs [lsort [info procs calibrate*]]\n" % CALIB,
                         capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.split() == ["calibrate", "calibrate_lock", "calibrate_static", "calibrate_static_decks"]
    assert not list(tmp_path.iterdir())


def test_stair_arrangement():
    # bench model and -stair-whole 1: the staircase as one run; -stair-whole 1: the lock's too
    out = tcl("stair_arrangement 1 0\nputs [llength $STAIR_PIECES]\nputs $LOCK_PIECES").stdout.split()
    assert out == ["1", "3"]
    assert tcl("stair_arrangement 0 1\nputs [llength $STAIR_PIECES]\nputs $LOCK_PIECES").stdout.split() == ["3", "1"]
    bad = tcl("set STAIR_PIECES {{0 20} {16}}\nstair_arrangement 0 0", check=False)
    assert bad.returncode == 1 and "do not hold every pair once" in bad.stderr


def lists(piece):
    out = tcl("lassign [piece_lists [piece_pairs {%s}]] le lo\nputs $le\nputs $lo" % piece).stdout.splitlines()
    return [int(x) for x in out[0].split()], [int(x) for x in out[1].split()]


def pairs():
    return [tuple(int(x) for x in p.split()) for p in
            tcl("foreach p [stair_pairs] { puts $p }").stdout.splitlines()]


def pieces():
    return [[int(x) for x in p.split()] for p in tcl("foreach p $STAIR_PIECES { puts $p }").stdout.splitlines()]


def test_pairs_known_answer():
    got = pairs()
    assert got[0] == (0, 48) and got[1] == (16, 64) and got[6] == (48, 192) and got[7] == (80, 224)
    assert got[-3:] == [(304, 416), (336, 432), (368, 432)] and len(got) == 17


def test_the_pairs_hold_every_coarse_tap_and_stay_apart():
    got = pairs()
    assert TOP == 432
    taps = {p for pr in got for p in pr if p % 16 == 0}
    assert taps == set(range(0, TOP + 1, 16))
    assert all(48 <= o - e <= 144 for e, o in got), got


def test_the_bench_pieces_known_answer():
    assert pieces() == [[0, 20, 24, 28, 32, 48, 80], [16, 112, 144, 176, 208, 240], [272, 304, 336, 368]]
    le, lo = lists("0 20 24 28 32 48 80")
    assert le == [0, 0, 0, 20, 20, 24, 24, 28, 28, 32, 32, 48, 48, 80, 80]
    assert lo == [48, 48, 48, 80, 80, 96, 96, 128, 128, 160, 160, 192, 192, 224, 224]
    le, lo = lists("16 112 144 176 208 240")
    assert le == [0, 16, 16, 32, 48, 64, 80, 96, 112, 112, 144, 144, 176, 176, 208, 208, 240, 240]
    assert lo == [48, 64, 64, 96, 128, 160, 192, 224, 256, 256, 288, 288, 320, 320, 352, 352, 384, 384]
    le, lo = lists("272 304 336 368")
    assert le[:2] == [0, 25] and le[-8:] == [272, 272, 304, 304, 336, 336, 368, 368] and len(le) == 19
    assert lo[0] == 48 and lo[-8:] == [400, 400, 416, 416, 432, 432, 432, 432] and len(lo) == 19
    # the longest piece: 19 entries, against the one run's 35
    assert max(len(lists(" ".join(map(str, p)))[0]) for p in pieces()) == 19


def test_every_pair_in_one_piece_held_beside_its_partner():
    want = pairs()
    seen = []
    for p in pieces():
        le, lo = lists(" ".join(map(str, p)))
        assert len(le) == len(lo) <= 64 and le[0] == 0 and lo[0] == 48
        # both rise by at most 32 positions an edge
        for l in (le, lo):
            assert all(0 <= b - a <= 32 for a, b in zip(l, l[1:])), l
        # at each entry both lines step (a ramp, or a pair's first edge) or both hold (its
        # second), but for the odd line's last position, held beside two even ones as in the
        # one run; an entry where either line holds is one of the piece's pairs
        mine = [pr for pr in want if pr[0] in p]
        for k in range(1, len(le)):
            he, ho = le[k] == le[k - 1], lo[k] == lo[k - 1]
            assert he == ho or (ho and lo[k] == TOP), (k, le, lo)
            if he or ho:
                assert (le[k], lo[k]) in mine, (k, le, lo)
        for pr in mine:
            k = [i for i in range(1, len(le)) if (le[i], lo[i]) == pr]
            assert len(k) >= 2 and k[1] == k[0] + 1, (pr, le, lo)
        seen += mine
    assert sorted(seen) == sorted(want)


def test_the_whole_staircase_is_the_piece_of_every_pair():
    # the one-run staircase of before the pieces: each position after the first entry twice,
    # the odd list held at 432 to the even list's length, 35 entries
    le, lo = lists(" ".join(str(e) for e, _ in pairs()))
    assert le == [0] + [p for p in (0, 16, 20, 24, 28, 32, 48, 80, 112, 144, 176, 208, 240, 272, 304, 336, 368)
                        for _ in (0, 1)]
    assert lo == [48] + [p for p in (48, 64, 80, 96, 128, 160, 192, 224, 256, 288, 320, 352, 384, 400, 416, 432, 432)
                         for _ in (0, 1)]
    assert len(le) == 35


def test_ramp_rises_on_both_lines():
    # from the first entries (0, 48) to (100, 300): 7 entries (the odd line's 252 positions at
    # 32 an edge), the even line spread over them
    out = tcl("lassign [piece_lists {{100 300}}] le lo\nputs $le\nputs $lo").stdout.splitlines()
    le, lo = [int(x) for x in out[0].split()], [int(x) for x in out[1].split()]
    assert len(le) == 1 + 7 + 2
    assert le[-2:] == [100, 100] and lo[-2:] == [300, 300]
    for l in (le, lo):
        assert all(0 < b - a <= 32 for a, b in zip(l[:-1], l[1:-1])), l


@pytest.mark.parametrize("script, msg", [
    ("piece_lists {{100 300} {90 310}}", "lies below"),
    ("piece_lists {{2 300}}", "would hold a line"),
    ("piece_pairs {0 17}", "no pair"),
])
def test_bad_pieces_fail(script, msg):
    out = tcl(script, check=False)
    assert out.returncode != 0 and msg in out.stderr


def test_split_parts():
    got = tcl("puts [split_parts {1 2 3 4 5 6 7 8 9 10 11 12} 3]\nputs [split_parts {1 2 3 4 5 6 7 8} 3]").stdout.splitlines()
    assert got[0] == "{1 2 3 4} {5 6 7 8} {9 10 11 12}"
    assert got[1] == "{1 2 3} {4 5 6} {7 8}"
    assert tcl("split_parts {1 2} 3", check=False).returncode != 0


def entries(pairs_of_piece):
    """A piece's list length, as piece_lists builds it: the first entry, and for each pair the
    ramp from the entries before it (as many entries as the line further away needs at 32
    positions an edge) and the pair twice."""
    n, pe, po = 1, 0, 48
    for e, o in pairs_of_piece:
        n += max(max(0, -(-(e - pe) // 32) - 1), max(0, -(-(o - po) // 32) - 1)) + 2
        pe, po = e, o
    return n


def test_entry_count_is_piece_lists():
    for p in pieces():
        mine = [pr for pr in pairs() if pr[0] in p]
        assert entries(mine) == len(lists(" ".join(map(str, p)))[0])


def test_no_split_into_three_has_a_shorter_longest_piece():
    # every assignment of the staircase's pairs to three pieces (each pair beside its partner,
    # in the staircase's order within a piece): none has its longest piece under 19 entries,
    # and the bench's pieces reach 19 with both lines' 48 and 80 in one piece
    want = pairs()
    best = [None]

    def rec(i, groups, bound):
        if i == len(want):
            best[0] = max(entries(g) for g in groups)
            return True
        opened = False
        for g in groups:
            if not g:
                if opened:
                    break          # the pieces are unordered: open one empty piece only
                opened = True
            g.append(want[i])
            ok = entries(g) <= bound and rec(i + 1, groups, bound)
            g.pop()
            if ok:
                return True
        return False

    assert not rec(0, [[], [], []], 18)
    assert rec(0, [[], [], []], 19) and best[0] == 19
    bench = [[pr for pr in want if pr[0] in p] for p in pieces()]
    assert max(entries(g) for g in bench) == 19
    dm = {(0, 48), (20, 80), (48, 192), (80, 224)}       # odd 48, odd 80, even 48, even 80
    assert any(dm <= set(g) for g in bench)


def lock_pieces(pe, po, n=3):
    """The lock staircase's pieces for the windows around lock positions pe, po (the bench's
    windows: even 7 below to 4 above, odd 10 below to 1 above)."""
    out = tcl("""
lassign [lock_window %d 7 4] e0 e1
lassign [lock_window %d 10 1] o0 o1
set we {}; for {set p $e0} {$p <= $e1} {incr p} { lappend we $p }
set wo {}; for {set p $o0} {$p <= $o1} {incr p} { lappend wo $p }
foreach pc [lock_piece_lists $we $wo %d] { lassign $pc le lo; puts $le; puts $lo }
""" % (pe, po, n)).stdout.splitlines()
    return [([int(x) for x in out[i].split()], [int(x) for x in out[i + 1].split()]) for i in range(0, len(out), 2)]


def test_lock_pieces_known_answer_tt():
    got = lock_pieces(80, 141)
    assert got[0] == ([0, 32, 64, 73, 73, 74, 74, 75, 75, 76, 76], [48, 80, 112, 131, 131, 132, 132, 133, 133, 134, 134])
    assert got[2] == ([0, 32, 64, 81, 81, 82, 82, 83, 83, 84, 84], [48, 80, 112, 139, 139, 140, 140, 141, 141, 142, 142])


@pytest.mark.parametrize("pe, po", [(80, 141), (11, 57), (143, 216), (3, 20), (366, 368), (430, 432), (105, 151)])
def test_lock_pieces_cover_the_windows(pe, po):
    got = lock_pieces(pe, po)
    we = list(range(max(0, pe - 7), min(TOP, pe + 4) + 1))
    wo = list(range(max(0, po - 10), min(TOP, po + 1) + 1))
    # every piece starts at the same first edge, the line's own or its window's start below it
    assert {le[0] for le, _ in got} == {min(0, we[0])} and {lo[0] for _, lo in got} == {min(48, wo[0])}
    held_e, held_o = [], []
    for le, lo in got:
        assert len(le) == len(lo)
        for l in (le, lo):
            assert all(0 <= b - a <= 32 for a, b in zip(l, l[1:])), l
        held_e += sorted({le[k] for k in range(1, len(le)) if le[k] == le[k - 1] and le[k] in we})
        held_o += sorted({lo[k] for k in range(1, len(lo)) if lo[k] == lo[k - 1] and lo[k] in wo})
    # each window position held (twice) in one piece
    assert sorted(held_e) == we and sorted(held_o) == wo
    assert len(got) == min(3, len(we), len(wo))
