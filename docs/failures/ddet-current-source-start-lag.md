# ddet: a window switch above the integrator's current source lost the window's start

**Seen.** A first version of the bias-defined integrator (not committed): the window switch MT
(PMOS, nfin=4, gate INTB) from VDD to a node U, the current source MCS1-16 (nfin=2, gate
VBP) from U to the steering node T, the PMOS steering switches and their inverters as before.
Bench dd_offset's nominal cell (`tclsh benches/dd_offset.tcl -corner C -nominal-only 1 -jobs 1
-dir build/run/a8nom_C`, schematic) decided at both rates at ff, but its threshold sat 1.1 %
off at 4.8 GHz and not at 3.2 GHz:

| Corner | offset_nominal_pct, 3.2 / 4.8 GHz | CA / CB near the flip, 3.2 / 4.8 GHz | Gain, mV per % |
|---|---|---|---|
| ff | -0.1241 / +1.1276 | 0.314 / 0.307, 0.207 / 0.203 V | 11.68 / 7.34 |
| ss | +0.3712 / +1.1197 | 0.203 / 0.198, 0.134 / 0.130 V | 8.00 / 4.85 |

The waves of the trial nearest the flip at ff at 4.8 GHz (the bench's deck with T, U and VBP
written too, run by hand under build/run/dbg): INT rose at 104.7 ps; U reached VDD by 120 ps,
but T, held near VSS (0.013 V) through PRE, took until about 160 ps to reach the 0.31 V at which
a steering switch passes the current, and CB (selected while CK was low, until about 115 ps)
gained nothing in that time; at INT's fall T stayed at 0.33 V.

**Cause.** With a current source instead of a switch from VDD, node T (the drains of 32 source
fins and the sources of 16 switch instances, about 4 fF) charges from VSS to a switch's
threshold at the source's 30 uA, not at a switch's hundreds of uA: about 1.2 fC, or 40 ps of
the window, is taken from whichever capacitor is selected when INT rises, and nothing gives it
back at the end. At 4.8 GHz that charge is 1.1 % of duty (CA - CB is about 1 fC per % there);
at 3.2 GHz the phase of CK at INT's rise differs, and so does the share.

**Fix.** The current source never stops (commit 537ef41, kept in the cells since): MCS1-16 from VDD
straight to T, and outside INT the current flows through a dump switch MSD (PMOS, nfin=8, as a
side's switches, drain at VSS), so T stays at the level that a switch into a capacitor at VSS
sets; the steering gates are NAND2s of CK and INT, so both switches are off outside INT, and
GD = NAND(INTB, VDD) turns the dump off. Both window edges are INT's, through NAND2s, and no
node swings at the window's start. The same bench on it: offset_nominal_pct +0.1259 / -0.1199 %
at ff and +0.1212 / +0.1193 % at ss (3.2 / 4.8 GHz), each within its 0.25 % bracket of 0.
