# calib.tcl -- step 1 of the loop bench (benches/loop.tcl) and the whole of bench model: the
# measurements at the corner that give the loop's lock positions and every parameter of the
# phase-domain model, and the model's run on them. A library: sourcing it defines procedures
# and constants only; benches/loop.tcl calls them.
#
# Globals read (set by benches/loop.tcl before it calls a procedure): root dir ctx corner vdd
# jobs bench T STEPS STAIR_STEPS RESET_CYCLES PRE_CYCLES POST_CYCLES FIN DUTY, OFFSET_E and
# OFFSET_O (or OFFSET), COSIM_DELAY (the loop deck's d_cosim output delay, s), RECORD (the
# calibration record's path), and through benches/lib/loopdeck.tcl T DUTY TEDGE STEP RSRC
# METHOD. CAL_CYCLES serves the per-position runs of -positions (by hand). Set here:
# STAIR_PIECES and LOCK_PIECES (stair_arrangement); the settings below.
#
# The procedures, in the order benches/loop.tcl calls them:
#   stair_arrangement WHOLE LOCK_WHOLE  the staircase's pieces (STAIR_PIECES: three, or one run
#           with WHOLE) and the lock staircase's (LOCK_PIECES: three, or one with LOCK_WHOLE)
#   stair_piece_decks    the staircase's decks alone (what -dry-run 1 writes); returns the folders
#   calibrate            the staircase and the detectors' nominal runs, then `python3 -m
#           tadlo.calrec stair`: the staircase's figures (stair/figures.txt), the model's
#           parameters, the lock positions at the staircase's step, all into a new record
#           RECORD (calibration.json in the run folder, tadlo.calrec)
#   calibrate_lock       (bench loop) the lock staircase, then `python3 -m tadlo.calrec
#           lock-stair`: its rows replace the staircase's near the lock in the record's tables,
#           and the lock positions are solved again on them
#   record_lock_given PE PO   (-lock by hand) a record of those lock positions alone
#   record_get WHAT      an item of the record (tadlo.calrec get: lock, fine-step, ...)
#   run_model ?-preset {PE0 PO0}?   the phase-domain model on the record (benches/lib/model.tcl)
#   calibrate_static_decks POSITIONS, calibrate_static POSITIONS   (-positions by hand)
# Every figure the calibration measures goes into the record, with where it came from, and
# every later step of the bench reads it there: the closed run's preset (its lock positions),
# the model (tadlo.cli bench --record), the fine step of row model_dynamics; nothing of it
# passes through this file's variables. The record names only this run folder's files; the
# bench deletes it when it starts.
#
# The measurements, in the run folder, all at once (at most $jobs runs; four with the pieces
# below, when $jobs allows):
#  stair_1/ .. stair_3/  The staircase, in three pieces side by side (STAIR_PIECES below):
#              transients of the whole analog top (spice/tadlo.spice, the loop's own deck
#              from benches/lib/loopdeck.tcl) in which a stepper in d_cosim (stair.sv, written
#              here) drives both lines' codes through the loop deck's bridges and kit
#              inverters: after each rising edge at a line's output (DE, DO) that line's codes
#              go to the next entry of its list at the stepper's next slot (a rise of E or O,
#              one phase of the input period: STAIR_SLOT_DELAY), and the list holds each
#              position for two edges, so every two input period pairs measure one position
#              on each line, at STAIR_STEPS time steps an input cycle; PRE, INT and
#              CMP follow CLK8 as the controller drives them. tadlo.calrec stair reads the
#              pieces together (tadlo.loopcal merge_pieces; figures in stair/figures.txt): the delays per
#              position (held edges only: no code change since the edge ahead left the line),
#              t_rd, t_rep, t_div4, t_cq (CLK8 to PRE and INT at the pins; CMP apart), t_out
#              (DE's edges to CKOUT) and dm (the odd path's extra delay at equal codes), each
#              from the pieces that hold what it needs, the pieces agreeing where several give
#              a figure.
#  pd_offset/  benches/pd_offset.tcl -nominal-only 1: the phase detector's threshold without
#              mismatch (offset_nominal_ps; the model's pd_offset is its negative: the model's
#              detector decides as if FB came pd_offset later).
#  dd_offset/  benches/dd_offset.tcl -nominal-only 1: the duty detector's (offset_nominal_pct),
#              its sense (sense_nominal: 1 when HIGH = 1 above the threshold, as designed;
#              -1 when below), from one compare either side, and its latency (latency_nominal_ps:
#              CMP's rise to HIGH's change, the median over its compares whose HIGH changed; the
#              model's dd_latency). The staircase's DD_HIGH, whose change depends on the duties
#              it happens to hold, gives that latency as a cross-check only, where it changed.

