"""Tests of tadlo.blockpower: the power by block from each block's supply resistor, its sum
check against the supply's own source, the drop, settling and lock checks."""

import numpy as np
import pytest

from tadlo import blockpower, waves

VDD = 0.7
R = 0.1
T = 208.333e-12          # input period, s
PART = 32 * T            # one duty sequence


def write(path, cols):
    names = list(cols)
    t = cols["time"]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for k in range(len(t)):
            fh.write(" ".join("%.15e" % cols[n][k] for n in names) + "\n")
    return path


def supplies(path, ia_ma=1.0, ib_ma=2.5, extra_ma=0.0, drift_ma=0.0, rsup=R):
    """Block a draws ia_ma, block b ib_ma (mA), each with a ripple that repeats every input
    cycle (its mean zero over a cycle); b's current grows by drift_ma from the window's first
    part to its last. i(vdda) carries both plus extra_ma (a device on VDDA directly)."""
    t = np.linspace(0.0, 4 * PART, 40001)
    rip = 0.5 * np.sin(2 * np.pi * t / T)
    ia = (ia_ma * (1 + rip)) * 1e-3
    ib = (ib_ma * (1 - rip) + drift_ma * np.floor(t / PART) / 2.0) * 1e-3
    va = np.full_like(t, VDD)
    return write(path, {"time": t, "i(vdda)": -(ia + ib + extra_ma * 1e-3), "v(vdda)": va,
                        "v(vdd_a)": va - ia * rsup, "v(vdd_b)": va - ib * rsup})


BLOCKS = [("a", "v(vdd_a)"), ("b", "v(vdd_b)")]
T0, T1 = PART, 4 * PART     # three parts


def run(w, blocks=BLOCKS, rsup=R, t0=T0, t1=T1, parts=3):
    return blockpower.block_powers(w, blocks, VDD, rsup, t0, t1, T, parts)


def test_known_answer_both_orders(tmp_path):
    w = waves.read(supplies(tmp_path / "s.txt"))
    r = run(w)
    # 0.7 V x 1 mA and 0.7 V x 2.5 mA: the ripple averages out over whole cycles
    assert r["per"]["a"] == pytest.approx(0.7, rel=1e-6) and r["per"]["b"] == pytest.approx(1.75, rel=1e-6)
    assert r["sum"] == pytest.approx(2.45, rel=1e-6) and r["total"] == pytest.approx(2.45, rel=1e-6)
    assert abs(r["diff_pct"]) < 1e-6
    # the drop: a's peak is 1.5 mA x 0.1 ohm, its mean 0.1 mV; a's loss is R x mean(i^2)
    assert r["drop_peak"]["a"] == pytest.approx(150e-6, rel=1e-3)
    assert r["drop_mean"]["b"] == pytest.approx(250e-6, rel=1e-6)
    assert r["loss"]["a"] == pytest.approx(R * (1e-3) ** 2 * (1 + 0.125) * 1e3, rel=1e-3)
    assert [p["total"] for p in r["parts"]] == pytest.approx([2.45] * 3, rel=1e-6)
    r2 = run(w, BLOCKS[::-1])
    assert list(r2["per"]) == ["b", "a"] and r2["per"]["a"] == r["per"]["a"] and r2["per"]["b"] == r["per"]["b"]


def test_factor_two_in_the_resistor_is_caught(tmp_path):
    # the deck's resistors are 0.2 ohm but the figures read them as 0.1: each block's power
    # doubles and the sum no longer meets the source's total
    w = waves.read(supplies(tmp_path / "s.txt", rsup=2 * R))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        run(w)
    # and the other way: read at twice the deck's value, half the power
    w = waves.read(supplies(tmp_path / "s2.txt"))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        run(w, rsup=2 * R)


def test_block_left_on_vdda_or_left_out_fails(tmp_path):
    # 0.01 mA straight from VDDA (0.4 % of the total) is no block's
    w = waves.read(supplies(tmp_path / "s.txt", extra_ma=0.01))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        run(w)
    w = waves.read(supplies(tmp_path / "s2.txt"))
    with pytest.raises(blockpower.BlockPowerError, match="is not the supply's total"):
        run(w, BLOCKS[:1])


def test_reversed_repeated_and_bad_windows_fail(tmp_path):
    w = waves.read(supplies(tmp_path / "s.txt", ia_ma=-1.0, ib_ma=3.5))
    with pytest.raises(blockpower.BlockPowerError, match="absorbs"):
        run(w)
    w = waves.read(supplies(tmp_path / "s2.txt"))
    with pytest.raises(blockpower.BlockPowerError, match="read twice"):
        run(w, [("a", "v(vdd_a)"), ("b", "v(vdd_a)")])
    with pytest.raises(blockpower.BlockPowerError, match="named twice"):
        run(w, [("a", "v(vdd_a)"), ("a", "v(vdd_b)")])
    with pytest.raises(blockpower.BlockPowerError, match="not a whole number"):
        run(w, t1=T1 - 0.5 * T)
    with pytest.raises(blockpower.BlockPowerError, match="equal parts"):
        run(w, t1=T1 - T)
    with pytest.raises(blockpower.BlockPowerError, match="not inside the run"):
        run(w, t0=2 * PART, t1=5 * PART)


