# div2: static divide-by-2 with matched even and odd outputs

## What it does
`div2 CK RSTB E O VDD VSS` divides the receiver's clock by two. E and O are complementary
half-rate clocks, and both change at every rising edge of CK, so every edge of E and of O
comes from an input rising edge. This is the divider of Sections 2 and 3.1 of "A Design of a
Dual Delay Line DLL with Wide Input Duty Cycle Range": dividing first means no narrow input
pulse travels down a line, and rebuilding the clock from these edges makes the output duty
independent of the input's. Downstream, CKOUT rises at every edge of DE (E delayed) and falls
at every edge of DO, so what matters here is:
- each output's rising and falling delays from CK must match (E's duty error becomes an
  alternating error of CKOUT's rising edges, O's of its falling edges);
- E and O should match each other; a fixed E-to-O skew is taken up by the odd loop, but it
  eats line range.

RSTB low (asynchronous, with the clock running) gives E = 0, O = 1. In reset the master is
held at the reset state and the slave keeps writing it, as in any high phase of CK. The
release takes effect at a rising edge of CK: the master first opens at the falling edge
after it, so the first edge of E and O is a whole clock-to-output delay after a rising edge
of CK and follows an ordinary low phase, at any phase of the release and any input duty.

## Topology (53 transistors)
A differential master-slave toggle flip-flop in which the slave is written through gates only:
- Clock: PHB = not(RFB or (CK and RF)), PH = not PHB. Pull-down MNC1 (CK) and MNC2 (RF) in
  series, and MNR (RFB); pull-up MPS (RFB) in series with MPC1 (CK). With RF = 1 (RFB = 0)
  PHB = not CK. RF low (reset) holds PHB low and PH high: master closed, slave writers on,
  keeper off, so the reset needs no fight with a running clock.
- Reset synchroniser (RF, RSTB taken at a rising edge of CK), two static complex gates
  with their own inverters, on CKB = not CK (MPI/MNI), both cleared by RSTB without the clock:
  - stage A, B = not(RSTB and (CKB or BN)), BN = not B (MNA1 to MNA3, MPA1 to MPA3, MPA4/MNA4):
    RSTB low sets B = 1 at once; with RSTB high, B falls while CK is low and then holds 0
    (BN in both networks) until RSTB falls; while CK is high B holds its level.
  - stage R, RF = not(B or (CKB and RFB)), RFB = not RF (MNB1 to MNB3, MPB1 to MPB3,
    MPB4/MNB4): B = 1 clears RF at once; with B = 0, RF rises while CK is high, one gate
    after CKB's fall, and holds while CK is low.
  So RF rises and RFB falls only while CK is high, in the high phase after the low phase in
  which B saw RSTB high; PHB stays low (CK high) and first rises at the falling edge of CK
  that ends that phase. The master then opens for a whole low phase and the first rising
  edge after it writes the slave as every later one does. A release near CK's rising edge
  leaves B's loop to settle during the high phase that follows, before RF's stage needs B:
  the synchroniser's one window. RSTB falling sets B, clears RF and, with RFB high, pulls
  PHB low three gates later (MPM and MPR act at once).
- Master force: MPM, gate RSTB, pulls MB high, so M = 0 (the pair) and the writers write
  SB = 1, S = 0; MPMD (gate at VDD, always off) gives M the same drain. In reset the passes
  are off (PHB low), so MPM fights only MNK2 (nfin=1). With M = 0, MB = 1 held, the writers
  that are on in reset join HW to SB (high) and FW to S (low): the header and footer nodes
  stay at the rails they had after a write, and they drift only from the master's toggle in
  the first low phase on, as at every edge.
- Master, open while PH is low: nmos passes MNW1 (O to M) and MNW2 (E to MB), gate PHB, write
  a plain, always-on cross-coupled pair MPK1/MNK1/MPK2/MNK2. The write is differential: the
  side pulled low through a pass and an output inverter's nmos overcomes an nfin=1 pmos, and
  the pair itself restores the other side to vdd. The pass is nmos only, gated by PHB (one gate after
  CK): it shuts at CK's rise as the slave's header opens, and the slave's footer opens one
  gate later with PH; the loop from the slave through an output and a pass back to the master
  is several gates long, so the toggle cannot race through while both are switching.
- Slave writers, on while PH is high: clocked inverters M to SB and MB to S with a shared header
  MPH1 (gate PHB) and footer MNF1 (gate PH). M and MB are complementary and full swing at all
  times, so the shared header and footer never join S to SB. While PH is low the header's
  node HW and the footer's node FW float and follow, through the writers the master has
  turned on, the slave nodes that those writers must flip at the next rising edge (HW falls
  toward the low one, FW rises toward the high one); how far they get in a low phase sets
  part of the clock-to-output delay (shorter at 80% input duty than at 20%).
