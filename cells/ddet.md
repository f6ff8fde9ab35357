# ddet: the duty detector of the odd loop

Ports, in order: `CK PRE INT CMP RSTB HIGH VDD VSS`. "Tadlo: blocks, ports and benches"
lists `CK PRE INT CMP HIGH`; RSTB, the analog top's power-on reset (active low, the pin
that already resets div2 and div4), is the one port added to that list (below, Power-up).
203 transistors (nmos_lvt / pmos_lvt, l=20n; 36 of them in three latch stages drawn as the
symbol ddlat, cells/ddlat.md, which scripts/netlist.tcl flattens into this cell's netlist),
seven ideal capacitors scaled by {cfac} (two integrating capacitors a side, 96 fF to VSS and
24 fF to the shift node BP, 20 fF from the bias node VBP to VDD, and 0.25 fF from each
comparator output, OX to VDD and OY to VSS), two ideal resistors scaled by {rfac} (3.75 kohm
and 1.5 kohm, the bias mirror's degeneration), and {cwire} on each of its 34 driven nets and
on each of the latch stages' 5. All figures here are schematic (pre-layout) figures.

## What it does

CK is CKOUT. The controller drives PRE, INT and CMP at CLK8, each high for one CLK8 period in
turn ("Architecture and the contracts between blocks", the `ddet` entry and "The logic's
timing"); their phase against CKOUT follows the lines' codes and the rate, so any phase
occurs. The cell retimes INT to CK: INTR, the INT that the cell uses, changes only just after
a CK fall (it rises about 40 ps and falls about 33 ps after the CK fall at tt at 4.8 GHz,
VDD/2 to VDD/2), one to two CK periods after INT at the pin.

- **PRE high**: the two capacitors CA and CB are held at VSS.
- **INTR high** (8 CK periods, from a CK fall to a CK fall, whatever INT's phase at the pin):
  one shared, bias-defined current charges CA while CK is high and CB while CK is low. At
  50 % duty both end equal; above 50 %, CA ends higher. Outside INTR the same current flows
  to VSS through a dump switch.
- **CMP high, once INTR has fallen**: CA and CB are moved down together by a fifth of VDD,
  and a PMOS-input StrongARM comparator compares them; a NOR latch holds the result.
  **HIGH = 1 when CA > CB, i.e. when the duty of CK is above 50 %** (the odd line must be
  shortened). HIGH changes only after the compare starts at INTR's fall, within (1 + D) T +
  280 ps after CMP rises at the pin, D being CK's duty and T its period (1.5 T + 280 ps at
  50 %; bench dd_offset's nominal cell over 8 phases read 278 to 487 ps at tt, 342 to 555 ps
  at ss and 240 to 448 ps at ff at 4.8 GHz, Measured figures), and holds through the next
  PRE and INT.
- **Power-up**: RSTB low clears the hold latch and the three retiming stages: HIGH = 0 and
  INTR = 0 while RSTB is low, whatever the supply's ramp and whether CK runs (CKOUT stands
  still while the dividers are held in reset), and HIGH holds 0 from RSTB's rise until the
  first compare. The controller's reset is the same pin, so RSTB is low only while the
  controller is itself in reset (its reset synchroniser's output low, which also clears
  dd_s1, the flop that samples DD_HIGH), and high whenever it runs duty sequences: the reset
  never clears a decision before the controller has sampled it. Without the reset (RSTB held
  high), COX and COY set HIGH = 0 for the benches' 100 ps ramp only (below).

## Topology

| Part | Devices | What they do |
|---|---|---|
| Retiming of INT | MLP1/MLN1, MLP2/MLN2, XL1, XL2, XL3 (ddlat, 12 each) | CKL = not CK, CKH = not CKL: the latches' clocks. XL1 (EN = CKL: transparent while CK is low) takes INT at the pin and holds it from CK's rise; XL2 (EN = CKH: transparent while CK is high) and XL3 (EN = CKL) together are a flip-flop on CK's fall: INTR = XL3's output changes only just after a CK fall. Each stage reset to 0 by RSTB |
| Steering drive | MKP/MKN, MGN/MGP, MAP/MAP2/MAN/MAN2, MBP/MBP2/MBN/MBN2 | CKB = not CK (inverter); CKD = CK through an always-on transmission gate of the same delay; two identical NAND2s make GA = nand(CKD, INTR) (low while CK and INTR are high) and GB = nand(CKB, INTR) (low while CK is low and INTR high); the CK input drives the PMOS MAP (MBP) and the NMOS MAN (MBN) next to the output, INTR the other two |
| Window and dump | MIP/MIN, MEP1/MEP2/MEN1/MEN2, MSD | INTB = not INTR; GD = nand(INTB, VDD), a NAND2 like the steering ones (MEP2 off, MEN2 on): high during INTR; the dump MSD (PMOS, gate GD) takes the current from T to VSS outside INTR |
| Bias | RA, MBA1-8, MBB1-8, MBC1-8, CBP | a diode stack from VDD to VSS: the resistor RA to SA, PMOS diodes MBA (source SA, gate and drain VBP), PMOS diodes MBB (to VBM), NMOS diodes MBC (nfin=16); it sets VBP near threshold; CBP holds VBP to VDD |
| Integrator | RS, MCS1-20, MSA1-8, MSB1-8, CA1/CA2, CB1/CB2 | current source MCS1-20 (PMOS, source SS, from VDD through the resistor RS, gate VBP, a 5:1 mirror of MBA by fins) feeds node T at all times; PMOS switches MSA1-8 (gate GA) to CA and MSB1-8 (gate GB) to CB, eight parallel instances a side |
| Reset | MRA, MRB | NMOS, gate PRE: CA and CB to VSS |
| Compare phase | MGCP1/MGCP2/MGCN1/MGCN2, MHP/MHN, MCP/MCN, MDP/MDN | CMPN = nand(CMP, INTB), CMPQ = not CMPN, BP = not CMPQ (MCP/MCN): BP falls when CMP is high and INTR has fallen, and rises with CMP's fall; BP is the bottom plate of CA2 and CB2, the gate of the tail MS0 and of the resets; INTD = not INTB: the gate of the tail MS1 |
| Comparator | MS1, MS0, MIA1-16, MIB1-16, MPX1-8/MPY1-8, MNX1-4/MNY1-4, MQX, MQY, MQO, MQP | PMOS-input StrongARM: tail MS1 (gate INTD) in series with MS0 (gate BP) from VDD to S; sixteen parallel PMOS input instances a side (gates CA and CB, drains X and Y); PMOS cross pair MPX/MPY from X, Y to the outputs OX, OY; NMOS cross pair MNX/MNY from OX, OY to VSS; NMOS resets hold X, Y, OX and OY at VSS while BP is high |
| Hold | ML1-ML8 | two NOR2: HIGH = nor(OX, HIGHB), HIGHB = nor(OY, HIGH); OX and OY on the PMOS next to VDD and on one NMOS of each gate |
| Latch reset | MRP, MRN | RSTB low: MRP (PMOS, VDD to HIGHB, gate RSTB) pulls HIGHB up, and MRN (NMOS, gate RSTB, between ML8's source NR and VSS) opens ML8, the latch's hold of HIGHB low; so HIGHB = 1 and HIGH = 0. RSTB high: MRP off, MRN on, the latch as before |
| Power-up | COX, COY | OX to VDD and OY to VSS, equal: at power-up the supply's ramp lifts OX, so HIGH comes up at 0 without the reset (RSTB high) for fast ramps |

When CA > CB, the input devices on CB conduct more, Y and then OY rise first, OY wins and
OX stays at VSS: HIGHB falls and HIGH rises. When CA < CB, OX wins and HIGH falls.

## Why this topology

- **The window retimed to CK.** The window's edges are not neutral to CK's level: where
  they fall in CK's high half, the handover from the dump to CA at the start and from CA to
  the dump at the end are not equal, and the part of a CK pulse that falls inside the window
  depends on the phase. The cell of 157 transistors took INT's edges as they came from the
  controller, whose phase against CKOUT moves through the whole period with the lines' codes
  and the rate; bench dd_offset over 8 phases moved its nominal threshold by up to 1.75 % of
  duty at tt at 4.8 GHz (-0.37 % with INT's edges just before a CK rise, +1.38 % half a
  period later, in CK's high half) and read the worst seed at 2.75 % against the row's 2 %
  ("ddet: the threshold moved with the phase of the window against CK"). INTR now changes only
  just after a CK fall, so both edges of the window fall at the same phase of CK, early in its
  low half, whatever INT's phase: the nominal threshold is the same at all 8 phases to
  0.001 % of duty (Measured figures). The window is a whole number of CK periods, from a CK
  fall to a CK fall: 8, or 7 or 9 should INT's two edges meet the capturing rise on either
  side of XL1's setup, which moves the gain by an eighth and not the threshold.
- **Three latch stages, not one or two.** A flip-flop on CK's fall alone (XL2 and XL3)
  would sample INT at CK's fall, and where INT comes just at that fall its master resolves
  late and the window's edge comes late with it. XL1, transparent while CK is low, takes
  INT first and holds it from CK's rise, so the flip-flop samples a node that has had CK's
  high half to settle; the edge is always launched at a CK fall. A latch alone (XL1) would
  pass INT straight through while CK is low, at INT's own phase. (Reasons, not runs: neither
  the flip-flop alone nor the latch alone was simulated here.)
- **The compare starts at INTR's fall.** CMP is not retimed: BP falls only when CMP is high
  and INTB is high (INTR low), so the compare begins just after the window ends, as the
  window's end is retimed, and ends at CMP's fall, where PRE rises: the precharge never
  meets a compare in progress. MHP/MHN (nfin 3, the drive of the kit inverter that drove CMP
  before) buffer the NAND2 into MCP/MCN's 64 fins, so CMP and INTB see one fin each.
- **One current for both capacitors.** A separate current source per capacitor would turn its
  threshold mismatch straight into a current, and so a duty, offset. Here MCS1-20 charge both,
  so their mismatch (and the bias's) cancels; only the switches differ between the two paths.
- **A current source, not a switch from VDD.** The earlier integrator was a PMOS switch from
  VDD (MT, gate INTB): its current fell as the capacitors charged, and at ff at 3.2 GHz, whose
  window is 1.5 times as long as at 4.8 GHz, CA and CB ran to 0.69 to 0.71 V of 0.735 V, the
  difference compressed to 6.3 mV per % of duty and the cell stopped deciding ("ddet: at 3.2
  GHz the fast corner's window charges the capacitors to the rail"). MCS works near threshold
  and stays in saturation down to about 0.1 V across it, so the charge rises linearly to about
  VDD - 0.15 V and is set by the bias, not by how far the capacitors have charged. Because
  the current no longer follows node T, a steering switch's threshold no longer sets its
  side's current ("ddet: steering switch mismatch moves the zero by about half a percent").
- **A bias whose current is higher hot than cold.** The charge of a window is I x 8 T / C: C
  spreads by cfac (0.8 at ff, 1.2 at ss) and 8 T by 1.5 between the ends of the input's
  range, so a current that is the same at every corner still leaves 2.25 between ss at 4.8
  GHz and ff at 3.2 GHz, and a current set by a resistor (1 / rfac, rfac moving with cfac)
  makes that 4 or more. Near threshold the hot corner's lower thresholds outweigh the fast
  corner's process: a DC sweep of stacks of diode-connected devices from VDD to VSS (a scratch
  deck, not kept; current of a one-fin PMOS mirror at a drain of 0.35 V) gave, per output fin,
  0.85 uA at tt, 1.21 uA at ss and 1.12 uA at ff for PMOS, PMOS, NMOS (nfin 1, 1, 8), against
  9.8, 7.2 and 15.3 uA for PMOS, NMOS (ff/ss 2.1) and 1.64, 2.04 and 2.35 uA for PMOS, NMOS,
  NMOS. With C and the window that is a spread of 2.5 from the least charge (tt, 4.8 GHz) to
  the most (ff, 3.2 GHz), against 4.5 from ss at 4.8 GHz to ff at 3.2 GHz before; 1.5 of it is
  the window's, which no fixed current removes. The stack is a replica of the integrator's
  device: VBP is the gate of a PMOS from VDD, as MCS's is.
- **A degenerated mirror, so that the seeds' current spreads less.** Near threshold a
  threshold shift moves a device's current by about 3 % a mV, so the mirror from MBA to MCS
  turned the seeds' draws (15 mV an instance, averaged over 8 and 20 instances) into about a
  fifth more or less current, and at ff at 3.2 GHz the seeds with the most current charged
  CA and CB to 0.67 V, where the comparator did not decide within the bench's run ("ddet: at
  ff at 3.2 GHz the comparator did not decide within the bench's run"). The resistors RS
  (under MCS) and RA (under MBA) are ideal and draw no mismatch; with about 50 mV across RS,
  a threshold draw moves the current by about a third as much. RA is 2.5 times RS, against
  the mirror's 5:1 of fins, so it drops less than RS (at tt by the scratch operating point
  below: 35 mV at the stack's 9.2 uA against 49 mV at the source's 32.8 uA) and the mirror
  gives 3.6 times the stack's current rather than 5; the fins were doubled (bias and source)
  to bring the current back to about that of the cell without the resistors. A DC operating point of
  the bias and source alone over the 16 seeds (a scratch deck, not kept, drain at 0.35 V, the
  draws of tadlo.mismatch): at ff the current spread from 35.4 to 61.9 uA (13.8 % sigma)
  without the resistors and from 37.5 to 48.2 uA (6.3 %) with them; at tt 27.3 to 46.2 uA
  against 30.1 to 38.4 uA. The cost is headroom: MCS's source sits about 50 mV below VDD, so
  the highest seeds at ff at 3.2 GHz are compressed near the end of the window, which also
  keeps their inputs in the comparator's range. Over the seeds the mean current is a few
  percent above the nominal cell's (near threshold the current of parallel instances is
  convex in their draws).
- **The current never stops, and is steered off outside the window.** A first version kept a
  window switch (MT, gate INTB) between VDD and the current source: node T, held near VSS
  through PRE, then had to charge to a switch's threshold from the source's 30 uA at each
  window's start, which took about 40 ps of charge from whichever capacitor CK selected then,
  1.1 % of duty at 4.8 GHz ("ddet: a window switch above the integrator's current source lost
  the window's start"). Now MCS always conducts: during INTR into CA or CB, outside it through
  the dump MSD, a PMOS of a side's eight fins with its drain at VSS, so T stays at the level
  that a side's switches set when they pass the current into a capacitor at VSS, which is
  where the window starts. The steering gates are NAND2s of CK and INTR, so both switches
  are off outside INTR (CA and CB hold through the compare) and on in turn during it; GD,
  from a third NAND2 of the same size on INTB, turns the dump off during INTR.
- **The window's edges.** The window opens when a steering gate falls with INTR and closes
  when it rises with INTR's fall, both through the same NAND2s; the dump turns off one
  inverter later than the steering gate opens (a short overlap, in which the current splits)
  and on one inverter later than it closes (a short gap, whose charge stays on T). Both come
  in CK's low half, so both hand the current between the dump and CB; what is left is a
  fraction of an inverter delay at each end, against the window's 1.67 to 2.5 ns, and it is
  the same at every phase of INT.
- **Steering drive.** The switches do not hand the current over at the crossing of their
  gates: each turns off when its gate rises through a level set by T, and the charge of the
  short gap goes to the other side. So each interval is bounded by a rising edge of GA and a
  rising edge of GB. Both come from identical NAND2s with identical loads (the rising edge
  through the CK input's PMOS alone, the INTR input's PMOS being off during INTR), fed by a
  complementary pair of matched delay (inverter and transmission gate), so that level
  cancels and the shape of the CK edges matters little ("ddet: steering switches driven by CK
  and an inverter read the duty wrongly"). CKD and CKB each drive one PMOS and one NMOS gate,
  as the inverters' inputs did; the latches' clocks come from an inverter of their own
  (MLP1/MLN1), which adds 2 + 2 fins to CK's load (10 fins in all), so that the steering
  drive's matched pair carries nothing else.
- **PMOS inputs, and both inputs moved down at the compare.** The charge of one window
  spreads by about 2.3 times over the corners and rates: at 50 % duty CA and CB end a window
  near 0.23 V at tt at 4.8 GHz and 0.53 V at ff at 3.2 GHz. NMOS inputs are below threshold at
  ss (the previous comparator took 164 ps to decide a 49 mV input there, and one seed did
  not decide at all: "ddet: the NMOS-input comparator did not decide at the slow corner");
  PMOS inputs alone are below threshold at ff (with VDD 0.735 V and inputs at 0.58 V, a
  version without the shift moved its outputs 65 mV in 100 ps). So a fifth of each capacitor
  (CA2, CB2) has its bottom plate on BP, which is VDD through PRE and INTR and falls to VSS
  when the compare starts (CMP high and INTR low): both inputs then fall by a fifth of VDD (0.13 to 0.15 V), to about 0.09 V
  at tt at 4.8 GHz and 0.39 V at ff at 3.2 GHz (0.44 V for the seed with the most current),
  where the PMOS inputs are on. A shift of 0.15 VDD kept tt's inputs higher but left ff's so
  far off that a seed did not decide within the bench's run ("ddet: at ff at 3.2 GHz the
  comparator did not decide within the bench's run"); the inputs and the PMOS cross pair have
  two fins an instance for the same reason. Their
  difference is kept: the two capacitors and their shift capacitors are equal and ideal, and
  one node moves both. BP is VDD while the capacitors integrate, so the integrator sees 120 fF
  to a quiet node.
- **The compare starts only after the window.** The tail is two PMOS in series: MS1, whose
  gate INTD is INTR's complement through one more inverter (so it turns on only once INTB has
  risen and the steering switches are off), and MS0 on BP (so it turns on only as the shift
  has begun, and BP falls only after INTB rises). A comparator fired by CMP alone decided
  while the integrator still charged CB (an earlier version's CB gained 1.7 mV after CMP
  rose, about 0.2 % of duty).
- **Resets, not equalisers.** While BP is high, MQX, MQY, MQO and MQP hold X, Y, OX and OY
  at VSS, so nothing is carried from one compare to the next and nothing floats; the NOR latch
  holds its state while both OX and OY are low.
- **A defined state at power-up.** Without COX and COY the latch came up in whatever state
  a race gave. As the supply ramps, BP lags it (MCP charges the 48 fF of shift capacitors),
  so the comparator's tail is on for a moment and it fires with CA = CB. In a scratch deck of
  the cell alone through the benches' 100 ps ramp, 10, 8 and 11 of 17 copies (the nominal
  cell and seeds 1 to 16) came up with HIGH = 1 at tt, ss and ff, the nominal one among them
  at each corner. Inside the top at ss the latch came up at 1, and every compare of the
  calibration's staircase at ss kept it there, since that staircase has no window below the
  threshold. Bench model's and bench loop's calibrations then stopped, with no change of
  DD_HIGH to measure its latency by ("ddet: HIGH came up at 1, and the calibration's
  staircase at ss never changed it"). COX (OX to VDD) and COY (OY to VSS) act where the race
  is decided: the ramp lifts OX and not OY, so OX wins and HIGH comes up at 0. Once VDD is
  up, each is a capacitor to a quiet supply, the same load on both outputs, so the compares
  are not tilted; bench dd_offset's decisions were those of the cell without them (the
  attempts at dd_offset, attempt 9d). A
  capacitor on the latch instead (2 fF from HIGHB to VDD) also set the state, but it slowed
  HIGH's rise by more than 30 ps at ss, and a seed did not decide within bench dd_offset's run.
- **A reset of the hold latch, from the power-on reset.** COX and COY decide the power-up
  race only while the supply rises fast: with 1 ns and 10 ns ramps some copies still came up
  at 1 (Limits, below). The latch now has an explicit reset, RSTB, the analog top's
  power-on reset (active low), which already resets div2, div4 and the controller. PRE would
  not do: the controller samples DD_HIGH with dd_s1 at CLK8's falling edge in the middle of
  CMP, dd_s2 takes dd_s1 at the rising edge that ends CMP and begins the next PRE, and the
  decision is taken one edge later (rtl: the controller logic, "Synchronisers and the
  decision cadence"), so a reset on PRE would come after the sample; but it would make HIGH
  a return-to-zero output,
  against the held output of "Tadlo: blocks, ports and benches" and "Architecture and the
  contracts between blocks", and against the benches that start a compare from HIGH = 1 held
  (bench dd_offset's trials by `.ic`, the calibration's staircase, whose DD_HIGH is read at
  its changes). RSTB is low only while the controller is in reset (rst_i low clears dd_s1),
  so the reset never clears a decision that the controller has still to sample.
- **The reset acts on HIGHB and on the latch's hold only.** MRP pulls HIGHB up, and MRN, in
  series with ML8 (the NMOS by which HIGH = 1 holds HIGHB low), opens that hold, so HIGHB =
  1 and HIGH = nor(OX, 1) = 0. No device is added in series with the decision path: OY still
  pulls HIGHB down through ML7 alone, and HIGH still rises through ML1 and ML2; OX and OY
  drive the same gates as before, so the comparator's loads, and with them the compares, are
  unchanged. A form with MRN in series with both ML7 and ML8 (HIGHB = not(RSTB and (OY or
  HIGH)), static in every state) slowed HIGH's rise in the cell bench at ss from 115.3 ps to
  122.7 ps (MRN nfin 2) and 119.5 ps (nfin 4); with MRN on ML8 alone it reads 116.3 ps
  (the cell of 157 transistors; the attempts at dd_offset, "The cell of attempt 9 with its
  latch reset"). The cost of that choice: a compare that fires while RSTB is low
  (at power-up, while BP lags the supply) pulls HIGHB down through ML7 against MRP for as
  long as OY is high; once BP is up (CMP is low throughout the controller's reset) MQP holds
  OY at VSS and MRP brings HIGHB back, so at RSTB's rise HIGH is 0. A reset asserted in the
  middle of a compare, with OY high, takes effect when CMP falls.
- **Latch loads that do not depend on the held state.** OX and OY each drive one NMOS and the
  PMOS next to VDD of their NOR gate, whatever the state held ("ddet: the hold latch loaded
  the comparator outputs unequally").
- **Parallel instances where the mismatch sits.** Under the project's mismatch convention
  every transistor instance draws its own 15 mV threshold, whatever its nfin, so a threshold
  is averaged only over parallel instances. The devices that set the offset are therefore
  made of nfin=1 instances: the steering switches (8 a side), the comparator's inputs (16 a
  side) and its cross pairs (8 PMOS and 4 NMOS a side); the bias's diodes (8 instances each)
  and the current source (20 instances), whose shifts move the current by seed and with it
  how far the capacitors charge (the resistors RA and RS reduce that).

## Sizes and why

| Device | nfin | Reason |
|---|---|---|
| CA1, CB1 | 96 fF x cfac | With CA2/CB2, 120 fF a side, as before, so the switches, comparator and reset keep their sizes; the current is sized to it |
| CA2, CB2 | 24 fF x cfac | A fifth of each side: a shift of VDD/5 brings ff's 0.53 V at 3.2 GHz to about 0.39 V (PMOS inputs on) and keeps tt at 4.8 GHz at about 0.09 V (the reset NMOS's junctions are not forward biased) |
| RS | 1.5 kohm x rfac | About 50 mV at the source's current (33 uA at tt, 41 uA at ff by the scratch operating point): the mirror's sensitivity to the draws falls to about a third, which leaves the source about 0.1 V to stay saturated with T up to about 0.58 V at ff (an estimate from VDD 0.735 V) |
| RA | 3.75 kohm x rfac | The reference side's degeneration, 2.5 times RS (35 mV at the stack's 9.2 uA at tt, by the scratch operating point); the current at tt then stays near the earlier cell's with twice the fins |
| MCS1-20 | 4 each | 80 fins from a 5:1 mirror of MBA's 16: about 41 uA at ff and 33 uA at tt by the scratch operating point, so that the window at 3.2 GHz at ff ends near 0.50 V (0.57 V on CA at 60 % duty) and tt at 4.8 GHz near 0.22 V; 20 instances average the source's thresholds, which move the current (not the offset) by seed; the resistors with the earlier fins gave 26.1 uA at tt (RS 1 kohm, RA 5 kohm, the scratch operating point), hence the doubled fins |
| MBA1-8, MBB1-8 | 2 each | Two PMOS diodes in series take the larger part of VDD, which puts MBA near threshold, where the current is higher hot than cold; 8 instances each average the thresholds that set VBP; two fins an instance (and MBC's 16) keep the stack's current density as before at twice the current |
| MBC1-8 | 16 each | The NMOS diode of the stack: 128 fins against the PMOS's 16 a level, as before 8 to 1 |
| CBP | 20 fF x cfac | VBP to VDD: holds the bias against what the source's gate couples from T and VDD; about 0.2 ns with the diodes' resistance |
| MSD | 8 | The dump has a side's eight fins, its drain at VSS: T keeps the level at which a side's switches pass the current into a capacitor at VSS, the window's start |
| MSA1-8, MSB1-8 | 1 each | Eight instances average the switches' thresholds (each turns off at a level set by T), and their 8 fins keep the drop above the capacitor small |
| MRA, MRB | 3 | Reset of the capacitors within one CLK8 period |
| MLP1/MLN1, MLP2/MLN2 | 2/2, 2/2 | CKL and CKH, the latches' clocks: each drives six one-fin gates of the three stages' transmission gates (and CKL the next inverter's 2 + 2 fins); CK's load grows from 6 to 10 fins |
| XL1, XL2, XL3 | 12 transistors each | cells/ddlat.md: one-fin storage and gates, the output inverter nfin 3 (the drive of the kit inverter that drove INT's pin before) |
| MKP/MKN, MGN/MGP | 2/2, 1/1 | Matched delays of CKB and CKD; they drive the steering gates only |
| MGCP1/MGCP2/MGCN1/MGCN2 | 1 each | CMPN = nand(CMP, INTB): one fin on CMP's pin and on INTB |
| MHP/MHN | 3/3 | CMPQ, into MCP/MCN's 64 fins: the drive that the kit inverter on CMP's pin gave MCP/MCN before |
| MAP/MAP2/MAN/MAN2, MBP/MBP2/MBN/MBN2, MEP1/MEP2/MEN1/MEN2 | 1 each | Three identical NAND2s: the two steering gates, and GD for the dump, so that its edges follow the steering gates' (MEP2's gate at VDD, MEN2's at VDD) |
| MIP/MIN | 2/2 | INTB for GD's NAND2 and for MS1's inverter |
| MCP/MCN | 32/32 | BP drives the 48 fF of CA2 and CB2 plus the tail and the resets, so that the compare begins while CA and CB are moving down together (with 16 fins the fall took about 100 ps at ss); BP falls about 90 ps after the CK fall that launches INTR's fall at tt at 4.8 GHz (INTR, INTB, CMPN, CMPQ, BP) |
| MDP/MDN | 1/1 | Drives only MS1's gate |
| MS1, MS0 | 16, 16 | Tail in two series devices against 32 input fins a side |
| MIA1-16, MIB1-16 | 2 each | The input pair's offset falls with the square root of the number of instances: 16 a side; two fins an instance double the drive, for a decision within about 130 ps at ff at 3.2 GHz, where the inputs sit about 0.3 V below VDD (one fin took about 200 ps for the seed with the most current) |
| MPX1-8/MPY1-8 | 2 each | In series with the inputs, this pair decides much of the compare when the inputs are strongly on (ss after the shift); 8 instances a side average its thresholds; two fins, as the inputs |
| MNX1-4/MNY1-4 | 1 each | Regenerates once the outputs pass its threshold; 4 instances a side |
| MQX, MQY, MQO, MQP | 1 | Resets of the comparator's inner nodes and outputs |
| ML1, ML2, ML5, ML6 | 3 | The NOR's series PMOS: HIGH rises through two of them into the controller's input gate; with 2 fins it took about 50 ps at ss |
| ML3, ML4, ML7, ML8 | 1 | NOR pull-downs |
| MRP | 1 | Pulls HIGHB to VDD while RSTB is low, with nothing against it once OY is reset: it charges HIGHB (two gates and its {cwire}) within tens of ps and adds only its drain to HIGHB (HIGH's rise at ss 116.3 ps against 115.3 ps without the reset, the cell bench) |
| MRN | 1 | In series with ML8 alone, which only holds HIGHB low once ML7 has pulled it there, so its resistance is in no decision's path; one fin as ML8; its node NR carries {cwire} (CW29) |
| COX, COY | 0.25 fF x cfac | OX to VDD, OY to VSS: HIGH = 0 at power-up. In the scratch deck (17 copies at each corner, CK held low or high, the 100 ps ramp), 0.05 fF x cfac left 1 to 3 of 17 at 1 at each corner and 0.1 fF x cfac none, so 0.25 leaves a margin of 2.5. The load on OX and OY is small: in the slowest trial known at ss (seed 13 at 4.8 GHz, CA - CB 3 mV), HIGH reached 0.8 VDD 167 ps after CMP against 165 ps without them. With ramps of 1 and 10 ns some copies come up at 1 (below) |

## Transistor count

203: retiming of INT 40 (the latches' clock inverters 4, three latch stages of 12), steering
drive 12 (CK's inverter and gate 4, two NAND2 8), window and dump 7 (INTB's inverter 2, GD's
NAND2 4, MSD), bias 24, integrator 36 (source 20, switches 16), reset 2, compare phase 10
(CMPN's NAND2 4, CMPQ's inverter 2, BP's inverter 2, INTD's inverter 2), comparator 62 (tail
2, inputs 32, PMOS cross 16, NMOS cross 8, resets 4), latch 10 (two NOR2 8, its reset MRP
and MRN). The netlist (build/netlist/ddet.spice, flattened) holds 203 device lines, each
stage's devices named by its instance (MXL1_MN1 ...), and bench dd_offset's mismatch copies
shift 203 of 203 in every copy.

## Measured figures (schematic)

Offset under mismatch, bench dd_offset (`signoff sim signoff/tadlo.toml dd_offset --corner C
--out build/signoff/ddoff_C` with `minutes` at 120; tt at commit 12d2f3f, ss at ec33cdf and
ff at d2141a1, the same cell and search in all three; run folders
build/signoff/ddoff_C/spec/dd_offset/C; 16 seeds, 15 mV sigma on every transistor instance
of ddet, 203 of 203 shifted in every copy; 8 phases of PRE, INT and CMP against CK over one
input period at 3.2 and 4.8 GHz; bisection to 0.25 % at phase 0, the other phases from that
bracket; trapezoidal at a 2 ps step). offset_pct is the worst seed's bracket end farther
from 50 % over the phases; the nominal cell's threshold, CA and CB near its flip and its
gain at phase 0:

| Corner, rate | offset_pct (worst phase) | Over the 8 phases | Worst seed, midpoint | Nominal over the phases | CA / CB near the flip, gain (phase 0) |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.2464 % (ph7) | 1.2462 to 1.2464 % | seed 8, -1.1213 % (the worst at every phase) | -0.1215 to -0.1210 % | 0.327 / 0.327 V, 11.91 mV per % |
| tt, 4.8 GHz | **1.7443 %** (ph1) | 1.7437 to 1.7443 % | seed 8, -1.6193 % (the worst at every phase) | -0.3696 to -0.3689 % | 0.217 / 0.216 V, 8.70 mV per % |
| ss, 3.2 GHz | 1.0031 % (ph0) | 1.0027 to 1.0031 % | seed 8, -0.8783 % (the worst at every phase) | -0.1285 to -0.1281 % | 0.354 / 0.353 V, 13.01 mV per % |
| ss, 4.8 GHz | **1.5052 %** (ph2) | 1.5046 to 1.5052 % | seed 8, -1.3803 % (the worst at every phase) | -0.1303 to -0.1298 % | 0.234 / 0.235 V, 9.53 mV per % |
| ff, 3.2 GHz | 1.2486 % (ph3) | 1.2479 to 1.2486 % | seed 8, -1.1235 % (the worst at every phase) | -0.6235 to -0.6232 % | 0.499 / 0.498 V, 14.28 mV per % |
| ff, 4.8 GHz | **1.4976 %** (ph2) | 1.4962 to 1.4976 % | seed 8, -1.3726 % (the worst at every phase) | -0.3725 to -0.3719 % | 0.335 / 0.336 V, 12.03 mV per % |

The row is met at every corner and phase: tt 1.7443 %, ss 1.5052 %, ff 1.4976 % (each at 4.8
GHz, seed 8), against 1.9955 / 1.5053 / 1.4971 % for the cell of 157 transistors read at
phase 0 alone and 2.7533 / 2.7444 % for it at tt / ss over the 8 phases. The phases hardly
move a bracket: at tt every cell at every phase other than 0 was read by its two end checks
alone (224 runs a rate), at ss and ff up to 16 runs more a rate went to brackets moved by an
end check, and over the phases the worst bracket end moves by 0.0014 % at most (the CK
duty's own reading from one window to the next) and the nominal threshold by 0.0007 %,
against 1.75 % for the cell of 157 transistors at tt at 4.8 GHz. At ff at 3.2 GHz the
nominal threshold sits at -0.62 %, against +0.13 % for the cell of 157 at phase 0: the
window's edges now come early in CK's low half (INTR 33 to 40 ps after the CK fall at tt),
where that cell's came later in it (INT's pin about 60 ps before the CK rise at 3.2 GHz at
phase 0); that the position inside the low half moves the threshold at ff is the likely
reading, not a run apart. The row keeps 0.75 % of margin at that rate.

The tt run read CA and CB at INT's pin (inside the retimed window); its CA and CB here are
read from its waves at the window's end, as the bench now reads them (as BP begins to fall;
a scratch script, not kept). The nominal cell's CMP-to-HIGH over every compare of the runs:
tt 278 to 487 ps at 4.8 GHz and 356 to 636 ps at 3.2 GHz; ss 343 to 544 and 421 to 706 ps;
ff 240 to 448 and 326 to 611 ps: at most 1.5 T + 232 ps at 4.8 GHz and 1.5 T + 237 ps at
3.2 GHz, both at ss (the nominal-only run at 8 phases read 1.5 T + 242 ps at ss at 4.8 GHz),
under the bound of 1.5 T + 280 ps. Cost: 652 / 663 / 665 runs, 62.3 / 59.1 / 60.1
CPU-minutes and 35.0 / 33.1 / 33.3 minutes of wall time at tt / ss / ff (two jobs, on a
machine that other runs kept at a load of 8 to 10), against 16 to 19 CPU-minutes at one
phase in the clean-clone CI run of 719c638.

Cell bench `benches/cells/ddet_tb.sp` (`nice -n 5 tclsh scripts/run_deck.tcl -kit -corner C
-dir build/run/ddet_tb_C_new benches/cells/ddet_tb.sp`, commit f5f208b; four copies, two
compares each, 4.8 GHz, 1 ps step; CA - CB at INTR's fall):

| Corner | CK duty d49 / d51 | CA - CB at INTR's fall | Gain | Decisions, hold, toggles | CMP to HIGH, falling / rising | Power |
|---|---|---|---|---|---|---|
| tt | 48.43 / 50.44 % | -9.35 / +8.07 mV | 8.70 mV per % | 0 and 1 at both compares; held; both toggles | 276.3 / 283.9 ps | 41.9 uW |
| ss | 48.09 / 50.09 % | -13.49 / +5.54 mV | 9.52 mV per % | 0 and 1 at both compares; held; both toggles | 339.5 / 350.3 ps | 48.7 uW |
| ff | 48.58 / 50.59 % | -9.93 / +14.21 mV | 12.06 mV per % | 0 and 1 at both compares; held; both toggles | 239.7 / 245.2 ps | 51.9 uW |

CMP to HIGH here is one phase of INT against CK (the deck's); bench dd_offset's range over 8
phases is above (What it does). The power is one detector's over one PRE, INT, CMP sequence
(37.3 uW at tt and 44.8 uW at ss for the cell of 157 transistors: the three latch stages and
their clock inverters switch with CK at all times). Where the cell of 157 read CA - CB 5 ps
before INT's source edge fell (9.23 mV per % at tt), this reads it at INTR's fall, the
retimed window's end.

Power-up, cell bench `benches/cells/ddet_powerup_tb.sp` (`nice -n 5 tclsh
scripts/run_deck.tcl -kit -corner C -dir build/run/ddet_powerup_C_new
benches/cells/ddet_powerup_tb.sp`, tt and ss at commit 8ad5b4d (its deck and the cell of
f5f208b), ff at 6fea290 (the same deck and cell); 3.7 minutes at tt): the nominal cell on a
supply ramped from 0 in 100 ps and in 10 ns (uic), PRE high
and INT, CMP low as the controller's reset holds them, CK from obuf into 20 fF held low (l)
or high (h) until the release and a 4.8 GHz clock of 30 % (l) or 70 % (h) duty from then on;
with the power-on reset (RSTB low through two kit inverters until 1 ns after the ramp's end)
and without it (RSTB tied to the supply). HIGH as a fraction of VDD at the ramp's end, at
the release, its highest value from 80 % of the ramp to the release, and at the end of the
compare after the release:

| Corner, ramp | RSTB | At the ramp's end | At the release | Highest, 0.8 ramp to release | After the compare, h / l |
|---|---|---|---|---|---|
| ff, 100 ps | reset | 0.0239 | 0.0000 | 0.095 | 1.0000 / 0.0000 |
| ff, 100 ps | tied high | 0.0351 | 0.0000 | 0.234 | 1.0000 / 0.0000 |
| ff, 10 ns | reset | 0.0003 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |
| ff, 10 ns | tied high | 0.0003 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |
| ss, 100 ps | reset | 0.0466 | 0.0001 | 0.178 | 1.0000 / 0.0000 |
| ss, 100 ps | tied high | 0.0822 | 0.0001 | 0.223 | 1.0000 / 0.0000 |
| ss, 10 ns | reset | 0.0006 | 0.0001 | 0.0006 | 1.0000 / 0.0000 |
| ss, 10 ns | tied high | 0.0006 | 0.0001 | 0.0006 | 1.0000 / 0.0000 |
| tt, 100 ps | reset | 0.0275 | 0.0000 | 0.145 | 1.0000 / 0.0000 |
| tt, 100 ps | tied high | 0.0553 | 0.0000 | 0.231 | 1.0000 / 0.0000 |
| tt, 10 ns | reset | 0.0004 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |
| tt, 10 ns | tied high | 0.0004 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |

HIGH is 0 right after power-up with either ramp, and the first compare after the release
decides as CK's duty sets it, with INT's retiming stages released from their reset by the
same pin. The figures of the cell of 157 transistors on the deck with CK held (attempts at
dd_offset, "The cell of attempt 9 with its latch reset") were within 0.01 of these.

The fault tests/faults/ddet_steering_swapped.patch applies to this cell unchanged and is
caught: on a copy of commit 8ad5b4d with the patch applied (build/fault_ddet, `make
netlist` there), `nice -n 5 tclsh benches/dd_offset.tcl -corner C -jobs 1 -dir
build/run/fault_ddet_C`: the nominal cell's sense is inverted at both rates at tt, ss and ff,
and the designed-sense search runs to the end of its reach: offset_pct 10.0056 % at tt,
9.9965 % at ss and 10.0034 % at ff, against 2 %; 40 runs and 4.9 to 5.6 CPU-minutes a
corner.

## Limits and open points

- Bench loop and bench model ran with the retimed cell in the clean-clone CI run of commit
  dcd2857: the closed loop on transistors locked at tt, ss and ff, and rows duty, phase_error
  and model_agreement were met (schematic; the datasheet, Measured figures). In the loop the
  retiming moves the compare one to two CKOUT periods after CMP (the controller's margin for
  it: "Synchronisers and the decision cadence" in the logic's README, row dd_high) and puts
  the window's edges in CKOUT's low half, where the threshold of the cell of 157 sat about 1
  % lower than where the loop put them at tt (the attempts at dd_offset, attempt 10).
- **CK must run for INT to pass: a dead zone at extreme duties.** XL2 is transparent only
  while CK is high and XL1, XL3 only while it is low: with CK stopped, or with pulses too
  narrow for the stages, INTR keeps its last value, no window runs, and the compare (started
  at CMP where INTR stays low) decides on CA and CB as PRE left them, by the comparator's
  offset and history. A scratch copy of benches/cells/ddet_tb.sp at tt at 4.8 GHz (eight
  copies at source duties 4 to 96 %, two compares each; build/scratch/narrow, run folder
  build/run/narrow_tt, not kept in the project): at CK duties of 10.3, 15.2, 83.6 and 88.1 %
  INTR ran and both compares decided right (0, 0, 1, 1); at a CK duty of 94.9 % (CK low for
  about 10 ps at the pin) and where CK did not cross VDD/2 at all (source duty 4, 8 and
  96 %) INTR never rose and the two compares decided 1 and then 0 in each copy. The cell of
  157 transistors decided such duties by CK's level (0 with CK low, 1 with CK high). In the
  controller's normal sequence the dead zone is met only at the odd search's first decision:
  the transfer sets P_O = P_E (Delta = 0, CKOUT standing still), the search takes its flip
  only after a 0 (rtl: the sequencer's ODD row, "armed by a 0"), and its coarse steps of 32
  positions (about 26 % of T at tt, 34 % at ss at 4.8 GHz) turn at the first duty above 50 %,
  so no decision of it falls above 88 %; tracking holds the duty near 50 %. A forced odd
  position in the dead zone (the force path) would be read arbitrarily until the search
  leaves it, and could take a reversal there for its lock (signoff/pending,
  ddet-duty-dead-zone). With CK standing still at the pin the case fails at ss and at ff as
  it does at tt: a scratch copy of the same bench at 4.8 GHz (four copies at source duties 4,
  5, 95 and 96 %, CK from obuf into 20 fF never crossing VDD/2 at the pin, two compares each;
  build/scratch/deadzone, run folders build/run/deadzone_tt, _ss and _ff at commit 2e98a75,
  not kept in the project) decided 1 and then 0 in every copy at tt, ss and ff. Not run: 3.2
  GHz, and the narrowest pulse between the duties above.
- **The latency follows the phase and the duty.** HIGH changes (1 + D) T + 280 ps at most
  after CMP's pin, against 200 ps for the cell of 157: bench dd_offset's nominal-only runs at
  8 phases read 278 to 487 ps at tt at 4.8 GHz (What it does). The phase-domain model takes
  the median of the bench's compares at one phase (dd_latency); the controller's margin for
  the bound is the logic README's row dd_high.
- **The power-up state without the reset.** With RSTB held high, COX and COY set HIGH = 0
  for every copy at every corner with the benches' 100 ps ramp; with a 1 ns ramp 4 of 17
  copies came up at 1 at ff, and with a 10 ns ramp 2, 2 and 6 at tt, ss and ff (the scratch
  deck of the cell without its reset, the sizes' table, COX and COY). With RSTB low until
  the supply is up, as the
  analog top's power-on reset holds it, the latch is set by MRP and MRN, not by the race
  (Measured figures, power-up). A scratch deck at ss (build/run/ddet_powerup_seeds_ss, not kept: the
  copies of ddet_powerup_tb's slow-ramp cell for the nominal cell and the mismatch copies of
  seeds 1 to 16 from `python3 -m tadlo.mismatch copy`, CK low, 10 ns ramp, with the reset and
  with RSTB tied high; `tclsh scripts/run_deck.tcl -kit -corner ss -dir
  build/run/ddet_powerup_seeds_ss build/run/ddet_powerup_seeds_ss/seeds_tb.sp` at commit
  46710e0, 4.3 minutes) read HIGH at the release at most 0.0003 VDD in all 34 copies: with
  the reset 17 of 17 at 0, and without it 17 of 17 at 0 as well. So this stimulus (PRE, INT,
  CMP and CK from kit inverters on the ramped supply) does not reproduce the race in which
  2 of 17 came up at 1 at ss in the earlier scratch deck (whose stimulus was not kept), and
  the run shows the reset's copies defined, not a case that the reset turns from 1 to 0. The
  reset forces HIGHB through a path with nothing against it once OY is reset, which no
  threshold draw changes.
- **COX and COY are kept.** With the reset they no longer set the state in the analog top,
  where RSTB is low through the ramp, so the top no longer needs them. They were not
  removed: no bench dd_offset run of the cell without them was made with the reset in place
  (that would be the run to show that nothing changes for the worse), and for a copy whose
  RSTB is tied high (ddet_powerup_tb's copies n) they still set the state for fast ramps.
- **The margin at tt at 4.8 GHz.** The row is met there by 0.26 % (1.7443 %, seed 8,
  midpoint -1.6193 %; the cell of 157 transistors read 1.9955 % at phase 0, its seed 8 one
  bracket step lower, -1.8708 %, with the same nominal threshold, -0.37 %). In the cell of
  attempt 8b, at a lower common mode, most of seed 8's offset there was its comparator's, by
  a run with one group of devices mismatched at a time; not run for this cell. More current
  at tt would raise the gain and the common mode there, but also the window charge of the
  seeds with the most current at ff at 3.2 GHz, where the comparator slows above about 0.6 V.
  What is left to try: a comparator whose regeneration does not go through its inputs (a
  double-tail latch), which would decide at a higher common mode and let the current rise.
- **The retimed window is about 7 ps short.** INTR rises about 40 ps and falls about 33 ps
  after its CK fall at tt at 4.8 GHz (VDD/2 crossings, the scratch deck of the dead zone
  above, CK duties 10 to 88 %): XL3's output is faster falling than rising. The shortfall
  comes out of CK's low half, so CB loses it: about 7 / (16 T), 0.2 % of duty at 4.8 GHz and
  0.14 % at 3.2 GHz, towards a negative threshold, part of the nominal cell's -0.26 % at tt
  at 4.8 GHz; it does not move with the phase. Output edges of XL3 matched in delay would
  remove it (not tried), as would a window measured at the steering gates' edges rather than
  INTR's crossings (not measured).
- The resistors RA and RS are ideal (scaled by rfac like every passive of the project), with
  no mismatch under the project's convention; a drawn resistor's own mismatch would add to the
  source's spread by seed.
- The integrating current flows at all times (into the dump outside INT), and so does the
  bias's: by the scratch operating point, 32.8 uA at tt and 40.8 uA at ff through MCS and
  9.2 uA at tt through the stack, about 29 uW of the 41.9 uW that the cell bench gives at tt;
  the latch stages and their clocks, switching with CK, add about 4.6 uW (37.3 uW for the
  cell of 157 transistors).