# ---- the staircase ---------------------------------------------------------------------------
# The lines' positions, in the order they are stepped; both rise (a falling step would let an
# edge out before the one ahead of it). The first entry is the first edge, out of a line that
# was in reset, kept apart. Together they hold every coarse tap 0, 16, ..., 432, fine points
# in the segment 16..32 (even line), and 48 and 80 on both lines (dm). The odd line runs 48
# to 144 positions above the even one, so that DE's and DO's edges stand apart at some steps
# and CKOUT's edges give t_out.
set STAIR_POS_E {0 0 16 20 24 28 32 48 80 112 144 176 208 240 272 304 336 368}
set STAIR_POS_O {48 48 64 80 96 128 160 192 224 256 288 320 352 384 400 416 432}
# Every position after the first entry is held for two edges: the first edge after a step is
# disturbed by the codes' change (while it is a few stages ahead of its tap: -0.5 ps at tt,
# +2.8 ps at ss), the second is measured. Both lines step together, one entry an edge pair,
# so the k-th even position after the first entry is held beside the k-th odd one (the odd
# list, one shorter, holds its last): the staircase's pairs.
proc stair_pairs {} {
    set pe [lrange $::STAIR_POS_E 1 end]
    set po [lrange $::STAIR_POS_O 1 end]
    while {[llength $po] < [llength $pe]} { lappend po [lindex $po end] }
    while {[llength $pe] < [llength $po]} { lappend pe [lindex $pe end] }
    set l {}
    foreach e $pe o $po { lappend l [list $e $o] }
    return $l
}
# The staircase runs as STAIR_PIECES side by side, each its own ngspice run of the same deck
# with its own stepper lists (piece_lists): a piece is named by the even positions of its
# pairs, and every pair is in one piece. Each piece pays the reset and the first edge out of
# it, the ramp up to its first pair and between pairs that lie apart (as many entries as the
# line further away needs at 32 positions an edge), its pairs (two edges each) and the tail
# STAIR_TAIL_CYCLES; a list of n entries runs RESET_CYCLES + 1.5 + 2 n + STAIR_TAIL_CYCLES
# input cycles. Every pair keeps its partner of the one-run staircase (each position is
# measured beside the other line's same position, the odd line 48 to 144 above the even as
# the lists were chosen), and pairs 0, 20, 24, 28, 32, 48 and 80 go together so that the
# lines' difference at 48 and 80 (dm) comes from one run. With those rules no split into three
# has a shorter longest piece than 19 entries; this one, the dm piece, the middle and the top,
# has 15, 18 and 19 entries (40.5, 46.5 and 48.5 input cycles, against the one run's 35
# entries and 80.5 cycles), the least in all of the splits whose longest is 19. Three pieces,
# and the detectors' nominal runs beside them, make four runs at once (calibrate).
set STAIR_PIECES {{0 20 24 28 32 48 80} {16 112 144 176 208 240} {272 304 336 368}}
# The pairs of a piece (its even positions), in the staircase's order; an even position that
# is no pair's fails.
proc piece_pairs {piece} {
    set pairs {}
    foreach e $piece {
        set pr [lsearch -inline -index 0 -integer [stair_pairs] $e]
        if {$pr eq ""} { error "calib: no pair of the staircase holds the even line at $e" }
        lappend pairs $pr
    }
    return $pairs
}
# Entries between positions a and b (b > a) at 32 positions an edge at most.
proc ramp_entries {a b} {
    expr {$b > $a ? int(ceil(($b - $a) / 32.0)) - 1 : 0}
}
# A piece's stepper lists {le lo}: the first entries (the first positions of STAIR_POS_E and
# STAIR_POS_O, the first edge out of the reset, kept apart), then for each pair in turn a ramp
# from the entries before it and the pair twice. A ramp has as many entries as the line
# further away needs (ramp_entries; lock_list says why a line steps 32 positions an edge at
# most), the same for both lines so that each pair is held together as in one run: each line
# spreads its steps evenly over them, and each must rise at every entry of a ramp (a line
# held in a ramp would measure a position beside another partner: an error). The one-run
# staircase is the piece of every pair.
proc piece_lists {pairs} {
    set pe [lindex $::STAIR_POS_E 0]
    set po [lindex $::STAIR_POS_O 0]
    set le [list $pe]
    set lo [list $po]
    foreach pr $pairs {
        lassign $pr e o
        if {$e < $pe || $o < $po} { error "calib: the pair ($e, $o) lies below the entries before it ($pe, $po)" }
        set r [expr {max([ramp_entries $pe $e], [ramp_entries $po $o])}]
        if {$r > 0 && ($e - $pe < $r + 1 || $o - $po < $r + 1)} {
            error "calib: a ramp of $r entries from ($pe, $po) to ($e, $o) would hold a line"
        }
        for {set k 1} {$k <= $r} {incr k} {
            lappend le [expr {$pe + int(round(double($k) * ($e - $pe) / ($r + 1)))}]
            lappend lo [expr {$po + int(round(double($k) * ($o - $po) / ($r + 1)))}]
        }
        lappend le $e $e
        lappend lo $o $o
        set pe $e
        set po $o
    }
    return [list $le $lo]
}
# By hand only (-stair-whole 1): the staircase and the lock staircase each as one run, as
# they were before the pieces, for a comparison with them. Bench model runs its staircase as
# one run too: the pieces cut the chain's wall time by about a third but cost 64 % more CPU
# (each piece pays the reset, the first edge, a ramp and the tail: docs/design/stair_pieces.md),
# and bench model's chain (the staircase, then the model's few minutes) is far shorter than
# bench loop's, whose calibration comes before its closed run on CI's longest path; CI's
# budget is CPU as well as wall time. The lock staircase likewise runs as one with
# -stair-whole 1 (LOCK_PIECES below). Every pair must be in one piece and one only.
proc stair_arrangement {whole lock_whole} {
    if {$whole} { set ::STAIR_PIECES [list [lmap pr [stair_pairs] {lindex $pr 0}]] }
    if {$lock_whole} { set ::LOCK_PIECES 1 }
    set all [lsort -integer [concat {*}$::STAIR_PIECES]]
    set want [lsort -integer [lmap pr [stair_pairs] {lindex $pr 0}]]
    if {$all ne $want} { error "calib: the staircase's pieces ($::STAIR_PIECES) do not hold every pair once ($want)" }
}
set STAIR_TAIL_CYCLES 7   ;# input cycles after the last edge enters: the longest path at ss, O to DO at 432 (about 6.2 periods at 4.8 GHz), with margin
# The stepper's output delay in d_cosim: 10 ps, so that every output event lands after the
# time step (4.17 ps) in which the adc bridge found the crossing behind it (at 1 ps the run at
# ff stopped with "Timestep too small" at a CLK8 edge: failure note "d_cosim: an output event
# inside the step of its input"). PRE, INT and CMP follow CLK8 by it (t_cq below).
set STAIR_COSIM_DELAY 10e-12
# The slots' delay: the bridge on E and O gives the stepper their edges this much later. A
# line's new code then lands at the pins (STAIR_COSIM_DELAY, the dac bridge's 10 ps ramp and
# the kit inverter after the slot: t_cq_codes_ps, 60 to 62 ps after E's or O's rise in all)
# 107 to 115 ps after the input's rising crossing at tt and 99 to 103 ps at ff, 144 to 151 ps
# before the next rise of E or O: clear of the input's edges, the receiver's and the
# divider's, at 20% and at 80% duty alike (the input's fall at 80% comes 167 ps after its
# rise). With the lines' own output rise as the stepper's clock (the codes 22 ps after it, at
# a phase that moved with the position), a code change that landed up to 16 ps before E's or
# O's rise cut ngspice's time steps there and took 0.3 ps on average, up to 1 ps, off the
# receiver and divider's delay at 50 steps (failure note "The calibration at 80% input duty
# stops on the staircase's spread check"; the page "The calibration's staircase in pieces",
# section The staircase at 50 steps).
set STAIR_SLOT_DELAY 40e-12
# The loop deck's d_cosim output delay (COSIM_DELAY, set by benches/loop.tcl for its
# controller instance). The model's t_cq is the staircase's CLK8 to PRE and INT at the pins
# less STAIR_COSIM_DELAY plus this (d_cosim's delay shifts every output event by that time,
# and nothing else).
# calibrate checks that it is set and hands both delays to tadlo.calrec stair, which forms t_cq.