- Slave keeper, on while PH is low: cross-coupled MPK3/MNK3/MPK4/MNK4 with header MPH2 (gate PH)
  and footer MNF2 (gate PHB).
- Outputs: E = not SB, O = not S. Toggle feedback: M from O, MB from E.
- Reset of the slave: MPR, gate RSTB, pulls SB high at once, so S = 0, E = 0, O = 1, before
  the writers take over (RSTB falling while CK is low); MPRD (gate at VDD, always off) gives S
  the same drain.
- MPD/MND, an nfin=1 inverter on O, copy div4's clock input, which loads E only.
- Every node is driven in both clock phases (static): the master by its pair, the slave by its
  writers (PH high) or its keeper (PH low). It holds at any clock rate, including a stopped
  clock.

## Sizes and why
| Devices | nfin | Reason |
|---|---|---|
| MPC1 / MNC1, MNC2 (clock gate) | 3 / 4 | PHB drives the passes, the writer header, the keeper footer and the PH inverter (15 fins of gate). With 2 / 3 a 15 ps CK low time at ss gave PHB only 0.5 V and no toggle; 3 / 4 brings the narrowest CK high and low times at ss to 12 and 14 ps. |
| MPS (clock gate's pull-up, gate RFB) | 6 | In series with MPC1, so it slows PHB's rise at CK's fall (the master opens later and the header nodes drift less at 80% input duty: CK to E 0.44 ps shorter at tt at 80%, unchanged at 20%). nfin=12 gave back 0.14 ps of it, MPC1 4 / MPS 8 added 0.47 ps at 20% (CK's load); 6 is kept. Its gate is static in operation. |
| MNR (clock gate, gate RFB) | 1 | On only in reset, where it holds PHB low while CK is low; nfin=1 puts on PHB the drain that MPC2 of the earlier gate had. |
| MPC3, MNC3 (PH) | 3 | A fast PH narrows the time between PHB and PH, which sets how much the slave's pull-down (footer on PH) starts after its pull-up (header on PHB). |
| MPI, MNI (CKB) | 1 | 2 fins on CK in place of the 5 of the synchroniser's clocked devices. nfin=2 brought RF's rise 3.5 ps earlier at ss but CK to E 0.35 ps later (CK's load); the stage's pmos are sized instead. |
| MPB1, MPB2 (stage R's pull-up) / MNB4 (RFB's nmos) | 3 / 2 | RF must rise and RFB fall within CK's high phase, 41 ps at ss at 20% input duty: with 2 / 1 RF's 90% came 38.9 ps and RFB's 10% 47.5 ps after CK's rise (after CK's fall); 3 / 2 gives 33.7 and 35.7 ps. RFB drives MPS (6 fins). The other synchroniser devices are nfin=1. |
| MNW1, MNW2 (master passes) | 2 | With nfin=3 the master's charge, dumped into E and O when it opens, made a 145 mV bump on the resting output at tt; nfin=2 with stronger output inverters brings it under 100 mV, and the master still writes in a 14 ps CK low at ss. |
| MPK1, MNK1, MPK2, MNK2 (master pair) | 1 | The weakest keeper, so that the passes overwrite it. |
| MPM, MPMD (master force) | 2 | MPM overcomes MNK2 (nfin=1) with the passes off. |
| MPH1 / MNF1 (writer header / footer) | 3 / 7 | The footer's gate PH comes one inverter after PHB; a wide footer makes the slave's falling node as fast as its rising one, so E and O rise and fall with equal delay. |
| MPW3, MPW4 / MNW3, MNW4 (writers) | 3 / 2 | Set with the footer for equal rising and falling delays at tt, ss and ff. |
| MPH2, MNF2 / keeper pair | 2 / 1 | The keeper only holds; it is off while the writers act. |
| MPE, MPO / MNE, MNO (outputs) | 4 / 3 | Each drives a line's input (the coarse section's nfin=1 inverter) and wire, E also div4's clock input. 4 / 3 balanced rise and fall with the load first planned, a line's NAND2 input of nfin=3; with the real load see the open points. |
| MPR, MPRD | 2 | At nfin=1, E was still 0.46 V 100 ps after RSTB fell at ss: the reset pmos fights the keeper's nmos and footer in series. nfin=2 wins within that time. |
| MPD, MND | 1 | A copy of div4's clock inverter: equal loads on E and O. |

## Measured figures (schematic, pre-layout)
Deck `benches/cells/div2_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_tb_CORNER benches/cells/div2_tb.sp`
for CORNER = tt (the cells of commit c783ef9, the reset that leaves the slave writing,
junction areas included; about 16 minutes on one thread, most of it in the four coarse sections' 1,608
transistors; the deck at ss and ff was not run in the time the run had, so those columns
read "not run").
CK comes from the real receiver (full-swing differential input, 15 ps edges, 100 ohm x rfac a
side), whose pins carry the stated 20 fF x cfac and the real phase detector with its FB
from the real replica, as in rcv_tb.sp. In copies a and b (4.8 GHz, 20% and 80% duty) E
drives the real coarse section of a line and the real div4 (whose Q drives a kit INVx1) and
O another real coarse section; in copies c and d (3.2 GHz) and in the narrow-pulse copies,
E and O drive copies of a line's input devices (the coarse section's stage 0) and E the
real div4. Delays run from CK's rising vdd/2 crossing at div2's pin to E's or O's vdd/2
crossing. E rises and O falls at one CK edge; E falls and O rises at the next.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| CK to E rising, 4.8 GHz 20% (ck_e_rise_ps_48_20) | 27.44 | not run | not run |
| CK to E falling (ck_e_fall_ps_48_20) | 27.53 | not run | not run |
| CK to O rising (ck_o_rise_ps_48_20) | 27.44 | not run | not run |
| CK to O falling (ck_o_fall_ps_48_20) | 27.53 | not run | not run |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | -0.09 | not run | not run |
| Skew E falling - O rising (skew_efall_orise_ps_48_20) | 0.10 | not run | not run |
| E duty (%) (e_duty_pct_48_20) | 50.02 | not run | not run |
| O duty (%) (o_duty_pct_48_20) | 50.02 | not run | not run |
| 4.8 GHz 80%: CK to E rising (ck_e_rise_ps_48_80) | 25.71 | not run | not run |
| 4.8 GHz 80%: CK to E falling (ck_e_fall_ps_48_80) | 25.77 | not run | not run |
| E duty at 80% input duty (%) (e_duty_pct_48_80) | 50.02 | not run | not run |
| 3.2 GHz 20%: CK to E rising (ck_e_rise_ps_32_20) | 27.52 | not run | not run |
| 3.2 GHz 20%: CK to E falling (ck_e_fall_ps_32_20) | 27.64 | not run | not run |
| 3.2 GHz 80%: CK to E rising (ck_e_rise_ps_32_80) | 26.85 | not run | not run |
| 3.2 GHz 80%: CK to E falling (ck_e_fall_ps_32_80) | 26.89 | not run | not run |
| E period error over one E cycle (e_period_err_ps_48_20) | 0.000 | not run | not run |
| Bump on resting E, low (mV) (e_bump_low_mv_48_20) | 87 | not run | not run |
| Dip on resting E, high (mV) (e_dip_high_mv_48_20) | 55 | not run | not run |
| Power at 4.8 GHz, 20% (uW) (div2_power_uw_48_20) | 18.17 | not run | not run |
| Power at 4.8 GHz, 80% (uW) (div2_power_uw_48_80) | 17.35 | not run | not run |
| Reset with the clock running: max E, second window (mV) (e_max_rst1_48_20) | 0.93 | not run | not run |
| min O, second window (V) (o_min_rst1_48_20) | 0.6996 | not run | not run |
| CK high 9 ps toggles (toggle_w9) | 0 | not run | not run |
| CK high 10 ps (toggle_w10) | 0 | not run | not run |
| CK high 11 ps (toggle_w11) | 0 | not run | not run |
| CK high 12 ps (toggle_w12) | 1 | not run | not run |
| CK high 13 ps (toggle_w13) | 1 | not run | not run |
| CK high 14 ps (toggle_w14) | 1 | not run | not run |
| CK low 10 ps toggles (toggle_l10) | 0 | not run | not run |
| CK low 14 ps (toggle_l14) | 0 | not run | not run |
| CK low 18 ps (toggle_l18) | 1 | not run | not run |

