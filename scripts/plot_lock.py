"""Lock-transient plot of one closed-loop run of bench loop.

    python3 scripts/plot_lock.py RUN_FOLDER OUT.png COMMIT

Reads RUN_FOLDER/waves.txt, codes.txt and window.txt (written by benches/loop.tcl;
RUN_FOLDER is the closed run, lock and window) and draws, against time: the phase error of
every output rising edge against the input's rising crossing, the even and odd controller
positions decoded from the line code pins (each line's move from its preset, so that both
loops' acquisitions show on one scale), and the lock and loss-of-lock flags. The measurement
window is shaded. The title names the run folder, relative to the repository (a folder
outside it is an error), and COMMIT, the commit the run was made on, which the caller names
(scripts/lock_plot.tcl, scripts/docs_plots.tcl); every point comes from that run (transistor
schematic). A missing or garbled file is an error, never an empty plot.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tadlo import measure, waves  # noqa: E402

NC, NF = 28, 16



SETTLE_NS = 0.05   # a code load settles within the bridges' 10 ps edges and the pins' gates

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


def series(run):
    """What the plot draws, from the run folder: a dict of numpy arrays and numbers.

    out_ns, err_ps: each output rising edge and its phase error against the nearest input
    rising crossing (ps, wrapped to half a period); tc_ns, pe, po: the code file's times and
    the decoded positions from the preset's load on; pe0, po0: the presets; t_ns, lock, locke,
    locko, lol (or None): the flags; window_ns: the window's start and end.
    """
    w = waves.read(os.path.join(run, "waves.txt"))
    codes = waves.read(os.path.join(run, "codes.txt"))
    kv = {}
    with open(os.path.join(run, "window.txt")) as fh:
        for ln in fh.read().splitlines():
            if " = " in ln:
                k, v = ln.split(" = ", 1)
                kv[k.strip()] = v.strip()
    for k in ("vdd", "release_ns", "window_ns"):
        if k not in kv:
            raise ValueError("%s: no %s" % (os.path.join(run, "window.txt"), k))
    t_rel = float(kv["release_ns"])
    win = [float(x) for x in kv["window_ns"].split()]
    if len(win) != 2 or not win[1] > win[0]:
        raise ValueError("%s: window_ns is not a start and an end" % os.path.join(run, "window.txt"))
    t = w["time"]
    vdd = float(kv["vdd"])
    ref = measure.input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    out_r = measure.output_edges(t, w["v(ckout)"], vdd, "rise")
    if len(ref) < 2 or len(out_r) < 1:
        raise ValueError("%s: fewer than two input rising edges or no output edge" % run)
    period = float(np.median(np.diff(ref)))
    err = []
    for e in out_r:
        k = np.argmin(np.abs(ref - e))
        err.append(((e - ref[k]) + period / 2) % period - period / 2)
    tc = codes["time"] * 1e9
    pe, po = positions(codes, "e", vdd), positions(codes, "o", vdd)
    # the presets: the first positions after the reset's (read SETTLE_NS after their load) (the force path loads them at a
    # CLK8 edge; until then both lines sit at the reset code)
    valid = np.isfinite(pe) & np.isfinite(po)
    after = np.flatnonzero(valid & (tc >= t_rel))
    if not after.size:
        raise ValueError("%s: no decodable code after the release" % run)
    k = int(after[0])
    moved = np.flatnonzero(valid & (tc > t_rel) & ((pe != pe[k]) | (po != po[k])))
    k0 = int(moved[0]) if moved.size else k
    # the preset as it stands once the load has settled: the code pins change over a bridge
    # edge, and a sample inside it decodes to neither the old position nor the new one
    settled = np.flatnonzero(valid & (tc >= tc[k0] + SETTLE_NS))
    if settled.size:
        k0 = int(settled[0])
    keep = tc >= tc[k0]
    return {
        "out_ns": out_r * 1e9, "err_ps": np.array(err) * 1e12,
        "tc_ns": tc[keep], "pe": pe[keep], "po": po[keep], "pe0": pe[k0], "po0": po[k0],
        "t_ns": t * 1e9, "lock": w["v(lock)"], "locke": w["v(locke)"], "locko": w["v(locko)"],
        "lol": (w["v(lole)"] + w["v(lolo)"]) if "v(lole)" in w else None,
        "window_ns": win,
    }


def main(run, out, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = series(run)
    name = run_name(run)
    fig, ax = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True, dpi=100)
    ax[0].plot(s["out_ns"], s["err_ps"], ".", ms=1.5)
    ax[0].set_ylabel("output rise -\ninput rise (ps)")
    ax[0].set_ylim(-40, 40)
    ax[0].grid(alpha=0.3)
    pe0, po0 = s["pe0"], s["po0"]
    ax[1].plot(s["tc_ns"], s["pe"] - pe0, label="even P - %d (preset)" % pe0)
    ax[1].plot(s["tc_ns"], s["po"] - po0, label="odd P - %d (preset)" % po0)
    ax[1].plot(s["tc_ns"], (s["po"] - s["pe"]) - (po0 - pe0), "--", lw=0.9,
               label="odd - even: the odd loop's own moves")
    ax[1].set_ylabel("position move\nfrom preset (steps)")
    ax[1].legend(loc="best", fontsize=8)
    ax[1].grid(alpha=0.3)
    ax[2].plot(s["t_ns"], s["lock"], label="lock")
    ax[2].plot(s["t_ns"], s["locke"], "--", label="lock even", lw=0.8)
    ax[2].plot(s["t_ns"], s["locko"], ":", label="lock odd", lw=0.8)
    if s["lol"] is not None:
        ax[2].plot(s["t_ns"], s["lol"], "-.", label="lol even + odd", lw=0.8)
    win = s["window_ns"]
    for a in ax:
        a.axvspan(win[0], win[1], color="0.85", zorder=0)
    ax[0].text(win[0], 35, " window", fontsize=7, va="top")
    ax[2].set_ylabel("flags (V)")
    ax[2].set_xlabel("time (ns)")
    ax[2].legend(loc="best", fontsize=8)
    ax[2].grid(alpha=0.3)
    fig.suptitle(title(name, commit), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("plot: %s" % out)


def title(name, commit):
    return "Closed loop on transistors (schematic): run folder %s, commit %s" % (name, commit)


if __name__ == "__main__":
    if len(sys.argv) != 4 or not sys.argv[3].strip():
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3])
    except (OSError, ValueError) as exc:
        print("plot_lock: %s" % exc, file=sys.stderr)
        sys.exit(1)
