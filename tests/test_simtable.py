"""tadlo.simtable: which rows of a signoff sim table are missed, and whether each is pending
(make loop's exit status). Tables written here in signoff's table.md layout."""

import subprocess
import sys

import pytest

from tadlo import simtable

LIMITS = '''
[[spec]]
name = "a_row"
figure = "b.x"
max = 1
about = "A row, with \\"quotes\\" and |pipes|"

[[spec]]
name = "b_row"
figure = "b.y"
min = 2
about = "B row"

[[spec]]
name = "c_stretch"
figure = "b.z"
max = 3
stretch = true
about = "Stretch: C"
'''
HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")


def table(a, b, c="met on the schematic (stretch)"):
    return (HEAD + f'| A row, with "quotes" and \\|pipes\\| | at most 1 | 0.5 | ps | tt | 0.5 | 0.5 | {a} |\n'
            f"| B row | at least 2 | 3 |  | tt | 3 | 3 | {b} |\n"
            f"| Stretch: C | at most 3 | 9 |  | tt | 9 | 9 | {c} |\n")


NAMES = simtable.row_names(LIMITS)


def test_all_met_is_nothing_open():
    rows, ok = simtable.open_rows(table("met on the schematic", "met"), NAMES, set())
    assert rows == [] and ok


@pytest.mark.parametrize("first", [True, False])
def test_a_missed_row_is_open_only_when_pending(first):
    # the missed row first or second, the other met: each order
    a, b = ("missed on the schematic", "met") if first else ("met", "not measured")
    name = "a_row" if first else "b_row"
    rows, ok = simtable.open_rows(table(a, b), NAMES, {f"tadlo:spec:{name}"})
    assert [r[0] for r in rows] == [name] and rows[0][2] and ok
    rows, ok = simtable.open_rows(table(a, b), NAMES, {"tadlo:spec:other", name})
    assert [r[0] for r in rows] == [name] and not rows[0][2] and not ok


def test_two_missed_one_pending_is_missed():
    rows, ok = simtable.open_rows(table("missed on the schematic", "not measured"), NAMES,
                                  {"tadlo:spec:b_row"})
    assert [(r[0], r[2]) for r in rows] == [("a_row", False), ("b_row", True)] and not ok


def test_a_missed_stretch_row_does_not_gate():
    rows, ok = simtable.open_rows(table("met", "met", "missed on the schematic (stretch)"), NAMES, set())
    assert rows == [] and ok


@pytest.mark.parametrize("bad", ["header", "cells", "status", "about", "empty"])
def test_garbled_table_fails(bad):
    t = table("met", "met")
    if bad == "header":
        t = t.replace("| Status |", "| State |", 1)
    elif bad == "cells":
        t = t.replace("| B row | at least 2 |", "| B row |", 1)
    elif bad == "status":
        t = t.replace("| B row | at least 2 | 3 |  | tt | 3 | 3 | met |", "| B row | at least 2 | 3 |  | tt | 3 | 3 | passed |")
    elif bad == "about":
        t = t.replace("| B row |", "| Bee row |")
    else:
        t = HEAD
    with pytest.raises(simtable.TableError):
        simtable.open_rows(t, NAMES, set())


def test_pending_keys_skip_comments():
    assert simtable.pending_keys("# a comment\ntadlo:spec:a_row   why\n\nfault-x  why\n") == {
        "tadlo:spec:a_row", "fault-x"}


def test_cli_exit_status(tmp_path):
    lim = tmp_path / "l.toml"
    lim.write_text(LIMITS)
    pend = tmp_path / "pending"
    pend.write_text("tadlo:spec:a_row  a reason in words\n")
    t = tmp_path / "table.md"

    def run(text):
        t.write_text(text)
        return subprocess.run([sys.executable, "-m", "tadlo.simtable", str(t), str(lim), str(pend)],
                              capture_output=True, text=True)
    r = run(table("missed on the schematic", "met"))
    assert r.returncode == 0 and r.stdout.strip().endswith("open")
    r = run(table("met", "missed on the schematic"))
    assert r.returncode == 1 and "b_row" in r.stdout and r.stdout.strip().endswith("missed")
    r = run("garbage\n")
    assert r.returncode == 2
    t.unlink()
    r = subprocess.run([sys.executable, "-m", "tadlo.simtable", str(t), str(lim), str(pend)],
                       capture_output=True, text=True)
    assert r.returncode == 2
