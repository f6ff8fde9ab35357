"""The project's one mismatch convention, shared by the offset benches (pd_offset, dd_offset).

Every transistor instance of the cell under test draws its own threshold shift, a Gaussian of
15 mV sigma, whatever its fin count: a device of nfin=4 draws one shift, four parallel
instances of nfin=1 draw four, which their common current averages. The shift is written as a
number on the device's line, ``delvtrand=<volts>``, in a renamed copy of the cell's
subcircuit. In the kit's BSIM-CMG model a positive delvtrand lowers the magnitude of the
threshold, for NMOS and PMOS alike (the device conducts more); the module's tests check that
sign on a one-fin nmos_lvt and pmos_lvt through ngspice.

- :func:`device_key`: the name a draw is made from: the instance's name as the schematic gives
  it, whatever the netlist's prefix (``MKP`` and ``NMKP`` are one device);
- :func:`draw`: the shift of one device for one seed: Box-Muller on two uniforms of Python's
  Mersenne Twister seeded by the string 'tadlo-mismatch:SEED:KEY', whose stream Python keeps
  from version to version; seed 0 is the cell without mismatch (0 for every device);
- :func:`mismatch_copy`: the renamed copy with a delvtrand on every transistor, and the list
  of (device, shift) it wrote;
- :func:`count_transistors` and :func:`count_shifted`: the transistors of a cell and the
  device lines of a copy that carry a delvtrand, counted by two separate readings so that a
  bench can check the one against the other (a device without its draw fails the bench).

Command line (the benches call it):

    python3 -m tadlo.mismatch copy --netlist FILE --cell CELL --seed N --name NEW --out FILE
        [--sigma-mv 15] [--only REGEX] [--fixed-mv MV] [--scope NAME]

prints ``transistors = N`` (of the cell in the netlist), ``devices = N`` (lines of the written
copy that carry a delvtrand) and ``rms_mv = X``; it fails (status 2) if the two counts differ.
"""

from __future__ import annotations

import argparse
import math
import random
import re
import sys

SIGMA_V = 0.015


class MismatchError(ValueError):
    """A copy or a draw that cannot be made from the inputs given."""


def device_key(device):
    """The name a device's draw is made from: lower case, without the 'N' that the netlists
    put before an 'M' instance for the OSDI model (``NMKP`` -> ``mkp``, ``MKP`` -> ``mkp``)."""
    d = device.strip().lower()
    if not d or not d[0] in "mn":
        raise MismatchError(f"{device!r} is not a transistor name (M or N)")
    if d.startswith("nm") and len(d) > 2:
        d = d[1:]
    return d


def draw(seed, device, sigma=SIGMA_V, scope=None):
    """The threshold shift (V) of one device for one seed: Gaussian, standard deviation
    ``sigma``, from the seed and the device's name alone (not from the netlist's order).

    ``scope`` (a non-empty string, e.g. an instance path ``xle.xc``) names the copy of a cell
    that the device belongs to, where a deck holds more than one mismatched copy of the same
    cell (the even and the odd line): the stream is then seeded by
    'tadlo-mismatch:SEED:SCOPE:KEY', so each copy draws its own shifts. Without a scope the
    draw is the one the offset benches have always made."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"a seed is a whole number of 0 or more, got {seed!r}")
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma > 0):
        raise MismatchError(f"sigma must be a positive number, got {sigma!r}")
    key = device_key(device)
    if scope is not None and (not isinstance(scope, str) or not scope.strip() or ":" in scope):
        raise MismatchError(f"a scope is a non-empty name without ':', got {scope!r}")
    if seed == 0:
        return 0.0
    tag = key if scope is None else f"{scope.strip().lower()}:{key}"
    rng = random.Random(f"tadlo-mismatch:{seed}:{tag}")
    u1 = 1.0 - rng.random()  # in (0, 1]
    u2 = rng.random()
    return sigma * math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)


def _statements(lines):
    """SPICE lines grouped into statements: a line and the '+' lines that continue it."""
    out = []
    for line in lines:
        if line.lstrip().startswith("+") and out:
            out[-1].append(line)
        else:
            out.append([line])
    return out


def _cell_body(text, cell):
    """(header words, body lines) of subcircuit ``cell``; raises unless defined exactly once."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise MismatchError(f"the netlist defines subcircuit {cell} {len(starts)} times, expected once")
    k0 = starts[0]
    ends = [k for k in range(k0 + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)]
    if not ends:
        raise MismatchError(f"subcircuit {cell} has no .ends")
    head = lines[k0].split()
    body = lines[k0 + 1:ends[0]]
    while body and body[0].lstrip().startswith("+"):
        head += body.pop(0).lstrip()[1:].split()
    return head, body


def count_transistors(text, cell):
    """The transistor lines (first letter M or N) of subcircuit ``cell``; raises if the cell is
    missing or holds a subcircuit instance (its devices would not be counted)."""
    _, body = _cell_body(text, cell)
    n = 0
    for st in _statements(body):
        c = st[0].strip()[:1].lower()
        if c == "x":
            raise MismatchError(f"subcircuit {cell} holds an instance ({st[0].split()[0]})")
        n += c in ("m", "n")
    return n


