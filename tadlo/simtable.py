"""Which rows a `signoff sim` run missed, and whether each is on the project's open list.

`signoff sim CONFIG BENCH --corner C` judges the bench's figures against the rows and writes
its verdicts to spec/table.md in its output folder (one table line a row: the row's about
text, limit, worst figure, unit, where, least, greatest, status); its exit status is non-zero
when any row is missed or not measured. `make loop` (scripts/loop.tcl) reads that table here,
after the run, to say which rows were missed and whether each stands on signoff/pending, the
list of open items, as `signoff run`'s own "OPEN" does for a whole run. The verdicts are
signoff's; nothing here compares a figure with a limit.

    python3 -m tadlo.simtable TABLE.md LIMITS.toml PENDING [CONFIG.toml]

Prints one line a row that is not met, then 'open' (every such row pending: exit 0) or
'missed' (one or more not pending: exit 1). A table, limits file or pending list that cannot
be read, a status not known here, a row whose about text names no row of the limits, or a
table with no row, exits 2."""

import sys
import tomllib

MET = ("met", "measured")          # statuses that pass: "met on the schematic", "measured (stretch)"
FAILED = ("missed", "not measured")
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    """A table, limits file or pending list that cannot be read."""


def _cells(line):
    """The cells of one markdown table line, with '\\|' kept as a literal '|'."""
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise TableError(f"not a table line: {line.rstrip()!r}")
    s = s[1:-1].replace("\\|", "\0")
    return [c.strip().replace("\0", "|") for c in s.split("|")]


def read_table(text):
    """[(about, status)] from a signoff table.md."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 3:
        raise TableError("the table has no row")
    if _cells(lines[0]) != HEADER:
        raise TableError(f"the table's header is not signoff's: {lines[0]!r}")
    if not set(lines[1].replace("|", "").strip()) <= set("-: "):
        raise TableError("the table's second line is not its rule")
    rows = []
    for ln in lines[2:]:
        c = _cells(ln)
        if len(c) != len(HEADER):
            raise TableError(f"a table line with {len(c)} cells, not {len(HEADER)}: {ln!r}")
        rows.append((c[0], c[7]))
    return rows


def row_names(*tomls):
    """{about text: (name, stretch)} over the [[spec]] rows of the given TOML texts."""
    out = {}
    for text in tomls:
        try:
            doc = tomllib.loads(text)
        except tomllib.TOMLDecodeError as e:
            raise TableError(f"a limits file that is not TOML: {e}") from None
        for r in doc.get("spec", []):
            if "name" not in r or "about" not in r:
                raise TableError(f"a [[spec]] row without name or about: {r!r}")
            out[r["about"]] = (r["name"], bool(r.get("stretch", False)))
    if not out:
        raise TableError("no [[spec]] row in the limits")
    return out


def pending_rows(text):
    """{key: reason} of signoff/pending: each line that is neither blank nor a comment is a
    key (its first word) and its reason (the rest)."""
    rows = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        parts = ln.split(None, 1)
        rows[parts[0]] = parts[1] if len(parts) > 1 else ""
    return rows


def pending_keys(text):
    """The keys of signoff/pending (:func:`pending_rows`)."""
    return set(pending_rows(text))


def open_rows(table_text, names, pending, config="tadlo"):
    """[(name, status, pending)] for every row that is not met, and True when each is pending.
    A stretch row never gates; a status outside MET and FAILED raises."""
    out = []
    for about, status in read_table(table_text):
        if about not in names:
            raise TableError(f"a table row that no [[spec]] row's about names: {about!r}")
        name, stretch = names[about]
        st = status.lower()
        if st.startswith(MET):
            continue
        if not st.startswith(FAILED):
            raise TableError(f"row {name}: a status not known here: {status!r}")
        if stretch:
            continue
        out.append((name, status, f"{config}:spec:{name}" in pending))
    return out, all(p for _, _, p in out)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            table = fh.read()
        tomls = []
        for p in [argv[1]] + argv[3:]:
            with open(p, "rb") as fh:
                tomls.append(fh.read().decode())
        with open(argv[2]) as fh:
            pend = pending_keys(fh.read())
        rows, all_pending = open_rows(table, row_names(*tomls), pend)
    except (OSError, TableError, UnicodeDecodeError) as e:
        print(f"simtable: {e}", file=sys.stderr)
        return 2
    for name, status, p in rows:
        print(f"{name}: {status}; {'on the pending list' if p else 'NOT on the pending list'}")
    print("open" if all_pending else "missed")
    return 0 if all_pending else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
