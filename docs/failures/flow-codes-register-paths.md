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

**Fix.** Open: it is the RTL's (as "Register paths missed setup once pd_late only selected"
found for the earlier chain: moves computed from the registers alone, the decoder in
two-level terms). The flow's settings were left as they were.