# The stepper, simulation only, with the pin conventions of rtl/tadlo_cosim.sv: inputs
# {clk8, rst_n, de, do, e, o}, each used only when a strong 1; a reset edge at 1 ps whatever
# rst_n does, rst_n from 2 ps; outputs ~{ce, fe, co, fo, pre, intg, cmp} (83 bits, MSB first,
# in ports of at most 32 bits), inverted for the kit inverters. Past 2 ps it holds no delay of
# its own: a Verilog event scheduled ahead of ngspice's time runs Icarus ahead of a time step
# that ngspice may then reject ("time reversal in Icarus Shim VPI", seen with 1 ps input
# delays and a 1 ps output delay).
#
# Each line's entry counts its output's rises (ie at DE's, io at DO's), as before; the codes on
# the pins take the entries at the slots, the rises of E and of O (one an input period) as the
# bridge gives them STAIR_SLOT_DELAY later: a line's new code lands at the first slot after
# its output's rise, at one phase of the input period for both lines (the controller's codes
# too land at one phase, of CLK8, but it lies on or just before the receiver's and divider's edges at
# every corner: the page "The calibration's staircase in pieces"). A line's output rises every two input
# periods, so its code changes once between two of its rises, as when it followed its own
# output (every rule of the analysis holds: the first edge after a step is disturbed, the
# second measured). A slot in the same Icarus time as the rise takes the entry before it, and
# the code then lands one input period later: still before the line's next rise.
proc stair_sv {le lo} {
    set n [llength $le]
    if {[llength $lo] != $n} { error "calib: the two staircase lists differ in length" }
    if {$n > 64} { error "calib: a staircase list of $n entries (the stepper counts to 63)" }
    # One line's code word is NC + NF bits; the outputs, both words and the three phases,
    # go out in ports of at most 32 bits (dout_hi takes what is left over 64).
    set W [expr {$circuit::NC + $circuit::NF}]
    set hi [expr {2 * $W + 3 - 64}]
    set sv "`timescale 1ps/1ps\n// stair: the calibration's stepper (benches/lib/calib.tcl); written by the bench.\n"
    append sv "module stair (input logic \[5:0\] din, output logic \[[expr {$hi - 1}]:0\] dout_hi,\n"
    append sv "              output logic \[31:0\] dout_mid, output logic \[31:0\] dout_lo);\n"
    append sv "    // din = {clk8, rst_n, de, do, e, o}: e and o are the slots (E's and O's rises, delayed by the bridge).\n"
    append sv "    wire \[5:0\] din_k;\n    wire rst_k;\n"
    append sv "    assign din_k = {din\[5\] === 1'b1, din\[4\] === 1'b1, din\[3\] === 1'b1, din\[2\] === 1'b1, din\[1\] === 1'b1, din\[0\] === 1'b1};\n"
    append sv "    // Reset: high to 1 ps, low from 1 ps (a falling edge every always block sees), rst_n from 2 ps.\n"
    append sv "    logic \[1:0\] por = 2'd0;\n    initial begin #1 por = 2'd1; #1 por = 2'd2; end\n"
    append sv "    assign rst_k = (por == 2'd0) ? 1'b1 : (por == 2'd1) ? 1'b0 : din_k\[4\];\n"
    append sv "    logic \[5:0\] ie, io, se, so;\n    logic \[1:0\] ph;\n"
    append sv "    // The entries: one a rise of the line's output.\n"
    foreach {v b} {ie 3 io 2} {
        append sv "    always @(posedge din_k\[$b\] or negedge rst_k)\n"
        append sv "        if (!rst_k) $v <= 6'd0; else if ($v != 6'd[expr {$n - 1}]) $v <= $v + 6'd1;\n"
    }
    append sv "    // The codes on the pins: the entries taken at each slot.\n"
    append sv "    always @(posedge din_k\[1\] or posedge din_k\[0\] or negedge rst_k)\n"
    append sv "        if (!rst_k) begin se <= 6'd0; so <= 6'd0; end else begin se <= ie; so <= io; end\n"
    append sv "    always @(posedge din_k\[5\] or negedge rst_k)\n"
    append sv "        if (!rst_k) ph <= 2'd0; else ph <= (ph == 2'd2) ? 2'd0 : ph + 2'd1;\n"
    foreach {v w lst} [list se we $le so wo $lo] {
        append sv "    logic \[[expr {$W - 1}]:0\] $w;\n    always_comb\n        case ($v)\n"
        set i 0
        foreach P $lst {
            set c [circuit::codes $P]
            set bits [join [lreverse [dict get $c C]] ""][join [lreverse [dict get $c F]] ""]
            append sv "            6'd$i: $w = $W'b$bits;   // P = $P\n"
            incr i
        }
        append sv "            default: $w = $W'b$bits;\n        endcase\n"
    }
    append sv "    assign {dout_hi, dout_mid, dout_lo} = ~{we, wo, ph == 2'd0, ph == 2'd1, ph == 2'd2};\nendmodule\n"
    return $sv
}

