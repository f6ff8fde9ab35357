"""Bench rj: an estimate of the clock path's added random jitter (not a noise simulation).

ngspice has no periodic noise analysis and its devices are silent in transient, so the bench
combines two things it can simulate:

* the edge sensitivity of each switching node: the shift of a CKOUT edge per unit charge
  injected into the node at time tau relative to the node's own crossing, h(tau) in s/C, from
  small charge kicks in one transient of the clock path (read by :func:`samples_from_run`);
* each device's drain-current noise at the bias points of the cycle, from ``.noise`` runs of
  one device held at each (Vgs, Vds) of a grid (read by :func:`parse_noise_table`).

The estimate for one CKOUT edge is

    sigma_t^2 = sum over devices d of [ 1/2 int S_th,d(t_n + tau) h_n(tau)^2 dtau
                                        + ( int sqrt(K_d(t_n + tau)) h_n(tau) dtau )^2 ln(f_hi / f_lo,d) ]

with S_th the one-sided white (thermal) PSD in A^2/Hz (ngspice's convention: a resistor's is
4kT/R), K the flicker coefficient (S_fl(f) = K / f), n the switching node that device d's
channel current enters and t_n that node's crossing. The first term is the white noise seen
through a linear time-varying impulse response (Parseval, one-sided: the two-sided PSD is
S_th / 2); the second takes flicker noise as slow against the edge (|H(f)| = |H(0)| over the
band) and integrates 1/f over the band that the loop does not correct. Functions
:func:`thermal_variance` and :func:`flicker_variance` are that arithmetic, tested on an RC
node whose answer is kT/C.

Command line (the bench calls it): ``python3 -m tadlo.rj nodes|plan|estimate ...``.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import zlib

import numpy as np

from tadlo import waves

K_B = 1.380649e-23


class RjError(ValueError):
    """A missing or garbled input, or a run that cannot give an estimate."""


# ---------------------------------------------------------------- the estimator's arithmetic


def _trapz(y, x):
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    if y.shape != x.shape or y.ndim != 1 or len(x) < 2:
        raise RjError("an integral needs two or more points of equal-length arrays")
    if not np.all(np.isfinite(y)) or not np.all(np.isfinite(x)):
        raise RjError("an integrand holds a value that is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise RjError("the integration variable must strictly increase")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def thermal_variance(tau, h, s_th):
    """Variance (s^2) of an edge from white noise of one-sided PSD s_th (A^2/Hz, scalar or one
    value per tau) through the sensitivity h (s/C) sampled at tau (s): 1/2 int s_th h^2 dtau."""
    tau = np.asarray(tau, float)
    s = np.broadcast_to(np.asarray(s_th, float), tau.shape)
    if np.any(s < 0):
        raise RjError("a noise PSD is negative")
    return 0.5 * _trapz(s * np.asarray(h, float) ** 2, tau)


def flicker_variance(tau, h, k_fl, f_lo, f_hi):
    """Variance (s^2) of an edge from flicker noise S(f) = k_fl / f (A^2, scalar or one value per
    tau: the coefficient at the bias of each instant), slow against the edge, over f_lo..f_hi:
    (int sqrt(k_fl) h dtau)^2 ln(f_hi / f_lo)."""
    if not (f_lo > 0 and f_hi > f_lo):
        raise RjError(f"a flicker band needs 0 < f_lo < f_hi, got {f_lo}, {f_hi}")
    tau = np.asarray(tau, float)
    k = np.broadcast_to(np.asarray(k_fl, float), tau.shape)
    if np.any(k < 0):
        raise RjError("a flicker coefficient is negative")
    a = _trapz(np.sqrt(k) * np.asarray(h, float), tau)
    return a * a * math.log(f_hi / f_lo)


def worst(named):
    """The largest of a dict name -> value: (name, value). An empty dict or a value that is not a
    finite number is an error."""
    if not named:
        raise RjError("nothing to pick a worst from")
    for k, v in named.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise RjError(f"{k}: not a finite number: {v!r}")
    k = max(named, key=lambda n: named[n])
    return k, float(named[k])


# ---------------------------------------------------------------- device noise table


NOISE_LINE = re.compile(r"^NT\s+(nmos|pmos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_noise_table(text, f_lo, f_hi):
    """The device noise table from the noise runs' log: lines ``NT kind vgs vds a_lo a_hi``, the
    drain-current noise amplitude (A/sqrt(Hz)) of one nfin=1 device at f_lo and f_hi.

    Returns dict kind -> (vgs grid, vds grid, S_th array [i_vgs, i_vds], K array), with
    S = S_th + K / f solved from the two frequencies. A missing, garbled or incomplete table
    (a grid point missing, a line that does not parse, no line at all) is an error."""
    rows = {"nmos": {}, "pmos": {}}
    for line in text.splitlines():
        if not line.startswith("NT"):
            continue
        m = NOISE_LINE.match(line.strip())
        if not m:
            raise RjError(f"noise table: unparsed line {line!r}")
        kind = m.group(1)
        try:
            vgs, vds, a_lo, a_hi = (float(m.group(i)) for i in range(2, 6))
        except ValueError:
            raise RjError(f"noise table: a value is not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in (vgs, vds, a_lo, a_hi)) or a_lo < 0 or a_hi < 0:
            raise RjError(f"noise table: a value is not a finite non-negative number in {line!r}")
        rows[kind][(round(vgs, 6), round(vds, 6))] = (a_lo * a_lo, a_hi * a_hi)
    out = {}
    for kind, d in rows.items():
        if not d:
            raise RjError(f"noise table: no {kind} line")
        vg = sorted({k[0] for k in d})
        vd = sorted({k[1] for k in d})
        if len(vg) < 2 or len(vd) < 2:
            raise RjError(f"noise table: the {kind} grid has fewer than two points on an axis")
        sth = np.zeros((len(vg), len(vd)))
        kfl = np.zeros((len(vg), len(vd)))
        for i, a in enumerate(vg):
            for j, b in enumerate(vd):
                if (a, b) not in d:
                    raise RjError(f"noise table: {kind} point vgs={a} vds={b} missing")
                s_lo, s_hi = d[(a, b)]
                k = (s_lo - s_hi) / (1.0 / f_lo - 1.0 / f_hi)
                k = max(k, 0.0)
                sth[i, j] = max(s_hi - k / f_hi, 0.0)
                kfl[i, j] = k
        out[kind] = (np.array(vg), np.array(vd), sth, kfl)
    return out


def _bilinear(xg, yg, z, x, y):
    x = np.clip(np.asarray(x, float), xg[0], xg[-1])
    y = np.clip(np.asarray(y, float), yg[0], yg[-1])
    i = np.clip(np.searchsorted(xg, x) - 1, 0, len(xg) - 2)
    j = np.clip(np.searchsorted(yg, y) - 1, 0, len(yg) - 2)
    fx = (x - xg[i]) / (xg[i + 1] - xg[i])
    fy = (y - yg[j]) / (yg[j + 1] - yg[j])
    return ((1 - fx) * (1 - fy) * z[i, j] + fx * (1 - fy) * z[i + 1, j]
            + (1 - fx) * fy * z[i, j + 1] + fx * fy * z[i + 1, j + 1])


def device_noise(table, kind, nfin, vd, vg, vs):
    """(S_th, K) of a device of nfin fins with terminal voltages vd, vg, vs (arrays, volts; bulk
    at its rail). The source is the terminal nearer the device's rail (the lower for nmos, the
    higher for pmos): the channel is symmetric. Noise scales with the fin count (parallel fins);
    the body effect of a stacked device is not modelled."""
    vg_, vd_, sth, kfl = table[kind]
    vd = np.asarray(vd, float)
    vg = np.asarray(vg, float)
    vs = np.asarray(vs, float)
    if kind == "nmos":
        lo = np.minimum(vd, vs)
        vgs = vg - lo
        vds = np.abs(vd - vs)
    else:
        hi = np.maximum(vd, vs)
        vgs = hi - vg
        vds = np.abs(vd - vs)
    return nfin * _bilinear(vg_, vd_, sth, vgs, vds), nfin * _bilinear(vg_, vd_, kfl, vgs, vds)


# ---------------------------------------------------------------- netlist


def read_spice(path, seen=None):
    """The text of a SPICE file with its .include files inlined (relative to the including file)."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise RjError(f"cannot read {path}: {e}") from None
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m.group(1).strip("'\"")
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            out.append(read_spice(inc, seen))
        else:
            out.append(line)
    return "\n".join(out)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and lines:
            lines[-1] += " " + s.lstrip()[1:]
        else:
            lines.append(s.strip())
    return lines


