# Tadlo's logic (tadlo_logic: the controller on CLK8 and its register block, an APB3 slave on
# PCLK) on ASAP7. The kit's Liberty is in ps and fF; the cells are the kit's low-threshold
# (_L) flavour (flow/config.mk).
#
# Clocks. CLK8 is the input clock / 8: 600 MHz at 4.8 GHz input (T = 208.3 ps, 8T = 1666.7
# ps). PCLK, the bus's own clock: 100 MHz, 10 ns (the register page, "The bus"). FB, the
# clock of the phase detector that drives pd_late: its rising edges every 2T, 416.7 ps at 4.8
# GHz (below), a virtual clock here. The three are not related (the register block's header
# lists its crossings, each a handshake or a level between flops of the two domains; pd_late
# enters its own synchroniser). FB is an asynchronous clock group of its own, so its one path,
# pd_late to pd_s1, is not timed. CLK8 and PCLK are one group, and every path between them is
# a crossing with its own bound (below, "Crossings"), so that each is timed against its
# figure and none against a clock edge; every register still has its clock's checks.
# Fixed delays below: bench model's calibration of the line of 28 taps (its tables
# tests/cases/model_tt.txt and model_ss.txt, from the runs `signoff sim signoff/tadlo.toml
# model --corner C --out build/signoff/model2_C` at commit 8b0fd0e; schematic): t_rd
# (receiver + divide-by-2) and t_div4 (E to CLK8) are 51.0 and 56.7 ps at tt, 66.5 and 75.8
# ps at ss.
#
# Inputs:
# - pd_late: the phase detector's latch changes after FB's rising edges, every 2T, and FB's
#   phase to CLK8 follows the code: during the searches any phase in the period is met, and
#   at 4.8 GHz lock the compare falls t_rd + t_div4 (107.8 ps at tt, 142.3 ps at ss) before
#   CLK8's edge, with later compares 2T (416.7 ps) apart before it. So it is launched by FB,
#   a clock of its own (virtual, 2T), asynchronous to CLK8; its delay after FB's edge is the
#   detector's decision time, FB's crossing to LATE's (the phase detector's page, "Decision
#   time", schematic): at most 86 ps over every run at ss; 17.5 ps at ff (LATE rising, a
#   compare 20 ps from the input's crossing), the fastest figure the page gives, as the
#   earliest. The clock groups leave its path to pd_s1 untimed. Its only load is pd_s1, the first flop of its two-flop synchroniser
#   (tadlo_ctrl's header), which may go metastable and has a whole period to resolve before
#   pd_s2 reads it.
# - dd_high: the duty detector changes only after its compare, which starts at its own
#   retimed INT's fall, and holds through the next PRE and INT (the duty detector's page,
#   "What it does"); dd_s1 samples it at CLK8's falling edge, half a period after CMP rose.
#   Both figures count from the same clock arrival as the outputs below (pd_s1's clock pin),
#   since the detector's controls' own constraint does:
#   max: INT's and CMP's latest arrival at their ports, t_out_dd (below), the kit inverter to
#   the detector, t_inv, and the detector's bound on CMP-to-HIGH, 1.5 T + 280 ps at CKOUT's
#   50 % duty (the duty detector's page, "What it does": INT's fall waits up to one CKOUT
#   period for the rise that captures it and CKOUT's high half for the fall that launches
#   it, then the compare and the latch; its slowest over every phase of bench dd_offset,
#   1.5 T + 242 ps at ss at 4.8 GHz, "Measured figures (schematic)").
#   min: CMP's earliest arrival, 0 ps (CMP leaves its register after the edge; the flow
#   prints CMP's earliest arrival and pd_s1's clock latency), plus 200 ps, below the fastest
#   CMP-to-HIGH of that bench over its phases, 240 ps (ff, 4.8 GHz), by 40 ps for a phase
#   between the bench's steps of T / 8: 200 ps. Timed: setup against the
#   falling edge, 833 ps after the launch; the hold check, against the falling edge before
#   the launch, is met by most of a period whatever the min.
# - rst_n: the DLL's pin reset, combined with SOFT_RESET into the controller's reset
#   synchroniser (tadlo_logic's header). It is released while CLK8 is stopped (it also resets
#   the dividers), so no CLK8 edge meets its release: 20% of CLK8's period is a margin, not a
#   figure of its source.
# - The bus's inputs (PSEL, PENABLE, PWRITE, PADDR, PWDATA) and PRESETn: launched by the
#   system's APB master from its PCLK flops. No document of the project gives the master's
#   clock-to-output or the bus's wires: the SDC gives them 30% of PCLK's period (3 ns), a
#   budget, and 0 as the earliest (hold against the same edge). PRESETn is released through
#   a reset synchroniser in each domain (the register block's header): into the PCLK one it
#   has this budget; its path into the CLK8 one crosses domains and has a bound of its own
#   ("Crossings", below).
# Outputs: the codes, PRE, INT and CMP reach the analog blocks through one kit inverter each
# (INVx1_ASAP7_75t_L), held to the arrival the decision cadence needs (below). PRDATA,
# PREADY and PSLVERR go to the APB master, which samples them at the PCLK edge that ends the
# access: the master's setup and the bus's wires get 30% of the period (3 ns), a budget as
# above, and no minimum is asked (0). PRDATA and PSLVERR are decoded from the bus's inputs
# in the access cycle (the register block's header), so those paths through the block keep
# the 40% between the two budgets, 4 ns.
#
# The required arrival t_out of the codes and PRE / INT / CMP at their ports, after pd_s1's
# clock (where it counts from: below). A move leaves at CLK8's edge k and reaches the line's
# code input t_arr later (the port's arrival plus the kit inverter, t_inv). The cadence
# ("Synchronisers and the decision cadence" in the logic's README, its margins table) asks,
# with the calibration's figures at ss, the slowest corner (bench model's calibration of the
# line of 28 taps, top P = 432: tests/cases/model_ss.txt, run build/signoff/model2_ss at
# commit 8b0fd0e, schematic; D(P) is the table's whole delay, input to FB, less t_rd and
# t_rep): D(0) = 398.0 - 66.5 - 61.4 = 270.1 ps, D(432) = 1362.2 - 66.5 - 61.4 = 1234.3 ps,
# t_rep = 61.4 ps; 4.8 GHz, T = 208.3 ps:
# - even: a sample at k + 1 must come from an input edge that entered the line after the
#   move. pd_s1 holds the compare that was on its D pin a setup time t_su before its clock
#   (21 ps for the kit's DFFASRHQNx1_ASAP7_75t_L at ss as the flow times it; pd_late's wire,
#   3 ps, with it), compares come every 2T, and the edge behind one entered D(P) + t_rep
#   before it: D(P) + t_rep + t_arr + t_su <= 6T, over the positions P the even loop holds.
#   Its search starts at P = ESTART = 64 and stops at the first rising edge (a 0 -> 1 flip of
#   pd_late), so during the search D(P_E) <= D(64) + T + one coarse step (16 positions, a
#   tap: (1234.3 - 270.1) / 27 = 35.7 ps; D(64) = D(0) + 4 coarse steps = 412.9 ps, the
#   table's own 412.9); the bisection then stays below that. Allowed on top for tracking: one
#   more period (a lock one period later, should the search miss its first flip) and the
#   drift of the loop's path over the operating range (the design page "Drift of the loop's
#   path after lock", schematic). Of its two figures at ss, 74.4 ps at P = 0 and 236.2 ps at
#   the top end, the one at P = 0 bears: the lock holds t_rd + D + t_rep = N T, so when the
#   path speeds up (a lock made at the slowest point) D + t_rep, the sum in the condition,
#   grows only by t_rd's drift, which the path's drift at P = 0 bounds; the top end's is the
#   room above that the line must keep in positions, not a delay of the condition. D_reach =
#   412.9 + 2 x 208.3 + 35.7 + 74.4 = 939.7 ps, and t_arr <= 6T - t_rep - D_reach - t_su =
#   1250 - 61.4 - 939.7 - 24 = 224.9 ps.
#   The fallback: where the search from ESTART would pass the top end it restarts once from
#   P = 0, and its reach is D(0) + 2T + a coarse step + the drift = 270.1 + 416.7 + 35.7 +
#   74.4 = 796.9 ps (t_arr <= 367.7 ps), lower. The climb from ESTART to the top end itself
#   happens only with no rising edge between D(64) and D(432), which at 4.8 GHz (the span,
#   821.4 ps, is nearly four periods) no periodic input gives: only a detector stuck, which
#   ends in the restart or the error. At lower rates the room grows by 4 ps a ps of T (6T
#   against the reach's 2T); at 3.2 GHz 6T = 1875 ps covers even D(432): t_arr <= 1875 -
#   1234.3 - 61.4 - 24 = 555.3 ps. The top of the line at 4.8 GHz (D(432) + t_rep + t_su =
#   1319.7 ps, 69.7 ps over 6T) is otherwise reached only by a forced position.
# - odd: every edge that leaves the odd line inside the next INT entered it after the move,
#   D(432) + t_rep + t_arr < 8T (the odd line may stand anywhere): t_arr < 1666.7 - 1234.3 -
#   61.4 = 371.0 ps.
# - INT and CMP: HIGH reaches dd_s1 a setup time (24 ps at ss) before CLK8's falling edge,
#   833 ps after INT's and CMP's edge: t_arr + 1.5 T + 280 + 24 < 833 less the clock's 20
#   ps uncertainty: t_arr < 196.5 ps (dd_high's input delay below holds the flow to it).
# For the codes the even condition binds: t_arr <= 224.9 ps at the line, t_inv = 16 ps off it
# (the kit's INVx1_ASAP7_75t_L at SS, rising, a 20 ps input edge into 1.44 fF; 13.6 ps
# falling): 208.9 ps at the ports. t_out = 200 ps keeps 8.9 ps of that in hand, and the check
# keeps the clock's 20 ps uncertainty besides (a margin for CLK8's jitter over the 8T from a
# move to the sample after it, which the cadence's figures leave out): the flow holds the
# code ports to 180 ps after pd_s1's clock. For PRE / INT / CMP the detector's condition
# binds: 196.5 - 16 = 180.5 ps at the ports; t_out_dd = 160 ps keeps 20.5 ps of that in
# hand, and the flow holds them to 140 ps after pd_s1's clock (the routed design's
# arrival: "Synchronisers and the decision cadence" in the logic's README, its margins
# table).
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
# Written as set_output_delay -max (period - t_out) against that reference: the ports stay
# ordinary endpoints of CLK8, which the flow's timing repair works on, and the check is
# arrival + 1466 ps <= 1666 ps + pd_s1's clock arrival - the clock's 20 ps uncertainty
# (1506 ps for PRE / INT / CMP, t_out_dd).
# No minimum: nothing on the analog side samples these outputs on CLK8 (the duty detector
# samples INT on CKOUT's edges, whose phase to CLK8 follows the codes: any phase), and the
# input edge that a move could disturb is compared at least D(0) + t_rep (over 170 ps) after
# the move, well after the sample at k.

