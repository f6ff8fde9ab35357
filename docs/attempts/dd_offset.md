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
