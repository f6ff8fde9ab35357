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

### The cell of attempt 9 with its latch reset (157 transistors): the figures its page held
The duty detector's page held these figures of the cell of attempts 9a to 9d and of its
latch reset (commit ed37582 and after) until INT was retimed (attempt 11); they are kept
here as they stood (each names its run).

Offset under mismatch, bench dd_offset by hand, one rate a run (`nice -n 15 tclsh
benches/dd_offset.tcl -corner C -freqs F -jobs 1 -dir build/run/a9a_CFF`, F 3.2 or 4.8, at
commit 08bd134, whose cell is this one without COX and COY; the bench of ef565bd; 16 seeds, 15 mV sigma on every
transistor instance of ddet, bisection to 0.25 %, trapezoidal at a 2 ps step; the row's
figure is the worse of the two rates, its limit 2 %). offset_pct is the worst seed's bracket
end farther from 50 %; CA and CB are the nominal cell's at INT's fall in its trial nearest
the flip, the gain its CA - CB per % of duty within 2 % of the flip:

| Corner, rate | offset_pct | Worst seed, midpoint | Nominal | CA / CB near the flip | Gain |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 1.2520 % | seed 14, +1.1270 % | +0.1271 % | 0.333 / 0.330 V | 11.85 mV per % |
| tt, 4.8 GHz | 1.9955 % | seed 8, -1.8708 % | -0.3721 % | 0.221 / 0.221 V | 9.30 mV per % |
| ss, 3.2 GHz | 0.9958 % | seed 14, +0.8709 % | +0.1212 % | 0.357 / 0.357 V | 12.97 mV per % |
| ss, 4.8 GHz | 1.5053 % | seed 8, -1.3802 % | -0.1307 % | 0.240 / 0.237 V | 9.95 mV per % |
| ff, 3.2 GHz | 1.0005 % | seed 14, +0.8721 % | +0.1259 % | 0.503 / 0.501 V | 14.23 mV per % |
| ff, 4.8 GHz | 1.4971 % | seed 8, -1.3726 % | -0.3732 % | 0.340 / 0.341 V | 12.88 mV per % |

The row is met at every corner: tt 1.9955 % (by 0.005 %, at 4.8 GHz), ss 1.5053 %, ff 1.4971
%. 84 to 94 runs a rate, about 7 to 8 minutes each at one job. At ff at 3.2 GHz the seeds' CA
and CB at INT's fall (mean over each seed's trials) range from 0.465 V (seed 8) to 0.584 V
(seed 3), the nominal cell 0.502 V, and in the slowest run HIGH stayed within 10 % of a rail
from 139 ps after CMP's crossing on (seed 3), against the run's 220 ps. These are the
bench's own figures by hand.

With COX and COY (commit db11993, the cell on this page) the bench gave the same figures to the
fourth digit: 1.9955 % at tt (`signoff sim signoff/tadlo.toml dd_offset --corner tt`),
1.5053 % at ss (`tclsh benches/dd_offset.tcl -corner ss -jobs 2 -dir build/run/a9d_ss`) and
1.4971 % at ff (the same with `-corner ff -jobs 1`, build/run/a9d_ff). Bench model ran to its
end at ss and tt with this cell (`signoff sim signoff/tadlo.toml model --corner C`; at ss
even_lock 227 and odd_lock 264 cycles, dd_latency 122.1 ps from HIGH's one change in the
staircase; at tt 371, 264 and 74.9 ps). The attempts at dd_offset, attempt 9d, list every run with its
folder and wall time.

The versions of this integrator on the way, with their figures at every corner and rate,
are the attempts at dd_offset, attempts 8 and 9 (the cell of commit 9fb7fef, without the
resistors, gave 1.7461 % at tt and 1.2551 % at ss and stopped at ff at 3.2 GHz, seeds with
the most current not deciding within the bench's run; that of 537ef41 met the row at ss and
ff and gave 2.2457 % at tt at 4.8 GHz). The cell before them (a switch from VDD as the
integrator, 103 transistors) gave 0.9977 % at tt and 1.4947 % at ss and did not decide at ff
at 3.2 GHz.