current_design tadlo_logic

set clk_period 1666.0
create_clock -name clk8 -period $clk_period [get_ports clk8]
set_clock_uncertainty 20 [get_clocks clk8]
set pclk_period 10000.0       ;# 100 MHz, the register page ("The bus")
create_clock -name pclk -period $pclk_period [get_ports PCLK]
set_clock_uncertainty 20 [get_clocks pclk]
set fb_period [expr {2.0 * 208.33}]   ;# FB's rising edges every 2T at 4.8 GHz
create_clock -name fb -period $fb_period
# FB is asynchronous to both others (the header); CLK8 and PCLK are bounded crossing by
# crossing below.
set_clock_groups -asynchronous -group [get_clocks {clk8 pclk}] -group [get_clocks fb]

set io_delay [expr {0.2 * $clk_period}]
set inputs [delete_from_list [all_inputs] [get_ports {clk8 PCLK}]]
set bus_in [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*] PRESETn}]
set bus_out [get_ports {PRDATA[*] PREADY PSLVERR}]
set bus_budget [expr {0.3 * $pclk_period}]
set_input_delay  $io_delay -clock clk8 [get_ports rst_n]
set_input_delay  -max 86.0 -clock fb [get_ports pd_late]    ;# the detector's decision time
set_input_delay  -min 17.5 -clock fb [get_ports pd_late]
set_input_delay  -max $bus_budget -clock pclk $bus_in
set_input_delay  -min 0.0         -clock pclk $bus_in
set_output_delay -max $bus_budget -clock pclk $bus_out
set_output_delay -min 0.0         -clock pclk $bus_out

