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

RESULTS
