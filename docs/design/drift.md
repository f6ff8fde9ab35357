# Drift of the loop's path after lock

The even loop locks where t_rd + D(P_E) + t_rep = N T (the loop equation of "The lock
equations", "Architecture and the contracts between blocks"; t_rd, t_rep and D(P) as the
model's page, "The phase-domain model", names them). Once locked, a change of the
operating point (temperature, supply) changes the path at the same codes, and the loop takes
it out by moving the even line: a slower path by shortening it, a faster one by lengthening
it. The line can shorten by D(P_E) - D(0) and lengthen by D(368) - D(P_E), so both must
exceed the drift the operating range can bring. This page measures that drift at each corner
and sets the controller's ESTART from it (the controller's page, "Design choices").

Every figure here is from transistor schematics (pre-layout), run by hand on this machine;
none comes from a layout or from the model.

## How it was run

`tclsh benches/drift.tcl -corner C -dir build/run/drift_C [-pe P] [-fin-ghz F] -jobs J`
(the script's header gives the deck and the measurement): the whole analog top open loop at
fixed codes (benches/lib/pathdeck.tcl, as bench line uses it: the input pins from
complementary clocks through 100 ohm into the pin load, div2 driving both lines, the XOR, the
replica and the duty detector's input as their loads, 20 fF on CKOUT, a 1 ps maximum step),
one ngspice run a condition, one thread each. At each corner the process and parameters are
the corner's; the conditions are the corner's own (tt 25 C 0.7 V, ss 105 C 0.665 V, ff 0 C
0.735 V), then the temperature at the other ends of 0 .. 105 C at the corner's supply, the
supply at the other ends of 0.665 .. 0.735 V at the corner's temperature, and both at once at
the other end of the range (tt: both ends). Measured in each run (ngspice meas, rising
crossings of vdd / 2 once every one comes from an input edge after the reset's release):

- fb: FB, the loop's path: receiver, div2, the even line at P_E, the replica's XOR and
  buffer (t_rd + D(P_E) + t_rep);
- de: DE, the same without the replica; rep = fb - de, the replica's own drift;
- do: DO, receiver, div2 and the odd line at P_O = 368, the top end (the odd line is the same
  circuit, loaded by the XOR's input); top = do + rep, the path with the line at its top end.

A drift is the change of a node's phase from the corner's own run, taken modulo 2T into
(-T, T] (the script stops above 0.75 T). Positive: the path is slower.

| corner | command | run folder | P_E | input | runs |
|---|---|---|---|---|---|
| tt | `tclsh benches/drift.tcl -corner tt -dir build/run/drift_tt -jobs 2` (the two runs at both ends with `-jobs 1`, the first five kept) | build/run/drift_tt | 128 | 4.8 GHz | 7 |
| ss | `tclsh benches/drift.tcl -corner ss -fin-ghz 3.2 -dir build/run/drift_ss32 -jobs 1` | build/run/drift_ss32 | 128 | 3.2 GHz (2T = 625 ps: the ss drift at the top end passes 0.75 T at 4.8 GHz) | 4 |
| ff | `tclsh benches/drift.tcl -corner ff -pe 0 -dir build/run/drift_ff -jobs 1` | build/run/drift_ff | 0 | 4.8 GHz | 4 |

The script is that of commit 4e875dd; the runs were made on the tree of that commit before it
was made (the same deck text: the script keeps a folder's run only when its deck is the one it
would write, and the last analysis of each folder kept every run it had). About 2.5 (ff) to 4
(ss) minutes a run, user time of one core on a shared machine.

## Figures (ps)

At tt and ss, P_E = 128; the path at P = 0 (what the line must take out when the path slows,
below) is drawn from de at 128 and do at 368 on a straight line in P (the line's stages are
identical), plus rep. At ff, P_E = 0 measures it directly.

tt (own 25 C, 0.7 V; at the own point fb 500 ps, de 456, do 868: the measured phases plus the
whole input periods that the loop calibration's delays give):

| condition | fb (P 128) | de | do (368) | rep | top | P = 0 (drawn) |
|---|---|---|---|---|---|---|
| 0 C, 0.7 V | -11.69 | -10.55 | -20.08 | -1.14 | -21.22 | -6.6 |
| 105 C, 0.7 V | +30.45 | +27.31 | +52.10 | +3.14 | +55.24 | +17.2 |
| 25 C, 0.665 V | +29.58 | +26.95 | +48.52 | +2.63 | +51.15 | +18.1 |
| 25 C, 0.735 V | -23.89 | -21.84 | -39.34 | -2.05 | -41.39 | -14.6 |
| 105 C, 0.665 V | +58.78 | +53.11 | +98.87 | +5.67 | +104.54 | +34.4 |
| 0 C, 0.735 V | -35.47 | -32.30 | -59.11 | -3.18 | -62.28 | -21.2 |

ss (own 105 C, 0.665 V, the slowest point of the range, so every drift is faster):

| condition | fb (P 128) | de | do (368) | rep | top | P = 0 (drawn) |
|---|---|---|---|---|---|---|
| 0 C, 0.665 V | -51.80 | -46.49 | -88.28 | -5.31 | -93.59 | -29.5 |
| 105 C, 0.735 V | -67.00 | -61.03 | -109.05 | -5.96 | -115.01 | -41.4 |
| 0 C, 0.735 V | -120.93 | -109.72 | -199.59 | -11.21 | -210.80 | -73.0 |

ff (own 0 C, 0.735 V, the fastest point, so every drift is slower; fb and de at P = 0):

| condition | fb (P 0) | de (P 0) | do (368) | rep | top |
|---|---|---|---|---|---|
| 105 C, 0.735 V | +19.21 | +15.80 | +59.29 | +3.41 | +62.69 |
| 0 C, 0.665 V | +25.31 | +21.73 | +69.81 | +3.58 | +73.39 |
| 105 C, 0.665 V | +43.61 | +36.58 | +128.08 | +7.03 | +135.11 |

The runs at both ends at once give the sum of the two one-at-a-time drifts to within 3% (tt: +58.78 against 30.45 + 29.58 at P = 128; ss: -120.93 against -118.80;
ff: +43.61 against 19.21 + 25.31 = 44.52 at P = 0, +135.11 against 136.08 at the top).

## What the drift asks of the lock

A lock can be made anywhere in the operating range and the operating point can then move
anywhere in it, so the drift to allow is the whole range at a process corner, from its
fastest point (0 C, 0.735 V) to its slowest (105 C, 0.665 V), in either direction. With p(c, P)
the path at condition c and line position P, a lock at P in condition c1 survives a move to
c2 when some P' in 0 .. 368 gives p(c2, P') = p(c1, P):

- slower (c2 slower): p(c2, 0) <= p(c1, P), i.e. D1(P) - D1(0) >= p(c2, 0) - p(c1, 0): the
  headroom below must exceed the drift of the path at P = 0;
- faster: p(c2, 368) >= p(c1, P), i.e. D1(368) - D1(P) >= p(c1, 368) - p(c2, 368): the
  headroom above must exceed the drift of the path at the top end ("top").

The full range, fastest to slowest point (ps):

| corner | at P = 0 (headroom below) | at the top end (headroom above) | source |
|---|---|---|---|
| tt | 55.6 | 166.8 | the run at both ends (the one-at-a-time sum: 56.5 and 169.0) |
| ss | 73.0 | 210.8 | 0 C, 0.735 V against the own point |
| ff | 43.6 | 135.1 | 105 C, 0.665 V against the own point |

## The margin allowed, and ESTART

The even search starts at ESTART, a multiple of 16, and the first rising edge it finds lies
at least D(ESTART) - D(0) above the bottom end. That must cover the drift at P = 0 when the
lock is made at the fastest point, where the line's steps are smallest: at ff the own point,
537 ps over 368 positions (1.46 ps a position; the loop calibration's span, the controller's
page). ESTART = 32 gives 46.7 ps there, 3.1 ps over the 43.6 ps measured; 48 gives 70.0 ps,
26.4 ps (61%) over it, and that margin is what is allowed: it covers the drawn (not measured)
P = 0 figures at tt and ss, a layout's wire load on the line and the replica, and the
receiver's input edge, which this deck holds at one slope. The fastest points at tt and ss
have their own spans (the own span less the line's own drift, do - de, to that point):

| corner | span at the fastest point | D(48) - D(0) there | drift at P = 0 | margin |
|---|---|---|---|---|
| tt | 616.2 | 80.4 | 55.6 | 24.8 |
| ss | 738.1 | 96.3 | 73.0 | 23.3 |
| ff | 537 | 70.0 | 43.6 | 26.4 |

Above: the lock lies within one period and one coarse step above D(ESTART), so with a lock made
at the slowest point (its span the own span plus the line's drift to it) the headroom above is
at least span (1 - 48/368) - T - span / 23:

| corner | span at the slowest point | headroom above at least, 3.2 GHz / 4.8 GHz | drift at the top end | margin at 3.2 GHz |
|---|---|---|---|---|
| tt | 688.8 | 256.6 / 360.8 | 166.8 | 89.8 |
| ss | 828 | 371.5 / 475.7 | 210.8 | 160.7 |
| ff | 628.5 | 206.7 / 310.9 | 135.1 | 71.6 |

With the own-point span at ff (537 ps, the line at its shortest) instead of the slowest
point's, the least headroom above at 3.2 GHz would be 537 (1 - 48/368) - 312.5 - 23.3 = 131.1
ps, 4 ps short of the drift: that bound takes the line's span from one point and the lock's
period from another, and is not a case that arises. ESTART = 64 would leave 43 ps of margin
above at ff and 3.2 GHz (179.5 ps against 135.1); 48 splits the room more evenly.

## Bench logic's drift case

Bench logic (tadlo/logicbench.py, around the model with the tt figures) ramps the receiver
and divider's delay after a lock from reset at 4.8 GHz (P_E 77) by +80 ps and then by
-160 ps, to 80 ps faster than at the lock, at 0.125 ps a CLK8 (under half the tracking's top
rate of one 1.74 ps step per 6 CLK8), and checks that neither sat_e nor sat_o is ever set,
that lock is never lost and that the even line ends each ramp where the loop equation puts
it. 80 ps is the tt path's full-range drift at that position, drawn between P = 0 (55.6) and
the run at P = 128 (94.25). The results are in the controller's page.

## What is not covered

- The spec's least line (345 ps at the fast corner; bench logic's case with the line's step
  scaled to 0.94 ps) cannot hold one 3.2 GHz period above D(48) - D(0) = 45 ps: the first
  edge above ESTART may lie beyond the top end. Where it does, the controller restarts the
  search once from P = 0 and sets low_room (the controller's page, "Design choices"); in bench
  logic's case the edge at 2T lies just inside the top end and the odd line's 50% point beyond
  it, so the odd search fails there and the even search restarts from P = 0 as well: it locks
  at the edge at T with low_room set, but 859 input cycles from reset, over the 600 of
  even_lock, so that case stays a listed miss (the controller's page, "The lock times").
- No run combines a drift with a mismatch draw, and the drift is of the schematic; the
  model's parameters (tests/cases/model_tt.txt) come from the calibration at the own points.