What the reset that leaves the slave writing moved at tt (before: the cells of 4c3c33e, 48
transistors, the figures this page gave; after: build/run/div2_tb_tt on the cells of
c783ef9, 53 transistors). At 20% input duty every delay is within 0.05 ps of before; at 80%
duty CK to E is 0.44 ps (rising) and 0.38 ps (falling) shorter: MPS in series with MPC1
slows PHB's rise at CK's fall, the master toggles later in the 42 ps low phase, and the
header and footer nodes drift less before the next edge. Rise - fall stays within 0.1 ps.
div2's own power is 1.76 uW higher: CKB's inverter now drives the synchroniser's clocked
gates (6 fins and a wire) from div2's supply; before, 5 such fins were on CK, driven by the
receiver. The narrowest CK high that toggles fell from 16 to 12 ps and
the narrowest CK low rose from 14 ps to between 14 and 18 ps (toggle_l14 1 -> 0): these
copies release the reset into the narrow pulses, and B (stage A) now falls only while CK is
low, so a 14 ps low phase does not let the cell out of reset (B's lowest level 0.46 V). A
copy of these copies run by hand into build/exp (not kept): the earlier cell toggles from a
14 ps low at tt and an 18 ps low at ss, this one from 18 ps at tt and from above 20 ps at
ss, and MNA1/MNA2 at nfin=2 or the CKB inverter at nfin=2 did not change that. It mirrors
the earlier synchroniser, which moved the narrowest high from 13 to 16 ps for the same
reason. CK's low phase at 80% input duty is 41 ps or more.

| Figure (bench name) | tt before / after (change) |
|---|---|
| CK to E rising, 4.8 GHz 20% (ck_e_rise_ps_48_20) | 27.43 / 27.44 (+0.01) |
| CK to E falling (ck_e_fall_ps_48_20) | 27.49 / 27.53 (+0.04) |
| CK to O rising (ck_o_rise_ps_48_20) | 27.43 / 27.44 (+0.01) |
| CK to O falling (ck_o_fall_ps_48_20) | 27.49 / 27.53 (+0.04) |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | -0.06 / -0.09 (-0.03) |
| Skew E falling - O rising (skew_efall_orise_ps_48_20) | 0.06 / 0.10 (+0.04) |
| E duty (%) (e_duty_pct_48_20) | 50.01 / 50.02 (+0.01) |
| O duty (%) (o_duty_pct_48_20) | 50.01 / 50.02 (+0.01) |
| 4.8 GHz 80%: CK to E rising (ck_e_rise_ps_48_80) | 26.15 / 25.71 (-0.44) |
| 4.8 GHz 80%: CK to E falling (ck_e_fall_ps_48_80) | 26.15 / 25.77 (-0.38) |
| E duty at 80% input duty (%) (e_duty_pct_48_80) | 50.00 / 50.02 (+0.02) |
| 3.2 GHz 20%: CK to E rising (ck_e_rise_ps_32_20) | 27.50 / 27.52 (+0.02) |
| 3.2 GHz 20%: CK to E falling (ck_e_fall_ps_32_20) | 27.59 / 27.64 (+0.05) |
| 3.2 GHz 80%: CK to E rising (ck_e_rise_ps_32_80) | 26.97 / 26.85 (-0.12) |
| 3.2 GHz 80%: CK to E falling (ck_e_fall_ps_32_80) | 26.97 / 26.89 (-0.08) |
| E period error over one E cycle (e_period_err_ps_48_20) | 0.000 / 0.000 (+0.000) |
| Bump on resting E, low (mV) (e_bump_low_mv_48_20) | 92 / 87 (-5) |
| Dip on resting E, high (mV) (e_dip_high_mv_48_20) | 61 / 55 (-6) |
| Power at 4.8 GHz, 20% (uW) (div2_power_uw_48_20) | 16.41 / 18.17 (+1.76) |
| Power at 4.8 GHz, 80% (uW) (div2_power_uw_48_80) | 15.82 / 17.35 (+1.53) |
| Reset with the clock running: max E, second window (mV) (e_max_rst1_48_20) | 0.70 / 0.93 (+0.23) |
| min O, second window (V) (o_min_rst1_48_20) | 0.6998 / 0.6996 (-0.0002) |
| CK high 9 ps toggles (toggle_w9) | 0 / 0 (+0) |
| CK high 10 ps (toggle_w10) | 0 / 0 (+0) |
| CK high 11 ps (toggle_w11) | 0 / 0 (+0) |
| CK high 12 ps (toggle_w12) | 0 / 1 (+1) |
| CK high 13 ps (toggle_w13) | 0 / 1 (+1) |
| CK high 14 ps (toggle_w14) | 0 / 1 (+1) |
| CK low 10 ps toggles (toggle_l10) | 0 / 0 (+0) |
| CK low 14 ps (toggle_l14) | 1 / 0 (-1) |
| CK low 18 ps (toggle_l18) | 1 / 1 (+0) |

Steady-state delays at ss and ff were not run in this deck. A copy of the reset deck's
front end without the release (the real receiver, a line's input devices on E and O, div4;
the earlier cell beside this one; run by hand into build/exp, not kept) gave CK to E rising /
falling at 20% duty 36.48 / 37.65 ps before and 36.47 / 37.69 ps after at ss, 21.90 / 21.64
and 21.91 / 21.68 ps at ff; at 80% duty 33.01 / 33.90 and 32.06 / 32.71 ps at ss, 21.32 /
21.01 and 21.15 / 20.88 ps at ff. Rise - fall: ss -1.17 -> -1.22 ps (20%), -0.89 -> -0.65 ps
(80%); ff +0.26 -> +0.23, +0.32 -> +0.27 ps.

What the reset synchroniser moved at tt, on the cells of 4c3c33e (before: the cell of commit 837b839, 32 transistors,
the figures this page gave for it, in the same deck; after: build/run/div2_tb_tt on the
cells of 4c3c33e). Every CK-to-output delay is about 0.3 ps shorter: MPC2, the NAND's pmos
on RF, went from nfin=3 to nfin=1 and took its drain off PHB; rise - fall and the skews moved
by 0.01 ps at most. The narrowest CK high that toggles moved from 13 to 16 ps in this deck;
the 12 direct copies alone (a copy of the deck without copies a to d, run by hand into
build/run/toggle_new_tt and, on the earlier cell, build/run/toggle_old_tt; not kept) put it
at 14 against 13 ps, so the figure sits on the edge of a 1 ps step. Either is far below CK's
high time at 20% input duty (40.7 ps at tt, ck_high_ps_48_20). The reset with the clock
running still holds E under 1 mV and O within 3 mV of vdd.

| Figure (bench name) | tt before / after (change) |
|---|---|
| CK to E rising, 4.8 GHz 20% (ck_e_rise_ps_48_20) | 27.73 / 27.43 (-0.30) |
| CK to E falling (ck_e_fall_ps_48_20) | 27.79 / 27.49 (-0.30) |
| CK to O rising (ck_o_rise_ps_48_20) | 27.72 / 27.43 (-0.29) |
| CK to O falling (ck_o_fall_ps_48_20) | 27.79 / 27.49 (-0.30) |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | -0.07 / -0.06 (+0.01) |
| Skew E falling - O rising (skew_efall_orise_ps_48_20) | 0.07 / 0.06 (-0.01) |
| E duty (%) (e_duty_pct_48_20) | 50.01 / 50.01 (+0.00) |
| O duty (%) (o_duty_pct_48_20) | 50.02 / 50.01 (-0.01) |
| 4.8 GHz 80%: CK to E rising (ck_e_rise_ps_48_80) | 26.42 / 26.15 (-0.27) |
| 4.8 GHz 80%: CK to E falling (ck_e_fall_ps_48_80) | 26.42 / 26.15 (-0.27) |
| E duty at 80% input duty (%) (e_duty_pct_48_80) | 50.00 / 50.00 (+0.00) |
| 3.2 GHz 20%: CK to E rising (ck_e_rise_ps_32_20) | 27.80 / 27.50 (-0.30) |
| 3.2 GHz 20%: CK to E falling (ck_e_fall_ps_32_20) | 27.89 / 27.59 (-0.30) |
| 3.2 GHz 80%: CK to E rising (ck_e_rise_ps_32_80) | 27.26 / 26.97 (-0.29) |
| 3.2 GHz 80%: CK to E falling (ck_e_fall_ps_32_80) | 27.26 / 26.97 (-0.29) |
| E period error over one E cycle (e_period_err_ps_48_20) | -0.000 / 0.000 (+0.000) |
| Bump on resting E, low (mV) (e_bump_low_mv_48_20) | 91 / 92 (+1) |
| Dip on resting E, high (mV) (e_dip_high_mv_48_20) | 59 / 61 (+2) |
| Power at 4.8 GHz, 20% (uW) (div2_power_uw_48_20) | 16.67 / 16.41 (-0.26) |
| Power at 4.8 GHz, 80% (uW) (div2_power_uw_48_80) | 16.07 / 15.82 (-0.25) |
| Reset with the clock running: max E, second window (mV) (e_max_rst1_48_20) | 0.57 / 0.70 (+0.13) |
| min O, second window (V) (o_min_rst1_48_20) | 0.6971 / 0.6998 (+0.0027) |
| CK high 9 ps toggles (toggle_w9) | 0 / 0 (+0) |
| CK high 10 ps (toggle_w10) | 0 / 0 (+0) |
| CK high 11 ps (toggle_w11) | 0 / 0 (+0) |
| CK high 12 ps (toggle_w12) | 0 / 0 (+0) |
| CK high 13 ps (toggle_w13) | 1 / 0 (-1) |
| CK high 14 ps (toggle_w14) | 1 / 0 (-1) |
| CK low 10 ps toggles (toggle_l10) | 0 / 0 (+0) |
| CK low 14 ps (toggle_l14) | 1 / 1 (+0) |
| CK low 18 ps (toggle_l18) | 1 / 1 (+0) |

The figures earlier on this page (20.4 ps CK to E at tt) were measured before the junction
areas. What the real neighbours moved, on the earlier cell (the deck as it was before the change: a line's input
modelled as an nfin=3 NAND2 on E and O, two nfin=4 gates a pin and no pin capacitor, run at
tt on a copy of it into build/before/run/div2_tb_tt, against build/run/div2_tb_tt):

| Figure (bench name) | tt before / after (change) | ss | ff |
|---|---|---|---|
| CK to E rising, 4.8 GHz 20% (ck_e_rise_ps_48_20) | 28.35 / 27.73 (-0.62) | not run / not run | not run / not run |
| CK to E falling (ck_e_fall_ps_48_20) | 28.55 / 27.79 (-0.76) | not run / not run | not run / not run |
| CK to O rising (ck_o_rise_ps_48_20) | 28.34 / 27.72 (-0.62) | not run / not run | not run / not run |
| CK to O falling (ck_o_fall_ps_48_20) | 28.56 / 27.79 (-0.76) | not run / not run | not run / not run |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | -0.21 / -0.07 (+0.14) | not run / not run | not run / not run |
| Skew E falling - O rising (skew_efall_orise_ps_48_20) | 0.21 / 0.07 (-0.14) | not run / not run | not run / not run |
| E duty (%) (e_duty_pct_48_20) | 50.05 / 50.01 (-0.03) | not run / not run | not run / not run |
| O duty (%) (o_duty_pct_48_20) | 50.05 / 50.02 (-0.03) | not run / not run | not run / not run |
| 4.8 GHz 80%: CK to E rising (ck_e_rise_ps_48_80) | 27.04 / 26.42 (-0.62) | not run / not run | not run / not run |
| 4.8 GHz 80%: CK to E falling (ck_e_fall_ps_48_80) | 27.18 / 26.42 (-0.76) | not run / not run | not run / not run |
| E duty at 80% input duty (%) (e_duty_pct_48_80) | 50.03 / 50.00 (-0.04) | not run / not run | not run / not run |
| 3.2 GHz 20%: CK to E rising (ck_e_rise_ps_32_20) | 28.42 / 27.80 (-0.62) | not run / not run | not run / not run |
| 3.2 GHz 20%: CK to E falling (ck_e_fall_ps_32_20) | 28.66 / 27.89 (-0.76) | not run / not run | not run / not run |
| 3.2 GHz 80%: CK to E rising (ck_e_rise_ps_32_80) | 27.88 / 27.26 (-0.62) | not run / not run | not run / not run |
| 3.2 GHz 80%: CK to E falling (ck_e_fall_ps_32_80) | 28.02 / 27.26 (-0.76) | not run / not run | not run / not run |
| E period error over one E cycle (e_period_err_ps_48_20) | -0.000 / -0.000 (+0.000) | not run / not run | not run / not run |
| Bump on resting E, low (mV) (e_bump_low_mv_48_20) | 90 / 91 (+1) | not run / not run | not run / not run |
| Dip on resting E, high (mV) (e_dip_high_mv_48_20) | 57 / 59 (+2) | not run / not run | not run / not run |
| Power at 4.8 GHz, 20% (uW) (div2_power_uw_48_20) | 17.21 / 16.67 (-0.55) | not run / not run | not run / not run |
| Power at 4.8 GHz, 80% (uW) (div2_power_uw_48_80) | 16.61 / 16.07 (-0.55) | not run / not run | not run / not run |
| Reset with the clock running: max E, second window (mV) (e_max_rst1_48_20) | 0.55 / 0.57 (+0.02) | not run / not run | not run / not run |
| min O, second window (V) (o_min_rst1_48_20) | 0.6984 / 0.6971 (-0.0013) | not run / not run | not run / not run |
| CK high 9 ps toggles (toggle_w9) | 0 / 0 (+0) | not run / not run | not run / not run |
| CK high 10 ps (toggle_w10) | 0 / 0 (+0) | not run / not run | not run / not run |
| CK high 11 ps (toggle_w11) | 0 / 0 (+0) | not run / not run | not run / not run |
| CK high 12 ps (toggle_w12) | 0 / 0 (+0) | not run / not run | not run / not run |
| CK high 13 ps (toggle_w13) | 1 / 1 (+0) | not run / not run | not run / not run |
| CK high 14 ps (toggle_w14) | 1 / 1 (+0) | not run / not run | not run / not run |
| CK low 10 ps toggles (toggle_l10) | 0 / 0 (+0) | not run / not run | not run / not run |
| CK low 14 ps (toggle_l14) | 1 / 1 (+0) | not run / not run | not run / not run |
| CK low 18 ps (toggle_l18) | 1 / 1 (+0) | not run / not run | not run / not run |

## Release from reset (schematic, pre-layout)
Deck `benches/cells/div2_reset_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_reset_CORNER benches/cells/div2_reset_tb.sp`
for CORNER = tt, ss, ff (the cells of commit c783ef9; about 8 minutes of one core at tt, 9
at ss). Sixteen copies, each the real receiver from a full-swing differential 4.8 GHz input
(15 ps edges, 100 ohm x rfac, 20 fF x cfac a pin), div2 with copies of a line's input devices
on E and O, div4 on E with its kit INVx1 on Q, one RSTB (200 ohm, 20 ps edges) for div2 and
div4 rising at k/8 of a period after CK's rising crossing (k = 0..7, the phases within 0.03
of k/8: rel_phase_*), at 20% and 80% input duty. Shortest pulse after the release over the
7 high and 6 low pulses of E (O likewise) and the first three of Q; the same at all eight
phases within 0.005 ps at each corner and duty (ps). The first pulse of E (a high one) and
of O (a low one) are read from the same logs (the first rise and fall of E after the
release, O likewise), the same at all eight phases within 0.01 ps:

