# A gate between the clock domains on the clears

**Seen.** While the rule of tadlo.cdc's crossing check (no logic between the domains) was
being set down, the first draft of the clears in rtl/tadlo_regs.sv (never committed) was read
to break it: the CLK8 flops of the six clears (clr8) were written "chold while the
synchronised request creq_s[1] is high, else 0", a gate of chold and creq_s[1] in front of
each flop (not synthesised in that form).

**Cause.** The gate's other input is synchronous to CLK8 and chold is held still through the
handshake, so no wrong value would have been loaded; but a crossing through a gate is not a
structure a check (or a reader) can tell from a real bug, and a later edit that lets chold
change while the request is high would turn it into one.

**Fix.** hold8 captures chold at the round's first CLK8 edge with an enable and no logic on
its D (a qualified capture), and the clears are clr8 = hold8 while cact (the round's marker)
is high, both on the CLK8 side. The check now finds every crossing of tadlo_logic a
two-flop synchroniser's first flop or a capture (bench logic, "yosys netlist of tadlo_logic").
