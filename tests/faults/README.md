# Planted faults

Each `[[fault]]` of signoff/tadlo.toml is a patch in this folder: a designer's slip, planted
in a copy of the project (`patch -p1`), whose first lines say that it is a deliberate test
bug. signoff's faults check applies it to a copy, runs the entry's build, then runs the named
row at every corner it has; the fault is caught when that row goes from pass to fail. A
bench that stops (exits non-zero) makes the row an error there, never a catch.

| Patch | Slip | Row that fails |
|---|---|---|
| logic_reset_dropped.patch | three of the even loop's state flops (reversal flag, loss-of-lock run counter, last vote) moved into flops with no reset | spec:logic_reset (bench logic) |
| coarse_stage12_input.patch | the coarse section's chain stage 12 takes its input from IN instead of T11 | spec:line_span (bench line) |

## coarse_stage12_input: stage 12 fed from IN

**The slip.** In cells/coarse.sch the row of chain stage 12 has the labels on the gates of
MP1_12 and MN1_12 reading IN instead of T11, as a row copied from stage 0 and not renamed
would. The netlist is well formed (IN drives two more nfin=1 gates, T11 two fewer) and
every tap still reaches TA or TB, so nothing but a delay measurement shows it.

**Why bench line catches it.** Taps 12 to 23 now lie 1 to 12 stages after IN instead of 13
to 24, so tap 23 comes out about when tap 11 does. The line's top position (368, tap 23) is
then about 11 stages after its bottom (0, tap 0) instead of 23, and span_ps falls to about
half, under the specification's 345 ps at the fast corner. The row runs at ff only, at 0
and 105 C; the fault's build (`make netlist`) makes the netlist again from the patched
schematic.

**Measured by hand** (schematic; the copy made by `rsync -a --exclude build/ --exclude .git`
of the worktree at commit 35e2693 into build/fault_coarse/tadlo, with `shared` linked beside
it, `patch -p1 < tests/faults/coarse_stage12_input.patch`, `tclsh scripts/netlist.tcl`):

| Run | Run folder (in the copy) | delay at 0 / at 368, ps | span_ps | Limit |
|---|---|---|---|---|
| `tclsh benches/line.tcl -corner ff -jobs 1 -dir build/run/line_ff` (ff, 0 C) | build/run/line_ff | 133.13 / 384.52 | 251.285 | at least 345 |
| `signoff sim signoff/tadlo.toml line -j 1`, ff 0 C | build/signoff/tadlo.sim.line/spec/line/ff_temp_0 | 133.13 / 384.52 | 251.285 | at least 345 |
| the same, ff 105 C | build/signoff/tadlo.sim.line/spec/line/ff_temp_105 | 146.06 / 418.28 | 272.11 | at least 345 |