def parse_subckts(text):
    """dict name -> (ports, element lines), names and nodes in lower case."""
    subs = {}
    cur = None
    for line in _logical_lines(text):
        low = line.lower()
        w = low.split()
        if w[0] == ".subckt":
            cur = w[1]
            ports = [p for p in w[2:] if "=" not in p]
            subs[cur] = (ports, [])
        elif w[0] == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(low)
    return subs


def flatten(subs, instances):
    """The transistors below the given top-level instances, with ngspice's flattened node names.

    instances: list of (name, [nodes], subckt). Returns a list of dicts name, kind (nmos/pmos),
    nfin, d, g, s, b, inst (the instance path of the cell that holds it)."""
    devs = []

    def walk(prefix, ports, nodes, sub, path):
        if sub not in subs:
            raise RjError(f"no subcircuit {sub} in the netlist")
        sports, body = subs[sub]
        if len(sports) != len(nodes):
            raise RjError(f"{prefix}: {sub} has {len(sports)} ports, the instance {len(nodes)}")
        amap = dict(zip(sports, nodes))

        def nm(n):
            if n in amap:
                return amap[n]
            if n in ("0", "gnd"):
                return "0"
            return prefix + n

        for line in body:
            w = line.split()
            c = w[0][0]
            if c in "nm" and len(w) >= 6:
                model = w[5]
                kind = "nmos" if model.startswith("nmos") else "pmos" if model.startswith("pmos") else None
                if kind is None:
                    continue
                nf = 1
                for p in w[6:]:
                    if p.startswith("nfin="):
                        nf = int(float(p.split("=", 1)[1]))
                devs.append(dict(name=prefix + w[0], kind=kind, nfin=nf, d=nm(w[1]), g=nm(w[2]),
                                 s=nm(w[3]), b=nm(w[4]), inst=path))
            elif c == "x":
                args = [a for a in w[1:] if "=" not in a]
                walk(prefix + w[0] + ".", None, [nm(a) for a in args[:-1]], args[-1], path + [w[0]])

    for name, nodes, sub in instances:
        walk(name.lower() + ".", None, [n.lower() for n in nodes], sub.lower(), [name.lower()])
    return devs


# ---------------------------------------------------------------- the clock path's chains


def line_taps(P):
    """The mixer's two taps and weights at controller position P (the Line codes of the
    architecture page): dict ta (even tap, on TA), tb (odd tap, on TB), w_ta, w_tb."""
    if not (0 <= P <= 368):
        raise RjError(f"position {P} outside 0..368")
    if P == 368:
        s, f = 22, 16
    else:
        s, f = P // 16, P % 16
    if s % 2 == 0:
        ta, tb, n = s, s + 1, f
    else:
        ta, tb, n = s + 1, s, 16 - f
    return dict(ta=ta, tb=tb, w_ta=1 - n / 16, w_tb=n / 16)


def _sel_nodes(prefix, k):
    side = "e" if k % 2 == 0 else "o"
    return [f"{prefix}.xc.a{k}", f"{prefix}.xc.b{side}{k // 6}", f"{prefix}.xc.d{side}{k // 12}",
            f"{prefix}.t{'a' if k % 2 == 0 else 'b'}"]


