# div4: static divide-by-4, the controller clock

## What it does
`div4 CK RSTB Q VDD VSS` divides its clock by four, with a duty near 50%. Driven by div2's E (half
the input rate), Q is CLK8, the input clock divided by 8, on which the controllers run
("Architecture and the contracts between blocks", the logic's timing). RSTB low
(asynchronous) gives Q = 0. Q's timing is not in any loop: it only has to be a clean clock
for the logic at every corner, and the cell must load E lightly, because E is a timing path.

## Topology (46 transistors)
- Clock buffer: CB = not CK, C = not CB. E sees one nfin=1 inverter (2 fins of gate); the
  pass gates see a local, buffered clock.
- Two positive-edge master-slave flip-flops with pass-gate latches and static feedback
  (flip-flop k: master A, B; slave C, D):
  - master: pass gate (open while CK is low) from the input to A; B = NAND(A, RSTB);
    F = not B back to A through a pass gate open while CK is high;
  - slave: a pass gate open while CK is high from B to C; D = not C; EB = NAND(D, RSTB) back
    to C through a pass gate open while CK is low.
  D is the stored bit.
- Reset, consistent at any phase of the clock: RSTB low forces B = 1 and EB = 1, the two
  nodes that drive C, so C = 1 whichever pass gate is open (B's while CK is high, EB's while
  it is low) and D = not C = 0. With CK high the master holds A = F = not B = 0, which gives
  B = 1 again when RSTB rises; with CK low A follows the input, as a master does. Every node
  then agrees with the forced ones, so the release itself changes nothing: the first change
  after it is the slave taking B at a rising edge of CK. There is no contention (the NAND
  outputs are forced, and A and C only follow them). The earlier cell forced the slave's
  output D = NAND(C, RSTB) to 1 while an open slave held C = B = 1, so D fell when RSTB
  rose with CK high and Q rose off any clock edge (failure note "div4: a release from reset
  while CK was high made Q rise off the clock").
- Johnson counter: flip-flop 1 takes EB2 (= not D2), flip-flop 2 takes D1, so (D1, D2) steps
  00, 10, 11, 01 and D2 is a 50% clock at CK/4. There is no illegal state to get stuck in
  with two bits.
- Q = not EB2 (= D2) through an nfin=2 inverter, so Q = 0 in reset; after RSTB rises, Q
  rises on the second rising edge of CK, at any phase of the release.
- Every driven net carries `{cwire}`.

## Sizes and why
All flip-flop devices and both clock inverters are nfin=1: at 2.4 GHz the flip-flops have
far more time than they need (the cell still divides at 7.2 GHz, below), and nfin=1 keeps
E's load and the power low. The output inverter is nfin=2 to drive the controller's clock
input (a kit INVx1, nfin=3 devices) with clean edges. Q's rising edge comes through EB2's
NAND pulling down through two nfin=1 devices, 12 ps later than its falling edge at tt
(duty 49.3%); only the rising edge clocks the logic, so the NAND stays at nfin=1.

## Measured figures (schematic, pre-layout, with junction areas)
Deck `benches/cells/div4_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div4_tb_CORNER benches/cells/div4_tb.sp`
for CORNER = tt, ss, ff (about 340 s of CPU a corner). Copies a and b run the real chain:
full-swing differential input at 4.8 GHz (a) or 3.2 GHz (b), 50% duty, 15 ps edges,
100 ohm x rfac a side, the phase detector's input devices on the pins, then rcv, div2 (E
and O each with a copy of a line's NAND2 input), and div4 on E; Q drives a kit
INVx1_ASAP7_75t_L. Copies c and d drive CK straight from a pulse source (6 ps edges,
100 ohm) at 4.8 and 7.2 GHz. Copies e0 to e7 share one CK at 2.4 GHz (15 ps edges, 100 ohm)
and release RSTB at k/8 of a period after CK's rising crossing: k = 0 at the rising edge,
1 to 3 while CK is high, 4 at the falling edge, 5 to 7 while it is low. Delays run from E's
(or CK's) rising vdd/2 crossing to Q's.

| Figure (div4_tb.sp name) | tt | ss | ff |
|---|---|---|---|
| CK (E) to Q rising, 4.8 GHz input (ck_q_rise_ps_48) | 56.7 ps | 76.2 ps | 44.5 ps |
| CK (E) to Q falling, 4.8 GHz input (ck_q_fall_ps_48) | 45.0 ps | 61.7 ps | 35.0 ps |
| Q duty, 4.8 / 3.2 GHz input (q_duty_pct_48, q_duty_pct_32) | 49.30 / 49.53 % | 49.13 / 49.42 % | 49.43 / 49.62 % |
| Q period error (8 input periods expected), 4.8 / 3.2 GHz (q_period_err_ps_*) | 0.00 / 0.00 ps | 0.00 / 0.00 ps | 0.00 / 0.00 ps |
| Power at 4.8 GHz input, own supply (div4_power_uw_48) | 3.83 uW | 3.33 uW | 4.59 uW |
| Q in reset with the clock running, both windows (q_max_rst0_*, q_max_rst1_*) | under 60 uV | under 0.9 mV | under 4 uV |
| First Q rise after RSTB rises at 0.51 ns, 4.8 GHz input (q_first_rise_ns_48) | 1.05 ns | 1.08 ns | 1.03 ns |
| Q rising edges in 16 CK cycles, CK at 4.8 / 7.2 GHz direct (q_rises_in_16_ck_cycles_*) | 4 / 4 | 4 / 4 | 4 / 4 |
| Release at 8 phases: worst shift of Q's first rising or falling edge from its next one's clock-to-Q delay (q_release_dev_ps) | 0.001 ps | 0.001 ps | 0.002 ps |
| Release at 8 phases: Q's highest level before the edge that makes its first rise (q_release_glitch_mv) | 1.1 mV | 1.3 mV | 1.4 mV |
| Release at 8 phases: rising edges of CK from the release to Q's first rise (q_release_edges_0..7) | 2 at every phase | 2 at every phase | 2 at every phase |

The same deck on the earlier schematic at tt (run folder build/run/div4_tb_before_tt):
clock to Q 43.6 ps rising and 44.8 ps falling, duty 50.07%, power 3.68 uW; released while
CK was high (k = 1, 2, 3), Q's first rise came 33, 85 and 137 ps off its clock-to-Q delay
with no clock edge before it (q_release_edges 0), and released at an edge (k = 0, 4) it
came one clock edge early, after an 87 mV bump at k = 4. The consistent reset costs Q's
rising edge 13 ps at tt and 4% of the power (3.83 against 3.68 uW), with the same 46
transistors.

Released together with div2 (deck `benches/cells/div2_reset_tb.sp`, the cells of commit
4c3c33e, run folders build/run/div2_reset_tt, _ss, _ff; the cell page of div2, "Release from
reset"): one RSTB for div2 and div4 rising at eight phases of the 4.8 GHz input at 20% and 80%
duty, div4 clocked by the real E. Q's shortest pulse over its first high, low and high
pulses after the release is 821.7 ps at tt, 818.9 ps at ss and 823.8 ps at ff at every
phase and both duties (min_q_pulse_ps_*; 8 T = 1,666.7 ps), and Q moves at most 0.84 mV
before the edge of E that makes its first rise (q_runt_mv_*). Those figures are of the cells
of 4c3c33e. div2 now takes RSTB through a synchroniser on CKB, so its master first opens at a
falling edge of CK after the release and E's first rise comes at the rising edge after that:
on div2's cells of commit c783ef9 E's first edge comes 264 ps (tt), 272 ps (ss) and 258 ps
(ff) after RSTB at the earliest (div2's page, "Release from reset"), and Q's pulses in the
same deck are unchanged (821.66 / 818.85 / 823.84 ps). div4's release thus falls well away
from the edge of E that it sees first.

## Limits and open points
- Q's delay from E (57 ps rising at tt) is not matched to anything; the logic samples the
  detectors at CLK8's rise, long after they settle. The logic's timing of CLK8 against
  the detectors takes this delay (t_div4): it grew by 13 ps with the consistent reset.
- RSTB is asynchronous; with two flip-flops reset together the counter always starts from
  00. A release within a flip-flop's recovery time of a rising edge of CK may count that
  edge or not, but Q still changes only a clock-to-Q delay after an edge (k = 0 shows a
  release at the edge itself). Not checked: releases between the eight phases.
