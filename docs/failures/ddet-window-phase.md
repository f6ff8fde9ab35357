# ddet: the threshold moved with the phase of the window against CK

**Seen.** Bench dd_offset read every cell with INT's edges at one phase against CK (just
before a CK rise, in CK's low half). In the analog top INT reaches the detector at CLK8's
edge plus the controller's output delay, and its phase against CKOUT moves through the
whole period with the lines' codes and the rate. With the bench reading every seed at 8
phases over one input period (the edges of PRE, INT and CMP moved together in steps of T /
8; `nice -n 5 tclsh benches/dd_offset.tcl -corner tt -jobs 2 -dir build/run/ddph_old_tt` on
a copy of commit 9368a8b under build/oldcell, the cell of 157 transistors; schematic; 1116
runs, 46 min 22 s of wall time, 82.1 CPU-minutes), the nominal cell's threshold moved
from -0.37 % at phase 0 to +1.38 % at phase 4 at 4.8 GHz (phases 0 to 7: -0.37, +0.63,
+0.88, +0.88, +1.38, +0.38, -0.12, +0.13 %) and from +0.13 to +0.63 % at 3.2 GHz, and the
row's figure was 2.7533 % at tt (4.8 GHz, phase 4, seed 4, midpoint +2.6283 %) against 2 %;
at phase 0 alone, as the bench read it before, 1.9955 % (seed 8). Per phase at 4.8 GHz:
1.9955, 2.2542, 2.5033, 2.2534, 2.7533, 1.5033, 1.7466, 1.5033 %; at 3.2 GHz 1.2520,
1.0018, 1.7528, 1.5019, 1.5019, 1.5019, 1.0020, 1.0021 % (seed 14 at every phase). At ss
(the same with `-corner ss -jobs 3 -dir build/run/ddph_old_ss`, 959 runs, 26 min 7 s):
2.7444 % (4.8 GHz, phase 4, seed 4), the nominal threshold -0.13 to +1.62 % over the phases
at 4.8 GHz; at phase 0 alone 1.5053 %.

**Cause.** The window's edges were INT's edges at the pin, through the steering NAND2s.
They are not neutral to CK's level: in CK's high half the window opens and closes by
handing the current between the dump and CA, in its low half between the dump and CB, and
the part of a CK pulse cut by an edge inside it depends on the phase; the two ends do not
cancel, so the threshold follows the phase.

**Fix.** ddet retimes INT to CK (cells/ddet.md, "The window retimed to CK"): three latch
stages (cells/ddlat.sch), the first transparent while CK is low, then a flip-flop on CK's
fall, so that the window's edges come just after a CK fall whatever INT's phase, and the
compare starts at the retimed INT's fall. The nominal threshold is then the same at every
phase to 0.001 % of duty (`tclsh benches/dd_offset.tcl -corner C -nominal-only 1 -phases 8
-freqs 4.8 -jobs 1`: -0.2600 to -0.2593 % at tt, -0.1460 to -0.1454 % at ss, -0.3882 to
-0.3875 % at ff; run folders build/run/dbg_new_nom, build/run/ddnom8_ss, build/run/ddnom8_ff),
and bench dd_offset over the 8 phases and both rates (`signoff sim signoff/tadlo.toml
dd_offset --corner C --out build/signoff/ddoff_C`) reads 1.7443 % at tt, 1.5052 % at ss and
1.4976 % at ff, each the same at every phase to 0.0014 % (the duty detector's page,
Measured figures).