def count_shifted(text, cell):
    """The device statements of subcircuit ``cell`` that carry exactly one numeric delvtrand
    (a device with none, two, or one that is not a number, is not counted)."""
    _, body = _cell_body(text, cell)
    n = 0
    for st in _statements(body):
        s = " ".join(x.lstrip().lstrip("+") for x in st)
        if s.strip()[:1].lower() not in ("m", "n"):
            continue
        vals = re.findall(r"\bdelvtrand\s*=\s*(\S+)", s, re.I)
        if len(vals) == 1:
            try:
                if math.isfinite(float(vals[0])):
                    n += 1
            except ValueError:
                pass
    return n


def mismatch_copy(text, cell, seed, name, sigma=SIGMA_V, only=None, fixed=None, scope=None):
    """A copy of subcircuit ``cell`` of the SPICE ``text``, renamed ``name``, with
    ``delvtrand=<draw>`` on every transistor statement (M or N; an M line is renamed N for
    the OSDI model). Returns (subcircuit text, [(device as written, shift in V), ...]) in
    the netlist's order.

    For sensitivity runs: with ``only`` (a regular expression), devices whose key
    (:func:`device_key`) does not match it in full get 0; with ``fixed`` (V), the devices
    that keep a shift get that value instead of their draw. ``scope`` is passed to
    :func:`draw` (one copy's own draws where a deck holds several copies of the cell).

    Raises :class:`MismatchError` when the cell is missing or defined twice, holds a
    subcircuit instance or a nested .subckt, holds no transistor, or a device already has a
    delvtrand."""
    pat = re.compile(only, re.I) if only else None
    head, body = _cell_body(text, cell)
    out = [f".subckt {name} {' '.join(head[2:])}"]
    draws = []
    for st in _statements(body):
        first = st[0].strip()
        c = first[:1].lower()
        if c == "x":
            raise MismatchError(f"subcircuit {cell} holds an instance ({first.split()[0]}): "
                                "its devices would get no mismatch")
        if c == "." and re.match(r"\.subckt\b", first, re.I):
            raise MismatchError(f"subcircuit {cell} holds a nested .subckt")
        if c in ("m", "n"):
            if re.search(r"\bdelvtrand\s*=", " ".join(st), re.I):
                raise MismatchError(f"device {first.split()[0]} of {cell} already has a delvtrand")
            st = list(st)
            if c == "m":
                st[0] = re.sub(r"^(\s*)", r"\g<1>N", st[0], count=1)
            dev = st[0].split()[0]
            v = draw(seed, dev, sigma, scope) if fixed is None else float(fixed)
            if pat is not None and not pat.fullmatch(device_key(dev)):
                v = 0.0
            draws.append((dev, v))
            st[-1] = st[-1].rstrip() + f" delvtrand={v:.6e}"
        out.extend(st)
    if not draws:
        raise MismatchError(f"subcircuit {cell} holds no transistor")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", draws


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.mismatch", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    cp = sub.add_parser("copy", help="write a mismatch copy of a cell's subcircuit")
    cp.add_argument("--netlist", required=True)
    cp.add_argument("--cell", required=True)
    cp.add_argument("--seed", type=int, required=True)
    cp.add_argument("--name", required=True)
    cp.add_argument("--out", required=True)
    cp.add_argument("--sigma-mv", type=float, default=SIGMA_V * 1e3)
    cp.add_argument("--only", default=None, help="regex of device keys (e.g. mia1) that keep a shift")
    cp.add_argument("--fixed-mv", type=float, default=None, help="shift of the devices that keep one, mV")
    cp.add_argument("--scope", default=None, help="the copy's own name for its draws (e.g. xle.xc)")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text = f.read()
        ntr = count_transistors(text, a.cell)
        sub_text, draws = mismatch_copy(text, a.cell, a.seed, a.name, a.sigma_mv * 1e-3, a.only,
                                        None if a.fixed_mv is None else a.fixed_mv * 1e-3, a.scope)
        head = (f"* {a.cell} with mismatch: seed {a.seed}, sigma {a.sigma_mv} mV"
                f"{'' if a.only is None else ', only ' + a.only}"
                f"{'' if a.fixed_mv is None else f', fixed {a.fixed_mv} mV'}\n")
        with open(a.out, "w") as f:
            f.write(head + sub_text)
        with open(a.out) as f:
            nsh = count_shifted(f.read(), a.name)
        rms = math.sqrt(sum(v * v for _, v in draws) / len(draws))
        print(f"transistors = {ntr}")
        print(f"devices = {nsh}")
        print(f"rms_mv = {rms * 1e3:.4f}")
        if nsh != ntr:
            raise MismatchError(f"the copy has {nsh} shifted devices, the cell {ntr} transistors")
    except (MismatchError, OSError, re.error) as e:
        print(f"mismatch: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
