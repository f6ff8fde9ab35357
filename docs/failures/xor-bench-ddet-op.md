# xor bench: no operating point with nine duty detectors held in their integrating phase

**Seen.** The xor cell bench with the duty detector added on every lane's CKOUT (nine
copies of ddet, PRE, INT and CMP each from one kit inverter, INT held high), run by
`tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/xor_tb_tt benches/cells/xor_tb.sp`
on 20 December 2026: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the run stopped with "Timestep too small; initial timepoint: trouble with node
xipre.n_m0_d" (an inner node of the kit inverter that drives PRE). The output buffer's bench,
with one such detector, found its operating point.

**Cause.** With INT high and PRE low, the integrator's tail is on and the capacitors CA and
CB are joined to it only through switches whose gates follow CK; at DC the capacitor nodes
and the comparator's inner nodes have no defined level in some of the nine copies, which
the model cards, with no fringe or overlap capacitance and no leakage to speak of, leave
nearly floating.

**Fix.** The benches hold the detector in its precharge phase (PRE high, INT and CMP low),
the state from which the duty detector's own benches start: CA and CB are held at VSS. The
load that CK sees is its inverter and its transmission gate into two inverters, the same in
every phase. The operating point was then found at every corner.