Cell bench `benches/cells/ddet_tb.sp` at tt (`nice -n 15 tclsh scripts/run_deck.tcl -kit
-corner tt -dir build/run/ddet_tb_tt benches/cells/ddet_tb.sp` at 25169d3, the cell of
08bd134; four copies, two compares each, 4.8 GHz, 1 ps step): CA - CB 5 ps before INT's
source edge falls -8.82 mV at CK duty 48.43 % and +9.67 mV at 50.44 %, 9.23 mV per % (9.55
without the resistors, 13.8 with the switch from VDD); decisions 0 and 1 at both compares;
HIGH held through the next PRE and INT; both toggles at the second compare (55 to 45 %, 45
to 55 %); CMP at VDD/2 to HIGH at VDD/2 72.0 ps falling and 78.7 ps rising; power of one
detector over one PRE, INT, CMP sequence 37.3 uW (36.1 uW without the resistors, 20.9 uW
with the switch from VDD: the current and the bias flow at all times). ss, ff and the 3.2
GHz copy of the deck were not run for this version.

The load on CKOUT. CK drives the same four gates as before (MKP/MKN, MGN/MGP), and CKD and
CKB each drive one PMOS and one NMOS gate of a NAND2 as they drove an inverter's. Bench
`benches/cells/xor_tb.sp` at tt (every lane's CKOUT carries a ddet held in PRE), run by
`tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/xor_tb_tt benches/cells/xor_tb.sp`
at 9fb7fef and the same in a copy of commit 1fc67d4 (the 103-transistor cell) under
build/xorold: CKOUT's edges 10.392 / 10.228 ps (rise / fall) against 10.394 / 10.237 ps, the B
arcs 0.004 ps shorter, the A arcs and the replica's unchanged to 0.0001 ps, duty_pct 50.5301
against 50.5322 %, obuf's power 76.75 against 76.86 uW: the input load did not grow.

#### The reset of the hold latch (schematic, the cell of ed37582)

Power-up, cell bench `benches/cells/ddet_powerup_tb.sp` (`tclsh scripts/run_deck.tcl -kit
-corner C -dir build/run/ddet_powerup_C benches/cells/ddet_powerup_tb.sp`, C tt and ss, the
deck of 47beaaf, 1.9 and 2.0 minutes of one core): the nominal cell on a supply ramped from 0
in 100 ps and in 10 ns (uic), PRE high and INT, CMP low as the controller's reset holds them,
CK held low (l) or high (h); with the power-on reset (RSTB low through two kit inverters until
1 ns after the ramp's end) and without it (RSTB tied to the supply). HIGH as a fraction of
VDD at the ramp's end, at the release, its highest value from 80 % of the ramp to the
release, and at the end of the compare after the release:

| Corner, ramp | RSTB | At the ramp's end | At the release | Highest, 0.8 ramp to release | After the compare, h / l |
|---|---|---|---|---|---|
| ss, 100 ps | reset | 0.0437 | 0.0001 | 0.170 | 1.0000 / 0.0000 |
| ss, 100 ps | tied high | 0.0758 | 0.0001 | 0.220 | 1.0000 / 0.0000 |
| ss, 10 ns | reset | 0.0006 | 0.0001 | 0.0006 | 1.0000 / 0.0000 |
| ss, 10 ns | tied high | 0.0006 | 0.0001 | 0.0006 | 1.0000 / 0.0000 |
| tt, 100 ps | reset | 0.0280 | 0.0000 | 0.137 | 1.0000 / 0.0000 |
| tt, 100 ps | tied high | 0.0543 | 0.0000 | 0.228 | 1.0000 / 0.0000 |
| tt, 10 ns | reset | 0.0004 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |
| tt, 10 ns | tied high | 0.0004 | 0.0000 | 0.0004 | 1.0000 / 0.0000 |

HIGH is 0 right after power-up with either ramp, and the first compare after the release
decides as CK sets it (CK high charges CA alone: 1; CK low: 0), so the reset is released
cleanly. With the 100 ps ramp HIGH passes through about a fifth of VDD while the supply ends
its ramp (the comparator fires as BP lags it) and is back at 0 by the ramp's end. The
nominal cell also came up at 0 without the reset, as it did before; what the reset adds is
that the state no longer depends on that race (Why this topology; Limits).

Cell bench `benches/cells/ddet_tb.sp` at ss (`tclsh scripts/run_deck.tcl -kit -corner ss
-dir build/run/ddet_tb_ss_v3 benches/cells/ddet_tb.sp`, 3.3 minutes; RSTB tied to the
detector's supply), the cell without the reset (c928502, build/run/ddet_tb_ss_before) against
this one: CMP to HIGH rising 115.3 ps against 116.3 ps, falling 105.4 ps against 105.3 ps;
decisions, hold and both toggles as before; gain 9.82 mV per % and power 44.76 uW, unchanged
to four digits. The two forms not kept (MRN in series with ML7 and ML8, build/run/ddet_tb_ss_mrn2
and _mrn4, scratch schematics): 122.7 ps (MRN nfin 2) and 119.5 ps (nfin 4). Within the
controller's 200 ps bound for CMP to HIGH (rtl: the controller logic, the margins table's row
"dd_high").

Offset under mismatch with the reset, `signoff sim signoff/tadlo.toml dd_offset --corner C`
at commit 0619f45 (the cell of ed37582; RSTB tied to VDD in the bench, the latch set by
`.ic` as before), run folder build/signoff/tadlo.sim.dd_offset/spec/dd_offset/C (each run
replaces the one before; the figures below from their printed output): the row's figure
**1.9955 % at tt, 1.5053 % at ss, 1.4971 % at ff**, the same to the fourth digit as the cell
without the reset (1.9955, 1.5053 and 1.4971 %, above). 157 of 157 devices shifted in every
copy. At ff: 3.2 GHz 1.0005 % (seed 14), 4.8 GHz 1.4971 % (seed 8, midpoint -1.3726 %),
nominal +0.1259 / -0.3732 %, gain 14.23 / 12.88 mV per %, the nominal latency 82.6 / 61.5 ps
(median; at most 87.2 / 77.0 ps); at ss at 3.2 GHz 0.9958 % (seed 14), nominal latency 126.1
ps (at most 146.2 ps). Wall time 10 min 25 s, 10 min 38 s and 8 min 58 s at tt, ss and ff (two
jobs; 1,121, 1,156 and 964 s of CPU).

The analog top through a slow supply ramp, bench loop's calibration at ss, at commit 0619f45
(the cell of ed37582), one after the other at two jobs: `tclsh benches/loop.tcl loop -corner
ss -cal-only 1 -jobs 2 -ramp-ns 10 -dir build/run/ss_slowramp` (the supplies ramped in 10 ns,
the power-on reset released 2 input cycles after the ramp's end, at 10.52 ns; 21 min 30 s of
wall time, 32 minutes of CPU) and the same without `-ramp-ns` (the 100 ps ramp, release at
0.52 ns; build/run/ss_normalramp). DD_HIGH in the staircase's pieces (stair_1 to 3) and the
lock staircase's (stair_lock_1 to 3), read from their waves.txt by tadlo.waves (a few lines
of Python by hand, not kept): with the 10 ns ramp DD_HIGH is 0.0006 VDD at the ramp's end,
at most 0.0006 VDD from 8 ns to the release and 0.0001 VDD at the release in all six; with
the 100 ps ramp 0.047 VDD at the ramp's end, at most 0.18 VDD from 80 ps to the release (the
supply's last 20 ps) and 0.0001 VDD at the release. In both, DD_HIGH then changes only at a
compare: 0 to 1 118 ps after the first CMP's rise in stair_1, at the second compare in
stair_2 and stair_3, and not at all in the lock staircase's one compare each; the first CMP
rises 2.58 ns after the release in both (13.096 ns against 3.097 ns). The staircase's
figures (stair/figures.txt, 129 in each, the same names): dd_latency_stair 110.489 against
110.486 ps (median of 3 changes), pd_latency 31.933 ps in both, t_rd 66.545 against 66.549
ps, t_rep 61.393 / 61.390, t_div4 75.786 / 75.794, t_out 59.638 / 59.641, dm 2.540 / 2.531,
skew_e -0.680 / -0.698, skew_o 1.179 / 1.164 ps, clean edges 38 of 99 in both; the 27 delays
of the even table within 0.34 ps and the 20 of the odd table within 0.31 ps; the largest
difference, 0.75 ps, is the first edge out of the reset (first_even 334.54 against 333.79
ps, first_fb 396.01 against 395.33), after a reset of 50 input cycles instead of 2. Lock positions: even 105, odd 151 with the slow ramp (106 / 152 at the
staircase's step), the same with the usual ramp (12 min 4 s of wall time, 18 minutes of
CPU). The slow ramp moves none of the calibration's figures by more than 0.75 ps, and the
duty detector's bit is defined, at 0, from the supply's ramp on.

The closed loop with the reset, bench loop at tt: `signoff sim signoff/tadlo.toml loop --corner
tt` on a worktree of commit dab05d5 outside the repository (its run folder
build/signoff/tadlo.sim.loop/spec/loop/tt there; schematic, the 100 ps ramp of the bench):
locked 1, duty 51.21 %, phase error 2.95 ps, jitter p-p 5.32 ps, power 0.4445 mW,
settle_model_error_pct 0.10 %, 1491 devices (the line of 24 taps of that commit); the calibration's lock positions 80 / 141 at the
staircase's step; model_acquire 41.03 % and model_dynamics 33.36 % (both on the pending list,
as before the reset). The closed run of 100.9 ns took about 39 minutes on a machine at a load
of 2 to 3.

