# Loop bench: "Timestep too small" wherever a latch decided within one step

**Seen.** The whole top stopped with "Timestep too small" (the step cut to 5e-24 s) at
many places once its input source set no breakpoints: the closed loop at ff at 1.22 ns and
at tt at 1.29 ns, open-loop calibration decks at ff at 95.7 ps and 125.6 ps (the first FB
edge after power-up) and at tt at 0.37, 1.09 and 1.58 ns. The trouble node printed was
"ckp" or none. In each case the phase detector was resolving at FB's rising edge, and its
nodes fell by 0.4 V in one 4.2 ps step; the node it was resolving from had overshot VDD by
30 mV the step before. Neither phase detector cell ran clear of it. Nothing of these
moved the failure: KLU or Sparse 1.3, gmin 1e-10 or 1e-9, rshunt 1e9 to 1e12, abstol,
vntol, itl4 = 100, pivtol, 1 or 10 fF on the input pins, a 1 mV offset on the input, the
model's gate current or GIDL switched off (a diagnosis copy of the card only). A change of
the time grid moved it (another step count or stop time). Kit inverters without their
extracted parasitics stopped earlier (1.14 ns at tt).

**Cause.** Nodes with almost no capacitance. The kit's model cards have no fringe
capacitance and no junction capacitance unless each instance gives its junction areas,
and the cells gave none: an nfin=4 nmos_lvt drain measured 0.045 fF in an AC run. A sense
amplifier's nodes then regenerate within a fraction of one step, and the step that holds
the decision is accepted with an overshoot from which no smaller step converges.

**Fix.** Every device now carries its source and drain junction areas, which the
specification asks of the schematics (conventions: 2.2e-16 m2 and 8.1e-8 m a fin, about
0.037 fF a fin on each junction). With them the ff calibration deck that stopped at
125.6 ps ran through, and closed-loop runs at tt and ss ran to their end (by hand,
build/run/j_* of a copy of the tree outside the repository, not kept; recorded with commit c7964aa). One open-loop run at ff still stopped, at 2.79 ns (build/exp/f_ff,
P = 131), and ran through at 51 steps a cycle, at a tighter truncation tolerance (trtol = 1)
or at first order. So every run of the loop bench that stops with "Timestep too small" is
run once more at one step a cycle more, which moves the time grid, and the bench prints
that it did (benches/loop.tcl, run_with_retry). In the CI run of signoff that the README names, the ff closed loop stopped at 35.5 ns and
its second run at 51 steps a cycle ran through (locked); signoff takes a bench whose output
reports a stopped simulation as giving no value, so the ff figures of bench loop stand in
signoff/pending with that reason until the first run at ff runs clear.