# A staircase's deck in folder d: the lists le and lo (piece_lists's, or calibrate_lock's),
# steps time steps an input cycle.
proc stair_deck {d le lo steps {what "both lines stepped by position"}} {
    global T STAIR_TAIL_CYCLES RESET_CYCLES corner
    set vvp [file join $d stair.vvp]
    circuit::write $d/stair.sv [stair_sv $le $lo]
    exec iverilog -g2012 -o $vvp -s stair $d/stair.sv
    set n [llength $le]
    # The first edge enters about a period after the release; one input period pair a step.
    set tstop [expr {($RESET_CYCLES + 1.5 + 2 * $n + $STAIR_TAIL_CYCLES) * $T}]
    set deck [common_deck "calibration staircase at $corner: the analog top, $what" 1e9]
    append deck ".model adcb adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)\n"
    append deck "Aadc \[CLK8 RSTB xdut.de xdut.do\] \[d_clk8 d_rst d_de d_do\] adcb\n"
    # The slots: E's and O's edges, STAIR_SLOT_DELAY later (the stepper takes their rises).
    append deck ".model adcs adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=[format %.4g $::STAIR_SLOT_DELAY] fall_delay=[format %.4g $::STAIR_SLOT_DELAY])\n"
    append deck "Aslot \[xdut.e xdut.o\] \[d_e d_o\] adcs\n"
    append deck ".model stepper d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[format %.4g $::STAIR_COSIM_DELAY]\n"
    set pins [concat [circuit::code_pins E] [circuit::code_pins O]]
    # MSB first: C27 .. C0, F15 .. F0 of each line, then PRE INT CMP.
    set order {}
    foreach p {E O} {
        for {set k [expr {$circuit::NC - 1}]} {$k >= 0} {incr k -1} { lappend order C$p$k }
        for {set k 15} {$k >= 0} {incr k -1} { lappend order F$p$k }
    }
    lappend order PRE INT CMP
    set drivers [logic_drivers $order dn]
    append deck "Astep \[d_clk8 d_rst d_de d_do d_e d_o\] \[$dn\] stepper\n" $drivers
    append deck ".tran [ps [expr {$T / $steps}]] [format %.6e $tstop] 0 [ps [expr {$T / $steps}]] uic\n"
    set v "v(CKP) v(CKN) v(xdut.e) v(xdut.o) v(xdut.de) v(xdut.do) v(xdut.fb) v(CKOUT) v(CLK8) v(PRE) v(INT) v(CMP)"
    # The detectors' outputs: their latencies (FB's rise to LATE's change, CMP's to HIGH's).
    append v " v(PD_LATE) v(DD_HIGH)"
    foreach p $pins { append v " v($p)" }
    # rusage: the run's analysis and elapsed times in its log, for the cost records.
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\nrusage all\nwrdata waves.txt $v\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $deck
}

