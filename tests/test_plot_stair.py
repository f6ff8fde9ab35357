"""Tests of scripts/plot_stair.py: the lines' delay per code from a staircase's figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_stair  # noqa: E402

FIGS = """fb_delay_ps(0) = 279.1533   # even line, 2 clean edges, spread 0.073 ps
fb_delay_ps(48) = 362.1051   # even line, 1 clean edges, spread 0.006 ps
fb_delay_ps(64) = 389.6955   # odd line, 1 clean edges, spread 0.000 ps
dm_line_ps = -0.7340
t_rd_ps = 51.2820
t_rep_ps = 44.7632
odd_delay_ps(0) = 233.6191   # even line + the odd line's excess at 48 (-0.756 ps)
odd_delay_ps(48) = 310.0000   # odd line, 2 clean edges
odd_delay_ps(64) = 338.0000   # odd line, 1 clean edges
clean_edges = 34 of 63
"""


def test_known_answer(tmp_path):
    f = tmp_path / "figures.txt"
    f.write_text(FIGS)
    even, odd = plot_stair.read_stair(f)
    # D(P) = fb_delay - t_rd - t_rep = 279.1533 - 96.0452 at 0
    assert [p for p, _ in even] == [0, 48, 64]
    assert even[0][1] == pytest.approx(183.1081) and even[2][1] == pytest.approx(293.6503)
    # the odd line's own rows only (not the even line's delays plus an excess), less t_rd
    assert odd == [(48, pytest.approx(258.718)), (64, pytest.approx(286.718))]


@pytest.mark.parametrize("cut, match", [("t_rd_ps = 51.2820\n", "no t_rd_ps"),
                                        ("t_rep_ps = 44.7632\n", "no t_rep_ps")])
def test_missing_figure_fails(tmp_path, cut, match):
    f = tmp_path / "figures.txt"
    f.write_text(FIGS.replace(cut, ""))
    with pytest.raises(ValueError, match=match):
        plot_stair.read_stair(f)


def test_garbled_or_empty_fails(tmp_path):
    f = tmp_path / "figures.txt"
    f.write_text(FIGS.replace("t_rep_ps = 44.7632", "t_rep_ps = lots"))
    with pytest.raises(ValueError, match="unreadable"):
        plot_stair.read_stair(f)
    f.write_text("t_rd_ps = 1\nt_rep_ps = 2\nfb_delay_ps(0) = 3\n")
    with pytest.raises(ValueError, match="fewer than two"):
        plot_stair.read_stair(f)
    with pytest.raises(OSError):
        plot_stair.read_stair(tmp_path / "none.txt")
