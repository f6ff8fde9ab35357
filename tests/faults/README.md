# Planted faults

Each `[[fault]]` of signoff/tadlo.toml (logic_reset_dropped, flow_clock_slowest_rate,
coarse_stage16_input and ddet_steering_swapped) is a patch in this folder, and so is
div4_divides_by_8, which is not an entry for now (below):
a designer's slip, planted in a copy of the project (`patch -p1`), whose first lines say that
it is a deliberate test bug. signoff's faults check applies it to a copy, runs the entry's build, then runs the named
row at every corner it has; the fault is caught when that row goes from pass to fail. A
bench that stops (exits non-zero) makes the row an error there, never a catch.

| Patch | Slip | Row that fails |
|---|---|---|
| logic_reset_dropped.patch | three of the even loop's state flops (reversal flag, loss-of-lock run counter, last vote) moved into flops with no reset | spec:logic_reset (bench logic) |
| mutant_pd_one_flop.patch | (not a `[[fault]]`; run by hand, below) the phase detector's synchroniser cut to one flop | bench logic: the synchronisers' structure on yosys's netlist |
| mutant_lol_o_set.patch | (not a `[[fault]]`; run by hand, below) the set of the sticky lol_o deleted | bench logic: the duty detector stuck after lock, the Icarus bench's status cases |
| mutant_regs_ack_one_flop.patch | (not a `[[fault]]`; run by hand, below) the register block's snapshot acknowledge read from the first flop of its synchroniser | bench logic: the crossings' structure on yosys's netlist |
| mutant_lol_count_short.patch | (not a `[[fault]]`; run by hand, below) the tracking filter's loss-of-lock count one vote short (both loops) | bench logic: the edge of each loss of lock against the controller's count (lol_e in the ramp case, lol_o with the duty detector stuck) |
| mutant_regs_cfg_no_echo.patch | (not a `[[fault]]`; run by hand, below) the register block's configuration round request falling without waiting for its echo | bench logic: the register bench's fresh-status case (a read with CTL_BUSY low showing the old lock) at both clock pairs, its back-to-back disable and enable with FORCE and its force path at CLK8 80 MHz (FORCE lost) |
| coarse_stage16_input.patch | the coarse section's chain stage 16 takes its input from IN instead of T15 | spec:line_span (bench line) |
| flow_clock_slowest_rate.patch | the logic's SDC constrains CLK8 at 8 periods of the slowest input rate, 3.2 GHz (2500 ps), instead of the fastest, 4.8 GHz (1666 ps) | spec:flow_clock (bench flow) |
| ddet_steering_swapped.patch | the duty detector's two steering gates take each other's CK input (CKB for CKD, CKD for CKB), which inverts its sense | spec:dd_offset (bench dd_offset): about 10 % against 2 % at tt, ss and ff, where the clean tree meets the row (by hand, below); it also moves spec:odd_lock (bench model), beyond its limit at tt and ff, within it at ss (an earlier cell) |
| div4_divides_by_8.patch | div4 built as a Johnson counter of four flip-flops, E over 8: CLK8 at the input clock over 16 | spec:odd_lock (bench model): 528 / 528 / 592 at tt / ss / ff against 400 by hand (below), and 544 / 528 / 592 in the faults check of the clean-clone CI run of 3c5f92d, where it was an entry; not an entry since, for CI's time: its three bench model runs made that check 25 minutes, the run at ff (19 minutes) its longest (signoff/pending, fault-circuit-model) |

## coarse_stage16_input: stage 16 fed from IN

**The slip.** In cells/coarse.sch (drawn by cells/coarse_draw.py) the wire from T15 to the
input of chain stage 16 (instance XS16 of coarse_stage) is gone and that input carries a
label IN instead, as a stage copied from stage 0, whose input is IN, and not rewired would.
The netlist is well formed (IN drives two more nfin=1 gates, T15 two fewer) and every tap
still reaches TA or TB, so nothing but a delay measurement shows it. The patch is on the
generated schematic: the fault's build (`make netlist`) netlists it as it stands and does not
draw it again.

**Why bench line catches it.** Taps 16 to 27 now lie 1 to 12 stages after IN instead of 17
to 28, so tap 27 comes out about when tap 11 does. The line's top position (432, tap 27) is
then about 11 stages after its bottom (0, tap 0) instead of 27, and span_ps falls to well
under half, under the specification's 345 ps at the fast corner. The row runs at ff only, at
0 and 105 C; the fault's build makes the netlist again from the patched schematic.

**Measured by hand** (schematic; the copy made by `rsync -a --exclude build/ --exclude .git`
of the worktree at commit 3c2ce97 into build/fault_coarse/tadlo, with `shared` linked beside
it, `patch -p1 < tests/faults/coarse_stage16_input.patch`, `make netlist`, then `signoff sim
signoff/tadlo.toml line --corner ff --out build/signoff/fault_line_ff -j 1` in the copy):

| Run | Run folder (in the copy) | delay at 0 / at 432, ps | span_ps | Limit |
|---|---|---|---|---|
| ff, 0 C | build/signoff/fault_line_ff/spec/line/ff_temp_0 | 137.13 / 388.48 | 251.32 | at least 345 |
| ff, 105 C | build/signoff/fault_line_ff/spec/line/ff_temp_105 | 150.56 / 422.74 | 272.11 | at least 345 |

signoff sim's verdict on the row: "row line_span, missed on the schematic: 251.319 ps (at
least 345) at ff temp=0; 2 values from 251.32 to 272.11, 2 outside". The patch applies to the
tree without it (`git apply --check tests/faults/coarse_stage16_input.patch`). Without the
fault the same bench on the same commit read 617.00 ps at 0 C and 668.08 ps at 105 C
(`signoff sim signoff/tadlo.toml line --corner ff --out build/signoff/line_ff -j 1` in the
worktree), so the fault takes 366 and 396 ps off a row that it misses by 94 and 73 ps. Cost of
the bench a temperature: two ngspice runs of the line (0 and 432), 34.2 + 32.9 s of analysis
at 0 C and 28.0 + 26.6 s at 105 C, about a minute of wall time for both temperatures beside
two other ngspice runs.

**Which stages it catches.** Bench line reads the line at positions 0 and 432 only. A slip at
stage k (1 <= k <= 27) feeds taps k to 27 through 1 to 28 - k stages, so tap 27 lies 27 - k
stages after tap 0 and span_ps is about that many stages. By that count, with the clean line's
span at ff and 0 C (617.0 ps over 27 stages, 22.85 ps a stage, the run above), the slip at
k <= 11 leaves 16 stages or more (366 ps or more, where the row asks for 345) and passes; at
k >= 12 it leaves 15 or fewer (343 ps or less) and fails. These spans are that count, not runs
of bench line on those slips. Runs of bench model with the slip at other stages were made on
the cell of 24 taps only (failure note "The staircase misreads a line that loses edges").

