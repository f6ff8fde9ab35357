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

The lines' codes are the corner's lock positions at each rate, which the bench finds from
its own runs of the path: :func:`path_delays` reads a run's whole delays (each line's, its
coarse stage's, the replica's and the XOR's arcs) and :func:`lock_from_delays` hands them
to the project's lock solver (tadlo.loopcal solve). The nodes of :func:`sweep_nodes` are
swept in kicked waves of their own and take their own profile (:func:`direct_profile`); the
bench's figure is the worse of its two rates (:func:`worse_rate`).

Command line (the bench calls it): ``python3 -m tadlo.rj
nodes|probes|delays|lock|find-positions|plan|estimate|worse|breakdown ...``.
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


NC, NF = 28, 16                 # the line's coarse taps and fine steps
TOP = NF * (NC - 1)             # its top position, 432


def line_taps(P):
    """The mixer's two taps and weights at controller position P (the Line codes of the
    architecture page): dict ta (even tap, on TA), tb (odd tap, on TB), w_ta, w_tb."""
    if not (0 <= P <= TOP):
        raise RjError(f"position {P} outside 0..{TOP}")
    if P == TOP:
        s, f = NC - 2, NF
    else:
        s, f = P // NF, P % NF
    if s % 2 == 0:
        ta, tb, n = s, s + 1, f
    else:
        ta, tb, n = s + 1, s, NF - f
    return dict(ta=ta, tb=tb, w_ta=1 - n / NF, w_tb=n / NF)


