# Loop bench: the calibration staircase stopped at tt and at ff

**Seen.** The loop bench's calibration of the analog top by a staircase (benches/lib/calib.tcl,
one transient of the whole top with a stepper in d_cosim at a 1 ps output delay, the loop
deck's stated pin load on CKP and CKN) did not run to its end in either of two runs by hand
(`tclsh benches/loop.tcl loop -corner tt|ff -dir DIR`, DIR a scratch folder outside the repository,
not kept; recorded with commit ed390ee):
- at ff it stopped with "Timestep too small" at 2.788 ns, after ngspice had warned of a
  singular matrix at the odd line's coarse section (node xdut.xlo.xc.nmcm_0#di), at ckp and
  at the receiver (xdut.xrcv.nmp2#di);
- at tt it ran to 7.81 ns and ended with "Error: time reversal (7.81e-09 -> 7.8086e-09) in
  Icarus Shim VPI!": the analog side stepped back behind a time that the stepper in d_cosim
  had already reached (exit status 0; the bench's log check caught it);
- the detector benches that the calibration runs beside it stopped at once: benches/dd_offset.tcl
  has no -nominal-only option yet.

**Cause.** Not found here. The closed-loop decks run the same analog top with the
controller's d_cosim at ngspice's default output delay and did not show either stop at tt in
10 ns (an earlier run by hand in a scratch folder, not kept); the stepper changes the codes 1 ps after a line's output
edge, which puts a code change and the edge that it must miss within one time step.

**Fix.** Open. The closed-loop runs by hand recorded with this note took their lock positions by -lock from
the per-position calibration of the bench before the staircase (tt: 77 and 137, with the
stated pin load; ff: 139 and 210, without it), so that their figures do not wait for it; the
model's comparisons (settle_model_error_pct, acquire_model_error_pct) need the staircase and
were not computed in them.