## flow_clock_slowest_rate: CLK8 constrained at the slowest input rate

**The slip.** flow/constraint.sdc sets `clk_period` to 2500 ps, 8 periods of the input at
3.2 GHz, instead of 1666 ps, 8 periods at 4.8 GHz. CLK8 is the input clock divided by 8 and the
input's rate spans 3.2 to 4.8 GHz, so either end reads as "the input period times 8"; the
logic must close at the fastest. Everything else of the SDC is computed from figures that do
not move with the period (the cadence's bound on t_out is met either way), so the flow runs
through and closes, with more room.

**Why bench flow catches it.** clock_mhz is read from the clock's period in the final report
(tadlo.flowreport), so it reads 400 against row flow_clock's 600 MHz. No other row moves past
its limit: the slacks stay positive (the binding path is the codes' output constraint, which
counts from pd_s1's clock and not from the period) and the layout's checks stay clean.

**Measured by hand** (layout; the copy made by `git archive` of commit 487e396 into
build/faults/flow_clock, `patch -p1 < tests/faults/flow_clock_slowest_rate.patch`, `make deps
netlist logic`, then `signoff sim signoff/tadlo.toml flow --corner tt` in the copy, run folder
build/signoff/tadlo.sim.flow/spec/flow/tt of the copy): clock_mhz 400, setup slack +0.0706 ns,
hold slack +0.0142 ns, route_violations 0 (the checker's 24 markers, none confirmed),
power_mw 0.271 (the VCD's activity at 600 MHz against the SDC's slower clock tree), 387.945
um2, 208 flip-flops; signoff sim's verdict "row flow_clock, missed: 400 MHz (at least 600) at
tt", every other row of the bench met or measured. 15 min 46 s of wall time on 2 cores (a
loaded machine). Without the fault the same bench reads clock_mhz 600.24 (run of d79f3ce, the
logic's README). That run was on the controller alone (top tadlo_ctrl); the patch was made
again for the SDC of the completed logic (top tadlo_logic with the register block, the same
line changed) and applies to the tree without it (`git apply --check
tests/faults/flow_clock_slowest_rate.patch`). Run again the same way on the completed logic
(the copy of commit 4bea7d3 in build/faults/flow_clock2, the patch applied with the same hunk
one line lower than at 2669cad, where it was made again on the SDC's present line numbers):
clock_mhz 400 (PCLK 100 MHz), setup slack +0.0715 ns, hold slack +0.0128 ns,
route_violations 0 (37 markers, none confirmed), check_setup clean, power_mw 0.389, 555.44
um2, 400 flip-flops; "row flow_clock, missed: 400 MHz (at least 600) at tt", every other row
met or measured; 17 min 16 s of wall time on 2 cores. Without the fault the completed logic
reads clock_mhz 600.24 (run of b3ad7ad, the logic's README).

**As a `[[fault]]` entry.** The faults check runs the patched bench in a run folder outside
the copy's root, and flow/report.tcl then writes each path of its report relative to the run
folder. In the clean-clone CI run of e03cc47 it wrote them as `run folder PATH`, two tokens,
and the parser (tadlo.flowreport) stopped on the final DRC's line ("garbled drc line"): an
error, not a catch, so the entry was taken out for a while. The report now writes
`run_folder:PATH`, one token (commit 26b730b), which the parser's tests read on every line
that carries a path, beside the old form, which must fail (tests/test_flowreport.py). Run
that way (layout; a copy of the tree outside the repository made by `git archive` of commit
26b730b, its build/ a link to a folder outside the copy, so that the run folder lay outside
the copy's root as in the faults check; `patch -p1 <
tests/faults/flow_clock_slowest_rate.patch`, `make deps netlist logic`, then `signoff sim
signoff/tadlo.toml flow --corner tt` in the copy, run folder
build/signoff/tadlo.sim.flow/spec/flow/tt of the copy): the report's paths read
`run_folder:reports/...` and `run_folder:activity/activity.vcd`, the parser printed every
figure, clock_mhz 400 (PCLK 100 MHz), setup slack +0.0739 ns, hold slack +0.0130 ns,
route_violations 0 (34 markers, none confirmed), check_setup clean, power_mw 0.393, 567.88
um2, 400 flip-flops; "row flow_clock, missed: 400 MHz (at least 600) at tt", every other row
met or measured; 18 min 17 s of wall time on 2 cores. The entry is back in
signoff/tadlo.toml; no `signoff run` of it has been made since.

## ddet_steering_swapped: the duty detector's sense inverted

**The slip.** In cells/ddet.sch the CK inputs of the two steering gates carry each other's
label: MAP/MAN, which make GA = nand(CKD, INT), read CKB instead of CKD, and MBP/MBN, which
make GB = nand(CKB, INT), read CKD instead of CKB, as a swapped pair of labels would. The
netlist is well formed and the cell is as symmetric as before (two identical NAND2s on a
matched pair), but GA is now low while CK is low, so the shared current charges CA during CK's
low phase and CB during its high phase: HIGH = 1 when CKOUT's duty is below the threshold.
The detector's sense is inverted. (The patch was first made on an earlier cell whose steering
gates were inverters, the same slip on the same four devices; the bench model figures below
are of that cell, at commit eaa14f7, whose threshold the slip did not move: offset_nominal_pct
-0.1216 % at tt with and without it.)

**What the calibration measures.** benches/dd_offset.tcl -nominal-only 1, the nominal run of
the calibration, first runs one compare at each end of its search's reach (the centre +- 10 %
of source duty), both from HIGH = 0 held, and prints sense_nominal (tadlo.ddoffset's sense):
1 when HIGH is 0 below and 1 above, -1 the other way; both alike fails the run. With -1 it
finds the threshold with its search on the inverted cell's held states and decisions. The
calibration (benches/lib/calib.tcl) hands it to the model as dd_sense; the controller's RTL
around the model is unchanged and assumes the designed sense, as on the transistors. Without
the sense, the search assumes the designed sense; on this cell every compare it makes above
the threshold decides 0 and it moves its bracket only upwards, so by its rules it ends with
no compare decided 1 and fails ("no flip inside the trials"), and with it bench model: an
error, no catch (worked out from the search's rules, not run).

**Why odd_lock moves.** CKOUT is the XOR of the two half-rate line outputs, so its duty is a
triangle in the odd line's delay over the even one's, Delta: Delta / T up to Delta = T (100 %),
then (2T - Delta) / T, 50 % again at Delta = 1.5 T. The odd search (rtl/tadlo_ctrl.sv, header)
starts from Delta near 0 and adds 32 positions a decision until a 0 -> 1 flip of dd_high,
armed by a 0. With the designed sense that flip is at Delta = T/2, on the duty's rising side.
With the sense inverted, dd_high reads 1 below T/2 (not armed), 0 from T/2 to 1.5 T, and 1
past 1.5 T: the flip is at Delta = 1.5 T, on the falling side, where the inverted detector
and the controller make a stable loop again. So the odd loop locks one input period later
than designed, at 50 % duty, after T / (32 fine steps) more coarse decisions of 32 input
cycles each: 6 more at tt (3.2 GHz: 456 against 264), 4 at ss (392 against 264), and at ff
at 3.2 GHz 1.5 T lies beyond the line's span from the even lock position, so the odd search
saturates (the controller's error, cause 2) and the odd loop never locks.

**Measured by hand** (schematic; the copy made by `rsync -a --exclude build/ --exclude .git`
of the worktree at commit eaa14f7 (its code; comments since) into build/fault_ddet/tadlo, with
`shared` linked beside it, `patch -p1 < tests/faults/ddet_steering_swapped.patch`,
`make netlist`; each run `tclsh benches/loop.tcl model -corner C -jobs 1 -dir
build/run/model_C` in the copy, two of them side by side so that at most two ngspice runs
ran at once; the lock counts are the model's, its parameters from the corner's transistor
runs):

| Corner | Run folder (in the copy) | sense_nominal | offset_nominal_pct | even_lock_cycles | odd_lock_cycles (at most 400) |
|---|---|---|---|---|---|
| tt | build/run/model_tt | -1 | -0.1216 | 235 | 456 (fail): 360 at 4.8 GHz, 456 at 3.2 GHz |
| ss | build/run/model_ss | -1 | +0.3695 | 283 | 392 (pass): 328 at 4.8 GHz, 392 at 3.2 GHz |
| ff | build/run/model_ff | -1 | -0.1198 | 331 | 2401 (fail): 392 at 4.8 GHz; at 3.2 GHz no lock within the cases' 2400 input cycles (the odd search reached P_O = 368, the top of the line of 24 taps of that run, and the controller stopped in its error, cause 2) |

Without the fault, the same bench at tt in the worktree (commit eaa14f7,
`tclsh benches/loop.tcl model -corner tt -jobs 1 -dir build/run/model_tt_clean`, run folder
build/run/model_tt_clean): sense_nominal = 1, offset_nominal_pct -0.1216, offset_nominal_ps
-0.8251, lock positions 78 and 138 (the CI run's), even_lock_cycles = 235 and
odd_lock_cycles = 264 (232 at 4.8 GHz, 264 at 3.2 GHz), model_settle_ns = 1.7908: the
thresholds, lock counts and settling of the parameter file of tests/cases, unchanged; 14 min
11 s of wall time (staircase 11 min 15 s, pd_offset 1 min 30 s, dd_offset 1 min 11 s). The CI run that the README names gave 235 / 283 / 331
and 264 / 264 / 296 at tt / ss / ff. The nominal duty-detector run alone at tt
(`tclsh benches/dd_offset.tcl -corner tt -nominal-only 1 -jobs 2 -dir build/run/ddsense_tt`)
read sense_nominal = 1 and offset_nominal_pct = -0.1216 in the worktree and -1 and -0.1216 in
the copy (its build/run/ddsense_tt). The model with the tt parameters of tests/cases and
dd_sense -1 (tests/faults/model_sensitivity.tcl, below) gives 235 and 456, as the bench's
calibration at tt does.

**What the faults check makes of it.** The row odd_lock fails at tt and ff and holds at ss,
so the row's item reads "fail" with a figure, which is what signoff's faults check counts as
a catch. That a printed count above the row's max is judged so was checked on a stand-in: a
copy of the project (build/toy/tadlo) whose benches/loop.tcl only read the header and netlist
and printed odd_lock_cycles = 2401 at tt and ff and 392 at ss; `signoff run
signoff/tadlo.toml --only =spec --items=odd_lock -j 1 --out build/signoff/toy` there (its run
folder build/signoff/toy) gave
"fail odd_lock: 2401 cycles (at most 400) at tt; 3 values from 392 to 2401, 2 outside". The
faults check then ran it in the clean-clone CI run of dfb2b86 (as a `[[fault]]` with fails =
"spec:odd_lock" and build = "make netlist"): it counted it caught, and the three faults took
1,339 s there, most of it this fault's three model runs, in a CI run of 109 minutes against
CI's 120. The fault does not fail the row at every corner: at ss the false lock at 1.5 T comes
8 input cycles inside the limit, so the project's item fault-circuit-model stayed in
signoff/pending (until div4_divides_by_8, below, became an entry), and the entry was taken out
of signoff/tadlo.toml after that run: a fault not caught at every corner is not worth a fifth
of CI's time limit. It is run by hand as above.

**Cost of the fault's bench a corner** (bench model on the patched copy, -jobs 1, side by
side with one other bench on a machine at a load average of 12 to 15): ss 15 min 57 s of wall
time (staircase 13 min 23 s, pd_offset's nominal run 1 min 20 s, 28 runs, dd_offset's 1 min
3 s, 7 compares and the buffer's run, the model 11 s), tt 16 min 49 s (14 min 37 s, 1 min
8 s, 53 s, 11 s), ff 15 min 36 s (12 min 59 s, 1 min 31 s, 55 s, 11 s). The sense costs two compares of
the nominal duty detector (7 against 5 at tt; about 4.6 s of one core each at tt by the
figure of the design page on benches, not timed here).

**The phase detector's sense is not measured.** A bbpd with INP and INN swapped (LATE = 1 when
the input is low at FB's rise) would stop benches/pd_offset.tcl -nominal-only 1, whose search
assumes the designed sense from its first run (at +16 ps LATE must read 1), and so bench
model: no catch (by the search's rules; not run). It would not be one either: a version of
tadlo.model changed by hand to invert LATE (not committed; `tclsh benches/model.tcl -corner tt` on the tt parameters, run
folder build/run/sense_exp/run_v_-1_1) locks the even loop on the input's falling edge, where
the inverted detector is stable, after 163 to 379 input cycles over the six cases (even_lock
379 against 600) with the odd loop unchanged (264).

**Read by bench dd_offset.** The controller requires the designed sense. Bench dd_offset (the
seeds) measures the nominal cell's sense first, at 3.2 and at 4.8 GHz, one compare at CK duty
40 % and one at 60 % from HIGH = 0 held. It used to exit non-zero there when the sense was
inverted, which signoff judges an error, not a failing figure. Now (benches/dd_offset.tcl at
commit ef565bd) it does what the controller would: it runs the nominal cell's search in the
designed sense, which an inverted cell sends away from its threshold, every decision alike,
to an end of its reach (the centre +- 10 % of source duty), and prints as offset_pct the
offset that search reports at least (tadlo.ddoffset's designed_end: the highest CK duty tried
minus 50 %, or 50 % minus the lowest); no seed runs, since each seed's copy is inverted too.
A cell that decides alike at both ends of the reach, or a trial that cannot be read, still
stops the bench.

Run by hand on a copy of the committed tree with the cell of commit 9fb7fef (`git archive
HEAD` into build/faultcopy/tadlo, `shared` linked beside it, `patch -p1 <
tests/faults/ddet_steering_swapped.patch`, `make deps netlist logic`), then `signoff sim
signoff/tadlo.toml dd_offset --corner C` there (run folders
build/signoff/tadlo.sim.dd_offset/spec/dd_offset/C in the copy; schematic):

| Corner | Exit | Wall time | sense_nominal | offset_pct (signoff sim's verdict) | 3.2 GHz / 4.8 GHz | Runs |
|---|---|---|---|---|---|---|
| tt | 0 (the sim's own exit 1: the row missed) | 208 s | -1 at both rates | 10.0033 %, "missed ... (at most 2)" | -9.9977 (below) / +10.0033 (above) | 40 |
| ss | the same | 206 s | -1 at both rates | 10.0075 %, "missed" | -10.0037 / -10.0075 (both below) | 40 |
| ff | the same | 218 s | -1 at both rates | 10.0023 %, "missed" | -9.9992 (below) / +10.0023 (above) | 40 |

"Exit" is the bench's: it printed its figures and ended normally, and signoff sim reported the
row missed with the figure (its own exit 1 says a row was missed). The sign of each rate's
figure is the side to which the designed-sense search went, which its first compare near
the threshold decides; at every corner and rate the search ended at its reach, about 10 %.
Each corner costs the buffer's run and 18 to 20 compares of the nominal cell a rate.

With the cell of commit 08bd134 (the bias mirror degenerated by resistors, cells/ddet.md;
its steering is that of 9fb7fef, so the patch applies unchanged), on a copy of that commit
(`git archive HEAD` into build/fault, `make deps netlist`, `patch -p1 <
tests/faults/ddet_steering_swapped.patch`, `make netlist`), bench dd_offset by hand at one job
(`nice -n 15 tclsh benches/dd_offset.tcl -corner C -jobs 1 -dir build/run/fault_C` in the
copy; schematic):

| Corner | Exit | sense_nominal | offset_pct | 3.2 GHz / 4.8 GHz | Runs |
|---|---|---|---|---|---|
| tt | 0 | -1 at both rates | 10.0034 % | -9.9977 (below) / +10.0034 (above) | 40 |
| ss | 0 | -1 at both rates | 10.0037 % | -10.0037 (below) / +9.9954 (above) | 40 |
| ff | 0 | -1 at both rates | 10.0023 % | -9.9992 (below) / +10.0023 (above) | 40 |

About 4 minutes of wall time a corner at one job; against the row's 2 % every corner fails.

With the cell of commit db11993 (08bd134's with COX and COY, which set the hold latch's
state at power-up; the patch applies unchanged), the same way on a copy of that commit
(build/fault9d; `nice -n 5 tclsh benches/dd_offset.tcl -corner C -jobs 1 -dir
build/run/fault_C` in the copy; schematic):

| Corner | Exit | sense_nominal | offset_pct | 3.2 GHz / 4.8 GHz | Runs | Wall time |
|---|---|---|---|---|---|---|
| tt | 0 | -1 at both rates | 10.0034 % | -9.9977 (below) / +10.0034 (above) | 40 | 285 s |
| ss | 0 | -1 at both rates | 10.0037 % | -10.0037 (below) / +9.9954 (above) | 40 | 237 s |
| ff | 0 | -1 at both rates | 10.0023 % | -9.9992 (below) / +10.0023 (above) | 40 | 256 s |

The same figures came from the copy of 683bbfe (the cell with CPU; 213, 210 and 221 s).

The clean tree with the same cell (the worktree at db11993, the attempts at dd_offset,
attempt 9d): 1.9955 % at tt (`signoff sim signoff/tadlo.toml dd_offset --corner tt`),
1.5053 % at ss and 1.4971 % at ff (bench dd_offset by hand), the worse of 3.2 and 4.8 GHz,
all met. So the fault turns a passing row into a failing one at every corner, and it is a
`[[fault]]` of signoff/tadlo.toml (fails = "spec:dd_offset"). signoff's faults check has not
run it yet.

Bench model on a patched copy of commit 683bbfe (the cell with CPU, 2 fF from HIGHB to VDD,
in place of COX and COY; build/fault, `signoff sim signoff/tadlo.toml model --corner tt` there,
502 s; schematic): sense_nominal = -1, dd_latency 84.9 ps (two changes), even_lock 755 and
odd_lock 456 cycles, both rows missed (600 and 400). ss and ff were not run with this cell.

With the cell of commit f5f208b (INT retimed to CK by three latch stages, 203 transistors;
the steering gates are those of 08bd134, so the patch applies unchanged), on a copy of
commit 8ad5b4d (`git archive HEAD` into build/fault_ddet, `patch -p1 <
tests/faults/ddet_steering_swapped.patch`, `tclsh scripts/netlist.tcl`), bench dd_offset by
hand (`nice -n 5 tclsh benches/dd_offset.tcl -corner tt -jobs 1 -dir build/run/fault_ddet_tt`;
the bench at 8 phases, which on an inverted cell searches the nominal cell at phase 0 alone;
schematic), and the same with `-corner ss` and `-corner ff` (build/run/fault_ddet_ss, _ff):

| Corner | Exit | sense_nominal | offset_pct | 3.2 GHz / 4.8 GHz | Runs | CPU |
|---|---|---|---|---|---|---|
| tt | 0 | -1 at both rates | 10.0056 % | +10.0039 / +10.0056 | 40 | 5.6 min |
| ss | 0 | -1 at both rates | 9.9965 % | +9.9965 / +9.9958 | 40 | 4.9 min |
| ff | 0 | -1 at both rates | 10.0034 % | +10.0015 / +10.0034 | 40 | 4.9 min |

Caught at every corner; the clean tree with that cell meets the row (1.7443 / 1.5052 /
1.4976 %, `signoff sim signoff/tadlo.toml dd_offset --corner C`, the duty detector's page).

## div4_divides_by_8: the controller's clock at the input clock over 16

A `[[fault]]` of signoff/tadlo.toml (fails = "spec:odd_lock", build = "make netlist"): the slip
moves odd_lock past its limit in the model at every corner. It became one when the calibration
took the duty detector's latency from the detector's own nominal run: before, bench model
stopped in its calibration at ff on the patched cell, and a bench that stops is no catch
(below).

**The slip.** The controller's clock is named CLK8, the input clock divided by 8 (the
specification's architecture and the contracts between blocks, the logic's timing). A
designer who reads the 8 as the divider's own ratio, and forgets that div4's clock E is
already the input clock over 2 (div2), builds an eight-state Johnson counter: in cells/div4.sch
flip-flops 3 and 4 are copies of flip-flop 2 (3 takes D2, 4 takes D3, each node with its wire
load), and flip-flop 1's input and the output inverter's gate read EB4 instead of EB2: 86
transistors. Q is then 50% at the input clock over 16 and reset to 0, the netlist is well formed
(`make netlist`; each new flip-flop's devices and nets are flip-flop 2's renamed), and only a
count of input periods in a CLK8 period shows it. (A Johnson counter of three flip-flops
divides E by 6, not 8: clk8_cycles 12, and with it the model reads odd_lock 396 / 396 / 444 at
tt / ss / ff from the typed-in parameters below, within the row at tt and ss.)

**Why bench model moves odd_lock.** The calibration's staircase counts the input periods in
each CLK8 period (clk8_cycles) and the first CLK8 rise (n0); the phase-domain model runs the
controller's RTL on CLK8 edges that many input periods apart (the page on the phase-domain
model, div4's row). The controller counts its decisions in CLK8 cycles, so every decision
takes 16 input cycles instead of 8 and both lock counts double: odd_lock 528 / 528 / 592 at
tt / ss / ff against the row's 400, even_lock 743 / 455 / 599 against its 600 (missed at tt
only; bench model's runs below).

**Why bench model stopped at ff.** The staircase run (benches/lib/calib.tcl) lasts 71.5 input
cycles, set by the lines' positions and not by CLK8, and its stepper drives PRE, INT and CMP
in turn at each CLK8 rise, as the controller does. With CLK8 at 8 input periods that is
about eight CLK8 rises and two or three compares of the duty detector (counted from the run's
length, not run here); at 16 it is four rises (10.4, 26.4,
42.4 and 58.4 input cycles at ff) and one compare, at 26.6 cycles, after one INT window from
10.5 to 26.5 cycles. tadlo.loopcal stair measures dd_latency_ps from DD_HIGH's changes after
the release: at tt that one compare set DD_HIGH (one change, 90.5 ps), and at ss it gave a
figure too (111.4 ps); at ff CKOUT was high 44.8 % of that INT window (the staircase holds the odd line 48 to 144
positions above the even one), the compare
decided 0, DD_HIGH stayed at its reset value, and the analysis stopped: "stair: DD_HIGH did
not change after the release: its latency is not measured". Bench model exited 1 and
signoff sim read both lock rows "not measured" at ff. The analysis was right to stop (a
figure that can't be measured fails), but whether DD_HIGH changes in the staircase at all
depends on the duties it happens to hold.

**What changed.** The calibration now takes the model's dd_latency from the duty detector's
own nominal run, which it already made for dd_offset and dd_sense (benches/dd_offset.tcl
-nominal-only 1, dd_offset/ of the run folder): latency_nominal_ps, the median over that run's
compares whose HIGH changed of CMP's rise at the cell's pin to HIGH's VDD/2 crossing. Its
compares are chosen to decide both ways: the sense's two, at CK duty 40 % and 60 %, both from
HIGH = 0 held (one of them changes HIGH whenever the cell has a sense), then the bisection's,
each of which changes HIGH when it decides unlike the one before. The record's source names
that run with the count and range of the changes. The staircase's DD_HIGH latency is printed
beside it as a cross-check (dd_latency_stair_ps) where it changed and noted where it did not;
its absence no longer stops the calibration. A nominal run without a change still fails it.
The phase detector's latency is the staircase's, as before (every FB edge of the staircase
changes PD_LATE).

**Measured by hand with the latency from the duty detector's nominal run** (schematic; the
copy made by `rsync -a --exclude build --exclude .git` of the worktree at commit 7ba0cc8
into /tmp/div4fault_copy/tadlo, `shared` beside it a link to the specification's folder,
`patch -p1 < tests/faults/div4_divides_by_8.patch`, `make deps netlist logic clib`; each run
`signoff sim signoff/tadlo.toml model --corner C -j J` in the copy, ff then tt then ss, run
folder build/signoff/tadlo.sim.model/spec/model/C of the copy, each replaced by the next run's
(their outputs kept outside it); tt with -j 1 beside the clean tree's run below, ff and ss
with -j 2 alone; a machine at a load average of 6 to 11; the lock counts are the model's, its
parameters from the corner's transistor runs):

| Corner | clk8_cycles (n0) | dd_latency_ps (compares that changed HIGH, of all; their range) | dd_latency_stair_ps (cross-check) | even_lock_cycles (at most 600) | odd_lock_cycles (at most 400) | Wall time | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| ff | 16 (6) | 64.94 (6 of 10; 58.33 to 76.51) | not measured: DD_HIGH unchanged in the staircase | 599 (pass): 599 at 4.8 GHz, 359 at 3.2 GHz | 592 (fail): 528 at 4.8 GHz, 592 at 3.2 GHz | 11 min 43 s (-j 2) | 817 + 12 s |
| tt | 16 (6) | 88.89 (7 of 9; 79.22 to 100.62) | 90.83 (1 change) | 743 (fail): 407 at 4.8 GHz, 743 at 3.2 GHz | 528 (fail): 464 at 4.8 GHz, 528 at 3.2 GHz | 12 min 55 s (-j 1) | 843 + 12 s |
| ss | 16 (6) | 132.92 (5 of 9; 112.89 to 144.28) | 111.42 (1 change) | 455 (pass): 455 at both rates | 528 (fail): 464 at 4.8 GHz, 528 at 3.2 GHz | 11 min 33 s (-j 2) | 763 + 11 s |

signoff sim's verdicts: "row odd_lock, missed on the schematic: 592 cycles (at most 400) at
ff", "... 528 cycles (at most 400) at tt", "... 528 cycles (at most 400) at ss"; "row
even_lock, met on the schematic: 599 cycles (at most 600) at ff", "missed on the schematic: 743
cycles (at most 600) at tt", "met ... 455 cycles (at most 600) at ss". Lock positions 145 and
219 at ff, 81 and 142 at tt, 107 and 154 at ss. odd_lock fails at every corner: the fault is
caught. The duty detector's nominal run does not see div4, and at tt it gave the clean tree's
figures exactly (below).

**The clean tree on the same commit** (`signoff sim signoff/tadlo.toml model --corner tt -j 1`
in the worktree at commit 7ba0cc8, run folder build/signoff/tadlo.sim.model/spec/model/tt,
beside the patched copy's tt run; schematic, the model): even_lock_cycles 371 (3.2 GHz; 203
at 4.8 GHz), odd_lock_cycles 264 (3.2 GHz; 232 at 4.8 GHz), the README's Results at tt (371,
264); both rows met. Lock positions 81 and 142, clk8_cycles 8 (n0 2), dd_latency_ps 88.89 from
the nominal run (7 of 9 compares: 79.22 ps at 60.00 % and 79.62 at 49.00 %, far from the
threshold at 49.68 %, 88.89 to 100.62 ps within 0.35 % of it), against the staircase's
cross-check 74.82 ps (one change, a compare far from the threshold; tests/cases/model_tt.txt,
from an earlier staircase, holds 75.28). 12 min 39 s of wall time, 827 + 11 s of CPU. At ff
by hand (`tclsh benches/loop.tcl model -corner ff -jobs 1 -dir build/run/model_ff_clean` in the
worktree at commit a0e6dbc, whose product files are 7ba0cc8's; the model): even_lock_cycles 299
(4.8 GHz), odd_lock_cycles 296 (3.2 GHz), the README's Results at ff (299, 296); lock positions
145 and 219, dd_latency_ps 64.94 (the patched copy's figure: the same cell), the staircase's
cross-check 53.93 ps (one change); 15 min 1 s of wall time, 871 + 13 s of CPU. ss was not run
on the clean tree.

**On the tree of commit c5a3de1, at ff, alone on a quiet machine** (a clone of it under /tmp,
`git apply tests/faults/div4_divides_by_8.patch`, `make deps netlist logic clib`, then
`/usr/bin/time -v signoff sim signoff/tadlo.toml model --corner ff`; run folder
build/signoff/tadlo.sim.model/spec/model/ff of the clone): "row odd_lock, missed on the
schematic: 592 cycles (at most 400) at ff", even_lock 551 (met), 5 min 53 s of wall time and
434 s of user CPU. The faults check of the clean-clone CI run of 719c638 took 641 s without
the entry, bench flow's patched copy (about 11 minutes) its longest; three such runs beside it
would add their CPU to it (signoff/pending, fault-circuit-model).

**As a `[[fault]]` entry.** The faults check runs bench model at tt, ss and ff on the patched
copy: by the runs above three calibrations and model runs, 11.5 to 13 minutes of wall time and
774 to 855 s of CPU a corner, 36 min 11 s of wall time one corner after the other and 41
minutes of CPU in all. No faults check has been run with the entry yet.

**Measured by hand before that change** (the staircase's latency in the model):
(schematic; the copy made by `rsync -a --exclude build --exclude .git`
of the worktree at commit 4e9f173 with this patch into a scratch folder outside the tree,
with `shared` linked beside it, `patch -p1 < tests/faults/div4_divides_by_8.patch`, `make deps
netlist logic clib`; each run `signoff sim signoff/tadlo.toml model --corner C -j 2` in the
copy, one after the other, run folder build/signoff/tadlo.sim.model/spec/model/C of the copy,
each replaced by the next run's; the lock counts are the model's, its parameters from the
corner's transistor runs):

| Corner | clk8_cycles (n0) | dd_latency_ps | even_lock_cycles (at most 600) | odd_lock_cycles (at most 400) | Wall time | CPU (user + system) |
|---|---|---|---|---|---|---|
| tt | 16 (6) | 90.50 (1 change) | 743 (fail): 359 at 4.8 GHz, 743 at 3.2 GHz | 528 (fail): 464 at 4.8 GHz, 528 at 3.2 GHz | 10 min 55 s | 737 s |
| ss | 16 (6) | 111.43 | 455 (pass) | 528 (fail) | 8 min 22 s | 562 s |
| ff | not printed | not measured | not measured | not measured: the staircase's analysis stopped (above) | 8 min 31 s | 600 s |

signoff sim's verdicts: "row odd_lock, missed on the schematic: 528 cycles (at most 400)" at
tt and ss, "row even_lock, missed on the schematic: 743 cycles (at most 600) at tt", "met ...
455 cycles" at ss, and at ff "row odd_lock, not measured: 1 of 1 runs gave no value: at ff,
the command of bench model exited with 1". The other figures at tt: t_div4_ps 63.81, lock
positions 80 and 141, pd_offset -0.8251 ps, dd_offset -0.3721 %, sense_nominal 1.

The model alone from the typed-in parameters of tests/cases (model only, no ngspice; arcs one,
the files having no skews; `python3 -m tadlo.cli bench --params tests/cases/model_C.txt
--clk8-cycles M --n0 N --build-dir build/run/mcase_C_M` in the copy, 8 to 13 s each):

| clk8_cycles (n0) | even_lock_cycles tt / ss / ff | odd_lock_cycles tt / ss / ff |
|---|---|---|
| 8 (2), the files as they are | 371 / 227 / 275 | 264 / 264 / 296 |
| 16 (6), this slip | 743 / 455 / 551 | 528 / 528 / 592 |
| 12 (4), three flip-flops | 557 / 341 / 413 | 396 / 396 / 444 |

With 16 the model gives at tt and ss what bench model gave there from its own calibration, and
592 at ff, which bench model gave since from its own (above). The clean tree meets both rows
(371 / 227 / 275 and 264 / 264 / 296 in the last clean-clone CI run before these runs; tt run
again above).

## Slips in delays and offsets: why the model's rows hardly move

The specification asks for one circuit fault that moves a row of the model (even_lock,
odd_lock: bench model, at most 600 and 400 input cycles; 235 / 283 / 331 and 264 / 264 / 296
at tt / ss / ff in the CI run that the README names). Before the duty detector's sense was
measured (above), no slip found here made either row print a figure beyond its limit at
every corner while the calibration still measured it; what follows is that record.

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
build/run/fault_model_sens; the model, no transistor run; run again at commit eaa14f7 with
the row dd_sense -1 added, every other row as before):

| Variant of the tt parameters | even_lock_cycles | odd_lock_cycles |
|---|---|---|
| as measured | 235 | 264 |
| dd_offset +10 % / -10 % | 235 / 235 | 296 / 264 |
| dd_sense -1 (the duty detector's sense inverted) | 235 | 456 |
| pd_offset +16 ps / -16 ps | 235 / 259 | 264 / 264 |
| dm +100 ps / -100 ps (the model's range) | 235 / 235 | 232 / 328 |
| t_cq 1000 ps / 1600 ps (measured: 51.9 ps) | 235 / 259 | 264 / 264 |
| n0 7 (measured: 2; the model's range 0 to 7) | 240 | 264 |
| delay table's slope x 0.7 | 283 | 328 |
| slope x 0.5 | 355 | 360 |
| slope x 0.4 | 427 | 424 |
| slope x 0.3 | no figure: no odd lock position within the line's span (an error) | |

Run again on commit 1297e35 (`tclsh tests/faults/model_sensitivity.tcl`, run folder
build/run/fault_model_sens, not committed; the model, no transistor run, about 3 minutes of one
core). The script had stopped on every case since the parameter files' readers took the arcs'
skews: benches/model.tcl parsed the file with a key list of its own and handed the model a
set without skew_e_ps and skew_o_ps, which the model's procedure refused; it now hands the
file to the model's command line. Its slope rows now scale the odd line's own table as well
(the file gained it after the table above; scaled alone, the even table put the odd lock
position below the even one's). In the base case on this commit the worst even lock is the
3.2 GHz one (371 input cycles; 179 at 4.8 GHz); the controller and the model changed between
the two runs:

| Variant of the tt parameters | even_lock_cycles | odd_lock_cycles |
|---|---|---|
| as measured | 371 | 264 |
| dd_offset +10 % / -10 % | 371 / 371 | 296 / 264 |
| dd_sense -1 | 755 | 456 |
| pd_offset +16 ps / -16 ps | 347 / 371 | 264 / 272 |
| dm +100 ps / -100 ps | 371 / 371 | 232 / 328 |
| t_cq 1000 ps / 1600 ps | 371 / 371 | 264 / 272 |
| n0 7 | 376 | 264 |
| delay tables' slope x 0.7 | 779 | 328 |
| slope x 0.5 | 707 | 360 |
| slope x 0.4 | 707 | 392 |
| slope x 0.3 | no figure: the odd lock position lies beyond the line's span (needs 521.2 ps, top 473.4 ps) | |

In this run even_lock (at most 600) reads beyond its limit for dd_sense -1 and for the slope
at 0.7, 0.5 and 0.4, and odd_lock (at most 400) for dd_sense -1: the paragraph below, written
on the run above, no longer describes what the model gives; it is kept as that run's record.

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

## The controller's mutants: mutant_pd_one_flop and mutant_lol_o_set

Two slips of rtl/tadlo_ctrl.sv that passed every case of bench logic before its structural
check and its case of the duty loop's loss of lock were added (failure note "Two planted
slips passed bench logic"). They are no `[[fault]]` of signoff/tadlo.toml: each is run by hand.

- **mutant_pd_one_flop.patch**: pd_s2 takes pd_late from the port instead of from pd_s1, a
  one-flop synchroniser (pd_s1 is left without a load, and yosys removes it).
- **mutant_lol_o_set.patch**: the set of lol_o is deleted (it keeps its value or is cleared,
  so it never rises).

**Run** (model, tests/cases/model_tt.txt; commit 5e6a43c): each patch applied to a copy of
the committed tree (`git archive HEAD | tar -x -C build/faults/NAME`, then `patch -p1 <
tests/faults/NAME.patch`), and `tclsh benches/logic.tcl -dir build/run/logic` in the copy
(its log build/faults/NAME.log in the worktree). The same was done for logic_reset_dropped,
whose patch was made again on this version's state register (the same slip):

| Patch | failures | reset_unknown_outputs | Checks that failed |
|---|---|---|---|
| mutant_pd_one_flop.patch | 1 | 0 | yosys netlist: pd_late's first flop (pd_s2 now) drives 12 cells of the next-state logic, not one flop's D alone |
| mutant_lol_o_set.patch | 3 | 0 | the duty detector stuck high after lock: lock_o falls and lol_o sets (lol_o never set); lol_o held until lol_o_clr, which clears it; the Icarus bench (5 of its checks: lol_o sets, en low keeps lol_o, lol_e_clr leaves lol_o set, lol_o_clr clears it, set over clear) |
| logic_reset_dropped.patch | 3 | 7 | the Icarus bench (9 unknown flop bits in reset); Verilator, 8 random initial states (7 seed-dependent bits); yosys, 9 of 206 flip-flops without a reset |

Without a patch the same bench reads failures = 0 and reset_unknown_outputs = 0 (tb/README.md).

**Run again** on the controller with the search's start ESTART, its fallback and the sticky
low_room bit (commit 274dcc3, where logic_reset_dropped.patch and
mutant_pd_one_flop.patch were made again for the moved lines, the same slips): each patch
applied with `git apply` to a detached git worktree of that commit outside the repository
(not kept), `make logic`, then `tclsh benches/logic.tcl -dir build/run/logic` there; the clean
tree read failures = 0, reset_unknown_outputs = 0 (82 checks passed, one listed miss):

| Patch | failures | reset_unknown_outputs | Checks that failed |
|---|---|---|---|
| mutant_pd_one_flop.patch | 1 | 0 | yosys netlist: each asynchronous input into one flop whose output feeds one flop alone |
| mutant_lol_o_set.patch | 3 | 0 | the duty detector stuck high after lock (lock_o falls and lol_o sets; lol_o held until lol_o_clr); the Icarus bench |
| logic_reset_dropped.patch | 3 | 6 | the Icarus bench; Verilator, 8 random initial states; yosys, every flip-flop with an asynchronous reset |

**Run again** on the force path from any start (its escapes, its fallback to the normal
calibration, its time-out NTF; commit d16f898; the patches unchanged, applied by `patch -p1`
with offsets) the same way as the first run, each in a copy made by `git archive HEAD` into
build/faults/NAME (`make logic`, then `tclsh benches/logic.tcl -dir build/run/logic` there; its
log build/faults/NAME.log in the worktree; about 3 minutes each); the clean tree read failures
= 0, reset_unknown_outputs = 0 (174 passed, one listed miss; `signoff sim signoff/tadlo.toml
logic --corner tt`):

| Patch | failures | reset_unknown_outputs | Checks that failed |
|---|---|---|---|
| mutant_pd_one_flop.patch | 2 | 0 | the synchronisers' structure on yosys's netlist of tadlo_ctrl (pd_late's first flop drives the next-state logic) and of tadlo_logic (u_ctrl.y[15], a first synchroniser flop with logic behind it) |
| mutant_lol_o_set.patch | 5 | 0 | the duty detector stuck high after lock (lock_o falls and lol_o sets; lol_o held until lol_o_clr); the Icarus bench (5 of its checks); the register bench at both clock pairs (LOL_O never read after the duty detector held high) |
| logic_reset_dropped.patch | 6 | 12 | the Icarus bench; Verilator, 8 random initial states (6 seed-dependent bits), for tadlo_ctrl and tadlo_logic; yosys, 9 of 218 (tadlo_ctrl) and 9 of 410 (tadlo_logic) flip-flops without an asynchronous reset; the reset structure of tadlo_logic (9 flops not reset by a reset synchroniser) |
| mutant_regs_ack_one_flop.patch | 1 | 0 | yosys netlist of tadlo_logic: u_regs.sack_s[0], a first synchroniser flop with logic behind it |


### The register block's mutant: mutant_regs_ack_one_flop

- **mutant_regs_ack_one_flop.patch** (not a `[[fault]]`; run by hand): the PCLK side of the
  register block's snapshot handshake reads sack_s[0], the flop that samples the CLK8
  domain's ack, instead of sack_s[1]: a one-flop synchroniser (sack_s[1] is left without a
  load, and yosys removes it). In an RTL simulation a flop never resolves late, so the slip
  changes nothing that a functional case can see; only the structure shows it.

**Run** (model, tests/cases/model_tt.txt; commit b2afb7b): the patch applied to a copy of the
committed tree (`git archive HEAD | tar -x -C build/faults/mutant_regs_ack_one_flop`, then
`patch -p1 < tests/faults/mutant_regs_ack_one_flop.patch`), and `tclsh benches/logic.tcl -dir
build/run/logic` in the copy (its log build/faults/mutant_regs_ack_one_flop.log in the
worktree):

| Patch | failures | reset_unknown_outputs | Checks that failed |
|---|---|---|---|
| mutant_regs_ack_one_flop.patch | 1 | 0 | yosys netlist of tadlo_logic: every crossing enters a two-flop synchroniser or a qualified capture ("u_regs.sack_s[0]: a first synchroniser flop whose output drives" two cells of the handshake's logic, "not one second flop alone"; 8 synchronisers found, u_regs.sack_s missing) |

Every other check passed, the register bench's 44 among them (130 passed). Without the patch
(`signoff sim signoff/tadlo.toml logic --corner tt` at the same commit) the bench read 131
passed, failures = 0, reset_unknown_outputs = 0. The same mutant on commit 217df49 (the same
RTL but for the register decode's form) gave the same result.


### The loss-of-lock count and the configuration's request: mutant_lol_count_short, mutant_regs_cfg_no_echo

Two slips that passed bench logic before it checked when a loss of lock is declared and
before its register bench wrote the configuration back to back (failure notes "A loss-of-lock
count one vote short passed bench logic" and "A write undone while CLK8 was stopped reached
the controller"). Neither is a `[[fault]]` of signoff/tadlo.toml: each is run by hand.

- **mutant_lol_count_short.patch**: in rtl/tadlo_ctrl.sv's track (one function for both
  loops), `t.r == lr` made `t.r == lr - 1'b1`: lol_e and lol_o still set, one decision early.
- **mutant_regs_cfg_no_echo.patch**: in rtl/tadlo_regs.sv, the configuration round's request
  ureq falls at the PCLK edge after it rose instead of on its echo (the same slip as the
  enable's request not waiting for its echo in the block's earlier four-phase enable, made
  again on the rounds that replaced it).

### Every mutant of bench logic on this version

**Run** (model, tests/cases/model_tt.txt; commit 0a1b7f8, the configuration's rounds, the
clears' one edge and the loss-of-lock count checks): each patch applied to a copy of the
committed tree (`git archive HEAD | tar -x -C build/faults/NAME`, then `patch -p1 <
tests/faults/NAME.patch`), and `tclsh benches/logic.tcl -dir build/run/logic` in the copy (its
log build/faults/NAME.log in the worktree; the script build/faults/run_all.sh, not kept, ran
them one after the other on one core, 1 min 51 s to 2 min 11 s of wall time each). The
same commit without a patch (`signoff sim signoff/tadlo.toml logic --corner tt`, run folder
build/signoff/tadlo.sim.logic/spec/logic/tt): 146 passed, failures = 0,
reset_unknown_outputs = 0, the one listed miss as before. logic_reset_dropped.patch and
mutant_pd_one_flop.patch were made again for the clears' synchroniser line (a third flop),
the same slips.

| Patch | failures | reset_unknown_outputs | Checks that failed |
|---|---|---|---|
| logic_reset_dropped.patch | 6 | 18 | the Icarus bench (1 check); Verilator, 8 random initial states (9 seed-dependent bits, 7 state bits not 0); yosys, 9 of 214 flip-flops without a reset; Verilator on tadlo_logic (9 bits); yosys on tadlo_logic, 9 of 418 without a reset, and the reset structure (the three flops reset from logic) |
| mutant_pd_one_flop.patch | 2 | 0 | yosys netlist of tadlo_ctrl (pd_late's first flop drives the next-state logic) and of tadlo_logic (u_ctrl.y's first pd flop drives logic) |
| mutant_lol_o_set.patch | 6 | 0 | the duty detector stuck high after lock (lol_o never set: three checks, the count's among them); the Icarus bench (5 of its checks); the register bench at both clock pairs (its sequence stops: LOL_O not within 1500 CLK8 of the duty detector held high) |
| mutant_regs_ack_one_flop.patch | 1 | 0 | yosys netlist of tadlo_logic: u_regs.sack_s[0], a first synchroniser flop, drives the handshake's logic |
| mutant_lol_count_short.patch | 2 | 0 | the ramp case: lol_e at CLK8 edge 389, where the decision that ends 64 equal even votes in a row is at 392; the stuck duty detector: lol_o at edge 175, the 16th equal duty vote at 179 |
| mutant_regs_cfg_no_echo.patch | 5 | 0 | the register bench: no read with CTL_BUSY low showing the old lock after ENABLE 0 and 1 (a read of the old lock with CTL_BUSY low at the offsets 0, 2 and 3 PCLK at CLK8 600 MHz and 0, 2 and 5 at 80 MHz; the bench lists three at most); at CLK8 80 MHz the force path (the controller's copy force_en 0: FORCE lost), LOW_ROOM (its calibration ran the force path of the round before and ended in ERROR), and the back-to-back ENABLE 0, FORCE_POS and ENABLE with FORCE (lock read from the old sample, no DIV entered) |

Every mutant is caught: bench logic's failures is above 0 with each patch, where the clean
tree reads 0.
