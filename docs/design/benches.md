# The sign-off benches

Every bench here is a command bench of `signoff/tadlo.toml`. Those that simulate
transistors (loop, model, line, pd_offset, dd_offset) are Tcl scripts that write plain ngspice
decks into their run folder (`$SIGNOFF_DIR`), include `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` there, and print their figures as `name = value`. By hand, with
`-corner NAME`, they make the same header from the locked limits file and the netlists
from build/netlist (benches/lib/circuit.tcl). Every run length is a count of cycles.

## loop (benches/loop.tcl)
1. **Calibration** (benches/lib/calib.tcl; bench model runs the same step). The staircase:
   transients of the whole analog top, the loop's own deck, in which a stepper in d_cosim drives both
   lines' codes through the same bridges and kit inverters as the controller's: each
   position is held for two edges at the line's output and the second is measured, so that
   every coarse tap of the line of 28 taps (0, 16, ..., 432, positions 0 .. 432) and fine
   points inside one segment are measured, on the even line 0 to 368 and on the odd line 48
   to 432 (benches/lib/calib.tcl, STAIR_POS_E and STAIR_POS_O). In bench loop it runs as three
   pieces side by side (stair_1/ to stair_3/, STAIR_PIECES {0 20 24 28 32 48 80}, {16 112 144 176
   208 240} and {272 304 336 368}, by the even positions of their pairs; bench model runs the same
   pairs as one run, stair_1/), each its own ngspice run with a part of the staircase's pairs of
   positions, a ramp up to them and the same reset, first edge and tail, and the detectors'
   nominal runs start beside them: four runs at once (the page "The calibration's staircase in
   pieces": the split, the merge, and the pieces against the one run at tt, the same lock
   positions). tadlo.loopcal reads from the pieces together (stair/figures.txt) the
   whole delay from the input's rising crossing to FB's rise at each position (the first
   edge after reset gives the whole periods), t_rd, t_rep, t_div4, t_cq, t_out, dm, CLK8's
   period and the detectors' latencies. The staircase runs at the closed run's 50 time steps an input cycle
   (STAIR_STEPS = STEPS), its stepper setting both lines' codes at its slots, about 60 ps after a
   rise of E or O, clear of the receiver's and divider's edges (until then it ran at 100: at 50
   an edge that entered its line just after a code change came out up to 1.4 ps off,
   docs/failures/loop-calibration-80-duty-spread.md; the page "The calibration's staircase in
   pieces", section The staircase at 50 steps). The detectors' nominal thresholds
   come from `pd_offset.tcl -nominal-only 1 -freqs 4.8` and `dd_offset.tcl -nominal-only 1
   -freqs 4.8` in sub-folders, run beside the pieces. The even lock position is the smallest P at or
   above the search's start ESTART = 64 with D(P_E) >= N T for the smallest whole N with
   N T >= D(64), and where none exists the smallest from 0, as the controller searches; the
   odd one the smallest with D_O(P_O) + dm >= D(P_E) + T/2, on the odd line's own table
   (tadlo.loopcal lock_positions, the solver the model uses too). Bench loop then runs the
   lock staircase: the same deck at the closed run's 50 steps, each line through 12
   positions around its lock position (even 7 below to 4 above, odd 10 below to 1 above),
   in three pieces side by side, a third of each window each (stair_lock_1/ to
   stair_lock_3/, merged in stair_lock/figures.txt); its rows replace the staircase's
   there in the model's tables and the lock positions are solved again on them (the path's
   delay moves with the time step: 3 to 5 ps at the lock in the clean-clone CI run of
   5e10bfa; the page on the phase-domain model, section The lock staircase). The staircase
   also gives each path's falling arc against its rising one (skew_e, skew_o). Everything
   the calibration measured, with where each figure came from, goes into one record in the
   run folder, calibration.json (tadlo.calrec), and every later step reads it there: the
   closed run's preset, the model (bench model's, and bench loop's case), the fine step of
   row model_dynamics (tadlo/README.md, "The calibration record").
