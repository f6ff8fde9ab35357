# ddet: the duty detector of the odd loop

Ports, in order: `CK PRE INT CMP HIGH VDD VSS` ("Tadlo: blocks, ports and benches").
103 transistors (nmos_lvt / pmos_lvt, l=20n), four ideal capacitors scaled by {cfac} (two
integrating capacitors a side, 96 fF to VSS and 24 fF to the shift node BP), and {cwire} on
each of its 20 driven nets. All figures here are schematic (pre-layout) figures.

## What it does

CK is CKOUT. The controller drives PRE, INT and CMP at CLK8, each high for one CLK8 period in
turn ("Architecture and the contracts between blocks", the `ddet` entry and "The logic's
timing"):

- **PRE high**: the two capacitors CA and CB are held at VSS.
- **INT high** (exactly one CLK8 period = 8 CK periods): one shared current charges CA while
  CK is high and CB while CK is low. At 50 % duty both end equal; above 50 %, CA ends higher.
- **CMP high**: CA and CB are moved down together by a fifth of VDD, and a PMOS-input
  StrongARM comparator compares them; a NOR latch holds the result.
  **HIGH = 1 when CA > CB, i.e. when the duty of CK is above 50 %** (the odd line must be
  shortened). HIGH changes only within about 200 ps after CMP rises (78 to 120 ps with a 5 %
  input) and holds through the
  next PRE and INT.

## Topology

| Part | Devices | What they do |
|---|---|---|
| Steering drive | MKP/MKN, MGN/MGP, MAP/MAN, MBP/MBN | CKB = not CK (inverter); CKD = CK through an always-on transmission gate of the same delay; two identical inverters make GA = not CKD (low while CK is high) and GB = not CKB (low while CK is low) |
| Window | MIP/MIN | INTB = not INT; the integration window is the low time of INTB |
| Integrator | MT, MSA1-8, MSB1-8, CA1/CA2, CB1/CB2 | PMOS tail MT (gate INTB) feeds node T; PMOS switches MSA1-8 (gate GA) to CA and MSB1-8 (gate GB) to CB, eight parallel instances a side |
| Reset | MRA, MRB | NMOS, gate PRE: CA and CB to VSS |
| Compare phase | MCP/MCN, MDP/MDN | BP = not CMP: the bottom plate of CA2 and CB2, the gate of the tail MS0 and of the resets; INTD = not INTB: the gate of the tail MS1 |
| Comparator | MS1, MS0, MIA1-16, MIB1-16, MPX1-8/MPY1-8, MNX1-4/MNY1-4, MQX, MQY, MQO, MQP | PMOS-input StrongARM: tail MS1 (gate INTD) in series with MS0 (gate BP) from VDD to S; sixteen parallel PMOS input instances a side (gates CA and CB, drains X and Y); PMOS cross pair MPX/MPY from X, Y to the outputs OX, OY; NMOS cross pair MNX/MNY from OX, OY to VSS; NMOS resets hold X, Y, OX and OY at VSS while BP is high |
| Hold | ML1-ML8 | two NOR2: HIGH = nor(OX, HIGHB), HIGHB = nor(OY, HIGH); OX and OY on the PMOS next to VDD and on one NMOS of each gate |

When CA > CB, the input devices on CB conduct more, Y and then OY rise first, OY wins and
OX stays at VSS: HIGHB falls and HIGH rises. When CA < CB, OX wins and HIGH falls.

## Why this topology

- **One current for both capacitors.** A separate current source per capacitor would turn its
  threshold mismatch straight into a current, and so a duty, offset. Here MT charges both, so
  its own mismatch cancels; only the switches differ between the two paths.
- **The window has two edges of one signal.** Both edges of the window are edges of INTB,
  made by one inverter from INT, so the window is one CLK8 period at any phase of CK.
- **Steering drive.** The switches do not hand the current over at the crossing of their
  gates: each turns off when its gate rises through a level set by T, and the charge of the
  short gap goes to the other side. So each interval is bounded by a rising edge of GA and a
  rising edge of GB. Both come from identical inverters with identical loads, fed by a
  complementary pair of matched delay (inverter and transmission gate), so that level
  cancels and the shape of the CK edges matters little ("ddet: steering switches driven by CK
  and an inverter read the duty wrongly").
- **PMOS inputs, and both inputs moved down at the compare.** The charge of one window
  spreads by about three times between ss and ff: at 4.8 GHz and 50 % duty CA and CB end a
  window near 0.20 V at ss, 0.36 V at tt and 0.59 V at ff. NMOS inputs are below threshold at
  ss (the previous comparator took 164 ps to decide a 49 mV input there, and one seed did
  not decide at all: "ddet: the NMOS-input comparator did not decide at the slow corner");
  PMOS inputs alone are below threshold at ff (with VDD 0.735 V and inputs at 0.58 V, a
  version without the shift moved its outputs 65 mV in 100 ps). So a fifth of each
  capacitor (CA2, CB2) has its bottom plate on BP, which is VDD through PRE and INT and falls
  to VSS when CMP rises: both inputs then fall by a fifth of VDD (0.13 to 0.15 V), to about
  0.07 V at ss and 0.44 V at ff, where the PMOS inputs are on at every corner. Their
  difference is kept: the two capacitors and their shift capacitors are equal and ideal, and
  one node moves both. BP is VDD while the capacitors integrate, so the integrator sees 120 fF
  to a quiet node as before.
- **The compare starts only after the window.** The tail is two PMOS in series: MS1, whose
  gate INTD is INT's complement through one more inverter (so it turns on only once INTB has
  risen and MT is off), and MS0 on BP (so it turns on only as the shift has begun). A
  comparator fired by CMP alone decided while MT still charged CB (the previous version's CB
  gained 1.7 mV after CMP rose, about 0.2 % of duty).
- **Resets, not equalisers.** While BP is high, MQX, MQY, MQO and MQP hold X, Y, OX and OY
  at VSS, so nothing is carried from one compare to the next and nothing floats; the NOR latch
  holds its state while both OX and OY are low.
- **Latch loads that do not depend on the held state.** OX and OY each drive one NMOS and the
  PMOS next to VDD of their NOR gate, whatever the state held ("ddet: the hold latch loaded
  the comparator outputs unequally").
- **Parallel instances where the mismatch sits.** Under the project's mismatch convention
  every transistor instance draws its own 15 mV threshold, whatever its nfin, so a threshold
  is averaged only over parallel instances. The devices that set the offset are therefore
  made of nfin=1 instances: the steering switches (8 a side), the comparator's inputs (16 a
  side) and its cross pairs (8 PMOS and 4 NMOS a side).

## Sizes and why

| Device | nfin | Reason |
|---|---|---|
| CA1, CB1 | 96 fF x cfac | With CA2/CB2, 120 fF a side: the window's charge at ff stays below the rail (0.59 V at 0.735 V), while ss keeps 8.2 mV of difference per % of duty (cell bench) |
| CA2, CB2 | 24 fF x cfac | A fifth of each side: a shift of VDD/5 brings ff's 0.59 V to 0.44 V (PMOS inputs on) and keeps ss above about 0.05 V (the reset NMOS's junctions are not forward biased) |
| MT | 2 | One shared tail for both capacitors |
| MSA1-8, MSB1-8 | 1 each | The conducting switch sets node T, so its threshold sets MT's current; eight instances average that threshold, and their 8 fins keep the drop above T small |
| MRA, MRB | 3 | Reset of the capacitors within one CLK8 period |
| MKP/MKN, MGN/MGP, MAP/MAN, MBP/MBN | 2/2, 1/1, 1/1, 1/1 | Matched delays of CKB and CKD into identical inverters |
| MIP/MIN | 2/2 | Drives MT with equal edges |
| MCP/MCN | 32/32 | BP drives the 48 fF of CA2 and CB2 plus the tail and the resets: at ss it falls within about 45 ps of CMP, so the compare begins while CA and CB are moving down together; with 16 fins the fall took about 100 ps |
| MDP/MDN | 1/1 | Drives only MS1's gate |
| MS1, MS0 | 8, 8 | Tail in two series devices against 16 input fins a side |
| MIA1-16, MIB1-16 | 1 each | The input pair's offset falls with the square root of the number of instances: 16 a side |
| MPX1-8/MPY1-8 | 1 each | In series with the inputs, this pair decides much of the compare when the inputs are strongly on (ss after the shift); 8 instances a side average its thresholds |
| MNX1-4/MNY1-4 | 1 each | Regenerates once the outputs pass its threshold; 4 instances a side |
| MQX, MQY, MQO, MQP | 1 | Resets of the comparator's inner nodes and outputs |
| ML1, ML2, ML5, ML6 | 3 | The NOR's series PMOS: HIGH rises through two of them into the controller's input gate; with 2 fins it took about 50 ps at ss |
| ML3, ML4, ML7, ML8 | 1 | NOR pull-downs |

