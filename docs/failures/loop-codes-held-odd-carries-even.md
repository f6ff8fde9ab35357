# The odd code carried the even loop's dither

**Seen.** The loop bench run by hand at 100 time steps a cycle at tt (`tclsh benches/loop.tcl
loop -corner tt -steps 100 -dir DIR`, DIR a scratch folder outside the repository, schematic,
not kept; recorded with commit 95dd8a4) locked at the 26th CLK8
edge, held LOCK, kept both loss-of-lock bits and the error low, and still printed locked = 0,
from codes_held = 0. In the window the even position dithered 79/80 (mean 79.45) and the odd
one 137 to 139 (mean 137.91); after the step the odd position read 140 for two edges, 2.09
steps from its mean, past the check's 2.

**Cause.** The check held P_E and P_O each within 2 steps of its own mean. The controller
applies every move of P_E to P_O as well, and the duty loop trims only their difference
(rtl/tadlo_ctrl.sv, state ODD), so P_O is P_E plus the odd loop's own state: its excursions
add the even loop's dither (here 79/80) to the odd loop's (the difference P_O - P_E read 58
to 60, mean 58.45). Two loops each within a step of their dither gave P_O a swing of up to
two steps, at a mean that need not be a whole number. The check judged the sum against a
band meant for one loop.

**Fix.** tadlo.measure's codes_within judges each loop's own state: P_E, and the difference
P_O - P_E, each within 2 steps of its mean over the window, from the window to the end
(tests/test_measure.py, test_codes_within_judges_each_loops_state: a P_O swing of 2.67 steps
made of two in-band dithers passes; a drift of 3 steps of either loop, either sign, fails).
The bench prints dither_diff beside dither_even and dither_odd. The same waveforms,
measured again with it: locked = 1, every other figure the same.
