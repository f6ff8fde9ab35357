"""Tests of tadlo.cdc on small hand-made netlists (yosys's JSON form) with known answers."""

import pytest

from tadlo import cdc

DFF = "$_DFF_PN0_"
DFFE = "$_DFFE_PN0P_"


class Net:
    """A tiny yosys JSON module: clocks A and B, a reset port rn, cells added by name."""

    def __init__(self, ports=("x",)):
        self.bit = 10
        self.ports = {"A": {"direction": "input", "bits": [2]}, "B": {"direction": "input", "bits": [3]},
                      "rn": {"direction": "input", "bits": [4]}}
        for i, p in enumerate(ports):
            self.ports[p] = {"direction": "input", "bits": [5 + i]}
        self.cells, self.names = {}, {}

    def new(self):
        self.bit += 1
        return self.bit

    def flop(self, name, clk, d, r=4, e=None, typ=None):
        q = self.new()
        conn = {"C": [self.ports[clk]["bits"][0]], "D": [d], "Q": [q], "R": [r]}
        dirs = {"C": "input", "D": "input", "Q": "output", "R": "input"}
        if e is not None:
            conn["E"], dirs["E"] = [e], "input"
        if r is None:
            del conn["R"], dirs["R"]
        self.cells[name] = {"type": typ or (DFFE if e is not None else DFF), "connections": conn,
                            "port_directions": dirs}
        self.names[name] = {"bits": [q]}
        return q

    def gate(self, name, *ins):
        y = self.new()
        conn = {chr(65 + i): [b] for i, b in enumerate(ins)}
        conn["Y"] = [y]
        self.cells[name] = {"type": "$_AND_" if len(ins) == 2 else "$_NOT_", "connections": conn,
                            "port_directions": {**{k: "input" for k in conn if k != "Y"}, "Y": "output"}}
        return y

    def port(self, p):
        return self.ports[p]["bits"][0]

    def json(self):
        return {"modules": {"top": {"ports": self.ports, "cells": self.cells, "netnames": self.names}}}


def check(n, domains=None):
    return cdc.crossings(n.json(), ("A", "B"), domains if domains is not None else {"x": None}, "top")


def sync_chain(n, src):
    s1 = n.flop("s1", "B", src)
    s2 = n.flop("s2", "B", s1)
    return s2


def test_two_flop_synchroniser_passes():
    n = Net()
    a = n.flop("fa", "A", n.port("x"))            # an asynchronous port into A: its own sync below
    a2 = n.flop("fa2", "A", a)
    s2 = sync_chain(n, a2)                        # A -> B
    n.gate("use", s2, s2)
    problems, found = check(n)
    assert problems == []
    assert ("s1", "synchroniser") in found and ("fa", "synchroniser") in found
    assert len(found) == 2


def test_one_flop_synchroniser_fails():
    n = Net()
    a = n.flop("fa", "A", n.port("rn"))
    n.ports["rn"]["direction"] = "input"
    s1 = n.flop("s1", "B", a)
    n.flop("s2", "B", s1)
    n.gate("use", s1, s1)                         # the first flop's output used directly
    problems, _ = check(n, {"x": None, "rn": "A"})
    assert len(problems) == 1 and problems[0].startswith("s1:")


def test_logic_between_domains_fails():
    n = Net()
    a = n.flop("fa", "A", n.port("x"), typ=DFF)
    n.flop("fa2", "A", a)
    inv = n.gate("inv", n.cells["fa2"]["connections"]["Q"][0])
    sync_chain(n, inv)
    problems, _ = check(n)
    assert any(p.startswith("s1:") and "logic between" in p for p in problems)


def test_qualified_capture_passes_and_foreign_enable_fails():
    n = Net()
    a = n.flop("fa", "A", n.port("x"))
    a2 = n.flop("fa2", "A", a)                    # data held in A
    req = n.flop("req", "A", a2)
    en = sync_chain(n, req)                       # its qualifier, synchronised into B
    n.flop("cap", "B", a2, e=en)
    problems, found = check(n)
    assert problems == [] and ("cap", "qualified capture") in found
    n.flop("cap2", "B", a2, e=req)                # enabled straight from A
    problems, _ = check(n)
    assert problems == ["cap2: its enable depends on another domain"]


def test_asynchronous_port_through_logic_fails_and_undeclared_port_raises():
    n = Net()
    g = n.gate("g", n.port("x"), n.port("x"))
    n.flop("f", "A", g)
    problems, _ = check(n)
    assert problems and "logic between" in problems[0]
    with pytest.raises(cdc.NetlistError):
        check(n, {})
    with pytest.raises(cdc.NetlistError):
        cdc.crossings(n.json(), ("A", "B"), {"x": None}, "other")


def reset_net():
    n = Net()
    r1 = n.flop("r1", "A", "1")
    r2 = n.flop("r2", "A", r1)
    return n, r2


def test_reset_synchroniser_passes():
    n, r2 = reset_net()
    n.flop("f", "A", n.port("x"), r=r2)
    problems, syncs = cdc.reset_structure(n.json(), "top")
    assert problems == [] and syncs == ["r2"]


@pytest.mark.parametrize("how, want", [
    ("other clock", "a synchroniser on another clock"),
    ("raw port", "reset straight from rn"),
    ("no reset", "no asynchronous reset"),
    ("by a plain flop", "not a reset synchroniser"),
])
def test_reset_faults(how, want):
    n, r2 = reset_net()
    if how == "other clock":
        n.flop("f", "B", n.port("x"), r=r2)
    elif how == "raw port":
        n.flop("f", "A", n.port("x"), r=n.port("rn"))
    elif how == "no reset":
        n.flop("f", "A", n.port("x"), r=None, typ="$_DFF_P_")
    else:
        g = n.flop("g", "A", n.port("x"), r=r2)
        n.flop("f", "A", n.port("x"), r=g)
    problems, _ = cdc.reset_structure(n.json(), "top")
    assert len(problems) == 1 and problems[0].startswith("f:") and want in problems[0]
