# Convergence of the loop bench's window figures with the time step

The loop bench measures duty, phase error and jitter in its closed run's window with Gear
integration at 50 steps an input cycle (docs/design/benches.md, loop). This record asks
whether those three figures hold at that step: each is compared with the same window
integrated by trap at 200 steps a cycle, the reference, and counts as converged at a step
when it comes within 0.3 ps of the reference (0.2 points of duty, in %).

## How it is run

`make converge` runs `tclsh scripts/converge.tcl` (options: -corners, -cycles, -runs, -dir,
-jobs). For each corner it takes a loop bench run folder made by hand
(`tclsh benches/loop.tcl loop -corner CORNER -dir build/run/loop_CORNER`, run first when
absent) and replays the analog path of its closed run's window four times: Gear at 50, 100
and 200 steps a cycle and trap at 200. It prints each run's three figures, their
differences from the reference, whether each is within its tolerance, and
converged_steps: the coarsest Gear step at which all three are within, with every finer
Gear step within too. The record of each corner is DIR/record_CORNER.txt, with the run
folders, the commit and the commit of the cells it ran on.

A closed loop at 200 steps a cycle costs four times the bench's run (about 40 s of CPU a
controller cycle at 50 steps at tt). The replay is the cheap form:
- The deck is the closed run's own deck (the whole transistor top, its supplies, input
  source, pin loads, reset and the 89 kit inverters with their extracted parasitics). Only
  the controller and its bridges are removed: each kit inverter's input is driven by a PWL
  source that repeats that logic output as the closed run produced it (each code pin's
  crossing, inverted, with the bridge's 10 ps edge, placed 8 ps before the pin's crossing).
  The codes, PRE, INT and CMP follow the closed loop's own sequence, dither included; the
  flags are held at their window values.
- Time is shifted by a whole number of controller cycles. The replay releases its reset as
  the closed run did, runs one controller cycle (its codes those of the cycle before the
  window; the lines fill in under one) and then the window. The input's edges fall on
  whole periods, so the dividers start in the phase they had in the closed run.
- What it leaves out: the loop's feedback. The codes do not answer the detectors, so a
  delay that moves with the step is not re-centred by the loop, as it would be in a closed
  run at that step (docs/failures/loop-step-size-phase.md: the loop absorbs a shift of the
  whole path by moving its code). The replay's phase error is therefore the step's effect
  at fixed codes, not the closed loop's figure at that step: a closed loop at a finer step
  could sit on other codes and cancel the part of the shift that the replica shares with
  the output path. The logic's own timing is kept to within the 8 ps placement of each
  edge.

## The record

Run here by hand, on the schematic (transistor) netlists of the cells at commit 1e78afe
(the last commit that changed cells/), scripts at commit c03d92c, one controller cycle of the
window (-cycles 1, 8 input cycles; the window's 12 were not replayed, for the CPU time: a
replay's time grows with its cycles, and 12 would have taken about twelve times the CPU
column below), the replay decks taken from the loop bench's closed runs at tt and ff (by
hand, run folders LP/tt4/closed and LP/ff4/closed, window from 62.19 ns) and, because the
ff closed run was stopped by hand at 28.4 ns to free its core
(docs/failures/loop-ff-timestep-bbpd.md), the codes from the phase-domain model's trajectory
from the same presets (-codes-from, its rows 37 and 38: both lines hold their codes there,
so the replayed window has no code change):

    tclsh scripts/converge.tcl -corners tt,ff -runs LP/tt4,LP/ff4 \
        -codes-from LP/model_tt/acquire.csv,LP/model_ff/acquire.csv \
        -dir build/run/converge -cycles 1 -jobs 2

LP is a scratch folder outside the repository that held the loop bench's runs by hand (tt4,
ff4: `benches/loop.tcl loop -lock`; model_tt, model_ff: the model's trajectories), not kept;
they are recorded with commit efa8f3d.

