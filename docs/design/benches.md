# The sign-off benches

Both are command benches of `signoff/tadlo.toml`, Tcl scripts that write plain ngspice
decks into their run folder (`$SIGNOFF_DIR`), include `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` there, and print their figures as `name = value`. By hand, with
`-corner NAME`, they make the same header from the locked limits file and the netlists
from build/netlist (benches/lib/circuit.tcl). Every run length is a count of cycles.

## loop (benches/loop.tcl)
1. **Calibration.** Seven open-loop runs of the whole analog top (positions 0, 64, ... 368),
   codes held by DC sources through the same kit inverters as the logic's, 16 input cycles
   each at 100 steps a cycle, measure the delay D(P) from the input's rising crossing to
   FB's rising edge (modulo the input period; tadlo.loopcal). The even lock position
   solves D(P_E) = N T for the smallest whole N; the odd one D(P_O) = D(P_E) + T/2. Two
   more runs at the estimates refine them.
2. **Closed loop.** The whole top with the controller in ngspice's d_cosim (Icarus),
   4.8 GHz, 20% input duty, full-swing input edges of 15 ps through 100 ohm, both lines
   preset three fine steps above their lock positions through the controller's force
   path. The supplies ramp up from 0 in 100 ps with the power-on reset low; the input
   steps 20 ps later after 24 controller cycles; the run ends 32 controller cycles after
   the step. Steps: 50 an input cycle, 200 in the 4 controller cycles before the step
   (the corners of a dummy source force them), where duty, phase error, jitter and power
   are measured with both loops locked.
3. **Figures** (tadlo.measure): locked (lock flag set before the step and held, and the
   phase error settled again), duty_pct, phase_error_ps (magnitude of the mean), jitter_pp_ps
   (the larger of the rising and falling edges' peak-to-peak offsets from the input's
   rising crossings), power_mw (analog supply only; the logic's bridge inverters have a
   supply of their own), settle_ns (from the step until the phase error, averaged over each
   controller cycle, stays within 2 ps of its final value for at least 8 controller
   cycles), and transistors (counted through the hierarchy of the analog top).

Integration: Gear, KLU, rshunt = 1 Tohm (docs/failures: loop-trap-timestep,
loop-simulation-cost, loop-operating-point).

## line (benches/line.tcl)
One run for each position (by default the bottom and top, 0 and 368): the line with its
codes held by DC sources through kit inverters, driven by a kit inverter from a 500 MHz
clock with 15 ps edges through 100 ohm, loaded by a copy of the XOR's input. The delay is
measured at rising and falling edges after power-up has settled; span_ps is the top less
the bottom, the smaller of the two edges. With `-positions` it writes delays.csv for the
delay-per-code plot (`make plots`).
