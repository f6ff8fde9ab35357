"""Delay-per-code plot of both lines at one corner, from the staircase of a bench loop or
bench model run (its calibration: benches/lib/calib.tcl).

    python3 scripts/plot_stair.py RUN_FOLDER OUT.png COMMIT

Reads RUN_FOLDER/stair/figures.txt, the 'name = value' lines that the calibration wrote from
its one staircase run of the whole analog top (tadlo.loopcal stair), and draws each line's
delay against the controller position P as the phase-domain model takes it
(docs/design/model.md, "Parameters"): the even line's D(P) = fb_delay_ps(P) - t_rd_ps -
t_rep_ps (input to FB, less the receiver and divider before the line and the replica after
it) at every position of the table, and the odd line's own D_O(P) = odd_delay_ps(P) - t_rd_ps
where the staircase held the odd line's own edges (rows marked 'odd line, N clean edges'; its
rows below 48 are the even line's delays plus an excess, and are not drawn). The lower panel
is the step between neighbouring positions, ps per position. The title names the run folder
(relative to the repository; one outside it is an error) and COMMIT; the figures are from
transistor schematics. A missing file, figure or unreadable line is an error.
"""

import os
import re
import sys

import numpy as np

from plot_lock import run_name

ROW = re.compile(r"^(fb_delay_ps|odd_delay_ps)\((\d+)\)\s*=\s*([-+0-9.eE]+)\s*(?:#\s*(.*))?$")


def read_stair(path):
    """(even [(P, ps)], odd [(P, ps)]) from a staircase's figures.txt: the lines' own delays."""
    with open(path) as fh:
        text = fh.read()
    fb, odd, scalars = {}, {}, {}
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        m = ROW.match(s)
        if m:
            kind, p, v, note = m.group(1), int(m.group(2)), float(m.group(3)), m.group(4) or ""
            if kind == "fb_delay_ps":
                fb[p] = v
            elif re.match(r"odd line, \d+ clean edges", note):
                odd[p] = v
            continue
        if s.startswith(("t_rd_ps", "t_rep_ps")):
            name, _, value = s.partition("=")
            try:
                scalars[name.strip()] = float(value.split("#")[0])
            except ValueError:
                raise ValueError("unreadable line in %s: %r" % (path, s))
    for k in ("t_rd_ps", "t_rep_ps"):
        if k not in scalars:
            raise ValueError("%s has no %s" % (path, k))
    if len(fb) < 2:
        raise ValueError("%s has fewer than two fb_delay_ps rows" % path)
    even = [(p, fb[p] - scalars["t_rd_ps"] - scalars["t_rep_ps"]) for p in sorted(fb)]
    oddl = [(p, odd[p] - scalars["t_rd_ps"]) for p in sorted(odd)]
    return even, oddl


def main(run, out, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = os.path.join(run, "stair", "figures.txt")
    even, odd = read_stair(path)
    fig, ax = plt.subplots(2, 1, figsize=(8, 5.6), dpi=100, sharex=True)
    for rows, style, label in ((even, ".-", "even line D(P)"), (odd, "x--", "odd line's own D_O(P)")):
        if len(rows) < 2:
            continue
        p = np.array([r[0] for r in rows])
        d = np.array([r[1] for r in rows])
        ax[0].plot(p, d, style, label=label, ms=4)
        ax[1].plot((p[1:] + p[:-1]) / 2, np.diff(d) / np.diff(p), style, label=label, ms=4)
    ax[0].set_ylabel("line delay (ps)")
    ax[0].legend(fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].set_ylabel("ps per step")
    ax[1].set_xlabel("controller position P (16 fine steps a coarse stage)")
    ax[1].grid(alpha=0.3)
    fig.suptitle("Line delay per code, staircase of the calibration (schematic): run folder %s, commit %s"
                 % (run_name(run), commit), fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("plot: %s" % out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or not sys.argv[3].strip():
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3])
    except (OSError, ValueError, KeyError) as exc:
        print("plot_stair: %s" % exc, file=sys.stderr)
        sys.exit(1)
