"""Lock-transient plot of one closed-loop run of bench loop.

    python3 scripts/plot_lock.py RUN_FOLDER OUT.png

Reads RUN_FOLDER/waves.txt and codes.txt (written by benches/loop.tcl; RUN_FOLDER is the
closed run, lock and window) and draws, against time: the phase error of every output
rising edge against the input's rising crossing, the even and odd controller positions
decoded from the line code pins (each line's move from its preset, so that both loops'
acquisitions show on one scale), and the lock and loss-of-lock flags. The measurement
window (RUN_FOLDER/window.txt) is shaded. The title names the run folder; every point
comes from that run (transistor schematic).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tadlo import measure, waves  # noqa: E402

NC, NF = 24, 16


def positions(codes, side, vdd):
    """Controller position P over time, decoded from the C and F pins of one line."""
    c = np.array([codes["v(c%s%d)" % (side, k)] > vdd / 2 for k in range(NC)])
    f = np.array([codes["v(f%s%d)" % (side, k)] > vdd / 2 for k in range(NF)])
    n = f.sum(axis=0)
    p = np.full(c.shape[1], np.nan)
    for i in range(c.shape[1]):
        taps = np.nonzero(c[:, i])[0]
        if len(taps) != 2 or abs(taps[0] - taps[1]) != 1:
            continue
        s = int(taps.min())
        p[i] = NF * s + (n[i] if s % 2 == 0 else NF - n[i])
    return p


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_name(run):
    """The run folder as the title names it: relative to the repository's root. A folder
    outside the repository has no such name, and is an error (a title never holds a
    machine path)."""
    rel = os.path.relpath(os.path.abspath(run), ROOT)
    if rel == os.pardir or rel.startswith(os.pardir + os.sep) or os.path.isabs(rel):
        raise SystemExit("plot_lock: the run folder %s is not inside the repository" % run)
    return rel


def main(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w = waves.read(os.path.join(run, "waves.txt"))
    codes = waves.read(os.path.join(run, "codes.txt"))
    t = w["time"]
    vdd = float(np.max(w["v(lock)"]))
    vdd = 0.7 if vdd < 0.3 else vdd
    ref = measure.input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    out_r = measure.output_edges(t, w["v(ckout)"], vdd, "rise")
    period = float(np.median(np.diff(ref)))
    err = []
    for e in out_r:
        k = np.argmin(np.abs(ref - e))
        err.append(((e - ref[k]) + period / 2) % period - period / 2)
    err = np.array(err) * 1e12

    fig, ax = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True, dpi=100)
    ax[0].plot(out_r * 1e9, err, ".", ms=1.5)
    ax[0].set_ylabel("output rise -\ninput rise (ps)")
    ax[0].set_ylim(-40, 40)
    ax[0].grid(alpha=0.3)
    tc = codes["time"] * 1e9
    pe, po = positions(codes, "e", vdd), positions(codes, "o", vdd)
    # from the first CLK8 edge after the release on (the preset loads there)
    t_rel = 0.0
    win = None
    wfile = os.path.join(run, "window.txt")
    if os.path.exists(wfile):
        kv = dict(ln.split(" = ", 1) for ln in open(wfile).read().splitlines() if " = " in ln)
        t_rel = float(kv["release_ns"])
        win = [float(x) for x in kv["window_ns"].split()]
    e8 = measure.crossings(t, w["v(clk8)"], vdd / 2, "rise") * 1e9
    e8 = e8[e8 > t_rel]
    # the presets: the first positions after the reset's (the force path loads them at a
    # CLK8 edge; until then both lines sit at the reset code)
    valid = np.isfinite(pe) & np.isfinite(po)
    k = int(np.flatnonzero(valid & (tc >= t_rel))[0])
    moved = np.flatnonzero(valid & (tc > t_rel) & ((pe != pe[k]) | (po != po[k])))
    k0 = int(moved[0]) if moved.size else k
    pe0, po0 = pe[k0], po[k0]
    keep = tc >= tc[k0]
    ax[1].plot(tc[keep], pe[keep] - pe0, label="even P - %d (preset)" % pe0)
    ax[1].plot(tc[keep], po[keep] - po0, label="odd P - %d (preset)" % po0)
    ax[1].plot(tc[keep], (po[keep] - pe[keep]) - (po0 - pe0), "--", lw=0.9,
               label="odd - even: the odd loop's own moves")
    ax[1].set_ylabel("position move\nfrom preset (steps)")
    ax[1].legend(loc="best", fontsize=8)
    ax[1].grid(alpha=0.3)
    ax[2].plot(t * 1e9, w["v(lock)"], label="lock")
    ax[2].plot(t * 1e9, w["v(locke)"], "--", label="lock even", lw=0.8)
    ax[2].plot(t * 1e9, w["v(locko)"], ":", label="lock odd", lw=0.8)
    if "v(lole)" in w:
        ax[2].plot(t * 1e9, w["v(lole)"] + w["v(lolo)"], "-.", label="lol even + odd", lw=0.8)
    if win is not None:
        for a in ax:
            a.axvspan(win[0], win[1], color="0.85", zorder=0)
        ax[0].text(win[0], 35, " window", fontsize=7, va="top")
    ax[2].set_ylabel("flags (V)")
    ax[2].set_xlabel("time (ns)")
    ax[2].legend(loc="best", fontsize=8)
    ax[2].grid(alpha=0.3)
    fig.suptitle("Closed loop on transistors (schematic): %s" % run_name(run), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("plot: %s" % out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
