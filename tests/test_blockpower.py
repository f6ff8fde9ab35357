"""Tests of tadlo.blockpower: the closed run's power by block and its sum check."""

import numpy as np
import pytest

from tadlo import blockpower, waves


def write(path, cols):
    names = list(cols)
    t = cols["time"]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for k in range(len(t)):
            fh.write(" ".join("%.15e" % cols[n][k] for n in names) + "\n")
    return path


def supplies(path, a_ma=-1.0, b_ma=-2.5, extra_ma=0.0):
    """Block a draws 1 mA, block b 2.5 mA during [2, 8] ns and half of that outside; i(vdda)
    carries both plus ``extra_ma`` (a device on VDDA directly)."""
    t = np.linspace(0, 10e-9, 1001)
    inside = (t >= 2e-9) & (t <= 8e-9)
    ia = np.where(inside, a_ma, a_ma / 2) * 1e-3
    ib = np.where(inside, b_ma, b_ma / 2) * 1e-3
    return write(path, {"time": t, "i(vdda)": ia + ib + extra_ma * 1e-3, "i(vpa)": ia, "i(vpb)": ib})


BLOCKS = [("a", "i(vpa)"), ("b", "i(vpb)")]


def test_known_answer_both_orders(tmp_path):
    w = waves.read(supplies(tmp_path / "s.txt"))
    per, s, tot = blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 7e-9)
    # 0.7 V x 1 mA and 0.7 V x 2.5 mA, inside the window's flat part
    assert per == {"a": pytest.approx(0.7, abs=1e-9), "b": pytest.approx(1.75, abs=1e-9)}
    assert s == pytest.approx(2.45, abs=1e-9) and tot == pytest.approx(2.45, abs=1e-9)
    per2, _, _ = blockpower.block_powers(w, "i(vdda)", BLOCKS[::-1], 0.7, 3e-9, 7e-9)
    assert list(per2) == ["b", "a"] and per2["a"] == per["a"] and per2["b"] == per["b"]
    # a window across the step averages the two levels: [0, 4] ns is half at half power
    per3, _, _ = blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 0.0, 4e-9)
    assert per3["a"] == pytest.approx(0.7 * 0.75, rel=2e-3)


def test_block_left_on_vdda_fails(tmp_path):
    # 0.01 mA straight from VDDA (0.3 % of the total) is no block's
    w = waves.read(supplies(tmp_path / "s.txt", extra_ma=-0.01))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 7e-9)
    # one group left out
    w = waves.read(supplies(tmp_path / "s2.txt"))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        blockpower.block_powers(w, "i(vdda)", BLOCKS[:1], 0.7, 3e-9, 7e-9)


def test_reversed_source_repeated_vector_and_printed_total_fail(tmp_path):
    w = waves.read(supplies(tmp_path / "s.txt", a_ma=1.0, b_ma=-2.5))
    with pytest.raises(blockpower.BlockPowerError, match="absorbs"):
        blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 7e-9)
    w = waves.read(supplies(tmp_path / "s2.txt"))
    with pytest.raises(blockpower.BlockPowerError, match="read twice"):
        blockpower.block_powers(w, "i(vdda)", [("a", "i(vpa)"), ("b", "i(vpa)")], 0.7, 3e-9, 7e-9)
    with pytest.raises(blockpower.BlockPowerError, match="named twice"):
        blockpower.block_powers(w, "i(vdda)", [("a", "i(vpa)"), ("a", "i(vpb)")], 0.7, 3e-9, 7e-9)
    # the bench printed another total: the two measurements disagree
    with pytest.raises(blockpower.BlockPowerError, match="power_mw"):
        blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 7e-9, power_mw=2.46)
    blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 7e-9, power_mw=2.4500)
    with pytest.raises(blockpower.BlockPowerError, match="not inside the run"):
        blockpower.block_powers(w, "i(vdda)", BLOCKS, 0.7, 3e-9, 11e-9)


def test_cli_prints_figures_or_fails(tmp_path, capsys):
    f = supplies(tmp_path / "s.txt")
    args = ["--waves", str(f), "--vdd", "0.7", "--window-ns", "3", "7", "--block", "a=i(vpa)", "--block", "b=i(vpb)"]
    assert blockpower._cli(args) == 0
    out = capsys.readouterr().out
    assert "power_block_a_mw = 0.70000\n" in out and "power_block_b_mw = 1.75000\n" in out
    assert "power_blocks_sum_mw = 2.45000\n" in out and "power_blocks_total_mw = 2.45000\n" in out
    assert blockpower._cli(args + ["--block", "c=i(vpc)"]) == 1
    assert capsys.readouterr().out.startswith("FAILED power by block:")
    (tmp_path / "g.txt").write_text("time i(vdda)\n0 1\n1 nan\n")
    args[1] = str(tmp_path / "g.txt")
    assert blockpower._cli(args) == 1
    args[1] = str(tmp_path / "none.txt")
    assert blockpower._cli(args) == 1
    assert "FAILED power by block" in capsys.readouterr().out
