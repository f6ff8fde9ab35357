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

RSTB low (asynchronous, with the clock running) gives E = 0, O = 1. Its release takes
effect at a falling edge of CK, so the first edge of E and O after it is a whole clock-to-output
delay after a rising edge of CK, at any phase of the release and any input duty.

## Topology (48 transistors)
A differential master-slave toggle flip-flop in which the slave is written through gates only:
- Clock: PHB = NAND(CK, RF), PH = not PHB. RF low (reset) holds PH low, i.e. master open and
  slave holding, so the reset needs no fight with a running clock.
- Reset synchroniser (RF, RSTB taken at a falling edge of CK), two static complex gates
  with their own inverters, both cleared by RSTB without the clock:
  - stage A, B = not(RSTB and (CK or BN)), BN = not B (MNA1 to MNA3, MPA1 to MPA3, MPA4/MNA4):
    RSTB low sets B = 1 at once; with RSTB high, B falls while CK is high and then holds 0
    (BN in both networks) until RSTB falls; while CK is low B holds its level.
  - stage R, RF = not(B or (CK and RFB)), RFB = not RF (MNB1 to MNB3, MPB1 to MPB3,
    MPB4/MNB4): B = 1 clears RF at once; with B = 0, RF rises while CK is low, one gate
    after CK's fall, and holds while CK is high.
  So RF rises only while CK is low, in the low phase after the high phase in which B saw
  RSTB high, and PHB = NAND(CK, RF) first falls at a rising edge of CK. A release while CK
  is high can no longer open PH in mid-cycle (failure note "div2: a release from reset
  while CK was high made a short pulse on E and O"). A release near CK's falling
  edge leaves B's loop to settle during the low phase that follows: the synchroniser's
  one window, away from the rising edges that carry the timing. RSTB falling sets B, clears
  RF and raises PHB three gates later (MPR acts at once).
- Master, open while PH is low: nmos passes MNW1 (O to M) and MNW2 (E to MB), gate PHB, write
  a plain, always-on cross-coupled pair MPK1/MNK1/MPK2/MNK2. The write is differential: the
  side pulled low through a pass and an output inverter's nmos overcomes an nfin=1 pmos, and
  the pair itself restores the other side to vdd. The pass is nmos only, gated by PHB (one gate after
  CK): it shuts at CK's rise as the slave's header opens, and the slave's footer opens one
  gate later with PH; the loop from the slave through an output and a pass back to the master
  is several gates long, so the toggle cannot race through while both are switching.
- Slave writers, on while PH is high: clocked inverters M to SB and MB to S with a shared header
  MPH1 (gate PHB) and footer MNF1 (gate PH). M and MB are complementary and full swing at all
  times, so the shared header and footer never join S to SB.
- Slave keeper, on while PH is low: cross-coupled MPK3/MNK3/MPK4/MNK4 with header MPH2 (gate PH)
  and footer MNF2 (gate PHB).
- Outputs: E = not SB, O = not S. Toggle feedback: M from O, MB from E.
- Reset: MPR, gate RSTB, pulls SB high, so S = 0, E = 0, O = 1; MPRD (gate at VDD, always off)
  gives S the same drain.
- MPD/MND, an nfin=1 inverter on O, copy div4's clock input, which loads E only.
- Every node is driven in both clock phases (static): the master by its pair, the slave by its
  writers (PH high) or its keeper (PH low). It holds at any clock rate, including a stopped
  clock.

## Sizes and why
| Devices | nfin | Reason |
|---|---|---|
| MPC1 / MNC1, MNC2 (NAND) | 3 / 4 | PHB drives the passes, the writer header, the keeper footer and the PH inverter (15 fins of gate). With 2 / 3 a 15 ps CK low time at ss gave PHB only 0.5 V and no toggle; 3 / 4 brings the narrowest CK high and low times at ss to 12 and 14 ps. |
| MPC2 (NAND, gate RF) | 1 | On only in reset, where it holds PHB high while CK is high (MNC2 off); nfin=1 takes 2 fins off RF's load and PHB's drain. |
| MPC3, MNC3 (PH) | 3 | A fast PH narrows the time between PHB and PH, which sets how much the slave's pull-down (footer on PH) starts after its pull-up (header on PHB). |
| MNW1, MNW2 (master passes) | 2 | With nfin=3 the master's charge, dumped into E and O when it opens, made a 145 mV bump on the resting output at tt; nfin=2 with stronger output inverters brings it under 100 mV, and the master still writes in a 14 ps CK low at ss. |
| MPK1, MNK1, MPK2, MNK2 (master pair) | 1 | The weakest keeper, so that the passes overwrite it. |
| MPH1 / MNF1 (writer header / footer) | 3 / 7 | The footer's gate PH comes one inverter after PHB; a wide footer makes the slave's falling node as fast as its rising one, so E and O rise and fall with equal delay. |
| MPW3, MPW4 / MNW3, MNW4 (writers) | 3 / 2 | Set with the footer for equal rising and falling delays at tt, ss and ff. |
| MPH2, MNF2 / keeper pair | 2 / 1 | The keeper only holds; it is off while the writers act. |
| MPE, MPO / MNE, MNO (outputs) | 4 / 3 | Each drives a line's input (the coarse section's nfin=1 inverter) and wire, E also div4's clock input. 4 / 3 balanced rise and fall with the load first planned, a line's NAND2 input of nfin=3; with the real load see the open points. |
| MPR, MPRD | 2 | At nfin=1, E was still 0.46 V 100 ps after RSTB fell at ss: the reset pmos fights the keeper's nmos and footer in series. nfin=2 wins within that time. |
| MPD, MND | 1 | A copy of div4's clock inverter: equal loads on E and O. |

