# The phase-domain model and the benches around it

The specification asks for a phase-domain model in NumPy and SciPy whose parameters come
from block benches at the same corner, which times the lock from reset (the even and odd
lock rows) and settling after the 20 ps step, and for a self-checking bench of the logic
closed around it. This page gives the model's equations, where each parameter is measured,
how the controller is put around it, what the two agreement figures test, where the input's
duty acts, and what was run.

## The equations (tadlo/model.py)

Times in ps from the release of the power-on reset; n counts input rising edges, k CLK8
rising edges; positions P = 0 .. 432 (28 taps) as in "Architecture and the contracts between blocks",
section Line codes.

| Block | Equation |
|---|---|
| input | t_in(n) = t_first + n T + s(n), s(n) the phase steps at or before the edge; high on [t_in(n), t_in(n) + d T) |
| receiver + div2 | E and O toggle at t_E(n) = t_in(n) + t_rd (+ any step of the path's delay); E rises at even n |
| div4 | CLK8 rises at t_8(k) = t_E(n0 + M k) + t_div4 (n0 = 2: Q rises at E's second rising edge after reset; M = clk8_cycles, the input periods of a CLK8 period, counted in the staircase: 8 by design) |
| controller | the RTL itself; its outputs (codes, PRE, INT, CMP) reach the analog pins at t_c(k) = t_8(k) + t_cq |
| lines | an edge takes the code in force when it enters: t_DE(n) = t_E(n) + D(P_E(t_E(n))), t_DO(n) = t_E(n) + D_O(P_O(t_E(n))) + dm, D_O the odd line's own table, dm the odd arc's excess through the XOR and buffer |
| XOR + buffer | CKOUT = not (DE xor DO), t_out later: each DE and DO edge toggles it (CKOUT = 0 in reset); the rises that DE's falling edges make (odd n) come skew_e later still, the falls that DO's falling edges make (even n) skew_o later (each path's falling arc less its rising one, divide-by-2, line, XOR and buffer together); FB and t_out are the rising arcs' |
| replica | FB rises at t_DE(n) + t_rep, n even |
| phase detector | at each FB rise, LATE = input high at t_FB + pd_offset; it changes pd_latency after FB's rise and is held to the next compare; read at t_8(k) |
| duty detector | over INT (t_c(k) to t_c(k+1), one CLK8 period) the duty u of CKOUT; at CMP's rise HIGH = u > 50% + dd_offset with dd_sense = +1 (the designed sense), HIGH = u < 50% + dd_offset with dd_sense = -1 (an inverted detector), changed dd_latency after CMP's rise; held; read at the edge that ends CMP |

D(P) and D_O(P) are interpolated (tadlo.loopcal `position_values`: scipy.interpolate.PchipInterpolator,
shape-preserving) from tables of (position, delay) pairs that must include both ends and hold
distinct whole positions. A table that does not rise everywhere (a faulty stage, a mismatched
line) is simulated as measured, never refused; `DelayTable.falls` names where it falls.
Lock: one solver, tadlo.loopcal `lock_positions`, which the calibration's `solve` command and
the model's `even_lock_position` and `odd_lock_position` both call on delays at every position:
the even loop locks at the smallest P with t_rd + D(P_E) + t_rep >= N T (N the smallest whole
number the line reaches), the odd loop at the smallest P with D_O(P_O) + dm - D(P_E) >= T/2.
The two solvers this replaced (linear interpolation and rounding in the calibration, PCHIP
and the first position at or past the target in the model) put the lock one position apart
at tt (78/138 against 79/139). The model's output is CKOUT's rising and
falling edge times, which tadlo.measure's settling code takes unchanged.

The model's parameters are listed once, in tadlo/model.py (`PARAMS`: each key, the field it
sets and what it is); the parameter files, the calibration record and the command line take
their keys from there, and no bench script names them. The model takes no parameter as a
default: a parameter file that leaves one of t_rd, t_rep, t_div4, t_cq, t_out, dm, pd_offset,
dd_offset, dd_sense, clk8_cycles, pd_latency and dd_latency out, or the odd line's table (rows
`odd P delay_ps`), is an error (`REQUIRED_KEYS`), and so is a calibration record that lacks
any parameter of the list, the arcs' skews skew_e and skew_o (`ARC_KEYS`) and n0 among them.
A parameter file gives both skews or neither, and one that gives neither (written before the
staircase measured them: tests/cases/model_tt.txt, whose t_out is the mean over DE's edges of
both kinds) runs with both arcs alike, which `python3 -m tadlo.cli` prints ("arcs one: the
file gives no skew_e_ps, skew_o_ps").

The duty detector's sense is a measured parameter, as its threshold is: the controller's RTL
around the model is unchanged and assumes the designed sense (dd_high = 1: the duty is above
50%, shorten the odd line), so a detector whose sense is inverted (a swapped input pair)
reaches the model's loop as it would reach the transistors'. The phase detector's sense is
not measured: the model's phase detector has the designed sense only, and benches/pd_offset.tcl
-nominal-only 1, whose searches assume it, would stop on a detector of the other sense (by
its search's rules, not run: no figure, and bench model fails).

## Where each parameter is measured

Bench model and bench loop measure every parameter at their corner, in their own run folder
(benches share no results): the procedures of benches/lib/calib.tcl, step 1 of the loop bench
and the whole of bench model before the model runs. What they measure goes into one record in
that folder, calibration.json (tadlo.calrec; tadlo/README.md, "The calibration record"): the
staircase's own tables, the model's delay table and odd table, every parameter below and the
lock positions, each with its source (the run folder's piece, the analysis, the figure). It
is written by the calibration's Python steps (`tadlo.calrec stair`, then for bench loop
`lock-stair`), which also print every figure as the bench printed it before the record, and
every later step of the same bench reads it: the closed run's preset (its lock positions),
the model (`python3 -m tadlo.cli bench --record`), the fine step of row model_dynamics,
scripts/model_params.py and scripts/plot_stair.py. The bench deletes the record when it
starts, so that no run reads an earlier one's.

| Parameter | Measured by | What |
|---|---|---|
| D(P) (table, kind fb: t_rd + D(P) + t_rep) | the staircase (below): three runs side by side, `stair_1/` to `stair_3/`, their figures merged in `stair/figures.txt` | input rising crossing to FB's rise, at every coarse tap 0, 16, ..., 432 and at 20, 24, 28 (31 positions) |
| t_rd | staircase | input rising crossing to E's rise (O's agrees within 0.05 ps at tt) |
| t_rep | staircase | DE's rise to FB's, clean edges |
| t_div4, n0 | staircase | E's rise to CLK8's; the E rise that makes CLK8's first |
| t_cq | staircase | CLK8's rise to each crossing of PRE and INT at the pins (CMP's kit inverter drives the duty detector's compare driver, a heavier load, and its lag is printed apart as t_cmp_ps), through the adc bridge, d_cosim, the dac bridge and a kit inverter (t_cq_stair_ps); plus the loop deck's d_cosim output delay less the stepper's (below) |
| t_out | staircase | DE's rising edges to the CKOUT rises they make, where no DO edge lies within 60 ps (before the arcs were apart: DE's edges of both kinds; t_out_fall_ps, DE's falling edges', is printed) |
| skew_e, skew_o | staircase | each path's falling arc less its rising arc: the line's (the input's rising crossing to the line's falling output less to its rising output, at each position where both have clean edges, the mean; the spread over the positions is printed) plus the XOR and buffer's (t_out_fall_ps - t_out_ps for the even path, t_out_odd_fall_ps - t_out_odd_ps for the odd); a falling edge is clean when no code pin of its line crossed from the earlier of its entry and the exit of the rising edge ahead of it to 5 ps after its exit (tadlo.loopcal `arc_skews`) |
| D_O(P) (rows `odd P delay_ps`: input rising crossing to DO's rise) | staircase | the odd line's own held edges at 48, 64, 80, 96, 128, ..., 352, 384, 400, 416, 432; below 48 the even line's delays plus the odd line's excess at 48. The model's D_O is that less t_rd. (Before, the odd line was the even table shifted by one dm.) |
| dm | staircase | DO's rising arc to CKOUT's fall less DE's rising arc to its rise (the odd line's own delay is in D_O); the figure of the shifted table, the lines' difference at 48 and 80 plus the arcs', is printed as dm_equal_codes_ps |
| D(P), D_O(P) near the lock (bench loop only) | the lock staircase (below): three runs side by side, `stair_lock_1/` to `stair_lock_3/`, merged in `stair_lock/figures.txt` | every position from 7 below the staircase's even lock position to 4 above and from 10 below its odd one to 1 above, at the closed run's time step: they replace the staircase's rows there, and the lock positions are solved again on them |
| clk8_cycles | staircase | input rising crossings in each CLK8 period after the release, counted (every period of every piece must hold the same number) |
| pd_latency | staircase (PD_LATE written with the waves) | FB's rise to each crossing of PD_LATE after it within a period: the median over the pieces' changes at held entries, not in a ramp (a compare near the threshold resolves more slowly; the longest is printed) |
| dd_latency | benches/dd_offset.tcl -nominal-only 1, `dd_offset/` (the run that gives dd_offset) | latency_nominal_ps: CMP's rise at the duty detector's pin to HIGH's VDD/2 crossing in each of that run's compares whose HIGH changed (the sense's two at the ends of its reach, one of which changes it, then the bisection's, each decision unlike the one before): the median, its count and range in the record's source; no change fails the calibration. The staircase's DD_HIGH, which changes only where the duties it happens to hold make it (at ff with div4 dividing by 8 its one compare left it as it was), gives dd_latency_stair_ps beside it as a cross-check where it changed, and nothing where it did not |
| pd_offset | benches/pd_offset.tcl -nominal-only 1, `pd_offset/` | minus offset_nominal_ps (the bench's sign: positive when LATE flips only with FB that much after the input; the model's: the detector decides as if FB came pd_offset later) |
| dd_offset | benches/dd_offset.tcl -nominal-only 1, `dd_offset/` | offset_nominal_pct (positive: HIGH flips only above 50%), bisected to a 0.03 % bracket (the row's search stops at 0.25 %): the closed loop's odd decisions turn on it within 0.1 % (docs/attempts/model_dynamics/) |
| dd_sense | the same run | sense_nominal: one compare at each end of the search's reach (its centre +- 10% of source duty), both from HIGH = 0 held; 1 when HIGH is 0 below and 1 above (the designed sense), -1 when it is 1 below and 0 above; both ends alike (no flip in the reach) fails the run. With -1 the threshold is found in the same search, its held states and decisions inverted at the cell's pins |

### The staircase

Transients of the whole analog top, the loop's own deck (benches/lib/loopdeck.tcl's
common part, spice/tadlo.spice), with the controller replaced by a stepper in d_cosim
(stair.sv, written by the bench): one run until the staircase went into three pieces side by
side, each with its own part of the lists below, a ramp up to it and the same reset, first
edge and tail, merged into one set of figures (the page "The calibration's staircase in
pieces", which also sets the merged figures at tt against the one run's). After each rising edge at a line's output (DE for the
even line, DO for the odd) the stepper moves that line's codes to the next entry of its
list; every position after the first entry is held for two edges, and only the second, the
held edge, is measured. PRE, INT and CMP follow CLK8 as the controller drives them. The
positions, in order:

    even  0 0 16 20 24 28 32 48 80 112 144 176 208 240 272 304 336 368
    odd   48 48 64 80 96 128 160 192 224 256 288 320 352 384 400 416 432

(benches/lib/calib.tcl, STAIR_POS_E and STAIR_POS_O; the even list is one longer and the odd
line holds its last, 432, beside the even line's 368; bench loop splits the pairs into three
pieces, {0 20 24 28 32 48 80}, {16 112 144 176 208 240} and {272 304 336 368}, STAIR_PIECES,
and bench model runs them as one.)

Both rise (a falling step would let an edge out before the one ahead of it); the odd line
runs 48 to 144 positions above the even one so that DE's and DO's edges stand apart at
some steps (t_out). The first entry is the first edge out of a line that was in reset
(3 ps slower at tt) and is kept apart.

tadlo.loopcal's `stair_analysis` matches the k-th rise of E, DE and FB after the release
(a line is first-in first-out; a glitch, a pulse under T/2 on DE, DO or FB, fails the run).
An edge is clean if no code pin of its line crossed vdd/2 from the exit of the edge ahead
of it to 5 ps after its own, and it measures the position the pins hold, read back from
them (a code the Line codes do not allow fails the run). The odd line's delays enter the
even line's table less dm at that position (interpolated between 48 and 80, held beyond)
plus t_rep.

Why each position twice: a first run stepped at every edge and measured each edge whose
tap selection and mixer saw no change (a window of the run's shortest line delay plus
50 ps before its exit). The first edge after a step still differed from the held ones at
the last positions, held to the end: by -0.5 ps at tt (304: 809.58 against 810.03 and
810.21 ps) and by +2.8 ps at ss, where the run failed on that spread. The codes change about
22 ps after the edge ahead leaves; the next edge is then a few stages ahead of its tap at ss
(100 ps), and the change's charge on the tap gates reaches it. Held for two edges, every
position is measured on an edge that saw no change at all.

Why one run: the calibration before it took one run of the even path per position (16 input
cycles, about 44 s of a core each at tt), 7 positions a corner; every coarse tap and fine
points that way would take 31 runs, about 23 core-minutes a corner. The staircase measures
31 positions and every other parameter in one run of 80.5 input cycles (35 entries). Its cost, and that of
the detectors' nominal cells, are in "What was run": about twice the 7 per-position runs it
replaces (5 core-minutes a corner), and three times the 3 core-minutes a corner that the CI
budget asks for; bench loop repeats it. Bench loop runs it as three pieces side by side of
40.5, 46.5 and 48.5 input cycles (135.5 in all) against the one run's 80.5 (benches/lib/calib.tcl;
the page "The calibration's staircase in pieces", with their cost).