def _sel_nodes(prefix, k):
    """Tap k's selection path in the coarse section: its NAND2's output A(k), its group's
    NAND4 (four same-parity taps, k // 8), its NOR2 (two groups, k // 16) and TA or TB."""
    side = "e" if k % 2 == 0 else "o"
    return [f"{prefix}.xc.a{k}", f"{prefix}.xc.b{side}{k // 8}", f"{prefix}.xc.d{side}{k // 16}",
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


# ---------------------------------------------------------------- the lock positions


STAGE = 16   # positions a coarse stage: the line's delay rises by one stage's every 16 positions


def path_delays(w, chains, vdd):
    """The loop's delays from a run of the path at fixed codes (ps), read on its last two whole
    waves of each chain (the waves that the estimate reads too):

      d_e, d_o       whole delay from the input's rising crossing that launched the edge to the
                     rising edge of DE (chain E) and of DO (chain O), each wave followed node by
                     node through its chain (wave_crossings), so no period is guessed;
      stage_e, stage_o  each line's coarse stage delay: the mean step between the crossings of
                     successive M nodes of its chain in that wave (two inversions a stage, so
                     every step has the same polarity); one stage is 16 positions; nan where
                     the path holds fewer than three stages (two steps);
      t_rep          DE's rise to FB's (the replica, which the phase detector compares);
      t_out, t_out_odd  DE's rise to the CKOUT rise it makes, DO's rise to the CKOUT fall;
      dm             t_out_odd - t_out (the odd arc's excess through the XOR and buffer).

    Raises RjError where a chain has fewer than two whole waves, no wave with its line's output
    rising, stages' crossings out of order, CKOUT's edges that are not the lock's
    arcs (DE's rise must make CKOUT rise and DO's rise make it fall), or no FB rise within a
    period after DE's."""
    t_in = input_edges(w, vdd)
    cx = chain_crossings(w, chains, t_in, vdd / 2)
    last = {}
    for side, (names, X, _) in cx.items():
        full = [k for k in range(len(t_in)) if np.all(np.isfinite(X[k]))]
        if len(full) < 2:
            raise RjError(f"chain {side}: the run holds fewer than two whole waves")
        last[side] = full[-2:]
    check_own_edges(cx, last)
    out = {}
    for side, node, want in (("E", "de", 1), ("O", "do", -1)):
        names, X, D = cx[side]
        i_out = names.index(node)
        i_ck = names.index("ckout")
        ks = [k for k in last[side] if D[k, i_out] == 1]
        if len(ks) != 1:
            raise RjError(f"chain {side}: {len(ks)} of its last two whole waves have {node.upper()} rising, one expected")
        k = ks[0]
        if D[k, i_ck] != want:
            raise RjError(f"chain {side}: {node.upper()}'s rise makes CKOUT {'rise' if D[k, i_ck] > 0 else 'fall'}, "
                          "not the lock's arc (DE's rise makes CKOUT rise, DO's rise makes it fall)")
        ms = [names.index(n) for n, _, cls in chains[side]["nodes"] if cls == "m"]
        line = "e" if side == "E" else "o"
        out[f"d_{line}"] = (X[k, i_out] - t_in[k]) * 1e12
        out[f"stage_{line}"] = math.nan
        if len(ms) >= 3:
            steps = np.diff(X[k, ms])
            if np.any(steps <= 0):
                raise RjError(f"chain {side}: the coarse stages' crossings do not follow each other")
            out[f"stage_{line}"] = float(np.mean(steps)) * 1e12
        out["t_out" if side == "E" else "t_out_odd"] = (X[k, i_ck] - X[k, i_out]) * 1e12
        if side == "E":
            de = X[k, i_out]
            T = float(np.median(np.diff(t_in)))
            fb, d = crossings(w["time"], w["v(fb)"], vdd / 2)
            fb = fb[(d > 0) & (fb > de)]
            if fb.size == 0 or fb[0] - de >= T:
                raise RjError("no rise of FB within a period after DE's")
            out["t_rep"] = (fb[0] - de) * 1e12
    out["dm"] = out["t_out_odd"] - out["t_out"]
    return out


# The nodes of a run of the whole top (bench powerblocks' deck), where the path's nodes lie
# under the top's instance and only the pins are the deck's own.
TOP_PINS = ("ckp", "ckn", "ckout")


def delay_probes(chains, prefix=""):
    """The vectors that path_delays reads: the input pins, FB and every chain node, each under
    prefix (the top's instance and a dot, e.g. 'xdut.') but for the top's pins TOP_PINS."""
    names = {"ckp", "ckn", "fb"}
    for c in chains.values():
        names |= {n for n, _, _ in c["nodes"]}
    return [f"v({n})" if n in TOP_PINS else f"v({prefix}{n})" for n in sorted(names)]


def unprefixed(w, prefix):
    """The waves of a run of the whole top under the path's own names: each vector v(PREFIX n)
    as v(n), the pins as they are. A prefix that no vector carries is an error (the run was
    not of the top, or the prefix is wrong), never an empty reading."""
    if not prefix:
        return w
    key = f"v({prefix.lower()}"
    out = waves.Waves({}, getattr(w, "path", "waves"))
    hit = False
    for k, v in w.items():
        if k.startswith(key):
            out["v(" + k[len(key):]] = v
            hit = True
        elif k == "time" or k[2:-1] in TOP_PINS:
            out[k] = v
    if not hit:
        raise RjError(f"no vector under the prefix {prefix!r} in {getattr(w, 'path', 'the waves')}")
    return out


def find_positions():
    """The finder run's positions (even, odd): the even line at the controller's search start
    ESTART (tadlo.loopcal), four coarse stages in its path; the odd line four stages (64
    positions) above it, so that at any corner its edge comes 0.4 to 0.7 of a period at 4.8 GHz
    after the even line's and the XOR keeps the two apart (the lines' delays there are what is
    read, not an estimate)."""
    from tadlo import loopcal
    return loopcal.ESTART, loopcal.ESTART + 4 * STAGE


def lock_from_delays(pe, po, d, period_ps, stage_e=None, stage_o=None, start=None):
    """The lock positions (P_E, P_O, N) by the project's lock solver (tadlo.loopcal solve, as the
    calibration calls it) from the delays d of a run at positions (pe, po) (path_delays):
    each line's delay taken as its measured one plus its coarse stage delay for every 16
    positions from there (stage_e / stage_o given, else the run's own), the even loop's whole
    FB delay d_e + t_rep, the odd line's own d_o put in FB's frame by t_rep + dm. Also the
    even search's margin (ps): how far the FB delay at the search's start lies from the
    nearest whole period, the distance over which an error in the delays would change the N
    that the search locks at. Returns dict pe, po, n, margin_ps."""
    from tadlo import loopcal
    start = loopcal.ESTART if start is None else start
    se = d.get("stage_e") if stage_e is None else stage_e
    so = d.get("stage_o") if stage_o is None else stage_o
    for name, v in (("period", period_ps), ("even stage", se), ("odd stage", so)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise RjError(f"the {name} must be a positive number, got {v!r}")
    for key in ("d_e", "d_o", "t_rep", "dm"):
        if key not in d or not math.isfinite(d[key]):
            raise RjError(f"no finite delay {key}")
    for p in (pe, po):
        if isinstance(p, bool) or int(p) != p or not 0 <= p <= loopcal.TOP:
            raise RjError(f"position {p!r} outside 0..{loopcal.TOP}")
    ends = sorted({0, int(pe), loopcal.TOP})
    fb = [(p, d["d_e"] + d["t_rep"] + se / STAGE * (p - pe)) for p in ends]
    ends = sorted({0, int(po), loopcal.TOP})
    odd = [(p, d["d_o"] + so / STAGE * (p - po)) for p in ends]
    try:
        p_e, p_o, n = loopcal.solve(fb, period_ps, odd, d["t_rep"] + d["dm"], whole=True)
    except ValueError as e:
        raise RjError(f"lock solver: {e}") from None
    d0 = d["d_e"] + d["t_rep"] + se / STAGE * (start - pe)
    margin = abs(d0 - period_ps * round(d0 / period_ps))
    return dict(pe=int(p_e), po=int(p_o), n=int(n), margin_ps=float(margin))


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


def sweep_nodes(chains):
    """The nodes whose sensitivity each chain sweeps in waves of their own: div2's slave output
    (SB for chain E, S for chain O), the main tap's NAND2 output A, the mixer's S2 and the
    XOR's output X: nodes that are not coarse stages, carry much of the variance and would
    otherwise have two kicks a parity fitted to the coarse stage's shape. They lie three or
    more positions apart in each chain, so one wave kicks them all and reads each alone.
    Returns dict side -> list of nodes; a chain where they lie closer is an error."""
    out = {}
    for side, c in chains.items():
        pre = "xle" if side == "E" else "xlo"
        want = ["xdiv2.sb" if side == "E" else "xdiv2.s", f"{pre}.xc.a{c['line']['k_main']}",
                f"{pre}.xm.s2", "x"]
        names = [n for n, _, _ in c["nodes"]]
        missing = [n for n in want if n not in names]
        if missing:
            raise RjError(f"chain {side}: no node {missing[0]} to sweep")
        idx = [names.index(n) for n in want]
        if any(b - a < 3 for a, b in zip(idx, idx[1:])):
            raise RjError(f"chain {side}: the swept nodes lie fewer than three positions apart")
        out[side] = want
    return out


SWEEP_GAP = 20e-12   # s: a swept kick stays this far after the end of the node's previous edge's span


def sweep_grid(lo, n_base, n_sweep, hi=U_MAX):
    """The u of a swept node's kicks of one parity: (base, sweep), the n_base kicked waves'
    and the n_sweep swept waves' values. Together they are a grid: its core over
    max(lo, U_MIN) .. hi (the kicked waves' span) and, where lo lies below U_MIN, a tail over
    lo .. U_MIN with a quarter of the points (one at least), each point in the middle of its
    share; the kicked waves take core points spread over it, the swept waves the rest."""
    total = n_base + n_sweep
    if n_base < 0 or n_sweep < 1 or total < 2 or not lo < hi:
        raise RjError(f"a sweep's grid needs lo < hi and points, got {lo}, {hi}, {n_base}, {n_sweep}")
    c0 = max(lo, U_MIN)
    n_tail = 0 if c0 - lo < 0.25 else max(1, int(round(total / 4)))
    n_core = total - n_tail
    if n_core < max(n_base, 1):
        raise RjError(f"a sweep's grid of {total} points has too few in its core")
    core = [c0 + (j + 0.5) * (hi - c0) / n_core for j in range(n_core)]
    tail = [lo + (j + 0.5) * (c0 - lo) / n_tail for j in range(n_tail)]
    idx = [int(round((i + 0.5) * n_core / n_base - 0.5)) for i in range(n_base)]
    return [core[i] for i in idx], tail + [c for i, c in enumerate(core) if i not in idx]


def make_plan(ref, chains, vdd, T, first_wave, n_kick, n_pre, n_post, n_sweep=0,
              sweep_span=None):
    """The kick schedule. ref: the reference run's waves. The kick run has the same source and
    start, so wave k's input edge and every node's crossing there are the reference's. The
    layout (wave_layout) places n_pre unkicked waves after first_wave, then n_kick + n_sweep
    kicked ones, then n_post unkicked, each set apart from the kicked ones by the waves that
    share a node's neighbouring edges with them; the others are not read.

    Each of the first n_kick kicked waves kicks, on both chains, the positions i with
    i = e mod 3 (e the kicked wave's count; front positions are shared and kicked once), each
    at tau = u W after its own crossing, W its 20-80% time, u stepping through U_MIN..U_MAX by
    the golden ratio for each node and parity. Each of the n_sweep waves after them (an even
    number) kicks only the swept nodes (sweep_nodes), whose kicks of each parity, in both kinds
    of wave, lie on the grid of sweep_grid over the node's span: sweep_span (lo, hi), default
    U_MIN..U_MAX, with lo raised where lo W would come within SWEEP_GAP of the end (hi W after
    it) of the node's previous edge, of either chain (at the XOR's output the other chain's,
    half a period earlier), so that no swept kick lies in another edge's span there. Also
    returns lat: the input cycles after the last unkicked wave's edge that the run needs for
    that wave to reach CKOUT and for the estimate's bias points (the span's end after each
    node's crossing) to lie inside the run, and sweep_lo: each swept (side, parity, node)'s
    lower end of u."""
    if n_sweep < 0 or n_sweep % 2:
        raise RjError(f"the sweep needs an even number of waves (both parities), got {n_sweep}")
    lo, hi = (U_MIN, U_MAX) if sweep_span is None else tuple(sweep_span)
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise RjError(f"a sweep's span needs lo < hi, got {sweep_span!r}")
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
    sweep = sweep_nodes(chains) if n_sweep else {side: [] for side in chains}
    sweep_lo = {}
    for side, ns in sweep.items():
        for n in ns:
            for par in (0, 1):
                # the node's previous edge: of its own chain a period earlier, or of the other
                # chain where the node carries both (the waves numbered by their input edge)
                t0 = rel[(side, par, n)]
                prev = None
                for other in chains:
                    if (other, par, n) not in rel:
                        continue
                    for j in (-2, -1, 0):
                        if other == side and j == 0:
                            continue
                        t = j * T + rel[(other, (par + j) % 2, n)]
                        if t < t0 and (prev is None or t > prev[0]):
                            prev = (t, width[(other, (par + j) % 2, n)])
                W = width[(side, par, n)]
                a = max(lo, -(t0 - prev[0] - hi * prev[1] - SWEEP_GAP) / W)
                if a >= hi:
                    raise RjError(f"{n} (chain {side}): no room for a sweep before its edge")
                sweep_lo[(side, par, n)] = a
    lay = wave_layout(rel, chains, T, first_wave, n_pre, n_kick + n_sweep, n_post)
    kick_sets = []
    for e, k in enumerate(lay["kick"]):
        done = set()
        ks = []
        for side, c in chains.items():
            for i, (n, reg, cls) in enumerate(c["nodes"]):
                # a front node's crossing serves both chains (one kick); every other node's
                # crossing for this chain's edge is its own (the XOR and the buffer switch for
                # both chains, at different times)
                tag = "F" if n in FRONT else side
                if (tag, n) in done:
                    continue
                if (i % 3 != e % 3) if e < n_kick else (n not in sweep[side]):
                    continue
                done.add((tag, n))
                ks.append((side, tag, n))
        kick_sets.append(ks)
    # each swept node's grid: its kicked waves' count a parity, and the swept waves'
    grids = {}
    for side, ns in sweep.items():
        for n in ns:
            for par in (0, 1):
                nb = sum(1 for e, k in enumerate(lay["kick"][:n_kick]) if k % 2 == par
                         and any(x[0] == side and x[2] == n for x in kick_sets[e]))
                ns_ = sum(1 for k in lay["kick"][n_kick:] if k % 2 == par)
                grids[(side, par, n)] = sweep_grid(sweep_lo[(side, par, n)], nb, ns_, hi)
    t0 = t_in[0]
    kicks = []
    count = {}
    edge = lambda k: t_in[-1] + (k - (len(t_in) - 1)) * T   # the source is periodic after its ramp
    for e, k in enumerate(lay["kick"]):
        par = k % 2
        tk = edge(k)
        for side, tag, n in kick_sets[e]:
            swept = e >= n_kick
            key = (tag, n, par, swept)
            s = count.get(key, 0)
            count[key] = s + 1
            if (side, par, n) in grids:
                # chain O's swept waves take the grid from its other end, so that SB and S,
                # which switch together and couple a little through the slave (a kick on one
                # moves the other's edge by about a tenth of its own), are not kicked at the
                # same u in the same wave
                g = grids[(side, par, n)][1 if swept else 0]
                u = g[s] if side == "E" or not swept else g[len(g) - 1 - s]
            else:
                u = U_MIN + (U_MAX - U_MIN) * ((hash_node(n) + s * GOLD) % 1.0)
            W = width[(side, par, n)]
            kicks.append(dict(wave=k, node=n, side=tag, time=tk + rel[(side, par, n)] + u * W,
                              q=kick_charge(n), sweep=swept))
    # the run's end: the last unkicked wave's latest crossing and its bias points after it
    reach = max(rel[key] + max(U_MAX, hi) * width[key] for key in rel) + 20e-12
    nw = lay["waves"]
    lat = max(1, int(math.ceil((edge(nw - 1) + reach - (nw + 0.25) * T) / T)))
    return dict(kicks=kicks, rel={f"{a}|{b}|{c}": v for (a, b, c), v in rel.items()},
                width={f"{a}|{b}|{c}": v for (a, b, c), v in width.items()},
                pre_waves=lay["pre"], kick_waves=lay["kick"], post_waves=lay["post"],
                sweep_waves=lay["kick"][n_kick:], sweep=sweep, sweep_span=[lo, hi],
                sweep_lo={f"{a}|{b}|{c}": v for (a, b, c), v in sweep_lo.items()},
                waves=nw, lat=lat, first_wave=first_wave, T=T, t0=t0)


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


SWEEP_MIN = 4  # samples a parity below which a swept node's own profile is not drawn


def direct_profile(ss, span=(U_MIN, U_MAX), step=0.05):
    """A swept node's own h(u): its samples (each s/C at CKOUT, gain included) in order of u,
    joined by the project's interpolation (scipy's PchipInterpolator, which never overshoots)
    and held at the first and last sample's value out to the span's ends (a profile that has
    not died away there is reported by its ends ratio, not cut off), on a grid of `step` and
    the samples' own u.
    Returns (u grid, h, ends): ends is the larger of |h| at the first and last sample over
    the largest |h| (0: the profile died away inside the samples; near 1: the span cuts it).
    Fewer than SWEEP_MIN samples, samples that cover less than half the span or a value that
    is not a finite number are an error."""
    from scipy.interpolate import PchipInterpolator
    u = np.array([s["u"] for s in ss], float)
    h = np.array([s["h"] for s in ss], float)
    if len(u) < SWEEP_MIN:
        raise RjError(f"a swept node has {len(u)} samples of a parity, {SWEEP_MIN} needed")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(h))):
        raise RjError("a swept node's sample is not a finite number")
    lo, hi = span
    o = np.argsort(u, kind="stable")
    u, h = u[o], h[o]
    if u[-1] - u[0] < 0.5 * (hi - lo):
        raise RjError(f"a swept node's samples cover u {u[0]:.2f} .. {u[-1]:.2f}, under half the span")
    # samples at one u (to the print's precision) are one point, their mean
    uu, inv = np.unique(np.round(u, 9), return_inverse=True)
    hh = np.array([h[inv == i].mean() for i in range(len(uu))])
    g = np.union1d(np.arange(min(lo, uu[0]), max(hi, uu[-1]) + step / 2, step), uu)
    if len(uu) >= 2:
        v = PchipInterpolator(uu, hh, extrapolate=False)(np.clip(g, uu[0], uu[-1]))
    else:
        v = np.full_like(g, hh[0])
    peak = float(np.max(np.abs(hh)))
    ends = max(abs(hh[0]), abs(hh[-1])) / peak if peak > 0 else 0.0
    return g, v, ends