def line_chain(prefix, out, P):
    """The chain of one line for its edge (main tap: the one of larger weight, the later on a
    tie): list of (node, region, class) with region common (feeds both taps), branch (the main
    tap only) or merged (the mixer on), class 'm'/'t' for a coarse stage's nodes else ''.
    Also the side tap's nodes (never kicked; their devices take the main branch's counterpart
    scaled by w_side / w_main), the side output node, the weights and the off-chain stages."""
    t = line_taps(P)
    if t["w_tb"] > t["w_ta"] or (t["w_tb"] == t["w_ta"] and t["tb"] > t["ta"]):
        km, ks, wm, ws = t["tb"], t["ta"], t["w_tb"], t["w_ta"]
    else:
        km, ks, wm, ws = t["ta"], t["tb"], t["w_ta"], t["w_tb"]
    chain = []
    for j in range(km + 1):
        reg = "common" if j <= ks else "branch"
        chain.append((f"{prefix}.xc.m{j}", reg, "m"))
        chain.append((f"{prefix}.xc.t{j}", reg, "t"))
    for n in _sel_nodes(prefix, km):
        chain.append((n, "branch", ""))
    for n in ("mix", "m1", "m1b", "s2", "m2"):
        chain.append((f"{prefix}.xm.{n}", "merged", ""))
    chain.append((out, "merged", ""))
    side = _sel_nodes(prefix, ks)
    offchain = [j for j in range(km + 1, ks + 1)]
    return dict(chain=chain, side=list(zip(side, _sel_nodes(prefix, km))), side_out=side[-1],
                w_main=wm, w_side=ws, k_main=km, k_side=ks, offchain=offchain)


FRONT = ["xrcv.x", "xrcv.y", "xrcv.z", "ck", "xdiv2.phb", "xdiv2.ph"]


def path_chains(pe, po):
    """The two chains of the clock path: E (CKOUT's rising edges, from DE) and O (falling, from
    DO). Each: dict nodes [(node, region, class)], line info."""
    out = {}
    for side, P, split, line, lout, xin in (("E", pe, ["xdiv2.sb", "e"], "xle", "de", "xxor.ac"),
                                            ("O", po, ["xdiv2.s", "o"], "xlo", "do", "xxor.bc")):
        li = line_chain(line, lout, P)
        nodes = [(n, "merged", "") for n in FRONT + split]
        nodes += li["chain"]
        nodes += [(n, "merged", "") for n in (xin, "x", "xobuf.x1", "xobuf.x2", "ckout")]
        out[side] = dict(nodes=nodes, line=li, P=P)
    return out


def block_of(inst_or_node):
    """The block a device (its instance path's first name) or a node belongs to."""
    n = inst_or_node.split(".")[0]
    table = {"xrcv": "rcv", "ck": "rcv", "xdiv2": "div2", "e": "div2", "o": "div2",
             "xle": "line_e", "de": "line_e", "xlo": "line_o", "do": "line_o",
             "xxor": "xor", "x": "xor", "xobuf": "obuf", "ckout": "obuf"}
    if n not in table:
        raise RjError(f"no block for {inst_or_node}")
    return table[n]


BLOCKS = ["rcv", "div2", "line_e", "line_o", "xor", "obuf"]
RAILS = {"vdd", "vss", "0"}


def attribute(devs, chains):
    """Each device on the path: the chain node whose sensitivity its channel noise takes.

    A device whose drain or source is a chain node takes that node (the drain's if both); a device
    of a stack's inner node takes the chain node reached through the stack's channels (the
    nearest, through inner nodes only: a node that drives a gate ends the search), counted
    only while the devices between conduct (see conduction); a side tap's node takes its
    main-branch counterpart with the scale w_side / w_main.
    Devices that reach no chain node (stages past the taps, unselected taps) carry no
    sensitivity and are left out. Returns list of (dev, chain side, node, scale, path): path
    is the devices between an inner device and its node (empty for a device on the node)."""
    out = []
    for side, c in chains.items():
        nodes = {n for n, _, _ in c["nodes"]}
        li = c["line"]
        sidemap = {a: b for a, b in li["side"]}
        scale_side = li["w_side"] / li["w_main"] if li["w_main"] > 0 else 0.0
        pre = c["nodes"][len(FRONT) + 2][0].split(".")[0]
        for j in li["offchain"]:
            # a stage between the main and the side tap feeds the side tap only
            sidemap[f"{pre}.xc.m{j}"] = f"{pre}.xc.m{li['k_main']}"
            sidemap[f"{pre}.xc.t{j}"] = f"{pre}.xc.t{li['k_main']}"
        adj = {}
        gates = {d["g"] for d in devs}
        for d in devs:
            for a, b in ((d["d"], d["s"]), (d["s"], d["d"])):
                adj.setdefault(a, []).append((b, d))

        def target(n):
            if n in nodes:
                return n, 1.0
            if n in sidemap:
                return sidemap[n], scale_side
            return None

        for d in devs:
            blk = block_of(d["inst"][0])
            if side == "E" and blk == "line_o" or side == "O" and blk == "line_e":
                continue
            hit = None
            path = []
            for n in (d["d"], d["s"]):
                hit = hit or target(n)
            if hit is None:
                # through the stack's inner nodes, breadth first, never through a rail; the
                # devices passed on the way are kept: the noise reaches the node only while
                # they conduct
                seen = {d["d"], d["s"]} | RAILS
                frontier = [(n, []) for n in (d["d"], d["s"]) if n not in RAILS]
                while frontier and hit is None:
                    nxt = []
                    for n, p in frontier:
                        for m, via in sorted(adj.get(n, ()), key=lambda x: (x[0], x[1]["name"])):
                            if m in seen or via is d:
                                continue
                            seen.add(m)
                            if hit is None and target(m) is not None:
                                hit = target(m)
                                path = p + [via]
                            if m not in gates:
                                # only a stack's inner node (no gate on it) leads further
                                nxt.append((m, p + [via]))
                    frontier = nxt
            if hit is not None:
                out.append((d, side, hit[0], hit[1], path))
    return out


# ---------------------------------------------------------------- crossings and waves


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation) and the direction (+1 rising)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    s = v > 0
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, np.where(v[i + 1] > v[i], 1, -1)


def input_edges(w, vdd):
    """Rising crossings of CKP over CKN at the pins."""
    tc, d = crossings(w["time"], w["v(ckp)"] - w["v(ckn)"], 0.0)
    return tc[d > 0]


MARGIN = 25e-12


def wave_crossings(w, chain_nodes, t_in, level, cache=None):
    """For each input edge, each chain node's crossing of that edge's wave: the first crossing
    after the previous node's less MARGIN. Returns array [wave, node] of times and of directions
    (nan / 0 where the wave has not reached the node before the run ends)."""
    cache = cache if cache is not None else {}
    n = len(chain_nodes)
    T = np.full((len(t_in), n), np.nan)
    D = np.zeros((len(t_in), n), int)
    for j, node in enumerate(chain_nodes):
        if node not in cache:
            cache[node] = crossings(w["time"], w[f"v({node})"], level)
    for k, t0 in enumerate(t_in):
        prev = t0
        for j, node in enumerate(chain_nodes):
            tc, dc = cache[node]
            i = np.searchsorted(tc, prev - MARGIN)
            if i >= len(tc):
                break
            T[k, j], D[k, j] = tc[i], dc[i]
            prev = tc[i]
    return T, D


