# The duty decision read the compare before last: d_cosim's default 1 ns output delay

**Seen.** In a closed run by hand at tt on the sequenced controller (benches/loop.tcl -corner
tt, -lock 77,137, a scratch run folder outside the repository,
not kept; recorded with commit e0f705f), the odd line's first move from its
preset (three steps below its lock position, duty near 47.5%) went down, the wrong way; the
next decision went up, and that first reversal set lock_o at about 19 ns. Tracking then
walked the odd line up one step every 8 controller cycles, and in the 12-cycle window the
odd line was still three steps short of the calibrated difference P_O - P_E = 60: duty
47.29%, below the specification's 47.5%, while the duty detector alone reads -0.12%.

**Cause.** The loop deck's d_cosim line set no `delay`, so ngspice delayed every output of
the controller by its default, 1 ns (failure note "d_cosim's output delay: 1 ns from CLK8
to the codes"). CMP therefore rose 1 ns after its CLK8 edge, and the duty detector answered
about 80 to 120 ps later; but the controller's first synchroniser flop for DD_HIGH samples
at CLK8's falling edge, 0.83 ns after the rising edge that starts CMP (rtl/README.md). Every
duty decision so took the held answer of the compare before, one sequence old, and the first
one the latch's state from power-up.

**Fix.** The loop deck gives the controller a flip-flop's clock-to-output, COSIM_DELAY =
40 ps (the kit's DFFHQNx1_ASAP7_75t_L at typical, 37 to 48 ps in its Liberty table), and
the calibration adds the same to the model's t_cq. A delay longer than the loop's time step
(4.17 ps) keeps every output event after the step in which the adc bridge saw CLK8 cross
(failure note "d_cosim: an output event inside the step of its input").

**Checked.** A 16 ns copy of the window run's deck at tt with the 40 ps delay (by hand:
benches/loop.tcl -corner tt -lock 77,137 -runs closed, its deck cut to 16 ns, a scratch
run folder outside the repository, not kept; recorded with commit f14de05): DD_HIGH is high from power-up until the first compare (about
9 ns) and low from then on; the odd line's first move of its own is up, one step, at the
6th CLK8 edge after the release, the right way from three steps below its lock position.
