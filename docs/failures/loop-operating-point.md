# Loop bench: the operating point that would not converge

**Seen.** With the KLU solver, five of seven open-loop calibration runs of the whole
transistor top stopped at the start: "Transient op failed, timestep too small; trouble
with node ckp". The same decks had converged with the default solver, after 84 s of gmin
stepping.

**Cause.** The top holds cross-coupled latches (dividers, sense amplifiers, SR latches)
whose DC solution is not unique; gmin and source stepping found one with one solver and
not with the other.

**Fix.** The bench no longer asks for an operating point. Its supplies ramp from 0 to vdd
in 100 ps and the transient starts from all nodes at 0 (`uic`), with the power-on reset
held low, as a chip powers up. The input pins ramp with the supply. The start then costs
no gmin stepping at all.