def chain_crossings(w, chains, t_in, level):
    """wave_crossings for every chain: dict side -> (names, X, D)."""
    out = {}
    cache = {}
    for side, c in chains.items():
        names = [n for n, _, _ in c["nodes"]]
        X, D = wave_crossings(w, names, t_in, level, cache)
        out[side] = (names, X, D)
    return out


def check_own_edges(cx, read):
    """At a node of two chains (the XOR's output and the buffer: not the front, whose one edge
    a wave serves both) each chain's edge is its own. A crossing that a chain reads in one of
    its read waves (read: side -> wave numbers) and that the other chain also reads as its own
    in any wave is the other chain's edge (their edges there came within MARGIN of each other
    and the search cannot tell them apart): an error, never a reading."""
    sides = list(cx)
    for a in sides:
        for b in sides:
            if a == b:
                continue
            na, Xa, _ = cx[a]
            nb, Xb, _ = cx[b]
            for n in sorted(set(na) & set(nb) - set(FRONT)):
                ta = Xa[list(read[a]), na.index(n)]
                tb = Xb[:, nb.index(n)]
                both = np.intersect1d(ta[np.isfinite(ta)], tb[np.isfinite(tb)])
                if both.size:
                    raise RjError(f"chains {a} and {b} read the same crossing of {n} at "
                                  f"{both[0] * 1e9:.4f} ns: their edges there come within "
                                  f"{MARGIN * 1e12:.0f} ps of each other and cannot be told apart")


def transition_time(w, node, t_cross, vdd, lo=0.2, hi=0.8, span=60e-12):
    """20-80% time of node's transition through t_cross, the levels taken on the node's own
    swing within +-span (a node such as the receiver's self-biased X swings less than vdd)."""
    t = w["time"]
    v = w[f"v({node})"]
    a = int(np.searchsorted(t, t_cross - span))
    b = int(np.searchsorted(t, t_cross + span))
    if b - a < 4:
        raise RjError(f"{node}: too few samples around {t_cross:.4e} s")
    vmin, vmax = float(np.min(v[a:b])), float(np.max(v[a:b]))
    if vmax - vmin < 0.1 * vdd:
        raise RjError(f"{node}: swings {vmax - vmin:.3f} V around {t_cross:.4e} s, no transition")
    ta, _ = crossings(t[a:b], v[a:b], vmin + lo * (vmax - vmin))
    tb, _ = crossings(t[a:b], v[a:b], vmin + hi * (vmax - vmin))
    if len(ta) == 0 or len(tb) == 0:
        raise RjError(f"{node}: no 20-80% transition around {t_cross:.4e} s")
    x = ta[np.argmin(np.abs(ta - t_cross))]
    y = tb[np.argmin(np.abs(tb - t_cross))]
    return max(abs(y - x), 1e-12)


# ---------------------------------------------------------------- kick plan

U_MIN, U_MAX = -1.5, 2.0   # the sampled span of tau, in units of the node's 20-80% time
GOLD = 0.6180339887


def kick_charge(node):
    """The kick's charge (C): about 10 mV on the node's estimated capacitance."""
    if node.endswith(".xm.mix") or node == "ckout":
        return 0.25e-15
    if node.endswith(".xm.s2") or node.startswith("xobuf.") or node in ("x",):
        return 0.05e-15
    return 0.02e-15


def edge_neighbours(rel, chains, T, side, m, span=8):
    """The edges next to chain `side`'s wave m in time, at each node of that chain: the set of
    (chain, wave) whose crossing of the node comes immediately before or after wave m's there.

    rel: {(chain, parity, node): crossing after the wave's input edge} from the reference, so
    that wave j of chain B crosses node n at j T + rel[(B, j % 2, n)]. A node of both chains
    (the XOR's output and the buffer's nodes) carries both chains' edges, and the next edge
    there may be the other chain's; the front (rcv to div2's PH) carries one edge a wave for
    both. The waves of both chains are numbered by their input edge."""
    out = set()
    for n, _, _ in chains[side]["nodes"]:
        if (side, m % 2, n) not in rel:
            raise RjError(f"no reference crossing of {n} for chain {side}, parity {m % 2}")
        t_m = m * T + rel[(side, m % 2, n)]
        before = after = None
        for other, c in chains.items():
            if other != side and (n in FRONT or n not in {x for x, _, _ in c["nodes"]}):
                continue
            for j in range(m - span, m + span + 1):
                if other == side and j == m:
                    continue
                if (other, j % 2, n) not in rel:
                    raise RjError(f"no reference crossing of {n} for chain {other}, parity {j % 2}")
                t = j * T + rel[(other, j % 2, n)]
                if t < t_m and (before is None or t > before[0]):
                    before = (t, other, j)
                if t > t_m and (after is None or t < after[0]):
                    after = (t, other, j)
        for x in (before, after):
            if x is not None:
                out.add((x[1], x[2]))
    return out


def wave_layout(rel, chains, T, first_wave, n_pre, n_kick, n_post):
    """Which waves of the kick run are read unkicked and which are kicked, by count of waves.

    A measured unkicked wave (n_pre before the kicks, n_post after) must not touch a kicked one:
    at every node of its chain, the edges immediately before and after its own (its chain's
    previous and next waves, and at a node of both chains the other chain's nearest edges) are
    of waves that are not kicked and not before first_wave (the waves before it have not
    settled from the start). A kick moves the node's next edge too while the node has not
    settled (at ss the XOR's output still moves when the other chain's edge follows 50 ps
    later), so a wave next to a kicked one is not a reference. Returns dict pre, kick, post
    (lists of wave numbers) and waves (the number of input edges up to the last post wave)."""
    if min(first_wave, n_pre, n_kick, n_post) < 1 or n_pre < 2 or n_post < 2:
        raise RjError("a layout needs first_wave >= 1, n_kick >= 1 and two or more unkicked waves "
                      "before and after")

    def nbrs(waves):
        out = set()
        for m in waves:
            for side in chains:
                out |= {j for _, j in edge_neighbours(rel, chains, T, side, m)}
        return out

    p = first_wave
    while min(nbrs(range(p, p + n_pre))) < first_wave:
        p += 1
    pre = list(range(p, p + n_pre))
    near_pre = nbrs(pre)
    k = p + n_pre
    while any(j in near_pre for j in range(k, k + n_kick)):
        k += 1
    kick = list(range(k, k + n_kick))
    q = k + n_kick
    while any(j in kick for j in nbrs(range(q, q + n_post))):
        q += 1
    post = list(range(q, q + n_post))
    return dict(pre=pre, kick=kick, post=post, waves=q + n_post)


