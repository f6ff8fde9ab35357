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

**Fix.** Not found yet; the cell is as before (a fifth of each 120 fF capacitor on the shift
node). Tried (the attempts at dd_offset, attempts 6 and 7): capacitors 1.5 times as large
decide at ff at 3.2 GHz but take a third of the gain at ss at 4.8 GHz; a third of each
capacitor on the shift node (commit 4de0139, taken back in the next commit) decides at ff
at 3.2 GHz, but the worst seed's bracket end there was 2.0007 % (the integrator still near
the rail, 6.2 mV per %) and at ss at 4.8 GHz, with the inputs shifted to about 0 V, 1.9947 %
against 1.4947 % with a fifth. The two ends want opposite things of one fixed capacitor and
shift: the charge spreads 4.5 times from ss at 4.8 GHz to ff at 3.2 GHz. What is left to
try: an integrating current set by a bias rather than by a switch's strength, or a
comparator whose inputs work near either rail.
