"""An ESTIMATE of the analog blocks' area from their devices (no layout exists).

    python3 scripts/area.py [--write]          the table, from build/netlist/*.spice (`make
                                               netlist`) and spice/*.spice; --write puts it
                                               into docs/datasheet.md between its area markers
    python3 scripts/area.py --kit-cells CDL LEF  the fin area over the cell area of each
                                               standard cell of the kit (the utilisation's basis)

Each transistor of ASAP7 is a gate of fixed length (20 nm) across nfin fins; one fin under
one gate takes one gate pitch by one fin pitch:

    GATE_PITCH_NM = 54   rule GATE.S.1, "Exact horizontal GATE pitch", table 3.4.1 (GATE design
                         rules) of the ASAP7 PDK Design Rule Manual (the kit's docs)
    FIN_PITCH_NM  = 27   rule FIN.S.1, "Exact vertical FIN pitch", table 3.3.1 (FIN design rules)

A block's fin area is the sum over its devices of nfin x 54 nm x 27 nm; its estimated area
is that over UTILISATION, the share of a block's area that its devices' fins fill (the rest:
diffusion breaks, gate and source/drain contacts, wells, taps and wiring). UTILISATION = 0.20
is that of the kit's own standard cells with devices of 1 to 3 fins like the blocks' (INVx1
and DFFHQNx1 of the L library: 0.20; the median over the library is 0.37, its larger drivers
filling more): `--kit-cells` prints each cell's. Ideal elements (the wire-load capacitors,
the replica's 20 fF load) take no area here.

The top's blocks are its instances; an instance of a level that holds instances (line:
coarse and pmix; replica: xor and obuf) gives one row for each of them. A netlist that this
cannot read fails: a device line without nfin, a gate length other than 20 nm, a subcircuit
that no file defines, a missing file, a .subckt without .ends.
"""

import argparse
import glob
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GATE_PITCH_NM = 54
FIN_PITCH_NM = 27
FIN_AREA_UM2 = GATE_PITCH_NM * FIN_PITCH_NM * 1e-6
UTILISATION = 0.20
TOP = "tadlo"
BEGIN, END = "<!-- area:begin -->", "<!-- area:end -->"


class AreaError(ValueError):
    """A netlist that the estimate cannot read."""


def parse(texts):
    """Subcircuits of the SPICE texts ({name: (devices, instances)}): devices a list of
    (name, nfin), instances a list of (name, subcircuit). Names are kept as written; lookups
    are case-insensitive. Raises AreaError on a device line it cannot read."""
    defs = {}
    for src, text in texts:
        lines = []
        for raw in text.splitlines():
            s = raw.strip()
            if s.startswith("+"):
                if not lines:
                    raise AreaError(f"{src}: a continuation line with nothing before it")
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
        cur = None
        for s in lines:
            if not s or s.startswith("*"):
                continue
            w = s.split()
            key = w[0].lower()
            if key == ".subckt":
                if cur is not None:
                    raise AreaError(f"{src}: .subckt {w[1] if len(w) > 1 else '?'} inside {cur}")
                if len(w) < 2:
                    raise AreaError(f"{src}: a .subckt line without a name")
                cur = w[1]
                defs[cur.lower()] = (cur, [], [])
                continue
            if key.startswith(".ends"):
                if cur is None:
                    raise AreaError(f"{src}: .ends outside a subcircuit")
                cur = None
                continue
            if cur is None or key.startswith("."):
                continue
            c = key[0]
            if c in "mn":
                if len(w) < 6 or not re.match(r"^[np]mos", w[5].lower()):
                    raise AreaError(f"{src}: device line of {cur} not 'M D G S B MODEL ...': {s[:60]}")
                m = re.search(r"(?:^|\s)nfin=(\S+)", s, re.I)
                if not m or not re.fullmatch(r"[1-9]\d*", m.group(1)):
                    raise AreaError(f"{src}: device {w[0]} of {cur} has no whole nfin")
                lm = re.search(r"(?:^|\s)l=(\S+)", s, re.I)
                if not lm or lm.group(1).lower() not in ("20n", "20e-9", "2e-8"):
                    raise AreaError(f"{src}: device {w[0]} of {cur} has a gate length other than 20 nm")
                mm = re.search(r"(?:^|\s)m=(\S+)", s, re.I)
                if mm and mm.group(1) != "1":
                    raise AreaError(f"{src}: device {w[0]} of {cur} has a multiplier m={mm.group(1)}")
                defs[cur.lower()][1].append((w[0], int(m.group(1))))
            elif c == "x":
                nodes = [x for x in w[1:] if "=" not in x]
                if not nodes:
                    raise AreaError(f"{src}: instance {w[0]} of {cur} names no subcircuit")
                defs[cur.lower()][2].append((w[0], nodes[-1]))
        if cur is not None:
            raise AreaError(f"{src}: .subckt {cur} has no .ends")
    return defs


def fins_below(defs, name, seen=()):
    """(devices, fins) below subcircuit ``name``, through its instances."""
    key = name.lower()
    if key not in defs:
        raise AreaError(f"no file defines subcircuit {name}")
    if key in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    _, devs, insts = defs[key]
    n, f = len(devs), sum(x for _, x in devs)
    for _, sub in insts:
        dn, df = fins_below(defs, sub, seen + (key,))
        n, f = n + dn, f + df
    return n, f


