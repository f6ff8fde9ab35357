# coarse: the NAND coarse section of a Tadlo delay line

Ports, in order: `IN C0 C1 ... C23 TA TB VDD VSS` (NC = 24 taps). 402 transistors
(`nmos_lvt` / `pmos_lvt`, l = 20 nm), 172 `{cwire}` net loads, and no ideal passive.
Every figure here is from the schematic (pre-layout), made by `benches/cells/coarse_tb.sp`.

## What it does
Tap k is IN delayed by k identical non-inverting stages (k = 0 .. 23). Ck = 1 puts tap k
on TA when k is even and on TB when k is odd; TA and TB are non-inverting copies of the
selected taps. The controller sets one even and one odd bit on adjacent taps, and in the
zig-zag of "Architecture and the contracts between blocks" (Line codes) the output that
changes tap is the one with no weight in the mixer. Tap 0 is IN through the same input
stage and the same selection path as every other tap, so all taps see equal selection
delay. This is the NAND coarse line of Section 3.2 of "A Design of a Dual Delay Line DLL
with Wide Input Duty Cycle Range" (its Figure 8: NAND gates, switched by the decoded
code, ahead of the phase mixer), with the two taps that the mixer needs taken out at once.

## Topology
Schematic rows: 0 to 23 hold stage j and tap j's NAND2, row 24 the end dummy, rows 26 to
37 the collecting gates (even side 26 to 31, odd side 32 to 37), then the wire loads.

**Chain.** Stage j is two identical nfin=1 inverters,
IN (j = 0) or T(j-1) -> Mj -> Tj. A stage is non-inverting, and because Mj and Tj carry
identical loads, the rising delay of a stage (first gate falling, second rising) and the
falling delay (first rising, second falling) are the same sum: rise equals fall by
construction, whatever the NMOS/PMOS ratio and the corner.
- Tj carries: the next stage's inverter (N1, P1), the tap NAND2's tap input (N1, P1), and
  MCT, an NMOS gate capacitor of nfin=9 (drain, source and body on VSS).
- Mj carries: the second inverter (N1, P1), MCM, an NMOS gate capacitor of nfin=10 (9 + the
  NAND2's NMOS), and MDM, a PMOS gate of nfin=1 on VDD (the copy of the NAND2's PMOS).
- Row 24 is an end dummy: one more inverter pair with its mid node loaded as every Mj, so
  T23 sees the same next stage as every other tap. It has no NAND.

A stage of two inverters instead of two NAND2s with a tied input: a tied NAND2 is an
inverter with a series device that adds resistance and an inner node and doubles the
transistors. The NAND function is used where it does work, in the selection.

**Why gate capacitors load the stage.** The span needs at least 20 ps a stage at ff
(0.735 V, 0 C): 23 stages for 460 ps. An nfin=1 inverter driving the next one and a
one-fin gate load takes about 6 ps at tt (an exploratory six-inverter chain, deck not
kept). A stage must stay two identical gates, so the delay was added as load, either an
ideal capacitor scaled by `{cfac}` or device gates. The same exploratory chain gave, per
gate, 20.2 ps at tt and 12.6 ps at ff with 1 fF times `{cfac}` on each node (ratio 0.63:
ff is fast and has cfac = 0.8), against 10.6 ps and 8.8 ps with 4 + 4 fins of gate
capacitance (ratio 0.83). With ideal capacitors, holding 20 ps at ff would put the stage
near 32 ps at tt, with about a quarter more charge per node and a coarser fine step. Gate
capacitors track the process as the drivers do, carry no passive spread, need no ideal
element, and make the copy of the tap's load on Mj exact. They cost three single devices
a stage (74 in all, with the end dummy's two); the simulation cost goes with the number
of devices, not of fins. Measured: 25.29 ps at tt, 21.24 ps at ff 0 C (ratio 0.84).

**Selection: NAND2 - NAND3 - NOR2 - NAND2, the same depth for every tap.**
- A(k) = NAND2(Tk, Ck): tap on the bottom NMOS (nfin 1), code on the top NMOS (nfin 2),
  PMOS nfin 1 each. An unselected tap (Ck = 0) holds A(k) high: it cannot reach TA/TB.
- BE0..BE3 / BO0..BO3 = NAND3 of three same-parity A's (taps 0,2,4 | 6,8,10 | ... and
  1,3,5 | ...): the selected tap, non-inverted; 0 for a group with no selected tap.