signoff sim's verdict on the row: "row line_span, missed on the schematic: 251.285 ps (at
least 345) at ff temp=0; 2 values from 251.28 to 272.11, 2 outside". The row alone, run in the
copy the way the faults check runs it (`signoff run signoff/tadlo.toml --only =spec
--items=line_span -j 1 --out build/signoff/fault_check`), gave the item the status the check
counts as a catch: "fail line_span: 251.285 ps (at least 345) at ff temp=0; 2 values from
251.28 to 272.11, 2 outside" (2 min 49 s of wall time, 107.2 + 106.7 s of analysis at 0 C and
58.1 + 59.6 s at 105 C on a more loaded machine). The patch applies to the tree without it
(`git apply --check tests/faults/coarse_stage12_input.patch`). Without the fault the
row reads 525.535 ps at 0 C and 569.061 ps at 105 C (the clean-clone CI run of commit
10677b6 that the README's Results name), so the fault takes 274 and 297 ps off a row that
it misses by 94 and 73 ps. Cost of the bench a temperature: two ngspice runs of the line
(0 and 368), 44.2 + 48.6 s of analysis at 0 C and 32.0 + 33.7 s at 105 C under signoff sim,
1 min 24 s of wall time for both temperatures (the two positions of a temperature side by
side, one temperature after the other); by hand at 0 C with one job, 1 min 25 s of wall
time for 40.5 + 43.9 s of analysis.

## Not planted: a circuit fault that moves a row of the model

The specification asks for one circuit fault that moves a row of the model (even_lock,
odd_lock: bench model, at most 600 and 400 input cycles; 235 / 283 / 331 and 264 / 264 / 296
at tt / ss / ff in the CI run that the README names). None is planted: no slip found here
makes either row print a figure beyond its limit at every corner while the calibration still
measures it.

**Why the rows hardly move.** The controller's searches (rtl/tadlo_ctrl.sv, header) take a
fixed number of decisions once they find their flip: the even search steps 16 positions a
decision (one decision every 3 controller cycles, 24 input cycles) to the first 0 -> 1 flip
of the phase detector, then bisects in 4 decisions; the odd search steps 32 positions a
decision (one a duty sequence, 32 input cycles) to the first 0 -> 1 flip of the duty
detector, then bisects in 5. A slip therefore moves a lock row only by whole coarse
decisions, and only as far as it moves the lock position in positions: the even one lies at
most one input period (312.5 ps at 3.2 GHz, 180 positions at tt) from position 0, the odd
one about half a period from the even one. The detectors' thresholds enter the model only as the
figures of their nominal-only benches, which report a threshold only within their reach
(benches/dd_offset.tcl: a bracket of 2 % of source duty either side of 50 % at CK, moved out
by 4 % at most twice, so 10 %; benches/pd_offset.tcl: 16 ps either side); a threshold beyond
stops that bench, and with it bench model (an error, no catch).

**The model's answer at the ends of those ranges** (`tclsh tests/faults/model_sensitivity.tcl`,
the tt parameters of tests/cases/model_tt.txt with one figure changed, run folder
build/run/fault_model_sens; the model, no transistor run):

| Variant of the tt parameters | even_lock_cycles | odd_lock_cycles |
|---|---|---|
| as measured | 235 | 264 |
| dd_offset +10 % / -10 % | 235 / 235 | 296 / 264 |
| pd_offset +16 ps / -16 ps | 235 / 259 | 264 / 264 |
| dm +100 ps / -100 ps (the model's range) | 235 / 235 | 232 / 328 |
| t_cq 1000 ps / 1600 ps (measured: 51.9 ps) | 235 / 259 | 264 / 264 |
| n0 7 (measured: 2; the model's range 0 to 7) | 240 | 264 |
| delay table's slope x 0.7 | 283 | 328 |
| slope x 0.5 | 355 | 360 |
| slope x 0.4 | 427 | 424 |
| slope x 0.3 | no figure: no odd lock position within the line's span (an error) | |

Only a line with 0.4 of its delay per code fails a row (odd_lock, 424 against 400, with 24
cycles of margin), and 0.3 leaves the span too short to lock, which stops the bench. The
delay per code is set by every one of the 24 coarse stages' own loads (cells/coarse.md), so
no single slip gives 0.4 of it at tt, ss and ff alike; a slip copied into every stage that
did would have to land in that narrow window at each corner.

**Tried and not caught.** The phase mixer's inputs swapped on its instance line in
spice/line.spice (`Xm TB TA ...`): inside each segment the line's delay then falls as the
position rises (at P = 16 s + f it is tap s + 1 less f/16 of a stage), and the staircase of
bench model measures that at positions 16 to 28. The phase-domain model takes only a delay
table that rises strictly, so bench model stops without printing even_lock_cycles: to
signoff's faults check that is an error of the bench, not a failing row, and no catch. Run by
hand at tt on a copy made as above with that one line changed (build/fault_mix/tadlo,
`tclsh benches/loop.tcl model -corner tt -jobs 2 -dir build/run/model_tt`, run folder
build/run/model_tt of the copy; schematic): the staircase read FB's delay 308.23 ps at 0,
336.29 at 16, 330.14 at 20, 324.25 at 24, 317.28 at 28 and 364.38 at 32 (without the fault,
tests/cases/model_tt.txt: 280.54, 308.01, 317.01, 323.93, 330.28, 336.52), the detectors'
nominal thresholds were unchanged (-0.8251 ps, -0.1216 %), and the model stopped ("the delay
does not rise from P = 16 (240.198 ps) to P = 20 (234.051 ps)"): the bench exited 1 after
7 min 55 s of wall time. ss and ff were not run.
