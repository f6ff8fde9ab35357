"""The closed run's power by block (benches/loop.tcl; the deck's supplies: benches/lib/supplies.tcl).

The closed run feeds each block group of the analog top from the one analog supply VDDA
through its own zero-volt source, so that i(VDDA) is the whole analog supply's current (the
row power_mw) and each group's source carries its share. Each is averaged over the bench's
window as power_mw is (:func:`tadlo.measure.power_mw`: -VDD x i, trapezoid rule).

Check: the groups' sum must equal the total from i(VDDA) within SUM_TOL (relative; a block
left on VDDA directly, a group's vector read twice or not at all, moves it by that block's
share), and the total must equal the bench's printed power_mw within PRINT_TOL_MW (it prints
four decimals). A failed check, a missing vector or file, or a negative share is an error.

    python3 -m tadlo.blockpower --waves supplies.txt --vdd 0.7 --window-ns T0 T1 \
        --total 'i(vdda)' --block rcv='i(vprcv)' ... [--power-mw 0.4253]

prints power_block_GROUP_mw = ... for each group, power_blocks_sum_mw and
power_blocks_total_mw, or 'FAILED power by block: ...' and exits 1.
"""

from __future__ import annotations

import argparse
import sys

from tadlo import measure as _measure
from tadlo import waves as _waves

SUM_TOL = 1e-3          # relative: the groups' sum against i(VDDA)'s power
PRINT_TOL_MW = 1.5e-4   # the bench prints power_mw with four decimals


class BlockPowerError(ValueError):
    """The per-block figures cannot be measured or do not add up."""


def block_powers(w, total, blocks, vdd, t0, t1, power_mw=None):
    """Power (mW) of each block group over [t0, t1] (s) from the waves ``w``.

    ``total`` is the vector of the whole supply (i(vdda)), ``blocks`` an ordered list of
    (group, vector). Returns (dict group -> mW, sum, total). Raises BlockPowerError when a
    group repeats, a vector is read twice, the sum misses the total by more than SUM_TOL, or
    the total misses ``power_mw`` (the bench's printed figure) by more than PRINT_TOL_MW.
    """
    if not blocks:
        raise BlockPowerError("no block groups given")
    names = [g for g, _ in blocks]
    vecs = [v.lower() for _, v in blocks] + [total.lower()]
    if len(set(names)) != len(names):
        raise BlockPowerError(f"a block group is named twice: {names}")
    if len(set(vecs)) != len(vecs):
        raise BlockPowerError(f"a current vector is read twice: {vecs}")
    try:
        tot = _measure.power_mw(w["time"], w[total], vdd, t0, t1)
        per = {g: _measure.power_mw(w["time"], w[v], vdd, t0, t1) for g, v in blocks}
    except (_measure.MeasureError, _waves.WaveError) as exc:
        raise BlockPowerError(str(exc)) from exc
    s = sum(per.values())
    if not abs(s - tot) <= SUM_TOL * abs(tot):
        raise BlockPowerError(f"the blocks' sum {s:.6f} mW is not the supply's total {tot:.6f} mW "
                              f"(off by {s - tot:+.6f} mW, more than {SUM_TOL * 100:g} %)")
    if power_mw is not None and not abs(tot - power_mw) <= PRINT_TOL_MW:
        raise BlockPowerError(f"the supply's total {tot:.6f} mW is not the bench's power_mw {power_mw:.6f}")
    return per, s, tot


def _block_arg(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"--block wants GROUP=VECTOR, not {text!r}")
    g, v = text.split("=", 1)
    if not g or not v:
        raise argparse.ArgumentTypeError(f"--block wants GROUP=VECTOR, not {text!r}")
    return g, v


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.blockpower", description=__doc__.split("\n")[0])
    ap.add_argument("--waves", required=True, help="wrdata file with the supply currents")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    ap.add_argument("--total", default="i(vdda)", help="the whole analog supply's current vector")
    ap.add_argument("--block", type=_block_arg, action="append", required=True, metavar="GROUP=VECTOR")
    ap.add_argument("--power-mw", type=float, default=None, help="the bench's printed power_mw, to match")
    a = ap.parse_args(argv)
    try:
        w = _waves.read(a.waves, require=["time", a.total, *[v for _, v in a.block]])
        per, s, tot = block_powers(w, a.total, a.block, a.vdd, a.window_ns[0] * 1e-9,
                                   a.window_ns[1] * 1e-9, a.power_mw)
    except (_waves.WaveError, BlockPowerError) as exc:
        print(f"FAILED power by block: {str(exc).replace('=', ' ')}")
        return 1
    for g, p in per.items():
        print(f"power_block_{g}_mw = {p:.5f}")
    print(f"power_blocks_sum_mw = {s:.5f}")
    print(f"power_blocks_total_mw = {tot:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
