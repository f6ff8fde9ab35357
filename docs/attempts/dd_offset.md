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

## 8. A bias-defined integrating current that never stops (signoff sim, schematic)
The integrator's current from a current source instead of a switch from VDD (cells/ddet.md,
"Why this topology"): MCS, PMOS from VDD with its gate on VBP, which a stack of diodes (two
PMOS levels and one NMOS level, eight instances each) sets near threshold, where the current
is higher at the hot slow corner than at the cold fast one; the current never stops, and
NAND2s of CK and INT steer it to CA or CB during INT and a dump MSD takes it to VSS outside.
In steps:

- **8a (not committed).** The source MCS1-16 (nfin=2) below a window switch MT (nfin=4, gate
  INTB) from VDD, the inverter drive as before, 96 + 24 fF. The nominal cell decided at ff at
  3.2 GHz, but its threshold sat 1.1 % off at 4.8 GHz at ff and ss (`tclsh benches/dd_offset.tcl
  -corner C -nominal-only 1 -jobs 1 -dir build/run/a8nom_C`): node T, held near VSS through
  PRE, took about 40 ps of the window's start from the selected capacitor ("ddet: a window
  switch above the integrator's current source lost the window's start").
- **8b (commit 537ef41, 151 transistors).** The source MCS1-16 always on, the NAND2 steering
  drive and the dump, 96 + 24 fF. `signoff sim signoff/tadlo.toml dd_offset --corner C` (tt at
  537ef41; ss and ff with the bench of ef565bd, whose search on a cell of the designed sense is
  that of 537ef41), run folders build/signoff/tadlo.sim.dd_offset/spec/dd_offset/C, copies in
  build/run/dd_offset_so_C:

| Corner, rate | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.2520 % | seed 14, +1.1270 % | +0.1271 % | 0.278 / 0.278 V | 10.74 mV per % |
| tt, 4.8 GHz | 2.2457 % | seed 8, -2.1206 % | -0.1216 % | 0.185 / 0.184 V | 8.10 mV per % |
| ss, 3.2 GHz | 0.9958 % | seed 14, +0.8709 % | +0.1212 % | 0.320 / 0.317 V | 12.28 mV per % |
| ss, 4.8 GHz | 1.5053 % | seed 8, -1.3802 % | +0.1193 % | 0.213 / 0.209 V | 9.17 mV per % |
| ff, 3.2 GHz | 0.7490 % | seed 8, -0.6241 % | +0.1259 % | 0.445 / 0.439 V | 14.41 mV per % |
| ff, 4.8 GHz | 1.4971 % | seed 8, -1.3727 % | -0.1199 % | 0.301 / 0.297 V | 12.42 mV per % |

  ff now decides and meets the row at both rates, ss meets it, tt misses it at 4.8 GHz
  (2.2457 %). Seed 8 at tt at 4.8 GHz with one group of devices mismatched at a time (`tclsh
  benches/dd_offset.tcl -corner tt -jobs 2 -freqs 4.8 -variants FILE -dir build/run/var8_tt`,
  FILE a list of five groups of seed 8's draws, 2 min 35 s): the comparator (inputs, cross
  pairs, tail, resets) alone -1.1217 %, the steering drive alone -0.3721 %, the switches alone
  -0.3721 %, the bias, source and dump alone -0.1216 % (the nominal), the rest -0.1216 %. The
  comparator's part is about 8 mV over a gain of 8.1 mV per %, with its inputs shifted by a
  fifth of VDD to 0.045 V, where the old cell's ss at 0.07 V had its largest offset too.
- **8c (commit ac2ea41, 155 transistors, the committed cell).** 20 source instances (40 fins,
  1.25 times the current) and 0.15 of each capacitor on the shift node (102 + 18 fF), for more
  gain and a higher common mode at tt at 4.8 GHz. `signoff sim signoff/tadlo.toml dd_offset
  --corner C` at ac2ea41 (the bench of ef565bd), run folders as above, copies in
  build/run/dd_offset_so2_C:

