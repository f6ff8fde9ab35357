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
# - dd_high: the duty detector changes only just after CMP rises and holds through the next
#   PRE and INT (the duty detector's page, "What it does"); dd_s1 samples it at CLK8's
#   falling edge, half a period after CMP rose. Both figures count from the same clock
#   arrival as the outputs below (pd_s1's clock pin), since CMP's own constraint does:
#   max: CMP's latest arrival, t_out = 56 ps (the output constraint's, below), plus the
#   slowest CMP-to-HIGH of the detector's cell bench, 120 ps (ss, HIGH rising, a 5% duty
#   input: the duty detector's page, "Measured figures (schematic)"): 176 ps. Nearer balance the comparator is slower
#   (about 200 ps, the same page), which the synchroniser's half period covers.
#   min: CMP's earliest arrival, 0 ps (CMP leaves its register after the edge; the flow
#   prints CMP's earliest arrival and pd_s1's clock latency), plus the fastest CMP-to-HIGH
#   of that bench, 78 ps (tt, HIGH falling): 78 ps. Timed: setup against the falling edge,
#   833 ps after the launch; the hold check, against the falling edge before the launch, is
#   met by most of a period whatever the min.
# - en and the clears (lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr): from a register
#   block on its own bus clock: asynchronous, each into the first flop of a two-flop
#   synchroniser; not timed (false path).
# - force_en, force_pos_e, force_pos_o: static configuration (read at the edge that leaves
#   RESET, two synchronised CLK8 edges after en rises), and rst_n (into the reset
#   synchroniser's two flops alone; released while CLK8 is stopped, since it also resets the
#   dividers): 20% of the period, as a margin.
# Outputs: the codes, PRE, INT, CMP and the flags reach the analog blocks through one kit
# inverter each (INVx1_ASAP7_75t_L). The codes and PRE / INT / CMP are held to the arrival
# the decision cadence needs (below); the flags (state, lock*, lol*, sat*, err*, pos_*, the
# sticky ones included) are read only by a register block on its own bus clock and keep
# 20% of the period.
#
# The required arrival t_req of the codes and PRE / INT / CMP. Its bound is the even loop's
# cadence at the slow corner, the worst (the controller's header, "synchronisers", and the
# margins table of "Synchronisers and the decision cadence" in the logic's README): a move
# at edge k must reach the line before the input edge that the sample at k + 1 reads
# enters it, D(368) + t_rep + t_cq < 6T, with D(368) = 1091 ps and t_rep = 62 ps at ss (the
# loop calibration's figures, schematic): t_cq < 1250 - 1091 - 62 = 97 ps (the table's
# 77 ps margin over its t_cq of 20 ps). t_cq runs to the line's code input, so the kit
# inverter between the port and the line comes off: 16 ps (INVx1_ASAP7_75t_L at SS in the
# kit's Liberty, rising, a 20 ps input edge into 1.44 fF; 13.6 ps falling). t_req = 97 - 16
# = 81 ps. The odd loop's cadence (493 ps of margin at ss) and CMP's (HIGH answers within
# half a period, dd_high above) bind less; PRE / INT / CMP get the same t_req.
#
# Where it counts from. The arrival at the ports is OpenSTA's with the propagated clock:
# CLK8's edge at the clk8 port, the logic's own clock tree, the register's clock to output
# and the wire. The sample at k + 1 is taken by pd_s1 (the flip-flop that pd_late feeds),
# at CLK8's edge plus that same tree's delay to pd_s1's clock pin: a code that leaves late
# because the tree is slow is sampled against just as late. So the requirement is the
# ports' arrival less pd_s1's clock arrival, and the output delay takes pd_s1's clock pin as
# its reference (-reference_pin, found from pd_late's net so that no register name is
# written here). The same holds for PRE / INT / CMP against dd_s1 and the odd loop's
# registers, all on one tree. The flow prints both the arrivals from the clk8 port and
# pd_s1's clock latency.
#
# The sample's own side. pd_s1 holds the compare that is on its D pin a setup time before its
# clock, and the compare reaches D through pd_late's port and wire: a compare that arrives
# later is missed and the one before it, older, is read. So t_pd_in = pd_s1's setup time at
# the slow corner (21 ps for the kit's DFFASRHQNx1_ASAP7_75t_L as the flow times it) plus
# pd_late's wire (3 ps): 25 ps, and the ports' required arrival after pd_s1's clock is
# t_out = t_req - t_pd_in = 56 ps.
#
# Written as set_output_delay -max (period - t_out) against that reference: the ports stay
# ordinary endpoints of CLK8, which the flow's timing repair works on, and the check is
# arrival + 1610 ps <= 1666 ps + pd_s1's clock arrival - the clock's 20 ps uncertainty, i.e.
# at most 36 ps after pd_s1's clock: the uncertainty is kept, a margin for CLK8's jitter
# over the 8T from a move to the sample after it, which the cadence's figures leave out.
# No minimum: nothing on the analog side samples these outputs, and the input edge that a
# move could disturb is compared at least D(0) + t_rep (over 170 ps) after the move, well
# after the sample at k.