2. **Closed loop.** The whole top with the controller in ngspice's d_cosim (Icarus, its
   output delay 108 ps, the routed logic's latest output after its first synchroniser flop's
   clock at the slow corner), 4.8 GHz, 20% input duty (-duty by hand), input
   edges of 12 ps from 10 to 90% through 100 ohm into the stated pin load (20 fF x cfac on
   each of CKP and CKN: the wiring from the PHY's clock receiver), the logic's three input
   gates loaded by a flip-flop pin each, the even line preset three fine steps above its
   lock position and the odd line three below its own, through the controller's force
   path, so that both loops acquire (with both at +3 the odd difference started at its
   lock value and the odd loop never moved). The supplies ramp up from 0 in 100 ps with
   the power-on reset low. One run (closed/), in three parts:
   - **lock**: LOCK_CYCLES = 36 controller cycles from the reset's release. From these
     presets the closed runs locked at the 24th CLK8 edge after the release at tt, ss and ff
     (`signoff sim signoff/tadlo.toml loop --corner C` with LOCK_CYCLES 38, by hand, on
     commit a4636b8 with the trapezoidal rule; schematic), and the controller around
     the model at the 25th (bench logic, force path): the force path keeps an even move off
     the odd line before the even lock unless it goes the odd loop's way (the controller's
     page, "The force path's lock times"), where it locked at the 32nd to 36th before. In the
     clean-clone CI run of 3c5f92d (the staircase at 50 steps) the run at ff locked at the
     32nd, its odd preset one code lower and its even loop reversing once more near its lock
     code, and with LOCK_CYCLES then 28 read locked = 0 (failure note "Bench loop at ff
     locked after its window began"). 36 leaves one odd decision (4 edges) of margin over
     the latest lock seen, and a later lock reads as locked = 0;
   - **window**: WINDOW_CYCLES = 12 controller cycles, the odd loop's shortest dither
     cycle (a decision every 3 controller cycles, two votes a step, two steps a period)
     and a whole number of PRE/INT/CMP sequences (SEQ_CYCLES = 4: PRE, PRE, INT, CMP), so power is averaged
     over whole sequences;
   - **step**: at the window's end the input moves 20 ps later and the run goes on
     POST_CYCLES = 12 controller cycles (96 input cycles: the 8-cycle average, the 64
     cycles of final value and the 64 of hold that the settling measurement needs).
   The window and the step were once two runs from the same preset side by side; each
   simulated the lock, 96 controller cycles of transistors a corner against 60 in one run,
   for about 10 minutes less of wall time on 8 cores. The benches' sum of core-minutes is
   CI's budget (README, Sign-off), so the bench runs them in one.
   One step count, 50 an input cycle, all through the run and the calibration: the loop
   locks at the step at which it is measured (docs/failures/loop-step-size-phase.md);
   whether the window's figures hold at that step is the convergence record's question
   (docs/design/convergence.md, `make converge`). A run that stops ("Timestep too small"
   or any abort) fails the bench; it is never run again on another time grid
   (docs/failures/loop-ff-timestep-bbpd.md). The run writes waves.txt (pins, flags and
   supplies), codes.txt (the code pins, PRE, INT, CMP), bbpd.txt (the phase detector's
   inner nodes), window.txt (its times) and acquire.csv.
3. **Figures** (tadlo.measure, which takes the one run as both its run A, lock and window,
   and its run B, lock and step): locked is 1 only when LOCK is low after the reset's
   release, rises before the window and holds to the run's end; lol_e and lol_o stay low
   from LOCK's rise to the end; err stays low; the positions decoded from the code pins
   after each CLK8 edge give each loop's state, the even position P_E and the odd loop's
   difference P_O - P_E (the controller applies every even move to P_O as well), and each
   stays within 2 steps of its dither (its mean over the window) from the window to the end
   (failure note "The odd code carried the even loop's dither"); and the phase error settles after the step. The wrapper's
   outputs are inverted, so a controller that never reports leaves LOCK high from the
   supply ramp: that reads as no lock. Each part is printed too (lock_held, lol_clear,
   err_clear, codes_held, lock_ns, lock_edges, dither_even, dither_odd). Then duty_pct,
   phase_error_ps (magnitude of the mean), jitter_pp_ps (the larger of the rising and
   falling edges' peak-to-peak offsets from the input's rising crossings), power_mw
   (analog supply only; the logic's bridge inverters have a supply of their own), all in
   the window (no power by block: the closed deck with a supply source a block group stopped
   at start-up, docs/failures/loop-split-supplies-start-up.md; the power by block is the
   record of `make powerblocks`, below); settle_ns (from the step until the phase error, averaged over 8 input
   cycles and dated by the last of them, stays within 2 ps of the mean of the last 64
   cycles, and holds there for 64 cycles at least);
   settle_model_error_pct (100 |model - transistors| / transistors on settle_ns);
   acquire_model_error_pct (row model_acquire, at most 20%): the model's and the closed run's
   acquisitions from the same preset, as the output's phase error at each CLK8 edge from the
   edge after the preset's arrival to the window's end (closed/acquire_phase.csv, written by
   tadlo.measure loop from closed/waves.txt, and the model's model/acquire_phase.csv): each
   edge's mean over its cycle's input edges of the rising edge's error and of the falling
   edge's error against half a period, 100 x RMS(model - transistors, both errors) / the
   transistors' initial distance from their settled error (the page on the phase-domain
   model, section What the agreement figures test; closed/acquire.csv keeps the codes);
   and transistors (counted through the hierarchy of the analog top).

By hand only, `-line-seed N` runs the bench with the even and the odd line each carrying its
own mismatched coarse and pmix, drawn as bench line draws them for seed N (tadlo.lineskew
lines; the file lines.spice in the run folder, whose top is tadlo_sN), every other block
nominal, in every deck that holds the top (the staircase, so the lock positions are those
of the mismatched lines, and the closed run); `-dry-run 1` writes the decks and stops (the
closed run's with `-lock PE,PO`, else the staircase's pieces'). The worst seed at tt in bench line's
run by hand is seed 7 (docs/design/line_skew.md): `tclsh benches/loop.tcl loop -corner tt
-line-seed 7 -dir build/run/loop_tt_seed7`, about an hour of a core; not run.

By hand only, `-duty D` sets the input's duty (0.2 to 0.8; DUTY, 0.2, is what signoff runs)
in every deck of the bench that holds the top: the staircase and the closed run. The
detectors' benches of the calibration (pd_offset, dd_offset) and the phase-domain model's
loop case keep their own stimulus, so at another duty the model's errors
(settle_model_error_pct, acquire_model_error_pct) compare with the model's case at 20%.
The closed loop at 80% would run as `tclsh benches/loop.tcl loop -corner tt -duty 0.8 -dir
build/run/loop_tt_d80` (about 80 minutes of a core; not run); `-dry-run 1` with it writes
the staircase's pieces' decks (or with `-lock PE,PO` the closed run's) at that duty. The calibration
alone at tt at 80% (`tclsh benches/loop.tcl model -corner tt -duty 0.8 -cal-only 1 -jobs 2
-dir build/run/loop80_cal`, the cells of commit 4c3c33e, about 7 minutes) ran through, 36 of
65 staircase edges clean, and put the lock positions at 79 (even) and 139 (odd), t_rd at
50.38 ps; the same command at 20% (no -duty, build/run/loop20_cal) gives 78 and 138 and
51.62 ps. Before div2's reset synchroniser the staircase at 80% stopped on a short pulse at
the reset's release (failure note "div2: a release from reset while CK was high made a short
pulse on E and O").

By hand only, `-stair-whole 1` runs the calibration's staircase and lock staircase each as
one run, as before their pieces (the same lists, deck and analysis), to set the two against
each other (the page "The calibration's staircase in pieces").

By hand only, `-ramp-ns R` ramps the supplies from 0 in R ns instead of 100 ps in every deck
of the bench that holds the top (the staircases, the per-position runs and the closed run),
the input pins' swing ramped with them, and holds the power-on reset until the supply is up
(RESET_CYCLES 2 + ceil(R / T), so the release comes two input cycles after the ramp's end, as
after the usual ramp); every time that the analysis counts from the release follows. It
shows the duty detector's state at power-up with a slow supply (cells/ddet.md); signoff
keeps the 100 ps ramp.

The input source is a B-source of smooth tanh edges, which sets no breakpoints
(docs/failures/loop-ci-time-out.md). Integration: Gear, KLU, rshunt = 1 Tohm
(docs/failures: loop-trap-timestep, loop-simulation-cost, loop-operating-point,
loop-timestep-junctions, loop-ff-timestep-bbpd).

## line (benches/line.tcl)
One run for each position (by default the bottom and top, 0 and 432): the line with its
codes held by DC sources through kit inverters, driven by a kit inverter from E's clock at
its working rate (2.4 GHz, half the 4.8 GHz input) with 15 ps edges through 100 ohm, and
loaded by a copy of the XOR's input. The run starts from its operating point and lasts four
periods (1.72 ns) at a 1 ps step, Gear, KLU. The second rising and the second falling edges
at the driver's output are measured, each after two edges at the working rate, at vdd/2, by
`meas` commands after `run` (with `.meas` cards ngspice -b would run the transient a second
time). Edges pair by count; the first edges' delays must agree with the second ones' to a
tenth of the period, and every delay must lie between 0 and 1.03 ns (what the run's length
leaves after the last measured edge), or the run fails. span_ps is the top less the bottom,
the smaller of the two edges. With `-positions` it writes delays.csv for the
delay-per-code plot (`make plots`).
`tclsh benches/line.tcl -selftest` runs the measurement code's own tests (known answers,
both orders of the smaller span, a missing, garbled or failed measurement, a slipped
pairing and a delay out of range).

Cost: one transient of 1,774 time points and about 6,070 Newton iterations a run, 61.5 s of
CPU a position, about 2 core-minutes a temperature; the earlier 500 MHz bench took about 13
on the same machine, 14 and 15 in CI (failure note "Bench line: 14 core-minutes for two
short lines", with the figures before and after: every delay about 1 ps shorter at ff and
1.5 to 1.7 ps at tt, the span within 0.13 ps).

**The lines' rise/fall skew under mismatch** (the same script, after the span; `-skew 0`
leaves it out). Both edges of DE make CKOUT's rising edges and both edges of DO its falling
ones, so a line's skew (the delay of its rising input edge less that of its falling one)
alternates the output's edges cycle by cycle ("The lines' rise/fall skew and the
alternation of CKOUT's edges", docs/design/line_skew.md).
1. **The deck** (benches/lib/pathdeck.tcl): the whole analog top open loop at fixed codes,
   driven and loaded as in the loop deck: 4.8 GHz input of 20% duty, 15 ps linear edges
   through 100 ohm into the pin load, the power-on reset through kit inverters, every code
   pin from a DC source through a kit inverter, PRE high and INT, CMP low, the logic's
   input gates loaded, 20 fF on CKOUT. So each line is driven by div2 (with div4 or its copy
   beside it) and loaded by the XOR and, for the even line, the replica. The supplies ramp
   from 0 and the run starts from 0 V (the top's operating point fails: failure note "Loop
   bench: the operating point that would not converge"). 1 ps maximum step, Gear, KLU.
2. **Mismatch**: for each seed 1 to 16, a copy of the top whose even and odd lines each hold
   their own copies of coarse and pmix with a 15 mV sigma threshold draw on every transistor
   instance (tadlo.lineskew lines on tadlo.mismatch; each copy draws with its instance path
   in the top, xle.xc, xle.xm, xlo.xc, xlo.xm, as scope, so the two lines differ); every
   other block nominal. The bench fails unless each copy shifted as many devices as the two
   lines have transistors (1,150), and runs the nominal top beside them.
3. **Positions**: under signoff the bench finds the lock positions at its corner itself: one
   nominal run at a guessed pair (144, 216), beside the span runs, gives FB's offset from
   the input's rising crossing and CKOUT's high time; with the delay per position from the
   span runs, the even position moves by the offset over the slope and then by whole periods
   to the smallest at or above 0, the odd one by (T/2 - high time) / slope and the even
   move, into the period above the even one (tadlo.lineskew lock_positions). By hand
   `-lock PE,PO` gives them.
4. **Measurement** (tadlo.lineskew path): E's, O's, DE's and DO's edges at vdd/2, paired by
   count (the k-th output edge is the k-th input edge's, of the same sense) from the first
   input edge, skipping the line outputs' settling edges after the start (those before 0.6
   of the line's delay estimate after its first input edge). A line's skew is the last
   rising edge's delay less the last falling edge's among three edges of E (or O), neither
   the first after the start; every delay within a tenth of the period of their median.
   Each run lasts the first input edge, two more edges and the line's delay estimate with
   80 ps (a seed's run: 1.5 to 1.7 ns).
5. **Figures**: skew_e_seedN_ps, skew_o_seedN_ps (and the delays), skew_e/o_nominal_ps,
   skew_nominal_ps (the larger of the two in magnitude), skew_worst_ps (of largest magnitude
   over the seeds and both lines, signed),
   skew_worst_seed, skew_worst_line (0 even, 1 odd), skew_sigma_ps (the larger of the two
   lines' standard deviations over the seeds), skew_e/o_sigma_ps, skew_e/o_mean_ps,
   skew_lock_e/o (the positions), and from the nominal run the alternation of CKOUT's
   edges by stage (alt_e_*: input pins to CK, CK to E, E to DE, DE to CKOUT, and their sum;
   alt_o_* for O, DO and CKOUT's falling edges), each the mean at edges made by E (or O)
   rising less that at edges made by it falling. No row of the limits reads them.
   `-alt-edges N` (by hand) lengthens the nominal run to N edges of E for the alternation.

Cost of the skew part: 18 runs of the top (1,150 of its transistors in the two lines) at a
1 ps step, about 1,560 time points each; by hand at tt on this machine, loaded to 13 to 16
on 8 cores, 116 s a seed's run on average (docs/design/line_skew.md), against the span's two
runs of one line: roughly 20 to 35 core-minutes a temperature at ff, not the few
core-minutes that were aimed at. For that cost signoff runs bench line with `-skew 0`
(signoff/tadlo.toml; CI's budget, signoff/pending ci-budget), and the skew part is run by hand
with `make lineskew CORNER=C`; it has not been run through `signoff sim`.

## line_codes (benches/line_codes.tcl, by hand; not a bench of signoff)
A line whose code changes while edges are in flight: the line as bench line drives it
(kit inverter, 2.4 GHz, 15 ps edges through 100 ohm, a copy of the XOR's input as load),
each code pin from a PWL source with 10 ps edges through a kit inverter (as the loop decks'
dac bridges and kit inverters drive them). The code words come from the product's own code
registers: benches/line_codes_tb.sv runs rtl/tadlo_codes.sv and rtl/tadlo_dec.sv under
Icarus on a CLK8-like clock whose edges fall at the bench's 8 phases of the line's clock
(k/8 of its period after the rising input edge), and the registered words of each edge
become the PWL sources, so the two halves of a step across a segment boundary land on two
CLK8 edges one CLK8 period (1666.7 ps) apart, as in the controller (up: F, then C; down: C,
then F). The code moves between P and P+1, up and down, at each of the 8 phases; cases
boundary (79 <-> 80: tap 4 leaves TA for tap 6, F15), inside (77 <-> 78: F13 alone) and
boundary_odd (95 <-> 96: tap 5 leaves TB for tap 7, F0). tadlo.lineskew code_change_check
checks every output edge: the count and the senses of the output's edges match the input's
one for one (no edge swallowed or doubled), and no edge's delay lies more than one fine
step (1.7 ps, -step-ps) from the mean of its neighbours of the same sense. Prints, for each
case, edges, changes, worst_disp_ps and displaced (the count over a step), and per change its
phase and worst displacement; line_codes_cases_failed. The bench fails when Icarus fails or a
code word is missing or garbled. 42.8 ns a case, 196 judged edges, 736 to 1,044 s of one core
a case at tt and ss (docs/design/line_codes.md, with the results).

## powerblocks (benches/powerblocks.tcl, `make powerblocks CORNER=tt`; a record, not a bench of signoff)
The analog top's power by block. The deck is bench loop's closed deck (benches/lib/loopdeck.tcl's
common part: the same cells and netlist, supplies ramped from 0 in 100 ps from all nodes at 0,
the 4.8 GHz, 20 % duty input through 100 ohm into the pin loads, the power-on reset, the
logic's input gates, CKOUT into 20 fF; Gear at 50 steps an input cycle, KLU, rshunt 1 Tohm;
no input step) without the controller: both lines' codes held at the lock positions by DC
sources through kit inverters, and PRE, INT and CMP in the controller's tracking sequence
(PRE, PRE, INT, CMP, a CLK8 period each) from a two-bit counter of XSPICE flip-flops on CLK8,
108 ps after its rise, through the closed run's bridges and kit inverters. The top is a copy
with one supply pin a block (benches/lib/supplies.tcl: rcv, div2, div4, each line, xor, obuf,
replica, bbpd, ddet), each fed from VDDA through its own 0.1 ohm, a block's share of a real
supply network's resistance (no ideal source in series with a block's supply: failure note "Bench loop: the closed run with a supply source a block group stopped at start-up"). One run of 136 input cycles (28.4 ns);
tadlo.blockpower reads each block's current from its resistor's drop and averages VDD x it
over the 96 input cycles (three duty sequences) from the 40th; the figures fail unless the
blocks' sum meets VDDA's own source within 0.1 %, every drop stays under 0.1 % of VDD, each
block's power in each of the three sequences lies within 1 % of the total from the others,
and the positions that the run's own FB and CKOUT put the lock at (tadlo.lineskew
lock_positions, as bench line finds them) lie within two fine steps of the simulated ones.
Positions: the corner's lock positions on this same deck, found by the script as bench rj
finds its own (tadlo.rj's finder and the project's lock solver, tadlo.loopcal solve): a short
run of the deck (find/, 10 input cycles) with the even line at ESTART and the odd line four
coarse stages above gives each line's delay and coarse stage delay, FB's lag and CKOUT's arcs
(tadlo.rj delays on the chain nodes under the top's instance); the solver gives the first
positions; a short run there (ref/, 6 input cycles and those the path needs) must read its
own lock within a code of them, else it runs again at its own (three runs at most, then the
record fails). lock.txt in the run folder records the positions and the figures they came
from (-measure-only reads it); `POSITIONS=PE,PO` puts the lines elsewhere by hand, with no
short runs, and `-find-only 1` stops after lock.txt. At tt (`tclsh benches/powerblocks.tcl
-corner tt -find-only 1 -dir build/run/powerblocks_tt_find`, commit 0e40ad1; 2.5 core-minutes,
2 min 26 s of wall time): the finder read d_e 318.5 ps, d_o 429.9 ps, 27.77 ps a coarse stage,
t_rep 45.2 ps, and the solver put the lock at **79 / 139**, whose short run read its own lock
at 79 / 138; the positions recorded before (78 / 137, from this deck at 74 / 139 read by
tadlo.lineskew lock_positions) lie one and two codes away, within the main run's check (two
fine steps). The finder of bench rj on its own deck (the path alone, the trapezoidal rule)
reads the odd line 5 ps shorter (424.9 ps at 112, commit 7d1a177 at tt) and puts the lock at
80 / 142 there. It writes
build/run/powerblocks_CORNER/powerblocks.md, the table of the datasheet's Power by block.
Cost at tt: about 15 minutes of one core (analysis 885 to 905 s a run, by hand), and 2.5 for
the positions' short runs.

## rj (benches/rj.tcl)
The clock path's added random jitter, **an estimate** (not a noise simulation; the method,
the formula, the band, the lock positions and the known-answer test are in "Random jitter: an
estimate from .noise and edge sensitivities"). Cells: rcv, div2, coarse, pmix, xor, obuf and
the kit inverter. The path from the input pins (the loop's source: tanh edges of 12 ps
through 100 ohm x rfac into 20 fF x cfac a pin, 20% duty) to CKOUT into 20 fF, each block
loaded by its next stage, both lines at fixed codes, at 3.2 and 4.8 GHz, each rate its own
runs side by side (two ngspice runs at once). The lines' codes at each rate are the corner's
own lock positions at that rate, found by the bench (no position typed in): a finder run of
the path at 4.8 GHz (find/, 10 input cycles, the even line at ESTART and the odd four stages
above) gives each line's whole delay and stage delay, FB's lag and dm; the project's lock
solver (tadlo.loopcal solve) gives each rate's positions; each rate's reference (ref/, 6
input cycles and those its path needs, 9 at tt) measures its own delays there and the solver
on them must land within a code of the positions simulated (else the reference runs again,
three runs at most: at tt, ss and ff the 3.2 GHz one did, its first positions two codes high). noise/ beside the finder (`.noise` of one nfin=1 nmos_lvt and
pmos_lvt on a 9 x 9 grid of |Vgs| and |Vds| at 1 MHz and 1 GHz, the default sparse solver).
Then each rate's kick/ (39 or 40 input cycles: 2 unkicked waves (7 and 8), 12 kicked (10 to
21), 12 swept (22 to 33), 2 unkicked (35 and 36) and the cycles the plan counts for the last
to reach CKOUT, laid out by count from the reference's crossings so that no read unkicked wave
has an edge of a kicked wave, or of the first 6, next to its own at any node, the other
chain's edges at the XOR's output and the buffer included: failure note "rj: at ss with the
lines at the cover, the kick run had not settled"; every third chain node of each kicked
wave kicked with a Gaussian pulse of about 10 mV; in the swept waves div2's SB or S, the
main tap's NAND2 output A, the mixer's S2 and the XOR's output X on a grid of eight points a
parity from u = -5 to 2, kept clear of the node's previous edge). Trapezoidal rule, a
maximum step of 1/480 ns (100 steps an input cycle at 4.8 GHz, 150 at 3.2 GHz: a whole number
a period, so that every wave meets the time grid at the same phase), KLU and rshunt = 1 Tohm
in the transients. A stopped run, a chain that a wave
does not reach, unkicked waves that differ by more than 0.05 ps (not settled), a missing or
garbled noise table or waveform, a reference whose own lock stays more than a code away,
no lock position in the line's span fail the bench. Figures: rms_estimate_ps (the worse of
the two rates, each the worse of CKOUT's rising and falling edges), rj_rate_ghz, and each
rate's own with its prefix: f32_rms_estimate_ps, f32_rj_rcv_ps, f32_rj_div2_ps,
f32_rj_line_e_ps, f32_rj_line_o_ps, f32_rj_xor_ps, f32_rj_obuf_ps, f32_rj_thermal_ps,
f32_rj_flicker_ps (the worst edge kind's breakdown), f32_rj_rise_ps, f32_rj_fall_ps,
f32_rj_kind_*_ps, f32_rms_shape_fit_ps, f32_sweep_end_worst, f32_closure_worst_ps,
f32_kick_samples, f32_devices and the same for f48; positions_even_f32, positions_odd_f32,
positions_even_f48, positions_odd_f48 (simulated), lock_even_* and lock_odd_* (the solver's
on the reference), lock_periods_*, search_margin_*_ps and the delays the solver took
(f32_d_e_ps, f32_d_o_ps, f32_t_rep_ps, f32_dm_ps, ..); analysis_seconds; bench_cpu_min at
its exit. Each rate's f32/rj.json and f48/rj.json hold the samples, the shape, the swept
profiles and each kind's variances by block and node; rj.json is the worse rate's
(scripts/plot_rj.py draws it).

Cost, under `signoff sim signoff/tadlo.toml rj --corner C --out build/signoff/rj2.C` on
commit 0e40ad1, two runs at a time on a machine that other runs kept at a load average of 5
to 8 on 8 cores (the method's page, section Cost, has each run's analysis and the bench at
1 ps beside it):

| corner | bench_cpu_min | analysis_seconds | wall | of the analysis: finder, references (3.2 / 4.8 GHz), kick runs (3.2 / 4.8 GHz) |
|---|---|---|---|---|
| tt | 15.9 | 918 s | 10 min 27 s | 53 s; 71 + 67 / 47 s; 402 / 279 s |
| ss | 15.3 | 882 s | 9 min 52 s | 58 s; 75 + 81 / 61 s; 345 / 261 s |
| ff | 13.7 | 789 s | 9 min 3 s | 54 s; 64 + 66 / 50 s; 328 / 227 s |

The maximum step of 1/480 ns (a whole number of steps a period at both rates) took the
bench from 32.3 to 36.7 core-minutes a corner at 1 ps (commit a8ee8eb) to 13.7 to 15.9, and moved
each rate's estimate by less than 0.004 ps on the same decks and kicks (tt at both rates,
ss at 3.2 GHz); the bench's own lock positions move by up to two codes at this step. The two
kick runs are 69 to 74 % of the analysis (the 3.2 GHz one, 12.2 ns of simulated time, 1.3 to
1.45 times the 4.8 GHz one), the 12 swept waves a third of each; the second 3.2 GHz reference
(its tolerance of one code) 66 to 81 s of analysis. The 4.8 GHz-only bench at the cover took 449 to 479
s of analysis (7.5 to 8 core-minutes) a corner at 1 ps.

Figures (schematic, estimates; "Random jitter: an estimate from .noise and edge
sensitivities" has the tables): under `signoff sim`, commit 0e40ad1, rms_estimate_ps
**1.089 ps at tt** (3.2 GHz; 0.955 at 4.8), **1.609 ps at ss** (3.2 GHz; 1.529 at 4.8), both
missing the row's 1 ps (signoff/pending), and 0.704 ps at ff (4.8 GHz; 0.660 at 3.2), met
(at 1 ps, commit a8ee8eb: 1.101, 1.616 and 0.705 ps).

## dd_offset (benches/dd_offset.tcl)
The duty detector's offset under mismatch, before trim (the specification's row: 2 % of duty
at the worst of seeds 1 to 16, 15 mV sigma).
1. **Cells.** For each seed 1 to 16, a copy of ddet whose every transistor line carries
   `delvtrand=` a Gaussian draw (15 mV sigma) made from the seed and the device's name
   (tadlo.mismatch, the convention that pd_offset shares: every transistor instance draws
   its own shift, whatever its fin count); the cell without mismatch is run beside them
   ('nominal'). The bench counts the cell's transistors through the netlist and fails
   unless every copy shifted exactly that many devices. Only ddet carries mismatch: CK's
   duty is measured at CK itself, so the buffer's mismatch would not enter the figure.
2. **One run, one compare.** The copy is driven as in the loop: CK from a copy of obuf into
   its 20 fF, fed through 100 ohm from a source with 10 ps edges at 3.2 and at 4.8 GHz (the
   ends of the input's range, each its own search, folders fNN; the integration window is 8
   input periods, 1.5 times as long at 3.2 GHz); PRE, INT and CMP
   each from a kit INVx1_ASAP7_75t_L fed through 100 ohm with 20 ps edges, in the logic's
   order (PRE up to a CLK8 edge, INT for exactly one CLK8 period, then CMP); HIGH into a
   kit inverter. Every cell is read at 8 phases of the window against CK over one input
   period (`-phases 8`): at phase p all three controls' edges come p T / 8 later than at
   phase 0, where INT's edges reach the cell's pin just before a CK rise; in the analog top
   INT's phase against CKOUT follows the lines' codes and the rate and meets every phase
   ("ddet: the threshold moved with the phase of the window against CK"). The run starts
   from its operating point with PRE high (what PRE leaves:
   capacitors at VSS, comparator reset) and the latch set by `.ic` to the decision the
   seed's previous trial took (0 before the first), which is what successive compares
   carry; the cell's RSTB is tied to VDD (the latch's reset released, as in the loop once the
   controller runs). It lasts 100 ps and p T / 8 before INT rises (the first CK edges come
   from the settled buffer, so no whole period is run before the window), the 8-period
   window and 1.5 T + 350 ps after CMP rises: the cell retimes INT to CK and starts its
   compare at the retimed INT's fall, up to 1.5 T after CMP's pin, and the reading needs
   HIGH at a rail 170 ps after CMP's crossing and after the fall of the cell's BP (its
   compare's start, read from the run; tadlo.ddoffset's read_trial with `--start-wave`). Trapezoidal rule at a 2 ps maximum step
   ("dd_offset: Gear at a 2 ps step moved the flip by about 0.08 % of duty"; trapezoidal
   at 4 ps moved the integrator's zero by 0.055 % against 2 ps, so the step stays 2 ps).
   Not checked: whether a full preceding PRE and CMP, which leave node T (the integrator's
   tail) where the operating point does not, move the flip.
   The duty is CK's, measured at its VDD/2 crossings over the whole periods in the window;
   HIGH must be at a rail when CMP rises (the held state) and at the end (the decision).
3. **Search** (tadlo.ddoffset's Search). One run of the buffer alone into its load at 50 %
   source duty gives the source duty at which CK reads 50 % (the buffer moves the duty by
   0.4 to 0.9 %). Each cell's bracket starts 2 % of source duty either side of it, and
   four halvings, every cell a round, narrow it to 0.25 % (an eighth of the row). The ends
   of the last bracket are then checked with the held state that would push each across
   (1 at the low end, 0 at the high end), only where no run at that duty already held it;
   an end that decides the other way (a flip beyond the first bracket) moves the bracket one
   width outwards, at most twice. The flip is the midpoint between the highest measured
   duty decided 0 and the lowest decided 1 over all runs of the cell; the bench fails if any
   run fails, if a decision is inconsistent (1 at or below a duty decided 0, whatever was
   held), or if the bracket is wider than 0.3 % of measured duty. That is the search at
   phase 0. At each other phase the nominal cell starts from its own phase-0 bracket and
   every other cell from its phase-0 bracket moved by the nominal cell's shift between
   phase 0 and that phase (the midpoints): both ends are checked as above (two runs), and
   where the flip lies beyond one the bracket moves 1 % that way and is halved twice, at
   most four times. A cell whose threshold does not move with the phase costs two runs a
   phase. About 5 runs a cell at phase 0
   (17 cells), and 2 or more a cell at each of the 7 other phases.
   `signoff sim signoff/tadlo.toml dd_offset --corner C` with the retimed cell (203
   transistors; the duty detector's page, Measured figures) took 652 / 663 / 665 runs,
   62.3 / 59.1 / 60.1 CPU-minutes (bench_cpu_min) and 35.0 / 33.1 / 33.3 minutes of wall
   time at tt / ss / ff with its two jobs, one corner at a time on a machine that other
   runs kept at a load of 8 to 10: about 5.5 s of one core a run (runs 1.5 T + 350 ps
   longer after CMP than at one phase, for the retimed compare, and up to 7 T / 8 later),
   against 16 to 19 CPU-minutes and 13 to 21 minutes of wall time a corner at one phase in
   the clean-clone CI run of 719c638. Of a rate's runs 83 to 88 are phase 0's searches, 14
   the nominal cell's at the other phases and 224 to 240 the other cells' there (224, two a
   cell and phase, is the floor): the 8 phases cost 3.3 times the bench at one phase. The time-out,
   90 minutes, is 2.6 times the longest of these runs, for the whole sign-off run's load.
4. **Figures.** offset_pct: over seeds 1 to 16 and the 8 phases, the end of each bracket
   farther from 50 % (|midpoint - 50 %| + width / 2), the worst of them: a bound of the
   offset that a coarser bracket can only raise. Each phase's figures are printed tagged
   (f48_ph3_offset_pct, f48_ph3_offset_nominal_pct, f48_ph3_worst_seed, the seeds' offsets,
   the nominal cell's CA, CB and gain at that phase; each cell's flip and width stay in the
   phase's figures file), the worst over a rate's phases tagged by the rate with
   offset_worst_phase and offset_nominal_phase (tadlo.ddoffset's combine-phases), and the
   worst over the rates untagged (combine-freqs). offset_seedN_pct and offset_nominal_pct
   (signed midpoints, flip minus 50 %: positive means HIGH flips only above 50 %),
   width_*_pct, flip_*_pct, worst_seed, offset_worst_mid_pct (the worst seed's midpoint),
   resolution_pct (widest bracket), transistors, phases, runs: the worst over the phases and
   the two frequencies (offset_worst_freq, offset_worst_phase, offset_nominal_freq,
   offset_nominal_phase), each frequency's tagged (f32_offset_pct, f48_offset_pct, ...) and
   each phase's (f48_ph3_offset_pct, ...), with the nominal cell's CA and CB at its window's
   end in its trial nearest the flip at that phase (fNN_phP_ca_end_nominal_v,
   fNN_phP_cb_end_nominal_v; read as the cell's BP begins to fall, its compare's start,
   since the retimed window ends after INT's pin) and CA - CB per % of duty over its trials
   within 2 % of the flip (fNN_phP_gain_nominal_mv_per_pct, a least-squares slope; 'none'
   where a phase's trials span less than 0.1 %). The nominal
   cell's latency: in each of its compares whose HIGH changed (decision unlike the held
   state), CMP's rising VDD/2 crossing at the cell's pin to HIGH's one VDD/2 crossing after
   it (tadlo.ddoffset's change_latency; a HIGH that crosses more than once, or crosses and
   comes back, fails), each printed with its duty; latency_nominal_ps, their median, with
   latency_nominal_n (how many changed), latency_nominal_compares, latency_nominal_min_ps,
   _max_ps and _spread_ps (a compare near the threshold resolves more slowly), over every
   frequency and each frequency's tagged. The sense's two compares, both from HIGH = 0 held,
   change HIGH once whenever the cell has a sense, and the bisection changes it at each
   decision unlike the one before; a cell whose compares never change HIGH fails the bench.
5. **Sense first.** Before any seed runs, the nominal cell's sense at each frequency (below).
   When it is inverted (HIGH = 1 below the threshold; the controller requires HIGH = 1
   above it) no seed runs: the bench searches the nominal cell in the designed sense, as the
   controller would, and that search, every decision alike, runs to an end of its reach;
   offset_pct (and offset_nominal_pct, signed) is then the offset it reports at least
   (tadlo.ddoffset's designed_end, about 10 %; worst_seed reads nominal), which fails the row
   (the fault ddet_steering_swapped, about 3.5 minutes a corner: tests/faults/README.md).
   The fault's run on the retimed cell at tt took 40 runs and 5.6 CPU-minutes (the attempts
   at dd_offset, attempt 11).

`-nominal-only 1` runs only the cell without mismatch, at phase 0 alone unless `-phases`
says otherwise, and prints sense_nominal,
offset_nominal_pct and latency_nominal_ps (a bench that needs the detector's nominal threshold
calls it under signoff with `-dir SUBFOLDER`; the calibration takes all three for the
phase-domain model). The sense comes first: one compare at each end of the
search's reach (the centre +- 10 % of source duty, as far as the bracket can move), both from
HIGH = 0 held, read by tadlo.ddoffset's sense: 1 when HIGH is 0 at the low end and 1 at the
high end (the designed sense), -1 the other way (a detector with an inverted sense, e.g. a
swapped input pair); both ends alike (no flip in the reach, or a latch that keeps what it
held) fails the run. With -1 the search runs unchanged on the inverted cell's held states and
decisions, so its figures are the threshold of that detector. Two compares more than
before: 7 against 5 at tt, besides the buffer's run (`tclsh benches/dd_offset.tcl -corner tt
-nominal-only 1 -jobs 2 -dir build/run/ddsense_tt`, schematic: sense_nominal = 1,
offset_nominal_pct = -0.1216, the figure of the parameter file of tests/cases).
The full bench (the seeds) measures the same sense first; on -1 it gives the figure of the
designed-sense search described in step 5.
By hand, `-variants FILE` runs chosen cells instead of the seeds: a seed's draws on a subset of
the devices, or a fixed shift on one device, for sensitivity runs; signoff never passes it.
A positive delvtrand lowers the device's |Vt| (the mismatch tests' known-answer run on the
kit), so a sensitivity run with +15 mV shows a device 15 mV stronger.

## flow (benches/flow.tcl)
A command bench with no corners (the flow times the logic at the kit's own slow and fast
library corners). In its run folder, the flow's WORK_HOME (`$SIGNOFF_DIR`, by hand
build/run/flow or `-dir`), from a clean start:
1. **The stock flow.** `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`:
   OpenROAD-flow-scripts on asap7, top tadlo_logic: tadlo_ctrl with tadlo_codes and tadlo_dec,
   and the register block tadlo_regs, from rtl/ (read_slang; the d_cosim wrapper is not read;
   up to commit 8e86792, the merge of the register block, the top was tadlo_ctrl alone), synthesis with `-noabc` at the slow library
   corner (CORNER = WC), timing repair and reports at the slow (SS, 0.63 V, 100 C) and fast
   (FF, 0.77 V, 0 C: the operating conditions and nom_temperature of the kit's FF Liberty
   files, e.g. asap7sc7p5t_AO_LVT_FF_nldm_211120, `operating_conditions (PVT_0P77V_0C)`,
   `nom_temperature : 0`) corners (CORNERS = slow fast), the kit's low-threshold cells (the
   flavour of the rest of Tadlo), NUM_CORES = 4, TMPDIR = /tmp, OR_SEED = 1. The kit sets no
   density fill (no FILL_CONFIG), so the flow's fill step copies the routed design; its filler
   and decap cells go in after detailed routing (5_3_fillcell). Detailed routing takes the
   pins' access points that the global-routing stage computed (`-no_pin_access` in
   DETAILED_ROUTE_ARGS, with the arguments the flow passes itself), the final stage makes no
   static IR-drop analysis (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) and the stages
   before it write no timing reports of their own (SKIP_REPORT_METRICS): no figure comes from
   any of them ("Where the time goes", below). Since commits 1f7098d and 7f6f803 the global
   router is offered less of M2's and M3's capacity (flow/fastroute.tcl, the flow's
   FASTROUTE_TCL: adjustments 0.8 and 0.6 instead of the kit's 0.25) and every cell is padded
   by one placement site on each side in global and detailed placement
   (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1), for the
   detailed router's sake ("Where the time goes", "The router's violations and their cause").
2. **Constraints** (flow/constraint.sdc, ps and fF; its header gives every figure's source):
   CLK8 at 600 MHz (1666 ps), PCLK at 100 MHz (the register page, "The bus") and FB, the phase
   detector's clock (virtual, 2T), FB an asynchronous clock group of its own, 20 ps
   uncertainty on CLK8 and PCLK; every path between CLK8 and PCLK a crossing with a maximum
   delay on its data path alone (`set_max_delay -ignore_clock_latency`) and no hold check
   (`set_false_path -hold`), its figure from the crossing's handshake: two periods of the
   capturing clock for the bundles that a handshake carries (the configuration's 19 bits and
   the clears' 6 into CLK8, 3332 ps; the snapshot's 37 into PCLK, 20 ns), one for the single
   bits into the synchronisers and the soft reset, the bus's budget and one CLK8 period for
   PRESETn into the CLK8 reset synchroniser (the logic's README, "Crossings"; an asynchronous
   group between CLK8 and PCLK would make false paths of them, which OpenSTA lets override a
   maximum delay); the codes and PRE / INT / CMP held to the decision cadence's arrival after pd_s1's
   clock; dd_high from CMP's constraint and the duty detector's CMP-to-HIGH; pd_late from FB
   with the detector's decision time (the phase detector's page); the bus's inputs and
   outputs 30% of PCLK's period each, a budget (no document gives the master's timing);
   rst_n 20% of CLK8's, a margin; 5% derate, early and late, on cells and nets.
3. **Switching activity** (tadlo.flowpower): bench logic's case "lock from reset 4.8 GHz 50%"
   (the RTL under Icarus with cocotb, its loops closed around the phase-domain model with the
   tt figures of tests/cases/model_tt.txt) run on 512 CLK8 edges after lock; the final netlist
   (6_final.v, the kit's cells modelled by yosys from the typical Liberty's functions) is
   driven with the inputs the RTL read at each edge under Icarus (zero delay: glitches are not
   counted): tadlo_ctrl by tb/tb_activity.sv at the run's times; tadlo_logic by
   tb/tb_activity_logic.sv, which writes CONTROL = 1 (ENABLE) over the APB bus at 100 MHz and
   aligns the run on the edge at which the controller leaves RESET; its outputs (positions decoded from
   the codes, PRE / INT / CMP, the lock flags) must equal the RTL's at every edge of the run,
   or the bench fails. The VCD covers the tracking window, 16 edges after lock to the last
   edge (496 CLK8 periods, 826.7 ns).
4. **Final report** (flow/report.tcl, through the flow's `make run`): 6_final.odb and
   6_final.spef with the same SDC at the slow, fast and typical (TT, 0.7 V, 25 C) library
   corners; the worst setup and hold slack at slow and fast; the arrivals at the ports and
   pd_s1's latency; the routed layout's checks on the final design (the filler cells in): the
   router's checker run afresh on the whole die (drt::check_drc), each marker of which is
   checked again in a 4 um box centred on it and counted when that run finds a marker of the
   same type on the same layer touching it (the checker works in tiles of 7 GCells, 3.99 um
   here, and also reports markers at its tiles' edges that are not there); a marker within
   0.25 um (in x and in y) of one that opened a box is checked in that box, at least 1.75 um
   inside its edges (the markers come in clusters, and each run of the checker costs 3 to 4 s
   whatever its box: 10 runs for the 41 markers of 8735c95), and check_antennas
   by the technology LEF's rules (the kit's LEF has no antenna rule, so this count is 0 by
   construction on ASAP7); the count of registers; OpenSTA's check_setup (every kind: an
   unconstrained endpoint, an input or output without a delay, a register without a clock, a
   loop), its warnings counted; each crossing bound's worst slack and endpoints at slow and
   fast, and every path between CLK8 and PCLK either way, setup and hold, each of which must
   be one of those maximum delays (bounded endpoints; a path timed against a clock edge or by
   a hold check is counted apart); OpenSTA's report_power at typical twice,
   vectorless (its default activity) and from the VCD (read_vcd, with
   report_activity_annotation), into reports/asap7/DESIGN/base/7_tadlo.rpt (DESIGN the top).
5. **Figures** (tadlo.flowreport): clock_mhz from the clock's period; setup_slack_ns and
   hold_slack_ns, the worse of slow and fast (each must agree within 1 ps with the flow's own
   worst slack in 6_report.json); route_violations, the sum of route_drc_violations (the
   detailed router's metric in 5_2_route.json), final_drc_violations (the checker's confirmed
   markers; final_drc_markers is its whole-die count) and antenna_violations; power_mw at
   typical from the VCD, beside power_vectorless_mw; activity_annotated_pct (the VCD must set
   at least 95% of the pins' activity) and activity_window_ns; cell_area_um2, the
   standard-cell area without fill (6_report.json); flip_flops; the outputs' arrivals, skews
   and pd_s1's latency; crossing_max_delay_slack_ns, the worst slack of the bundles' maximum
   delays over slow and fast, crossing_sync_max_delay_slack_ns, that of the single bits' and
   the resets', and crossing_bounded_paths, the endpoints they time (each crossing's slack
   also counts in setup_slack_ns, as OpenSTA's worst slack takes every maximum delay). A
   failed make, a replay that differs from the RTL, a missing report or an unparsed line
   fails the bench, and so does any warning of check_setup, a crossing bound missing from the
   report, a crossing path timed against a clock edge or by a hold check, or a bounded
   endpoint that the bounds do not account for; pclk_mhz is PCLK's rate where the design has
   it.

Runs here, `signoff sim signoff/tadlo.toml flow --corner tt` (run folder
build/signoff/tadlo.sim.flow/spec/flow/tt; layout, routed with extracted parasitics):

| Commit | RTL | clock_mhz | setup / hold slack, ns | route / final DRC (markers) / antenna | power_mw (VCD) | power_vectorless_mw | cell_area_um2 | flip_flops | wall time |
|---|---|---|---|---|---|---|---|---|---|
| 470d6e8 | the controller before its registers were trimmed | 600.24 | +0.0754 (slow) / +0.0175 (fast) | 0 / 0 (18) / 0 | 0.380 | 0.527 | 398.938 | 215 | 16 min |
| d79f3ce | its registers trimmed to their values' widths (7 flip-flops fewer) | 600.24 | +0.0711 (slow) / +0.0170 (fast) | 0 / 0 (38) / 0 | 0.380 | 0.559 | 388.994 | 208 | 21 min |
| b3ad7ad | the completed logic, top tadlo_logic (the register block merged; PCLK 100 MHz) | 600.24 (PCLK 100) | +0.0738 (slow) / +0.0153 (fast) | 0 / 0 (55) / 0 | 0.523 | 2.35 | 556.067 | 400 | 16 min |
| 8735c95 | the same logic as the clean-clone CI run of 10b5e11 | 600.24 (PCLK 100) | +0.0704 (slow) / +0.0136 (fast) | 0 / 0 (41) / 0 | 0.526 | 1.95 | 567.381 | 400 | 35.4 min (load 10 to 11) |
| a8756d4 | the same; the flow's repeated and unused work cut (below) | 600.24 (PCLK 100) | +0.0704 (slow) / +0.0136 (fast) | 0 / 0 (41) / 0 | 0.526 | 1.95 | 567.381 | 400 | 23.1 min (load about 7) |
| 37ea036 (by hand, `tclsh benches/flow.tcl -dir build/run/base_nc2`) | the configuration's rounds (the logic's README, "Crossings"); CLK8 and PCLK still asynchronous clock groups | 600.24 (PCLK 100) | +0.0702 (slow) / +0.0156 (fast) | 0 / 0 (34) / 0 | 0.564 | 2.26 | 580.896 | 428 | 29.4 min (load 7 to 8) |
| b16773e | the same RTL; every crossing between CLK8 and PCLK bounded (the SDC's "Crossings") | 600.24 (PCLK 100) | +0.0702 (slow) / +0.0156 (fast) | 0 / 0 (34) / 0 | 0.564 | 2.26 | 580.896 | 428 | 31.9 min (load 7 to 10) |
| b16773e, NUM_CORES = 4 | the same | 600.24 (PCLK 100) | +0.0702 (slow) / +0.0156 (fast) | 0 / 0 (34) / 0 | 0.564 | 2.26 | 580.896 | 428 | 20.5 min (load 4 to 8) |
| 1e36763 (NUM_CORES = 4) | the same; the crossing lists' names trimmed to those the flow has | 600.24 (PCLK 100) | +0.0702 (slow) / +0.0156 (fast) | 0 / 0 (34) / 0 | 0.564 | 2.26 | 580.896 | 428 | 19.8 min (load 5 to 10) |
| 1f7098d (run folder moved to build/run/bench_1f7098d) | the same RTL; the global router's M2 and M3 capacity reduced and the kit's hold buffers HB*xp67 allowed (below) | 600.24 (PCLK 100) | +0.0087 (slow) / +0.0166 (fast) | 0 / 0 (64) / 0 | 0.562 | 2.19 | 571.696 | 428 | 12.1 min (load about 5) |
| 7f6f803 | the same RTL; the global router's M2 and M3 capacity reduced, the cells padded by one site, the hold buffers BUFx2 again (below) | 600.24 (PCLK 100) | +0.0724 (slow) / +0.0143 (fast) | 0 / 0 (43) / 0 | 0.566 | 2.26 | 580.226 | 428 | 9.6 min (load about 5) |
| 5d44717 (`--out build/signoff/flow`, run folder build/signoff/flow/spec/flow/tt) | the controller of 28 taps (RTL of 99c66fb: ESTART 64, NTO 216, NTF 7956, o_sw); PRE / INT / CMP held to t_out_dd and dd_high's input delay from the retimed duty detector; the cadence's figures from the 28-tap line's calibration at ss | 600.24 (PCLK 100) | +0.0181 (slow; dd_high into dd_s1) / +0.0163 (fast) | 0 / 0 (72) / 0 | 0.597 | 2.37 | 603.306 | 438 | 6.9 min |

The run of 37ea036 is the flow with the clock groups of before (the flow's make takes its
copy of the SDC at synthesis), its final report made again with the crossings' bounds (`make
... run RUN_SCRIPT=flow/report.tcl` in its run folder); the runs of b16773e print
crossing_max_delay_slack_ns = 3.1662 (the clears at slow; bound 3332 ps),
crossing_sync_max_delay_slack_ns = 1.5228 (the requests into CLK8 at slow; bound 1666 ps) and
crossing_bounded_paths = 74, and so does that of 1e36763. The four runs' final netlists and
layouts (6_final.v, 6_final.def) are the same files, and the runs on 2 and 4 cores the same
in every result file of the flow (6_final.odb included; 6_final.spef but for its date) and
every printed figure.

Of the VCD's 0.380 mW (report_power at typical), 0.179 mW is the flip-flops' own (almost all
their clock pins' internal power: a flop whose D holds draws 0.78 uW at 600 MHz), 0.125 mW the
clock tree and 0.076 mW the rest of the logic (run of 470d6e8); at d79f3ce 0.174, 0.136 and
0.070 mW (the 7 flops fewer take 5 uW off the flops' share; the clock tree, built afresh for
the new placement, takes 11 uW more; the vectorless figure, 0.559 mW against 0.527, follows
OpenSTA's default activity through the changed logic, not a workload). The 100 flops of the two code
registers (tadlo_codes: 80 code bits, the two 9-bit positions and the two half flags) draw
0.079 mW of it, while in tracking their codes change a few times in 496 periods.
At b3ad7ad (the completed logic) check_setup gave no warning, and of the VCD's 0.523 mW 0.254
is the flip-flops', 0.191 the clock trees' (CLK8 and PCLK) and 0.078 the rest; the vectorless
2.35 mW gives the idle bus's inputs OpenSTA's default toggling.
The router's checker on the whole die reported 18 markers in the run of 470d6e8 (13 Lef58EolKeepOut, 2
Metal Spacing, 1 Corner Spacing, 1 Lef58SpacingEndOfLine, 1 Min Width, on M2 to M4), each
within 0.04 um of a multiple of 3.99 um in x or y, the edges of its tiles; none was found
again in its own box, and the detailed router itself had ended with 0. The confirmation was
tried on a damaged copy of that design (by hand: one logic cell moved by one placement site,
54 nm, onto its neighbour, in OpenROAD, not saved): the whole die gave 22 markers, the same
18 kinds and 4 more (2 Metal Spacing, 2 Min Area), and 4 of the 22 were found again in their
boxes (`drc final 4 of 22`).
The shared boxes (a marker within 0.25 um of one that opened a box checked in that box) were
tried the same way on the routed design of 8735c95 (by hand, in OpenROAD, not saved): as
routed, 41 markers, none confirmed, in 41 runs of the checker one a marker and in 10 shared;
with the NOR2x1 `_4563_` moved 54 nm onto its neighbour, 45 markers, and the same 4 confirmed,
marker by marker, in 45 runs and in 11.

### Where the time goes
Two runs of `signoff sim signoff/tadlo.toml flow --corner tt` on the same logic (run folder
build/signoff/tadlo.sim.flow/spec/flow/tt; each stage's `Elapsed time` from its log under
logs/asap7/tadlo_logic/base), before the changes (8735c95) and after (a8756d4), on 2 cores
of an 8-core machine that other runs kept loaded (load average 10 to 11 in the first, about
7 in the second, so the steps that did not change took longer in the first):

| Step | 8735c95 | a8756d4 |
|---|---|---|
| synthesis (yosys, 1_synth) | 49 s | 38 s |
| floorplan (4 stages) | 56 s | 31 s |
| placement (5 stages) | 131 s | 64 s |
| clock tree (4_1_cts) | 53 s | 31 s |
| global routing (5_1_grt) | 157 s, of it pin access 109 s | 111 s, of it pin access 85 s |
| detailed routing (5_2_route) | 1251 s: pin access 117 s, 4 iterations 1107 s | 918 s: 4 iterations 891 s |
| filler cells, fill, GDS | 25 s | 23 s |
| final stage (6_report) | 41 s | 37 s |
| the flow's make | 30.1 min | 21.4 min |
| switching activity (tadlo.flowpower) | 16 s | 12 s |
| final report (flow/report.tcl) | 299 s, 42 runs of the checker | 91 s, 11 runs |
| bench flow, wall / CPU | 35.4 min / 3256 s | 23.1 min / 2371 s |

What was cut, each for work done twice or for no figure (flow/config.mk, flow/report.tcl):
- The detailed router's pin access (117 s of wall time, 216 s of CPU in the first run): the
  global-routing stage computes the access points and keeps them in 5_1_grt.odb, and
  `-no_pin_access` makes the detailed router take them from there. The router's iterations 0
  and 1 on 8735c95's 5_1_grt.odb were the same with and without it, to the last via and
  violation (by hand).
- The stages' own timing reports before the final stage (report_metrics, 7 runs: the
  floorplan, placement, clock-tree and global-routing stages took 10 to 22 s less each); the
  final stage's stay, for the area and the worst slacks of 6_report.json.
- The final stage's static IR-drop analysis (11 s).
- 31 of the final report's 41 runs of the router's checker in boxes (the shared boxes above).
Every figure of the second run equals the first's, to the last digit printed, and the final
netlist (6_final.v), layout (6_final.def) and parasitics (6_final.spef, but for its date) are
the same files; only the IR-drop figures are gone from 6_report.json.

What was left on 2 cores was mostly the detailed router's iterations (891 s of 1389 s of
wall time in the run of a8756d4, 27.9 CPU-minutes). The router kept 1.9 of its 2 threads
busy, so bench flow now runs the flow on 4 cores (NUM_CORES in benches/flow.tcl). Two runs
of `signoff sim signoff/tadlo.toml flow --corner tt` on commit b16773e, one with NUM_CORES =
2 and one with 4 (as commit 8705ae9 sets it; run folder
build/signoff/tadlo.sim.flow/spec/flow/tt, each moved aside after its run), on a machine
that other runs kept at a load of 7 to 10 in the first and 4 to 8 in the second:

| Step | 2 cores | 4 cores |
|---|---|---|
| synthesis (yosys, 1_synth) | 48 s | 46 s |
| floorplan (4 stages) | 42 s | 41 s |
| placement (5 stages) | 82 s | 80 s |
| clock tree (4_1_cts) | 38 s | 40 s |
| global routing (5_1_grt) | 133 s, of it pin access 106 s | 79 s, of it pin access 53 s |
| detailed routing (5_2_route) | 1300 s, 2303 s of CPU | 731 s, 2359 s of CPU |
| its iterations 0 to 6 | 385, 401, 230, 120, 5, 3, 125 s | 213, 238, 116, 68, 5, 3, 63 s |
| filler cells, fill, GDS | 24 s | 24 s |
| final stage (6_report) | 36 s | 34 s |
| the flow's stages together | 28.4 min | 17.9 min |
| switching activity (tadlo.flowpower) | 17 s | 15 s |
| final report (flow/report.tcl) | 150 s | 104 s |
| bench flow, wall / CPU | 31.9 min / 3123 s | 20.5 min / 3178 s |

Every printed figure of the two runs is the same, and so is every result file of the flow
(1_2_yosys.v, 3_place.odb, 4_cts.odb, 5_1_grt.odb, 6_final.odb, 6_final.v, 6_final.def;
6_final.spef but for its date): the router gives the same routing on 2 and on 4 threads. On
4 cores the router keeps 3.2 of its 4 threads busy.

The router's iterations. In these runs (and in the run of 37ea036 with the groups of before,
whose routing is the same) the router needs seven iterations, with 1300, 184, 107, 9, 8, 8
and 0 violations after each; iterations 0 to 2 take three quarters of its time. Its own
table after iteration 0 (5_2_route.log), by rule and layer: 481 end-of-line keep-outs
(LEF58 EOL keep-out: 426 on M2, 46 on M3, 9 on M4), 478 rechecks (286 on M2, 174 on M3, 18
on M4: not a rule of the kit but the router's mark on the edges of tiles it must check again
after a neighbour's changes), 139 metal spacings (64 on M3, 45 on M1 at the cells' pins, 27
on M2), 118 shorts (92 on M2), 79 end-of-line spacings (66 on M2) and 5 cut spacings (V3,
V4). The same after iteration 1: 184, of them 96 keep-outs on M2, 26 spacings on M3 and 22
end-of-line spacings on M2, and one recheck. The markers of iteration 0 (the router run again by
hand on that run's 5_1_grt.odb, `detailed_route ... -droute_end_iter 0`, the same 1300) are
almost all between two signal nets (429 of the 481 keep-outs; 92 of the rechecks are on
clock nets) and lie mostly in the middle of the die, where placement packs the cells: 696 of
the 1300 in the band from x = 15 to 25 um of the 39.7 um die, a quarter of its width, and up
to 73 in one 5 x 5 um tile there. The
work of a pass follows the routing (about 14,650 um of wire and 43,150 vias for the
design's 4,928 nets) and the violations in its tiles.

Settings tried, each in a whole run of bench flow by hand on 4 cores (benches/flow.tcl of
commit 8705ae9 with its DESIGN_CONFIG pointed at a file that includes flow/config.mk and
changes one setting; run folders build/run/exp_la050 and build/run/exp_pd050; not kept):
- The global router's layer adjustment 0.50 on M2 to M7 instead of the kit's 0.25 (the
  flow's own default; FASTROUTE_TCL with the kit's fastroute.tcl otherwise): 1080, 122, 67,
  1, 1 and 0 violations, six iterations; the router 769 s of wall time and 2215 s of CPU
  (against 731 and 2359 s), bench flow 21.9 min at a load of 5 to 13. The layout changed:
  setup +0.0719 ns, hold +0.0173 ns, power 0.563 mW, area 580.896 um2, 29 markers, rows met.
- PLACE_DENSITY 0.50 instead of 0.60: 1056, 77, 13, 2, 2 and 0 violations, six iterations;
  the router 747 s and 2047 s of CPU, placement 132 s (80), bench flow 22.7 min at a load of
  9 to 13. Setup +0.0747 ns, hold +0.0172 ns, power 0.563 mW, area 580.707 um2, 15,516 um of
  wire, 59 markers, rows met.
Neither saved wall time in the router: fewer violations after iteration 0 end the cleanup a
pass sooner, but their last pass took 190 and 168 s against 63 s.
On 8735c95, on 2 cores, three more were tried the same way: PLACE_DENSITY 0.45 (976
violations after iteration 0, four iterations; power 0.537 mW, area 571.9 um2, hold +12.0
ps), one site of padding in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1: pin
access about four times faster, 1055 violations, seven iterations with a stubborn tile at
the end) and less of M2's and M3's capacity for the global router (adjustments 0.6 and 0.4:
M4's share of the routing from 4% to 11%, 847 violations after iteration 0, one violation
left after the fourth iteration, where the run was stopped). None saved a rip-up pass, and
each changes the layout and its figures, so the flow kept the kit's settings until commit
1f7098d (below).

The router's violations and their cause. The flow of c928502 (the RTL, SDC and configuration
of 1e36763) was run by hand to global routing on 4 cores of a machine at a load of 1 to 6
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/run/exp_base grt`
with NUM_CORES = 4 and TMPDIR = /tmp, as benches/flow.tcl sets them: 3.6 minutes of wall time,
370 s of CPU), and the detailed router by hand on its 5_1_grt.odb (`detailed_route -or_seed 1
-droute_end_iter 1 -verbose 1 -no_pin_access`, 4 threads; run folders under build/run, not
kept): iteration 0 left 1300 violations in 175 s (580 s of CPU), iteration 1 184 in 158 s
(600 s), as in the runs above. 95 of the 184 lay in 12 of the die's 100 tiles of 4 x 4 um, in
its middle (x from 16 to 28 um, y from 12 to 28 um). The cells are not the most packed there
(47 to 64% of a tile's area, against up to 91% in the bottom rows, where the register block's
flip-flops, their tie cells and the hold buffers sit with few markers), but the global
router's guides crowd M2 there: 480 to 750 gcells of M2 guide in a tile of 49 gcells, against
370 to 560 in those bottom rows, while its report gave M2 28%, M3 20%, M4 4% and M5 2% of
their capacity over the die. M2 is the layer on which each M1 pin's via lands, and the
markers were end-of-line keep-outs, shorts and spacings on M2 between two signal nets and the
router's rechecks at its tiles' edges around them. The cause is thus the guides' runs on M2
(and M3) through the pins' access, not a shortage of tracks: offered 75% of every layer's
tracks (the kit's adjustment 0.25 on M2 to M7), the global router kept almost all the wire on
M2 and M3 (the router's own after iteration 0: 5.5 mm on M2, 6.8 on M3, 2.1 on M4, 0.4 on M5).
The pin access of the global-routing stage, 39 s on 4 threads, was the other cost of the
crowded M1 pins.

Each change was tried alone on that flow (by hand: a file that includes flow/config.mk and
changes one setting, the flow from a clean start to global routing in build/run/exp_NAME on
2 cores, two at a time, then the router's iteration 0 alone, `-droute_end_iter 0`, on 4
threads; not kept):

| Flow of c928502 with | global router's use of M2 / M3 / M4 / M5 | hold buffers | pin access (global routing) | iteration 0: violations, wall, CPU | router's wire on M2 / M3 / M4 / M5 |
|---|---|---|---|---|---|
| nothing changed (exp_base) | 28 / 20 / 4 / 2 % | 589 BUFx2 | 39 s on 4 threads | 1300, 175 s, 580 s | 5.5 / 6.8 / 2.1 / 0.4 mm |
| M2 0.6, M3 0.5 (exp_m2) | 40 / 28 / 12 / 5 % (of the reduced capacities) | 589 BUFx2 | 74 s on 2 | 1018, 113 s, 410 s | 4.3 / 6.0 / 3.2 / 1.1 mm |
| M2 0.8, M3 0.6 (exp_m2b) | 48 / 35 / 21 / 7 % | 589 BUFx2 | 90 s on 2 | 851, 119 s, 438 s | 2.7 / 5.4 / 4.6 / 1.6 mm |
| HB*xp67 allowed (exp_hb) | 27 / 20 / 4 / 2 % | 337 HB4xp67 | 67 s on 2 | 1152, 138 s, 511 s | 5.4 / 6.6 / 2.0 / 0.4 mm |
| one site of padding (exp_pad) | 32 / 23 / 4 / 2 % | 587 BUFx2 | 21 s on 2 | 1053, 147 s, 555 s | 6.8 / 7.6 / 1.8 / 0.4 mm |

(The pin access on 2 threads ran beside another flow; the wire in all five is 14.4 to 14.8 mm
but for the padding's 16.5 mm, its cells spread over 55% of the core against 45%.) Less of
M2 for the guides moved the runs to M4 and M5 and took a third of the violations and of the
time of iteration 0; the padding made the pin access three to four times faster. The kit's
hold buffers (HB4xp67, about 30 ps each at the fast corner against BUFx2's 10 ps: 337 of them
instead of 589, 34 um2 instead of 43) took 252 cells off, but in bench flow one of them sat
between a code register and its port's inverter (below), and they are out again.

Bench flow, `signoff sim signoff/tadlo.toml flow --corner tt` (run folder
build/signoff/tadlo.sim.flow/spec/flow/tt; that of 1f7098d moved to build/run/bench_1f7098d
after its run), against the run of b16773e on 4 cores above and the clean-clone CI run of
3c5f92d (README, "Run time": 19.9 minutes and 54.6 CPU-minutes, beside the other benches on 8
cores); each stage's `Elapsed time` from its log, the bench's wall time from `/usr/bin/time`
around signoff and its CPU from bench_cpu_min; the machine at a load of about 5 (other runs):

| Step | b16773e (above) | 1f7098d: M2 0.8, M3 0.6, HB*xp67 | 7f6f803: M2 0.8, M3 0.6, padding |
|---|---|---|---|
| synthesis (3 stages) | 46 s | 41 s | 29 s |
| floorplan (4 stages) | 41 s | 34 s | 27 s |
| placement (5 stages) | 80 s | 70 s | 53 s |
| clock tree (4_1_cts) | 40 s | 26 s | 21 s |
| global routing (5_1_grt) | 79 s, of it pin access 53 s | 65 s, pin access 43 s | 26 s, pin access 9 s |
| detailed routing (5_2_route) | 731 s, 2359 s of CPU | 332 s, 1120 s of CPU | 282 s, 985 s of CPU |
| its iterations | 213, 238, 116, 68, 5, 3, 63 s | 111, 107, 42, 15, 0, 37 s | 96, 112, 49, 8 s |
| violations after each | 1300, 184, 107, 9, 8, 8, 0 | 822, 61, 38, 1, 1, 0 | 747, 68, 16, 0 |
| filler cells, fill, GDS | 24 s | 16 s | 16 s |
| final stage (6_report) | 34 s | 21 s | 23 s |
| the flow's make | 17.9 min | 10.6 min | 8.4 min |
| switching activity | 15 s | 10 s | 11 s |
| final report (flow/report.tcl) | 104 s | 81 s, 64 markers, 17 boxes | 58 s, 43 markers, 13 boxes |
| bench flow, wall / CPU | 20.5 min / 53.0 min | 12.1 min / 30.2 min | 9.6 min / 24.0 min |

The stages that did not change (synthesis, floorplan) ran faster in the later runs, so part
of the difference in the others is the machine's load. Every row of bench flow is met in
both runs. Against 1e36763 (the same RTL and SDC; "Runs here" above), the run of 7f6f803 gives
setup +0.0724 ns (+0.0702), hold +0.0143 ns (+0.0156), power 0.566 mW (0.564), vectorless
2.26 mW (2.26), cell area 580.226 um2 (580.896), 428 flip-flops, 43 markers of the checker on
the whole die (34), none confirmed, code skew 59 ps at slow (the outputs' arrivals within
161 to 220 ps after CLK8's edge at the clk8 port); the layout is another one, so every figure
moves a little. The run of 1f7098d lost most of its setup slack (+0.0087 ns): an HB4xp67 that
mended a hold path through the inverter of ce[13] lies between the register and the inverter,
so ce[13] arrived 82 ps later at the slow corner (281 ps after CLK8's edge, the code skew 121
ps against 57 to 59); its hold buffers are BUFx2 again in 7f6f803.

Routing on M2 to M5 alone (MAX_ROUTING_LAYER = M5 on 7f6f803, commit 8fdaa70, taken back
in the next commit; run folder moved to build/run/bench_8fdaa70): the global router used M2
59%, M3 42%, M4 23% and M5 7% of their reduced capacities, the detailed router's iteration 0
left 708 violations in 90 s (339 s of CPU) against 747 in 96 s (361 s), but its stage took
305 s in six iterations (708, 46, 10, 1, 1, 0; a stubborn tile at the end, 42 s) against
282 s in four, and bench flow 10.4 minutes and 25.7 CPU-minutes against 9.6 and 24.0 (every
row met; setup +0.0730 ns, hold +0.0163 ns, power 0.564 mW, area 580.138 um2, 48 markers).

The planted fault of row flow_clock (tests/faults/flow_clock_slowest_rate.patch: CLK8 at
2500 ps) still applies to flow/constraint.sdc and is still caught: applied to a copy of
7f6f803 outside the repository (`git archive`, the patch, `make deps netlist logic clib`,
then `signoff sim signoff/tadlo.toml flow --corner tt` there), bench flow printed clock_mhz =
400 and row flow_clock missed (every other row met: setup +0.0737 ns, hold +0.0153 ns, route
0, power 0.420 mW, area 580.007 um2), in 11.0 minutes and 26.3 CPU-minutes (the router 754,
50, 12 and 0 violations, 269 s).

What is left is mostly the router's first two iterations (208 s of 282 in 7f6f803):
iteration 0 routes every net, and iteration 1 routes again the tiles that hold a marker,
which after iteration 0 are most of them (349 of its 747 markers are its rechecks of its
tiles' edges). Bench flow took 9.6 minutes of wall time on 4 cores of a machine that
other runs kept at a load of about 5, more than 8, and 24.0 CPU-minutes.

## pd_offset (benches/pd_offset.tcl)
The phase detector's offset under mismatch, row pd_offset of the specification (worst
magnitude over seeds 1 to 16 at 15 mV sigma). Kind command; cells bbpd and what surrounds it
in the loop: rcv (the load on the input pins), obuf (FB's driver) and the kit inverter.

1. **Mismatch.** For each seed a renamed copy of the bbpd subcircuit taken from the netlist
   that is simulated ($SIGNOFF_NETLIST under signoff), every transistor with
   `delvtrand=<number>` on its line: a Gaussian draw of 15 mV sigma made by tadlo.pdoffset
   from the seed and the device's name (Box-Muller on Python's Mersenne Twister), so the
   draws do not depend on ngspice's generator, on the order of the netlist, or on the
   header's `.option seed`. The convention is the project's one: every transistor instance
   draws its own 15 mV, whatever its fin count, so parallel instances average. The bench
   fails if a copy has fewer shifted devices than the cell has transistors (counted in the
   copy's own text, each line with its delvtrand), and if every seed's threshold lies within
   two bracket widths of the nominal cell's (a mismatch that had no effect). On BSIM-CMG here a delvtrand of
   +15 mV raised the drain current of both device types (of a 1-fin pMOS at |Vgs| = 0.35 V
   exactly as 15 mV more gate drive did); the draws are symmetric, so the sign does not
   matter. `delvtrand={agauss(0,15m,1)}` was tried too (ngspice 45, one
   device deck at tt): with `.option seed=N` a reset redraws the same values and seeds 5 and
   6 differ, but without a seed every reset redraws, and each instance of a subcircuit
   draws anew, so two channels of one cell would not share its mismatch; the explicit
   numbers avoid both.
2. **Surroundings**, in each channel of a run: INP/INN complementary 0..vdd clocks at
   3.2 and at 4.8 GHz, each at 20% and at 80% duty (four searches, folders fNN/dMM; the
   figures are the worst of the four, offset_worst_freq and offset_worst_duty say where,
   and each frequency's are printed tagged, f32_offset_ps, f32_d20_offset_ps, ...) (the ends of the input's range; each duty has its own
   calibration and search, and the figures are the worse), with 15 ps edges, each through
   100 ohm x rfac, loaded by a copy of rcv (its output into a kit inverter) and by the
   stated pin load circuit::CPIN, 20 fF x cfac; FB from a copy of
   obuf into 20 fF x cfac (as in the replica), its input through 100 ohm x rfac from a
   source with 12 ps edges, high for one input period and low for one; LATE into a kit
   INVx1_ASAP7_75t_L.
3. **One run** lasts 3 input periods: a presetting compare 20 ps (at the pins) before or
   after an input crossing leaves LATE = 0 (after0) or 1 (after1), starting from the other
   level held by `.ic` at the operating point, so that it also times a decision 20 ps from
   the crossing; after a precharge of one period the tested compare comes at the skew
   under search, and LATE's level 190 ps later, before FB falls, is the decision
   (pd-offset-late-unresolved). The skew is measured at the pins in the run, d = t(FB
   rising through vdd/2) - t(INP rising through INN). A run is refused (the bench fails)
   when an edge is missing or extra, when LATE is not within 10% of a rail where it must
   hold, when the presetting compare left the wrong level, when LATE moves in the
   precharge or crosses vdd/2 more than once after a compare, or when a time step near the
   tested compare's crossings is longer than 1.25 ps.
4. **Search** (count-limited), at each duty: a calibration run of the nominal cell finds
   the source-to-pin skew. The nominal cell's after0 threshold: a bracket of +-16 ps of
   measured skew, one run at its upper end, then 9 halvings (0.0625 ps). Each seed's after0
   threshold: a bracket of +-5 ps of source skew around the nominal cell's, 7 halvings
   (0.078 ps, so that the bracket at the pins stays under 0.1 ps: pd-offset-seed-bracket-
   width), no run at an end (a threshold outside leaves an end never run, and the bench
   fails; a seed 5 ps from a nominal cell within 1 ps of 0 misses the 4 ps row anyway). Then each cell's after1 threshold is
   bisected over 8 widths of its after0 bracket around it, 3 halvings to the same width; a
   hysteresis of up to 3 widths costs nothing more, and where after1 lies beyond, its
   search goes on beyond the outermost run with a step of 8 widths that doubles while the
   threshold lies further out, then halves down to the nominal cell's width. A threshold is
   the midpoint of the measured skews of the last runs on either side, and each bracket
   must be 0.1 ps or narrower. A bisection rather than a slow ramp: to 0.0625 ps over 32 ps
   a ramp needs 512 compares (213 ns) for each cell and direction, against 13 runs of
   0.62 ns.
5. **Time steps**: trap, at most 2 ps, and from 25 ps before to 40 ps after the tested
   compare's crossings the corners of a dummy source every 1.25 ps (steps 0.3 ps on
   average there). At tt this reads within 0.003 ps of runs at a uniform 0.25 ps (failure
   notes "pd_offset: the time step moved the threshold by up to 0.12 ps" and "pd_offset: a
   coarse time step stopped runs at a compare"). By hand, `-method gear -fine-ps 4.17
   -coarse-ps 4.17` runs the search at the loop's step, and `-sweep-check 1` runs the cell
   without mismatch through 96 compares (0.125 ps apart, through the threshold) for 40 ns
   with Gear at T/50 and fails if the run stops or LATE never rises.
6. **Figures** (tadlo.pdoffset summary and combine), each with its duty's tag in front
   (d20_offset_ps, d80_offset_nominal_ps, ...), and without a tag the worse of the duties:
   offset_ps (with offset_worst_duty), offset_nominal_ps (the nominal threshold of larger
   magnitude, with offset_nominal_duty) and offset_seedN_ps (of larger magnitude). Per
   duty: offset_ps, the worst magnitude over the seeds of
   either threshold, so that hysteresis counts against it; offset_nominal_ps and
   offset_seedN_ps, the signed midpoints of the two thresholds (negative: LATE flips when FB
   leads the input's crossing by that much, so the detector samples that long after FB's
   crossing, and the loop locks FB that much early: the systematic part, which the
   replica must allow for); thr_after0_*/thr_after1_*, hysteresis_nominal_ps,
   hysteresis_max_ps, bracket_max_ps, offset_seed_mean_ps, offset_seed_sigma_ps; and the
   nominal cell's FB-to-LATE delays, late_rise_delay_ps / late_fall_delay_ps at the
   presetting compares (skew +-20 ps) and late_*_delay_near_thr_ps at the tested compare
   nearest the threshold (0.03 ps from it), with late_delay_max_ps over every run.
7. **-nominal-only 1** runs the nominal cell alone (no copies, no seeds) and prints its
   figures, offset_nominal_ps among them: 2 x 15 runs, for a bench that needs the
   detector's threshold (the loop's model). Under signoff, a -dir given is that nested
   run's folder (circuit::context).

Cost: 348 runs in 20 rounds a duty, 2 x 174 a corner when no cell's hysteresis exceeds
3 widths (with one run at every end and after1 checked at both ends of each final bracket
and then searched beyond, the same two duties took 416 runs at ss). By hand with one
ngspice process (`-jobs 1`) on this machine, shared with other work (a load of about 10 on
8 cores): tt 576 s wall, 534 s of CPU; ss 593 s wall, 525 s of CPU; ff 674 s wall, 588 s of CPU. The earlier bench took 2.5 to 2.8 minutes a corner under `signoff sim`
for 212 to 256 runs of a 20-transistor cell, about 0.7 s a run; this cell has 39, so about
4 minutes a corner is expected there.

Figures of the schematic (bbpd as committed: 39 transistors), by hand,
`tclsh benches/pd_offset.tcl -corner C -dir build/run/pd_offset_C -jobs 1`, 19 December
2026 (offset_ps the worse of 20% and 80% duty; each duty's own figures in the run's log;
decision delays in ps at 20% duty, FB's crossing to LATE's):

| corner | offset_ps (duty, seed) | offset_nominal_ps 20% / 80% | seed sigma 20% / 80% | hysteresis nominal / max | late_rise / late_fall at 20 ps | near the threshold, max of every run | runs |
|---|---|---|---|---|---|---|---|
| tt | 1.351 (20%, 6) | -0.825 / -0.825 | 0.60 / 0.60 | 0.032 / 0.117 | 22.7 / 34.5 | 42.1 / 49.7, 58.2 | 348 |
| ss | 3.187 (20%, 6) | -0.510 / -0.676 | 1.01 / 1.04 | 0.094 / 0.193 | 31.4 / 47.2 | 51.3 / 75.7, 86.5 | 348 |
| ff | 0.968 (80%, 6) | -0.579 / -0.578 | 0.44 / 0.44 | 0.031 / 0.040 | 17.5 / 27.1 | 27.7 / 40.5, 48.1 | 348 |

offset_ps is within the specification's 4 ps at each corner with at least 0.81 ps to
spare; seed 6 is the worst at every corner (its switches' and latch NMOS's draws, cells/
bbpd.md). The nominal threshold differs by at most 0.17 ps between the duties. The earlier cell (20
transistors) read 3.92, 5.25 and 2.78 ps at tt, ss and ff in the CI run, at 20% duty only.

At 3.2 GHz (`tclsh benches/pd_offset.tcl -corner C -jobs 1 -freqs 3.2 -dir
build/run/pd_offset_C_f32`, commit 9526415, the same bbpd; 348 runs a corner, 368 to 382 s of
wall time at one job on a loaded machine):

| corner | offset_ps at 3.2 GHz (duty, seed) | offset_nominal_ps 20% / 80% | hysteresis max 20% / 80% | the row's figure, the worse of 3.2 and 4.8 GHz |
|---|---|---|---|---|
| tt | 1.215 (80%, 14) | -0.887 / -0.887 | 0.040 / 0.040 | 1.351 (4.8 GHz) |
| ss | 2.861 (80%, 6) | -0.729 / -0.761 | 0.117 / 0.117 | 3.187 (4.8 GHz) |
| ff | 0.968 (80%, 8) | -0.640 / -0.641 | 0.040 / 0.040 | 0.968 (both) |

So 4.8 GHz stays the worse rate for the phase detector. The bench now runs both rates (four
searches, 2 x 348 runs a corner), about twice the cost above: `signoff sim
signoff/tadlo.toml pd_offset --corner ss` (commit 9526415, run folder
build/signoff/tadlo.sim.pd_offset/spec/pd_offset/ss) took 421 s of wall time for 696 runs
at two jobs and read offset_ps 3.1868 (4.8 GHz, 20%, seed 6; met), offset_nominal_ps
-0.7610 (3.2 GHz, 80%).
