# Register paths missed setup on the controller with tadlo_codes

**Seen.** `signoff sim signoff/tadlo.toml flow` on the controller with its code registers in
tadlo_codes (run folder build/signoff/tadlo.sim.flow/spec/flow/tt, commit ff9b6f7; layout:
the routed design with its extracted parasitics): clock_mhz 600.24, setup_slack_ns -0.0742,
hold_slack_ns +0.0171, route_violations 0, power_mw 0.579, cell_area_um2 384.05 (285.07 on
the controller before it). Besides the outputs ("Setup missed on the outputs held to the
even cadence's arrival"), register paths miss at the slow corner: the worst, -74.2 ps, runs
from s[57] (the state register) to u_code_o.f[4] (the odd line's code register), 1.69 ns of
cells (half adders, the clamp's OA21 chains, the decoder's OR trees, the code register's
hold mux). The floorplan's repair started from -207 ps.

**Not the outputs' constraint.** The same RTL through the same flow with the outputs at the
earlier 20% of the period (a scratch copy of the project at ff9b6f7 with that SDC,
`tclsh benches/flow.tcl -dir build/run/ref_run`, by hand; the flow's own final metrics,
6_report.json, since flow/report.tcl reads pd_s1's finder from the current SDC): worst
setup slack -44.9 ps at the slow corner, on register paths; hold +18.3 ps; 0 route
violations; 377.2 um2. So the register paths miss with either output constraint (by 45 and
74 ps in these two runs; the output constraint's 83 unrepairable endpoints share the
repair's effort).

**Cause.** The logic's next state, from the registers through the odd line's move, its clamp
and the decoder into tadlo_codes's registers, is longer than a CLK8 period at the slow
corner with the 5% derate.

**Fix.** In the RTL, with the behaviour kept (bench logic, the sweep and every case, as
before; `tclsh benches/logic.tcl -dir build/run/logic`: failures = 0,
reset_unknown_outputs = 0, the same lock figures). Three things lay on the path after the
decisions: the even move's effect after its clamp (a subtraction, clampp(P_E + d) - P_E), the
odd line's sum P_O + d + that effect, and the clamp of that sum. While the odd loop runs the
even loop is in FINE or TRACK, so the common move is -1, 0 or +1; the controller now forms
P_O + d + e, clamped, with its clip flag, for each odd move d and each e from the registers,
and the decisions only select one. tadlo_codes' boundary flags come from its register pq
alone (pq + 1 and pq - 1, and the low bits' tests on them), so the late p meets only two
equality compares beside the decoder. The decoder was left as it was. On the synthesised
netlist at the slow corner before placement (ideal clock, wire-load estimate after
repair_design; scratch runs of the flow's synthesis), the longest register path went from
1918 ps (u_code_e.pq[0], a copy of P_E, to u_code_o.f[0]) to 981 ps (s[52] to u_code_o.c[11]); the generic cells from 2130
to 2493. Routed: `signoff sim signoff/tadlo.toml flow` at commit faf7ca6 (same run folder;
layout): the worst register path has +363.5 ps at the slow corner (s[52] to u_code_o.c[16],
1348.6 ps from the clk8 port); setup_slack_ns +0.0726 (an output, ce[20]), hold_slack_ns
+0.018, route_violations 0, cell_area_um2 390.28.