## 10. The bench at 8 phases of the window against CK (by hand, schematic): the cell of 157 transistors misses
Bench dd_offset now reads every cell at 8 phases of PRE, INT and CMP against CK over one
input period (commit 9368a8b; "The sign-off benches", section dd_offset), since in the
analog top INT's phase against CKOUT follows the codes and the rate. On the cell of attempt
9 with its latch reset (a copy of 9368a8b under build/oldcell; `nice -n 5 tclsh
benches/dd_offset.tcl -corner tt -jobs 2 -dir build/run/ddph_old_tt`, 1116 runs, 46 min 22
s of wall time, 82.1 CPU-minutes):

| Rate, phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 4.8 GHz, offset_pct | 1.9955 | 2.2542 | 2.5033 | 2.2534 | **2.7533** | 1.5033 | 1.7466 | 1.5033 |
| 4.8 GHz, worst seed | 8 | 4 | 4 | 4 | 4 | 4 | 8 | 4 |
| 4.8 GHz, nominal | -0.3721 | +0.6286 | +0.8784 | +0.8784 | +1.3783 | +0.3783 | -0.1217 | +0.1283 |
| 3.2 GHz, offset_pct | 1.2520 | 1.0018 | 1.7528 | 1.5019 | 1.5019 | 1.5019 | 1.0020 | 1.0021 |
| 3.2 GHz, nominal | +0.1271 | +0.1268 | +0.6272 | +0.6272 | +0.3772 | +0.3772 | +0.1271 | +0.1271 |