# Crossings. Every path between CLK8 and PCLK leaves a flop (or, for PRESETn, the pin) of one
# domain and enters a flop of the other (the register block's header, "crossings"; bench
# logic checks the structure on yosys's netlist). Each is bounded by a maximum delay that
# counts the data path alone, from the launching flop's clock pin to the capturing flop's
# pin (-ignore_clock_latency: neither clock tree's latency, so no clock edge relates the two
# domains), and has no hold check (set_false_path -hold): what keeps the data still while
# it is captured is the handshake, not a clock relation. The bounds, from the handshakes (ps;
# T8 = clk_period, CLK8's shortest period, at 4.8 GHz input: the settle time only grows at
# lower rates; TP = pclk_period, the rate the flow constrains):
# - a bundle (a word captured with an enable): its launching flops load at the same edge as
#   the request (the configuration's applied copy with ureq, chold with creq) or the ack (snap8
#   with sack) that announces it; that signal passes two flops of the capturing clock, and the
#   capture's enable acts at the capturing edge after the second: the earliest capture comes
#   two capturing periods after the first edge that can take the request (one just after its
#   arrival, even one that leaves the first flop metastable and resolving to 1). The data may
#   take those two periods plus the request's own path, counted here as zero: 2 x T8 into
#   CLK8, 2 x TP into PCLK. The request's path (its flop's clock-to-output alone some 86 ps at
#   slow) is longer than the skew, within each clock tree, between a handshake's flops that
#   -ignore_clock_latency leaves out (21 ps at most: the logic's README, "Crossings").
# - a synchroniser's input (a single bit into a two-flop synchroniser): one period of the
#   synchroniser's clock, so that the bit lands at the first or second edge after it left;
#   the handshakes' edge counts take that (the register block's header: ok_s[0] takes ok_q
#   at the first or second CLK8 edge after the load, and a round's copy reaches frc8 at most
#   four edges after it, ureq's two flops and the capture edge).
# - the resets into a reset synchroniser of the other domain, whose release it re-times:
#   soft_q to the controller's (rs), as a synchroniser's input, T8; PRESETn to the register
#   block's CLK8 one (r8), the pin's own budget (its input delay, which the path counts from)
#   and T8 after it.
# The flops are found by their RTL names (yosys names frc8, fpe8, fpo8 and soft_q after the
# ports they drive: force_en, force_pos_e, force_pos_o, soft_reset), flip-flops only (cells
# with a clock pin); every name must match, and each list hold the count written beside it. tadlo_crossings keeps
# each bound for flow/report.tcl, which reports each one's worst slack and checks that no path
# between the two clocks is timed otherwise.
proc crossing_cells {what n patterns} {
    set cells {}
    foreach p $patterns {
        foreach c [get_cells $p] {
            # Flip-flops only: the flow names the tie cell of a flop's unused set pin after it.
            if {[llength [get_pins -quiet [get_full_name $c]/CLK]]} { lappend cells $c }
        }
    }
    if {[llength $cells] != $n} {
        error "constraint.sdc: $what: $n flops expected, found [llength $cells] ($patterns)"
    }
    return $cells
}
set tadlo_crossings {}

