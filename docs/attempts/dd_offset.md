# Attempts at the row dd_offset (duty detector offset before trim, 2% or less)

## 1. The 36-transistor cell, 65 fF (signoff sim, schematic, before junction areas)
Worst of 16 seeds 2.14% at tt, 2.82% at ss, 4.03% at ff (docs/failures/dd-offset-mismatch-budget.md).

## 2. 96 transistors: parallel one-fin switches, comparator inputs and cross pairs, 120 fF (CI run of signoff, schematic)
Before junction areas (`signoff sim`, by hand): 1.14% at tt, 1.56% at ss, 1.44% at ff. In
the `.ci/run` that the README names, with junction areas: 1.24% at tt and 1.49% at ff
(met); at ss the bench stopped on seed 7, whose comparator ended one compare at 0.156 V,
between the rails, so ss has no figure. Next: a compare that resolves within the bench's
window at ss (the comparator's tail and the time it is given), then the ss figure.

## 3. PMOS-input StrongARM, both inputs moved down at the compare (by hand, schematic)
The comparator of attempt 2 did not decide at ss ("ddet: the NMOS-input comparator did not decide at the slow corner").
A PMOS-input StrongARM on the same capacitors decided at ss but not at ff (inconsistent
decisions at 53.4 %, no figure; `-nominal-only 1`, a scratch run folder outside the repository, not kept; recorded with commit dc74b8f). With a
fifth of each capacitor on BP = not CMP (30 fF of 120 fF, BP driven by an nfin=16 inverter),
the tail gated by INT's complement and the compare phase, and a NOR latch, 103 transistors:
`tclsh benches/dd_offset.tcl -corner ss -dir DIR -jobs 1` (DIR a scratch folder outside the
repository, not kept;
the bench then bisected from a 46 to 54 % source bracket, 6 halvings, 0.125 %): worst 1.15 %
at seed 4 (bracket end 1.22 %), nominal +0.15 %, 118 runs. ss met; tt and ff not run with
that version (the shift driver was then made faster: "ddet: the shift driver and the hold latch were slow
at the slow corner").

## 4. The same, shift driver nfin=32 and 24 fF shift capacitors, NOR PMOS nfin=3 (signoff sim, schematic)
103 transistors (the ddet page). The bench now centres its bracket on 50 % at CK and bisects
to 0.25 %; its figure is the worst bracket end ("The sign-off benches", section dd_offset).
`signoff sim signoff/tadlo.toml dd_offset --corner C`, run folders
build/signoff/tadlo.sim.dd_offset/spec/dd_offset/C (each sim empties the last; copies kept in
build/run/dd_offset_so_C):

| Corner | offset_pct (worst bracket end) | Worst seed, midpoint | Nominal | Resolution | Runs |
|---|---|---|---|---|---|
| tt | 0.9970 % | seed 8, -0.8718 % | -0.1216 % | 0.2507 % | 87 |
| ss | 1.4947 % | seed 4, +1.3698 % | +0.3695 % | 0.2504 % | 80 |
| ff | 0.9975 % | seed 8, -0.8726 % | -0.1198 % | 0.2564 % | 87 |

Met at all three corners, 0.5 % or more under the row's 2 %. By hand before the signoff runs
(`tclsh benches/dd_offset.tcl -corner tt -dir build/run/dd_offset_tt_a3 -jobs 1`, one CK period
more before the window): tt 0.9969 % (seed 8, -0.8717 %), nominal -0.1216 %, 87 runs.

## 5. The same cell, the bench at 3.2 and 4.8 GHz (signoff sim, schematic)
The bench now runs each cell at both ends of the input's range and takes the worse
(benches/dd_offset.tcl at commit cccf289, "The sign-off benches", section dd_offset). At ff
it stops on the nominal cell's sense at 3.2 GHz (`signoff sim signoff/tadlo.toml dd_offset
--corner ff`, run folder build/signoff/tadlo.sim.dd_offset/spec/dd_offset/ff): at CK duty
60.001 % HIGH decided 0, CA 0.714 V and CB 0.642 V at the window's end with VDD 0.735 V
("ddet: at 3.2 GHz the fast corner's window charges the capacitors to the rail"). Not met at
ff. The nominal cell at tt decides at both frequencies (`tclsh benches/dd_offset.tcl -corner
tt -nominal-only 1 -jobs 2 -dir build/run/ddnom_tt`): 3.2 GHz CA/CB 0.512/0.510 V near the
flip, 14.57 mV per % of duty, offset_nominal_pct -0.1229; 4.8 GHz 0.364/0.359 V, 13.77 mV
per %, -0.1216. The cell bench at 3.2 GHz (benches/cells/ddet_tb.sp with its period 312.5 ps,
`tclsh scripts/run_deck.tcl -kit -corner C`, a scratch copy under build/hand): ff 6.26 mV per
%, CA/CB 0.685 to 0.695 V, no toggle at 45 % after 55 %; tt 14.63 mV per %, 0.50 to 0.52 V,
toggles correct.

## 6. Capacitors 1.5 times as large, 144 + 36 fF a side (by hand, schematic, nominal cell only)
So that the 3.2 GHz window at ff ends where the 4.8 GHz one did (the same VDD/5 shift), on a
copy of the worktree with CA1/CB1 144 fF and CA2/CB2 36 fF (not committed; build/att1/tadlo),
`tclsh benches/dd_offset.tcl -corner C -nominal-only 1 -jobs 1 -dir build/run/ddnom_C`: ff
sense 1 at both frequencies, at 3.2 GHz CA/CB 0.592/0.587 V near the flip, 13.51 mV per %,
offset_nominal_pct -0.1241; ss at 3.2 GHz 0.205/0.202 V, 8.25 mV per %, +0.1213 (the gain of
today's cell at ss at 4.8 GHz); ss at 4.8 GHz 0.136/0.133 V, 5.61 mV per % (8.2 with
today's capacitors), offset_nominal_pct +0.3695 (as today's). The 4.8 GHz gain at ss is
lost by a third, which raises the comparator's share of the offset at ss, today's worst
corner (1.49 % of the row's 2 %). The seeds were not run with this version, so
its offset is not known; the shift of a fifth of VDD brings ss at 4.8 GHz to about 0 V, where
the reset NMOS's junctions are near forward bias. Open.

## 7. A third of each capacitor on the shift node, 80 + 40 fF a side (by hand, schematic)
120 fF a side as before, so the gain at ss at 4.8 GHz is kept, and a shift of VDD/3 at the
compare (commit 4de0139). `tclsh benches/dd_offset.tcl -corner C -jobs 1 -dir
build/run/dd_offset_C` at 4de0139, the 3.2 GHz part (the 4.8 GHz part at ff and tt was
stopped):

| Corner, 3.2 GHz | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain |
|---|---|---|---|---|---|
| tt | 0.7520 % | seed 14, +0.6270 % | -0.1228 % | 0.514 / 0.509 V | 14.55 mV per % |
| ss | 1.0032 % | seed 8, -0.8784 % | +0.1213 % | 0.302 / 0.300 V | 11.58 mV per % |
| ff | 2.0007 % | seed 2, +1.8757 % | +0.1259 % | 0.694 / 0.689 V | 6.21 mV per % |

At ss at 4.8 GHz (the same run, the 4.8 GHz part): 1.9947 % (seed 4, +1.8696 %), nominal
+0.3695 %, CA / CB 0.202 / 0.199 V, 8.24 mV per %, 167 runs over both frequencies in 763 s
of wall time at one job. The detector now decides at ff at 3.2 GHz, but the worst seed's
bracket end there is 2.0007 %, over the row's 2 %, the integrator still near the rail, and
the inputs shifted to about 0 V at ss at 4.8 GHz took that corner from 1.4947 % to 1.9947 %.
Not met; taken back (the cell is again the one of attempt 4). A third variant, 92 + 46 fF a
side with the same third on the shift node, was started at ff and tt and stopped before any
figure, for the cores.
