# d_cosim's output delay: 1 ns from CLK8 to the codes

**Seen.** The first staircase run of the calibration (benches/lib/calib.tcl, tt, run by hand
in a scratch folder) used the loop deck's d_cosim line as it is, with no `delay` parameter.
PRE, INT and CMP changed 1011 ps after each CLK8 rise (5 input periods at 4.8 GHz), and a
line's codes 1012 ps after the output edge that clocked the stepper. The model had assumed
20 ps for the same path.

**Cause.** `devhelp d_cosim` lists a model parameter `delay`, "output delay time"; left out,
ngspice 45 applies its default, 1 ns, to every output event. The rest of the path (adc
bridge 1 ps, the dac bridge's 10 ps ramp, one kit inverter into the line's code pins) is
about 12 ps.

**Fix.** The staircase's stepper sets `delay=1e-12`, so that a line's codes change within a
few tens of ps of the output edge that moved them. Its CLK8-to-PRE/INT/CMP figure is then
the path without d_cosim's delay; the model's t_cq adds the loop deck's own output delay
(COSIM_DELAY in benches/lib/calib.tcl: the default, 1 ns, while the loop deck's d_cosim
line sets none). A controller's flip-flop answers in tens of ps, not 1 ns, and the
controller's own timing notes assume t_cq well under 6T - D(P) - t_rep; with 1 ns that
bound (1250 ps at 4.8 GHz) fails above about P = 220 at tt. The loop deck's delay is the
loop bench's to set; until it does, the model carries the deck's 1 ns so that it answers
for the deck it is compared with.

# d_cosim: "time reversal in Icarus Shim VPI"

**Seen.** With the stepper's output delay at 1 ps and its inputs filtered through `#1`
assignments (as rtl/tadlo_cosim.sv filters its own), the staircase run printed "Error: time
reversal (2.151e-09->2.149906834e-09) in Icarus Shim VPI!" twice and "XSPICE time is behind
vtime" after each, and the run was counted failed.

**Cause.** A Verilog event scheduled ahead of the input (the 1 ps filter) runs Icarus ahead
of ngspice's time; when ngspice then rejects its time step and goes back, Icarus cannot.

**Fix.** The stepper holds no delay of its own after 2 ps: its inputs are filtered without
delay, and its reset edge comes from an initial block at 1 ps. The error is gone; the
message "XSPICE time is behind vtime" (Icarus 0.3 to 0.5 ps ahead) still comes twice a run
at tt. It is a message, not an error: the positions the stepper held are read back from the
code pins themselves, and tadlo.loopcal checks every code and every edge.

# d_cosim: an output event inside the step of its input

**Seen.** The staircase at ff with the stepper's output delay at 1 ps stopped 4.454 ns into
the run, 2.2 ps after a CLK8 rise, with "Timestep too small" (time step 5e-24 s) after
"singular matrix: check node n.xdut.xle.xc.nmcm_0#di" six times (the inner drain of the
first gate-capacitor device of the even line's coarse section, whose drain, source and
body sit on VSS). The runs at tt and ss ran through, each with two "XSPICE time is behind
vtime" messages.

**Cause.** The adc bridge finds a crossing at the end of the time step (4.17 ps) that holds
it; with 1 ps of bridge delay and 1 ps of d_cosim delay, the output event falls at a time
that can lie inside that step, behind the analog solution, and the dac bridge's ramp then
starts in the past. ngspice cut the step to nothing there; the singular node is where the
matrix gave out at that step, not a fault of the cell.

**Fix.** The stepper's output delay is 10 ps, more than one time step, so every output event
lies ahead of the step in which its input crossing was found. The codes still change about
22 ps after a line's output edge, far ahead of the next edge's selection; the model's t_cq
takes the loop deck's own delay in place of the stepper's (COSIM_DELAY - STAIR_COSIM_DELAY).
