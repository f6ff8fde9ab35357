# div2: the first edge after the reset's release came up to 5.6 ps late

**Seen.** `benches/cells/div2_reset_tb.sp` (sixteen copies: the real receiver, div2 with a
line's input devices on E and O, div4 on E with its kit INVx1, RSTB rising at k/8 of a period
after CK's rising crossing, 20% and 80% input duty at 4.8 GHz), on the cells of commit
4c3c33e (build/run/div2_reset_tt, _ss, _ff as they stood): the first E and O pulse after the
release was the shortest, down to 202.70 ps (O, ss, 80% duty) against T = 208.33 ps and the
deck's limit T - 2 ps; release_fails 8 at tt, 24 at ss, 0 at ff of 96. No glitch: every
pulse was at least 202.7 ps, and the same at all eight phases.

**Cause.** `benches/cells/div2_reset_rf_tb.sp` as it was at commit 27debff (one copy, 80%
input duty, the release a quarter period after CK's rise), run by hand on the cells of
27debff at each corner (build/run/div2_reset_rf_before_tt, _ss, _ff): the nodes HW (the
slave writers' shared header, MPH1's drain) and FW (their shared footer, MNF1's drain) at
CK's rising crossing of the first edge after the release and of the next one, and the delays
from CK's rising crossing to E's rise and O's fall at the first edge and two edges later
(schematic):

| Corner | HW first / next (mV) | FW first / next (mV) | CK to E rise first / steady (ps) | CK to O fall first / steady (ps) |
|---|---|---|---|---|
| tt | 44 / 247 | 643 / 417 | 28.12 / 26.15 | 28.39 / 26.15 |
| ss | 50 / 266 | 598 / 289 | 37.41 / 33.01 | 38.67 / 33.90 |
| ff | 45 / 239 | 679 / 485 | 22.38 / 21.32 | 22.30 / 21.00 |

In the earlier cell RF low held PHB high and PH low in reset: the master open, following the
outputs, held the toggled value (M = O = 1, MB = E = 0), the slave's keeper held SB = 1,
S = 0, and the header and footer were off. The writers that the master turned on were those
that must flip the slave at the first edge: MPW4 (gate MB = 0) joined HW to S (low), and MNW3
(gate M = 1) joined FW to SB (high). Over the whole reset HW fell to 44 to 50 mV (a pmos
passing a low, below |Vtp| only by its subthreshold tail) and FW rose to 598 to 679 mV (an
nmos passing a high, up to vdd less its threshold). In steady state the same writers are on
only from the master's toggle, just after CK's falling edge, to the next rising edge, 42 ps
at 80% duty, so HW and FW get only part of the way (247 / 417 mV at tt). At the first edge
the header had to recharge HW before MPW4 could raise S (O's fall), and the footer had to
discharge FW before MNW3 could pull SB down (E's rise): E and O came 1.1 to 4.8 ps late, and
the first pulse was short by that plus the rise/fall mismatch (5.6 ps for O at ss). At 20%
duty the steady low phase is 166 ps, the drift nearly completes at every edge, and the first
edge was little later than the others.

**Fix.** A reset that leaves the slave writing a master held at the reset state, so that
no writer joins HW or FW to a node it must flip until the master toggles in the first low
phase after the release, as at every edge (cell page of div2, "Topology"; commit c783ef9):
- clock gate PHB = not(RFB or (CK and RF)): MNR (gate RFB, nfin=1) in parallel with the
  MNC1/MNC2 stack, MPS (gate RFB, nfin=6) in series with MPC1; MPC2 removed. RF low holds PHB
  low and PH high: passes off, writers on, keeper off;
- MPM (gate RSTB, nfin=2) pulls MB high, so M = 0 and the writers write SB = 1, S = 0 (E = 0,
  O = 1); MPMD (always off) gives M the same drain; MPR still pulls SB high at once;
- the synchroniser runs on CKB = not CK (MPI/MNI, nfin=1) in place of CK, so RF rises and RFB
  falls only while CK is high, and PHB first rises, opening the master, at a falling edge of
  CK. MPB1/MPB2 are nfin=3 and MNB4 nfin=2.
53 transistors (5 more), CK's load 7 + 2 fins against 7 + 5.

Tries, each with `benches/cells/div2_reset_rf_tb.sp` of the fix (two copies: 20% duty with
RF rising in a 41 ps CK high phase, and 80% duty) at ss, run by hand into build/exp (not
kept), RF's 90% and RFB's 10% crossings after CK's rising crossing:
1. MPB1/MPB2 nfin=2, MNB4 nfin=1, MPI/MNI nfin=1: RF 38.9 ps, RFB 47.5 ps, after CK's fall
   (41.0 ps), so PHB's first rise came 1.35 ps after the steady one; div2_reset_tb gave
   release_fails 0 at tt and ss with it (run into build/run/div2_reset_tt and _ss, since
   replaced by the runs of the kept cell).
2. As 1 with MPI/MNI nfin=2: RF 35.4 ps, but CK to E 0.35 ps later at 80% duty (CK's load).
3. As 1 with MPB1/MPB2 nfin=3: RF 31.9 ps, RFB 44.0 ps.
4. As 3 with MNB4 nfin=2: RF 33.7 ps, RFB 35.7 ps; PHB's first rise 0.11 ps after the
   steady one (20% duty). Kept.
MPS against steady-state timing: a copy of the reset deck's front end without the release
(4.8 GHz, 20% and 80% duty), run by hand at tt into build/exp (not kept), CK to E's rise at
20% / 80% duty: earlier cell 27.43 / 26.15 ps, MPS nfin=6 27.44 / 25.71, nfin=12 27.40 /
25.85, MPC1 nfin=4 with MPS nfin=8 27.90 / 26.45. nfin=6 is kept.

**Result.** The reset deck on the fixed schematic at tt, ss and ff (build/run/div2_reset_tt,
_ss, _ff, the cells of c783ef9): release_fails 0 at each corner. The first pulse is one of the
steady ones; the shortest pulse at each corner and duty is the same at all eight phases
within 0.005 ps (ps, 20% / 80% duty):

| Corner | shortest E | shortest O | first E (high) | first O (low) | shortest Q |
|---|---|---|---|---|---|
| tt | 208.24 / 208.27 | 208.24 / 208.25 | 208.42 / 208.37 | 208.24 / 208.25 | 821.66 / 821.66 |
| ss | 207.11 / 207.67 | 207.11 / 207.59 | 209.55 / 208.90 | 207.11 / 207.59 | 818.86 / 818.85 |
| ff | 208.10 / 208.05 | 208.11 / 208.06 | 208.10 / 208.05 | 208.56 / 208.60 | 823.84 / 823.84 |

What remains under T is the steady rise/fall mismatch (1.2 ps at ss at 20% duty, cell page
of div2, open points). `benches/cells/div2_reset_rf_tb.sp` (build/run/div2_reset_rf_tt, _ss,
_ff, same cells): at 80% duty HW and FW at the first edge equal those two edges later within
1 mV at every corner (ss: 332 / 167 mV), and CK to E's rise at the first edge is 25.74 /
32.15 / 21.16 ps against 25.71 / 32.06 / 21.15 ps two edges later (tt / ss / ff), CK to O's
fall 25.80 / 32.81 / 20.89 against 25.77 / 32.72 / 20.88 ps. E's and O's moves before their
first edge (e_runt_mv, o_runt_mv: 96.0 and 59.3 mV at ff, the most) are now the master's
charge when it first opens in the low phase before that edge, the same bump as at every
low phase, under the deck's vdd/4. The release waits one period of CK more than before when
it comes in CK's high phase. Steady state (`benches/cells/div2_tb.sp` at tt, build/run/div2_tb_tt,
the cells of c783ef9, against the cell page's figures for 4c3c33e): CK to E within 0.05 ps
of before at 20% duty, 0.44 ps (rising) and 0.38 ps (falling) shorter at 80% duty, rise -
fall within 0.1 ps, duty 50.02 %; div2's power 18.17 against 16.41 uW (CKB's inverter);
the narrowest CK low that toggles from a release went from 14 to between 14 and 18 ps, the
narrowest CK high from 16 to 12 ps (the synchroniser's stage A now opens while CK is low).