| Figure (bench names) | tt | ss | ff |
|---|---|---|---|
| E, 20% duty (min_e_pulse_ps_d20) | 208.24 | 207.11 | 208.10 |
| E, 80% duty (min_e_pulse_ps_d80) | 208.27 | 207.67 | 208.05 |
| O, 20% duty (min_o_pulse_ps_d20) | 208.24 | 207.11 | 208.11 |
| O, 80% duty (min_o_pulse_ps_d80) | 208.25 | 207.59 | 208.06 |
| First E pulse, 20% / 80% duty | 208.42 / 208.37 | 209.55 / 208.90 | 208.10 / 208.05 |
| First O pulse, 20% / 80% duty | 208.24 / 208.25 | 207.11 / 207.59 | 208.56 / 208.60 |
| Q (CLK8), 20% / 80% duty (min_q_pulse_ps_d20, _d80) | 821.66 / 821.66 | 818.86 / 818.85 | 823.84 / 823.84 |
| Largest move of E before its first clock edge, mV (e_runt_mv_*) | 85.9 | 78.5 | 96.0 |
| O, mV (o_runt_mv_*) / Q, mV (q_runt_mv_*) | 54.7 / 0.6 | 53.0 / 0.5 | 59.3 / 0.8 |
| Checks failed of 96 (release_fails; limits T - 2 ps for E and O, 750 ps for Q, vdd/4) | 0 | 0 | 0 |

