"""Tests of tadlo.regmap: the register page's map, read on known answers, and garbled maps failing."""

import pytest

from tadlo import regmap

GOOD = """# A page

## Register map

Some words.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | 31:0 | ID | RO | 0x12345678 | who |
| 0x04 | CTL | 0 | EN | RW | 1 | on |
| 0x04 | CTL | 9:8 | MODE | RW | 2 | mode |
| 0x08 | FLAGS | 3 | HIT | W1C | 0 | sticky |

## Next section
"""


def test_known_map():
    m = regmap.parse(GOOD)
    assert list(m) == ["ID", "CTL", "FLAGS"]
    assert m["CTL"]["addr"] == 0x04
    rw, ro, w1c, reset = regmap.masks(m["CTL"])
    assert (rw, ro, w1c, reset) == (0x301, 0, 0, 0x201)       # MODE 2 at bits 9:8, EN 1
    assert regmap.masks(m["FLAGS"]) == (0, 0, 0x8, 0)
    assert regmap.read_only(m["ID"]) and not regmap.read_only(m["CTL"])
    assert regmap.field(m, "CTL", "MODE") == (0x04, 8, 2)
    with pytest.raises(regmap.RegmapError):
        regmap.field(m, "CTL", "NOPE")


def test_project_page():
    """The project's own page parses, with the fields the bench and the C library use."""
    m = regmap.read()
    assert m["ID"]["addr"] == 0x00 and regmap.masks(m["ID"])[3] == 0x54444C01
    assert regmap.field(m, "CONTROL", "ENABLE") == (0x04, 0, 1)
    assert regmap.field(m, "STATUS", "STATE") == (0x10, 8, 3)
    assert regmap.field(m, "STATUS", "CLK8_RUN") == (0x10, 16, 1)
    assert regmap.field(m, "ERROR", "ERR_STICKY") == (0x18, 8, 1)
    assert [r for r in m if regmap.read_only(m[r])] == ["ID", "POS", "STATUS"]


def sub(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


@pytest.mark.parametrize("text", [
    GOOD.replace("## Register map", "## Registers"),                          # no section
    sub("| Address | Register |", "| Addr | Register |"),                      # header
    sub("|---|---|---|---|---|---|---|\n", ""),                               # no separator
    sub("| 0x04 | CTL | 0 | EN | RW | 1 | on |", "| 0x04 | CTL | 0 | EN | RW | 1 |"),   # a cell short
    sub("| RW | 1 | on |", "| RX | 1 | on |"),                                # access
    sub("| 0x08 | FLAGS |", "| 0x09 | FLAGS |"),                              # not a word address
    sub("| 0x08 | FLAGS |", "| 8 | FLAGS |"),                                 # not hexadecimal
    sub("| 0x08 | FLAGS |", "| 0x04 | FLAGS |"),                              # two registers at one address
    sub("| 0x08 | FLAGS | 3 |", "| 0x08 | CTL | 3 |"),                        # one register at two addresses
    sub("| 9:8 | MODE |", "| 1:0 | MODE |"),                                  # overlapping fields
    sub("| 9:8 | MODE |", "| 8:9 | MODE |"),                                  # H < L
    sub("| 9:8 | MODE |", "| 32:31 | MODE |"),                                # beyond 31
    sub("| 9:8 | MODE | RW | 2 |", "| 9:8 | MODE | RW | 4 |"),                # reset does not fit
    sub("| 9:8 | MODE |", "| 9:8 | EN |"),                                    # two fields one name
    sub("| 0x00 | ID | 31:0 | ID | RO | 0x12345678 | who |", "| 0x00 | ID | 31:0 | ID | RO | 0x1234567g | who |"),
    sub("| sticky |", "|  |"),                                                 # no meaning
    sub("| 0x04 | CTL | 0 | EN |", "| 0x04 | ctl | 0 | EN |"),                # name
    "## Register map\n\nno table here\n",
    "",
])
def test_garbled_map_fails(text):
    with pytest.raises(regmap.RegmapError):
        regmap.parse(text)


def test_missing_page_fails(tmp_path):
    with pytest.raises(regmap.RegmapError):
        regmap.read(tmp_path / "none.md")
