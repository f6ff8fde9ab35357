# logic: bench logic's least-step line kept the odd line at its own steps

**Seen.** After the model's parameter file gained the odd line's own measured table, bench
logic (`tclsh benches/logic.tcl -dir build/run/logic0`, commit 85f40d1; model) failed "lock from
reset 4.8 GHz 20%, line step 0.94 ps (the span row's least): within 600 / 400": even 275 input
cycles, the odd loop never locked (error 2).

**Cause.** tadlo.logicbench's least_step_params scaled only the even line's table to the least
mean step; the odd line kept its tt table (about 1.74 ps a step), so with P_O := P_E at the
transfer the odd line stood far longer than the even one and the duty search read high from
its first decision, was never armed and climbed to the top end.

**Fix.** least_step_params scales each line's table about its own P = 0 delay to the same
least mean step (the lines are the same circuit). The case passes: even 275, odd 304 input
cycles.
