# Attempts at the row random_jitter (added random jitter 1 ps rms or less, an estimate)

The row is judged on rj.rms_estimate_ps of bench rj ("Random jitter: an estimate from
.noise and edge sensitivities", which has the method and its assumptions). Every figure
here is an estimate from the transistor schematics (pre-layout), not a noise simulation.
Attempts 1 to 4 are the bench's own versions, attempts 5 to 8 changes to the design, each
tried in a copy of the tree and none kept. Each was run by hand with `tclsh benches/rj.tcl
-corner C -dir DIR -jobs 1`, at the recorded lock positions unless said.

## 1. First complete runs, tt (scratch folders, not kept as a record)
The first two runs that gave a figure (positions 78 / 138, from an operating point) read
0.81 ps (each stage class's own binned profile) and 0.96 ps (one shape pooled over the
classes); on the second set of kicks a fit that also shifted the shape in u gave 2.59 ps
and was dropped. In both the kicks of a class had fallen at a few values of u only (failure
note "rj: every stage of a class kicked at the same phase"), so neither is a measurement;
they showed that the estimate lies near the limit at tt and that the noise is almost all
thermal (flicker about 0.04 ps).

## 2. From an operating point, tt and ss
Kicks spread over u, the shape pooled over the stage classes. tt 0.860 ps (met), ss
1.300 ps (missed; build/run/rj_tt_opstart, build/run/rj_ss_opstart, the latter's estimate
read again from its own runs with the stacked devices' conduction counted: 1.409 ps
before). The run at ff could not start from an operating point (failure note "rj: the
operating point at ff did not converge").

## 3. From all nodes at 0 with the supply ramped (commit 747dd4d's bench)
Run folders build/run/rj_tt, rj_ss and rj_ff (commit 747dd4d's bench): tt 0.860 ps
(met), ss **1.276 ps (missed)**, ff 0.671 ps (met); under `signoff sim` at tt, with the lines
at the cover of every corner's lock positions (141 / 213), 0.960 ps (met). The table by
block and source is on the method's page. At ss with the lines at the cover (141 / 213,
where signoff puts them) the bench gives no figure: its unkicked waves differ by 0.195 ps
(failure note "rj: at ss with the lines at the cover, the kick run had not settled").

## 4. The kick run laid out by count (the bench as committed, since e259878 with the check of
failure note "rj: both chains read one edge at the XOR's output")
The kick run's waves laid out from the reference's crossings so that no read unkicked wave
touches a kicked or unsettled one (failure note "rj: at ss with the lines at the cover, the
kick run had not settled"; 30 input cycles instead of 27). Commit 51b39cc's bench:
- ss at the recorded positions (11 / 57), run folder build/run/rj_ss: **1.289 ps** (rising
  1.289, worst kind E0; falling 1.244), within 0.013 ps of attempt 3's 1.276; rcv 0.299, div2
  0.499, even line 1.009, xor 0.540, obuf 0.115; closure 0.063 ps; analysis 426 s. By node
  (the split of rj.json, E0): the even mixer's S2 0.68 ps (28% of the variance), the XOR's X
  0.54 (18%), div2's SB 0.45 (12%), the tap's NAND2 output A1 0.44 (12%), MIX 0.28.
- ss at the cover (141 / 213), where signoff puts the lines, now settles: **1.611 ps**
  (`signoff sim signoff/tadlo.toml rj --corner ss`, commits 781594d and e259878, same figure by hand in
  build/run/rj_ss_cover2): rising 1.611 (E0), falling 1.553; the even line 1.313 with ten
  coarse stages in the path (each stage node about 0.21 ps, 20 of them 0.90 ps together), X 0.73, S2 0.67,
  SB 0.43, A9 0.42.

The design attempts below compare with the first of these (1.289 ps).

## 5. The mixer's S2 stage four times as large (design, in a copy; not kept)
The S2 node's jitter is white noise of its stage's devices on a slow node: at a fixed slew
its variance goes as 1 / (the node's capacitance), so a stage k times as wide into k times
the capacitor keeps S2's edges (and the P/N cancellation it exists for, the phase mixer's
page) and divides its variance by k. Netlist of pmix in a copy of the tree at 51b39cc:
MPS2I / MPS2E / MNS2E / MNS2I nfin 8 / 16 / 8 / 8 (from 2 / 4 / 2 / 2), CS2 11.6 fF x cfac
(from 2.8; 4 x 2.8 plus 0.4 fF for the wire and the readers' gates that do not scale), the
driver MP1B / MN1BT / MN1B nfin 8 (from 2) and the readers MP1 / MN1 and MP2 / MN2 nfin 8
(from 4), so that M1 and M2 keep their edges. Run folder build/try/s2x4/build/run/rj_ss.
- ss: **1.128 ps** (falling, O0; rising 1.115), from 1.289: S2 0.68 -> 0.33 ps on the rising
  edges as expected, the odd mixer's M1 term from 0.33 ps to under 0.19; what remains is X 0.54 / 0.64
  (rising / falling), SB 0.45, A1 0.44.
- Cost: the line's rise - fall (E to DE, from the reference run) moved from -0.08 to -1.32 ps
  (even line) and from -0.57 to -1.81 ps (odd) at ss: the larger S2 no longer moves exactly
  like MIX (its wire and reader load are a smaller share), and the mixer would need
  rebalancing (CS2 or the S2 stage's P/N ratio) before the line benches and the loop's jitter
  and phase-error rows could take it; the path is 9 ps shorter at ss. 12 more fins of gate on
  M1 and 64 more fins in the cell.
- The imbalance is the readers' and the stage's ratio: in the same copy's reference deck at ss
  (build/try/s2tune, only ref/, ngspice by hand), S2's nmos MNS2E / MNS2I at 10 fins instead
  of 8 moved the even line's rise - fall to +10.57 ps (about 6 ps a fin), and the reader MP2 at
  9 fins instead of 8 to +0.72 ps (even) and +0.22 ps (odd), 2.0 ps for the fin; attempt 8
  takes half a fin. At tt (the same decks with the tt header) attempt 5 moved rise - fall from
  +1.72 / +1.39 ps to +1.07 / +0.77, half its move at ss.
- Not kept: the row stays missed at ss even at the lock positions, and the skew change needs
  the mixer's bench, bench line, line_codes and the loop, not run.

## 6. The XOR twice as wide (design, in a copy; not kept)
Every device of xor at twice its fins (MPIA / MNIA 2, MPIB 2, MNIB 4, MPBC 4, MPA 4, MPB 2,
MPAC 4, MNA 2, MNB 4, MNAC 4, MNBC 6), so X's own current doubles against the buffer's fixed
input; the replica, a copy of the cell, changes with it. Run folder
build/try/xorx/build/run/rj_ss.
- ss: **1.225 ps** (rising, E0; falling 1.140), from 1.289: X 0.54 -> 0.36 ps (rising); xor
  block 0.540 -> 0.362. S2 (0.68) is then 31% of the variance.
- Cost: DE and DO carry twice the XOR's input gates; the even line's rise - fall moved from
  -0.08 to +0.31 ps, the odd one's from -0.57 to -0.71 ps, the input-to-CKOUT delay by -3.5 ps
  (rising) and the replica with it.
- Not kept: the row stays missed.

## 7. Attempts 5 and 6 together, and the taps' NAND2 twice as wide (design, in a copy; not kept)
Both changes above, and each tap's NAND2 in coarse at twice its fins (MPA_j, MPC_j 2, MNC_j
4, MNA_j 2), with each stage's M node's copies of the NAND2's gates raised to match the T
node's new load (MCM_j 11, MDM_j 2), so that a stage's rise still equals its fall. Run folder
build/try/combo/build/run/rj_ss.
- ss: **1.014 ps** (falling, O0; rising 0.999), from 1.289: A1 0.44 -> 0.30 ps; the largest
  terms now div2's SB 0.46 (21% of the rising edges' variance), X 0.36 to 0.39, S2 0.33,
  the odd side's collecting NAND3 output BE0 0.32, and each coarse stage node 0.20 to 0.23 ps (the odd line's
  four stages in the path, eight nodes, about 0.4 ps together).
- Cost: the lines' rise - fall at ss -2.43 ps (even) and -3.56 ps (odd), from -0.08 and
  -0.57: the S2 imbalance of attempt 5 and the heavier taps add up; every stage's delay and so
  the line's span and step change (the line benches were not run).
- At the cover (141 / 213) the same copy read 8.99 ps: chain E had read chain O's edge at the
  XOR's output, 18 ps before DE's (failure note "rj: both chains read one edge at the XOR's
  output"); the bench now fails such a run instead, and the copy has no figure at the cover.
- Not kept: even all three together leave the ss figure at the limit at the lock positions,
  and at the cover (where signoff sets the lines, ten and fourteen stages in the paths at ss) the coarse
  stages alone hold about 0.9 ps of the rising edges; the skew cost is not paid for.

## 8. Attempt 5 with its readers rebalanced (design, in a copy; not kept)
Attempt 5's netlist with the S2 reader MP2 / MN2 at 17 / 16 fins (from 8 / 8 there, 4 / 4 in
the cell), half a fin of pmos more than nmos at twice the width. The lines' rise - fall from
the reference decks at positions 11 / 57 (build/try/s2tune, ngspice by hand): ss -0.11 /
-0.59 ps (even / odd; the unchanged cell -0.08 / -0.57), tt +1.59 / +1.28 ps (unchanged
+1.72 / +1.39): within 0.13 ps of the cell at both corners; the path is 8 ps shorter at ss
and 6 ps at tt; the skew at ff was not run. Bench rj on that copy (build/try/s2bal/build/run/rj_C, at the
recorded positions):
- ss at 11 / 57: **1.119 ps** (falling, O0; rising 1.115), from 1.289: S2 0.34 ps on the
  rising edges; the largest terms X 0.54 / 0.64 (rising / falling), SB 0.45, A1 0.44, the odd
  side's BE0 0.33. Analysis 364 s.
- ss at the cover (141 / 213, where signoff sets the lines): **1.460 ps** (rising, E0), from
  1.611: even line 1.138, xor 0.709.
- tt at 78 / 138: 0.794 ps (falling, O0; the earlier bench read 0.860 on the unchanged cell);
  ff at 141 / 213: 0.633 ps (falling, O0; 0.670 under signoff on the unchanged cell).
- Not kept: the row stays missed at ss; bench line, line_codes (six cases of 12 to 17
  core-minutes at tt and ss), the mixer's bench and the loop were not run on it.

## What sets the figure
White noise: flicker is under 0.05 ps at every corner. At ss, on CKOUT's rising edges (the
even line at 11, two coarse stages), the largest terms are the mixer's S2 node (0.68 ps rms
alone, 28% of the variance), the XOR's output X (0.54 ps, 18%), the tap's NAND2 output A1
(0.43 ps), div2's SB (0.43 ps), MIX (0.27 ps); each coarse stage node about 0.2 ps. At ss
every edge is slower (the lower supply and 105 C), and a node's jitter grows with its edge's
time. The row would need the variance at
ss cut by about 40% at the lock positions (S2 and X alone hold 46% of it) and by 61% at the
cover, where the coarse stages hold a third of it (attempt 4).

## What was not tried
- div2's slave writers and outputs wider (SB, 0.45 ps, the largest term once S2, X and A1
  are cut): the writers share their header and footer and are tied up with the reset's
  behaviour (div2's page, open points), so a change there needs its reset decks first.
- Quieter coarse stages: at the cover each stage node holds about 0.21 ps at ss; their
  capacitors set the stage's delay on purpose (the coarse section's page), and a stage of
  wider devices into larger capacitors keeps the delay at more power and area.
- Attempt 8's cell through the mixer's bench, bench line and line_codes at tt and ss, its
  rise - fall at ff, and the loop; and with it attempts 6 and 7's XOR and NAND2 (whose own
  skew cost would need the same rebalancing).
- More kicks for the nodes other than the coarse stages (two a parity now); with 24 kicked
  waves the bench would cost about 12 core-minutes a corner instead of about 9.
- The noise of the code drivers, the replica and the phase detector (left out, stated in the
  method).
