# Tadlo's controller logic at 600 MHz on ASAP7. The kit's Liberty is in ps and fF; the
# cells are the kit's low-threshold (_L) flavour (flow/config.mk).
#
# CLK8 is the input clock / 8: 600 MHz at 4.8 GHz input (T = 208.3 ps).
# Inputs:
# - pd_late: the bang-bang detector answers 3 input periods after a code change (the
#   timing that the logic bench's model gives it; its compares follow FB's rising edges,
#   so it has no fixed phase to CLK8): 625 ps after CLK8's edge.
# - dd_high: the duty detector resolves just after CMP rises, at CLK8's edge; force_en,
#   the force positions and rst_n are held: 20% of the period for each.
# Outputs: the codes, PRE, INT, CMP and the flags reach the analog blocks through one kit
# inverter each, given 20% of the period.

current_design tadlo_ctrl

set clk_period 1666.0
create_clock -name clk8 -period $clk_period [get_ports clk8]
set_clock_uncertainty 20 [get_clocks clk8]

set io_delay [expr {0.2 * $clk_period}]
set inputs [delete_from_list [all_inputs] [get_ports clk8]]
set_input_delay  $io_delay -clock clk8 [delete_from_list $inputs [get_ports pd_late]]
set_input_delay  625.0     -clock clk8 [get_ports pd_late]
set_output_delay $io_delay -clock clk8 [all_outputs]
# Every input comes from a kit buffer; every output drives one kit inverter (INVx1)
# with a little wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 1.0 [all_outputs]

# 5% derate on cell and net delays: late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
