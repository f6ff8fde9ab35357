# Setup missed on the paths from pd_late

**Seen.** `signoff sim signoff/tadlo.toml flow` (run folder build/signoff/tadlo.sim.flow/spec/
flow/tt; the RTL as committed, before the odd search's bisection) closes every check but one
at 600 MHz: setup slack -0.352 ns at the slow library corner (SS, 0.63 V, 100 C, 5% derate),
+0.316 ns at the fast one; hold +0.019 ns; no route violation. The worst path starts at
pd_late (arriving 625 ps after CLK8's edge) and ends at a code register (fo[4]): 1.45 ns of
logic after the input, against 1.10 ns left in the period. The worst path between registers
has +0.091 ns.

Runs made while setting the flow up (scratch folders, not kept), each the whole flow on the
same RTL: with the kit's regular-threshold cells and 20% of the period for pd_late, setup
-0.545 ns (between registers -0.413 ns); with the low-threshold cells and 20% for pd_late,
-0.085 ns. The bench now uses the low-threshold cells, the flavour of the rest of Tadlo, and
the 625 ps arrival that the logic bench's model gives the phase detector (3 input periods
after a code change).

**Cause.** pd_late enters at the start of the next-state logic: the vote counter's compare,
the move of P_E and its clamp, that move applied to P_O with its clamp, then the decoder,
all before the code registers (the codes are decoded from the next position so that they
change once, with no added cycle). The whole chain follows an input that arrives late in
the period.

**Fix.** The first of the two ways considered: the controller computes its whole next
state, codes included, from the registers alone for each of the four values of {pd_late,
dd_high}, and the two bits only select one of the four just before the registers (header of
tadlo_ctrl, "Structure for timing"). No synchroniser, so no added latency. Doing only that
made the paths between registers miss instead (failure note "Register paths missed setup
once pd_late only selected"); the moves are therefore computed from the registers too, and
the decoder is written as two-level terms.

Behaviour: compared with a copy of the previous RTL in Icarus, every output at every CLK8
edge (sampled just after the edge and just before the next), seeded random pd_late and
dd_high (loop models with noise and drift, random runs, held values), normal and force
flows, random presets (some above the top end), asynchronous resets at random instants and
force_en changed within some runs: 1,600 runs of 600 edges (seeds 21, 22, 31, 32 at the
default parameters; 23 at OS = 16; 24 at NC = 8, KE = 3, KO = 1, OS = 16, LR = 8), no
difference and no unknown output. Three deliberate changes to the new RTL (a +15 coarse
step, the two select bits swapped, sat_o judged on one move only) each gave differences
within 20 runs. The logic bench: 52 passed, 0 failed.

Timing: benches/flow.tcl run by hand on this RTL (a scratch copy of the project, same
flow/ files; layout: the routed design with its extracted parasitics): clock_mhz 600.24,
setup_slack_ns +0.2985 (slow corner, between registers, to fo[6]; fast +0.868),
hold_slack_ns +0.0185 (fast; slow +0.057), route_violations 0, power_mw 0.981 (typical,
vectorless), cell_area_um2 327.4. OpenSTA on the same design and parasitics at the slow
corner: +0.71 ns on the paths from pd_late, +1.02 ns from dd_high. The area is 1.57 times
that of the previous RTL (208.1 um2 in a scratch run, "rtl: the controller logic").
