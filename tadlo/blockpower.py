"""The analog top's power by block at fixed codes (benches/powerblocks.tcl, `make powerblocks`).

The deck feeds each block of the top from the one analog supply VDDA through its own resistor
of ``rsup`` ohm (benches/lib/supplies.tcl). A block's current is its resistor's drop over
``rsup``, (v(VDDA) - v(VDD_block)) / rsup, and its power is what the supply delivers into that
branch, VDD x its mean current (the resistor's own small loss included, and printed). VDDA's
own source gives the whole top's power, as bench loop measures its row power
(:func:`tadlo.measure.power_mw`: -VDD x i, the trapezoid rule on the run's time points).

Checks, each an error (a figure that cannot be trusted is not printed as one):
  - the window is a whole number of input cycles and of the given count of equal parts (the
    duty detector's sequences), inside the run, where v(VDDA) is the supply's full VDD;
  - the blocks' sum equals the source's total within SUM_TOL (KCL at VDDA: a device left on
    VDDA directly, a block read twice or not at all, moves it by that block's share);
  - every block draws power (a negative share is a reversed or wrong vector);
  - every resistor's drop stays under DROP_MAX of VDD at every time point of the window (the
    supply network must not change what it measures);
  - settled: each block's power in each part of the window lies within SETTLE_TOL of the
    whole top's power from its mean over the parts;
  - at lock: the positions that the run's own FB and CKOUT put the lock at
    (:func:`tadlo.lineskew.lock_positions`) lie within ``lock_band`` fine steps of the
    simulated ones, modulo the positions of one input period.

    python3 -m tadlo.blockpower --supplies supplies.txt --waves waves.txt --vdd 0.7 \
        --rsup 0.1 --period-ps 208.333 --window-ns T0 T1 --sequences 3 \
        --block rcv=v(vdd_rcv) ... --positions 74,139 --slope-ps 1.73 [--table FILE.md]

prints power_block_BLOCK_mw for each block, power_blocks_sum_mw, power_total_mw,
power_blocks_diff_pct, the drops and losses and the lock check, or 'FAILED power by block: ...'
and exits 1.
"""

from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from tadlo import lineskew as _ls
from tadlo import measure as _measure
from tadlo import waves as _waves

SUM_TOL = 1e-3          # relative: the blocks' sum against the supply's own current
DROP_MAX = 1e-3         # of VDD: the largest drop on any block's resistor at any time point
SETTLE_TOL = 1e-2       # of the whole top's power: a block's part-to-part spread
VDD_TOL = 1e-6          # relative: v(VDDA) inside the window against the corner's VDD


class BlockPowerError(ValueError):
    """The per-block figures cannot be measured or do not add up."""


def _mean(t, x, t0, t1):
    """Mean of ``x`` over [t0, t1] by the trapezoid rule, the window's ends interpolated."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.interp(tw, t, x)
    return float(np.sum((xw[1:] + xw[:-1]) * np.diff(tw)) / 2.0 / (t1 - t0))


def _in_window(t, x, t0, t1):
    """The values of ``x`` at the window's time points and its interpolated ends."""
    inside = (t >= t0) & (t <= t1)
    return np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))


def window_parts(t0, t1, period, parts):
    """[(a, b)] the window [t0, t1] (s) cut into ``parts`` equal parts; each and the whole a
    whole number of input periods (to 1e-6 of a period), or BlockPowerError."""
    if not (period > 0 and t1 > t0):
        raise BlockPowerError(f"the window [{t0!r}, {t1!r}] or the period {period!r} is not valid")
    if not (isinstance(parts, int) and parts >= 1):
        raise BlockPowerError(f"the window's parts must be a whole number of 1 or more, got {parts!r}")
    n = (t1 - t0) / period
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise BlockPowerError(f"the window is {n:.6f} input cycles, not a whole number")
    n = int(round(n))
    if n % parts:
        raise BlockPowerError(f"the window's {n} input cycles do not split into {parts} equal parts")
    step = (t1 - t0) / parts
    return [(t0 + k * step, t0 + (k + 1) * step) for k in range(parts)]


