# The cosim deck crawled at the ff corner

**Seen.** The first version of `benches/cells/cosim_tb.sp` ran in about 2 minutes at tt and
ss, but at ff it had reached only 6.7 ns of 51 ns after about 8 minutes. Short runs to
3.6 ns showed where: the 20 ps edge of the pd_late source at 3.33 ns took 7,158 time steps
at ff (51 at tt), cycling through steps of 1.2, 2.4 and 4.8 fs, while the supply current of
the idle kit inverters jumped between two values on alternate steps. The same deck without
the kit inverters took 51 steps at ff. A 10 times slower input RC, equal adc_bridge
thresholds and abstol = 1e-10 changed nothing. Damping the trapezoidal rule (xmu = 0.4) or
Gear integration got past that edge at ff but crawled in the same way at tt, at the
detector edge at 20.0 ns.

**Cause.** Every pd_late and dd_high edge had been placed half a CLK8 period before the edge
that reads it, which is exactly CLK8's falling edge; the source corners, written to 0.1 ps,
sat within a femtosecond of the clock source's own corners. Two analog ramps and two bridge
crossings at nearly the same instant, beside the stiff parasitic nodes of the kit inverters'
netlist (resistors of 0.03 to 20 ohm with caps of a few aF) and with XSPICE's trtol of 1,
left the step controller unable to grow the step for the whole ramp. The exact mechanism
inside ngspice was not traced further.

**Fix.** The detector sources now change 0.3 CLK8 periods before the reading edge, 0.33 ns
away from any clock edge, and the deck stays on plain trapezoidal integration
(`method=trap`): 180 s at tt, 207 s at ss, 213 s at ff, all checks passing. A deck that puts
source edges on the clock's edges beside kit cells (the closed loop's deck behind its logic
inverters) may meet the same crawl.