# The configuration (PCLK -> CLK8, 19 bits): the applied copy frc_a, fpe_a, fpo_a, loaded with
# ureq's rise, to frc8, fpe8, fpo8, enabled by ureq_s[1] and not uact: 2 x T8.
set x_from [crossing_cells "configuration, launch" 19 {u_regs.frc_a* u_regs.fpe_a* u_regs.fpo_a*}]
set x_to   [crossing_cells "configuration, capture" 19 \
                {u_regs.force_en* u_regs.force_pos_e* u_regs.force_pos_o*}]
set x_max  [expr {2.0 * $clk_period}]
# The configuration's bound: two CLK8 periods, ureq's two flops (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# Its data is still from before ureq rises until the round's echo (no hold relation).
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list bundle config $x_from $x_to $x_max]

# The clears (PCLK -> CLK8, 6 bits): chold, loaded with creq's rise, to hold8, enabled by
# creq_s[1] and not cact: 2 x T8.
set x_from [crossing_cells "clears, launch" 6 {u_regs.chold*}]
set x_to   [crossing_cells "clears, capture" 6 {u_regs.hold8*}]
set x_max  [expr {2.0 * $clk_period}]
# The clears' bound: two CLK8 periods, creq's two flops (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# chold is still from before creq rises until the round's echo (no hold relation).
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list bundle clears $x_from $x_to $x_max]

