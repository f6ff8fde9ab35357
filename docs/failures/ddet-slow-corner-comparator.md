# ddet: the NMOS-input comparator did not decide at the slow corner

**Seen.** Bench dd_offset at ss on the 96-transistor cell (NMOS-input StrongARM, capacitors
reset to VSS and charged up, 120 fF): CA and CB ended the window near 0.2 V; the nominal cell
took 164 ps from CMP to HIGH with a 49 mV input, and seed 7 ended one compare with HIGH at
0.156 V, between the rails, so the bench stopped without a figure (the `.ci/run` that the
README names). A PMOS-input StrongARM on the same capacitors (`-nominal-only 1`, by hand,
schematic, a scratch run folder outside the repository, not kept; recorded with commit 5fc9a4a) failed the other way at ff: the capacitors
ended at 0.56 to 0.61 V with VDD 0.735 V, the inputs' source-gate voltage was 0.17 V, the
outputs moved 65 mV in the 100 ps after the tail turned on, HIGH stayed at the state it held
to the end of the run, and the search read 0 with 0 held and 1 with 1 held at 53.44 % of
duty (inconsistent decisions, no figure).

**Cause.** One window's charge spreads by about three times between ss and ff, so the
capacitors' end voltage runs from about 0.20 V (ss) to 0.59 V (ff). No single input pair
is on over that range at these supplies: NMOS inputs are below threshold at the bottom,
PMOS inputs at the top. A larger capacitor brings ff down but takes signal (mV per % of
duty) from ss, where the offset is already largest.

**Fix.** PMOS inputs, and both inputs moved down by a fifth of VDD at the compare: a fifth
of each capacitor (CA2, CB2, 24 of 120 fF) has its bottom plate on BP = not CMP, which is
VDD while the capacitors reset and integrate and falls to VSS when CMP rises. The inputs
then sit near 0.07 V at ss and 0.44 V at ff, where the PMOS pair is on; the difference is
kept, since one node moves both equal capacitors. The comparator's tail waits for BP and
for INT's complement (INTD), so it compares only after the window has ended. With this,
the nominal cell decided in every run at tt, ss and ff (`-nominal-only 1`), and the cell
bench at tt read 78 and 85 ps from CMP to HIGH with a 5 % input.
