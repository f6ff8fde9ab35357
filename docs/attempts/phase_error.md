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