- DE0, DE1 / DO0, DO1 = NOR2 of two groups; TA / TB = NAND2 of the two NOR outputs.
- The NAND3, NOR2 and output NAND2 are symmetric: the series network is repeated once for
  each input and rotated, so every input sits once at every stack position. With plain
  stacks, the selection delay moved by about 9 ps from tap to tap with the stack
  position (see the failure note "coarse: uneven tap steps from stack positions").

## Sizes and why
| Devices | Size | Reason |
|---|---|---|
| Chain inverters MP1/MN1, MP2/MN2 | nfin 1 | Smallest drive: the least charge for the needed delay; IN loads the divider with one nfin=1 pair |
| MCT (on Tj) / MCM (on Mj) | nfin 9 / 10 | Set the stage at 25.3 ps at tt so that ff 0 C keeps 21.2 ps, 6% above 20 ps; MCM = MCT + the NAND2's NMOS fin |
| MDM (on Mj) | PMOS nfin 1 | Copy of the NAND2's PMOS on Tj, so Mj and Tj are equal |
| NAND2 tap devices MNA / MPA | nfin 1 / 1 | Least load on the tap; they are part of Tj's load |
| NAND2 code devices MNC / MPC | nfin 2 / 1 | MNC 2 speeds the series pull-down (rising path) without loading the tap |
| NAND3 PMOS / NMOS stacks | nfin 2 / 1 (3 stacks) | PMOS 2: its rise also charges the stacks' inner nodes |
| NOR2 NMOS / PMOS stacks | nfin 2 / 2 (2 stacks) | Balance the NOR's fall, which also discharges its stacks' inner nodes |
| Output NAND2 PMOS / NMOS stacks | nfin 5 / 3 (2 stacks) | Drive the 16 mixer units (16 + 16 nfin=1 gates) in 7 to 8 ps at tt |

The selection sizes balance rising against falling edges from IN to TA/TB. An exploratory
level-by-level run at tt (deck not kept) put the selection path alone at +1.7 ps (rising
slower), which cancels the input stage's -1.9 ps (the IN edge from the driver is sharper
than the taps' edges). Within the chain rise and fall are equal by construction.
A line's rise/fall difference would become deterministic jitter at CKOUT, whose edges
come from both edges of DE.

## Transistor count: 402
| Part | Count |
|---|---|
| Chain: 24 stages + end dummy, 2 inverters each | 100 |
| Gate loads: MCM + MDM on 25 mid nodes, MCT on 24 taps | 74 |
| Tap NAND2s, 24 x 4 | 96 |
| Per side: 4 symmetric NAND3 (12), 2 symmetric NOR2 (6), 1 symmetric NAND2 (6) | 2 x 66 = 132 |

Each code input Ck loads its driver with NMOS nfin 2 + PMOS nfin 1; IN with one nfin=1
inverter.