**Agreement with the per-position runs at tt** (the even path alone, static codes through
kit inverters: `tclsh benches/loop.tcl model -corner tt -positions P,... -jobs 2`, run
folders ref_tt and ref2_tt in a scratch folder outside the repository, not kept, recorded
with commit 36789e8; the staircase of bench model's run at tt,
build/signoff/tadlo.sim.model/spec/model/tt/stair; schematic; the line of 24 taps that
commit had, its top at 368):

| P | per-position, ps | staircase, ps | staircase - per-position, ps | staircase line |
|---|---|---|---|---|
| 0 | 280.45 | 280.09 | -0.36 | even |
| 16 | 308.07 | 308.03 | -0.04 | even |
| 28 | 330.63 | 329.68 | -0.95 | even |
| 80 | 419.90 | 420.28 | +0.38 | even |
| 128 | 504.02 | 503.31 | -0.71 | odd |
| 192 | 615.79 | 615.40 | -0.39 | odd |
| 304 | 811.36 | 810.01 | -1.35 | even |
| 352 | 895.51 | 894.37 | -1.14 | odd |
| 368 | 923.37 | 922.05 | -1.32 | odd |

The staircase lies +0.38 to -1.35 ps from the per-position runs. Most of it is not the
method: the same whole top with its codes held at P_E = 304, P_O = 352 for 16 input cycles
(scratch folder fix304, not kept, recorded with commit f159f17; the staircase's deck with constant lists, stepper delay 1 ps) gave
810.13 ps on its steady edges (809.80 to 810.63; 813.42 ps on its first edge), against the
staircase's 810.01 ps at 304 (-0.12 ps). The rest is the per-position runs' surroundings:
their deck is the even path alone (no odd line on O, no output XOR on DE, no duty detector),
and its line is 1.2 to 1.4 ps slower at 304 and at the top. The staircase's held edges of one
position spread by up to 0.66 ps (368: four edges at tt; 0.42 ps at 304), the other line's
steps and CKOUT's edges going on around them; tadlo.loopcal fails a position whose clean
edges spread by more than 1.5 ps. The loop bench's closed loop runs the whole top, as the
staircase does.

### The lock staircase (bench loop)

The closed run integrates at 50 time steps an input cycle (STEPS), the staircase did at 100
(STAIR_STEPS) until its stepper's codes were moved off the receiver's and divider's edges (it
now runs at STEPS too: the page "The calibration's staircase in pieces", section The staircase
at 50 steps), and the path's delay moves with the step (docs/design/convergence.md: the loop
absorbs it by moving its code). In the clean-clone CI run of commit 5e10bfa the closed run's
own FB delays (input rising crossing to FB's rise at held codes, read from its
closed/bbpd.txt) lay 3.1 to 4.3 ps above the staircase's at P = 76 to 83 at tt, 4.9 to 5.5 ps
at ss (102 to 108) and 2.3 to 4.4 ps at ff (139 to 145); the same staircase deck at 50 steps
(by hand, scratch) read 420.33 ps at P = 80 at tt, where the closed run read 420.40 and the
staircase at 100 steps 417.34. The model, which took the staircase's table, so placed the
even lock 3 to 4 positions above the closed run's dither (80 against 76 to 77 at tt), and
its acquisition walked 3 to 4 steps where the closed run's walked 7.

