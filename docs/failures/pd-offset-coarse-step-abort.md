# pd_offset: a 4 ps maximum step aborted the run at the first compare

**Seen.** With the fine step confined to a window around the tested compare and a maximum
step of 4 ps elsewhere (trapezoidal integration), the calibration run of the nominal cell
at tt stopped at 50 ps: `Timestep too small; time = 5e-11, timestep = 5e-24: trouble with
node "inp0"`, during the presetting compare. With a maximum step of 2 ps outside the window
the same deck ran to its end, and so did every run at tt, ss and ff since.

**Cause, as far as was run.** The input pins are 100 ohm into a few fF (a time constant
under 1 ps) and meet the detector's kickback at each compare; steps far longer than that on
such nodes are where plain trapezoidal integration rings. Gear was not tried, since the
threshold's accuracy was established with trap (docs/failures: pd-offset-step-threshold).

**Fix.** `-coarse-ps 2` is the bench's default maximum step outside the window.
