"""Structural checks of clock-domain crossings and resets on a flat yosys netlist (write_json).

Used by bench logic on the synthesised top tadlo_logic (the controller and its register
block, two clocks). The netlist's cells are yosys's generic gates and flip-flops
($_DFF_*, $_DFFE_*). A flop's domain is the bit of its clock pin C (clk8 or PCLK; a falling
edge flop on clk8 is in clk8's domain). Sources are flop outputs, input ports and constants.

:func:`crossings` finds every flop whose D or enable depends, through combinational cells, on
a source of another domain (a flop on another clock, or an input port declared asynchronous),
and checks that each is one of
  - a synchroniser's first flop: no enable, D straight from the foreign source (no logic
    between), and its Q loading exactly one pin, the D of a flop of its own domain with no
    enable (the second flop), and no output port;
  - a qualified capture: D straight from the foreign source, and an enable whose cone holds
    sources of its own domain only (a value held still by the other side while the enable,
    itself from a synchroniser, lets it in).
Anything else (logic between the domains, a first flop whose output is used directly, a
foreign signal in an enable) is a problem.

:func:`reset_structure` checks each flop's asynchronous reset pin R: driven by a flop, that
flop must be the second flop of a reset synchroniser (D from a first flop whose D is the
constant 1, both reset by the same net) on the same clock as the flops it resets; driven by
anything else (a port, or logic of ports and flops), the flop itself must be a reset
synchroniser's flop (D = 1, or D from such a flop with the same reset net and clock).
"""

from __future__ import annotations

import re

FLOP_RE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE)_([A-Z0-9]*)_$")


class NetlistError(ValueError):
    """The netlist lacks the module, a port or a pin the checks need."""


class Netlist:
    """One module of a yosys JSON netlist: drivers and loads of each bit."""

    def __init__(self, netlist, top):
        mods = netlist.get("modules", {})
        if top not in mods:
            raise NetlistError(f"no module {top} in the netlist")
        m = mods[top]
        self.ports = m.get("ports", {})
        self.cells = m.get("cells", {})
        self.names = m.get("netnames", {})
        if not self.cells:
            raise NetlistError(f"module {top} has no cells")
        self.driver = {}            # bit -> (cell, pin) or ("<port>", name)
        self.loads = {}             # bit -> [(cell, pin)]
        self.out_bits = set()
        for name, p in self.ports.items():
            for b in p["bits"]:
                if p.get("direction") == "input":
                    self.driver[b] = ("<port>", name)
                else:
                    self.out_bits.add(b)
        for name, c in self.cells.items():
            dirs = c.get("port_directions", {})
            for pin, bits in c.get("connections", {}).items():
                for b in bits:
                    if dirs.get(pin) == "output":
                        self.driver[b] = (name, pin)
                    elif dirs.get(pin) == "input":
                        self.loads.setdefault(b, []).append((name, pin))

    def is_flop(self, cell):
        return cell in self.cells and bool(FLOP_RE.match(self.cells[cell]["type"]))

    def has_enable(self, cell):
        return "E" in self.cells[cell]["connections"]

    def pin(self, cell, pin):
        bits = self.cells[cell]["connections"].get(pin)
        if bits is None or len(bits) != 1:
            raise NetlistError(f"cell {cell} has no one-bit pin {pin}")
        return bits[0]

    def flops(self):
        return [n for n in self.cells if self.is_flop(n)]

    def label(self, cell):
        """A readable name for a flop: the net name of its Q bit (with the bit index)."""
        q = self.pin(cell, "Q")
        for name, nn in self.names.items():
            if q in nn["bits"] and not name.startswith("$"):
                return f"{name}[{nn['bits'].index(q)}]" if len(nn["bits"]) > 1 else name
        return cell

    def cone(self, bit):
        """Sources of a bit through combinational cells: a set of ('flop', cell), ('port',
        name) and ('const', value)."""
        out, seen, todo = set(), set(), [bit]
        while todo:
            b = todo.pop()
            if isinstance(b, str):
                out.add(("const", b))
                continue
            if b in seen:
                continue
            seen.add(b)
            d = self.driver.get(b)
            if d is None:
                raise NetlistError(f"bit {b} has no driver")
            cell, pin = d
            if cell == "<port>":
                out.add(("port", pin))
            elif self.is_flop(cell):
                out.add(("flop", cell))
            else:
                c = self.cells[cell]
                for p, bits in c["connections"].items():
                    if c["port_directions"].get(p) == "input":
                        todo.extend(bits)
        return out