# The snapshot (CLK8 -> PCLK, 37 bits): snap8, loaded with sack's rise, to snap_q, enabled by
# sreq and sack_s[1]: 2 x TP.
set x_from [crossing_cells "snapshot, launch" 37 {u_regs.snap8*}]
set x_to   [crossing_cells "snapshot, capture" 37 {u_regs.snap_q*}]
set x_max  [expr {2.0 * $pclk_period}]
# The snapshot's bound: two PCLK periods, sack's two flops (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# snap8 is still from sack's rise until the next request, after the copy (no hold relation).
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list bundle snapshot $x_from $x_to $x_max]

# The synchronisers' inputs into CLK8 (4 bits): ok_q, ureq, creq, sreq to the first flop of
# ok_s, ureq_s, creq_s, sreq_s: T8.
set x_from [crossing_cells "synchronisers into CLK8, launch" 4 \
                {u_regs.ok_q* u_regs.ureq$* u_regs.creq$* u_regs.sreq$*}]
set x_to   [crossing_cells "synchronisers into CLK8, first flops" 4 \
                {u_regs.ok_s\[0\]* u_regs.ureq_s\[0\]* u_regs.creq_s\[0\]* u_regs.sreq_s\[0\]*}]
set x_max  $clk_period
# One CLK8 period to each first flop (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# A synchroniser's input has no hold relation to its clock.
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list sync to_clk8 $x_from $x_to $x_max]

# The synchronisers' inputs into PCLK (4 bits): uack, sack, cack and the activity toggle
# acnt[4] to the first flop of uack_s, sack_s, cack_s, act_s: TP.
set x_from [crossing_cells "synchronisers into PCLK, launch" 4 \
                {u_regs.uack$* u_regs.sack$* u_regs.cack$* u_regs.acnt\[4\]*}]
set x_to   [crossing_cells "synchronisers into PCLK, first flops" 4 \
                {u_regs.uack_s\[0\]* u_regs.sack_s\[0\]* u_regs.cack_s\[0\]* u_regs.act_s\[0\]*}]
set x_max  $pclk_period
# One PCLK period to each first flop (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# A synchroniser's input has no hold relation to its clock.
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list sync to_pclk $x_from $x_to $x_max]

# SOFT_RESET (PCLK) into the controller's reset synchroniser rs (CLK8; the AND with the pin
# rst_n on the way, the top's header): both flops' asynchronous resets, T8.
set x_from [crossing_cells "soft reset, launch" 1 {u_regs.soft_reset*}]
set x_to   [crossing_cells "soft reset, the controller's reset synchroniser" 2 {u_ctrl.rs\[*}]
set x_max  $clk_period
# One CLK8 period to the reset synchroniser (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# Its assertion is asynchronous and its release re-timed by rs (no removal relation).
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list sync soft_reset $x_from $x_to $x_max]

