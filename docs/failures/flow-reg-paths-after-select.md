# Register paths missed setup once pd_late only selected

**Seen.** The first restructure for "Setup missed on the paths from pd_late" computed the
controller's whole next state, codes included, once for each value of {pd_late, dd_high}
and selected among the four with the two bits just before the registers, with the moves
and the decoder written as before. OpenSTA on the flow's synthesised netlist (1_2_yosys.v,
slow library corner, the project's SDC, ideal clocks, no wires: a scratch check, not the
bench's figure) gave +0.76 ns on the paths from pd_late but -0.40 ns between registers
(from em to fo[9]); the flow's repair after floorplan still left -0.32 ns.

**Cause.** The flow synthesises with `-noabc`, so the logic is mapped as written. In each
candidate the slowest chain was a register, the loop's decision, P_E + d, its clamp, the
move left after the clamp (a subtraction), P_O + that move + the odd loop's request, its
clamp and the decoder, whose 16 - f and compares with n were mapped as carry chains: 2.0 ns
of cells against 1.62 ns.

**Fix.** The moves are computed from the registers alone (P_E + 0, +1, -1, +16 with the
clamp, its flag and the move left after it; P_O plus each of the odd loop's requests), so
a decision only selects one; and tadlo_dec is written as two-level terms of P's bits (top
end from P[8:4], taps by equality, the mixer thermometer as a compare of {f or 15 - f, odd
segment} with a constant, each compare an AND/OR chain). The precomputed moves alone
brought that scratch check to -0.01 ns between registers; the decoder's form to +0.44 ns.
The decoder was compared with the
previous one on all 512 inputs at NC = 24, 8 and 32 (no difference) and the controller with
the previous RTL as in "Setup missed on the paths from pd_late". The scratch check on the
final netlist: +0.44 ns between registers, +0.78 ns from pd_late, +1.06 ns from dd_high;
2659 mapped cells against 3170 with the moves alone.
The routed design (benches/flow.tcl by hand on this RTL; layout with extracted parasitics)
has +0.2985 ns at the slow corner, its worst path between registers (failure note "Setup
missed on the paths from pd_late" has the whole set of figures).
