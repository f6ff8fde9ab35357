"""Delay-per-code plot of one line, from a run of benches/line.tcl with many positions.

    python3 scripts/plot_delay.py RUN_FOLDER OUT.png COMMIT

Reads RUN_FOLDER/delays.csv (position, rising and falling delay in ps, written by the line
bench from its ngspice measurements) and plots the delay against the controller position,
with the step between neighbouring measured positions. The title names the run folder,
relative to the repository (one outside it is an error, as for scripts/plot_lock.py), and
COMMIT, the commit the run was made on; the figures are from transistor schematics.
"""

import csv
import os
import sys

import numpy as np

from plot_lock import run_name


def main(run, out, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = os.path.join(run, "delays.csv")
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    if len(rows) < 2:
        raise SystemExit("plot_delay: fewer than two positions in %s" % path)
    p = np.array([int(r["position"]) for r in rows])
    rise = np.array([float(r["rise_ps"]) for r in rows])
    fall = np.array([float(r["fall_ps"]) for r in rows])
    fig, ax = plt.subplots(2, 1, figsize=(8, 5.6), dpi=100, sharex=True)
    ax[0].plot(p, rise, ".-", label="rising")
    ax[0].plot(p, fall, "x--", label="falling", ms=4)
    ax[0].set_ylabel("delay (ps)")
    ax[0].legend(fontsize=8)
    ax[0].grid(alpha=0.3)
    step = np.diff((rise + fall) / 2) / np.diff(p)
    ax[1].plot((p[1:] + p[:-1]) / 2, step, ".-")
    ax[1].set_ylabel("ps per step")
    ax[1].set_xlabel("controller position P (16 fine steps a coarse stage)")
    ax[1].grid(alpha=0.3)
    fig.suptitle("Line delay per code (schematic): run folder %s, commit %s" % (run_name(run), commit),
                 fontsize=9)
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
        print("plot_delay: %s" % exc, file=sys.stderr)
        sys.exit(1)
