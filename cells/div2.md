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

RSTB low (asynchronous, with the clock running) gives E = 0, O = 1.

## Topology (32 transistors)
A differential master-slave toggle flip-flop in which the slave is written through gates only:
- Clock: PHB = NAND(CK, RSTB), PH = not PHB. RSTB low holds PH low, i.e. master open and slave
  holding, so the reset needs no fight with a running clock.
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
| MPC1, MPC2 / MNC1, MNC2 (NAND) | 3 / 4 | PHB drives the passes, the writer header, the keeper footer and the PH inverter (15 fins of gate). With 2 / 3 a 15 ps CK low time at ss gave PHB only 0.5 V and no toggle; 3 / 4 brings the narrowest CK high and low times at ss to 12 and 14 ps. |
| MPC3, MNC3 (PH) | 3 | A fast PH narrows the time between PHB and PH, which sets how much the slave's pull-down (footer on PH) starts after its pull-up (header on PHB). |
| MNW1, MNW2 (master passes) | 2 | With nfin=3 the master's charge, dumped into E and O when it opens, made a 145 mV bump on the resting output at tt; nfin=2 with stronger output inverters brings it under 100 mV, and the master still writes in a 14 ps CK low at ss. |
| MPK1, MNK1, MPK2, MNK2 (master pair) | 1 | The weakest keeper, so that the passes overwrite it. |
| MPH1 / MNF1 (writer header / footer) | 3 / 7 | The footer's gate PH comes one inverter after PHB; a wide footer makes the slave's falling node as fast as its rising one, so E and O rise and fall with equal delay. |
| MPW3, MPW4 / MNW3, MNW4 (writers) | 3 / 2 | Set with the footer for equal rising and falling delays at tt, ss and ff. |
| MPH2, MNF2 / keeper pair | 2 / 1 | The keeper only holds; it is off while the writers act. |
| MPE, MPO / MNE, MNO (outputs) | 4 / 3 | Each drives a line's NAND2 input (nfin=3) and wire, E also div4's clock inverter; 4 / 3 balances rise and fall with that load. |
| MPR, MPRD | 2 | At nfin=1, E was still 0.46 V 100 ps after RSTB fell at ss: the reset pmos fights the keeper's nmos and footer in series. nfin=2 wins within that time. |
| MPD, MND | 1 | A copy of div4's clock inverter: equal loads on E and O. |