Bench loop therefore runs a second staircase after the solve (since in three pieces side by
side, each a third of each window: the page "The calibration's staircase in pieces"): the same deck and stepper at
STEPS, each line through every position of a window of 12 around the staircase's lock
position, each held for two edges: the even line from 7 below to 4 above, the odd line from
10 below to 1 above (the loop walks from its preset, three fine steps above the even lock and
below the odd one, to where it locks at STEPS, 2 to 3 positions lower in that CI run, and the
odd code first falls further, since the controller moves P_O with every move of P_E while the
odd loop steps once in four decisions: 3 below its preset in that CI run's closed run at ff), after a first edge at the staircase's own first positions
(0 and 48) and a ramp up to the window by at most 32 positions an edge, as the staircase's
own lists step (`lock_list`: at ss the odd line at 144 is longer than the time from the
supplies' ramp to the release, and the reset's level left it after the release, which the
analysis refuses; at ff a jump from 0 straight to 136 switched the output to a tap that the
edge just out had not reached, a pulse under T/2 on DE, which it refuses too); `tadlo.loopcal stair-lock` reads each line's rows from it
alone (the lines stand about T/2 apart there: no position is common to both, so no row of
one line enters the other's table). Its rows replace the staircase's within the two windows,
every position of a window must have a clean edge, and the lock positions are solved again
on the joined tables and must lie inside the windows; the closed run's preset and the
model's loop case take them. Every other parameter is the staircase's (at tt its figures at
100 steps lay within 0.35 ps of the same deck's at 50: t_rd, t_rep and t_out 0.34 to 0.35 ps
lower together, so that CKOUT's place behind FB moves by 0.01 ps; dm 0.14, skew_e 0.03,
skew_o 0.11 ps). With both staircases at 50 steps the staircase's own tables, interpolated,
lie 0.3 to 1.8 ps on average below the lock staircase's rows in its windows (3.1 to 5.0 ps at
100 steps), and its lock solve lies 0 to 2 positions from the lock staircase's (1 to 4), but
the lock staircase still measures every position the loop walks through, where the staircase
holds coarse taps and a few fine points. Bench model, which has no closed run, does not run
it, and its lock rows keep the staircase's table.

Cost: one more ngspice run a corner in bench loop, after the staircase and not beside it
(it needs the lock positions): 27 to 29 stepper entries (12 positions a line, the first edge
and the ramp) and 63.5 to 67.5 input cycles at 50 steps (tt 63.5, ss 65.5, ff 67.5 from the CI
run's lock positions), against the staircase's 31 entries and 71.5 cycles at 100. By hand on
this shared machine (load 9 to 13 on 8 cores; wall time, the runs' CPU not recorded) the
lock staircase took 7.0 minutes at tt, 6.1 at ss and 8.2 at ff (the lists of the first edge and the ramp; 7.5 and 13.5 minutes at tt with earlier lists), where the staircase at 100 steps took 10.5 and 15.4 minutes at
tt and the whole staircase at 50 steps 8 minutes: about two thirds to three quarters of a
staircase a corner (the step count falls by half, the time less: the truncation test already
cuts most steps near the edges below T/50, docs/design/convergence.md).
Since, the lock staircase runs in three pieces side by side, each line's window a third a
piece (4 positions, the first edge and the ramp): 11 entries and 31.5 input cycles a piece
at tt, 4.2 minutes of wall time for the three at once against 9.2 for the one run on the
same machine, half the one run's Newton iterations in the longest piece (the page "The
calibration's staircase in pieces", with the runs).

### t_cq and d_cosim's output delay

The loop deck's controller instance (benches/loop.tcl) sets its d_cosim model's `delay` to
COSIM_DELAY, 40 ps: a flip-flop's clock-to-output (the kit's DFFHQNx1_ASAP7_75t_L at typical,
37 to 48 ps in its Liberty table). Left out, ngspice 45 delays every output event by its
default, 1 ns: in a staircase run with that setting PRE, INT and CMP changed 1011 ps after
each CLK8 rise (failure note "d_cosim's output delay: 1 ns from CLK8 to the codes"), and in
the closed loop every duty decision read the compare before last (failure note "The duty
decision read the compare before last"). The staircase's stepper sets 10 ps (more than a
time step: failure note "d_cosim: an output event inside the step of its input"), so that
its codes change about 22 ps after the edge that moved them; its CLK8-to-pin figure,
t_cq_stair_ps, is taken over PRE's and INT's crossings (21.92 ps at tt, spread 3.54 ps, in
bench model's run at tt of tests/cases/model_tt.txt; CMP's pin, whose kit inverter drives
the duty detector's compare driver, lags 30.40 ps and is printed apart as t_cmp_ps). The
model's t_cq is that figure plus the loop deck's delay less the stepper's 10 ps: 51.92 ps at
tt. A change
13 ps after DE's edge, during FB's rise, pulled FB 0.6 ps early (t_rep 44.6 ps against
45.2 ps on the held edges); at 22 ps FB is left alone (44.9 to 45.4 ps while stepping).

## The controller around it (tadlo/cosim.py, tadlo/cosim_cocotb.py)

The controller is not modelled: rtl/*.sv (top tadlo_ctrl) runs under Icarus with cocotb
(PyPI package cocotb, installed by scripts/deps.tcl). The cocotb test module clocks CLK8 at
the model's edge times; after each rising edge it decodes the registered codes (a code that
is not one of the Line codes, or any unknown output, stops the case and is counted), hands
P_E, P_O, INT and CMP to `PhaseModel.step`, and drives the answers onto pd_late and
dd_high half a CLK8 period before the next edge. The detectors' inputs are unknown during
each reset. An edge's delay is computed only once the code it enters with is known.

Module order (each imports only those before it): waves -> measure -> loopcal -> model ->
calrec -> cosim -> logicbench -> cli. The command line is tadlo.cli (`python3 -m tadlo.cli bench|logic`);
tadlo.model has none of its own.

## What the agreement figures test

- **settle_model_error_pct** (the specification's model_agreement row): the model's settling
  time after the 20 ps input step against the transistors'. A DLL passes an input phase step
  straight through its lines: the output moves 20 ps with the input, one line delay later,
  and the loop has nothing to correct (failure note "A 20 ps input phase step does not
  exercise the loop's tracking"). The settling time is therefore the latency from the step
  to the output, the whole periods the edges spend in the path (N), counted in the 8-cycle
  averages of the settling code; it tests the model's whole-period count and nothing of the
  loop's dynamics. Its possible values are near 0%, near one period in N (11.6% at tt in CI)
  or two and more.
- **acquire_model_error_pct** (the row model_acquire, at most 20% at every corner;
  tadlo.measure `acquire_model_error_pct`, the loop bench): the model's and the transistors'
  acquisition from the same preset, compared as the output's phase error in ps at each
  controller edge. For each CLK8 rising edge k, from the edge after the preset's arrival
  (the codes leave their reset value at the fourth edge after the release, through the force
  path; the cycle in which they change holds output edges of both codes, and the comparison
  starts at the next one: `preset_start`) to the end of the measured window (the step), and
  for the input rising edges in that edge's cycle [t_8(k), t_8(k+1)):
  rise error = the output rising edge within half a period of the input edge less the input
  edge (the pairing of phase_error_ps), and fall error = the output falling edge within
  (r, r + T] less r + T/2. Each is the mean over the cycle's 8 input edges
  (`edge_phase_errors`): CKOUT's rises come alternately from DE's rising and falling edges,
  whose arcs through the lines differ; a whole cycle holds as many of each, so the
  alternation's swing averages out and its mean stays: the model carries both arcs (skew_e,
  skew_o, measured by the staircase), and a model without them (a parameter file that gives
  none) keeps half of the difference in the mean (1.5 ps on the rising edges at tt in the
  clean-clone CI run of 5e10bfa). The fall error is the odd loop's: its code moves only CKOUT's falling edges, so
  without them a wrong odd step, dd_offset or odd latency would not show. The figure is
  100 x RMS over the edges of both differences (model - transistors, rise and fall in one
  RMS) / the preset's initial phase error, which is the transistors' distance at the first
  compared edge from where their loops settle (each error's mean over the edges with LOCK
  high), the RMS of the rise's and the fall's: a static phase offset common to both runs is
  not counted as acquisition. The model writes its errors (model/acquire_phase.csv, header
  `edge,t_ns,lock,n,rise_err_ps,fall_err_ps`, from its own edge times: tadlo.cosim
  `phase_rows`); the loop bench computes the closed run's from closed/waves.txt
  (`tadlo.measure loop --acquire-phase-out closed/acquire_phase.csv`) and the figure with
  `tadlo.measure acquire-error`. It fails (no figure) when a file is missing or garbled, an
  input edge has no output edge, the two start more than one edge apart, hold windows of
  different lengths, fewer than 8 edges, the transistors never lock, or the initial error is
  under 0.5 ps. model/acquire.csv, the code trajectory, is still written for a reader.

  What it tests: the model against itself from the same preset
  (tests/test_acquire_model.py: the real model and the controller's RTL under cocotb, the
  loop case with the tt parameters of tests/cases/model_tt.txt, PRE_CYCLES 50, POST_CYCLES
  12) reads 0.00%; with both lines' fine step doubled within 48 positions of lock it reads
  68.72% (the doubled model as the model) and 31.55% (as the transistors); with pd_offset 3 ps
  larger, 65.33% and 44.29%; with dd_offset 2 points larger, 54.28% and 36.30%; the same with
  the arcs apart (skew_e -3, skew_o -1.5 ps, as the staircase reads them at tt) 68.72 / 31.55,
  65.33 / 44.29 and 38.93 / 31.07%, and the one-arc model against the two-arc one 25.53%
  (`python3 -m pytest -s tests/test_acquire_model.py`, this branch; the test asserts that each
  is above 20%). Codes that reach the lines a whole controller cycle late (t_cq + 8 T) leave
  the cycle after the preset's arrival without an output edge for some input edge, and the
  figure is not computed (the row fails); half a cycle late (t_cq + 833 ps) reads 10.45%, under
  the limit: a latency shorter than a controller cycle moves only the edges of the cycles in
  which a code changes, and the row does not catch it (by hand, the same case). The
  figure it replaces compared codes (position moves and lock edges) and read 0.00% for a loop
  gain halved or doubled and for dm + 2 ps, since neither changes the code sequence.

## Where the input's duty acts

The model's phase detector samples the input's level at FB's rise; the controller's coarse
search adds 16 positions (27 ps at tt) per decision until a 0 -> 1 flip, armed by a 0. From
reset the search therefore stops at the first rising edge of the input after FB's starting
phase whatever the duty, as long as neither phase of the input is narrower than a coarse
step: the narrowest, 20% of 208 ps (41.7 ps, and the low phase at 80%), is wider than the
coarse step at every corner (27 ps at tt). The six lock cases from reset give the same lock
times at 20, 50 and 80% for that reason, and they cannot differ.

A false lock at the falling crossing cannot occur in the model: there LATE goes from 1 to 0
as the delay grows, so the fine search and the tracking loop move away from it on both
sides (down while FB reads high, up while it reads low), and the coarse search does not
stop on a 1 -> 0 flip.

Duty does act on the capture range of the fine search and of tracking. A loop whose FB lies
late of the input's rising edge walks back to it only while FB reads high, that is within
d T of the edge; beyond, it reads low and walks up towards the next rising edge, a period
away, one step per decision. Bench model runs this case at each duty (tadlo.cosim
`capture_cases`: both lines preset 0.25 T, 52 ps, late of the loop equation's positions
through the force path) and prints it. At tt (bench model's run at tt, model): at 50% and 80% the even loop comes back and locks at P_E = 77
after 835 input cycles; at 20% FB starts in the low phase, the loop walks up, and the
controller's calibration time-out (128 CLK8) ends it in its error state (err, cause 3).
Since the force path has its own time-out (NTF, the controller's page, "The force path's lock
times") the walk up at 20% reaches the next rising edge instead: lock_e after 2315 input
cycles at P_E 198, no error, within the case's 2400 cycles; 819 at 50% and 80% (the cases of
tadlo.cosim.capture_cases around the model at tt, run by hand on commit 2c45429, run folder
build/h/capture; bench model itself not run again).
The same holds for a disturbance larger than d T, and at 80% for an early one larger than
(1 - d) T.

## A duty detector of the other sense

CKOUT's duty is a triangle in the odd path's delay over the even one's, Delta: Delta / T up
to Delta = T, then (2T - Delta) / T, 50% again at 1.5 T. With dd_sense = -1 the odd search,
which stops at the first 0 -> 1 flip of dd_high armed by a 0, passes the 50% point at T/2
(dd_high reads 1 below it, then 0) and stops at 1.5 T, where the inverted detector and the
controller make a stable loop: the odd loop locks one period later than designed, at 50%
duty, after about T / (32 fine steps) more coarse decisions, or not at all where 1.5 T lies
beyond the line's span. With the tt parameters and dd_sense = -1 (tests/faults/model_sensitivity.tcl)
odd_lock_cycles reads 456 against 264 (even 235, unchanged). The planted fault of "Planted
faults" (section ddet_steering_swapped) gives bench model's figures with such a detector, its
sense measured at each corner (schematic runs, the counts from the model): odd_lock_cycles
456 at tt, 392 at ss (within the row's 400) and 2401 at ff (no odd lock at 3.2 GHz).

## Parameters at tt, ss and ff (tests/cases/model_tt.txt, model_ss.txt, model_ff.txt)

The three files are written by scripts/model_params.py, wholly, from the calibration records
of bench model's runs of the line of 28 taps and the duty detector that retimes its window to
CK (`signoff sim signoff/tadlo.toml model --corner C --out build/signoff/model2_C`, run
folders build/signoff/model2_C/spec/model/C, commit 8b0fd0e; schematic; each file's header
names its run). The calibration's figures, as the runs printed them (command.log) and their
records hold them (calibration.json):

| Parameter | tt | ss | ff |
|---|---|---|---|
| D_FB(P) = t_rd + D(P) + t_rep | 284.52 ps at 0 to 1030.54 ps at 432 (31 positions), 1.73 ps a step | 398.04 to 1362.24 ps, 2.23 ps a step | 216.20 to 837.70 ps, 1.44 ps a step |
| t_rd | 51.04 ps (O's 50.98) | 66.55 ps (O's 66.52) | 40.98 ps (O's 41.13) |
| t_rep | 44.64 ps | 61.39 ps | 34.98 ps |
| t_div4 | 56.71 ps, n0 = 2 | 75.79 ps, n0 = 2 | 44.65 ps, n0 = 2 |
| t_cq (t_cq_stair_ps + the loop deck's d_cosim delay less the stepper's, 98 ps) | 22.22 + 98 = 120.22 ps | 24.18 + 98 = 122.18 ps | 22.09 + 98 = 120.09 ps |
| t_out | 44.68 ps (DO to CKOUT's fall: 45.81 ps) | 59.63 ps (62.23 ps) | 35.76 ps (36.37 ps) |
| dm | 1.13 ps (the odd line's own: -1.15 ps at 48, -0.89 ps at 80) | 2.59 ps (-0.80, -0.93 ps) | 0.60 ps (-0.26, -1.23 ps) |
| skew_e / skew_o | -3.79 / -2.07 ps | -1.87 / +0.18 ps | -3.75 / -2.52 ps |
| pd_latency | 28.96 ps | 39.79 ps | 22.43 ps |
| dd_latency (bench dd_offset's nominal run) | 291.47 ps | 359.67 ps | 249.40 ps |
| pd_offset | +0.83 ps | +0.68 ps | +0.58 ps |
| dd_offset, dd_sense | -0.260 %, 1 | -0.146 %, 1 | -0.388 %, 1 |
| lock positions (the solver on the tables, 4.8 GHz) | 77 and 138 (N = 2) | 102 and 148 (N = 3) | 140 and 214 (N = 2) |
| even_lock_cycles / odd_lock_cycles (the model's lock cases) | 347 / 264 | 203 / 264 | 251 / 296 |
| bench_cpu_min | 6.51 | 5.86 | 7.40 |

The files that these replaced were of the line of 24 taps (positions 0 .. 368) and the duty
detector before its retiming; the paragraphs below are the record of those files and their
runs.

The file before held the odd line's own table (rows `odd P delay_ps`), clk8_cycles and the
detectors' latencies, from the calibration of `signoff sim signoff/tadlo.toml model --corner
tt` (run folder build/signoff/tadlo.sim.model/spec/model/tt, the branch's commits of that
change, schematic, the 24-tap line): t_rd 51.62, t_rep 45.11, t_div4 57.54, t_cq 119.91 ps (with the loop
deck's d_cosim delay, now 108 ps), t_out 44.59, dm 1.23 ps (the odd arc's excess alone; the
shifted-table figure of before, dm_equal_codes_ps, reads 0.38 ps), clk8_cycles 8 (counted over
8 CLK8 periods), pd_latency 29.53 ps (median of 4 changes of PD_LATE, longest 35.24 ps),
dd_latency 75.26 ps (one change of DD_HIGH in the staircase), pd_offset +0.83 ps, dd_offset
-0.12 %, dd_sense 1; the odd line's own delay lies 0.85 ps under the even line's at 48. That
run's model step stopped on a fault of benches/lib/calib.tcl since fixed (the odd table did not
reach the solver). From the file, `tclsh benches/model.tcl -corner tt -table
tests/cases/model_tt.txt -dir build/run/model_tt_hand` (model) printed even_lock_cycles = 251,
odd_lock_cycles = 264, model_settle_ns = 1.7908, lock positions 78 and 139 (one solver), loop
case preset 81 136, lock_e 187 input cycles after the release and lock_o 40 later. Run again
by hand on commit efdb294 (the same command, run folder build/run/model_hand_tt, not kept; the
model): even_lock_cycles = 371 (3.2 GHz; 179 at 4.8 GHz), odd_lock_cycles = 264,
model_settle_ns = 1.7908, lock positions 78 and 139, loop case preset 81 136, lock_o 8 input
cycles after lock_e. The paragraphs below describe the file that one replaced.

tests/cases/model_tt.txt is written by scripts/model_params.py, wholly, from the calibration of
bench model at tt alone, named in its header (`tclsh benches/loop.tcl model -corner tt -dir
build/run/cal_tt -cal-only 1 -jobs 2` at commit 62633ce, schematic): t_rd 51.03, t_rep 45.11,
t_div4 57.49, t_cq 52.12 (with the loop deck's 40 ps d_cosim delay), t_out 44.61, dm 0.12 ps,
pd_offset +0.83 ps, dd_offset -0.12 %, dd_sense 1 (measured by the detector's nominal run),
lock positions 78 and 138. That run stops after the calibration, so it gives no lock counts;
those of bench model at tt are in the last `.ci/run` (README). The file it replaces, from an
earlier `signoff sim` run of bench model at tt, differed by at most 0.21 ps a parameter
(t_cq; t_div4 0.17 ps) and 0.12 ps a row, with the same pd_offset and dd_offset; its dd_sense line had been
typed in, since that run printed no sense. The table below is of earlier
runs of the same bench, made before the present phase detector, duty detector and
divide-by-4 were netlisted into the build of the run named above (their pd_offset is the earlier phase
detector's, their t_cq carries d_cosim's default 1 ns, and the ss run's duty detector
netlist had 96 transistors where the present one has 103, which is why its nominal-only run
stopped); they are kept as the record of those runs. The bench's figures at every corner on
the present design are those of the last `.ci/run` (README).

| Parameter | tt | ff | ss |
|---|---|---|---|
| D_FB(P) = t_rd + D(P) + t_rep | 280.09 ps at 0 to 922.05 ps at 368 (27 positions), 1.74 ps a step | 212.30 to 745.89 ps | 392.35 to 1220.52 ps |
| t_rd | 50.65 ps | 40.07 ps | 66.46 ps |
| t_rep | 45.24 ps | 35.45 ps | 62.00 ps |
| t_div4 | 44.44 ps, n0 = 2 | 35.41 ps, n0 = 2 | 59.38 ps, n0 = 2 |
| t_cq | 22.39 ps + 990 ps (the loop deck's d_cosim delay less the stepper's) = 1012.39 ps | 21.65 + 990 = 1011.65 ps | 23.50 + 990 = 1013.50 ps |
| t_out | 44.69 ps (DO to CKOUT's fall: 46.04 ps) | 35.70 ps (36.22 ps) | 59.67 ps (62.90 ps) |
| dm | 0.13 ps (the odd line's own: -1.62 ps at 48, -0.83 ps at 80) | 0.60 ps (0.13, 0.02 ps) | 1.98 ps (-1.06, -1.43 ps) |
| pd_offset | +2.42 ps (offset_nominal_ps -2.42) | +1.58 ps | +3.09 ps |
| dd_offset | -0.12 % (offset_nominal_pct) | -0.37 % | not measured: benches/dd_offset.tcl -nominal-only 1 stops at ss |

## Benches

- `model` (bench of the specification's lock rows, `tclsh benches/loop.tcl model`): the
  calibration of benches/lib/calib.tcl into the run folder's calibration.json, then
  `run_model`, which calls benches/lib/model.tcl's `model::run -record calibration.json
  -preset {PE0 PO0} -pre_cycles N -post_cycles N -duty D -dir DIR -acquire FILE
  -acquire_phase FILE`, which runs `python3 -m tadlo.cli bench --record calibration.json`
  (the record's tables, parameters and lock positions): the six
  lock cases from reset (3.2 and 4.8 GHz x 20, 50, 80% input duty; even: input cycles from
  the reset's release to the CLK8 edge that sets lock_e; odd: from that edge to the one that
  sets lock_o), the three capture cases, and the loop bench's case from its preset with its
  20 ps step. It prints even_lock_cycles, odd_lock_cycles (the worst case) and
  model_settle_ns. A loop that does not lock within its case's run (2400 input cycles)
  counts as one more than the run, 2401, with a line `not locked within 2400 input cycles:
  CASE, odd loop (its lock count reads 2401)`: the row then reads a figure beyond its limit,
  which fails it, where the bench once printed no figure and stopped (to signoff a bench
  that stops is an error, not a failed row). An odd loop whose even loop never locked counts
  so too. A case that stops (an invalid code) still gives no figure (FAILED lock). That a
  printed figure above the row's max is judged a failing row was checked with signoff on a
  stand-in bench that printed 2401 at tt and ff and 392 at ss ("Planted faults", section
  ddet_steering_swapped):
  "fail odd_lock: 2401 cycles (at most 400) at tt; 3 values from 392 to 2401, 2 outside".
  By hand, from a parameter file:
  `tclsh benches/model.tcl -corner tt -table tests/cases/model_tt.txt`, which hands the
  file to `python3 -m tadlo.cli bench --params FILE --corner tt` (the file is read and checked
  there, with its skews or without); tests/test_model_bench.py runs it on the tt file, and
  tests/faults/model_sensitivity.tcl runs it on its variants of that file.
- `logic` (benches/logic.tcl, no corners): the cases of tadlo/logicbench.py around the
  model with the tt file, and the Icarus reset test.

## What was run

Times are user times of one core on this 8-core machine, shared with other runs.

| Command | Run folder | Figures |
|---|---|---|
| `signoff sim signoff/tadlo.toml model --corner tt` | build/signoff/tadlo.sim.model/spec/model/tt | the tt parameters above; even_lock_cycles = 235, odd_lock_cycles = 264, model_settle_ns = 1.7908; lock positions 78 and 138, loop case preset 81 135, lock_e 187 input cycles after the release and lock_o 56 later; 9 min 18 s in all, of which the staircase about 7 min 15 s, the detectors' nominal cells about 1 min 45 s and the model 15 s (model) |
| `signoff sim signoff/tadlo.toml model --corner ss --out build/signoff/tadlo.sim.model.ss` | build/signoff/tadlo.sim.model.ss/spec/model/ss | the ss column above (34 of 63 edges clean, every position measured); 7 min 30 s in all; pd_offset -3.09 ps; no lock figures: benches/dd_offset.tcl -nominal-only 1 stops at ss ("HIGH is 0.268 V, not at a rail"), and bench model fails, as it must, without the duty detector's threshold (an earlier run of the same, before pd_offset.tcl read LATE later, also lost pd_offset: "LATE is 0.152 V at the end of the run") |
| `signoff sim signoff/tadlo.toml model --corner ff` | build/signoff/tadlo.sim.model/spec/model/ff | the ff column above (37 of 66 edges clean); even_lock_cycles = 331, odd_lock_cycles = 296, model_settle_ns = 1.7908; lock positions 141 and 213; 10 min 54 s in all (model) |
| `tclsh benches/model.tcl -corner ss -table FILE`, FILE the ss staircase of an earlier run (each position stepped once, scratch folder st_ss), ss's pd_offset of that run (+3.10 ps) and, for want of an ss figure, tt's dd_offset | scratch folder model_ss outside the repository, not kept (commit f159f17) | a check of the lock counts only: even 283 (3.2 GHz; 139 at 4.8 GHz), odd 264 input cycles; lock positions 12 and 57 (model) |
| `tclsh benches/loop.tcl model -corner tt -positions 0,16,30,124,192,368 -jobs 2` and `... -positions 28,80,128,304,352 -jobs 1` | scratch folders ref_tt, ref2_tt outside the repository, not kept (commit 36789e8) | the per-position column above (schematic) |
| the staircase's deck with constant lists (P_E = 304, P_O = 352), ngspice by hand | scratch folder fix304 outside the repository, not kept (commit 36789e8) | 810.13 ps at 304 (schematic) |
| the staircase decks of `tclsh benches/loop.tcl model -corner C -dry-run 1` with their .tran step set to T/50, ngspice by hand, at tt and ff | scratch folders under build/, not kept (commit 1fc67d4) | FB's delay 420.33 ps at P = 80 at tt (the staircase at 100 steps: 417.34; the closed run of the CI run of 5e10bfa: 420.40); at ff the analysis stopped on P = 368's spread, 1.52 ps (schematic) |
| the lock staircase's deck (the procedures of benches/lib/calib.tcl, from the CI run of 5e10bfa's lock positions 80 140, 105 151, 143 216), ngspice by hand | scratch folders under build/, not kept (commit a4b8c13) | the rows of docs/attempts/model_acquire/, attempt 4 (schematic) |
| `tclsh benches/loop.tcl loop -corner tt -cal-only 1 -jobs 1` (the odd window of the lock staircase then 7 below to 4 above) | build/run/cal_tt, not kept (commit a4b8c13) | the calibration with the lock staircase ran through: the staircase's figures equal the CI run of 5e10bfa's re-read (skew_e -3.0739, skew_o -1.5235 ps), lock positions 80, 141 at 100 steps and 78, 138 at 50 (the lock staircase); 16.6 minutes of wall time in all, the staircase 8.4, the detectors 1.4, the lock staircase 6.7 (load 7 to 8 on 8 cores) (schematic) |
| `tclsh benches/loop.tcl loop -corner tt -cal-only 1 -jobs 2` and, in pieces, `... -jobs 3` (the page "The calibration's staircase in pieces") | build/run/old_cal_tt (commit 8735c95) and build/run/cal_pieces_tt (commit 5737504), not committed | the staircase and the lock staircase as one run each and as three pieces each: every row within 0.20 ps at 100 steps and 0.54 ps at 50, the same lock positions, 80 / 141 and 78 / 138 (schematic) |
| `tclsh benches/loop.tcl model -corner tt -jobs 3 -dir build/run/model_tt` (the staircase in three pieces) | build/run/model_tt, not committed (commit 99da22f) | even_lock_cycles = 371 (3.2 GHz; 179 at 4.8 GHz), odd_lock_cycles = 264, model_settle_ns = 1.9992, lock positions 80 and 141; the same three from the one-run staircase's figures of build/run/old_cal_tt; 6 min 24 s in all at three jobs, the pieces 4 min 16 s, the detectors after them 1 min 51 s (model) |
| `tclsh benches/loop.tcl model -corner C -jobs 2 -dir build/run/m50_C`, C = tt, ss, ff (the staircase, one run, at 50 time steps with the stepper's slots: the page "The calibration's staircase in pieces", section The staircase at 50 steps) | build/run/m50_tt, m50_ss, m50_ff, not committed (commit d4a24d5) | even_lock_cycles 371 / 227 / 275, odd_lock_cycles 272 / 264 / 296, model_settle_ns 1.7908 / 1.9992 / 1.7908, lock positions 80 141 / 106 152 / 143 217; every position's clean edges within 0.67 ps (schematic) |
| the model's loop case recomputed from those tables and the CI run's staircase re-read, against the CI run's closed runs | scratch, not kept (commit a4b8c13) | acquire_model_error_pct of docs/attempts/model_acquire/, attempts 2 to 4 (model against schematic) |

The lock times are the same at 20, 50 and 80% (even 235 at 4.8 GHz and 163 at 3.2 GHz, odd
232 and 264), for the reason given under "Where the input's duty acts".

## Not done

- The duty detector's threshold as the loop sees it (CKOUT's duty from its own output buffer,
  over INT) is not measured: the model takes bench dd_offset's, measured at the detector's CK
  pin from the bench's source. In the closed run of the CI run of 5e10bfa at tt the detector
  flipped between 50.14 and 50.80 % of CKOUT's duty against the bench's 49.88 %, and at ss the
  model's odd dither sits a position below the closed run's for it (docs/attempts/
  model_acquire.md, attempt 4).
- Row model_acquire compares the two dithers after lock edge for edge; where they run out of
  step the difference keeps about a fine step whatever the model's accuracy (attempt 1). No
  other comparison of the locked part is built.

- The wire-load sweep and the C bring-up library (both use this model) are not built.
- Bench model has no figures at ss: the duty detector's nominal cell does not decide at ss
  (benches/dd_offset.tcl -nominal-only 1 stops), and the model takes no threshold as 0.
- The calibration costs 7 to 9 core-minutes a corner with the detectors' nominal cells (9 min
  18 s at tt, 10 min 54 s at ff, user time on a shared machine), against the 3 that the CI
  budget allows; bench loop and bench model each run it at each corner.
- The loop deck's d_cosim output delay is one figure, 40 ps, at every corner; a flip-flop's
  clock-to-output is longer at ss and shorter at ff.
