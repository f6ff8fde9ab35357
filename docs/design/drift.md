# Drift of the loop's path after lock

The even loop locks where t_rd + D(P_E) + t_rep = N T (the loop equation of "The lock
equations", "Architecture and the contracts between blocks"; t_rd, t_rep and D(P) as the
model's page, "The phase-domain model", names them), and the odd loop half a period later,
where t_rd + D_O(P_O) + t_rep (+ the odd arc's excess dm) = N T + T/2. Once locked, a change of
the operating point (temperature, supply) changes the path at the same codes, and the loops
take it out by moving the lines: a slower path by shortening them, a faster one by lengthening
them. Each line of 28 taps runs from position 0 to 432 (the line's cell page, "coarse"), so
each line's room below its lock, D(P) - D(0), and above it, D(432) - D(P), must exceed the
drift that the operating range can bring. This page measures that drift at each corner and
checks the room that the controller's ESTART = 64 leaves (the controller's page, "Design
choices").

The drift figures are from transistor schematics (pre-layout), run by hand; none comes from a
layout. The range analysis and bench logic's cases (below) run the model on those schematic
figures.

## How it was run

`tclsh benches/drift.tcl -corner C -dir DIR [-pe P_E] [-po P_O] [-fin-ghz F] -jobs J` (the
script's header gives the deck and the measurement): the whole analog top open loop at fixed
codes (benches/lib/pathdeck.tcl, as bench line uses it: the input pins from complementary
clocks through 100 ohm into the pin load, div2 driving both lines, the XOR, the replica and the
duty detector's input as their loads, 20 fF on CKOUT, a 1 ps maximum step), one ngspice run a
condition, one thread each. At each corner the process and parameters are the corner's; the
conditions are the corner's own (tt 25 C 0.7 V, ss 105 C 0.665 V, ff 0 C 0.735 V), then the
temperature at the other ends of 0 .. 105 C at the corner's supply, the supply at the other
ends of 0.665 .. 0.735 V at the corner's temperature, and both at once at the other end of the
range (tt: both ends). Measured in each run (ngspice meas, rising crossings of vdd / 2 once
every one comes from an input edge after the reset's release):

- fb: FB, the loop's path: receiver, div2, the even line at P_E, the replica's XOR and
  buffer (t_rd + D(P_E) + t_rep);
- de: DE, the same without the replica; rep = fb - de, the replica's own drift;
- do: DO, receiver, div2 and the odd line at P_O (the odd line is the same circuit, loaded by
  the XOR's input); with P_O = 432, top = do + rep, the path with a line at its top end;
- the delays themselves: t_rd (the input's rise to E's), D_E (E's to DE's), D_O (O's to
  DO's) and t_rep (DE's to FB's).

A drift is the change of a node's phase from the corner's own run, taken modulo 2T into
(-T, T] (the script stops above 0.75 T; DO's drift is taken nearest what DE's predicts, scaled
by the two paths' ratio). Positive: the path is slower.

| corner | command | run folder | P_E | P_O | input | runs |
|---|---|---|---|---|---|---|
| ff | `tclsh benches/drift.tcl -corner ff -pe 0 -po 432 -fin-ghz 3.2 -dir build/run/drift_ff32_e0 -jobs 1` | build/run/drift_ff32_e0 | 0 | 432 | 3.2 GHz | 4 |
| ff | `tclsh benches/drift.tcl -corner ff -pe 432 -po 0 -fin-ghz 3.2 -dir build/run/drift_ff32_e432 -jobs 1` | build/run/drift_ff32_e432 | 432 | 0 | 3.2 GHz | 4 |
| tt | `tclsh benches/drift.tcl -corner tt -dir build/run/drift_tt` | build/run/drift_tt | 128 | 432 | 4.8 GHz | 7 |
| ss | `tclsh benches/drift.tcl -corner ss -fin-ghz 3.2 -dir build/run/drift_ss32` | build/run/drift_ss32 | 128 | 432 | 3.2 GHz (2T = 625 ps: the ss drift at the top end passes 0.75 T at 4.8 GHz) | 4 |

The script is that of commit 5f51a1f, the cells those of commit 3c2ce97 (the line of 28 taps
as it stands; the duty detector before its window was retimed to CK, whose input is on CKOUT,
which none of the measured nodes passes through). Their printed figures (every 'delay' and
'drift' line) are in build/run_drift_ff32_e0.log, run_drift_ff32_e432.log, run_drift_tt.log
and run_drift_ss32.log. The script's bench_cpu_min: 11.1 and 10.8 (ff), 16.8 (tt), 11.2 (ss).

## Figures (ps)

At tt and ss, P_E = 128 and P_O = 432; the path at P = 0 (what the lines must take out when
the path slows, below) is drawn from de at 128 and do at 432 on a straight line in P (the
lines' stages are identical), plus rep. At ff the two runs measure both ends of both lines:
P_E = 0 gives the path at P = 0 directly, P_E = 432 the whole loop's path at the top end.

tt (own 25 C, 0.7 V; the delays there: t_rd 50.19, D_E(128) 408.04, D_O(432) 929.92, t_rep
44.41, the path 502.64):

| condition | fb (P 128) | de | do (432) | rep | top | P = 0 (drawn) |
|---|---|---|---|---|---|---|
| 0 C, 0.7 V | -11.85 | -10.71 | -22.75 | -1.14 | -23.89 | -6.78 |
| 105 C, 0.7 V | +30.84 | +27.78 | +59.22 | +3.06 | +62.28 | +17.60 |
| 25 C, 0.665 V | +29.79 | +27.23 | +54.49 | +2.56 | +57.05 | +18.31 |
| 25 C, 0.735 V | -24.10 | -22.01 | -44.15 | -2.10 | -46.24 | -14.79 |
| 105 C, 0.665 V | +59.36 | +53.78 | +111.93 | +5.58 | +117.51 | +34.88 |
| 0 C, 0.735 V | -35.84 | -32.64 | -66.59 | -3.20 | -69.79 | -21.55 |

ss (own 105 C, 0.665 V, the slowest point of the range, so every drift is faster; the delays
there: t_rd 65.86, D_E(128) 557.27, D_O(432) 1233.12, t_rep 61.16, the path 684.29):

| condition | fb (P 128) | de | do (432) | rep | top | P = 0 (drawn) |
|---|---|---|---|---|---|---|
| 0 C, 0.665 V | -52.71 | -47.32 | -100.18 | -5.39 | -105.56 | -30.45 |
| 105 C, 0.735 V | -67.68 | -61.62 | -122.35 | -6.05 | -128.41 | -42.10 |
| 0 C, 0.735 V | -122.30 | -111.05 | -224.91 | -11.25 | -236.16 | -74.36 |

ff (own 0 C, 0.735 V, the fastest point, so every drift is slower; the delays there: t_rd
40.12, D_E(0) 139.18 and D_E(432) 756.18, D_O(0) 138.66 and D_O(432) 755.66, t_rep 34.63 and
34.65 in the two runs):

| condition | fb (P_E 0) | de (0) | do (432) | rep | top (do + rep) | fb (P_E 432) | de (432) | do (0) |
|---|---|---|---|---|---|---|---|---|
| 105 C, 0.735 V | +19.83 | +16.36 | +67.39 | +3.47 | +70.86 | +70.95 | +67.54 | +16.33 |
| 0 C, 0.665 V | +25.77 | +22.09 | +78.48 | +3.67 | +82.15 | +82.24 | +78.63 | +22.05 |
| 105 C, 0.665 V | +44.60 | +37.48 | +144.91 | +7.12 | +152.03 | +152.16 | +145.13 | +37.38 |

(the first five columns from build/run/drift_ff32_e0, the last three from drift_ff32_e432.)

The runs at both ends at once give the sum of the two one-at-a-time drifts to within 2.2%
(tt: +59.36 against 30.84 + 29.79 = 60.63 at P = 128, +117.51 against 119.33 at the top end;
ss: -122.30 against -120.39, -236.16 against -233.97; ff: +44.60 against 45.60 at P = 0,
+152.16 against 153.19 at the top end). The two ff runs read the top end's drift as do + rep
(+152.03) and as fb with the even line there (+152.16): the odd line, with the XOR's input as
its only load, drifts as the even line does.

The path's delays at the two ends of the range (slow: 105 C, 0.665 V; fast: 0 C, 0.735 V),
as typed into tests/cases/drift_ends.txt for the range analysis and bench logic's move cases
(fixed = t_rd + t_rep; at tt and ss D(0) is drawn as above and both lines are given alike;
at ff t_rep is the mean of the two runs'):

| corner, end | fixed | D_E(0) | D_E(432) | D_O(0) | D_O(432) | span |
|---|---|---|---|---|---|---|
| ff, slow | 47.72 + 41.72 = 89.44 | 169.06 | 893.71 | 168.45 | 892.97 | 724.65 / 724.52 |
| ff, fast (own) | 40.12 + 34.64 = 74.76 | 139.18 | 756.18 | 138.66 | 755.66 | 617.00 / 617.00 |
| tt, slow | 55.38 + 50.00 = 105.38 | 212.41 | 1036.65 | alike | alike | 824.24 |
| tt, fast | 46.36 + 41.22 = 87.58 | 173.78 | 867.15 | alike | alike | 693.37 |
| ss, slow (own) | 65.86 + 61.16 = 127.02 | 272.70 | 1233.12 | alike | alike | 960.42 |
| ss, fast | 54.64 + 49.91 = 104.55 | 220.81 | 1019.43 | alike | alike | 798.62 |

The straight line in P agrees with bench line's ends of the same cell (the cell page and the
datasheet's delay-line table: `signoff sim signoff/tadlo.toml line --corner C`, commit 3c2ce97,
the line alone at 2.4 GHz, the mean of both edges): span 617.00 ps at ff 0 C against 617.00
here, 668.08 at ff 105 C against 668.17 (ff, 105 C, 0.735 V, the two runs' D_E); at tt, 0.7 V,
725.44 and 787.24 ps at 0 and 105 C against 724.51 and 786.30 drawn here.

## What the drift asks of the lock

A lock can be made anywhere in the operating range and the operating point can then move
anywhere in it, so the drift to allow is the whole range at a process corner, from its fastest
point (0 C, 0.735 V) to its slowest (105 C, 0.665 V), in either direction. With p(c, P) the
even path at condition c and line position P and q(c, P) the odd one (the same frame, t_rd +
D_O(P) + dm + t_rep), a lock made at c1 (p(c1, P_E) = N T, q(c1, P_O) = N T + T/2) survives a
move to c2 when both lines still reach their points, p(c2, P_E') = N T and q(c2, P_O') = N T +
T/2 for some P_E', P_O' in 0 .. 432:

- slower (c2 slower), the even line: p(c2, 0) <= N T, i.e. D1(P_E) - D1(0) >= p(c2, 0) -
  p(c1, 0): the even line's room below must exceed the drift of the path at P = 0;
- slower, the odd line: q(c2, 0) <= N T + T/2, i.e. D_E' + T/2 >= D_O(0) at c2, D_E' the
  even line's delay there: the odd line sits T/2 above the even one, so its room below is the
  even line's plus T/2 (less the lines' difference at P = 0, 0.6 ps at ff) and never binds;
- faster (c2 faster), the even line: p(c2, 432) >= N T, i.e. D1(432) - D1(P_E) >= p(c1, 432) -
  p(c2, 432): the even line's room above must exceed the drift at the top end ("top");
- faster, the odd line: q(c2, 432) >= N T + T/2, i.e. D_E' + T/2 <= D_O(432) at c2: the odd
  line's own room above, D_O1(432) - D_O1(P_O), must exceed the drift at the top end. With the
  lines alike that is the even line's room above less T/2, so the odd line binds above (failure notes
  [The odd line's room above a lock, at the fast corner](../failures/odd-line-room-above.md)
  and [The odd line's room above a lock (the controller)](../failures/odd-line-room-controller.md)).

The full range, fastest to slowest point (ps, schematic):

| corner | at P = 0 (room below) | at the top end (room above) | source |
|---|---|---|---|
| tt | 56.4 (drawn) | 187.3 | the run at both ends against the other (the one-at-a-time sum: 57.5 and 189.5) |
| ss | 74.4 (drawn) | 236.2 | 0 C, 0.735 V against the own point |
| ff | 44.6 (measured, P_E 0) | 152.0 (do + rep, P_O 432); 152.2 (fb, P_E 432) | 105 C, 0.665 V against the own point |

## The margin allowed, and ESTART

Below. The even search starts at ESTART = 64 (4 coarse steps) and stops at the first rising
input edge that FB passes above it (the controller's page), so the lock lies at least D(64) -
D(0) above the bottom end. That must cover the drift at P = 0 when the lock is made at the
fastest point, where the line's steps are smallest (D(P) a straight line in P through each
end's figures above):

| corner | span at the fastest point | D(64) - D(0) there | drift at P = 0, fastest to slowest | margin | the range analysis' least room below (rate, lock) |
|---|---|---|---|---|---|
| tt | 693.4 (drawn) | 102.7 | 56.4 | 46.3 | 98.9 (4.80 GHz, P_E 97: no lock near 64 from 3.2 to 4.8 GHz) |
| ss | 798.6 (drawn) | 118.3 | 74.4 | 44.0 | 44.7 (4.50 GHz, P_E 65) |
| ff | 617.0 (measured) | 91.4 | 44.6 | 46.8 | 48.2 (3.26 GHz, P_E 65) |

The margin (105 / 82 / 59 % of the drift at ff / tt / ss) covers the drawn (not measured)
P = 0 figures at tt and ss, a layout's wire load on the lines and the replica, and the
receiver's input edge, which this deck holds at one slope.

Above. The lock from ESTART lies within one period and one coarse step above D(64); where the
path at 64 at the slow point lies above T the lock is at 2T or later, and the odd line then
needs D_E' + T/2 after the move. At ff: the path at 64 at the slow point is 89.44 + 169.06 +
64 x 724.65 / 432 = 365.9 ps, between T and 2T at every rate from 3.2 to 4.8 GHz, so the lock
is at N = 2 (at 3.2 GHz P_E 219, D_E 535.6 ps); at the fast point the even line takes D_E' =
2T - 74.76 ps, and the odd line needs 2.5 T - 74.76 ps, 706.5 ps at 3.2 GHz, against D_O(432)
= 755.66 ps: 49.2 ps of room, least at the longest period. The range analysis
(tadlo.headroom.move_room in bench logic: every rate from 3.2 to 4.8 GHz in 20 MHz steps, the
lock from the project's solver with ESTART = 64 at one end of tests/cases/drift_ends.txt, the
room of both lines at the other; the odd path with the model's dm, 1.26 / 3.25 / 0.69 ps at tt
/ ss / ff from tests/cases/model_*.txt, the 24-tap calibration's), in ps:

| corner | drift at the top end | odd line's room above, least (rate; lock at the slow point) | even line's room above, least (rate) | on the schematic figures alone (dm 0), odd above |
|---|---|---|---|---|
| tt | 187.3 | 174.7 (3.20 GHz; P_E 162, P_O 244, N 2) | 296.8 (4.56 GHz) | 173.5 |
| ss | 236.2 | 181.3 (3.70 GHz; P_E 185, P_O 245, N 3) | 313.2 (3.70 GHz) | 178.0 |
| ff | 152.0 | 49.9 (3.20 GHz; P_E 219, P_O 313, N 2) | 205.9 (3.20 GHz) | 49.2 |

Both ways, at every corner and every one of the 81 rates, both lines keep room: the least over
everything is 44.7 ps (ss, fast to slow, the even line below, 4.50 GHz), and above 49.9 ps
(ff, slow to fast, the odd line, 3.20 GHz); the odd line's room below is at least 152.6 ps
(ss, fast to slow). The same analysis with other starts (ps, the least of each corner and
way): ESTART = 48 leaves 16.9 below at ss (fast to slow, 4.80 GHz) and 25.6 at ff; 80 leaves
49.9 at ff above (ESTART does not move ff's lock at N = 2 there) and 74.2 below at ss, but
raises the even search's reach by a coarse step (the controller's page, the margins table) and
takes 16 positions more from the line of the span row's least span (below).

## Bench logic's drift case

Bench logic (tadlo.logicbench, around the model with the tt figures of
tests/cases/model_tt.txt) ramps the receiver and divider's delay after a lock from reset at
4.8 GHz (P_E 78) by +80 ps and then by -160 ps, to 80 ps faster than at the lock, at 0.125 ps
a CLK8 (under half the tracking's top rate of one 1.74 ps step per 6 CLK8), and checks that
neither sat_e nor sat_o is ever set, that lock is never lost and that the even line ends each
ramp where the loop equation puts it. 80 ps is the tt path's full-range drift at that
position, drawn between P = 0 (56.4) and the run at P = 128 (95.2): 80.1 ps at P = 78. Its
move cases put the whole path, both lines' D(P) among them, from one end of the range to the
other after a lock (tests/cases/drift_ends.txt, at 0.1 ps a CLK8): at ff every rate from 3.2
to 4.8 GHz in 80 MHz steps, at tt and ss 3.2 and 4.8 GHz, both ways. On the 28-tap controller
(`python3 -m tadlo.logicbench --params tests/cases/model_tt.txt --build-dir build/logic`,
model) every move case held: both lines inside their spans, sat_e and sat_o 0, lock held,
every cycle's duty 48.45 to 51.96 %; the nearest to an end, ff slow to fast at 3.20 GHz, took
the odd line from 311 to 398, 34 positions below the top (the range analysis: 49.9 ps). The
drift case: lock at P_E 78, the even line down to 31 (54.1 ps left below) and up to 124, the
odd line up to 184, no saturation or loss of lock. Bench logic prints these checks PENDING
while model_tt.txt is a 24-tap table continued to 432 (the lines' delays of the move cases
come from drift_ends.txt alone). The controller's page ("Design choices") has them by corner.

## What is not covered

- The span row's least line (345 ps at the fast corner over 432 positions, 0.80 ps a
  position; bench logic's case with the line's step scaled to it) cannot hold one 3.2 GHz
  period above D(64) - D(0) = 51 ps: the first edge above ESTART may lie beyond the top end.
  Where it does, the controller restarts the search once from P = 0 and sets low_room (the
  controller's page, "Design choices"); in bench logic's case the edge at 2T lies inside the
  top end and the odd line's 50% point beyond it, so the odd search fails there and the even
  search restarts from P = 0 as well: it locks at the edge at T with low_room set (P_E 39,
  P_O 232), but 931 input cycles from reset, over the 600 of even_lock (the odd line 392 after
  its transfer; `python3 -m tadlo.logicbench --params tests/cases/model_tt.txt --build-dir
  build/logic`, model, the line scaled from model_tt.txt's continued 24-tap table), so that
  case stays a listed miss (the controller's page, "The lock times").
- No run combines a drift with a mismatch draw, and the drift is of the schematic; the
  model's other parameters (dm, the detectors' offsets and latencies, tests/cases/model_*.txt)
  come from the calibration at the own points.
- At tt and ss each line's D(0) at every condition is drawn, not measured, and the two lines
  are taken alike (at ff, where both are measured, they differ by 0.5 to 0.7 ps).