def sweep_ends(funcs, direct):
    """For each swept (side, node, parity) of funcs (node_functions with direct): the ends
    ratio of its own profile (direct_profile). Returns dict key -> ratio."""
    return {key: f[4] for key, f in funcs.items() if (key[0], key[1]) in direct}


def node_functions(samples, shape, direct=(), span=(U_MIN, U_MAX), span_lo=None):
    """h_n(u) for each (side, node, parity): the shape scaled by a least-squares fit, for a
    coarse stage node to its class's samples (all that class's stages together, times the
    node's own gain to CKOUT), for any other node to its own kicks; for a node of `direct`
    (pairs side, node: the swept nodes) its own profile from its samples over `span` (the
    sweep's; direct_profile), its lower end span_lo[(side, par, node)] where given. Returns dict (side, node, par) -> (u grid, h on it, W, number of
    samples), and for a swept node a fifth item, its profile's ends ratio."""
    mids, phi = shape
    direct = set(direct)
    cls_amp = {key: _lsq(np.array([s["u"] for s in ss]), np.array([s["local"] for s in ss]), mids, phi)
               for key, ss in _classes(samples).items()}
    by = {}
    for s in samples:
        by.setdefault((s["side"], s["node"], s["par"]), []).append(s)
    out = {}
    for key, ss in by.items():
        side, node, par = key
        W = ss[0]["W"]
        if (side, node) in direct:
            try:
                if span_lo is not None and (side, par, node) not in span_lo:
                    raise RjError(f"{node} (chain {side}, parity {par}): no lower end of its sweep")
                sp = span if span_lo is None else (span_lo[(side, par, node)], span[1])
                g, h, ends = direct_profile(ss, sp)
            except RjError as e:
                raise RjError(f"{node} (chain {side}, parity {par}): {e}") from None
            out[key] = (g, h, W, len(ss), ends)
            continue
        if ss[0]["cls"]:
            h = phi * cls_amp[(side, ss[0]["cls"], par)] * ss[0]["gain"]
        else:
            try:
                a = _lsq(np.array([s["u"] for s in ss]), np.array([s["h"] for s in ss]), mids, phi)
            except RjError:
                raise RjError(f"{node}: its kicks lie where the shape is zero") from None
            h = phi * a
        out[key] = (mids, h, W, len(ss))
    missing = {(side, node, par) for side, node in direct for par in (0, 1)} - set(out)
    if missing:
        raise RjError(f"swept nodes without samples: {sorted(missing)}")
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
                mids, h, W = funcs[key][:3]
                tc = X[k, names.index(node)]
                tau = np.arange(min(U_MIN, mids[0]) * W, max(U_MAX, mids[-1]) * W + dtau / 2, dtau)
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


