"""Print a Markdown table of the figures that bench runs printed, from their logs.

    python3 scripts/run_figures.py [--only NAME,NAME] BENCH:CORNER:SOURCE:LOG [...] > table.md

Each argument names one run: the bench, its corner, where its figures come from (schematic,
model, layout) and the file that holds what it printed ('name = value' lines: a bench's
command.log under signoff, or the output of a measurement command run on its waveforms).
Every 'name = value' line whose value is a number becomes a row (with --only, those of the
names listed); a line that starts with FAILED is always a row too, with its reason. For the tables of README.md and the datasheet
when no complete `signoff run` stands behind them: the table says which run made each figure,
and nothing in it is typed by hand. A missing or unreadable log, or one with no figure at all,
is an error.
"""

import re
import sys

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    rows = []
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            rows.append((m.group(1), m.group(2)))
        elif line.startswith("FAILED"):
            rows.append(("FAILED", line[len("FAILED"):].strip()))
    return rows


def main(argv):
    only = None
    if len(argv) > 2 and argv[1] == "--only":
        only = set(argv[2].split(","))
        argv = argv[:1] + argv[3:]
    if len(argv) < 2:
        sys.stderr.write(__doc__)
        return 2
    out = ["| Bench | Corner | Figure | Value | Source | Log |", "|---|---|---|---|---|---|"]
    for arg in argv[1:]:
        parts = arg.split(":", 3)
        if len(parts) != 4:
            sys.stderr.write("run_figures: %r is not BENCH:CORNER:SOURCE:LOG\n" % arg)
            return 2
        bench, corner, source, log = parts
        try:
            with open(log) as fh:
                rows = figures(fh.read())
        except OSError as exc:
            sys.stderr.write("run_figures: %s\n" % exc)
            return 2
        if not rows:
            sys.stderr.write("run_figures: %s holds no figure\n" % log)
            return 2
        for name, value in rows:
            if only is not None and name != "FAILED" and name not in only:
                continue
            out.append("| %s | %s | %s | %s | %s | %s |" % (bench, corner, name, value, source, log))
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