Run folders build/run/converge/{tt,ff}_{g50,g100,g200,t200}; records
build/run/converge/record_{tt,ff}.txt. Differences are from trap at 200 steps; **out** marks a
figure outside its tolerance. "Output - FB" is the mean delay of CKOUT's rising edge behind
the replica's FB edge that it copies (tadlo.measure out_minus_fb_ps).

### tt: codes from the model's locked window

| run | duty % (diff) | phase error ps (diff) | jitter pp ps (diff) | output - FB ps (diff) | CPU s |
|---|---|---|---|---|---|
| g50 | 51.733 (+0.781) **out** | -3.071 (+6.549) **out** | 3.227 (-0.085) | -0.078 (-0.001) | 107 |
| g100 | 51.169 (+0.216) **out** | -7.117 (+2.502) **out** | 3.322 (+0.011) | -0.076 (+0.001) | 196 |
| g200 | 51.002 (+0.050) | -9.029 (+0.591) **out** | 3.327 (+0.015) | -0.078 (-0.001) | 344 |
| t200 | 50.952 (+0.000) | -9.620 (+0.000) | 3.311 (+0.000) | -0.077 (+0.000) | 371 |

### ff: codes from the model's locked window

| run | duty % (diff) | phase error ps (diff) | jitter pp ps (diff) | output - FB ps (diff) | CPU s |
|---|---|---|---|---|---|
| g50 | 50.075 (+0.894) **out** | 0.025 (+8.893) **out** | 3.678 (+0.211) | 0.780 (+0.039) | 116 |
| g100 | 49.483 (+0.302) **out** | -5.296 (+3.572) **out** | 3.340 (-0.127) | 0.753 (+0.011) | 198 |
| g200 | 49.247 (+0.066) | -7.992 (+0.876) **out** | 3.434 (-0.034) | 0.746 (+0.004) | 379 |
| t200 | 49.181 (+0.000) | -8.868 (+0.000) | 3.467 (+0.000) | 0.742 (+0.000) | 399 |

### tt: the closed run's own codes, two controller cycles (a code change in the window)

    tclsh scripts/converge.tcl -corners tt -runs LP/tt4 -dir build/run/converge_tran -cycles 2 -jobs 3

Run folders build/run/converge_tran/tt_{g50,g100,g200,t200}, record build/run/converge_tran/record_tt.txt
(scripts at commit efa8f3d, cells at 1e78afe; codes from LP/tt4/closed/codes.txt, window
62.19 to 65.52 ns, 25 pin edges replayed).

| run | duty % (diff) | phase error ps (diff) | jitter pp ps (diff) | output - FB ps (diff) | CPU s |
|---|---|---|---|---|---|
| g50 | 47.009 (+0.556) **out** | -4.394 (+6.768) **out** | 4.539 (+1.188) **out** | -0.076 (-0.004) | 169 |
| g100 | 46.638 (+0.185) | -8.667 (+2.494) **out** | 3.535 (+0.184) | -0.070 (+0.002) | 322 |
| g200 | 46.493 (+0.041) | -10.569 (+0.592) **out** | 3.382 (+0.031) | -0.071 (+0.001) | 537 |
| t200 | 46.453 (+0.000) | -11.162 (+0.000) | 3.351 (+0.000) | -0.072 (+0.000) | 533 |

What it shows:
- Jitter: within 0.3 ps at 50 steps while the codes hold (0.09 ps at tt, 0.21 at ff), but
  1.19 ps above the reference at 50 steps in the window where the closed run's code changes
  (4.54 against 3.35 ps); 0.18 ps at 100 steps. The edge next to a code change is where the
  coarse step errs.
- At fixed codes, the delay of the whole path moves with the step: the phase error by 6.5 to
  8.9 ps between Gear at 50 and trap at 200, and still 0.6 to 0.9 ps at Gear 200; duty by
  0.56 to 0.89 points at 50, within 0.2 at 100 with the closed run's codes (0.19) and at 200
  at both corners. converged_steps is none in all three records: by the record's own test
  no Gear step converges the phase error at fixed codes.