def blocks(defs, top=TOP):
    """Rows of the top: (label, devices, fins), one an instance of the top, or one for each
    instance inside it where its level holds instances. The top's own devices, if any, make
    a row of their own."""
    key = top.lower()
    if key not in defs:
        raise AreaError(f"no file defines the top {top}")
    _, devs, insts = defs[key]
    rows = []
    if devs:
        rows.append((f"{top}'s own devices", len(devs), sum(x for _, x in devs)))
    for inst, sub in insts:
        if sub.lower() not in defs:
            raise AreaError(f"instance {inst} of {top}: no file defines subcircuit {sub}")
        _, sdevs, sinsts = defs[sub.lower()]
        if sinsts:
            if sdevs:
                rows.append((f"{inst} ({sub}): own devices", len(sdevs), sum(x for _, x in sdevs)))
            for cinst, csub in sinsts:
                n, f = fins_below(defs, csub)
                rows.append((f"{inst} ({sub}): {cinst} ({csub})", n, f))
        else:
            n, f = fins_below(defs, sub)
            rows.append((f"{inst} ({sub})", n, f))
    if not rows:
        raise AreaError(f"the top {top} holds nothing")
    return rows


def read_texts(netlist_dir, spice_dir):
    cells = sorted(glob.glob(os.path.join(netlist_dir, "*.spice")))
    if not cells:
        raise AreaError(f"no netlists in {netlist_dir} (make netlist)")
    files = cells + [os.path.join(spice_dir, f + ".spice") for f in ("line", "replica", "tadlo")]
    texts = []
    for p in files:
        with open(p) as fh:
            texts.append((os.path.relpath(p, ROOT), fh.read()))
    return texts


def table(rows, util=UTILISATION):
    out = ["| Block (instance, subcircuit) | Devices | Fins | Fin area, um2 | Estimated area, um2 |",
           "|---|---|---|---|---|"]
    td = tf = 0
    for label, n, f in rows:
        out.append("| %s | %d | %d | %.3f | %.2f |" % (label, n, f, f * FIN_AREA_UM2, f * FIN_AREA_UM2 / util))
        td, tf = td + n, tf + f
    out.append("| **analog blocks, total (estimate)** | %d | %d | %.3f | **%.1f** |"
               % (td, tf, tf * FIN_AREA_UM2, tf * FIN_AREA_UM2 / util))
    return out, td, tf


def commit_name():
    try:
        c = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "cells", "spice"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise AreaError(f"no git commit: {exc}")
    return c + (" with uncommitted changes to cells/ or spice/" if d else "")


def kit_cells(cdl, lef):
    """{cell: (fins, cell area um2)} of every cell in both the kit's CDL and its LEF."""
    with open(cdl) as fh:
        text = fh.read()
    with open(lef) as fh:
        ltext = fh.read()
    areas = {m.group(1): float(m.group(2)) * float(m.group(3))
             for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", ltext, re.S)}
    fins, cur = {}, None
    for line in text.splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt"):
            cur = s.split()[1]
            fins[cur] = 0
        elif s.lower().startswith(".ends"):
            cur = None
        elif cur and s[:1].upper() == "M":
            m = re.search(r"nfin=(\d+)", s, re.I)
            if not m:
                raise AreaError(f"{cdl}: device of {cur} without nfin")
            fins[cur] += int(m.group(1))
    return {c: (f, areas[c]) for c, f in fins.items() if c in areas and f > 0}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlist"))
    ap.add_argument("--spice", default=os.path.join(ROOT, "spice"))
    ap.add_argument("--write", action="store_true", help="rewrite docs/datasheet.md's area table")
    ap.add_argument("--kit-cells", nargs=2, metavar=("CDL", "LEF"))
    a = ap.parse_args(argv)
    try:
        if a.kit_cells:
            cells = kit_cells(*a.kit_cells)
            if not cells:
                raise AreaError("no cell of the CDL has a size in the LEF")
            ratios = {c: f * FIN_AREA_UM2 / ar for c, (f, ar) in cells.items()}
            for c in sorted(ratios, key=ratios.get):
                print("%s fins = %d area_um2 = %.5f fin_share = %.3f" % (c, cells[c][0], cells[c][1], ratios[c]))
            print("cells = %d fin_share_median = %.3f" % (len(ratios), statistics.median(ratios.values())))
            return 0
        rows = blocks(parse(read_texts(a.netlist, a.spice)))
        lines, td, tf = table(rows)
        head = ["Generated by `scripts/area.py` from the netlists that `make netlist` writes from "
                "cells/ and from spice/, at commit %s. An ESTIMATE: no layout exists." % commit_name(),
                "Fin area = fins x %d nm (gate pitch) x %d nm (fin pitch); estimated area = fin area / %.2f "
                "(the stated utilisation)." % (GATE_PITCH_NM, FIN_PITCH_NM, UTILISATION), ""]
        text = "\n".join(head + lines)
        if a.write:
            path = os.path.join(ROOT, "docs", "datasheet.md")
            with open(path) as fh:
                doc = fh.read()
            if BEGIN not in doc or END not in doc:
                raise AreaError(f"{path} has no area markers")
            pre, rest = doc.split(BEGIN, 1)
            _, post = rest.split(END, 1)
            with open(path, "w") as fh:
                fh.write(pre + BEGIN + "\n" + text + "\n" + END + post)
            print("area: docs/datasheet.md's table rewritten")
        else:
            print(text)
        print("area_devices = %d" % td)
        print("area_fins = %d" % tf)
        print("area_estimate_um2 = %.1f" % (tf * FIN_AREA_UM2 / UTILISATION))
    except (OSError, AreaError) as exc:
        print("area: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