The first pulse is now one of the steady ones: E's high pulse and O's low pulse alternate
with the other kind by twice the rise/fall mismatch (at ss 209.55 and 207.11 ps at 20% duty,
a 1.2 ps mismatch; see the open points). E's and O's moves before their first edge are the
master's charge on the resting outputs when it first opens, in the low phase before that
edge (the bump of every low phase, e_bump_low_mv_48_20 in div2_tb); with the earlier cell the
master was open all through the reset and the move was under 3.1 mV. From the release to
E's first edge at tt: (2 - k/8) periods plus a clock-to-output delay for k = 1 to 7 (266 to
423 ps); the release at k = 0, 4 to 7 ps before a rising edge of CK, is taken at the next
one (449 ps), at every corner and duty. A release in CK's high phase waits one period more
than with the earlier cell.

Before (the cells of 4c3c33e, 48 transistors, the same deck, the figures this page gave):
shortest E / O pulse 206.35 / 206.08 ps at tt, 204.85 / 202.70 ps at ss, 206.95 / 207.34 ps
at ff at 80% duty, all of them the first pulse after the release; release_fails 8, 24 and 0
(failure note "div2: the first edge after the reset's release came up to 5.6 ps late"). The
cell before that (837b839) made a pulse of T less the time from CK's rise at a release while
CK was high (failure note "div2: a release from reset while CK was high made a short pulse
on E and O").

Cell timing of the synchroniser and the first edges (`benches/cells/div2_reset_rf_tb.sp`,
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_reset_rf_CORNER
benches/cells/div2_reset_rf_tb.sp`, the cells of c783ef9). Copy d20_k4 (20% duty) has RF
rise in a CK high phase of 41 ps; copy d80_k2 (80% duty) has a 42 ps low phase before its
first edge. Times from CK's rising crossing (ps), nodes at CK's rising crossing (mV):

| Figure | tt | ss | ff |
|---|---|---|---|
| CK high phase in which RF rises, 20% duty (ckhigh_d20_k4) | 41.3 | 41.0 | 41.6 |
| RF's 90% / RFB's 10% crossing (d_rf9_d20_k4, d_rfb1_d20_k4) | 24.7 / 26.9 | 33.7 / 35.7 | 20.0 / 21.7 |
| CK's fall to PHB's first rise after the release / the next (d_phbr1, d_phbr2, 20%) | 8.32 / 8.30 | 11.21 / 11.10 | 6.70 / 6.69 |
| HW, first edge / two edges later, 80% duty (hw1_d80_k2, hw3_d80_k2) | 267 / 267 | 332 / 332 | 250 / 250 |
| FW, first edge / two edges later, 80% duty (fw1_d80_k2, fw3_d80_k2) | 370 / 370 | 167 / 167 | 467 / 467 |
| CK to E's rise, first / two edges later, 80% duty (d_e1_d80_k2, d_e3_d80_k2) | 25.74 / 25.71 | 32.15 / 32.06 | 21.16 / 21.15 |
| CK to O's fall, first / two edges later, 80% duty (d_o1_d80_k2, d_o3_d80_k2) | 25.80 / 25.77 | 32.81 / 32.72 | 20.89 / 20.88 |
| CK to E's rise, first / two edges later, 20% duty (d_e1_d20_k4, d_e3_d20_k4) | 27.44 / 27.44 | 36.47 / 36.47 | 21.91 / 21.91 |

The earlier cell, in the deck as it was at commit 27debff (80% duty, the release a quarter
period after CK's rise; run by hand on the cells of 27debff into
build/run/div2_reset_rf_before_tt, _ss, _ff): HW 44 / 50 / 45 mV and FW 643 / 598 / 679 mV at
the first edge (tt / ss / ff) against 247 / 266 / 239 and 417 / 289 / 485 mV at the next, CK
to E's rise 28.12 / 37.41 / 22.38 ps against 26.15 / 33.01 / 21.32 ps.

## Limits and open points
- When the master opens (CK falling), its nodes share charge with E and O through the passes:
  a resting output moves by up to 98 mV (ff). The bump comes after CK's falling edge, about 14 ps
  or more after E's crossing at 20% input duty (ss, the closest case) and later at any wider duty,
  so it does not touch E's or O's timing edges, and it stays far from a NAND input's threshold.
  A line's first stage should still be checked with it.
- RSTB is asynchronous to CK; the synchroniser takes it at a rising edge of CK (stage A
  closes one inverter after it, on CKB). A release within stage A's settling time of that
  edge leaves B's loop to resolve during the high phase that follows, the phase in which RF
  must rise (41 ps at ss at 20% input duty, of which RF's rise takes 33.7 ps to 90% and RFB's
  fall 35.7 ps to 10% from CK's rise). If RFB is still falling when CK falls, PHB rises late
  and the master opens late in a low phase of 166 ps at that duty. Not checked: releases
  between the eight phases of the reset bench, nearer a rising edge than 1/8 of a period
  (the bench's k = 0 is 5 ps before one).
- Reset taken with the clock running (RSTB falling): `benches/cells/div2_reset_entry_tb.sp`
  (`tclsh scripts/run_deck.tcl -corner CORNER -dir build/run/div2_reset_entry_CORNER
  benches/cells/div2_reset_entry_tb.sp`, tt and ss, the cells of c783ef9; ideal CK, RSTB
  falling at eight phases, 20% and 80% duty). E and O stand at 0 and vdd 500 ps after RSTB
  falls at every phase. Where E or O rests at the reset level when RSTB falls, it stays
  within 19 mV of it. Where an edge is under way (RSTB falling a little after a rising
  edge of CK, k = 1), the edge is cut short: E rises to 0.45 V (ss, 20% duty) and 0.63 V
  (ss, 80%) and falls back, a runt; at tt it is further on and completes (0.70 V) before E
  falls. Where the slave must flip, E falls within 60 ps of RSTB at tt (under 50 mV after
  that), and O, at 20% duty with RSTB in CK's low phase, rises more slowly (still 0.30 V
  at tt and 2 mV at ss 60 ps after RSTB at k = 7). The same deck on the earlier cell (a copy
  with the cells of 27debff, run by hand at tt into build/exp, not kept) left E above 0.56 V
  60 ps after RSTB at 80% duty (k = 1 to 4, MPR fighting the writers) and O as low as 0.05 V.
  Nothing downstream is out of reset then (div4 and the logic take the same RSTB), so a runt
  at the entry is not checked against a limit.
- **The real line load (open point, no change proposed from tt).** A line presents the coarse
  section's nfin=1 inverter, not the nfin=3 NAND2 that the outputs were sized on. With the
  real coarse sections on E and O at tt every CK-to-output delay is 0.62 ps (rising) and 0.76
  ps (falling) shorter than with the NAND2 copies in the same deck, and rise - fall of E moves
  from -0.20 to -0.06 ps (4.8 GHz, 20% duty): closer to balance, so tt asks for no change.
  Copies c and d, whose loads are copies of the line's stage 0 rather than whole coarse
  sections, moved by the same 0.62 / 0.76 ps, so the copy stands for the line's input. The
  earlier run with a lighter load (copies a and b only, before this bench, build/run/
  div2_lightload_*) put the mismatch at 0.58 ps at ff; ss and ff with this bench were not run,
  and if ff confirms it, MPE/MPO 4 -> 3 fins (against MNE/MNO 3) is the change to try.

- E's rise and fall at ss: in the reset bench (copies of a line's input devices on E and O)
  E's high and low pulses alternate 209.55 and 207.11 ps at 20% input duty and 208.90 and
  207.67 ps at 80% (a rising-to-falling delay difference of 1.2 and 0.6 ps), more than the
  0.5 ps the sizes were set for; at tt they alternate within 0.2 ps and at ff (O) within 0.55 ps
  (cells of c783ef9). The cells of 4c3c33e gave 1.2 and 0.9 ps at ss. div2_tb at ss was not
  run.
- Random jitter of E and O is not estimated here (bench rj).