- The output's delay behind FB moves by under 0.04 ps at every step. The replica and the
  output path shift together, and a locked loop holds FB on the phase detector's threshold
  whatever the path's delay, by moving its code. So the closed loop's phase error (FB's
  offset from the input plus this difference) moves with the step only through the
  detector's threshold, which the replay does not test; likewise the odd loop holds the
  duty on the duty detector's threshold.
- What the record justifies: 100 steps a cycle for the jitter figure (and for duty at fixed
  codes); the closed loop's phase error and duty at 50 steps only as far as the two
  detectors' thresholds hold at that step. The bench still runs at 50 (STEPS in
  benches/loop.tcl): at 100 its two closed runs would cost twice the CPU. Its jitter at 50
  read high, not low, in the one window replayed with a code change; that is one window,
  not a bound.

## The closed loop at 100 steps a cycle

The replays above leave out the loop's feedback. The whole bench at 100 steps a cycle
answers for it: calibration and closed run both at 100 steps, so the loop locks at the
step at which it is measured, run by hand on the commit that brought the bench's one closed
run (90dab9f, schematic):

    tclsh benches/loop.tcl loop -corner tt -steps 100 -dir S100/tt
    tclsh benches/loop.tcl loop -corner ff -steps 100 -dir S100/ff

against the bench at its 50 steps on the same commit (`signoff sim signoff/tadlo.toml loop
--corner tt` and `--corner ff` on copies of the tree). S100 and the copies were scratch
folders outside the repository; none of these folders is kept (recorded with commit 95dd8a4). The figures are the bench's own (tadlo.measure, the same window of
12 controller cycles from the 36th after the release); diff is 100 steps less 50.

| corner | steps | lock positions | lock edge | duty % | phase error ps (signed) | jitter pp ps | power mW | closed run's analysis, s |
|---|---|---|---|---|---|---|---|---|
| tt | 50 | 78, 138 | 26 | 49.591 | -2.536 | 8.187 | 0.4247 | 3,531 |
| tt | 100 | 80, 140 | 26 | 49.555 | -2.100 | 4.876 | 0.4229 | 4,530 |
| tt | diff | +2, +2 | 0 | -0.036 | +0.436 | -3.311 | -0.0018 | x 1.28 |
| ff | 50 | 141, 213 | 30 | 49.559 | -1.744 | 4.997 | 0.4859 | 3,924 |
| ff | 100 | 143, 216 | 26 | 49.927 | -1.372 | 5.267 | 0.4842 | 4,812 |
| ff | diff | +2, +3 | -4 | +0.368 | +0.372 | +0.270 | -0.0017 | x 1.23 |

What it shows:
- Duty and phase error of the closed loop move with the step by 0.04 to 0.37 points and 0.37
  to 0.44 ps: outside the record's tolerances (0.2 points, 0.3 ps), far inside the rows'
  margins (duty 47.5 to 52.5 %, phase error 8 ps).
- Jitter at tt reads 3.3 ps higher at 50 steps than at 100 (8.19 against 4.88 ps); at ff the
  two agree within 0.27 ps. The 50-step figure errs high in this run, as in the replay with
  a code change; it is one run a corner, not a bound.
- The lock positions move by two to three fine steps: the whole path's delay moves with the
  step (the replays' phase error at fixed codes), and the loop absorbs it.
- The closed run at 100 steps costs 1.23 to 1.28 times the CPU of the run at 50, not
  twice: the truncation test already cuts the step below T/50 at most edges. The
  calibration's staircase costs about twice (about 20 minutes against 10). On 8 cores bench
  loop would take about 100 minutes a corner, against CI's 120 for the whole of it, so the
  bench stays at 50 steps (signoff/pending, loop-time-step).
- At 100 steps the run at tt first read locked = 0: the odd position P_O strayed 2.09 steps
  from its mean over the window. The controller moves P_O with every move of P_E, so P_O
  carries both loops' dithers; the check now judges each loop's own state, P_E and the odd
  difference P_O - P_E (failure note "The odd code carried the even loop's dither"). With
  it both runs at 100 steps read locked = 1, as both runs at 50 do.
