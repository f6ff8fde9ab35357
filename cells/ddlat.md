# ddlat: one latch stage of the duty detector's retiming of INT

Ports, in order: `D EN ENB RSTB Q VDD VSS`. 12 transistors (nmos_lvt / pmos_lvt, l=20n) and
{cwire} on each of its five driven nets (A, B, NS, F, Q). It is a stage of ddet only, drawn
as a symbol of its own (cells/ddlat.sym) and flattened into ddet's netlist by
scripts/netlist.tcl (each of its transistors becomes a device line of ddet, MXL1_MN1 for MN1
in XL1, so that every instance draws its own mismatch). No bench reads it alone; its figures
are ddet's (cells/ddet.md). All figures are schematic (pre-layout) figures.

## What it does

A static level-sensitive latch: Q = D while EN is high (ENB low), Q holds while EN is low.
RSTB low forces Q = 0 whatever D and the clocks, and holds it. EN and ENB are complementary
clocks made from CK inside ddet (CKL = not CK, CKH = not CKL), so one stage is transparent
while CK is low (EN = CKL) and another while CK is high (EN = CKH).

## Topology

| Part | Devices | What they do |
|---|---|---|
| Input gate | MN1 (gate EN), MP1 (gate ENB) | a transmission gate from D to the storage node A, on while EN is high |
| Storage | MP2/MP3/MN2/MN3, MP4/MN4 | B = NAND(A, RSTB) and F = not B: with RSTB high, B = not A and F = A |
| Hold gate | MN5 (gate ENB), MP5 (gate EN) | a transmission gate from F back to A, on while EN is low: the loop A -> B -> F -> A holds the state |
| Output | MP6/MN6 | Q = not B, the stage's drive, apart from the storage loop |

With RSTB low, B = 1 through MP3 whatever A is, so Q = 0 and F = 0, which the hold gate
puts back on A: the stage stays at 0 with no clock at all, which is how the power-on reset
finds it (CKOUT stands still while the dividers are held in reset).

## Why this topology

- **Static, not dynamic.** The stage must hold through the reset and whenever CK stops
  (CKOUT stands still while the dividers are held and where both lines' codes are equal);
  a dynamic node would lose its state.
- **The reset in the storage loop's gate.** The NAND takes RSTB where the inverter would
  be, so the reset adds two devices and no device in series with the data path from D to
  Q (TG, NAND, inverter).
- **No contention.** The input gate and the hold gate are on in opposite halves of CK, so a
  write never fights the loop (apart from the few ps in which CKL and CKH cross).

## Sizes and why

| Device | nfin | Reason |
|---|---|---|
| MN1/MP1, MN5/MP5 | 1 | The gates drive one storage node each ({cwire} and two gate fins) |
| MP2/MP3/MN2/MN3, MP4/MN4 | 1 | The storage loop's gates; one fin is enough for a node of {cwire} and a few gate fins within a few ps |
| MP6/MN6 | 3 | The drive of the kit inverter (INVx1_ASAP7_75t_L, nfin 3) that drove ddet's INT pin before the retiming: the last stage drives INT's load inside ddet (the INT inputs of the two steering NAND2s and INTB's inverter, MIP/MIN) as that inverter did; the stages before it drive the next stage's input gate |

## Where it is used

ddet holds three in a row on INT (XL1, XL2, XL3; cells/ddet.md, Topology, "Retiming of INT"): XL1
transparent while CK is low (it captures INT at CK's rise and has CK's high half to
resolve), then XL2 (transparent while CK is high) and XL3 (transparent while CK is low),
which together are a flip-flop on CK's falling edge: the retimed INT changes only just
after a CK fall. The cost of the three stages is 36 transistors of ddet's 203.