def make_plan(ref, chains, vdd, T, first_wave, n_kick, n_pre, n_post):
    """The kick schedule. ref: the reference run's waves. The kick run has the same source and
    start, so wave k's input edge and every node's crossing there are the reference's. The
    layout (wave_layout) places n_pre unkicked waves after first_wave, then n_kick kicked
    ones, then n_post unkicked, each set apart from the kicked ones by the waves that share a
    node's neighbouring edges with them; the others are not read.

    Each kicked wave kicks, on both chains, the positions i with i = e mod 3 (e the kicked
    wave's count; front positions are shared and kicked once), each at tau = u W after its own
    crossing, W its 20-80% time, u stepping through U_MIN..U_MAX by the golden ratio for each
    node and parity."""
    t_in = input_edges(ref, vdd)
    if len(t_in) < 4:
        raise RjError(f"the reference run has {len(t_in)} input edges, fewer than 4")
    # reference crossings relative to each wave's input edge, for both parities, from the last
    # two whole waves of the reference
    rel = {}
    width = {}
    cx = chain_crossings(ref, chains, t_in, vdd / 2)
    last = {}
    for side, (names, X, D) in cx.items():
        full = [k for k in range(len(t_in)) if np.all(np.isfinite(X[k]))]
        if len(full) < 2:
            raise RjError(f"chain {side}: the reference run holds fewer than two whole waves")
        last[side] = full[-2:]
    check_own_edges(cx, last)
    for side, c in chains.items():
        names, X, D = cx[side]
        for k in last[side]:
            par = k % 2
            for j, n in enumerate(names):
                rel[(side, par, n)] = X[k, j] - t_in[k]
                width[(side, par, n)] = transition_time(ref, n, X[k, j], vdd)
    lay = wave_layout(rel, chains, T, first_wave, n_pre, n_kick, n_post)
    t0 = t_in[0]
    kicks = []
    count = {}
    for e, k in enumerate(lay["kick"]):
        par = k % 2
        tk = t_in[-1] + (k - (len(t_in) - 1)) * T   # the source is periodic after its ramp
        done = set()
        for side, c in chains.items():
            for i, (n, reg, cls) in enumerate(c["nodes"]):
                # a front node's crossing serves both chains (one kick); every other node's
                # crossing for this chain's edge is its own (the XOR and the buffer switch for
                # both chains, at different times)
                tag = "F" if n in FRONT else side
                if i % 3 != e % 3 or (tag, n) in done:
                    continue
                done.add((tag, n))
                key = (tag, n, par)
                s = count.get(key, 0)
                count[key] = s + 1
                phase = (hash_node(n) + s * GOLD) % 1.0
                u = U_MIN + (U_MAX - U_MIN) * phase
                W = width[(side, par, n)]
                kicks.append(dict(wave=k, node=n, side=tag, time=tk + rel[(side, par, n)] + u * W,
                                  q=kick_charge(n)))
    return dict(kicks=kicks, rel={f"{a}|{b}|{c}": v for (a, b, c), v in rel.items()},
                width={f"{a}|{b}|{c}": v for (a, b, c), v in width.items()},
                pre_waves=lay["pre"], kick_waves=lay["kick"], post_waves=lay["post"],
                waves=lay["waves"], first_wave=first_wave, T=T, t0=t0)


def hash_node(n):
    """A fixed phase in [0, 1) for a node name, so that the nodes of one class (a line's coarse
    stages) start their kicks at different u: stage j takes j (sqrt(2) - 1), a step independent
    of the golden ratio by which each node's own kicks then move (with a step of 1 - GOLD the
    stages' phases would coincide, stage j's kick s with stage j + 1's kick s - 1)."""
    m = re.search(r"^(xl[eo])\.xc\.([mt])(\d+)$", n)
    if m:
        # the M and T nodes, and the two lines, start half and a quarter of the span apart
        off = (0.5 if m.group(2) == "t" else 0.0) + (0.25 if m.group(1) == "xlo" else 0.0)
        return (int(m.group(3)) * (math.sqrt(2) - 1) + off) % 1.0
    return (zlib.crc32(n.encode()) % 100003) / 100003.0


def kick_sources(kicks, sigma=1e-12):
    """SPICE lines: one B-source of Gaussian current pulses (sigma) into each kicked node. A
    B-source sets no breakpoints."""
    by = {}
    for k in kicks:
        by.setdefault(k["node"], []).append(k)
    lines = []
    for i, (node, ks) in enumerate(sorted(by.items())):
        terms = []
        for k in ks:
            amp = k["q"] / (sigma * math.sqrt(2 * math.pi))
            terms.append(f"{amp:.6e}*exp(-((time-{k['time']:.9e})/{sigma:.3e})^2/2)")
        lines.append(f"BK{i} 0 {node} I = " + " +\n+ ".join(terms))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- samples of h from the kick run