## Transistor count

103: steering drive 8, window 2, integrator 17, reset 2, compare phase 4, comparator 62
(tail 2, inputs 32, PMOS cross 16, NMOS cross 8, resets 4), latch 8.

## Measured figures (schematic)

Offset under mismatch, bench dd_offset (`signoff sim signoff/tadlo.toml dd_offset --corner C`,
run folder build/signoff/tadlo.sim.dd_offset/spec/dd_offset/C, copies in
build/run/dd_offset_so_C; 16 seeds, 15 mV sigma on every transistor instance of ddet,
bisection to 0.25 %, trapezoidal at a 2 ps step; the row's limit is 2 %). offset_pct is the
worst seed's bracket end farther from 50 %:

| Corner | offset_pct | Worst seed (midpoint) | Nominal cell | Resolution |
|---|---|---|---|---|
| tt | 0.997 % | seed 8 (-0.872 %) | -0.122 % | 0.251 % |
| ss | 1.495 % | seed 4 (+1.370 %) | +0.370 % | 0.250 % |
| ff | 0.998 % | seed 8 (-0.873 %) | -0.120 % | 0.256 % |

At 3.2 GHz and 4.8 GHz with the bench as it now runs (both frequencies, the worse as the
figure; `tclsh benches/dd_offset.tcl -corner C -jobs 1 -dir build/run/dd_orig_C` at commit
9526415, the cell of the table above; CA and CB are the nominal cell's at INT's fall in its
trial nearest the flip, the gain its CA - CB per % of duty within 2 % of the flip):

| Corner, rate | offset_pct | Worst seed (midpoint) | Nominal cell | CA / CB | Gain |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 0.9977 % | seed 8 (-0.8727 %) | -0.1229 % | 0.512 / 0.510 V | 14.57 mV per % |
| tt, 4.8 GHz | 0.9970 % | seed 8 (-0.8718 %) | -0.1216 % | 0.364 / 0.359 V | 13.77 mV per % |
| ss, 3.2 GHz | 1.0032 % | seed 8 (-0.8784 %) | +0.1213 % | 0.301 / 0.299 V | 11.59 mV per % |
| ss, 4.8 GHz | 1.4947 % | seed 4 (+1.3698 %) | +0.3695 % | 0.202 / 0.197 V | 8.24 mV per % |
| ff, 3.2 GHz | none: the nominal cell decided 0 at CK duty 60 % (CA 0.714 V, CB 0.642 V), the bench stops on its sense | | | | |

tt 181 runs in 653 s, ss 166 runs in 614 s of wall time at one job, with other runs loading
the machine. At ff the bench under signoff (`signoff sim signoff/tadlo.toml dd_offset
--corner ff`, commit cccf289) stopped within a minute on the sense at 3.2 GHz.

Cell bench `benches/cells/ddet_tb.sp` (`tclsh scripts/run_deck.tcl -kit -corner C -dir
build/run/ddet_tb_C benches/cells/ddet_tb.sp`; four copies, two compares each, 1 ps step):

| Figure | tt | ss | ff |
|---|---|---|---|
| CA - CB 5 ps before INT's source edge falls, per % of duty | 13.8 mV | 8.2 mV | 14.0 mV |
| Decisions at source duty 49 % and 51 % (CK 48.43/50.44 % at tt, 48.09/50.09 % at ss, 48.58/50.58 % at ff), both compares | 0 and 1 | 0 and 0 (the nominal flip at ss is at 50.37 %) | 48.58/50.58 %EC |
| HIGH held through the next PRE and INT | yes | yes | yes |
| Toggle at the second compare (55 to 45 %, 45 to 55 %) | yes, both | yes, both | yes, both |
| CMP at VDD/2 to HIGH at VDD/2 (falling, rising; 5 % of duty input) | 78 ps, 85 ps | 109 ps, 120 ps | 94 ps, 101 ps |
| Power of one detector, over one PRE, INT, CMP sequence at 4.8 GHz | 20.9 uW | 16.2 uW | 25.8 uW |

The same deck at 3.2 GHz (its `per` and the sources' `pp` set to 312.5 ps, a copy run by
`tclsh scripts/run_deck.tcl -kit -corner C -dir DIR COPY` with DIR and COPY under build/, at
commit cccf289; one CLK8 period = 2.5 ns):

| Figure, 3.2 GHz | tt | ss | ff |
|---|---|---|---|
| CA, CB at the end of the first window, d49 and d51 | 0.503 to 0.518 V | not printed | 0.685 to 0.695 V (VDD 0.735 V) |
| CA - CB per % of duty | 14.6 mV | 11.6 mV | 6.3 mV |
| Decisions at source duty 49 % and 51 %, both compares | 0 and 1 | 0 and 1 | 0 and 1 |
| Toggle at the second compare (55 to 45 %, 45 to 55 %) | yes, both | yes, both | no: HIGH stayed 1 at 45 % after 55 % (0.714 V), and stayed 0 at 55 % after 45 % |
| CMP to HIGH (falling, rising) | 100 ps, 108 ps | 110 ps, 120 ps | none (no toggle) |
| Power of one detector | 17.4 uW | 13.4 uW | 19.5 uW |

## Limits and open points

- The closed loop (bench loop) has not been run with this version.
- The detector is read at one phase of CK against the controls in dd_offset; the phase
  dependence of the integrator (the charge left on node T when the window ends goes to
  whichever capacitor is selected then) enters the nominal offset and was not measured
  at other phases for this version.
- **At 3.2 GHz at ff the detector does not decide.** The window is 8 input periods, 1.5
  times as long at 3.2 GHz as at 4.8 GHz; at ff the integrator (a PMOS switch from VDD, not a
  current source) takes CA and CB to 0.69 to 0.71 V (VDD 0.735 V), CA - CB falls to 6.3 mV
  per % of duty, and after the shift the PMOS inputs hardly conduct: bench dd_offset at ff
  stops on the nominal cell's sense at 3.2 GHz, and the cell bench at 3.2 GHz misses a toggle
  ("ddet: at 3.2 GHz the fast corner's window charges the capacitors to the rail"). At tt at
  3.2 GHz: 0.50 to 0.52 V and 14.6 mV per %. Capacitors 1.5 times as large decide at ff at
  both frequencies with the nominal cell but take the gain at ss at 4.8 GHz from 8.2 to 5.6
  mV per %; a third of each capacitor on the shift node decides at ff at 3.2 GHz but misses
  the row there (2.0007 %) and takes ss at 4.8 GHz to 1.9947 % (the attempts at dd_offset,
  attempts 6 and 7). Open: the charge spreads 4.5 times between ss at 4.8 GHz and ff at
  3.2 GHz, more than one capacitor and one shift serve.