def block_powers(w, blocks, vdd, rsup, t0, t1, period, parts, total="i(vdda)", vdda="v(vdda)"):
    """The power by block over [t0, t1] (s) from the supplies' waves ``w``.

    ``blocks`` is an ordered list of (block, node vector), each node the block side of its
    resistor of ``rsup`` ohm from VDDA (vector ``vdda``); ``total`` is VDDA's source current.
    Returns a dict: per (block -> mW), sum, total (mW), diff_pct (sum less total, % of total),
    drop_peak (block -> V, the largest drop at any time point), drop_mean (block -> V), loss
    (block -> mW, the resistor's), parts (list of {block -> mW} and 'total', one a part).
    Raises BlockPowerError for any check of the module's list."""
    if not blocks:
        raise BlockPowerError("no blocks given")
    if not (rsup > 0 and math.isfinite(rsup)):
        raise BlockPowerError(f"the supply resistor must be a positive number of ohm, got {rsup!r}")
    names = [g for g, _ in blocks]
    vecs = [v.lower() for _, v in blocks]
    if len(set(names)) != len(names):
        raise BlockPowerError(f"a block is named twice: {names}")
    if len(set(vecs)) != len(vecs) or vdda.lower() in vecs or total.lower() in vecs:
        raise BlockPowerError(f"a vector is read twice: {vecs} with {vdda}, {total}")
    cuts = window_parts(t0, t1, period, parts)
    t = np.asarray(w["time"], dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise BlockPowerError(f"the window [{t0!r}, {t1!r}] is not inside the run {t[0]!r} to {t[-1]!r}")
    va = np.asarray(w[vdda], dtype=float)
    vw = _in_window(t, va, t0, t1)
    if np.max(np.abs(vw - vdd)) > VDD_TOL * vdd:
        raise BlockPowerError(f"{vdda} is {vw.min():.6f} to {vw.max():.6f} V in the window, not the "
                              f"supply's {vdd} V")
    cur = {g: (va - np.asarray(w[v], dtype=float)) / rsup for g, v in blocks}
    try:
        tot = _measure.power_mw(t, w[total], vdd, t0, t1)
        # power_mw takes a supply's current, negative while it delivers: a block's is -i
        per = {g: _measure.power_mw(t, -cur[g], vdd, t0, t1) for g in names}
        parts_out = []
        for a, b in cuts:
            p = {g: _measure.power_mw(t, -cur[g], vdd, a, b) for g in names}
            p["total"] = _measure.power_mw(t, w[total], vdd, a, b)
            parts_out.append(p)
    except _measure.MeasureError as exc:
        raise BlockPowerError(str(exc)) from exc
    s = sum(per.values())
    diff_pct = (s - tot) / tot * 100.0
    if not abs(s - tot) <= SUM_TOL * abs(tot):
        raise BlockPowerError(f"the blocks' sum {s:.6f} mW is not the supply's total {tot:.6f} mW "
                              f"(off by {diff_pct:+.4f} %, more than {SUM_TOL * 100:g} %)")
    drop_peak, drop_mean, loss = {}, {}, {}
    for g, v in blocks:
        d = _in_window(t, va - np.asarray(w[v], dtype=float), t0, t1)
        drop_peak[g] = float(np.max(np.abs(d)))
        drop_mean[g] = _mean(t, va - np.asarray(w[v], dtype=float), t0, t1)
        loss[g] = _mean(t, cur[g] ** 2 * rsup, t0, t1) * 1e3
        if drop_peak[g] > DROP_MAX * vdd:
            raise BlockPowerError(f"block {g}: its resistor drops {drop_peak[g] * 1e3:.4f} mV, more than "
                                  f"{DROP_MAX * 100:g} % of VDD: the supply network changes what it measures")
    for g in names:
        spread = max(p[g] for p in parts_out) - min(p[g] for p in parts_out)
        if spread > SETTLE_TOL * tot:
            raise BlockPowerError(f"block {g}: its power differs by {spread:.6f} mW between the window's "
                                  f"parts, more than {SETTLE_TOL * 100:g} % of the total: not settled")
    return {"per": per, "sum": s, "total": tot, "diff_pct": diff_pct, "drop_peak": drop_peak,
            "drop_mean": drop_mean, "loss": loss, "parts": parts_out}


def lock_check(w, vdd, period, t_from, pe, po, slope_ps, band):
    """(pe_lock, po_lock, phi_ps, h_ps, de, do): the lock positions that the run's FB and CKOUT
    give (tadlo.lineskew.lock_positions, from ``t_from`` on), and their distances in fine steps
    from the simulated ``pe``, ``po``, each modulo the positions of one input period. Raises
    BlockPowerError when either distance exceeds ``band``."""
    try:
        le, lo, phi, h = _ls.lock_positions(w, vdd, period, t_from, pe, po, slope_ps)
    except _ls.SkewError as exc:
        raise BlockPowerError(f"the lock check cannot be made: {exc}") from exc
    per = period * 1e12 / slope_ps

    def dist(a, b):
        x = (a - b) % per
        return min(x, per - x)

    de, do = dist(le, pe), dist(lo, po)
    if de > band or do > band:
        raise BlockPowerError(f"the run's lock positions are {le}, {lo} (FB {phi:+.2f} ps from the input, "
                              f"CKOUT high {h:.2f} ps): {de:.1f} and {do:.1f} fine steps from the simulated "
                              f"{pe}, {po}, more than {band}; not at lock")
    return le, lo, phi, h, de, do


def table(res, vdd, rsup, source):
    """The markdown table of a result of :func:`block_powers`, headed by ``source`` (its run)."""
    tot = res["total"]
    lines = [source, "",
             "| Block | Power, mW | Share of the top | Peak drop on its %g ohm, uV |" % rsup,
             "|---|---|---|---|"]
    for g, p in res["per"].items():
        lines.append("| %s | %.4f | %.1f %% | %.1f |" % (g, p, p / tot * 100.0, res["drop_peak"][g] * 1e6))
    lines.append("| sum of the blocks | %.4f | %.2f %% | |" % (res["sum"], res["sum"] / tot * 100.0))
    lines.append("| whole top (VDDA's own source) | %.4f | 100 %% | |" % tot)
    return "\n".join(lines) + "\n"


def _block_arg(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"--block wants BLOCK=VECTOR, not {text!r}")
    g, v = text.split("=", 1)
    if not g or not v:
        raise argparse.ArgumentTypeError(f"--block wants BLOCK=VECTOR, not {text!r}")
    return g, v


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.blockpower", description=__doc__.split("\n")[0])
    ap.add_argument("--supplies", required=True, help="wrdata file: time, i(vdda), v(vdda), each block's node")
    ap.add_argument("--waves", required=True, help="wrdata file with v(ckp) v(ckn) v(ckout) v(xdut.fb)")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--rsup", type=float, required=True, help="each block's supply resistor, ohm")
    ap.add_argument("--period-ps", type=float, required=True)
    ap.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    ap.add_argument("--sequences", type=int, required=True, help="equal parts of the window (settling check)")
    ap.add_argument("--total", default="i(vdda)")
    ap.add_argument("--vdda", default="v(vdda)")
    ap.add_argument("--block", type=_block_arg, action="append", required=True, metavar="BLOCK=VECTOR")
    ap.add_argument("--positions", required=True, help="PE,PO: the simulated codes' positions")
    ap.add_argument("--slope-ps", type=float, required=True, help="a line's delay a position, ps")
    ap.add_argument("--lock-band", type=float, required=True, help="fine steps")
    ap.add_argument("--table", default=None, help="write the markdown table here")
    ap.add_argument("--source", default="", help="the table's first line: its run (command, folder, commit)")
    a = ap.parse_args(argv)
    try:
        try:
            pe, po = (int(x) for x in a.positions.split(","))
        except ValueError:
            raise BlockPowerError(f"--positions wants PE,PO, not {a.positions!r}") from None
        sw = _waves.read(a.supplies, require=["time", a.total, a.vdda, *[v for _, v in a.block]])
        ww = _waves.read(a.waves, require=["time", "v(ckp)", "v(ckn)", "v(ckout)", "v(xdut.fb)"])
        t0, t1 = a.window_ns[0] * 1e-9, a.window_ns[1] * 1e-9
        period = a.period_ps * 1e-12
        res = block_powers(sw, a.block, a.vdd, a.rsup, t0, t1, period, a.sequences, a.total, a.vdda)
    except (_waves.WaveError, BlockPowerError) as exc:
        print(f"FAILED power by block: {str(exc).replace('=', ' ')}")
        return 1
    # The lock check comes after the figures: a run off lock prints them (for a reader) and
    # then fails, with no table.
    try:
        lock = lock_check(ww, a.vdd, period, t0, pe, po, a.slope_ps, a.lock_band)
    except BlockPowerError as exc:
        lock = exc
    for g, p in res["per"].items():
        print(f"power_block_{g}_mw = {p:.5f}")
    print(f"power_blocks_sum_mw = {res['sum']:.5f}")
    print(f"power_total_mw = {res['total']:.5f}")
    print(f"power_blocks_diff_pct = {res['diff_pct']:+.3e}")
    print(f"power_blocks_sum_tol_pct = {SUM_TOL * 100:g}")
    g = max(res["drop_peak"], key=res["drop_peak"].get)
    print(f"drop_peak_uv = {res['drop_peak'][g] * 1e6:.2f} ({g}; {res['drop_peak'][g] / a.vdd * 100:.4f} % of VDD)")
    for b in res["per"]:
        print(f"drop_{b}_uv = {res['drop_mean'][b] * 1e6:.3f} mean, {res['drop_peak'][b] * 1e6:.2f} peak")
    ls = sum(res["loss"].values())
    print(f"resistor_loss_mw = {ls:.3e} ({ls / res['total'] * 100:.5f} % of the total)")
    for k, p in enumerate(res["parts"]):
        print(f"power_part{k + 1}_mw = {p['total']:.5f}")
    if isinstance(lock, BlockPowerError):
        print(f"FAILED power by block: {str(lock).replace('=', ' ')}")
        return 1
    le, lo, phi, h, de, do = lock
    print(f"lock_positions_run = {le} {lo} (simulated {pe} {po}; {de:.1f} and {do:.1f} fine steps)")
    print(f"fb_offset_ps = {phi:+.3f}")
    print(f"ckout_duty_pct = {h / a.period_ps * 100:.3f}")
    if a.table:
        src = a.source or "Generated by `python3 -m tadlo.blockpower`."
        with open(a.table, "w") as fh:
            fh.write(table(res, a.vdd, a.rsup, src))
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