# PRESETn (the pin, PCLK's budget) into the register block's CLK8 reset synchroniser r8:
# both flops' asynchronous resets, the bus's budget and T8.
set x_from [get_ports PRESETn]
set x_to   [crossing_cells "PRESETn, the CLK8 reset synchroniser" 2 {u_regs.r8\[*}]
set x_max  [expr {$bus_budget + $clk_period}]
# The pin's budget and one CLK8 period to r8 (above).
set_max_delay -ignore_clock_latency -from $x_from -to $x_to $x_max
# Its assertion is asynchronous and its release re-timed by r8 (no removal relation).
set_false_path -hold -from $x_from -to $x_to
lappend tadlo_crossings [list sync presetn $x_from $x_to $x_max]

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

# The required arrival (ps; the header), from the cadence's figures at ss, 4.8 GHz.
set t_in      208.33        ;# T, the input period at 4.8 GHz
set d0        270.1         ;# D(0), bench model's calibration at ss (tests/cases/model_ss.txt; the header)
set dtop      1234.3        ;# D(432), the line's top, the same calibration
set t_rep     61.4          ;# the replica's delay, the same calibration
set d_coarse  [expr {($dtop - $d0) / 27.0}]   ;# one coarse step, 16 positions (27 over the line)
set estart    64            ;# the even search's start (tadlo_ctrl's ESTART), 4 coarse steps
set d_estart  [expr {$d0 + $estart / 16.0 * $d_coarse}]   ;# D(ESTART)
set drift_p0  74.4          ;# the path's drift at P = 0, ss, fastest to slowest (the drift page)
set drift_top 236.2         ;# at the top end: room above in positions; does not bear (the header)
set d_reach   [expr {$d_estart + 2.0 * $t_in + $d_coarse + $drift_p0}]   ;# the search from ESTART
set d_reach0  [expr {$d0 + 2.0 * $t_in + $d_coarse + $drift_p0}]         ;# the fallback from 0
set t_su      24.0          ;# pd_s1's setup at ss and pd_late's wire
set t_inv     16.0          ;# the kit inverter from each port to its analog pin
# the duty detector's bound on CMP-to-HIGH: INT's retiming to CKOUT (one period for the
# capturing rise, the high half at 50 % duty for the launching fall) and 280 ps
set cmp_to_high_max [expr {1.5 * $t_in + 280.0}]
set cmp_to_high_min 200.0   ;# bench dd_offset's fastest over its phases, 240 ps at ff, less 40
set dd_su     24.0          ;# dd_s1's setup at ss
set t_even [expr {6.0 * $t_in - $t_rep - $d_reach - $t_su - $t_inv}]
set t_even0 [expr {6.0 * $t_in - $t_rep - $d_reach0 - $t_su - $t_inv}]
set t_odd  [expr {8.0 * $t_in - $dtop - $t_rep - $t_inv}]
set t_cmp  [expr {$clk_period / 2.0 - 20.0 - $dd_su - $cmp_to_high_max - $t_inv}]
set t_bound [expr {min($t_even, $t_even0, $t_odd)}]
set t_out 200.0             ;# the codes, at the ports, after the sample's clock
if {$t_out > $t_bound} {
    error "constraint.sdc: t_out $t_out ps exceeds the cadence's bound $t_bound ps"
}
set t_out_dd 160.0          ;# PRE / INT / CMP, at the ports, after the sample's clock
if {$t_out_dd > $t_cmp} {
    error "constraint.sdc: t_out_dd $t_out_dd ps exceeds the duty detector's bound $t_cmp ps"
}
set cmp_min 0.0             ;# CMP's earliest arrival
set_input_delay -max [expr {$t_out_dd + $t_inv + $cmp_to_high_max}] -clock clk8 -reference_pin $pd_s1_ck \
    [get_ports dd_high]
set_input_delay -min [expr {$cmp_min + $cmp_to_high_min}] -clock clk8 -reference_pin $pd_s1_ck \
    [get_ports dd_high]

set timed_out [get_ports {ce[*] fe[*] co[*] fo[*]}]
set_output_delay -max [expr {$clk_period - $t_out}] -clock clk8 -reference_pin $pd_s1_ck $timed_out
set dd_out [get_ports {pre intg cmp}]
set_output_delay -max [expr {$clk_period - $t_out_dd}] -clock clk8 -reference_pin $pd_s1_ck $dd_out
# Every input comes from a kit buffer; every output drives one kit inverter (INVx1)
# with a little wire (the bus's outputs too: the master's input pins and a little wire).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 1.0 [all_outputs]

# 5% derate on cell and net delays: late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
