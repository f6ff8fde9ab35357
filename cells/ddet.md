# ddet: the duty detector of the odd loop

Ports, in order: `CK PRE INT CMP HIGH VDD VSS` ("Tadlo: blocks, ports and benches").
96 transistors (nmos_lvt / pmos_lvt, l=20n), two ideal integrating capacitors scaled by
{cfac}, and {cwire} on each of its 17 driven nets. All figures here are schematic
(pre-layout) figures.

## What it does

CK is CKOUT. The controller drives PRE, INT and CMP at CLK8, each high for one CLK8 period in
turn ("Architecture and the contracts between blocks", the `ddet` entry and "The logic's
timing"):

- **PRE high**: the two capacitors CA and CB are held at VSS.
- **INT high** (exactly one CLK8 period = 8 CK periods): one shared current charges CA while
  CK is high and CB while CK is low. At 50 % duty both end equal; above 50 %, CA ends higher.
- **CMP rises**: a StrongARM comparator compares CA with CB and an SR latch holds the result.
  **HIGH = 1 when CA > CB, i.e. when the duty of CK is above 50 %** (the odd line must be
  shortened). HIGH changes only within a few tens of ps after CMP rises and holds through the
  next PRE and INT.

The capacitors are reset to VSS and charged, rather than precharged to VDD and discharged:
the function seen at the ports is the one of the contract; the direction is chosen so that
where the charge runs towards the rail (ff) the capacitors sit high, where the NMOS inputs of
the comparator are strongest (see "ddet: two variants failed at the fast corner for lack of
signal level").

## Topology

| Part | Devices | What they do |
|---|---|---|
| Steering drive | MKP/MKN, MGN/MGP, MAP/MAN, MBP/MBN | CKB = not CK (inverter); CKD = CK through an always-on transmission gate of the same delay; two identical inverters make GA = not CKD (low while CK is high) and GB = not CKB (low while CK is low) |
| Window | MIP/MIN | INTB = not INT; the integration window is the low time of INTB |
| Integrator | MT, MSA1-8, MSB1-8, CA1, CB1 | PMOS tail MT (gate INTB) feeds node T; PMOS switches MSA1-8 (gate GA) to CA and MSB1-8 (gate GB) to CB, eight parallel instances a side |
| Reset | MRA, MRB | NMOS, gate PRE: CA and CB to VSS |
| Comparator | MS0, MIA1-16, MIB1-16, MNX1-8/MNY1-8, MPX1-4/MPY1-4, MEO, MEX | StrongARM: tail MS0 (gate CMP), sixteen parallel input instances a side (gates CA and CB, drains X and Y), cross-coupled MNX1-8/MNY1-8 and MPX1-4/MPY1-4 (outputs OX, OY); while CMP is low MEO shorts OX to OY and MEX shorts X to Y |
| Hold | ML1-ML8 | two NAND2: HIGH = nand(OX, HIGHB), HIGHB = nand(OY, HIGH); OX and OY on the lower NMOS of each stack |

## Why this topology

- **One current for both capacitors.** A separate current source per capacitor would turn its
  threshold mismatch straight into a current, and so a duty, offset. Here MT charges both, so
  its own mismatch cancels; only the switches differ between the two paths.
- **The window has two edges of one signal.** Both edges of the window are edges of INTB,
  made by one inverter from INT, so the window is one CLK8 period (within 0.4 ps in the cell bench of the 36-transistor cells) at
  any phase of CK.
- **Steering drive.** The switches do not hand the current over at the crossing of their
  gates: each turns off when its gate rises through a level set by T (about T - |Vtp|), and
  the charge of the short gap goes to the other side. So each interval is bounded by a rising
  edge of GA and a rising edge of GB. Both come from identical inverters with identical loads,
  fed by a complementary pair of matched delay (inverter and transmission gate), so the level
  cancels and the shape of the CK edges matters little ("ddet: steering switches driven by CK
  and an inverter read the duty wrongly").
- **Comparator fired by CMP, inner nodes equalised.** The tail MS0 is on only while CMP is
  high, so the comparator draws nothing and disturbs nothing during PRE and INT; the
  equalisers keep OX = OY and X = Y while CMP is low, so nothing is carried from one compare
  to the next ("ddet: floating inner nodes of the comparator gave wrong answers at ff"). MS0
  turns on as the window ends (CMP rises at the CLK8 edge where INT falls).
- **Latch loads that do not depend on the held state** ("ddet: the hold latch loaded the
  comparator outputs unequally").

- **Parallel instances where the mismatch sits.** Under the project's mismatch model every
  device line draws its own 15 mV threshold, whatever its nfin, so a threshold is averaged
  only over parallel instances. The devices that set the offset (below) are therefore made
  of nfin=1 instances: the steering switches (8 a side), the comparator's inputs (16 a side)
  and its cross pairs (8 NMOS and 4 PMOS a side).
- **120 fF.** With 80 fF the capacitors end a window near 0.66 V at ff; there the input pair
  is so strongly on that the cross pairs decide much of the compare: in a version with the
  instances below but 80 fF, the comparator's devices other than its inputs moved seed 8 by
  3.8 % of duty at ff. A larger capacitor keeps the inputs lower at ff, at the price of less
  gain at ss.

## Sizes and why

| Device | nfin | Reason |
|---|---|---|
| CA1, CB1 | 120 fF x cfac | Lower end-of-window voltages than 80 fF, so that at ff the comparator's inputs are not driven so high that its cross pairs decide alone (see "Why this topology"); ss keeps enough gain for the comparator below |
| MT | 2 | One shared tail for both capacitors |
| MSA1-8, MSB1-8 | 1 each | The conducting switch sets node T (it is saturated while its capacitor is below its threshold), so its threshold sets MT's current; eight instances average that threshold, and their 8 fins keep the drop above T small |
| MRA, MRB | 3 | Reset of the capacitors within one CLK8 period |
| MKP/MKN, MGN/MGP, MAP/MAN, MBP/MBN | 2/2, 1/1, 1/1, 1/1 | As before: matched delays of CKB and CKD into identical inverters |
| MIP/MIN | 2/2 | Drives MT with equal edges |
| MS0 | 8 | Tail of the comparator, against 16 input fins a side |
| MIA1-16, MIB1-16 | 1 each | The input pair's offset falls with the square root of the number of instances: 16 a side |
| MNX1-8/MNY1-8 | 1 each | At ff the NMOS cross pair decides much of the compare; 8 instances a side average its thresholds |
| MPX1-4/MPY1-4 | 1 each | Same, for the PMOS cross pair |
| MEO, MEX | 1 | Equalisers |
| ML1-ML8 | 1 | Minimum NAND2 gates |

## Transistor count

96: steering drive 8, window 2, integrator 17, reset 2, comparator 59 (tail 1, inputs 32,
NMOS cross 16, PMOS cross 8, equalisers 2), latch 8.

## Measured figures (schematic)

These were made before junction areas were added to every device (conventions); the
signoff run that the README names gives the bench's figures with them.

Offset under mismatch, bench dd_offset (`tclsh benches/dd_offset.tcl -corner C`, by hand in
a copy of the project holding this version; 16 seeds, 15 mV sigma on every transistor of
ddet, bisection bracket under 0.1 %, trapezoidal at a 2 ps step; the row's limit is 2 %):

| Corner | Worst of seeds 1 to 16 | rms of the 16 | Nominal cell |
|---|---|---|---|
| tt | 1.141 % (seed 12) | 0.55 % | -0.124 % |
| ss | 1.559 % (seed 12) | 0.79 % | +0.083 % |
| ff | 1.436 % (seed 8) | 0.67 % | -0.265 % |

For comparison, the same bench on the 36-transistor cell with 65 fF gave 2.14 % (tt), 2.82 %
(ss) and 4.03 % (ff), and on the 36-transistor cell with 80 fF and nfin=4 switches 2.58 % at
ss (the other corners of that version were not run).

Cell bench `benches/cells/ddet_tb.sp` (`tclsh scripts/run_deck.tcl -kit -corner tt -dir
build/run/ddet_tb_tt benches/cells/ddet_tb.sp`):
not run to the end: its tt run (20 copies of the cell at a 0.5 ps step) was stopped unfinished
after 25 minutes, and ss and ff were not run. Its figures for the 36-transistor cells do
not apply to this version.

## Limits and open points

- The closed loop runs with this version in the signoff run that the README names. The
  cell bench's power and CMP-to-HIGH delay at ss and ff were not run.
- 96 transistors against 36: the row is met with this many parallel instances because the
  project's mismatch model gives each device line its own 15 mV whatever its size.
- With 120 fF the capacitors end lower at ss than with 80 fF; the comparator's decisions at
  ss were at their rails within the bench's 220 ps after CMP in all 170 runs.
