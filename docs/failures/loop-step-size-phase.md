# Loop bench: the phase error moves with the integration step

**Seen.** In the closed-loop run at tt (build/run/loopdev_tt6, Gear), the output's
rising-edge error against the input sat near -10 ps while the step was 50 an input cycle,
and near -17 ps as soon as the dummy source forced 200 a cycle in the measured window;
it came back to about -10 ps when the coarse step returned after the input step (the
lock-transient plot, docs/plots/lock_transient_tt.png, shows both jumps).

**Cause.** With Gear integration the simulated delays of the lines and buffers depend on
the step by several ps at 4.17 ps a step. The loop locks FB to the input's crossing at
the coarse step; when the step shrinks, every delay moves, and a bang-bang loop moving
one fine step every two controller cycles has not re-settled within the 4-cycle window.
The window's duty, jitter and phase error therefore describe a loop still re-settling.

**Fix.** One step count a cycle through the whole closed-loop run and its calibration
(`STEPS` in benches/loop.tcl), so the loop locks at the step at which it is measured. An
open-loop calibration deck at tt (P = 150, whole top) showed how far the step moves the
delay from the input to FB: Gear at 100, 200 and 400 steps a cycle gave 44.9, 42.2 and
41.3 ps (modulo T), trapezoidal at 100 and 400 gave 42.6 and 41.0 ps
(build/exp/acc*, trap*; runs by hand, not kept). The loop absorbs such a shift of the
whole path, since it sets the code; what it cannot absorb is a difference between the
replica's path and the output's, which are the same cells driven alike. The window's
duty, jitter and phase error therefore come from a loop settled at its own step.