## Measured figures (schematic, pre-layout)
Deck `benches/cells/div2_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_tb_CORNER benches/cells/div2_tb.sp`
for CORNER = tt, ss, ff. CK comes from the real receiver (full-swing differential input, 15 ps
edges, 100 ohm x rfac a side, the phase detector's input devices on the pins). E drives a copy
of a line's NAND2 input (nfin=3) and the real div4 (whose Q drives a kit INVx1); O drives a
copy of a line's NAND2 input. Delays run from CK's rising vdd/2 crossing at div2's pin to E's
or O's vdd/2 crossing. E rises and O falls at one CK edge; E falls and O rises at the next.

| Figure (div2_tb.sp name, 4.8 GHz 20% duty unless stated) | tt | ss | ff |
|---|---|---|---|
| CK to E rising (ck_e_rise_ps_48_20) | 20.39 ps | 26.40 ps | 16.81 ps |
| CK to E falling (ck_e_fall_ps_48_20) | 20.03 ps | 26.64 ps | 16.35 ps |
| CK to O rising (ck_o_rise_ps_48_20) | 20.38 ps | 26.39 ps | 16.81 ps |
| CK to O falling (ck_o_fall_ps_48_20) | 20.03 ps | 26.65 ps | 16.35 ps |
| Skew E rising - O falling, same CK edge (skew_erise_ofall_ps_48_20) | +0.36 ps | -0.25 ps | +0.47 ps |
| Skew E falling - O rising, same CK edge (skew_efall_orise_ps_48_20) | -0.35 ps | +0.26 ps | -0.46 ps |
| E duty / O duty (e_duty_pct_48_20, o_duty_pct_48_20) | 49.91 / 49.92 % | 50.06 / 50.06 % | 49.89 / 49.89 % |
| Same at 80% duty: CK to E rising / falling (ck_e_*_ps_48_80) | 20.11 / 19.70 ps | 25.62 / 25.74 ps | 16.66 / 16.17 ps |
| E duty at 80% input duty (e_duty_pct_48_80) | 49.90 % | 50.03 % | 49.88 % |
| 3.2 GHz, 20% duty: CK to E rising / falling (ck_e_*_ps_32_20) | 20.42 / 20.07 ps | 26.45 / 26.71 ps | 16.84 / 16.37 ps |
| 3.2 GHz, 80% duty: CK to E rising / falling (ck_e_*_ps_32_80) | 20.26 / 19.88 ps | 26.09 / 26.29 ps | 16.74 / 16.25 ps |
| E duty at 3.2 GHz, 20% / 80% (e_duty_pct_32_*) | 49.95 / 49.94 % | 50.04 / 50.03 % | 49.93 / 49.92 % |
| E period error over one E cycle, every case (e_period_err_ps_*) | within 0.005 ps | same | same |
| E 20-80% rise / 80-20% fall (e_tr20_80_48_20, e_tf80_20_48_20) | 3.6 / 4.3 ps | 5.0 / 5.8 ps | 3.0 / 3.6 ps |
| O 20-80% rise / 80-20% fall (o_tr20_80_48_20, o_tf80_20_48_20) | 3.7 / 4.4 ps | 5.1 / 5.8 ps | 3.0 / 3.7 ps |
| Bump on resting E (low) / dip on resting E (high) when the master opens (e_bump_low_mv, e_dip_high_mv, 48_20) | 88 / 59 mV | 82 / 58 mV | 98 / 64 mV |
| Power at 4.8 GHz, 20% / 80% duty (div2_power_uw_48_*) | 12.2 / 12.1 uW | 10.3 / 10.1 uW | 15.2 / 15.1 uW |
| Reset with the clock running: max E / min O, both reset windows, all four copies (e_max_rst*, o_min_rst*) | 1.1 mV / 0.6996 V | 0.9 mV / 0.6644 V | 1.5 mV / 0.7346 V |
| Narrowest CK high time that toggles, 4.8 GHz, 6 ps edges (toggle_w9 ... toggle_w20) | 10 ps (9 fails) | 12 ps (11 fails) | 9 ps or less |
| Narrowest CK low time that toggles (toggle_l10 ... toggle_l25) | 14 ps (10 fails) | 14 ps (10 fails) | 10 ps or less |

The receiver's output in the same runs is high for 41.1 ps (tt), 40.7 ps (ss) and 41.4 ps (ff)
at 20% duty and low for 41.4, 41.5 and 41.2 ps at 80% duty (rcv_tb.sp): about three times the
narrowest pulse div2 needs at ss. The second reset window starts 100 ps after RSTB falls, so
E = 0 and O = 1 are reached within 100 ps of RSTB at every corner.

Worst rising-falling mismatch of one output is 0.47 ps (ff), i.e. a duty error of 0.11% of
E's period; E and O track each other within 0.01 ps on like edges.

## Limits and open points
- When the master opens (CK falling), its nodes share charge with E and O through the passes:
  a resting output moves by up to 98 mV (ff). The bump comes after CK's falling edge, about 14 ps
  or more after E's crossing at 20% input duty (ss, the closest case) and later at any wider duty,
  so it does not touch E's or O's timing edges, and it stays far from a NAND input's threshold.
  A line's first stage should still be checked with it.
- RSTB is asynchronous to CK. If it rises while CK is high, PH rises with RSTB and the first E
  edge follows RSTB instead of a CK edge; a release within a few ps of a CK edge can make a
  short PH pulse. The loop does not care which input edge E starts on, but the logic should
  release RSTB and then wait a few CLK8 cycles before it trusts the detectors.
- The bench loads E and O with a NAND2 input of nfin=3, the line's first stage as first
  planned. The coarse cell as it now stands presents an nfin=1 inverter instead. One run of a
  copy of div2_tb.sp with that lighter load (copies a and b only, build/run/div2_lightload_*,
  not kept as a bench) gave CK to E rising / falling of 19.74 / 19.27 ps (tt), 25.58 / 25.66 ps
  (ss) and 16.26 / 15.68 ps (ff): the rising-falling mismatch grows to 0.58 ps at ff. If the
  line's input stays that light, the output inverters can be re-balanced.
- Random jitter of E and O is not estimated here (bench rj).
