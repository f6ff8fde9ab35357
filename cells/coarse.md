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
IN comes from an nfin=3 inverter (the divider's output stage) driven from a 15 ps-edge
source through 100 ohm at 2.4 GHz, the half-rate clock of a 4.8 GHz input. Every code
input is driven by a kit inverter INVx1_ASAP7_75t_L. TA and TB drive the real phase mixer,
cell pmix as netlisted from cells/pmix.sch at the time of the runs, at code n = 8; its OUT
drives a kit inverter. The cell has its own supply source, so its power is its own.
method=trap, maximum step 0.5 ps. The codes run the controller's zig-zag: segment s = 0 ..
22 selects taps s and s+1 for 1.625 clock periods, so the 22 code changes fall at eight
phases of the clock. Each output edge is matched to its IN edge by walking back along the
cell's tap nodes. Late in the run the measured times resolve to 0.01 ps (seven
significant digits). The bench adds 24 kit code inverters and pmix's 173 devices, and sets
`.nodeset` on the chain's nodes for the start state.

ff at 105 C: the corner header sets `.temp 0`, and ngspice takes the last `.temp` of a
deck. The deck was copied to build/coarse_gen/coarse_tb_ff105.sp with a comment line and
`.temp 105` added right after `.include header.spice`, and that copy was run with
`-corner ff -dir build/run/coarse_tb_ff105`; its log reads "Doing analysis at TEMP =
105". tt, ss and ff ran the deck unchanged (folders build/run/coarse_tb_tt, _ss, _ff).

## Measured (schematic, coarse_tb.sp)
Times in ps. Step = tap k+1 minus tap k through TA/TB, 23 steps, rising and falling
edges; spread = (max - min) / mean. Span = tap 23 minus tap 0 through the outputs.
| Figure | tt 0.7 V 25 C | ss 0.665 V 105 C | ff 0.735 V 0 C | ff 0.735 V 105 C |
|---|---|---|---|---|
| Step mean | 25.29 | 32.44 | 21.24 | 23.03 |
| Step min / max | 25.11 / 25.36 | 32.10 / 32.56 | 21.12 / 21.28 | 22.92 / 23.10 |
| Step spread | 1.0% | 1.4% | 0.75% | 0.79% |
| Span, rising / falling | 579.45 / 579.36 | 742.97 / 742.71 | 486.92 / 486.90 | 527.63 / 527.51 |
| IN to TA, tap 0, rising / falling | 58.01 / 58.29 | 75.50 / 76.54 | 47.97 / 47.99 | 52.45 / 52.69 |
| IN to TB, tap 23, rising / falling | 637.46 / 637.65 | 818.47 / 819.25 | 534.89 / 534.89 | 580.08 / 580.20 |
| Largest rising - falling, IN to TA/TB, any tap | 0.34 | 1.09 | 0.11 | 0.24 |
| Chain stage on the cell nodes, min / max | 25.16 / 25.29 | 32.25 / 32.45 | 21.15 / 21.23 | 22.91 / 23.02 |
| Largest per-stage rising - falling (cell nodes) | 0.06 | 0.09 | 0.04 | 0.07 |
| Tap 23 - tap 0, rising minus falling (cell nodes) | -0.02 | 0.03 | -0.02 | 0.09 |
| A tap's delay, partner tap k-1 against k+1 | 0.25 | 0.39 | 0.18 | 0.24 |
| Held output across the other side's code change: edge shift | 0.15 | 0.23 | 0.10 | 0.14 |
| Held output: largest bump, mV | 5.0 | 4.0 | 5.0 | 4.8 |
| TA 20-80% rise / fall | 7.44 / 7.80 | 10.17 / 10.02 | 6.27 / 6.90 | 7.52 / 8.09 |
| Power of the cell at 2.4 GHz IN, uW | 60.9 | 50.1 | 77.6 | 80.4 |

The span of the coarse section at ff is 486.9 ps at 0 C and 527.6 ps at 105 C, above
the 460 ps that the line needs (23 stages of at least 20 ps); the step at ff 0 C is at
least 21.12 ps. Two lines' coarse sections take about 0.12 mW of the 2 mW at tt.