# The detectors' nominal thresholds: their own benches, nominal cell only, in a sub-folder.
# Returns the command (a list) for one detector.
proc detector_cmd {name} {
    global root dir ctx corner FIN
    # At the loop's own rate (FIN, 4.8 GHz): the closed loop and its model's case run there, and
    # the detectors' offset rows take the worse of 3.2 and 4.8 GHz in their own benches.
    set cmd [list tclsh [file join $root benches $name.tcl] -nominal-only 1 -freqs [format %g [expr {$FIN / 1e9}]] \
                 -dir [file join $dir $name]]
    if {[dict get $ctx mode] ne "signoff"} { lappend cmd -corner $corner }
    return $cmd
}

# ---- the per-position runs (by hand: -positions P,P,...) ------------------------------------
# The even path of tadlo cell for cell (receiver, divide-by-2, even line, replica, phase
# detector, divide-by-4), the odd line's input one nfin=1 inverter pair, with the codes held by
# static sources through kit inverters, one run a position: the calibration before the
# staircase, kept to check it.
proc even_top {} {
    set pins [circuit::top_pins]
    set j "asej={2.2e-16*1 } adej={2.2e-16*1 } psej={8.1e-8*1 } pdej={8.1e-8*1 }"
    set d ".subckt tadlo_even [lrange $pins 0 end-2] VDD VSS\n"
    append d "Xrcv CKP CKN CK VDD VSS rcv\nXdiv2 CK RSTB E O VDD VSS div2\n"
    append d "NMOP OX O VDD VDD pmos_lvt l=20n nfin=1 $j\nNMON OX O VSS VSS nmos_lvt l=20n nfin=1 $j\n"
    append d "CO O VSS {cwire}\nCOX OX VSS {cwire}\n"
    append d "Xle E [circuit::code_pins E] DE VDD VSS line\n"
    append d "Xrep DE FB VDD VSS replica\nXpd CKP CKN FB PD_LATE VDD VSS bbpd\n"
    append d "Xdiv4 E RSTB CLK8 VDD VSS div4\n.ends tadlo_even\n"
    return $d
}

# The per-position runs' decks, in folders cal_static_P of the run folder; returns the folders.
proc calibrate_static_decks {positions} {
    global dir ctx T CAL_CYCLES STEPS
    set dirs {}
    foreach P $positions {
        set d [file join $dir cal_static_$P]
        circuit::prepare $d $ctx
        set deck [common_deck "calibration: the even path at P = $P" 1e9 tadlo_even]
        append deck [even_top] [static_codes $P]
        set tstop [expr {$CAL_CYCLES * $T}]
        append deck ".tran [ps [expr {$T / $STEPS}]] [format %.6e $tstop] 0 [ps [expr {$T / $STEPS}]] uic\n"
        append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
        append deck "wrdata waves.txt v(CKP) v(CKN) v(xdut.e) v(xdut.de) v(xdut.fb) v(CLK8)\necho bench-done\n.endc\n.end\n"
        circuit::write $d/deck.sp $deck
        lappend dirs $d
    }
    return $dirs
}