def _domain(nl, src, port_domains):
    kind, what = src
    if kind == "flop":
        return ("clock", nl.pin(what, "C"))
    if kind == "port":
        if what not in port_domains:
            raise NetlistError(f"input port {what} has no declared domain")
        dom = port_domains[what]
        return ("async", what) if dom is None else ("clock", nl.ports[dom]["bits"][0])
    return None                     # a constant belongs to every domain


def crossings(netlist, clocks, port_domains, top):
    """Check every crossing of a flat netlist. clocks: the clock input ports (names);
    port_domains: for every other input port read by a flop's D or enable, the clock port
    it is synchronous to, or None for an asynchronous input. Returns (problems, the list of
    crossing flops as (label, kind)). Raises NetlistError on a netlist the check can't read."""
    nl = Netlist(netlist, top)
    for c in clocks:
        if c not in nl.ports or len(nl.ports[c]["bits"]) != 1:
            raise NetlistError(f"no one-bit clock input {c}")
    clock_bits = {nl.ports[c]["bits"][0]: c for c in clocks}
    problems, found = [], []
    for f in nl.flops():
        cb = nl.pin(f, "C")
        if cb not in clock_bits:
            problems.append(f"{nl.label(f)}: its clock is not one of {', '.join(clocks)}")
            continue
        mine = ("clock", cb)
        d_bit = nl.pin(f, "D")
        d_src = nl.cone(d_bit)
        e_src = nl.cone(nl.pin(f, "E")) if nl.has_enable(f) else set()
        foreign_d = {s for s in d_src if _domain(nl, s, port_domains) not in (None, mine)}
        foreign_e = {s for s in e_src if _domain(nl, s, port_domains) not in (None, mine)}
        if not foreign_d and not foreign_e:
            continue
        name = nl.label(f)
        if foreign_e:
            problems.append(f"{name}: its enable depends on another domain")
            continue
        drv = nl.driver.get(d_bit)
        straight = drv is not None and (drv[0] == "<port>" or nl.is_flop(drv[0]))
        if not straight:
            problems.append(f"{name}: logic between the other domain and its D")
            continue
        if nl.has_enable(f):
            found.append((name, "qualified capture"))
            continue
        q = nl.pin(f, "Q")
        ld = nl.loads.get(q, [])
        ok = (len(ld) == 1 and ld[0][1] == "D" and nl.is_flop(ld[0][0]) and not nl.has_enable(ld[0][0])
              and nl.pin(ld[0][0], "C") == cb and q not in nl.out_bits)
        if not ok:
            problems.append(f"{name}: a first synchroniser flop whose output drives "
                            f"{[f'{nl.label(n) if nl.is_flop(n) else n}.{p}' for n, p in ld]}"
                            f"{' and an output port' if q in nl.out_bits else ''}, not one second flop alone")
            continue
        found.append((name, "synchroniser"))
    return problems, found


def reset_structure(netlist, top):
    """Check every flop's asynchronous reset (module docstring). Returns (problems, the
    reset synchronisers found as labels of their second flops)."""
    nl = Netlist(netlist, top)
    problems, syncs = [], set()

    def sync_pair(second):
        """second is a reset synchroniser's second flop: (ok, first)."""
        d = nl.driver.get(nl.pin(second, "D"))
        if d is None or not nl.is_flop(d[0]):
            return False, None
        first = d[0]
        return (nl.cells[first]["connections"]["D"] == ["1"]
                and nl.pin(first, "R") == nl.pin(second, "R")
                and nl.pin(first, "C") == nl.pin(second, "C")), first

    for f in nl.flops():
        if "R" not in nl.cells[f]["connections"]:
            problems.append(f"{nl.label(f)}: no asynchronous reset")
            continue
        r = nl.pin(f, "R")
        drv = nl.driver.get(r)
        if drv is None:
            problems.append(f"{nl.label(f)}: its reset has no driver")
            continue
        if drv[0] != "<port>" and nl.is_flop(drv[0]):
            src = drv[0]
            ok, _ = sync_pair(src)
            if not ok:
                problems.append(f"{nl.label(f)}: reset by {nl.label(src)}, not a reset synchroniser")
            elif nl.pin(src, "C") != nl.pin(f, "C"):
                problems.append(f"{nl.label(f)}: reset by {nl.label(src)}, a synchroniser on another clock")
            else:
                syncs.add(nl.label(src))
            continue
        # A raw reset (a port or logic): only a reset synchroniser's own flops.
        if nl.cells[f]["connections"]["D"] == ["1"]:
            continue
        ok, _ = sync_pair(f)
        if not ok:
            problems.append(f"{nl.label(f)}: reset straight from {drv[1] if drv[0] == '<port>' else 'logic'}, "
                            f"not a reset synchroniser's flop")
    return problems, sorted(syncs)
