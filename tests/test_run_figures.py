"""Tests of scripts/run_figures.py: the figures table from bench logs."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_figures  # noqa: E402


def test_figures_known_lines():
    rows = run_figures.figures("loop: corner tt\nduty_pct = 49.8998\n  jitter_pp_ps = 4.9864\n"
                               "FAILED settle_ns not measured: no step run\nnote = text\n")
    assert rows == [("duty_pct", "49.8998"), ("jitter_pp_ps", "4.9864"),
                    ("FAILED", "settle_ns not measured: no step run")]


def test_table_names_each_run(tmp_path, capsys):
    a = tmp_path / "a.log"
    a.write_text("offset_ps = 1.3513\n")
    assert run_figures.main(["x", "pd_offset:tt:schematic:%s" % a]) == 0
    out = capsys.readouterr().out
    assert "| pd_offset | tt | offset_ps | 1.3513 | schematic | %s |" % a in out


def test_missing_log_and_empty_log_fail(tmp_path):
    assert run_figures.main(["x", "loop:tt:schematic:%s" % (tmp_path / "none.log")]) == 2
    e = tmp_path / "e.log"
    e.write_text("no figures here\n")
    assert run_figures.main(["x", "loop:tt:schematic:%s" % e]) == 2
    assert run_figures.main(["x", "garbled-argument"]) == 2


def test_only_keeps_the_named_figures_and_failures(tmp_path, capsys):
    a = tmp_path / "a.log"
    a.write_text("offset_ps = 1.3513\noffset_seed1_ps = 0.2\nFAILED something went wrong\n")
    assert run_figures.main(["x", "--only", "offset_ps", "pd_offset:tt:schematic:%s" % a]) == 0
    out = capsys.readouterr().out
    assert "offset_ps | 1.3513" in out and "offset_seed1_ps" not in out and "something went wrong" in out