DELAY_KEYS = ("d_e", "d_o", "stage_e", "stage_o", "t_rep", "t_out", "t_out_odd", "dm")


def worse_rate(figs):
    """The worse of the rates' estimates: figs maps a rate's name (f32, f48) to its figures
    (summary's, with rms_estimate_ps). Returns (name, value). Fewer than two rates, a rate
    without the figure or one that is not a finite number is an error."""
    if len(figs) < 2:
        raise RjError(f"the estimate takes the worse of two rates or more, got {sorted(figs)}")
    named = {}
    for k, f in figs.items():
        if not isinstance(f, dict) or "rms_estimate_ps" not in f:
            raise RjError(f"rate {k}: no rms_estimate_ps")
        named[k] = f["rms_estimate_ps"]
    return worst(named)


def node_breakdown(kind, kind_shape=None):
    """The worst kind's variance by chain node, largest first: list of (node, rms ps, share of
    the kind's variance, rms ps with the shape fit where kind_shape is given)."""
    tot = kind["total"]
    if not tot > 0:
        raise RjError("a kind's variance is not positive")
    rows = []
    for n, v in sorted(kind["nodes"].items(), key=lambda x: -x[1]):
        s = None
        if kind_shape is not None:
            s = math.sqrt(max(kind_shape["nodes"].get(n, 0.0), 0.0)) * 1e12
        rows.append((n, math.sqrt(v) * 1e12, v / tot, s))
    return rows


