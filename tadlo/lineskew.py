"""The lines' rise/fall skew, the clock path's alternation by source, and the check of code
changes in flight (benches line and line_codes).

Units: times in seconds in the waveforms, ps in every figure (names end in ``_ps``).

The path (spice/tadlo.spice): the input pins -> rcv -> CK -> div2 -> E, O -> the even and odd
lines -> DE, DO -> xor -> obuf -> CKOUT, with DE also into the replica -> FB. CKOUT rises at
every edge of DE and falls at every edge of DO ("Signal path and polarities" of "Architecture
and the contracts between blocks"), so a line's rise/fall skew (the delay of its rising input
edge less that of its falling one) alternates the output's rising edges (even line) or its
falling edges (odd line) cycle by cycle.

- :func:`line_copies`: the even and the odd line, each with its own mismatched copies of
  coarse and pmix (tadlo.mismatch, 15 mV on every transistor instance, each copy drawing with
  its instance path as scope), and a copy of the analog top that uses them;
- :func:`chain`: for each edge of E (or O), the delays of every stage it passed: input pins to
  CK, CK to E, E to DE (the line), DE to CKOUT (the XOR's arc and obuf), paired by cause;
- :func:`line_skew_ps`: one line's skew from a chain, the second edge of each sense, checked
  against the first;
- :func:`alternation`: the mean of each stage's delay at edges made by E rising less that at
  edges made by E falling, with the total at CKOUT, which the stages add up to;
- :func:`lock_positions`: the lock positions from a run at guessed positions and the line's
  delay per position;
- :func:`seed_summary`: worst, mean and sigma of the skews over the seeds;
- :func:`code_change_check`: every output edge of a line whose code changes in flight: none
  swallowed or doubled, none displaced from its neighbours' trend by more than a step.

Any input that cannot be measured raises :class:`SkewError`; nothing is filled in.
"""

from __future__ import annotations

import argparse
import math
import re
import sys

import numpy as np

from tadlo import measure as _m
from tadlo import mismatch as _mm
from tadlo import waves as _waves


class SkewError(ValueError):
    """A measurement that cannot be made from the inputs given."""


# --------------------------------------------------------------------------------------------
# Mismatched copies of the two lines