def samples_from_run(run, chains, plan, vdd):
    """The sensitivity samples: list of dict side, node, par, u (tau / W), h (s/C at CKOUT),
    local (s/C before the gain to CKOUT), gain. Also the closure check per kicked wave: the
    sum of the kicks' contributions against CKOUT's own shift.

    The shift of a node in a wave is its crossing less the wave's input edge less the same
    difference in the unkicked waves of the same parity (the mean of those before and after the
    kicks, which must agree: a drift means the run had not settled). A kick's contribution is
    the shift of the unkicked node two positions after it less that of the node before it; where
    that span crosses the mixer from the main branch, the expected shift is w_main of the node
    before plus w_side of the side tap's output."""
    t_in = input_edges(run, vdd)
    try:
        pre, kw, post = (list(map(int, plan[k])) for k in ("pre_waves", "kick_waves", "post_waves"))
    except (KeyError, TypeError, ValueError):
        raise RjError("the plan holds no layout of pre, kicked and post waves") from None
    if not kw or max(pre) >= min(kw) or max(kw) >= min(post):
        raise RjError(f"the plan's layout is not pre < kicked < post: {pre}, {kw}, {post}")
    need = max(post) + 1
    if len(t_in) < need:
        raise RjError(f"the kick run has {len(t_in)} input edges, {need} needed")
    kicked = {}
    for k in plan["kicks"]:
        for side in ("E", "O"):
            if k["side"] in (side, "F"):
                kicked.setdefault((k["wave"], side), {})[k["node"]] = k
    samples = []
    closure = []
    cx = chain_crossings(run, chains, t_in, vdd / 2)
    check_own_edges(cx, {side: pre + kw + post for side in cx})
    for side, c in chains.items():
        names, X, D = cx[side]
        extra = [c["line"]["side_out"]]
        # the side tap's output: its crossing after the main chain's last common node
        Xs = np.full(len(t_in), np.nan)
        st, _ = crossings(run["time"], run[f"v({extra[0]})"], vdd / 2)
        split = max(i for i, (_, reg, _) in enumerate(c["nodes"]) if reg == "common") \
            if any(reg == "common" for _, reg, _ in c["nodes"]) else len(FRONT) + 1
        for k in range(len(t_in)):
            if np.isfinite(X[k, split]):
                i = np.searchsorted(st, X[k, split] - MARGIN)
                if i < len(st):
                    Xs[k] = st[i]
        R = X - t_in[:, None]
        Rs = Xs - t_in
        base = {}
        for par in (0, 1):
            a = [k for k in pre if k % 2 == par]
            b = [k for k in post if k % 2 == par]
            if not a or not b:
                raise RjError("the kick run needs unkicked waves of both parities before and after")
            ra = np.nanmean(R[a], axis=0)
            rb = np.nanmean(R[b], axis=0)
            if not (np.all(np.isfinite(ra)) and np.all(np.isfinite(rb))):
                raise RjError(f"chain {side}: an unkicked wave did not reach the end of the chain")
            drift = np.max(np.abs(ra - rb))
            if drift > 0.05e-12:
                raise RjError(f"chain {side}: the unkicked waves before and after the kicks differ by "
                              f"{drift * 1e12:.3f} ps (the run has not settled)")
            base[par] = ((ra + rb) / 2, (np.nanmean(Rs[a]) + np.nanmean(Rs[b])) / 2)
        li = c["line"]
        regs = [reg for _, reg, _ in c["nodes"]]
        for k in kw:
            par = k % 2
            if not np.all(np.isfinite(R[k])) or not np.isfinite(Rs[k]):
                raise RjError(f"chain {side}: kicked wave {k} did not reach the end of the chain")
            sh = R[k] - base[par][0]
            sh_side = Rs[k] - base[par][1]
            ks = kicked.get((k, side), {})
            total = 0.0
            for i, (n, reg, cls) in enumerate(c["nodes"]):
                if n not in ks:
                    continue
                if any(names[j] in ks for j in (i - 1, i + 1, i + 2) if 0 <= j < len(names)):
                    raise RjError(f"wave {k}: a kicked node's neighbour is kicked too")
                before = sh[i - 1] if i > 0 else 0.0
                ia = min(i + 2, len(names) - 1)
                after = sh[ia]
                rb_, ra_ = (regs[i - 1] if i > 0 else "merged"), regs[ia]
                if ra_ == "merged" and rb_ != "merged":
                    cont = after - (li["w_main"] * before + li["w_side"] * sh_side) if rb_ == "branch" \
                        else after - before
                    gain = 1.0
                    local = cont
                else:
                    local = after - before
                    gain = li["w_main"] if reg == "branch" else 1.0
                    cont = local * gain
                total += cont
                q = ks[n]["q"]
                W = plan["width"][f"{side}|{par}|{n}"]
                tk = ks[n]["time"] - (t_in[k] + plan["rel"][f"{side}|{par}|{n}"])
                samples.append(dict(side=side, node=n, par=par, cls=cls, reg=reg, u=tk / W, W=W,
                                    h=cont / q, local=local / q, gain=gain, wave=k))
            closure.append(dict(side=side, wave=k, sum=total, ckout=float(sh[-1])))
    return samples, closure


# ---------------------------------------------------------------- from samples to h(tau)

NB = 14  # bins of u over U_MIN..U_MAX for the pooled stage shape


def _classes(samples):
    out = {}
    for s in samples:
        if s["cls"]:
            out.setdefault((s["side"], s["cls"], s["par"]), []).append(s)
    return out


def _binned(u, y):
    edges = np.linspace(U_MIN, U_MAX, NB + 1)
    mids = 0.5 * (edges[1:] + edges[:-1])
    prof = np.full(NB, np.nan)
    for b in range(NB):
        sel = (u >= edges[b]) & (u < edges[b + 1])
        if np.any(sel):
            prof[b] = np.mean(y[sel])
    return mids, prof


def _lsq(u, y, mids, phi):
    f = np.interp(u, mids, phi)
    den = float(np.dot(f, f))
    if den <= 0:
        raise RjError("samples lie where the shape is zero")
    return float(np.dot(f, y)) / den


def stage_shape(samples):
    """The normalised shape phi(u) of a coarse stage node's sensitivity (u = tau / W), from the
    pooled samples of every coarse stage node (the stages are identical, and a line with few
    stages in its path has few samples of its own): each class (side, m/t, parity) scaled by
    its amplitude, all pooled and binned (NB bins over U_MIN..U_MAX), scaled to a peak of 1;
    the amplitudes are first each class's largest sample, then twice the least-squares fit to
    the shape. Returns (u centres, phi, number of classes). Fewer than half the bins filled is
    an error."""
    classes = _classes(samples)
    if not classes:
        raise RjError("no coarse stage node was kicked")
    amp = {}
    for key, ss in classes.items():
        h = np.array([s["local"] for s in ss])
        amp[key] = h[np.argmax(np.abs(h))]
    mids = phi = None
    for _ in range(3):
        u = np.concatenate([[s["u"] for s in ss] for ss in classes.values()])
        y = np.concatenate([[s["local"] / amp[k] for s in ss] for k, ss in classes.items()])
        mids, prof = _binned(u, y)
        ok = np.isfinite(prof)
        if np.sum(ok) < NB // 2:
            raise RjError(f"the coarse stages' kicks fill {int(np.sum(ok))} of {NB} bins of u, "
                          "too few for the shape")
        prof = np.interp(mids, mids[ok], prof[ok])
        phi = prof / prof[np.argmax(np.abs(prof))]
        for key, ss in classes.items():
            amp[key] = _lsq(np.array([s["u"] for s in ss]), np.array([s["local"] for s in ss]), mids, phi)
    return mids, phi, len(classes)