current_design tadlo_ctrl

set clk_period 1666.0
create_clock -name clk8 -period $clk_period [get_ports clk8]
set_clock_uncertainty 20 [get_clocks clk8]

set io_delay [expr {0.2 * $clk_period}]
set inputs [delete_from_list [all_inputs] [get_ports clk8]]
set async [get_ports {en lol_e_clr lol_o_clr sat_e_clr sat_o_clr err_clr}]
set static [delete_from_list [delete_from_list $inputs [get_ports {pd_late dd_high}]] $async]
set_input_delay  $io_delay -clock clk8 $static
set_input_delay  -max $clk_period -clock clk8 [get_ports pd_late]
set_input_delay  -min 0.0         -clock clk8 [get_ports pd_late]
set_input_delay  -max $clk_period -clock clk8 $async
set_input_delay  -min 0.0         -clock clk8 $async
set_false_path -from [get_ports pd_late]
set_false_path -from $async

# pd_s1: the first flip-flop on pd_late's net (through any buffers); its clock pin is the
# reference of the timed outputs and of dd_high.
proc first_flop_pins {net} {
    set out {}
    foreach l [get_pins -quiet -of_objects $net -filter "direction==input"] {
        set c [get_cells -of_objects $l]
        if {[llength [get_pins -quiet [get_full_name $c]/CLK]]} {
            lappend out $l
        } else {
            foreach o [get_pins -of_objects $c -filter "direction==output"] {
                set out [concat $out [first_flop_pins [get_nets -of_objects $o]]]
            }
        }
    }
    return $out
}
set pd_s1_d [first_flop_pins [get_nets pd_late]]
if {[llength $pd_s1_d] != 1} {
    error "constraint.sdc: pd_late must feed one flip-flop (pd_s1), found [llength $pd_s1_d]"
}
set pd_s1_ck [get_pins [get_full_name [get_cells -of_objects $pd_s1_d]]/CLK]

# The required arrival (ps; the header) and the duty detector's CMP-to-HIGH.
set t_req 81.0              ;# at the ports, after the sample's clock, from the even cadence
set t_pd_in 25.0            ;# pd_s1's setup time and pd_late's wire
set t_out [expr {$t_req - $t_pd_in}]
set cmp_to_high_max 120.0   ;# ss, the duty detector's cell bench
set cmp_to_high_min 78.0    ;# tt, the same bench
set cmp_min 0.0             ;# CMP's earliest arrival
set_input_delay -max [expr {$t_out + $cmp_to_high_max}] -clock clk8 -reference_pin $pd_s1_ck \
    [get_ports dd_high]
set_input_delay -min [expr {$cmp_min + $cmp_to_high_min}] -clock clk8 -reference_pin $pd_s1_ck \
    [get_ports dd_high]

set timed_out [get_ports {ce[*] fe[*] co[*] fo[*] pre intg cmp}]
set flags [delete_from_list [all_outputs] $timed_out]
set_output_delay -max [expr {$clk_period - $t_out}] -clock clk8 -reference_pin $pd_s1_ck $timed_out
set_output_delay $io_delay -clock clk8 $flags
# Every input comes from a kit buffer; every output drives one kit inverter (INVx1)
# with a little wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 1.0 [all_outputs]

# 5% derate on cell and net delays: late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