# The per-position runs: a flat list P D ... of the whole delay, input to FB, at each position.
proc calibrate_static {positions} {
    global jobs T RESET_CYCLES
    set dirs [calibrate_static_decks $positions]
    set failed [circuit::run_all $dirs $jobs]
    if {[llength $failed]} { error "calibration run failed: [join $failed {, }]" }
    set result {}
    foreach P $positions d $dirs {
        set out [exec python3 -m tadlo.loopcal fb-delay --waves $d/waves.txt --period-ps [expr {$T * 1e12}] \
                     --skip-cycles 0 --after-ns [expr {($RESET_CYCLES + 0.5) * $T * 1e9}] --fixed]
        if {![regexp {whole_delay_ps = ([-0-9.eE+]+)} $out -> dps]} { error "calibration: no delay in '$out'" }
        lappend result $P $dps
    }
    return $result
}

# ---- running the measurements ----------------------------------------------------------------
# The staircase's pieces' decks, in folders stair_1, stair_2, ... of the run folder; returns
# the folders.
proc stair_piece_decks {} {
    global dir ctx
    set sds {}
    set n [llength $::STAIR_PIECES]
    set k 0
    foreach piece $::STAIR_PIECES {
        incr k
        lassign [piece_lists [piece_pairs $piece]] le lo
        set sd [file join $dir stair_$k]
        circuit::prepare $sd $ctx
        stair_deck $sd $le $lo $::STAIR_STEPS "both lines stepped by position, piece $k of $n (even [join $piece ,])"
        lappend sds $sd
    }
    return $sds
}

# A step of tadlo.calrec on the record: its output goes to the bench's own, as it comes; an
# error (the step's message on the error output) is this procedure's error.
proc calrec {cmd args} {
    flush stdout
    if {[catch {exec python3 -m tadlo.calrec $cmd --record $::RECORD {*}$args >@ stdout 2>@ stderr}]} {
        error "calibration: tadlo.calrec $cmd failed (its message above)"
    }
}

# An item of the record (tadlo.calrec get): lock (PE PO), fine-step (D(PE + 1) - D(PE) on the
# model's table, ps), table (P D ...), params (key value ...).
proc record_get {what} {
    exec python3 -m tadlo.calrec get --record $::RECORD $what
}

# By hand (-lock PE,PO): a record that holds those lock positions alone, no calibration.
proc record_lock_given {pe po} {
    global bench T corner
    exec python3 -m tadlo.calrec lock-given --record $::RECORD --bench $bench --corner $corner \
        --period-ps [expr {$T * 1e12}] --lock $pe,$po
}

proc calibrate {} {
    global dir ctx jobs T RESET_CYCLES vdd bench corner
    if {![info exists ::COSIM_DELAY]} { error "calib: COSIM_DELAY (the loop deck's d_cosim output delay) is not set" }
    # The detector benches one after the other (each with one job, a job being one ngspice
    # run), started at once beside the staircase's pieces when a core is left for them: the
    # pieces and the detectors make [llength $::STAIR_PIECES] + 1 runs at once. With fewer
    # jobs the pieces run first, as many at once as there are jobs, and the detectors after
    # them.
    set sh ""
    foreach n {pd_offset dd_offset} {
        file delete -force [file join $dir $n.rc]
        append sh "[join [concat [detector_cmd $n] -jobs 1] { }] > [file join $dir $n.log] 2>&1;\
            echo \$? > [file join $dir $n.rc]; "
    }
    set beside [expr {$jobs > [llength $::STAIR_PIECES]}]
    if {$beside} { set pid [exec sh -c $sh &] }
    set sds [stair_piece_decks]
    set failed [run_decks $sds [expr {min($jobs, [llength $sds])}]]
    if {$beside} {
        while {[circuit::alive $pid]} { after 500 }
    } else {
        exec sh -c $sh
    }
    if {[llength $failed]} { error "a run of the staircase failed (log [join [lmap d $failed {file join $d run.log}] {, }])" }
    # Every figure from the pieces together (tadlo.loopcal stair, merge_pieces), in the one
    # folder stair/ that a reader of the staircase's figures opens; the model's parameters
    # from them and from the detectors' runs, and the lock positions at the staircase's step
    # (the project's one lock solver, tadlo.loopcal lock_positions, as the model's: the even
    # table whole, the odd line's own table put in FB's frame by t_rep and the odd arc's dm):
    # all into a new record.
    set wv {}
    foreach d $sds { lappend wv --waves [file join $d waves.txt] }
    set det {}
    foreach n {pd_offset dd_offset} { lappend det --detector $n [file join $dir $n.log] [file join $dir $n.rc] }
    calrec stair --bench $bench --corner $corner {*}$wv --period-ps [expr {$T * 1e12}] \
        --release-ns [expr {($RESET_CYCLES + 0.5) * $T * 1e9}] --vdd $vdd \
        --figures [file join $dir stair figures.txt] \
        --cosim-delay-s $::COSIM_DELAY --stair-cosim-delay-s $::STAIR_COSIM_DELAY {*}$det
}