def node_functions(samples, shape):
    """h_n(u) for each (side, node, parity): the shape scaled by a least-squares fit, for a
    coarse stage node to its class's samples (all that class's stages together, times the
    node's own gain to CKOUT), for any other node to its own kicks. Returns dict
    (side, node, par) -> (u grid, h on it, W, number of samples)."""
    mids, phi = shape
    cls_amp = {key: _lsq(np.array([s["u"] for s in ss]), np.array([s["local"] for s in ss]), mids, phi)
               for key, ss in _classes(samples).items()}
    by = {}
    for s in samples:
        by.setdefault((s["side"], s["node"], s["par"]), []).append(s)
    out = {}
    for key, ss in by.items():
        side, node, par = key
        W = ss[0]["W"]
        if ss[0]["cls"]:
            h = phi * cls_amp[(side, ss[0]["cls"], par)] * ss[0]["gain"]
        else:
            try:
                a = _lsq(np.array([s["u"] for s in ss]), np.array([s["h"] for s in ss]), mids, phi)
            except RjError:
                raise RjError(f"{node}: its kicks lie where the shape is zero") from None
            h = phi * a
        out[key] = (mids, h, W, len(ss))
    return out


# ---------------------------------------------------------------- the estimate


V_OFF = 0.15   # |Vgs| (V) below which a series device passes none of a stacked device's noise


def conduction(dev, v, vdd):
    """0..1: how far a series device conducts, from its gate drive: 0 at |Vgs| <= V_OFF, 1 at
    |Vgs| >= vdd / 2, linear between (the source the terminal nearer its rail). A stacked
    device's noise reaches the output node through it in that proportion at most."""
    if dev["kind"] == "nmos":
        vgs = v["g"] - np.minimum(v["d"], v["s"])
    else:
        vgs = np.maximum(v["d"], v["s"]) - v["g"]
    return np.clip((vgs - V_OFF) / (vdd / 2 - V_OFF), 0.0, 1.0)


def estimate(ref, chains, plan, funcs, attributions, table, vdd, bands, f_hi, dtau=0.25e-12):
    """Variances (s^2) per CKOUT edge kind (side E/O x parity) and per block and source.

    ref: the reference run's waves (the bias points: each device's terminal voltages around its
    node's crossing in the last whole wave of each parity). bands: block -> f_lo of flicker.
    Returns dict kind -> dict with 'total', 'thermal', 'flicker', per block, and 'nodes': the
    variance of the devices whose noise enters each chain node (they add up to the total)."""
    t_in = input_edges(ref, vdd)
    res = {}
    t = ref["time"]
    cx = chain_crossings(ref, chains, t_in, vdd / 2)
    last = {side: [k for k in range(len(t_in)) if np.all(np.isfinite(X[k]))][-2:]
            for side, (_, X, _) in cx.items()}
    check_own_edges(cx, last)
    for side, c in chains.items():
        names, X, _ = cx[side]
        full = [k for k in range(len(t_in)) if np.all(np.isfinite(X[k]))]
        for k in full[-2:]:
            par = k % 2
            acc = {"thermal": 0.0, "flicker": 0.0, "nodes": {}}
            for b in BLOCKS:
                acc[b] = 0.0
                acc[f"{b}_thermal"] = 0.0
                acc[f"{b}_flicker"] = 0.0
            for d, dside, node, scale, path in attributions:
                if dside != side:
                    continue
                key = (side, node, par)
                if key not in funcs:
                    raise RjError(f"no sensitivity for {node} (chain {side}, parity {par})")
                mids, h, W, _ = funcs[key]
                tc = X[k, names.index(node)]
                tau = np.arange(U_MIN * W, U_MAX * W + dtau / 2, dtau)
                hh = np.interp(tau / W, mids, h, left=0.0, right=0.0) * scale
                tt = tc + tau
                def volt(n):
                    if n == "vdd":
                        return np.full_like(tt, vdd)
                    if n in ("vss", "0"):
                        return np.zeros_like(tt)
                    return np.interp(tt, t, ref[f"v({n})"])

                v = {p: volt(d[p]) for p in ("d", "g", "s")}
                sth, kfl = device_noise(table, d["kind"], d["nfin"], v["d"], v["g"], v["s"])
                if path:
                    on = np.ones_like(tt)
                    for p in path:
                        on = on * conduction(p, {q: volt(p[q]) for q in ("d", "g", "s")}, vdd)
                    sth = sth * on
                    kfl = kfl * on
                blk = block_of(d["inst"][0])
                vt = thermal_variance(tau, hh, sth)
                vf = flicker_variance(tau, hh, kfl, bands[blk], f_hi)
                acc["thermal"] += vt
                acc["flicker"] += vf
                acc[blk] += vt + vf
                acc[f"{blk}_thermal"] += vt
                acc[f"{blk}_flicker"] += vf
                acc["nodes"][node] = acc["nodes"].get(node, 0.0) + vt + vf
            acc["total"] = acc["thermal"] + acc["flicker"]
            res[f"{side}{par}"] = acc
    if len(res) != 4:
        raise RjError(f"edge kinds estimated: {sorted(res)}, four expected")
    return res