def _num(s, what):
    try:
        v = float(s)
    except (TypeError, ValueError):
        raise RjError(f"{what}: not a number: {s!r}") from None
    if not math.isfinite(v):
        raise RjError(f"{what}: not a finite number: {s!r}")
    return v


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.rj")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("nodes", help="the nodes the runs must save")
    a.add_argument("--cells", required=True)
    a.add_argument("--deck", required=True)
    a.add_argument("--pe", type=int, required=True)
    a.add_argument("--po", type=int, required=True)
    dl = sub.add_parser("delays", help="the loop's delays from a run of the path at fixed codes")
    dl.add_argument("--waves", required=True)
    dl.add_argument("--pe", type=int, required=True)
    dl.add_argument("--po", type=int, required=True)
    dl.add_argument("--vdd", type=float, required=True)
    dl.add_argument("--prefix", default="", help="the top's instance (e.g. xdut.): a run of the whole top")
    pr = sub.add_parser("probes", help="the vectors that delays reads (the chains' nodes, FB, the pins)")
    pr.add_argument("--pe", type=int, required=True)
    pr.add_argument("--po", type=int, required=True)
    pr.add_argument("--prefix", default="", help="the top's instance (e.g. xdut.): a run of the whole top")
    lk = sub.add_parser("lock", help="the lock positions from a run's delays (tadlo.loopcal solve)")
    lk.add_argument("--pe", type=int, required=True)
    lk.add_argument("--po", type=int, required=True)
    lk.add_argument("--period-ps", type=float, required=True)
    lk.add_argument("--delay", action="append", default=[], help="NAME=PS, each of " + ", ".join(DELAY_KEYS))
    lk.add_argument("--stage-e", type=float, default=None, help="the even line's stage delay (ps), else the run's")
    lk.add_argument("--stage-o", type=float, default=None, help="the odd line's stage delay (ps), else the run's")
    sub.add_parser("find-positions", help="the finder run's positions: even odd")
    b = sub.add_parser("plan", help="the kick schedule from the reference run")
    b.add_argument("--ref", required=True)
    b.add_argument("--pe", type=int, required=True)
    b.add_argument("--po", type=int, required=True)
    b.add_argument("--vdd", type=float, required=True)
    b.add_argument("--period", type=float, required=True)
    b.add_argument("--first-wave", type=int, required=True)
    b.add_argument("--n-pre", type=int, required=True)
    b.add_argument("--n-kick", type=int, required=True)
    b.add_argument("--n-sweep", type=int, default=0)
    b.add_argument("--sweep-span", type=float, nargs=2, default=None, metavar=("U_LO", "U_HI"),
                   help="the swept kicks' span of u (default U_MIN U_MAX)")
    b.add_argument("--n-post", type=int, required=True)
    b.add_argument("--out-plan", required=True)
    b.add_argument("--out-spice", required=True)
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
    wr = sub.add_parser("worse", help="the worse of the rates' estimates")
    wr.add_argument("--rate", action="append", default=[], help="NAME=RJ_JSON (the rate's estimate)")
    wr.add_argument("--out-json", required=True)
    bd = sub.add_parser("breakdown", help="the worst kind's variance by node, from an estimate's json")
    bd.add_argument("--json", required=True)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "worse":
            figs, data = {}, {}
            for s in args.rate:
                k, sep, path = s.partition("=")
                if not sep or not k or not path:
                    raise RjError(f"--rate takes NAME=JSON, got {s!r}")
                try:
                    with open(path) as fh:
                        data[k] = json.load(fh)
                except (OSError, ValueError) as e:
                    raise RjError(f"rate {k}: cannot read {path}: {e}") from None
                if not isinstance(data[k], dict):
                    raise RjError(f"rate {k}: {path} holds no estimate")
                figs[k] = data[k].get("figures")
            k, v = worse_rate(figs)
            out = dict(data[k])
            out["rate"] = k
            out["rates"] = {r: f["rms_estimate_ps"] for r, f in figs.items()}
            with open(args.out_json, "w") as fh:
                json.dump(out, fh, indent=1)
            print(f"rms_estimate_ps = {v:.6g}")
            m = re.fullmatch(r"f(\d+)", k)
            if m:
                print(f"rj_rate_ghz = {int(m.group(1)) / 10:g}")
            print(f"tadlo.rj: the worse rate is {k}")
            return 0
        if args.cmd == "breakdown":
            try:
                with open(args.json) as fh:
                    data = json.load(fh)
                kind = data["kinds"][data["worst_kind"]]
                shape = data.get("kinds_shape", {}).get(data["worst_kind"])
            except (OSError, ValueError, KeyError, TypeError) as e:
                raise RjError(f"cannot read an estimate from {args.json}: {e}") from None
            print(f"# {args.json}: worst kind {data['worst_kind']}, "
                  f"{math.sqrt(kind['total']) * 1e12:.4f} ps; node, rms ps, share of the variance"
                  + (", rms ps with the stage's shape fitted" if shape else ""))
            for n, r, f, s in node_breakdown(kind, shape):
                print(f"{n} {r:.4f} {100 * f:.1f}%" + (f" {s:.4f}" if s is not None else ""))
            return 0
        if args.cmd == "find-positions":
            print("%d %d" % find_positions())
            return 0
        if args.cmd == "lock":
            d = {}
            for s in args.delay:
                k, sep, v = s.partition("=")
                if not sep or k not in DELAY_KEYS:
                    raise RjError(f"--delay takes NAME=PS with NAME one of {', '.join(DELAY_KEYS)}, got {s!r}")
                d[k] = _num(v, k)
            miss = [k for k in ("d_e", "d_o", "t_rep", "t_out", "t_out_odd", "dm") if k not in d]
            if miss:
                raise RjError(f"lock: no --delay {', '.join(miss)}")
            r = lock_from_delays(args.pe, args.po, d, args.period_ps, args.stage_e, args.stage_o)
            se = d["stage_e"] if args.stage_e is None else args.stage_e
            so = d["stage_o"] if args.stage_o is None else args.stage_o
            path = max(d["d_e"] + se / STAGE * (r["pe"] - args.pe) + d["t_out"],
                       d["d_o"] + so / STAGE * (r["po"] - args.po) + d["t_out_odd"])
            print(f"pos_even = {r['pe']}\npos_odd = {r['po']}\nperiods = {r['n']}")
            print(f"search_margin_ps = {r['margin_ps']:.4f}\npath_ps = {path:.4f}")
            return 0
        chains = path_chains(args.pe, args.po)
        if args.cmd == "nodes":
            devs = _devices(args.cells, args.deck)
            att = attribute(devs, chains)
            # FB (the replica's output) for the lock positions' t_rep
            nodes = {"ckp", "ckn", "fb"}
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
        if args.cmd == "probes":
            print(" ".join(delay_probes(chains, args.prefix)))
            return 0
        if args.cmd == "delays":
            d = path_delays(unprefixed(waves.read(args.waves), args.prefix), chains, args.vdd)
            for k in DELAY_KEYS:
                print(f"{k} = {d[k]:.4f}")
            return 0
        if args.cmd == "plan":
            ref = waves.read(args.ref)
            plan = make_plan(ref, chains, args.vdd, args.period, args.first_wave, args.n_kick,
                             args.n_pre, args.n_post, args.n_sweep,
                             None if args.sweep_span is None else tuple(args.sweep_span))
            with open(args.out_plan, "w") as fh:
                json.dump(plan, fh)
            with open(args.out_spice, "w") as fh:
                fh.write(kick_sources(plan["kicks"]))
            print(f"kicks = {len(plan['kicks'])}")
            print(f"waves = {plan['waves']}")
            print(f"lat = {plan['lat']}")
            sw = plan["sweep_waves"]
            print(f"layout = pre {plan['pre_waves']} kicked {plan['kick_waves'][0]}.."
                  f"{plan['kick_waves'][-1]}" + (f" (swept {sw[0]}..{sw[-1]})" if sw else "")
                  + f" post {plan['post_waves']}")
            return 0
        ref = waves.read(args.ref)
        run = waves.read(args.kick)
        try:
            with open(args.plan) as fh:
                plan = json.load(fh)
        except (OSError, ValueError) as e:
            raise RjError(f"cannot read the plan: {e}") from None
        try:
            with open(args.noise_log) as fh:
                table = parse_noise_table(fh.read(), args.f_lo, args.f_hi)
        except OSError as e:
            raise RjError(f"cannot read the noise log: {e}") from None
        bands = {}
        for s in args.band:
            k, sep, v = s.partition("=")
            if not sep:
                raise RjError(f"--band takes BLOCK=F_LO, got {s!r}")
            bands[k] = _num(v, f"band {k}")
        if set(bands) != set(BLOCKS):
            raise RjError(f"a flicker band is needed for each block {BLOCKS}, got {sorted(bands)}")
        try:
            direct = {(side, n) for side, ns in plan.get("sweep", {}).items() for n in ns}
        except (AttributeError, TypeError):
            raise RjError("the plan's swept nodes are garbled") from None
        samples, closure = samples_from_run(run, chains, plan, args.vdd)
        mids, phi, ncls = stage_shape(samples)
        span = tuple(plan.get("sweep_span", (U_MIN, U_MAX)))
        try:
            span_lo = {tuple(int(x) if i == 1 else x for i, x in enumerate(k.split("|"))): float(v)
                       for k, v in plan.get("sweep_lo", {}).items()}
        except (AttributeError, TypeError, ValueError):
            raise RjError("the plan's sweep spans are garbled") from None
        # (a plan written before the swept nodes' spans had their own lower ends: the span's)
        funcs = node_functions(samples, (mids, phi), direct, span,
                               span_lo if direct and "sweep_lo" in plan else None)
        devs = _devices(args.cells, args.deck)
        att = attribute(devs, chains)
        # the bias points: the kick run's last whole waves, which are unkicked and settled
        res = estimate(run, chains, plan, funcs, att, table, args.vdd, bands, args.band_hi)
        figs, wk = summary(res)
        res_shape = None
        if direct:
            # the same estimate as before the sweep: the swept nodes fitted to the stage's shape
            # on their kicked waves' samples alone, as the nodes that are not swept are
            sw = set(plan.get("sweep_waves", []))
            fs = node_functions([x for x in samples if x["wave"] not in sw], (mids, phi))
            res_shape = estimate(run, chains, plan, fs, att, table, args.vdd, bands, args.band_hi)
            figs["rms_shape_fit_ps"] = summary(res_shape)[0]["rms_estimate_ps"]
            ends = sweep_ends(funcs, direct)
            figs["sweep_end_worst"] = max(ends.values())
        if not closure:
            raise RjError("no kicked wave to check")
        figs["closure_worst_ps"] = 1e12 * max(abs(x["sum"] - x["ckout"]) for x in closure)
        figs["kick_samples"] = len(samples)
        figs["devices"] = len(att)
        out = dict(figures=figs, worst_kind=wk, shape=[list(mids), list(phi)],
                   kinds={k: v for k, v in res.items()}, closure=closure, samples=samples,
                   positions=[args.pe, args.po], swept=sorted(f"{s}|{n}" for s, n in direct))
        if res_shape is not None:
            out["kinds_shape"] = res_shape
            out["sweep_ends"] = {"|".join(map(str, k)): v for k, v in ends.items()}
            out["profiles"] = {"|".join(map(str, k)): [list(map(float, f[0])), list(map(float, f[1])), f[2]]
                               for k, f in funcs.items() if (k[0], k[1]) in direct}
            out["sweep_span"] = list(span)
        with open(args.out_json, "w") as fh:
            json.dump(out, fh, indent=1)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        print(f"tadlo.rj: the worst edge kind is {wk} (E rising, O falling; the digit the parity)")
        return 0
    except (RjError, waves.WaveError) as e:
        print(f"tadlo.rj: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
