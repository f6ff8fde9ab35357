# Setup missed after the synchronisers came in

**Seen.** `signoff sim signoff/tadlo.toml flow` on the first RTL with the synchronisers, the
sequencer and the error (run folder build/signoff/tadlo.sim.flow/spec/flow/tt, reused by the
next run; its floorplan log copied out before that): the floorplan's timing repair found 95
endpoints with setup violations at the slow corner, worst -106 ps on fo[7] (the odd line's
code), and left -68.6 ps after 50 iterations. The run was stopped at global placement to run
the fixed RTL.

**Cause.** Each of the four candidates (one per value of the synchronised {pd, dd}) computed
its loops' moves after the decision had chosen them: the even move's adder and clamp, the move
left after the clamp, then P_O plus its own move plus that, its clamp, and the decoder, all in
a row before the code registers. The error path made it longer: the odd clamp's compare
decided the error, whose safe code (P = 0) was selected after it.

**Fix.** As the earlier note "Register paths missed setup once pd_late only selected" found
for the same chain: every move the loops can ask for (hold, +1, -1, +16 or +OS, +-HALF step)
is computed from the registers alone (P_E + d clamped, its clip flag, the move left after the
clamp; P_O + d), and a decision only selects one by index. An error found at an edge is
registered (e_pend) and takes the loops to ERROR and the safe code at the next edge; neither
loop decides at two edges in a row, so nothing moves in between.

**After the fix.** `signoff sim signoff/tadlo.toml flow` (same run folder; layout, the routed
design with its extracted parasitics): clock_mhz 600.24, setup_slack_ns +0.0703, hold_slack_ns
+0.0182, route_violations 0, power_mw 0.841, cell_area_um2 434.28. Met, but the detailed router
took 20 min 55 s of the run's 31 (680 violations after its first pass, 145, 116, 11, 5, 0):
the four copies of the next state (3516 generic cells) crowded the core. With the detector
bits leaving flops, the copies no longer buy anything; the next state is now computed once
(1736 generic cells): setup +0.0788 ns, hold +0.0187 ns, 0 route violations, 293.18 um2,
detailed routing 10 min 56 s of the run's 20 (333 violations after its first pass, then 66,
36, 0); rtl/README.md.