def summary(res):
    """The figures (ps): rms_estimate_ps, the worse of CKOUT's rising (chain E) and falling
    (chain O) edges, each the worse of its two kinds (from DE's or DO's rising and falling
    edges); and the breakdown of that worst kind by block and by source."""
    kinds = {k: math.sqrt(v["total"]) for k, v in res.items()}
    rise_k, rise = worst({k: kinds[k] for k in kinds if k.startswith("E")})
    fall_k, fall = worst({k: kinds[k] for k in kinds if k.startswith("O")})
    edge, val = worst({"rise": rise, "fall": fall})
    wk = rise_k if edge == "rise" else fall_k
    out = {"rms_estimate_ps": val * 1e12, "rj_rise_ps": rise * 1e12, "rj_fall_ps": fall * 1e12}
    for b in BLOCKS:
        out[f"rj_{b}_ps"] = math.sqrt(res[wk][b]) * 1e12
    out["rj_thermal_ps"] = math.sqrt(res[wk]["thermal"]) * 1e12
    out["rj_flicker_ps"] = math.sqrt(res[wk]["flicker"]) * 1e12
    for k in sorted(kinds):
        out[f"rj_kind_{k}_ps"] = kinds[k] * 1e12
    return out, wk


# ---------------------------------------------------------------- command line


def _instances(deck):
    inst = []
    try:
        with open(deck) as fh:
            text = fh.read()
    except OSError as e:
        raise RjError(f"cannot read {deck}: {e}") from None
    for line in _logical_lines(text):
        w = line.lower().split()
        if w[0] in ("xrcv", "xdiv2", "xle", "xlo", "xxor", "xobuf"):
            args = [a for a in w[1:] if "=" not in a]
            inst.append((w[0], args[:-1], args[-1]))
    if len(inst) != 6:
        raise RjError(f"{deck}: the clock path's six instances expected, found {[i[0] for i in inst]}")
    return inst


def _devices(cells, deck):
    return flatten(parse_subckts(read_spice(cells)), _instances(deck))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.rj")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("nodes", help="the nodes the runs must save")
    a.add_argument("--cells", required=True)
    a.add_argument("--deck", required=True)
    a.add_argument("--pe", type=int, required=True)
    a.add_argument("--po", type=int, required=True)
    b = sub.add_parser("plan", help="the kick schedule from the reference run")
    for p in (b,):
        p.add_argument("--ref", required=True)
        p.add_argument("--pe", type=int, required=True)
        p.add_argument("--po", type=int, required=True)
        p.add_argument("--vdd", type=float, required=True)
        p.add_argument("--period", type=float, required=True)
        p.add_argument("--first-wave", type=int, required=True)
        p.add_argument("--n-pre", type=int, required=True)
        p.add_argument("--n-kick", type=int, required=True)
        p.add_argument("--n-post", type=int, required=True)
        p.add_argument("--out-plan", required=True)
        p.add_argument("--out-spice", required=True)
    c = sub.add_parser("estimate", help="the estimate from the runs")
    c.add_argument("--ref", required=True)
    c.add_argument("--kick", required=True)
    c.add_argument("--plan", required=True)
    c.add_argument("--noise-log", required=True)
    c.add_argument("--f-lo", type=float, required=True)
    c.add_argument("--f-hi", type=float, required=True)
    c.add_argument("--cells", required=True)
    c.add_argument("--deck", required=True)
    c.add_argument("--pe", type=int, required=True)
    c.add_argument("--po", type=int, required=True)
    c.add_argument("--vdd", type=float, required=True)
    c.add_argument("--band", action="append", default=[], help="BLOCK=F_LO (Hz), flicker's lower edge")
    c.add_argument("--band-hi", type=float, required=True)
    c.add_argument("--out-json", required=True)
    args = ap.parse_args(argv)
    try:
        chains = path_chains(args.pe, args.po)
        if args.cmd == "nodes":
            devs = _devices(args.cells, args.deck)
            att = attribute(devs, chains)
            nodes = {"ckp", "ckn"}
            for ch in chains.values():
                nodes |= {n for n, _, _ in ch["nodes"]}
                nodes.add(ch["line"]["side_out"])
            for d, _, _, _, path in att:
                nodes |= {d["d"], d["g"], d["s"]}
                for p in path:
                    nodes |= {p["d"], p["g"], p["s"]}
            nodes -= RAILS
            print(" ".join(f"v({n})" for n in sorted(nodes)))
            return 0
        if args.cmd == "plan":
            ref = waves.read(args.ref)
            plan = make_plan(ref, chains, args.vdd, args.period, args.first_wave, args.n_kick,
                             args.n_pre, args.n_post)
            with open(args.out_plan, "w") as fh:
                json.dump(plan, fh)
            with open(args.out_spice, "w") as fh:
                fh.write(kick_sources(plan["kicks"]))
            print(f"kicks = {len(plan['kicks'])}")
            print(f"waves = {plan['waves']}")
            print(f"layout = pre {plan['pre_waves']} kicked {plan['kick_waves'][0]}.."
                  f"{plan['kick_waves'][-1]} post {plan['post_waves']}")
            return 0
        ref = waves.read(args.ref)
        run = waves.read(args.kick)
        with open(args.plan) as fh:
            plan = json.load(fh)
        try:
            with open(args.noise_log) as fh:
                table = parse_noise_table(fh.read(), args.f_lo, args.f_hi)
        except OSError as e:
            raise RjError(f"cannot read the noise log: {e}") from None
        bands = {}
        for s in args.band:
            k, v = s.split("=")
            bands[k] = float(v)
        if set(bands) != set(BLOCKS):
            raise RjError(f"a flicker band is needed for each block {BLOCKS}, got {sorted(bands)}")
        samples, closure = samples_from_run(run, chains, plan, args.vdd)
        mids, phi, ncls = stage_shape(samples)
        funcs = node_functions(samples, (mids, phi))
        devs = _devices(args.cells, args.deck)
        att = attribute(devs, chains)
        # the bias points: the kick run's last whole waves, which are unkicked and settled
        res = estimate(run, chains, plan, funcs, att, table, args.vdd, bands, args.band_hi)
        figs, wk = summary(res)
        if not closure:
            raise RjError("no kicked wave to check")
        figs["closure_worst_ps"] = 1e12 * max(abs(x["sum"] - x["ckout"]) for x in closure)
        figs["kick_samples"] = len(samples)
        figs["devices"] = len(att)
        with open(args.out_json, "w") as fh:
            json.dump(dict(figures=figs, worst_kind=wk, shape=[list(mids), list(phi)],
                           kinds={k: v for k, v in res.items()}, closure=closure,
                           samples=samples), fh, indent=1)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        print(f"tadlo.rj: the worst edge kind is {wk} (E rising, O falling; the digit the parity)")
        return 0
    except (RjError, waves.WaveError) as e:
        print(f"tadlo.rj: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
