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

**Fix.** Not made yet. Tried by hand (docs on the attempts at dd_offset, attempt 6): the
capacitors 1.5 times as large (144 + 36 fF a side), so that the 3.2 GHz window at ff ends
where the 4.8 GHz one did: at ff the nominal cell then decides at both frequencies. Its cost
at 4.8 GHz at ss (the window's end near 0.13 V, a third less gain) and its offset over the
seeds are not measured.