## Measured figures (schematic, pre-layout)
Deck `benches/cells/div2_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_tb_CORNER benches/cells/div2_tb.sp`
for CORNER = tt (the cells of commit 4c3c33e, with the reset synchroniser, junction areas
included; about 19 minutes on one thread, most of it in the four coarse sections' 1,608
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
| CK to E rising, 4.8 GHz 20% (ck_e_rise_ps_48_20) | 27.43 | not run | not run |
| CK to E falling (ck_e_fall_ps_48_20) | 27.49 | not run | not run |
| CK to O rising (ck_o_rise_ps_48_20) | 27.43 | not run | not run |
| CK to O falling (ck_o_fall_ps_48_20) | 27.49 | not run | not run |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | -0.06 | not run | not run |
| Skew E falling - O rising (skew_efall_orise_ps_48_20) | 0.06 | not run | not run |
| E duty (%) (e_duty_pct_48_20) | 50.01 | not run | not run |
| O duty (%) (o_duty_pct_48_20) | 50.01 | not run | not run |
| 4.8 GHz 80%: CK to E rising (ck_e_rise_ps_48_80) | 26.15 | not run | not run |
| 4.8 GHz 80%: CK to E falling (ck_e_fall_ps_48_80) | 26.15 | not run | not run |
| E duty at 80% input duty (%) (e_duty_pct_48_80) | 50.00 | not run | not run |
| 3.2 GHz 20%: CK to E rising (ck_e_rise_ps_32_20) | 27.50 | not run | not run |
| 3.2 GHz 20%: CK to E falling (ck_e_fall_ps_32_20) | 27.59 | not run | not run |
| 3.2 GHz 80%: CK to E rising (ck_e_rise_ps_32_80) | 26.97 | not run | not run |
| 3.2 GHz 80%: CK to E falling (ck_e_fall_ps_32_80) | 26.97 | not run | not run |
| E period error over one E cycle (e_period_err_ps_48_20) | 0.000 | not run | not run |
| Bump on resting E, low (mV) (e_bump_low_mv_48_20) | 92 | not run | not run |
| Dip on resting E, high (mV) (e_dip_high_mv_48_20) | 61 | not run | not run |
| Power at 4.8 GHz, 20% (uW) (div2_power_uw_48_20) | 16.41 | not run | not run |
| Power at 4.8 GHz, 80% (uW) (div2_power_uw_48_80) | 15.82 | not run | not run |
| Reset with the clock running: max E, second window (mV) (e_max_rst1_48_20) | 0.70 | not run | not run |
| min O, second window (V) (o_min_rst1_48_20) | 0.6998 | not run | not run |
| CK high 9 ps toggles (toggle_w9) | 0 | not run | not run |
| CK high 10 ps (toggle_w10) | 0 | not run | not run |
| CK high 11 ps (toggle_w11) | 0 | not run | not run |
| CK high 12 ps (toggle_w12) | 0 | not run | not run |
| CK high 13 ps (toggle_w13) | 0 | not run | not run |
| CK high 14 ps (toggle_w14) | 0 | not run | not run |
| CK low 10 ps toggles (toggle_l10) | 0 | not run | not run |
| CK low 14 ps (toggle_l14) | 1 | not run | not run |
| CK low 18 ps (toggle_l18) | 1 | not run | not run |

What the reset synchroniser moved at tt (before: the cell of commit 837b839, 32 transistors,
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
for CORNER = tt, ss, ff (the cells of commit 4c3c33e; about 7 minutes of one core at tt).
Sixteen copies, each the real receiver from a full-swing differential 4.8 GHz input (15 ps
edges, 100 ohm x rfac, 20 fF x cfac a pin), div2 with copies of a line's input devices on E
and O, div4 on E with its kit INVx1 on Q, one RSTB (200 ohm, 20 ps edges) for div2 and div4
rising at k/8 of a period after CK's rising crossing (k = 0..7, the phases within 0.03 of
k/8: rel_phase_*), at 20% and 80% input duty. Shortest pulse after the release over the 7
high and 6 low pulses of E (O likewise) and the first three of Q; the same at all eight
phases within 0.005 ps at each corner and duty (ps):

| Figure (bench names) | tt | ss | ff |
|---|---|---|---|
| E, 20% duty (min_e_pulse_ps_d20) | 207.69 | 207.16 | 207.58 |
| E, 80% duty (min_e_pulse_ps_d80) | 206.35 | 204.85 | 206.95 |
| O, 20% duty (min_o_pulse_ps_d20) | 207.36 | 206.20 | 207.91 |
| O, 80% duty (min_o_pulse_ps_d80) | 206.08 | 202.70 | 207.34 |
| Q (CLK8), 20% / 80% duty (min_q_pulse_ps_d20, _d80) | 821.67 / 821.66 | 818.86 / 818.86 | 823.84 / 823.84 |
| Largest move of E, O or Q before its first clock edge, mV (*_runt_mv_*) | 2.6 | 1.9 | 3.0 |
| Checks failed of 96 (release_fails; limits T - 2 ps for E and O, 750 ps for Q, vdd/4) | 8 | 24 | 0 |

The failed checks are all the first pulse after the release (the open point below). The
earlier cell on the same deck (build/run/div2_reset_before_tt, _ss, _ff, the cells of
837b839) gave 77.0 / 76.8 ps on E / O at tt, 76.8 / 74.4 ps at ss and 76.7 / 77.1 ps at ff at
80% duty (k = 5), and 181.8 / 175.5 ps at tt and 181.3 / 181.6 ps at ff at 20% (k = 1);
release_fails 21, 23 and 18:
failure note "div2: a release from reset while CK was high made a short pulse on E and O".
Cell timing of the synchroniser at ss, 80% duty (`benches/cells/div2_reset_rf_tb.sp`,
build/run/div2_reset_rf_ss): RF crosses mid-swing 11.7 ps and 90% 32.1 ps after CK's falling
crossing in a 42.9 ps low phase; the first PHB fall after the release comes 9.32 ps after
CK's rise, the next 9.16 ps.

## Limits and open points
- When the master opens (CK falling), its nodes share charge with E and O through the passes:
  a resting output moves by up to 98 mV (ff). The bump comes after CK's falling edge, about 14 ps
  or more after E's crossing at 20% input duty (ss, the closest case) and later at any wider duty,
  so it does not touch E's or O's timing edges, and it stays far from a NAND input's threshold.
  A line's first stage should still be checked with it.
- RSTB is asynchronous to CK; the synchroniser takes it at a falling edge of CK. A release
  within stage A's settling time of a falling edge leaves B's loop to resolve during the low
  phase that follows; RF then has the rest of that phase to rise (42.9 ps at ss, 80% input
  duty, of which RF's rise takes 32 ps to 90%). Not checked: releases between the eight phases
  of the reset bench, nearer a falling edge than 1/8 of a period.
- The first edge of E and O after a release is late by up to 5.6 ps (O at ss, 80% input
  duty): in reset PH is low, the master open holds the toggled value, and the slave writers
  it turns on let the shared header and footer nodes (HW, FW) drift to the levels of the
  nodes those writers must flip (ss, 80% duty, div2_reset_rf_tb: HW 50 mV and FW 598 mV at
  the first rising edge against 266 and 289 mV at the next; CK to E's rise 37.4 against
  33.0 ps, CK to O's fall 38.7 against 33.9 ps). The first pulse after the release is thus short of T by
  that much (table below); every later pulse is T within the rise/fall mismatch. The earlier
  cell did the same. A reset that leaves PH high, the master held at the reset state and RF
  taken at a rising edge would make the first low phase an ordinary one; not made.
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
  E's high and low pulses alternate 207.16 and 209.50 ps at 20% input duty and 207.44 and
  209.23 ps at 80% (a rising-to-falling delay difference of 1.2 and 0.9 ps), more than the
  0.5 ps the sizes were set for; at tt they alternate within 0.11 ps and at ff within 0.63 ps.
  The earlier cell was not run at ss on this bench, and div2_tb at ss was not run.
- Random jitter of E and O is not estimated here (bench rj).