| Corner, rate | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.0021 % | seed 14, +0.8770 % | +0.1271 % | 0.342 / 0.341 V | 12.58 mV per % |
| tt, 4.8 GHz | 1.7461 % | seed 8, -1.6211 % | -0.1216 % | 0.228 / 0.227 V | 9.84 mV per % |
| ss, 3.2 GHz | 0.7537 % | seed 8, -0.6287 % | +0.1212 % | 0.388 / 0.383 V | 14.38 mV per % |
| ss, 4.8 GHz | 1.2551 % | seed 8, -1.1304 % | +0.1193 % | 0.259 / 0.254 V | 11.02 mV per % |
| ff, 3.2 GHz | none: the bench stopped on seed 2, trial 58 (source duty 50.54 %, HIGH = 1 held), HIGH at 0.387 V at the run's end; CA / CB 0.591 / 0.577 V | | +0.1259 % (by hand) | 0.537 / 0.529 V (by hand) | 15.55 mV per % (by hand) |

  tt and ss met (1.7461 % and 1.2551 %, 172 and 171 runs, 613 s and 537 s of wall time);
  ff stopped after 226 s ("ddet: at ff at 3.2 GHz the comparator did not decide within the
  bench's run"). The nominal figures at ff are from `tclsh benches/dd_offset.tcl -corner ff
  -nominal-only 1 -jobs 1` on a copy of the project holding this cell (under build/): at 4.8
  GHz 0.368 / 0.364 V and 14.17 mV per %, nominal -0.1199 %.
- **8d (commit 9fb7fef, 155 transistors, the committed cell).** As 8c, with the comparator's
  inputs and PMOS cross pair at two fins an instance and its tail at 16 (the same number of
  instances, so the same mismatch), and a fifth of each capacitor on the shift node again
  (96 + 24 fF). Seed 2 alone at ff and seed 8 alone at tt on a copy (`-seeds 2-2`, `-seeds
  8-8`, one job each): ff's seed 2 decided 123 to 131 ps after CMP (180 ps with 8c's shift and
  the doubled comparator, over 200 ps in 8c), +0.3758 % at 3.2 GHz; tt's seed 8 -1.6211 % at
  4.8 GHz, as in 8c. `signoff sim signoff/tadlo.toml dd_offset --corner C` at 9fb7fef (the
  bench of ef565bd), run folders as above, copies in build/run/dd_offset_so3_C:

| Corner, rate | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.0021 % | seed 14, +0.8770 % | +0.1271 % | 0.341 / 0.340 V | 12.55 mV per % |
| tt, 4.8 GHz | 1.7461 % | seed 8, -1.6211 % | -0.1216 % | 0.229 / 0.226 V | 9.81 mV per % |
| ss, 3.2 GHz | 0.7537 % | seed 8, -0.6287 % | +0.1212 % | 0.388 / 0.382 V | 14.35 mV per % |
| ss, 4.8 GHz | 1.2551 % | seed 8, -1.1304 % | +0.1193 % | 0.259 / 0.254 V | 10.99 mV per % |
| ff, 3.2 GHz | none: the bench stopped on seed 15, trial 71 (source duty 50.04 %, HIGH = 0 held), HIGH at 0.581 V at the run's end; its CA and CB near 0.62 V | | | nominal cell 0.530 V (mean of its trials) | |

  tt 1.7461 % (173 runs, 460 s of wall time) and ss 1.2551 % (171 runs, 426 s) met; at ff the
  bench stopped after 201 s. The seeds' CA and CB at ff at 3.2 GHz (the mean over each seed's
  trials at INT's fall, from the run folder's waves) range from 0.435 V (seed 8) to 0.673 V
  (seed 7), the nominal cell 0.530 V: the bias, near threshold, turns the seeds' threshold
  draws into about a fifth more or less current, and above about 0.6 V the comparator took
  up to 200 ps to decide near the flip (seed 9 168 ps, seed 15 199.5 ps), against the run's
  220 ps. Not met at ff; the cell is kept (it meets tt and ss with more margin than 537ef41's
  meets ss and ff, and decides at ff for most seeds). Next: more parallel instances in MBA
  and MCS, or a bias nearer strong inversion, so that the current's spread by seed falls
  ("ddet: at ff at 3.2 GHz the comparator did not decide within the bench's run").
- **8e (by hand, ff only, not kept).** 8d with three times the bias's instances (MBA, MBB
  and MBC 24 each, so that their current density stays) and the source as 40 one-fin
  instances, 223 transistors, on a copy of the project (`tclsh benches/dd_offset.tcl -corner
  ff -jobs 2 -dir build/run/dd_ff`, under build/; the seeds' draws on the devices that 8d has
  are 8d's): the nominal cell as 8d's (CA / CB 0.611 / 0.448 V at 60 % duty at 3.2 GHz), the
  seeds' window charge at 3.2 GHz from 0.450 V (seed 8) to 0.646 V (seed 15), mean over the
  seeds about 0.57 V, above the nominal's 0.530 V (near threshold the current is convex in
  the threshold draw); seed 15 again left HIGH off a rail (0.262 V) at the end of its trial
  71, and the bench stopped after about 7 minutes. More averaging narrows the spread by seed
  (0.435 to 0.673 V in 8d) but not enough; the ff row is still open.

**Taken out again.** In the clean-clone CI run of the tree that merged this cell (8d), bench
loop's and bench model's calibrations at ss stopped: "stair: DD_HIGH did not change after the
release: its latency is not measured" (the staircase of the whole top at ss, the closed
run not reached; build/signoff/tadlo/spec/loop/ss and model/ss of that run, schematic).
Inside the top at ss the cell's output did not change over the staircase's run, where its
own bench at ss decides at both rates; the cause is not found (the bias stack's start-up
near threshold at the slow corner, "ddet: the current source's start lagged the window", is
the first suspect). The design keeps the gated-switch cell of attempt 7's baseline; this
attempt's cell is in the project's history at its merge.

## 9. A degenerated bias mirror, so that the seeds' integrating current spreads less (by hand, schematic)
Attempt 8's cell with the mirror from MBA to MCS degenerated by two ideal resistors, which
draw no mismatch: RS (1.5 kohm x rfac) from VDD to the sources of MCS1-20, RA (3.75 kohm x
rfac) from VDD to those of MBA1-8; the fins doubled to bring the current back (MBA, MBB 2 an
instance, MBC 16, MCS 4), the same 155 transistors (cells/ddet.md, "Why this topology").
First a DC operating point of the bias and the source alone over the 16 seeds' draws
(tadlo.mismatch; a scratch deck under build/scratch, not kept, the source's drain at 0.35
V), to choose the resistors and fins:

| Bias and source | tt: nominal, seeds | ss: nominal, seeds | ff: nominal, seeds | sigma over the seeds at ff |
|---|---|---|---|---|
| attempt 8d (no resistors) | 34.1, 27.3 to 46.2 uA | 48.5, 41.5 to 58.7 uA | 44.8, 35.4 to 61.9 uA | 13.8 % |
| RS 1 kohm, RA 5 kohm, 8d's fins | 26.1, 23.2 to 31.7 uA | 35.7, 32.9 to 40.4 uA | 33.2, 29.5 to 40.8 uA | 8.2 % |
| RS 2 kohm, RA 10 kohm, 8d's fins | 21.8, 20.1 to 25.8 uA | 29.2, 27.6 to 32.5 uA | 27.4, 25.2 to 32.7 uA | 6.6 % |
| 9a: RS 1.5 kohm, RA 3.75 kohm, fins doubled | 32.8, 30.1 to 38.4 uA | 43.3, 40.8 to 47.9 uA | 40.8, 37.5 to 48.2 uA | 6.3 % |

With mismatch on the stack's MBB and MBC alone (RS 2 kohm), every seed's current at ff was
within -0.6 % and +16 % of the nominal's: near threshold the current of parallel instances
is convex in their draws, so the stack's draws mostly raise the current; the spread is the
mirror's (MBA and MCS alone: 24.5 to 31.8 uA, 5.9 %, against 34.3 to 61.7 uA, 13.3 %, without
the resistors).

- **9a (commits 08bd134 and the next).** `nice -n 15
  tclsh benches/dd_offset.tcl -corner C -freqs F -jobs 1 -dir build/run/a9a_CFF` (one rate a
  run; the bench's figure for a corner is the worse of its two rates), schematic:

| Corner, rate | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain | Runs |
|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.2520 % | seed 14, +1.1270 % | +0.1271 % | 0.333 / 0.330 V | 11.85 mV per % | 87 |
| tt, 4.8 GHz | 1.9955 % | seed 8, -1.8708 % | -0.3721 % | 0.221 / 0.221 V | 9.30 mV per % | 94 |
| ss, 3.2 GHz | 0.9958 % | seed 14, +0.8709 % | +0.1212 % | 0.357 / 0.357 V | 12.97 mV per % | 84 |
| ss, 4.8 GHz | 1.5053 % | seed 8, -1.3802 % | -0.1307 % | 0.240 / 0.237 V | 9.95 mV per % | 85 |
| ff, 3.2 GHz | 1.0005 % | seed 14, +0.8721 % | +0.1259 % | 0.503 / 0.501 V | 14.23 mV per % | 88 |
| ff, 4.8 GHz | 1.4971 % | seed 8, -1.3726 % | -0.3732 % | 0.340 / 0.341 V | 12.88 mV per % | 84 |

  At ff at 3.2 GHz every seed now decides: the seeds' CA and CB at INT's fall (the mean over
  each seed's trials, from the run folder's waves) range from 0.465 V (seed 8) to 0.584 V
  (seed 3), the nominal cell 0.502 V (8d: 0.435 to 0.673 V), and in the slowest run HIGH
  stayed within 10 % of a rail from 139 ps after CMP's crossing on (seed 3), against the
  run's 220 ps. At tt at 4.8
  GHz the row is met by 0.005 %: the current there is 4 % below 8d's (CA / CB 0.221 V against
  0.229 V, 9.30 against 9.81 mV per %), the nominal's bracket is one step lower (-0.3721 %
  against -0.1216 %), and seed 8, the seed with the least current at ff and at tt, moves
  with it (-1.8708 % against -1.6211 %). Met at all three corners.
- **9b (by hand, tt at 4.8 GHz, no change to the cell).** Where seed 8's offset at tt at 4.8
  GHz sits in 9a's cell, one group of its draws at a time (`nice -n 15 tclsh
  benches/dd_offset.tcl -corner tt -freqs 4.8 -jobs 1 -variants FILE -dir build/run/var9_tt`,
  FILE under build/scratch, not kept, five lines 'KEY 8 REGEX -'; 31 runs): the comparator
  (tail, inputs, cross pairs, resets) alone -1.1217 %, the steering drive alone -0.6219 %,
  the switches alone -0.6219 %, the bias, source and dump alone -0.3721 %, the rest -0.3721
  %, the nominal cell -0.3721 % (each a midpoint of a 0.25 % bracket). Against the nominal
  the comparator moves seed 8 by about -0.75 %, the steering drive and the switches by about
  -0.25 % each, and the bias's draws not at all (they move the current, so the gain and the
  common mode, not the threshold). So at tt at 4.8 GHz the margin is the comparator's and the
  nominal's: the nominal cell sits one bracket lower than without the resistors (-0.3721 %
  against -0.1216 %), and its cause was not looked for. The first try of this run stopped at
  its end ("ddet: bench dd_offset's sensitivity runs (-variants) stopped at the end"); the
  bench was fixed and the run made again.
- **9c (commit 683bbfe, not kept: 9a's cell with CPU, 2 fF x cfac from HIGHB to VDD).**
  Attempt 8's cell had been taken out because, in the clean-clone CI run of its merge, the
  staircases of bench loop and bench model at ss read DD_HIGH unchanged after the release.
  9a's cell does the same on the staircase deck at ss. The cause is neither the bias's
  start-up (settled by 0.5 ns, the first window at 1.416 ns) nor a wrong compare. The hold
  latch came up at 1 by a race during the supply's ramp, and every window of that staircase
  at ss is above the threshold ("ddet: HIGH came up at 1, and the calibration's staircase at
  ss never changed it"). CPU made the latch come up with HIGH = 0. Runs at 683bbfe,
  schematic: bench model at ss and at tt (`signoff sim signoff/tadlo.toml model --corner C`)
  ran to their ends, ss in 393 s (even_lock 227, odd_lock 264 cycles, dd_latency 158.4 ps)
  and tt in 391 s (371, 264, 100.2 ps); copies of the run folders are in
  build/run/model_ss_so and build/run/model_tt_so. Bench dd_offset met the row at tt
  (`signoff sim signoff/tadlo.toml dd_offset --corner tt`, 394 s, 1.9955 %; copy in
  build/run/dd_offset_so9c_tt) and at ff (`nice -n 5 tclsh benches/dd_offset.tcl -corner ff
  -jobs 1 -dir build/run/a9c_ff`, 799 s, 1.4971 %), 9a's figures to the fourth digit. At ss
  (the same with `-corner ss`, build/run/a9c_ss) it stopped after 725 s, at seed 13 trial
  165 at 4.8 GHz: "HIGH is 0.427 V, not at a rail" at the run's end (3.2 GHz had given
  0.9958 %, as in 9a). CPU's load slowed HIGHB's fall, which comes before HIGH's rise.
- **9d (commit db11993: the power-up state set on the comparator's outputs, the committed
  cell).** 9a's cell with COX (0.25 fF x cfac, OX to VDD) and COY (the same, OY to VSS).
  The supply's ramp lifts OX while the comparator fires at power-up, so HIGH comes up at 0.
  Once VDD is up the two are the same load on both outputs. In the slowest trial known (9c's
  stop, run again alone), HIGH reached 0.8 VDD 167 ps after CMP, against 165 ps without a
  preference and 187 ps with CPU at 1 fF x cfac. Runs at db11993, schematic:

| Run | Command | Run folder (copy kept) | Figure | Wall time |
|---|---|---|---|---|
| dd_offset, tt | `signoff sim signoff/tadlo.toml dd_offset --corner tt` (two jobs) | build/signoff/tadlo.sim.dd_offset/spec/dd_offset/tt (build/run/dd_offset_so9d_tt) | 1.9955 % (4.8 GHz, seed 8, -1.8708 %; 3.2 GHz 1.2520 %, seed 14), met; 180 runs | 534 s |
| dd_offset, ss | `nice -n 5 tclsh benches/dd_offset.tcl -corner ss -jobs 2 -dir build/run/a9d_ss` | build/run/a9d_ss | 1.5053 % (4.8 GHz, seed 8, -1.3802 %; 3.2 GHz 0.9958 %, seed 14), met; 169 runs | 454 s |
| dd_offset, ff | `nice -n 5 tclsh benches/dd_offset.tcl -corner ff -jobs 1 -dir build/run/a9d_ff` | build/run/a9d_ff | 1.4971 % (4.8 GHz, seed 8, -1.3726 %; 3.2 GHz 1.0005 %, seed 14), met; 172 runs | 854 s |
| model, ss | `signoff sim signoff/tadlo.toml model --corner ss` | build/signoff/tadlo.sim.model/spec/model/ss (build/run/model_ss_so9d) | ran to its end: even_lock 227, odd_lock 264 cycles (met); dd_latency 122.1 ps (one change) | 451 s |
| model, tt | `signoff sim signoff/tadlo.toml model --corner tt` | build/signoff/tadlo.sim.model/spec/model/tt (build/run/model_tt_so9d) | ran to its end: even_lock 371, odd_lock 264 cycles (met); dd_latency 74.9 ps (one change) | 443 s |
| closed deck's start-up, ss | `tclsh benches/loop.tcl loop -corner ss -lock 103,150 -dry-run 1 -dir build/run/closed_ss`; closed/ copied to build/run/closed25_ss with `stop when time > 2.5e-9` before `run` (its .tran unchanged: 4.167 ps steps to 104.3 ns); `ngspice -b deck.sp` there | build/run/closed25_ss | reached 2.5 ns with no "Timestep too small"; DD_HIGH at 0 from the ramp on | 56.0 s (55.5 s of analysis) |
| closed deck's start-up, ff | the same with `-corner ff -lock 140,213` | build/run/closed25_ff | reached 2.5 ns with no "Timestep too small"; DD_HIGH at 0 | 67.3 s (66.8 s of analysis) |

  Bench dd_offset's figures at every corner are 9a's to the fourth digit (CA and CB near
  the flip, the gains and the nominal brackets as in 9a's table), so COX and COY move no
  decision. The row is met at tt, ss and ff, tt by 0.005 % as before. The closed decks' lock
  positions are those of the clean-clone CI run of e03cc47 at ss and ff (the gated-switch
  cell); a start-up deck needs only plausible codes. With 9c's cell the same decks had
  reached 2.5 ns as well (51.5 s at ss, 57.4 s at ff). Bench loop itself (its calibration,
  the lock staircase and the closed run) was not run with this cell.

**9d in the closed loop (the clean-clone `.ci/run` of commit 10b5e11, bench loop under
`signoff run`, run folders build/signoff/tadlo/spec/loop/C of that clone; schematic).** Every
corner locked (LOCK at the 32nd / 32nd / 36th CLK8 edge at tt / ss / ff, two edges inside
the bench's LOCK_CYCLES of 38 at ff), with duty 51.64 / 50.69 / 50.38 %, phase error 2.13 /
2.82 / 1.59 ps, jitter p-p 4.89 / 7.45 / 5.34 ps and power 0.445 / 0.414 / 0.513 mW: the
rows are met. With the gated-switch cell (the clean-clone run of e03cc47) the same runs
read 49.81 / 50.70 / 49.64 % and locked at the 28th / 32nd / 28th edge. Bench dd_offset
puts the nominal cell's threshold at -0.37 / -0.13 / -0.37 % of CK duty (its own obuf into
20 fF) at tt / ss / ff, so in the loop at tt the detector holds CKOUT 2.0 points above
where the bench puts its threshold (0.3 to 0.4 points with the gated-switch cell): the
stretch row duty_stretch (48.5 to 51.5 %, gates nothing) reads 51.64 % there. The cause is
not measured: the INT window as the controller drives it (its kit inverters and CLK8's
clock-to-output) is not the bench's, and a current-steering integrator turns any difference
between the window's length and eight input periods into a duty offset. Open.
