# ddet: at 3.2 GHz the fast corner's window charges the capacitors to the rail

**Seen.** With bench dd_offset run at 3.2 GHz as well as 4.8 GHz (benches/dd_offset.tcl at
commit cccf289, `signoff sim signoff/tadlo.toml dd_offset --corner ff`, schematic), the
nominal cell's compare at CK duty 60.001 % decided 0 from 0 held: CA and CB ended the
window at 0.714 V and 0.642 V, VDD 0.735 V. The cell bench at 3.2 GHz (benches/cells/ddet_tb.sp
with its period set to 312.5 ps, a copy in the run folder build/hand, `tclsh
scripts/run_deck.tcl -kit -corner C`): at ff CA and CB at 0.685 to 0.695 V, 6.26 mV of CA - CB
per % of duty (14.0 at 4.8 GHz), and a compare at 45 % after one at 55 % kept HIGH = 1 (no
toggle); at tt 0.50 to 0.52 V and 14.6 mV per % (13.8 at 4.8 GHz), toggles correct.

**Cause.** The integrator is a PMOS switch from VDD, not a current source: the window is 8
input periods, 1.5 times as long at 3.2 GHz, and at ff its charge (0.59 V at 4.8 GHz) heads
for the rail, where the tail loses its drain voltage and the difference compresses; the
compare's shift of VDD/5 then leaves the PMOS comparator's inputs near 0.55 V, within 0.2 V
of VDD, where they hardly conduct.

**Fix, partial.** An integrating current set by a bias, not by a switch's strength (commit 9fb7fef;
cells/ddet.md; the attempts at dd_offset, attempt 8): a PMOS current source MCS1-20 from
VDD, its gate on VBP from a near-threshold stack of diodes (two PMOS levels and one NMOS
level), which never stops (outside INT it flows to VSS through a dump switch) and which NAND2s
of CK and INT steer to CA or CB. Its current is higher at the hot slow corner than at the
cold fast one, which takes the spread of a window's charge from 4.5 (ss at 4.8 GHz to ff at
3.2 GHz) to about 2.3 (tt at 4.8 GHz to ff at 3.2 GHz), and it stays linear to about VDD -
0.15 V. Sized for ff at 3.2 GHz: the nominal cell's CA and CB end that window near 0.53 V
with 15.5 mV per % of duty (6.3 mV before), and the comparator, with two fins an input
instance, decides there. Bench dd_offset under signoff sim at 9fb7fef: 1.7461 % at tt and
1.2551 % at ss (met), and at ff at 3.2 GHz the seeds with the most current (their draws give
the near-threshold bias up to a fifth more) still end the window above 0.6 V, and one of them
did not decide within the bench's run ("ddet: at ff at 3.2 GHz the comparator did not decide
within the bench's run"), so ff has no figure yet.
Tried before (the attempts at dd_offset, attempts 6 and 7): capacitors 1.5 times as large
decide at ff at 3.2 GHz but take a third of the gain at ss at 4.8 GHz; a third of each
capacitor on the shift node (commit 4de0139, taken back in the next commit) gave 2.0007 % at
ff at 3.2 GHz and 1.9947 % at ss at 4.8 GHz.
