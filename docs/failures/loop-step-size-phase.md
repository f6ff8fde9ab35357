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

**Fix (open).** Either a finer step all through the run (about four times the cost) or a
window long enough for the loop to re-settle at the fine step before it is measured. The
offset between CKOUT and FB (replica and phase-detector sampling point), about -10 ps at
the coarse step, is the static phase error that remains; the row phase_error stays
pending with both figures.
