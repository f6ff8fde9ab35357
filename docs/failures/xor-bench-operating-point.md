# xor bench: the operating point needed source stepping

Seen: `benches/cells/xor_tb.sp` with its seven lanes (main, four lags, two driver
strengths) and the replica printed its figures at tt, but the log showed "Dynamic gmin
stepping failed" and "True gmin stepping failed" before source stepping converged. The
deck runner counts such a log as a failure. The same happened in some sizing runs of a
single lane.

Cause: Newton's method, started from ngspice's default guess, did not converge. The
singular-matrix warnings named internal nodes of the buffers' 32- and 40-fin devices.
Nothing in the bench set the start state of the static, high-gain chains.

Fix: a `.nodeset` of the start state (A high, B low) on every lane's inputs, XOR output,
complements and buffer stages, and on the replica's nodes, plus `itl1=500`. The operating
point now converges directly at tt, ss and ff, with no gmin or source stepping. obuf_tb has
the same nodesets.
