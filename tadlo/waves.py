"""Reader for waveform files written by ngspice's ``wrdata``.

The format is the one ngspice writes after ``set wr_singlescale`` and ``set wr_vecnames``
(add ``set numdgt=15``: at the default 9 significant digits, two close time points of a long
run can print equal, which this reader rejects as time that does not increase):
one header line of vector names, the first of which is ``time``, then one row per time point
of whitespace-separated numbers, one column per name. Time steps are not uniform. Times are
in seconds, voltages in volts and currents in amperes, as ngspice writes them.

Vector names are case-insensitive in ngspice and are kept here in lower case: ``V(CKP)`` in a
``wrdata`` line is read back as ``v(ckp)``, and a lookup in any case finds it.

Any input that is not such a file raises :class:`WaveError`; nothing is ever filled in with
zeros or skipped.
"""

from __future__ import annotations

import os

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, empty or garbled, or lacks a vector that was asked for."""


class Waves(dict):
    """Vector name (lower case) -> 1-D float array; every array has the length of ``time``.

    Looking up a name that the file lacks raises :class:`WaveError` naming the file and the
    vectors it holds. Lookups are case-insensitive.
    """

    def __init__(self, data, path):
        super().__init__(data)
        self.path = str(path)

    def __missing__(self, name):
        key = str(name).lower()
        if key != name and dict.__contains__(self, key):
            return dict.__getitem__(self, key)
        raise WaveError(f"{self.path}: no vector {name!r}; the file holds {', '.join(self)}")

    def __contains__(self, name):
        return dict.__contains__(self, str(name).lower())


def read(path, require=()) -> Waves:
    """Read a ``wrdata`` file into a :class:`Waves` mapping (name -> numpy array, with 'time').

    ``require`` lists vector names that must be present. Raises :class:`WaveError` for a
    missing or empty file, a header whose first name is not ``time`` or that repeats a name, a
    row with the wrong number of fields or a field that is not a finite number, a blank line
    followed by more data (a second plot), fewer than two time points, time that does not
    strictly increase, or a required vector that is absent.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise WaveError(f"{path}: cannot read waveform file: {exc}") from exc

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveError(f"{path}: empty waveform file")

    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}:1: the header must start with 'time' (set wr_vecnames), got {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}:1: repeated vector name in header {names}")
    if len(names) < 2:
        raise WaveError(f"{path}:1: the header names no vector besides time")

    ncol = len(names)
    body = lines[1:]
    for lineno, line in enumerate(body, start=2):
        nfields = len(line.split())
        if nfields != ncol:
            what = "blank line (a second plot?)" if not nfields else f"{nfields} fields"
            raise WaveError(f"{path}:{lineno}: {what}, expected {ncol} ({' '.join(names)})")
    if len(body) < 2:
        raise WaveError(f"{path}: {len(body)} time point(s); a waveform needs at least 2")

    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError:
        for lineno, line in enumerate(body, start=2):
            try:
                [float(x) for x in line.split()]
            except ValueError as exc:
                raise WaveError(f"{path}:{lineno}: not a number: {exc}") from exc
        raise WaveError(f"{path}: a field is not a number")
    bad = ~np.isfinite(data)
    if bad.any():
        r = int(np.argwhere(bad)[0][0])
        raise WaveError(f"{path}:{r + 2}: a value is not finite (nan or inf)")

    t = data[:, 0]
    dt = np.diff(t)
    if (dt <= 0).any():
        r = int(np.argmax(dt <= 0))
        hint = " (equal as printed: write more digits with 'set numdgt=15')" if dt[r] == 0 else ""
        raise WaveError(f"{path}:{r + 3}: time does not increase ({float(t[r]):.15g} then "
                        f"{float(t[r + 1]):.15g}){hint}")

    waves = Waves({name: data[:, i].copy() for i, name in enumerate(names)}, path)
    for name in require:
        waves[name]  # raises WaveError when absent
    return waves