# ---- the lock staircase (bench loop) -----------------------------------------------------------
# The closed run integrates at STEPS time steps an input cycle, and the path's delay moves with
# the step (docs/design/convergence.md: the loop absorbs it by moving its code): at tt the
# staircase at 50 steps read FB's delay at P = 80 2.4 ps longer than the clean-clone CI run of
# 44e6e9a's at 100 (4.2 ps at 368),
# and the closed run of the clean-clone CI run of 5e10bfa read its own 0.07 ps from a 50-step
# staircase's (docs/attempts/model_acquire/, attempts 3 and 4). The staircase ran at 100 steps
# until its stepper's codes were moved off the lines' own edges, and now runs at STEPS too
# (STAIR_STEPS); it holds each line's coarse taps and a few fine points only, and its tables,
# interpolated, lay 0.3 to 1.8 ps on average below the rows of every position near the lock at
# 50 steps (the page "The calibration's staircase in pieces", section The staircase at 50
# steps). Bench loop therefore measures the lines again near their lock positions: a second
# staircase, the same deck and stepper at STEPS, each line through every position of a window
# around the staircase's lock position, each held for two edges. The windows hold the positions
# the loop walks through from its preset to where it locks at STEPS (2 to 3 positions below the
# staircase's in the CI run of 5e10bfa): the even line from its preset, OFFSET above, down to a
# position below the lock (LOCK_BELOW_E 7 below the staircase's, LOCK_ABOVE_E 4 above); the odd
# line from its preset, OFFSET below, which first falls further, since the controller moves P_O
# with every move of P_E while the odd loop steps once in four decisions (3 below its preset in
# the CI run's closed run at ff), up to its lock (LOCK_BELOW_O 10, LOCK_ABOVE_O 1). Its rows
# replace the staircase's within those windows in the tables of the model that bench loop
# compares with the closed run, and the lock positions (the closed run's preset) are solved
# again on them. Its other figures are not used: every other parameter is the staircase's.
# Bench model, which has no closed run, does not run it.
set LOCK_BELOW_E 7
set LOCK_ABOVE_E 4
set LOCK_BELOW_O 10
set LOCK_ABOVE_O 1
proc lock_window {P below above} {
    list [expr {max(0, $P - $below)}] [expr {min([circuit::top], $P + $above)}]
}
# A line's list in the lock staircase: the first entry is the first edge out of the reset,
# kept apart, at the staircase's own first position (a short line: at ss the odd line at 144
# is longer than the time from the supplies' ramp to the release, and the reset's level left
# it after the release); then up to the window by at most 32 positions an edge, as the
# staircase's own lists step (at ff a jump from 0 to 136 switched the output to a tap that the
# edge just out had not reached yet, a pulse under T/2 on DE); then each position of the
# window twice (a window that starts below the first position starts the list itself). Only
# the window's held edges are measured.
proc lock_list {first window} {
    set first [expr {min($first, [lindex $window 0])}]
    set l [list $first]
    set p $first
    while {$p + 32 < [lindex $window 0]} { incr p 32; lappend l $p }
    foreach q $window { lappend l $q $q }
    return $l
}
# The lock staircase runs as LOCK_PIECES side by side (calibrate_lock), after the staircase's
# pieces and the detectors have ended: three, so that each line's window of 12 goes 4
# positions a piece (at tt 11 entries with the first edge and the ramp, 31.5 input cycles,
# against one run's 27 entries and 63.5 cycles).
set LOCK_PIECES 3
# List l in k contiguous parts, in order, the first ones one longer where l does not divide
# evenly; a part is never empty (k at most l's length).
proc split_parts {l k} {
    set n [llength $l]
    if {$k < 1 || $k > $n} { error "calib: $n positions in $k parts" }
    set parts {}
    set i 0
    for {set j 0} {$j < $k} {incr j} {
        set m [expr {$n / $k + ($j < $n % $k ? 1 : 0)}]
        lappend parts [lrange $l $i [expr {$i + $m - 1}]]
        incr i $m
    }
    return $parts
}
# The lock staircase's pieces for the windows pe and po (each line's positions, in order): a
# list of {le lo part_e part_o}, piece k with the k-th of n parts of each window (split_parts;
# fewer pieces where a window clipped at a line's end holds fewer positions than n), each
# line through lock_list, the shorter list held at its last entry to the other's length.
# Every piece's first edge is the one run's, at the line's first position or at its window's
# start where that lies below (the pieces' first edges must agree).
proc lock_piece_lists {pe po n} {
    set n [expr {min($n, [llength $pe], [llength $po])}]
    set fe [expr {min([lindex $::STAIR_POS_E 0], [lindex $pe 0])}]
    set fo [expr {min([lindex $::STAIR_POS_O 0], [lindex $po 0])}]
    set out {}
    foreach ppe [split_parts $pe $n] ppo [split_parts $po $n] {
        set le [lock_list $fe $ppe]
        set lo [lock_list $fo $ppo]
        set m [expr {max([llength $le], [llength $lo])}]
        while {[llength $le] < $m} { lappend le [lindex $le end] }
        while {[llength $lo] < $m} { lappend lo [lindex $lo end] }
        lappend out [list $le $lo $ppe $ppo]
    }
    return $out
}
proc calibrate_lock {} {
    global dir ctx T RESET_CYCLES vdd STEPS
    lassign [record_get lock] PE PO
    lassign [lock_window $PE $::LOCK_BELOW_E $::LOCK_ABOVE_E] e0 e1
    lassign [lock_window $PO $::LOCK_BELOW_O $::LOCK_ABOVE_O] o0 o1
    set pe {}; for {set p $e0} {$p <= $e1} {incr p} { lappend pe $p }
    set po {}; for {set p $o0} {$p <= $o1} {incr p} { lappend po $p }
    set sds {}
    set k 0
    set pieces [lock_piece_lists $pe $po $::LOCK_PIECES]
    set np [llength $pieces]
    foreach pc $pieces {
        incr k
        lassign $pc le lo ppe ppo
        set sd [file join $dir stair_lock_$k]
        circuit::prepare $sd $ctx
        stair_deck $sd $le $lo $STEPS "the lock staircase, piece $k of $np: each line through positions near its lock\
            (even [lindex $ppe 0] to [lindex $ppe end], odd [lindex $ppo 0] to [lindex $ppo end])"
        lappend sds $sd
    }
    set failed [run_decks $sds [expr {min($::jobs, [llength $sds])}]]
    if {[llength $failed]} { error "a run of the lock staircase failed (log [join [lmap d $failed {file join $d run.log}] {, }])" }
    # Its rows (merged in stair_lock/figures.txt) replace the staircase's within the windows
    # in the record's tables, and the lock positions are solved again on them (tadlo.calrec
    # lock-stair: every window position measured, none outside, the new lock inside).
    set wv {}
    foreach d $sds { lappend wv --waves [file join $d waves.txt] }
    calrec lock-stair {*}$wv --period-ps [expr {$T * 1e12}] \
        --release-ns [expr {($RESET_CYCLES + 0.5) * $T * 1e9}] --vdd $vdd \
        --figures [file join $dir stair_lock figures.txt] --window-e $e0 $e1 --window-o $o0 $o1 --steps $STEPS
}

