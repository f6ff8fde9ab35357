# Tadlo's controller logic at 600 MHz on ASAP7. The kit's Liberty is in ps and fF; the
# cells are the kit's low-threshold (_L) flavour (flow/config.mk).
#
# CLK8 is the input clock / 8: 600 MHz at 4.8 GHz input (T = 208.3 ps, 8T = 1666.7 ps).
# Fixed delays below: the loop bench's calibration at P = 0 (benches/loop.tcl model -corner C
# -cal-only 1, its first run's fixed delays; schematic): t_rd (receiver + divide-by-2) and
# t_div4 (E to CLK8) are 50.8 and 44.8 ps at tt, 66.6 and 59.4 ps at ss.
#
# Inputs:
# - pd_late: the phase detector's latch changes after FB's rising edges, every 2T, and FB's
#   phase to CLK8 follows the code: during the searches any phase in the period is met, and
#   at 4.8 GHz lock the compare falls t_rd + t_div4 (95.6 ps at tt, 126.0 ps at ss) before
#   CLK8's edge, with later compares 2T (416.7 ps) apart before it. So its input delay spans
#   the whole period: min 0, max 1666 ps. Its only load is pd_s1, the first flop of its
#   two-flop synchroniser (tadlo_ctrl's header), which may go metastable and has a whole
#   period to resolve before pd_s2 reads it: the path is not timed (false path).
# - dd_high: the duty detector changes only just after CMP rises (CLK8's rising edge plus
#   the CMP register's output path) and holds through the next PRE and INT (the detector's
#   page); dd_s1 samples it at CLK8's falling edge, half a period after CMP rose. Max 500 ps:
#   the 333 ps that the output constraint below allows CMP to reach the detector, plus 164 ps
#   from CMP to HIGH, the slowest figure measured (ss, on an earlier comparator, whose answer
#   near balance is slower still: the synchroniser's reason). Min 20 ps: HIGH never changes
#   before CMP has risen. Timed: setup against the falling edge, 833 ps after the launch.
# - en, lol_clr: from a register block on its own bus clock: asynchronous, each into the
#   first flop of a two-flop synchroniser; not timed (false path).
# - force_en, force_pos_e, force_pos_o: static configuration (read at the edge that leaves
#   RESET, two synchronised CLK8 edges after en rises), and rst_n (released while CLK8 is
#   stopped, since it also resets the dividers): 20% of the period, as a margin.
# Outputs: the codes, PRE, INT, CMP and the flags reach the analog blocks through one kit
# inverter each, given 20% of the period.

current_design tadlo_ctrl

set clk_period 1666.0
create_clock -name clk8 -period $clk_period [get_ports clk8]
set_clock_uncertainty 20 [get_clocks clk8]

set io_delay [expr {0.2 * $clk_period}]
set inputs [delete_from_list [all_inputs] [get_ports clk8]]
set static [delete_from_list $inputs [get_ports {pd_late dd_high en lol_clr}]]
set_input_delay  $io_delay -clock clk8 $static
set_input_delay  -max $clk_period -clock clk8 [get_ports pd_late]
set_input_delay  -min 0.0         -clock clk8 [get_ports pd_late]
set_input_delay  -max 500.0       -clock clk8 [get_ports dd_high]
set_input_delay  -min 20.0        -clock clk8 [get_ports dd_high]
set_input_delay  -max $clk_period -clock clk8 [get_ports {en lol_clr}]
set_input_delay  -min 0.0         -clock clk8 [get_ports {en lol_clr}]
set_false_path -from [get_ports {pd_late en lol_clr}]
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
