# pd_offset: a coarse time step stopped runs at a compare

**Seen (first).** With the fine step confined to a window around the tested compare and a
maximum step of 4 ps elsewhere (trapezoidal integration), the calibration run of the
nominal cell at tt stopped at 50 ps: `Timestep too small; time = 5e-11, timestep = 5e-24:
trouble with node "inp0"`, during the presetting compare. With a maximum step of 2 ps
outside the window the same deck ran to its end. That was before junction areas were added
to the devices; with them, and with the same cell, `tclsh benches/pd_offset.tcl -corner tt
-nominal-only 1 -fine-ps 1.25 -coarse-ps 4 -duties 0.2` (and the same at ff, and at a
uniform 4.17 ps with Gear, with and without the 20 fF pin load) no longer stops: a short run
has only two compares.

**Seen (in a sweep).** The closed loop at ff stopped with "Timestep too small" at a compare
of the phase detector. A deck of the detector in the bench's surroundings (pins through
100 ohm x rfac with the stated 20 fF x cfac pin load, FB from obuf into 20 fF x cfac) with
96 compares whose skew moves by 0.125 ps a compare from -6 ps through the threshold, 40 ns
at a 4.17 ps maximum step with Gear (as the loop runs), at ff: the earlier cut (20
transistors, DP/DN precharged to VDD, Y1 and Y2 not tied) stopped at 27.99 ns, `Timestep
too small; time = 2.79877e-08, timestep = 5.2125e-24: trouble with node "inp"`, at a
compare about 3 ps from its threshold. Its last accepted steps were 2.6 and 3.0 ps long;
across the last one DP fell from 0.70 to 0.36 V and DN from 0.67 to 0.31 V, and Y1 rose
from 22 to 74 mV: the charge of DP/DN, precharged to VDD, dumped into the pair's drains,
which couple to INP through the 32-fin M1's gate-drain capacitance, all within one step.

**The same sweep at other maximum steps** (Gear, ff, 3.9, 4.0, 4.1667, 4.17 and 4.25 ps):
the earlier cut stopped at 4.17 ps only; the committed cell stopped at 4.25 ps (32.15 ns)
and at 3.9 ps (26.74 ns), both times on node inp at a compare, with the same pattern: the
last accepted steps 2.9 and 3.2 ps long, across which DP fell from 0.60 to 0.33 V and DN
from 0.57 to 0.30 V, then no step down to 5e-24 s converged. The bench's own check
(`tclsh benches/pd_offset.tcl -corner ff -nominal-only 1 -sweep-check 1`, the same sweep
at T/50 = 4.1667 ps, a scratch run folder outside the
repository, not kept; recorded with commit b0105db) passed for both cells at both duties.

**The input pair's part.** The committed cell with its input pair at 16 fins instead of 32
(a netlist made for the trial) ran the same sweep to its end at all five maximum steps
(scratch folders outside the repository, not kept;
recorded with commit de2b9a8). It moves the nominal threshold to -2.11 ps at tt and -2.57 ps at ss
(`-nominal-only 1 -duties 0.2`, scratch folders p16_tt, p16_ss), against -0.83 and -0.53 ps, so
it was not taken.

**Cause, as far as was run.** Each stop is at a compare, on the input pin, after a step of
about 3 ps that took the start of the latch's discharge (0.3 V on DP/DN) in one step; the
pin (100 ohm x rfac into the receiver, the 32-fin pair and 20 fF x cfac, about 1.3 ps at
ff) is coupled to those nodes through the pair. Whether a run stops depends on where the
steps fall: neither the stated pin load nor the committed cell's changes (no DP/DN
precharge, Y1 tied to Y2) removed it, and halving the pair that joins those nodes to the
pin did, in five sweeps. That points at the pair's coupling of the compare onto the pin
(its kickback), as the closed loop's stop did; a cell that keeps its threshold with less
coupling (a smaller pair with the decision kept early, or the pair's drains held during
the first picoseconds) is open.

**Standing.** The bench keeps `-coarse-ps 2` with trap outside the window for the
threshold's accuracy (pd-offset-step-threshold), where no run has stopped.
`-method gear -fine-ps 4.17 -coarse-ps 4.17` and `-sweep-check 1` run the coarse checks by
hand. A loop run at a 4.17 ps step can still stop at the detector's compare.
