"""The register map, read from the register page (docs/registers.md), its single source.

:func:`parse` reads the table under the heading "## Register map": the header row must be
Address | Register | Bits | Field | Access | Reset | Meaning, and every row of the table must
parse (a hexadecimal word address under 0x100, a register name, bits "N" or "H:L" within
31:0, a field name, access RW, RO or W1C, a reset value that fits the field, a meaning). One
address is one register and one register one address; fields of a register may not overlap
or share a name. Anything else raises :class:`RegmapError`: a garbled map is no map.

A register whose every field is RO is a read-only register (a write to it is refused); the
masks of a register give its RW, RO and W1C bits and its reset value.
"""

from __future__ import annotations

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAGE = ROOT / "docs" / "registers.md"
HEADER = ["Address", "Register", "Bits", "Field", "Access", "Reset", "Meaning"]
ACCESS = ("RW", "RO", "W1C")
NAME_RE = re.compile(r"^[A-Z][A-Z0-9_]*$")


class RegmapError(ValueError):
    """The register page has no map, or a row of it does not parse."""


def _cells(line):
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise RegmapError(f"not a table row: {line!r}")
    return [c.strip() for c in s[1:-1].split("|")]


def _int(text, what):
    t = text.strip()
    try:
        return int(t, 16) if t.lower().startswith("0x") else int(t, 10)
    except ValueError:
        raise RegmapError(f"{what} {text!r} is not a number") from None


def _bits(text, what):
    m = re.fullmatch(r"(\d+)(?::(\d+))?", text.strip())
    if not m:
        raise RegmapError(f"{what}: bits {text!r} are not N or H:L")
    hi = int(m.group(1))
    lo = hi if m.group(2) is None else int(m.group(2))
    if not 31 >= hi >= lo >= 0:
        raise RegmapError(f"{what}: bits {text!r} are not within 31:0 with H >= L")
    return hi, lo


def parse(text):
    """The map from the page's text: {register: {"addr", "fields": [{"name", "hi", "lo",
    "access", "reset", "meaning"}]}} in the table's order."""
    lines = text.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip() == "## Register map")
    except StopIteration:
        raise RegmapError("no section '## Register map'") from None
    k = i + 1
    while k < len(lines) and not lines[k].strip().startswith("|"):
        if lines[k].startswith("#"):
            raise RegmapError("the section '## Register map' has no table")
        k += 1
    if k >= len(lines):
        raise RegmapError("the section '## Register map' has no table")
    head = _cells(lines[k])
    if head != HEADER:
        raise RegmapError(f"the map's header is {head}, not {HEADER}")
    if k + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[k + 1].strip()) \
            or len(_cells(lines[k + 1])) != len(HEADER):
        raise RegmapError("the map's header has no separator row")
    regs, by_addr = {}, {}
    k += 2
    while k < len(lines) and lines[k].strip().startswith("|"):
        row = _cells(lines[k])
        where = f"row {lines[k].strip()[:60]!r}"
        if len(row) != len(HEADER):
            raise RegmapError(f"{where}: {len(row)} cells, not {len(HEADER)}")
        a_txt, reg, b_txt, field, acc, r_txt, meaning = row
        if not a_txt.lower().startswith("0x"):
            raise RegmapError(f"{where}: address {a_txt!r} is not hexadecimal")
        addr = _int(a_txt, f"{where}: address")
        if addr % 4 or not 0 <= addr < 0x100:
            raise RegmapError(f"{where}: address {a_txt} is not a word address under 0x100")
        for n, what in ((reg, "register"), (field, "field")):
            if not NAME_RE.match(n):
                raise RegmapError(f"{where}: {what} name {n!r}")
        hi, lo = _bits(b_txt, where)
        if acc not in ACCESS:
            raise RegmapError(f"{where}: access {acc!r} is not one of {', '.join(ACCESS)}")
        reset = _int(r_txt, f"{where}: reset")
        if not 0 <= reset < (1 << (hi - lo + 1)):
            raise RegmapError(f"{where}: reset {r_txt} does not fit bits {b_txt}")
        if not meaning:
            raise RegmapError(f"{where}: no meaning")
        if by_addr.setdefault(addr, reg) != reg:
            raise RegmapError(f"{where}: address {a_txt} is already {by_addr[addr]}")
        r = regs.setdefault(reg, {"addr": addr, "fields": []})
        if r["addr"] != addr:
            raise RegmapError(f"{where}: {reg} is already at 0x{r['addr']:02X}")
        for f in r["fields"]:
            if f["name"] == field:
                raise RegmapError(f"{where}: {reg} has two fields {field}")
            if not (hi < f["lo"] or lo > f["hi"]):
                raise RegmapError(f"{where}: bits {b_txt} overlap {reg}.{f['name']}")
        r["fields"].append({"name": field, "hi": hi, "lo": lo, "access": acc, "reset": reset,
                            "meaning": meaning})
        k += 1
    if not regs:
        raise RegmapError("the map's table has no rows")
    return regs


def read(path=PAGE):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as exc:
        raise RegmapError(f"cannot read the register page {path}: {exc}") from None
    return parse(text)


def mask(f):
    return ((1 << (f["hi"] - f["lo"] + 1)) - 1) << f["lo"]


def masks(reg):
    """(rw, ro, w1c, reset value) of a register."""
    out = {"RW": 0, "RO": 0, "W1C": 0}
    value = 0
    for f in reg["fields"]:
        out[f["access"]] |= mask(f)
        value |= f["reset"] << f["lo"]
    return out["RW"], out["RO"], out["W1C"], value


def read_only(reg):
    return all(f["access"] == "RO" for f in reg["fields"])


def field(regs, reg, name):
    """(address, lo, width) of a field; RegmapError when the map has no such field."""
    if reg not in regs:
        raise RegmapError(f"the map has no register {reg}")
    for f in regs[reg]["fields"]:
        if f["name"] == name:
            return regs[reg]["addr"], f["lo"], f["hi"] - f["lo"] + 1
    raise RegmapError(f"the map has no field {reg}.{name}")