The row's figure at tt is 2.7533 % (4.8 GHz, phase 4, seed 4, midpoint +2.6283 %), against
2 %: not met. Phase 0 reproduces the bench's figures of one phase (1.9955 % and 1.2520 %).
The nominal cell's threshold moves by 1.75 % of duty over the phases at 4.8 GHz and 0.50 %
at 3.2 GHz ("ddet: the threshold moved with the phase of the window against CK"). At ss, the
same on that copy with `-corner ss -jobs 3 -dir build/run/ddph_old_ss` (959 runs, 26 min 7 s
of wall time, 70.5 CPU-minutes):

| Rate, phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 4.8 GHz, offset_pct | 1.5053 | 1.7443 | 2.4923 | 2.2444 | **2.7444** | 1.9944 | 1.5055 | 1.2556 |
| 4.8 GHz, nominal | -0.1307 | +0.3698 | +1.3694 | +1.1194 | +1.6194 | +0.8694 | -0.1307 | +0.1193 |
| 3.2 GHz, offset_pct | 0.9958 | 0.9956 | 1.2457 | 1.4966 | 1.4957 | 1.4957 | 1.2458 | 1.0032 |
| 3.2 GHz, nominal | +0.1212 | +0.1212 | +0.3714 | +0.8713 | +0.6212 | +0.6212 | +0.3712 | -0.1287 |

2.7444 % at ss (4.8 GHz, phase 4, seed 4, midpoint +2.6184 %): not met either; phase 0
reproduces 1.5053 %. ff was not run with this cell at 8 phases. This also accounts for attempt 9d's open point in
the closed loop: there INT reaches the detector about 10 ps after CKOUT's rise at tt, in CK's
high half, where the bench now puts the threshold 0.6 to 1.4 % above the phase it read
before (bench loop was not run to show it).