## The bench
`benches/cells/coarse_tb.sp`, run with
`tclsh scripts/run_deck.tcl -kit -corner C -dir build/run/coarse_tb_C benches/cells/coarse_tb.sp`.
IN is O of the real divider (cell div2), whose CK comes from a 4.8 GHz source with 15 ps
edges through 100 ohm x rfac, so IN is the half-rate clock of a 4.8 GHz input with div2's
own output edges (nfin 4/3); div2's E drives the real div4 and a copy of the even line's
input devices (this cell's stage 0). Every code input is driven by a kit inverter
INVx1_ASAP7_75t_L. TA and TB drive the real phase mixer at code n = 8, whose OUT drives the
real xor (B at VDD) into obuf and 20 fF, and the real replica. The cell has its own supply
source, so its power is its own. method=trap, KLU, maximum step 0.5 ps. The codes run the
controller's zig-zag: segment s = 0 .. 22 selects taps s and s+1 for 1.625 clock periods, so
the 22 code changes fall at eight phases of the clock. Each output edge is matched to its IN
edge by walking back along the cell's tap nodes. Late in the run the measured times resolve
to 0.01 ps (seven significant digits). The bench sets `.nodeset` on the chain's nodes for
the start state (every stage is non-inverting, so each M node is the complement of IN and
each T node equals it; the deck of before 20 December 2026 set alternate nodes the wrong
way, which the operating point's gmin stepping absorbed).

ff at 105 C (run with the earlier deck only): the corner header sets `.temp 0`, and ngspice takes the last `.temp` of a
deck. The deck was copied to build/coarse_gen/coarse_tb_ff105.sp with a comment line and
`.temp 105` added right after `.include header.spice`, and that copy was run with
`-corner ff -dir build/run/coarse_tb_ff105`; its log reads "Doing analysis at TEMP =
105". tt, ss and ff ran the deck unchanged (folders build/run/coarse_tb_tt, _ss, _ff).

## Measured (schematic, coarse_tb.sp)
`tclsh scripts/run_deck.tcl -kit -corner C -dir build/run/coarse_tb_C benches/cells/coarse_tb.sp`
(20 December 2026, the cells as committed, junction areas included; run at tt only, in the
time the run had: ss and ff read "not run", as does ff at 105 C). Times in ps. Step =
tap k+1 minus tap k through TA/TB, 23 steps, rising and falling edges; spread = (max -
min) / mean. Span = tap 23 minus tap 0 through the outputs.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| Step mean (step_mean) | 27.55 | not run | not run |
| Step min (step_min) | 27.34 | not run | not run |
| Step max (step_max) | 27.62 | not run | not run |
| Step spread (%) (step_spread_pct) | 1.02 | not run | not run |
| Span, rising (span_rise) | 632.05 | not run | not run |
| Span, falling (span_fall) | 631.87 | not run | not run |
| IN to TA, tap 0, rising (tap0_rise) | 73.64 | not run | not run |
| IN to TA, tap 0, falling (tap0_fall) | 74.10 | not run | not run |
| IN to TB, tap 23, rising (tap23_rise) | 705.69 | not run | not run |
| IN to TB, tap 23, falling (tap23_fall) | 705.97 | not run | not run |
| Largest rising - falling, IN to TA/TB, any tap (rf_max) | 0.55 | not run | not run |
| Largest per-stage rising - falling (cell nodes) (chain_rf_max) | 0.04 | not run | not run |
| Tap 23 - tap 0, rising minus falling (cell nodes) (chain_rf_cum) | -0.02 | not run | not run |
| A tap's delay, partner tap k-1 against k+1 (partner_max) | 0.21 | not run | not run |
| Held output across the other side's code change: edge shift (held_shift_max) | 0.12 | not run | not run |
| Held output: largest bump (mV) (glitch_max_mv) | 2.6 | not run | not run |
| TA 20-80% rise (slew_ta_rise) | 9.99 | not run | not run |
| TA 80-20% fall (slew_ta_fall) | 10.22 | not run | not run |
| Power of the cell at 2.4 GHz IN (uW) (power_uw) | 69.8 | not run | not run |

What the real neighbours moved (the deck as it was before the change: IN from an nfin=3
inverter fed through 100 ohm not scaled by rfac, a kit inverter on the mixer's OUT; run at tt
on a copy of it into build/before/run/coarse_tb_tt, against build/run/coarse_tb_tt):

| Figure (bench name) | tt before / after (change) | ss | ff |
|---|---|---|---|
| Step mean (step_mean) | 27.55 / 27.55 (+0.00) | not run / not run | not run / not run |
| Step min (step_min) | 27.39 / 27.34 (-0.05) | not run / not run | not run / not run |
| Step max (step_max) | 27.61 / 27.62 (+0.01) | not run / not run | not run / not run |
| Step spread (%) (step_spread_pct) | 0.82 / 1.02 (+0.20) | not run / not run | not run / not run |
| Span, rising (span_rise) | 632.04 / 632.05 (+0.01) | not run / not run | not run / not run |
| Span, falling (span_fall) | 631.87 / 631.87 (+0.00) | not run / not run | not run / not run |
| IN to TA, tap 0, rising (tap0_rise) | 72.87 / 73.64 (+0.77) | not run / not run | not run / not run |
| IN to TA, tap 0, falling (tap0_fall) | 73.02 / 74.10 (+1.08) | not run / not run | not run / not run |
| IN to TB, tap 23, rising (tap23_rise) | 704.91 / 705.69 (+0.78) | not run / not run | not run / not run |
| IN to TB, tap 23, falling (tap23_fall) | 704.89 / 705.97 (+1.08) | not run / not run | not run / not run |
| Largest rising - falling, IN to TA/TB, any tap (rf_max) | 0.26 / 0.55 (+0.29) | not run / not run | not run / not run |
| Largest per-stage rising - falling (cell nodes) (chain_rf_max) | 0.05 / 0.04 (-0.01) | not run / not run | not run / not run |
| Tap 23 - tap 0, rising minus falling (cell nodes) (chain_rf_cum) | -0.01 / -0.02 (-0.01) | not run / not run | not run / not run |
| A tap's delay, partner tap k-1 against k+1 (partner_max) | 0.21 / 0.21 (-0.00) | not run / not run | not run / not run |
| Held output across the other side's code change: edge shift (held_shift_max) | 0.13 / 0.12 (-0.02) | not run / not run | not run / not run |
| Held output: largest bump (mV) (glitch_max_mv) | 2.6 / 2.6 (+0.0) | not run / not run | not run / not run |
| TA 20-80% rise (slew_ta_rise) | 9.99 / 9.99 (+0.00) | not run / not run | not run / not run |
| TA 80-20% fall (slew_ta_fall) | 10.21 / 10.22 (+0.01) | not run / not run | not run / not run |
| Power of the cell at 2.4 GHz IN (uW) (power_uw) | 69.8 / 69.8 (-0.0) | not run / not run | not run / not run |

The figures on this page before 20 December 2026 (25.29 ps a stage at tt, 58.0 ps IN to
tap 0, TA edges of 7.44 / 7.80 ps) were measured before the junction areas; with them the
stage is about 27.6 ps at tt and TA's 20-80% edges about 10 ps.

## Not done, or marginal
- **The divider as driver (open point, no change proposed).** With the real div2 driving IN
  (its output stage 4/3, through 100 ohm x rfac) every IN-to-tap delay is 0.77 ps (rising)
  and 1.08 ps (falling) longer at tt than from the earlier nfin=3 inverter, and the largest
  rise - fall, IN to TA/TB, grows from 0.26 to 0.55 ps (falling slower, tap 0 -0.46 ps); the
  chain and the steps do not move (build/run/coarse_tb_tt against build/before/run/
  coarse_tb_tt). It is the input stage's reading of div2's edges, a fifth of the mixer's
  rise - fall with its real taps (+2.4 ps, "pmix", open points) and of the other sign: a
  line's rise - fall is the sum, so the mixer's rebalancing should be judged on the whole line
  (bench line, or this bench with div2 in front). ss and ff were not run with this bench.
- Rising against falling, IN to TA/TB, was 1.09 ps at ss (0.34 ps at tt) with the earlier
  deck before the junction areas. The chain
  adds nothing (below 0.1 ps). The rest is the input stage, whose first gate sees the sharp
  IN edge, against the selection path's fixed +1.7 ps. The mismatch depends on the real
  divider's edge, and the line bench with div2 in front is where to check it.
- Mismatch was not simulated. With nfin=1 chain devices, a 15 mV threshold offset should
  move a stage by a few percent (an estimate, not a run): the coarse steps, and so the
  mixer's segments, will be less even than the 1% shown here.
- The load is the real pmix at one code (n = 8), its OUT loaded as DE is. Its shared node couples a few mV back
  onto TA/TB: with a copy of the mixer's input devices as load (an earlier version of the
  bench) the bump figure stayed below 3 mV, against 5 mV with pmix.
- The bench runs 18 ns (17 minutes at tt on one thread with div2, the mixer, the xor and the replica around it), longer than the few-ns benches.
- Operating point: from ngspice's default guess the long chain needs gmin stepping, and
  at ff it fell back to source stepping. The bench sets `.nodeset` on every chain node;
  dynamic gmin stepping then completes at every corner, with one or two singular-matrix
  warnings on internal nodes of the gate-capacitor devices on the way. Decks above this
  cell should set the same nodesets for each instance (see the failure note "coarse:
  operating point needed source stepping at ff").
