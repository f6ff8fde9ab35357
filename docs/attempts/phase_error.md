# Attempts at the row phase_error (static phase error, 8 ps or less)

## 1. First closed loop at tt (build/run/loopdev_tt6, schematic)
The replica is copies of xor (B tied to VDD) and obuf into 20 fF x cfac. Measured by
tadlo.measure over the 6 controller cycles before the step at 200 steps a cycle:
-16.6 ps (the output leads). The same run at 50 steps a cycle reads about -10 ps, and the
window's figure is confounded by the change of step (docs/failures:
loop-step-size-phase). Cause left: the phase detector resolves the input some ps after
FB's crossing (its sampling point), so locking FB to the input leaves CKOUT early by that
much plus the replica's mismatch. Next: a replica shorter by that sampling delay, and a
measured window in which the loop has re-settled.

## 2. A phase detector that decides at FB's crossing (runs by hand in build/run/j_* of a copy of the tree outside the repository, schematic, not kept; recorded with commit 1e78afe)
The phase detector with clocked switches above a 32-fin input pair (threshold -0.58 ps at
tt in bench pd_offset), junction areas on every device, one step count (50 a cycle) all
through the run. `tclsh benches/loop.tcl loop -corner C` at tt and ss: locked (locked = 1),
the output leading by 10.6 ps at tt and 14.4 ps at ss; the ff run was stopped at 52 ns of
its 64 to free a core, with no figure. An open-loop deck at tt then showed the replica 6.9 ps slower than the output's
path from DE: the bench had no 20 fF on CKOUT (docs/failures/loop-output-load-missing.md).
Next: the same runs with the output loaded.

## 3. The output loaded with its 20 fF (runs by hand in build/exp/f_tt, f_ss and, in a copy of the tree outside the repository, build/run/d_tt, schematic, not kept; recorded with commit c7964aa)
The same design with the bench's missing 20 fF on CKOUT. `tclsh benches/loop.tcl loop
-corner C`: the output led by 4.48 ps at tt and 5.16 ps at ss (limit 8), locked at both; with
the 96-transistor duty detector at tt, 4.52 ps. The remainder is the phase detector's
threshold (-0.6 ps at tt in bench pd_offset) and what the replica's load, 20 fF x cfac, and
its phase-detector input differ from the output's 20 fF and duty-detector input. The row's
figures at every corner are those of the signoff run that the README names.