def _subckt(text, name):
    """(start, end) line indices of subcircuit ``name`` (its .subckt line to its .ends line),
    and the lines; raises unless defined exactly once."""
    lines = text.splitlines()
    starts = [k for k, l in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", l, re.I)]
    if len(starts) != 1:
        raise SkewError(f"subcircuit {name} is defined {len(starts)} times, expected once")
    ends = [k for k in range(starts[0] + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)]
    if not ends:
        raise SkewError(f"subcircuit {name} has no .ends")
    return starts[0], ends[0], lines


def _renamed(text, name, new, subs):
    """Subcircuit ``name`` of ``text`` renamed ``new``, with each instance whose subcircuit (its
    last word) is a key of ``subs`` pointed at ``subs[key]``; returns (text, {instance: key}).
    Every key must be instantiated exactly once."""
    k0, k1, lines = _subckt(text, name)
    body = lines[k0:k1 + 1]
    sts = _mm._statements(body)  # a line and its '+' continuations
    seen = {}
    out = []
    for st in sts:
        first = st[0].strip()
        if re.match(r"\.subckt\b", first, re.I):
            st = [re.sub(rf"^(\s*\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", st[0], flags=re.I)] + st[1:]
        elif re.match(r"\.ends\b", first, re.I):
            st = [f".ends {new}"]
        elif first[:1].lower() == "x":
            words = " ".join(x.strip().lstrip("+") for x in st).split()
            sub = words[-1]
            key = next((k for k in subs if k.lower() == sub.lower()), None)
            if key is not None:
                if key in seen.values():
                    raise SkewError(f"{name} instantiates {key} more than once")
                seen[words[0]] = key
                st = list(st)
                st[-1] = re.sub(rf"\b{re.escape(sub)}\s*$", subs[key], st[-1].rstrip())
        out.extend(st)
    missing = [k for k in subs if k not in seen.values()]
    if missing:
        raise SkewError(f"{name} instantiates no {', '.join(missing)}")
    return "\n".join(out) + "\n", seen


def line_copies(netlist, line_text, top_text, seed, sigma=_mm.SIGMA_V):
    """The SPICE text of a copy of the analog top, ``tadlo_s{seed}``, whose even line
    (``line_e_s{seed}``) and odd line (``line_o_s{seed}``) each hold their own mismatched copies
    of coarse and pmix, drawn from the seed with each instance's path in the top as scope
    (``xle.xc``, ``xle.xm``, ``xlo.xc``, ``xlo.xm``); everything else in the top is the nominal
    cell. ``netlist`` holds coarse and pmix, ``line_text`` the line level, ``top_text`` the top.

    Returns (text, info): info maps each scope to (copy name, transistors of the cell, devices
    shifted in the copy, rms of its shifts in V), and 'top' to the copy's name."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SkewError(f"a seed is a whole number of 0 or more, got {seed!r}")
    tag = f"s{seed}"
    # the top instantiates the line twice (Xle, Xlo): each instance gets its own copy
    k0, k1, lines = _subckt(top_text, "tadlo")
    sts = []
    for l in lines[k0:k1 + 1]:
        if l.lstrip().startswith("+") and sts:
            sts[-1].append(l)
        else:
            sts.append([l])
    line_insts = []
    for st in sts:
        words = " ".join(x.strip().lstrip("+") for x in st).split()
        if words and words[0][:1].lower() == "x" and words[-1].lower() == "line":
            line_insts.append(words[0])
    if [i.lower() for i in line_insts] != ["xle", "xlo"]:
        raise SkewError(f"the top's line instances are {line_insts}, expected Xle (even) then Xlo (odd)")
    # rename the top, and point each line instance at its own copy
    out_top = []
    for st in sts:
        first = st[0].strip()
        words = " ".join(x.strip().lstrip("+") for x in st).split()
        if re.match(r"\.subckt\b", first, re.I):
            st = [re.sub(r"^(\s*\.subckt\s+)tadlo\b", rf"\g<1>tadlo_{tag}", st[0], flags=re.I)] + st[1:]
        elif re.match(r"\.ends\b", first, re.I):
            st = [f".ends tadlo_{tag}"]
        elif words and words[0].lower() in ("xle", "xlo"):
            side = "e" if words[0].lower() == "xle" else "o"
            st = list(st)
            st[-1] = re.sub(r"\bline\s*$", f"line_{side}_{tag}", st[-1].rstrip())
        out_top.extend(st)
    text = [f"* The analog top with mismatched lines, seed {seed}, sigma {sigma * 1e3:g} mV on every "
            "transistor of each line's coarse and pmix (tadlo.mismatch, scope = instance path).\n"
            "* Generated by tadlo.lineskew (python3 -m tadlo.lineskew lines); do not edit.\n"]
    info = {"top": f"tadlo_{tag}"}
    for side, inst in (("e", "xle"), ("o", "xlo")):
        lcopy, insts = _renamed(line_text, "line", f"line_{side}_{tag}",
                                {"coarse": f"coarse_{side}_{tag}", "pmix": f"pmix_{side}_{tag}"})
        text.append(lcopy)
        for i, cell in insts.items():
            scope = f"{inst}.{i.lower()}"
            sub, draws = _mm.mismatch_copy(netlist, cell, seed, f"{cell}_{side}_{tag}", sigma, scope=scope)
            ntr = _mm.count_transistors(netlist, cell)
            nsh = _mm.count_shifted(sub, f"{cell}_{side}_{tag}")
            if nsh != ntr:
                raise SkewError(f"{scope}: the copy has {nsh} shifted devices, the cell {ntr} transistors")
            rms = math.sqrt(sum(v * v for _, v in draws) / len(draws))
            info[scope] = (f"{cell}_{side}_{tag}", ntr, nsh, rms)
            text.append(sub)
    text.append("\n".join(out_top) + "\n")
    return "".join(text), info


# --------------------------------------------------------------------------------------------
# Edges and the chain of causes


def all_edges(t, v, level):
    """Every crossing of ``level``: (times, senses) sorted by time, sense +1 rising, -1 falling."""
    r = _m.crossings(t, v, level, "rise")
    f = _m.crossings(t, v, level, "fall")
    tt = np.concatenate([r, f])
    ss = np.concatenate([np.ones(r.size), -np.ones(f.size)])
    k = np.argsort(tt, kind="stable")
    return tt[k], ss[k]


def _latest_before(ref, x, what, within):
    """For each time in x, the latest time of ``ref`` before it, no more than ``within`` before."""
    ref = np.asarray(ref, float)
    i = np.searchsorted(ref, x, side="left") - 1
    if (i < 0).any():
        raise SkewError(f"{what}: an edge at {x[int(np.argmax(i < 0))] * 1e9:.4f} ns has no cause before it")
    d = x - ref[i]
    if (d > within).any():
        k = int(np.argmax(d > within))
        raise SkewError(f"{what}: the edge at {x[k] * 1e9:.4f} ns comes {d[k] * 1e12:.1f} ps after its cause "
                        f"(more than {within * 1e12:.1f} ps)")
    return ref[i]


def _first_after(x, ref, what, within):
    """For each time in ref, the first time of ``x`` after it, within ``within``."""
    x = np.asarray(x, float)
    i = np.searchsorted(x, ref, side="right")
    if (i >= x.size).any():
        raise SkewError(f"{what}: the edge at {ref[int(np.argmax(i >= x.size))] * 1e9:.4f} ns has no effect after it")
    d = x[i] - ref
    if (d > within).any():
        k = int(np.argmax(d > within))
        raise SkewError(f"{what}: the effect of the edge at {ref[k] * 1e9:.4f} ns comes {d[k] * 1e12:.1f} ps later "
                        f"(more than {within * 1e12:.1f} ps)")
    return x[i]


def chain(w, vdd, period, t_from, half="e", dmax=1.0e-9, n_edges=None, t_out_from=None):
    """For each edge of E (``half='e'``) or O (``'o'``) from ``t_from`` on, the times and delays
    of every stage it passed. Returns a dict of arrays: sense (+1 rising, -1 falling, of E or
    O), t_in (the input's rising crossing that caused it), d_rcv (input to CK's rise), d_div
    (CK to E or O), d_line (E to DE, or O to DO: the k-th edge of the line's output is the k-th
    of its input, same sense), d_arc (DE to CKOUT's rise, or DO to CKOUT's fall) and d_total
    (input to CKOUT), all in s.

    The lines are non-inverting: an output edge of the other sense, a missing or extra edge of
    the line's output, or a delay outside 0 to ``dmax`` is an error, as is a stage whose delay
    exceeds half an input period (CK, E, O and the arcs) or an E that does not alternate.
    ``t_out_from`` (default ``t_from``): the line's output edges before it are not paired;
    a run that starts from 0 V settles each line's taps in a ripple that leaves the output
    settling edges up to about one line delay after the start, well before the first input
    edge's output."""
    t = w["time"]
    src, out = ("e", "de") if half == "e" else ("o", "do")
    out_sense = 1.0 if half == "e" else -1.0
    tin = _m.input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    tck = _m.crossings(t, w["v(xdut.ck)"], vdd / 2.0, "rise")
    te, se = all_edges(t, w[f"v(xdut.{src})"], vdd / 2.0)
    tl, sl = all_edges(t, w[f"v(xdut.{out})"], vdd / 2.0)
    tout = _m.crossings(t, w["v(ckout)"], vdd / 2.0, "rise" if out_sense > 0 else "fall")
    keep = te >= t_from
    te, se = te[keep], se[keep]
    keep = tl >= (t_from if t_out_from is None else t_out_from)
    tl, sl = tl[keep], sl[keep]
    if te.size < 2:
        raise SkewError(f"{src.upper()}: {te.size} edges after {t_from * 1e9:.3f} ns")
    if (np.diff(se) == 0).any():
        raise SkewError(f"{src.upper()}: two edges of one sense in a row (a glitch or a missed edge)")
    if n_edges is not None:
        if te.size < n_edges:
            raise SkewError(f"{src.upper()}: {te.size} edges, {n_edges} needed")
        te, se = te[:n_edges], se[:n_edges]
    # the line's output: the k-th edge is the k-th of its input, and nothing in between
    if tl.size < te.size:
        raise SkewError(f"{out.upper()}: {tl.size} edges for {te.size} of {src.upper()} (a swallowed edge, "
                        "or a run too short)")
    tl, sl = tl[:te.size], sl[:te.size]
    if (sl != se).any():
        raise SkewError(f"{out.upper()}: an edge of the wrong sense (a doubled or swallowed edge)")
    d_line = tl - te
    if (d_line <= 0).any() or (d_line > dmax).any():
        k = int(np.argmax((d_line <= 0) | (d_line > dmax)))
        raise SkewError(f"{src.upper()} to {out.upper()}: delay {d_line[k] * 1e12:.2f} ps outside 0 to "
                        f"{dmax * 1e12:.1f} ps")
    if te.size > 1 and (np.diff(tl) <= 0).any():
        raise SkewError(f"{out.upper()}: edges out of order")
    half_t = period / 2.0
    t_ck = _latest_before(tck, te, f"CK to {src.upper()}", half_t)
    t_in = _latest_before(tin, t_ck, "input to CK", half_t)
    t_out = _first_after(tout, tl, f"{out.upper()} to CKOUT", half_t)
    return {"sense": se, "t_in": t_in, "d_rcv": t_ck - t_in, "d_div": te - t_ck, "d_line": d_line,
            "d_arc": t_out - tl, "d_total": t_out - t_in}


STAGES = ("d_rcv", "d_div", "d_line", "d_arc", "d_total")


def line_skew_ps(ch, period):
    """One line's rise/fall skew (ps): the delay of its last rising input edge less that of its
    last falling one among the chain's edges, neither of them the chain's first edge (the first
    after the start is not a settled one), with rise, fall and n_edges. Every edge's delay
    must lie within a tenth of the period of the median (a slipped pairing moves one by half
    a period or more)."""
    d = ch["d_line"] * 1e12
    s = ch["sense"]
    med = float(np.median(d))
    if (np.abs(d - med) > 0.1 * period * 1e12).any():
        k = int(np.argmax(np.abs(d - med) > 0.1 * period * 1e12))
        raise SkewError(f"edge {k}: delay {d[k]:.3f} ps against a median of {med:.3f} ps: the edges do not pair")
    out = {"n_edges": int(d.size)}
    for name, sense in (("rise", 1.0), ("fall", -1.0)):
        k = np.flatnonzero(s == sense)
        k = k[k > 0]
        if k.size < 1:
            raise SkewError(f"no {name} edge through the line after its first edge")
        out[name] = float(d[k[-1]])
    out["skew"] = out["rise"] - out["fall"]
    out["first"] = float(d[0])
    return out


def alternation(ch, skip=2):
    """Each stage's mean delay (ps) at the edges made by E (or O) rising, at those made by it
    falling, and their difference, skipping the first ``skip`` edges (after the operating point).
    Returns {stage: (at_rise, at_fall, rise_minus_fall)} for the stages of :data:`STAGES`;
    the stages' differences add up to d_total's (each edge's delays telescope)."""
    s = ch["sense"][skip:]
    if (s > 0).sum() < 1 or (s < 0).sum() < 1:
        raise SkewError(f"after skipping {skip} edges, {int((s > 0).sum())} rising and {int((s < 0).sum())} "
                        "falling remain; one of each is needed")
    res = {}
    for st in STAGES:
        v = ch[st][skip:] * 1e12
        a, b = float(v[s > 0].mean()), float(v[s < 0].mean())
        res[st] = (a, b, a - b)
    return res


def out_offsets_ps(ch, skip=2):
    """The output edge's offset from its input rising crossing (ps) at each edge after ``skip``,
    with the sense of the E (or O) edge that made it: (offsets, senses)."""
    return ch["d_total"][skip:] * 1e12, ch["sense"][skip:]


# --------------------------------------------------------------------------------------------
# Lock positions from a run at guessed positions


def lock_positions(w, vdd, period, t_from, guess_e, guess_o, slope_ps, top=_m.TOP):
    """The lock positions (P_E, P_O) from a run of the top at fixed codes (guess_e, guess_o).

    slope_ps: the line's delay per position (ps), from bench line's runs at the bottom and the
    top. The even loop aligns FB's rise with the input's rising crossing: P_E = guess_e -
    phi / slope, phi the mean offset of FB's rise from its nearest input crossing, then moved
    by whole periods to the smallest position at or above 0 (the smallest N of D(P_E) = N T).
    The odd loop holds CKOUT's high time at half a period: P_O moves by (T/2 - h) / slope plus
    the even line's move, then by whole periods into (P_E, P_E + T / slope]. Returns
    (P_E, P_O, phi_ps, h_ps). Every edge from t_from on is used; a missing edge is an error."""
    if not slope_ps > 0:
        raise SkewError(f"the delay per position must be positive, got {slope_ps!r}")
    t = w["time"]
    tin = _m.input_edges(t, w["v(ckp)"], w["v(ckn)"], "rise")
    tfb = _m.crossings(t, w["v(xdut.fb)"], vdd / 2.0, "rise")
    if tin.size < 2:
        raise SkewError(f"{tin.size} input rising crossings")
    # FB's edges from t_from to half a period after the last input crossing (later ones have
    # no input edge to be compared with)
    tfb = tfb[(tfb >= t_from) & (tfb <= tin[-1] + period / 2)]
    tin_ = tin
    if tfb.size < 2:
        raise SkewError(f"FB: {tfb.size} rising edges after {t_from * 1e9:.3f} ns; 2 are needed")
    off = np.array([f - tin_[np.argmin(np.abs(tin_ - f))] for f in tfb])
    if (np.abs(off) > period / 2 + 1e-15).any():
        raise SkewError("FB: an edge has no input crossing within half a period")
    phi = float(off.mean()) * 1e12
    r = _m.crossings(t, w["v(ckout)"], vdd / 2.0, "rise")
    f = _m.crossings(t, w["v(ckout)"], vdd / 2.0, "fall")
    r = r[r >= t_from]
    if r.size < 2:
        raise SkewError(f"CKOUT: {r.size} rising edges after {t_from * 1e9:.3f} ns; 2 are needed")
    hs = []
    for x in r:
        nxt = f[f > x]
        if nxt.size:
            hs.append(nxt[0] - x)
    if not hs:
        raise SkewError("CKOUT: no falling edge after a rising one")
    h = float(np.mean(hs)) * 1e12
    tp = period * 1e12
    per = tp / slope_ps
    pe = guess_e - phi / slope_ps
    while pe - per >= 0:
        pe -= per
    while pe < 0:
        pe += per
    de = pe - guess_e
    po = guess_o + (tp / 2.0 - h) / slope_ps + de
    while po > pe + per:
        po -= per
    while po <= pe:
        po += per
    pe_i, po_i = int(round(pe)), int(round(po))
    if not (0 <= pe_i <= top and 0 <= po_i <= top):
        raise SkewError(f"lock positions {pe_i}, {po_i} outside 0 to {top}")
    return pe_i, po_i, phi, h


# --------------------------------------------------------------------------------------------
# Over the seeds


def seed_summary(skews):
    """skews: {seed: {'e': ps, 'o': ps}} for seeds 1 and up. Returns a dict: worst (the skew of
    largest magnitude, signed, ps), worst_seed, worst_line ('e' or 'o'), and for each line
    mean_e / sigma_e (the seeds' standard deviation, n - 1) and the same for o; sigma the larger
    of the two lines' sigmas. At least two seeds are needed."""
    if len(skews) < 2:
        raise SkewError(f"{len(skews)} seed(s); at least 2 are needed for a sigma")
    out = {}
    best = None
    for seed in sorted(skews):
        if seed < 1:
            raise SkewError(f"seed {seed}: the seeds are 1 and up (0 is the nominal line)")
        for line in ("e", "o"):
            v = skews[seed].get(line)
            if v is None or not math.isfinite(v):
                raise SkewError(f"seed {seed}: no skew of line {line}")
            if best is None or abs(v) > abs(best[0]):
                best = (v, seed, line)
    out["worst"], out["worst_seed"], out["worst_line"] = best
    for line in ("e", "o"):
        v = np.array([skews[s][line] for s in sorted(skews)])
        out[f"mean_{line}"] = float(v.mean())
        out[f"sigma_{line}"] = float(v.std(ddof=1))
    out["sigma"] = max(out["sigma_e"], out["sigma_o"])
    return out


# --------------------------------------------------------------------------------------------
# Codes changed in flight (bench line_codes)


def code_change_check(t_in, s_in, t_out, s_out, changes, step_ps, dmax):
    """Every output edge of a line whose code changes while edges are in flight.

    t_in, s_in: the line input's edges (times, senses); t_out, s_out: its output's. The line
    is non-inverting and the k-th output edge is the k-th input edge's, so the counts and
    senses must match one for one (a swallowed or a doubled edge breaks the match: an error).
    changes: the times at which some code pin changes, in increasing order, at least one, each
    between the first input edge and the last output edge (a step that the controller makes on
    two CLK8 edges, its coarse taps and its mixer apart, gives two times; each is reported on
    its own). For each sense apart, each edge's delay is compared with its neighbours' trend,
    the mean of the previous and the next edge of that sense; the displacement is the
    difference. Returns a dict: delays (s), senses, disp (ps, nan at the ends of each sense's
    list), worst_disp_ps, worst_edge_ns, n_edges, fails (edges displaced by more than
    ``step_ps``), n_changes, per_change (time, phase after the last input rise in ps, the worst
    displacement among the edges it can move and that edge's index, -1 if none)."""
    t_in, s_in, t_out, s_out = (np.asarray(x, float) for x in (t_in, s_in, t_out, s_out))
    ch = np.asarray(changes, float).ravel()
    if ch.size == 0:
        raise SkewError("no code change given")
    if not np.isfinite(ch).all():
        raise SkewError("a code change time is not a number")
    if ch.size > 1 and (np.diff(ch) <= 0).any():
        k = int(np.argmax(np.diff(ch) <= 0))
        raise SkewError(f"code changes out of order: {ch[k] * 1e9:.4f} ns then {ch[k + 1] * 1e9:.4f} ns")
    if t_in.size and t_out.size and ((ch < t_in[0]) | (ch > t_out[-1])).any():
        k = int(np.argmax((ch < t_in[0]) | (ch > t_out[-1])))
        raise SkewError(f"code change at {ch[k] * 1e9:.4f} ns outside the judged edges "
                        f"({t_in[0] * 1e9:.4f} to {t_out[-1] * 1e9:.4f} ns)")
    if t_in.size < 3:
        raise SkewError(f"{t_in.size} input edges; at least 3 are needed")
    if t_out.size != t_in.size:
        raise SkewError(f"{t_out.size} output edges for {t_in.size} input edges: an edge was "
                        f"{'swallowed' if t_out.size < t_in.size else 'doubled'}")
    if (s_out != s_in).any():
        k = int(np.argmax(s_out != s_in))
        raise SkewError(f"output edge {k} at {t_out[k] * 1e9:.4f} ns has the wrong sense "
                        "(a swallowed edge and a doubled one)")
    d = t_out - t_in
    if (d <= 0).any() or (d > dmax).any():
        k = int(np.argmax((d <= 0) | (d > dmax)))
        raise SkewError(f"edge {k}: delay {d[k] * 1e12:.2f} ps outside 0 to {dmax * 1e12:.1f} ps")
    disp = np.full(d.size, np.nan)
    for sense in (1.0, -1.0):
        k = np.flatnonzero(s_in == sense)
        if k.size >= 3:
            mid = (d[k[:-2]] + d[k[2:]]) / 2.0
            disp[k[1:-1]] = (d[k[1:-1]] - mid) * 1e12
    ok = np.isfinite(disp)
    if not ok.any():
        raise SkewError("no edge has a neighbour on each side")
    # a swallowed pair of edges (or a doubled pair) keeps the counts and the senses but moves
    # every later pairing by a period: the delays jump by a period, far beyond any code step
    rises_ = t_in[s_in > 0]
    if rises_.size > 1:
        per_ = float(np.median(np.diff(rises_)))
        big = ok & (np.abs(np.where(ok, disp, 0)) > 0.25 * per_ * 1e12)
        if big.any():
            k = int(np.argmax(big))
            raise SkewError(f"edge {k}: delay {d[k] * 1e12:.2f} ps, {disp[k]:+.1f} ps from its neighbours' "
                            "mean: the pairing slipped (a swallowed or a doubled edge)")
    j = int(np.nanargmax(np.abs(disp)))
    fails = [int(i) for i in np.flatnonzero(ok & (np.abs(np.where(ok, disp, 0)) > step_ps))]
    # each change: its phase after the last rising input edge before it, and the edges it can
    # move (in flight when it comes, or entering within half a period after it)
    rises = t_in[s_in > 0]
    per = float(np.median(np.diff(rises))) if rises.size > 1 else float("nan")
    per_change = []
    for c in ch:
        before = rises[rises <= c]
        phase = float((c - before[-1]) * 1e12) if before.size else float("nan")
        k = np.flatnonzero((t_out > c) & (t_in < c + per / 2.0) & ok)
        if k.size:
            i = int(k[np.argmax(np.abs(disp[k]))])
            per_change.append((float(c), phase, float(disp[i]), i))
        else:
            per_change.append((float(c), phase, float("nan"), -1))
    return {"delays": d, "senses": s_in, "disp": disp, "worst_disp_ps": float(disp[j]),
            "worst_edge_ns": float(t_out[j] * 1e9), "n_edges": int(d.size), "fails": fails,
            "n_changes": int(ch.size), "per_change": per_change}


# --------------------------------------------------------------------------------------------
# Command line


def _f(name, v, unit="ps"):
    return f"{name} = {v:.4f}"


def _cli(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tadlo.lineskew", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lines", help="write the top with mismatched even and odd lines for a seed")
    p.add_argument("--netlist", action="append", required=True, help="file(s) holding coarse and pmix")
    p.add_argument("--line", required=True, help="spice/line.spice")
    p.add_argument("--top", required=True, help="spice/tadlo.spice")
    p.add_argument("--seed", type=int, required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("path", help="a run's line skews, alternation by stage and lock positions")
    p.add_argument("--waves", required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--period-ps", type=float, required=True)
    p.add_argument("--from-ns", type=float, required=True)
    p.add_argument("--dmax-ps", type=float, required=True)
    p.add_argument("--edges", type=int, default=None, help="edges of E and O to use (default all)")
    p.add_argument("--dest-ps", default=None, metavar="E,O",
                   help="estimates of the lines' delays: output edges earlier than 0.6 of it after "
                        "the first input edge are the start's settling, not paired")
    p.add_argument("--alternation", action="store_true", help="print each stage's rise/fall difference")
    p.add_argument("--lock", default=None, metavar="PE,PO,SLOPE_PS",
                   help="the run's positions and the delay per position: print the lock positions")
    p = sub.add_parser("summary", help="worst and sigma of the skews over the seeds")
    p.add_argument("--skew", action="append", required=True, metavar="SEED:E:O")
    p = sub.add_parser("codes", help="check every output edge of a line across code changes")
    p.add_argument("--waves", required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--input", required=True, help="vector of the line's input")
    p.add_argument("--output", required=True, help="vector of the line's output")
    p.add_argument("--from-ns", type=float, required=True)
    p.add_argument("--to-ns", type=float, required=True)
    p.add_argument("--changes-ns", required=True, help="comma-separated times of the code changes")
    p.add_argument("--step-ps", type=float, required=True)
    p.add_argument("--dmax-ps", type=float, required=True)
    p.add_argument("--tag", default="")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "lines":
            net = ""
            for n in a.netlist:
                with open(n) as fh:
                    net += fh.read() + "\n"
            with open(a.line) as fh:
                lt = fh.read()
            with open(a.top) as fh:
                tt = fh.read()
            text, info = line_copies(net, lt, tt, a.seed)
            with open(a.out, "w") as fh:
                fh.write(text)
            print(f"top = {info['top']}")
            tot = 0
            for scope in ("xle.xc", "xle.xm", "xlo.xc", "xlo.xm"):
                name, ntr, nsh, rms = info[scope]
                tot += nsh
                print(f"{scope}: {name}, {nsh} of {ntr} devices shifted, rms {rms * 1e3:.3f} mV")
            print(f"devices = {tot}")
        elif a.cmd == "path":
            w = _waves.read(a.waves, require=("v(ckp)", "v(ckn)", "v(xdut.ck)", "v(xdut.e)", "v(xdut.o)",
                                              "v(xdut.de)", "v(xdut.do)", "v(ckout)", "v(xdut.fb)"))
            T = a.period_ps * 1e-12
            t0 = a.from_ns * 1e-9
            dest = [None, None] if a.dest_ps is None else [float(x) * 1e-12 for x in a.dest_ps.split(",")]
            if len(dest) != 2:
                raise SkewError(f"--dest-ps {a.dest_ps!r}: expected E,O")
            for half, de in zip(("e", "o"), dest):
                tof = None
                if de is not None:
                    te, _ = all_edges(w["time"], w[f"v(xdut.{half})"], a.vdd / 2.0)
                    te = te[te >= t0]
                    if te.size == 0:
                        raise SkewError(f"{half.upper()}: no edge after {a.from_ns} ns")
                    tof = te[0] + 0.6 * de
                ch = chain(w, a.vdd, T, t0, half, a.dmax_ps * 1e-12, a.edges, tof)
                sk = line_skew_ps(ch, T)
                print(_f(f"skew_{half}_ps", sk["skew"]))
                print(_f(f"rise_{half}_ps", sk["rise"]))
                print(_f(f"fall_{half}_ps", sk["fall"]))
                print(_f(f"first_{half}_ps", sk["first"]))
                if a.alternation:
                    alt = alternation(ch)
                    for st in STAGES:
                        r, f, dd = alt[st]
                        nm = st[2:]
                        print(_f(f"alt_{half}_{nm}_at_rise_ps", r))
                        print(_f(f"alt_{half}_{nm}_at_fall_ps", f))
                        print(_f(f"alt_{half}_{nm}_ps", dd))
                    off, s = out_offsets_ps(ch)
                    print(f"offsets_{half}_ps = " + " ".join(f"{x:+.3f}{'r' if y > 0 else 'f'}" for x, y in zip(off, s)))
            if a.lock:
                ge, go, sl = a.lock.split(",")
                pe, po, phi, h = lock_positions(w, a.vdd, T, t0, int(ge), int(go), float(sl))
                print(f"lock_e = {pe}")
                print(f"lock_o = {po}")
                print(_f("fb_offset_ps", phi))
                print(_f("ckout_high_ps", h))
        elif a.cmd == "summary":
            sk = {}
            for item in a.skew:
                parts = item.split(":")
                if len(parts) != 3:
                    raise SkewError(f"--skew {item!r}: expected SEED:E:O")
                sk[int(parts[0])] = {"e": float(parts[1]), "o": float(parts[2])}
            s = seed_summary(sk)
            print(_f("skew_worst_ps", s["worst"]))
            print(f"skew_worst_seed = {s['worst_seed']}")
            print(f"skew_worst_line = {0 if s['worst_line'] == 'e' else 1}")
            print(_f("skew_sigma_ps", s["sigma"]))
            for line in ("e", "o"):
                print(_f(f"skew_{line}_sigma_ps", s[f"sigma_{line}"]))
                print(_f(f"skew_{line}_mean_ps", s[f"mean_{line}"]))
        elif a.cmd == "codes":
            w = _waves.read(a.waves, require=(a.input, a.output))
            t = w["time"]
            ti, si = all_edges(t, w[a.input], a.vdd / 2.0)
            to, so = all_edges(t, w[a.output], a.vdd / 2.0)
            t0, t1 = a.from_ns * 1e-9, a.to_ns * 1e-9
            # the run starts from its operating point, so the k-th output edge from the start
            # is the k-th input edge's; the edges judged are those of the input edges in
            # [t0, t1), every one of which must have its output edge in the run (output edges
            # of later input edges are not judged)
            ki = np.flatnonzero((ti >= t0) & (ti < t1))
            if ki.size < 3:
                raise SkewError(f"{ki.size} input edges from {a.from_ns} to {a.to_ns} ns")
            if to.size < ki[-1] + 1:
                raise SkewError(f"{to.size} output edges for the {ki[-1] + 1} input edges up to {a.to_ns} ns: "
                                "an edge was swallowed, or the run is too short")
            if (so[:ki[0]] != si[:ki[0]]).any():
                raise SkewError("an output edge before the judged ones has the wrong sense (a swallowed or "
                                "doubled edge)")
            ti, si = ti[ki], si[ki]
            to_j, so_j = to[ki], so[ki]
            ch = [float(x) * 1e-9 for x in a.changes_ns.split(",") if x.strip()]
            r = code_change_check(ti, si, to_j, so_j, ch, a.step_ps, a.dmax_ps * 1e-12)
            tag = a.tag
            print(f"{tag}edges = {r['n_edges']}")
            print(f"{tag}changes = {r['n_changes']}")
            print(_f(f"{tag}worst_disp_ps", r["worst_disp_ps"]))
            print(f"{tag}worst_edge_ns = {r['worst_edge_ns']:.4f}")
            print(f"{tag}displaced = {len(r['fails'])}")
            for k, (c, ph, dd, i) in enumerate(r["per_change"]):
                print(f"change {k} at {c * 1e9:.4f} ns, {ph:.1f} ps after an input rise: worst displacement "
                      f"{'-' if not math.isfinite(dd) else f'{dd:+.3f} ps'} (edge {i})")
            for i in range(r["n_edges"]):
                dd = r["disp"][i]
                print(f"edge {i} {'r' if r['senses'][i] > 0 else 'f'} t_in {ti[i] * 1e9:.4f} ns delay "
                      f"{r['delays'][i] * 1e12:.3f} ps disp {'-' if not math.isfinite(dd) else f'{dd:+.3f}'}")
    except (SkewError, _m.MeasureError, _waves.WaveError, _mm.MismatchError, OSError, ValueError) as e:
        print(f"lineskew: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(_cli())