## 11. INT retimed to CK inside ddet (203 transistors; schematic)
Three static latch stages on INT (cells/ddlat.sch, drawn as a symbol, 12 transistors each):
XL1 transparent while CK is low, then XL2 (high) and XL3 (low), a flip-flop on CK's fall,
so that INTR, the window's INT, changes only just after a CK fall; the latches' clocks from
an inverter pair of their own on CK; CMP not retimed, the compare started at INTR's fall
(BP = not (CMP and not INTR), a NAND2 and an inverter before MCP/MCN); every stage reset by
RSTB (cells/ddet.md, "The window retimed to CK"). 46 transistors more (commit f5f208b).

- **11a. The nominal cell at 8 phases, 4.8 GHz** (`nice -n 5 tclsh benches/dd_offset.tcl
  -corner C -nominal-only 1 -phases 8 -freqs 4.8 -jobs 1 -dir DIR`, 24 runs each, about 3
  minutes; DIR build/run/dbg_new_nom at tt, build/run/ddnom8_ss, build/run/ddnom8_ff): the
  threshold is the same at every phase to 0.001 %: -0.2600 to -0.2593 % at tt, -0.1460 to
  -0.1454 % at ss, -0.3882 to -0.3875 % at ff (the cell of 157 at phase 0: -0.3721,
  -0.1307 and -0.3732 %). CMP's rise at the pin to HIGH's change over those compares: 278 to
  487 ps at tt, 342 to 555 ps at ss, 240 to 448 ps at ff (1.5 T + 175, 242 and 135 ps at
  most), against 76 to 102 ps with the cell of 157 at tt; the compare starts (BP's fall)
  about 91 ps after the CK fall that launches INTR's fall at tt, at every phase.
- **11b. The row at every corner, 8 phases, both rates** (`signoff sim signoff/tadlo.toml
  dd_offset --corner C --out build/signoff/ddoff_C`, `minutes` at 120; tt at commit 12d2f3f,
  ss at ec33cdf, ff at d2141a1, the same cell and search; run folders
  build/signoff/ddoff_C/spec/dd_offset/C; 203 of 203 devices shifted in every copy):

| Corner | offset_pct | Worst rate, phase, seed, midpoint | 3.2 GHz | Over the phases at 4.8 GHz | Nominal, 4.8 / 3.2 GHz | Runs, CPU, wall |
|---|---|---|---|---|---|---|
| tt | 1.7443 % | 4.8 GHz, ph1, seed 8, -1.6193 % | 1.2464 % | 1.7437 to 1.7443 % | -0.369 / -0.121 % | 652, 62.3 min, 35.0 min |
| ss | 1.5052 % | 4.8 GHz, ph2, seed 8, -1.3803 % | 1.0031 % | 1.5046 to 1.5052 % | -0.130 / -0.128 % | 663, 59.1 min, 33.1 min |
| ff | 1.4976 % | 4.8 GHz, ph2, seed 8, -1.3726 % | 1.2486 % | 1.4962 to 1.4976 % | -0.372 / -0.623 % | 665, 60.1 min, 33.3 min |

  Met at every corner, rate and phase; seed 8 is the worst at every phase. Against the cell
  of 157 transistors read at phase 0 alone (attempt 9d: 1.9955 / 1.5053 / 1.4971 %) tt gains
  0.25 %, ss and ff read the same to 0.001 %; against that cell over the 8 phases (attempt
  10, 2.7533 % at tt) the phase's part is gone. At ff at 3.2 GHz the nominal threshold moved
  from +0.13 % to -0.62 % (1.2486 % against 1.0005 %, still 0.75 % inside the row).
- **11c. The rest, at commit f5f208b and after** (schematic): the cell bench ddet_tb at tt,
  ss and ff decides, holds and toggles as before, CMP to HIGH 276 to 284 ps at tt at its
  phase, power 41.9 uW at tt (37.3 before); the power-up bench (CK now from obuf, held until
  the release, then 30 % or 70 %) reads HIGH 0 at the release and the right decision after
  it at tt, ss and ff, with and without the reset; the fault ddet_steering_swapped applies
  and is caught at tt, ss and ff (10.0056 / 9.9965 / 10.0034 %, 40 runs each); bench flow with PRE / INT / CMP held to 160 ps meets
  every row (setup slack +19.7 ps, on dd_high's path); figures and folders on the duty
  detector's page (Measured figures), the faults page and the logic's README. Found on the
  way: a dead zone at extreme duties, where CKOUT's pulses are too narrow for the latch
  stages (the duty detector's page, Limits; signoff/pending, ddet-duty-dead-zone).