def test_large_drop_and_unsettled_power_fail(tmp_path):
    # 10 mA x 0.1 ohm at its peak: 1.5 mV, over 0.1 % of VDD
    w = waves.read(supplies(tmp_path / "s.txt", ia_ma=10.0))
    with pytest.raises(blockpower.BlockPowerError, match="drops"):
        run(w)
    # b grows by 0.1 mA a part: 0.07 mW between the first and last part, 2.6 % of the total
    w = waves.read(supplies(tmp_path / "s2.txt", drift_ma=0.2))
    with pytest.raises(blockpower.BlockPowerError, match="not settled"):
        run(w)


def clocks(path, phi_ps=0.0, high_ps=T * 1e12 / 2, n=40):
    """Input pins of 20 % duty, FB rising at every other input edge plus phi_ps, CKOUT rising
    at every input edge and high for high_ps."""
    t = np.arange(0.0, n * T, 0.5e-12)
    ph = (t / T) % 1.0
    ckp = np.where(ph < 0.2, VDD, 0.0)
    fph = ((t - phi_ps * 1e-12) / (2 * T)) % 1.0
    fb = np.where(fph < 0.5, VDD, 0.0)
    oph = ((t - 30e-12) / T) % 1.0
    ckout = np.where(oph < high_ps * 1e-12 / T, VDD, 0.0)
    return write(path, {"time": t, "v(ckp)": ckp, "v(ckn)": VDD - ckp, "v(ckout)": ckout, "v(xdut.fb)": fb})


def test_lock_check(tmp_path):
    w = waves.read(clocks(tmp_path / "w.txt", phi_ps=1.0))
    le, lo, phi, h, de, do = blockpower.lock_check(w, VDD, T, 4 * T, 74, 139, 1.73, 4)
    assert (le, lo) == (73, 138) and phi == pytest.approx(1.0, abs=0.3) and h == pytest.approx(104.17, abs=0.3)
    # FB 10 ps late: the even line is 5.8 steps long, out of the band
    w = waves.read(clocks(tmp_path / "w2.txt", phi_ps=10.0))
    with pytest.raises(blockpower.BlockPowerError, match="not at lock"):
        blockpower.lock_check(w, VDD, T, 4 * T, 74, 139, 1.73, 4)
    # CKOUT's high time 10 ps short: the odd line is out of the band
    w = waves.read(clocks(tmp_path / "w3.txt", high_ps=T * 1e12 / 2 - 10.0))
    with pytest.raises(blockpower.BlockPowerError, match="not at lock"):
        blockpower.lock_check(w, VDD, T, 4 * T, 74, 139, 1.73, 4)


def test_cli_prints_figures_or_fails(tmp_path, capsys):
    s = supplies(tmp_path / "s.txt")
    wv = clocks(tmp_path / "w.txt", n=int(4 * PART / T) + 2)
    tab = tmp_path / "t.md"
    args = ["--supplies", str(s), "--waves", str(wv), "--vdd", "0.7", "--rsup", "0.1",
            "--period-ps", "%.3f" % (T * 1e12), "--window-ns", "%.9f" % (T0 * 1e9), "%.9f" % (T1 * 1e9),
            "--sequences", "3", "--block", "a=v(vdd_a)", "--block", "b=v(vdd_b)",
            "--positions", "74,139", "--slope-ps", "1.73", "--lock-band", "4", "--table", str(tab),
            "--source", "from a test"]
    assert blockpower._cli(args) == 0
    out = capsys.readouterr().out
    assert "power_block_a_mw = 0.70000\n" in out and "power_block_b_mw = 1.75000\n" in out
    assert "power_blocks_sum_mw = 2.45000\n" in out and "power_total_mw = 2.45000\n" in out
    assert "drop_peak_uv = 375.00 (b;" in out
    text = tab.read_text()
    assert text.startswith("from a test\n") and "| a | 0.7000 | 28.6 % | 150.0 |" in text
    # a block that is not in the file, a missing file, a garbled value, bad positions
    assert blockpower._cli(args + ["--block", "c=v(vdd_c)"]) == 1
    assert capsys.readouterr().out.startswith("FAILED power by block:")
    g = tmp_path / "g.txt"
    g.write_text(open(s).read().replace("7.000000000000000e-01", "nan", 1))
    bad = list(args)
    bad[1] = str(g)
    assert blockpower._cli(bad) == 1
    bad[1] = str(tmp_path / "none.txt")
    assert blockpower._cli(bad) == 1
    assert "FAILED power by block" in capsys.readouterr().out
    bad = list(args)
    bad[bad.index("74,139")] = "74"
    assert blockpower._cli(bad) == 1
    assert "FAILED power by block: --positions" in capsys.readouterr().out


def test_cli_off_lock_prints_the_figures_then_fails(tmp_path, capsys):
    s = supplies(tmp_path / "s.txt")
    wv = clocks(tmp_path / "w.txt", phi_ps=10.0, n=int(4 * PART / T) + 2)
    tab = tmp_path / "t.md"
    args = ["--supplies", str(s), "--waves", str(wv), "--vdd", "0.7", "--rsup", "0.1",
            "--period-ps", "%.3f" % (T * 1e12), "--window-ns", "%.9f" % (T0 * 1e9), "%.9f" % (T1 * 1e9),
            "--sequences", "3", "--block", "a=v(vdd_a)", "--block", "b=v(vdd_b)",
            "--positions", "74,139", "--slope-ps", "1.73", "--lock-band", "2", "--table", str(tab)]
    assert blockpower._cli(args) == 1
    out = capsys.readouterr().out
    assert "power_block_a_mw = 0.70000\n" in out
    assert out.rstrip().splitlines()[-1].startswith("FAILED power by block: the run's lock positions are 68,")
    assert not tab.exists()
