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

**Cause, as far as was run.** A stop on the input pin at the compare, where the pair's
drains take the switches' charge within one step; the pin (100 ohm into the receiver, the
pair and 20 fF, a time constant near 1 ps at ff) cannot follow a 3 ps step. The cause was
not isolated device by device.

**Fix.** The committed cell has no precharge on DP/DN (they start a compare near VDD - Vt,
and the first charge into Y1/Y2 is smaller) and ties Y1 to Y2, so neither drain floats;
the bench loads the pins with the stated 20 fF x cfac. The same 96-compare sweep at ff,
Gear, 4.17 ps, runs to its end with it (13,560 time points, no stop). The bench keeps
`-coarse-ps 2` with trap outside the window for the threshold's accuracy
(pd-offset-step-threshold); `-method gear -fine-ps 4.17 -coarse-ps 4.17` runs the coarse
check by hand.
