# div4: static divide-by-4, the controller clock

## What it does
`div4 CK RSTB Q VDD VSS` divides its clock by four with a 50% duty. Driven by div2's E (half
the input rate), Q is CLK8, the input clock divided by 8, on which the controllers run
("Architecture and the contracts between blocks", the logic's timing). RSTB low
(asynchronous) gives Q = 0. Q's timing is not in any loop: it only has to be a clean clock
for the logic at every corner, and the cell must load E lightly, because E is a timing path.

## Topology (46 transistors)
- Clock buffer: CB = not CK, C = not CB. E sees one nfin=1 inverter (2 fins of gate); the
  pass gates see a local, buffered clock.
- Two positive-edge master-slave flip-flops with pass-gate latches and static feedback
  (flip-flop k: master A, B; slave C, D):
  pass gate (open while CK is low) from the input to A; B = NAND(A, RSTB); F = not B back to A
  through a pass gate open while CK is high; a pass gate open while CK is high from B to C;
  D = NAND(C, RSTB); EB = not D back to C through a pass gate open while CK is low.
  D is the stored bit. RSTB low forces B = D = 1 in both flip-flops whatever the clock does,
  with no contention (the NAND outputs are forced, and A and C only follow them).
- Johnson counter: flip-flop 1 takes EB2 (= not D2), flip-flop 2 takes D1, so (D1, D2) steps
  11, 01, 00, 10 and D2 is a 50% clock at CK/4. There is no illegal state to get stuck in
  with two bits.
- Q = not D2 through an nfin=2 inverter, so Q = 0 in reset; after RSTB rises, Q rises on the
  second rising edge of CK.
- Every driven net carries `{cwire}`.

## Sizes and why
All flip-flop devices and both clock inverters are nfin=1: at 2.4 GHz the flip-flops have
far more time than they need (the cell still divides at 7.2 GHz, below), and nfin=1 keeps
E's load and the power low. The output inverter is nfin=2 to drive the controller's clock
input (a kit INVx1, nfin=3 devices) with clean edges.

## Measured figures (schematic, pre-layout)
Deck `benches/cells/div4_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div4_tb_CORNER benches/cells/div4_tb.sp`
for CORNER = tt, ss, ff. Copies a and b run the real chain: full-swing differential input at
4.8 GHz (a) or 3.2 GHz (b), 50% duty, 15 ps edges, 100 ohm x rfac a side, the phase
detector's input devices on the pins, then rcv, div2 (E and O each with a copy of a line's
NAND2 input), and div4 on E; Q drives a kit INVx1_ASAP7_75t_L. Copies c and d drive CK
straight from a pulse source (6 ps edges, 100 ohm) at 4.8 and 7.2 GHz. Delays run from E's
rising vdd/2 crossing to Q's.

| Figure (div4_tb.sp name) | tt | ss | ff |
|---|---|---|---|
| CK (E) to Q rising, 4.8 GHz input (ck_q_rise_ps_48) | 34.7 ps | 45.9 ps | 28.2 ps |
| CK (E) to Q falling, 4.8 GHz input (ck_q_fall_ps_48) | 36.5 ps | 48.3 ps | 29.4 ps |
| Q duty, 4.8 / 3.2 GHz input (q_duty_pct_48, q_duty_pct_32) | 50.11 / 50.07 % | 50.15 / 50.10 % | 50.07 / 50.05 % |
| Q period error (8 input periods expected), 4.8 / 3.2 GHz (q_period_err_ps_*) | 0.00 / 0.00 ps | 0.00 / 0.00 ps | 0.03 / 0.00 ps |
| Power at 4.8 GHz input, own supply (div4_power_uw_48) | 2.88 uW | 2.47 uW | 3.38 uW |
| Q in reset with the clock running, both windows (q_max_rst0_*, q_max_rst1_*) | under 3 uV | under 30 uV | under 4 uV |
| First Q rise after RSTB rises at 0.51 ns, 4.8 GHz input (q_first_rise_ns_48) | 1.01 ns | 1.04 ns | 1.00 ns |
| Q rising edges in 16 CK cycles, CK at 4.8 / 7.2 GHz direct (q_rises_in_16_ck_cycles_*) | 4 / 4 | 4 / 4 | 4 / 4 |

## Limits and open points
- Q's delay from E (35 ps at tt) is not matched to anything; the logic samples the detectors
  at CLK8's rise, long after they settle.
- RSTB is asynchronous; with two flip-flops reset together the counter always starts from 11.