Glitch-free: the held output's edges move by at most 0.23 ps across all 22 code changes
(the other side's tap changes the load of one tap node before it), and no bump on its
rails exceeds 5 mV (0.7% of VDD). The bump figure compares each point where the output
sat within 10 mV of a rail one period earlier, so it also takes in the tails of edges
that moved by those 0.1 to 0.2 ps. An unselected tap's NAND2 output is held high by its
code, so its switching tap never reaches TA or TB.

IN to TA/TB at tt, every tap (the tap k+1 - tap k columns are measured in segment k):

| tap k | output | IN to output, rising | falling | rising - falling | tap k+1 - tap k, rising | falling |
|---|---|---|---|---|---|---|
| 0 | TA | 58.01 | 58.29 | -0.28 | 25.32 | 25.28 |
| 1 | TB | 83.19 | 83.48 | -0.29 | 25.34 | 25.24 |
| 2 | TA | 108.43 | 108.62 | -0.19 | 25.33 | 25.28 |
| 3 | TB | 133.57 | 133.81 | -0.24 | 25.35 | 25.29 |
| 4 | TA | 158.89 | 159.00 | -0.11 | 25.32 | 25.28 |
| 5 | TB | 183.97 | 184.18 | -0.21 | 25.28 | 25.27 |
| 6 | TA | 209.22 | 209.41 | -0.19 | 25.27 | 25.28 |
| 7 | TB | 234.30 | 234.60 | -0.31 | 25.34 | 25.11 |
| 8 | TA | 259.49 | 259.74 | -0.25 | 25.32 | 25.28 |
| 9 | TB | 284.68 | 284.94 | -0.26 | 25.35 | 25.28 |
| 10 | TA | 309.89 | 310.12 | -0.23 | 25.32 | 25.28 |
| 11 | TB | 335.18 | 335.31 | -0.13 | 25.30 | 25.33 |
| 12 | TA | 360.22 | 360.55 | -0.33 | 25.33 | 25.25 |
| 13 | TB | 385.51 | 385.74 | -0.22 | 25.30 | 25.23 |
| 14 | TA | 410.60 | 410.88 | -0.28 | 25.32 | 25.20 |
| 15 | TB | 435.79 | 436.06 | -0.27 | 25.35 | 25.28 |
| 16 | TA | 460.99 | 461.25 | -0.26 | 25.33 | 25.28 |
| 17 | TB | 486.18 | 486.43 | -0.25 | 25.29 | 25.33 |
| 18 | TA | 511.42 | 511.67 | -0.25 | 25.33 | 25.28 |
| 19 | TB | 536.51 | 536.85 | -0.34 | 25.34 | 25.27 |
| 20 | TA | 561.81 | 562.00 | -0.19 | 25.31 | 25.28 |
| 21 | TB | 586.89 | 587.18 | -0.29 | 25.36 | 25.24 |
| 22 | TA | 612.21 | 612.38 | -0.17 | 25.25 | 25.27 |
| 23 | TB | 637.46 | 637.65 | -0.19 | - | - |

## Not done, or marginal
- Rising against falling, IN to TA/TB, is 1.09 ps at ss (0.34 ps at tt). The chain
  adds nothing (below 0.1 ps). The rest is the input stage, whose first gate sees the sharp
  IN edge, against the selection path's fixed +1.7 ps. The mismatch depends on the real
  divider's edge, and the line bench with div2 in front is where to check it.
- Mismatch was not simulated. With nfin=1 chain devices, a 15 mV threshold offset should
  move a stage by a few percent (an estimate, not a run): the coarse steps, and so the
  mixer's segments, will be less even than the 1% shown here.
- The load is the real pmix at one code (n = 8). Its shared node couples a few mV back
  onto TA/TB: with a copy of the mixer's input devices as load (an earlier version of the
  bench) the bump figure stayed below 3 mV, against 5 mV with pmix.
- The bench runs 18 ns (7 to 10 minutes a corner), longer than the few-ns benches.
- Operating point: from ngspice's default guess the long chain needs gmin stepping, and
  at ff it fell back to source stepping. The bench sets `.nodeset` on every chain node;
  dynamic gmin stepping then completes at every corner, with one or two singular-matrix
  warnings on internal nodes of the gate-capacitor devices on the way. Decks above this
  cell should set the same nodesets for each instance (see the failure note "coarse:
  operating point needed source stepping at ff").