# The phase-domain model on this run's calibration record (benches/lib/model.tcl): its
# tables, parameters and lock positions; the lock cases from reset, and the loop bench's case
# from the preset {PE0 PO0} (default: PE + OFFSET_E and PO + OFFSET_O, as benches/loop.tcl
# presets them), with its 20 ps step PRE_CYCLES controller cycles after the reset's release and
# POST_CYCLES more. Writes model/acquire.csv (edge,t_ns,pe,po,lock_e,lock_o,lock,lol_e,lol_o:
# one row per CLK8 rising edge of that case from the reset's release) and
# model/acquire_phase.csv (the output's phase error at each CLK8 edge from the release to the
# step: edge,t_ns,lock,n,rise_err_ps, fall_err_ps) in the run folder. Returns the model's
# figures (even_lock_cycles, odd_lock_cycles, model_settle_ns, as measured), acquire and
# acquire_phase, the files' paths (acquire_phase absent when the model could not measure it:
# its FAILED line is printed).
proc run_model {args} {
    global PRE_CYCLES POST_CYCLES DUTY dir
    lassign [record_get lock] PE PO
    # The loop bench's offsets: OFFSET_E and OFFSET_O (+3, -3), or one OFFSET above and below.
    set oe [expr {[info exists ::OFFSET_E] ? $::OFFSET_E : $::OFFSET}]
    set oo [expr {[info exists ::OFFSET_O] ? $::OFFSET_O : -$::OFFSET}]
    set o [dict create -preset [list [expr {max(0, min($PE + $oe, [circuit::top]))}] [expr {max(0, min($PO + $oo, [circuit::top]))}]]]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "run_model: unknown option $k" }
        dict set o $k $v
    }
    set acq [file join $dir model acquire.csv]
    set aph [file join $dir model acquire_phase.csv]
    file delete -force $acq $aph
    set fig [model::run -record $::RECORD -preset [dict get $o -preset] -pre_cycles $PRE_CYCLES \
                 -post_cycles $POST_CYCLES -duty $DUTY -dir [file join $dir model] -acquire $acq -acquire_phase $aph]
    if {![file exists $acq]} { error "run_model: the model wrote no $acq" }
    dict set fig acquire $acq
    if {[file exists $aph]} { dict set fig acquire_phase $aph }
    return $fig
}
