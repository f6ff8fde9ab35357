"""A figures file of the project's benches: 'name = value' lines, as the detector benches'
per-rate runs write them and their combining steps read them."""

from __future__ import annotations

import re


def read_figures(path, error=ValueError):
    """'name = value' lines of a figures file: a dict, values float where they parse, else
    strings; a whole number is a name (a seed's) and is kept as written, since figures carry a
    point. Any other non-blank line, or a file with no figure, raises ``error``."""
    figs = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip():
                continue
            m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
            if not m:
                raise error(f"{path}: unparsed line {line.strip()!r}")
            if re.fullmatch(r"-?\d+", m.group(2)):
                figs[m.group(1)] = m.group(2)
                continue
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                figs[m.group(1)] = m.group(2)
    if not figs:
        raise error(f"{path}: no figures")
    return figs
