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


def check_per_rate(per_freq, nominal, error=ValueError):
    """The per-rate figures that a detector bench combines: ``per_freq`` is [(tag, figures),
    ...], the tags distinct, every rate with the same figure names and the nominal cell's
    figure ``nominal`` among them. Returns the set of names; raises ``error`` otherwise."""
    if not per_freq:
        raise error("no frequency to combine")
    tags = [t for t, _ in per_freq]
    if len(set(tags)) != len(tags):
        raise error(f"a frequency is repeated in {tags}")
    names = set(per_freq[0][1])
    for t, f in per_freq[1:]:
        if set(f) != names:
            raise error(f"frequency {t} has other figures than {tags[0]}: {sorted(set(f) ^ names)}")
    if nominal not in names:
        raise error(f"no {nominal} to combine")
    return names
