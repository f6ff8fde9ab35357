#!/usr/bin/env tclsh
# powerblocks.tcl -- the analog top's power by block at fixed codes: a record, `make
# powerblocks CORNER=tt` (not a bench of signoff/tadlo.toml, not part of CI's sign-off run).
#
#   by hand:  tclsh benches/powerblocks.tcl -corner tt ?-dir DIR? ?-positions PE,PO?
#                 ?-slope-ps S? ?-dry-run 1? ?-measure-only 1? ?-find-only 1?
#
# -measure-only 1 measures the run already in DIR/run (its deck as this script writes it,
# its run ended well) without running it again, at the positions of its lock.txt; -find-only 1
# finds the lock positions (below), writes lock.txt and stops before the main run.
#
# The deck is bench loop's closed deck without the controller (benches/lib/loopdeck.tcl's
# common part: the same cells and netlist, supplies ramped from 0 in 100 ps, input pins from
# the same 4.8 GHz, 20 % duty source through 100 ohm into the pin load, power-on reset through
# kit inverters, the logic's input gates loaded by a flip-flop pin each, the user's 20 fF on
# CKOUT), Gear at STEPS = 50 time steps an input cycle as the closed run ("Convergence of
# the loop bench's window figures with the time step"), KLU, rshunt 1 Tohm, no input step. In place of the controller:
#   - both lines' codes held at the lock positions, each pin from a DC source through a kit
#     inverter, as the logic's bridges drive them (bench rj, bench line);
#   - PRE, INT and CMP in the controller's tracking sequence PRE, PRE, INT, CMP, one CLK8
#     period each (rtl/tadlo_ctrl.sv), from a two-bit counter of XSPICE flip-flops on CLK8
#     whose outputs change 108 ps after CLK8's rise (the closed run's d_cosim delay), through
#     the closed run's dac bridges and kit inverters; so the duty detector precharges,
#     integrates and compares as at lock.
# The top is the copy with one supply pin a block (benches/lib/supplies.tcl), each fed from
# VDDA through RSUP = 0.1 ohm, the block's share of a real supply network; no ideal source
# sits in series with a block's supply.
#
# Positions: the corner's lock positions on this deck, found by the script itself as bench rj
# finds its own (tadlo.rj find-positions, delays and lock, on the project's lock solver
# tadlo.loopcal solve), from short runs of this same deck (find/, ref/ ..: FIND_CYCLES input
# cycles, then 6 and as many as the path needs; each run's last two whole waves, the chain
# nodes under the top's instance XDUT):
#   find/  the lines at the finder's positions (the even line at the search's start ESTART,
#          the odd line four coarse stages above): each line's delay, its coarse stage delay,
#          FB's lag behind DE and CKOUT's arcs; the solver on a line that rises by its stage
#          delay every 16 positions gives the first positions;
#   ref/   (ref_2/ .. where needed) this deck at those positions: the solver on its own delays
#          (the finder's stage delays) must return positions within POS_TOL codes of the ones
#          simulated, else it runs again at the new ones (MAX_TRIES runs at most, then the
#          record fails).
# The positions found and the figures they came from are written to lock.txt in the run
# folder, the record that -measure-only reads; -positions PE,PO (by hand) puts the lines there
# instead, with no short runs. The main run checks them too: the positions its own FB and
# CKOUT put the lock at (tadlo.lineskew lock_positions, with the line's delay a position
# SLOPE_PS) must lie within LOCK_BAND fine steps of the ones simulated, or the record fails.
# A dry run writes the finder's deck and the main deck at the finder's positions (the lock's
# are known only after the finder's run).
#
# Timing, counts of input cycles: the reset is released at 2.5; the window starts at
# WIN_START (after CLK8 has run about 4 controller cycles and every output has settled) and
# lasts WIN_SEQS whole duty sequences of 32 input cycles. The run ends a quarter cycle after.
#
# Figures (python3 -m tadlo.blockpower): each block's power, their sum and the deck's whole
# supply (VDDA's own source) with their difference, the resistors' drops and losses, and the
# power of each sequence of the window (the settling check); a markdown table in the run
# folder (powerblocks.md). Any check that fails, a missing file or vector, a stopped run, fails.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
source [file join $here lib supplies.tcl]
set root $circuit::root

# ---- settings (bench loop's stimulus and time step) ------------------------------------------
set FIN 4.8e9
set DUTY 0.20
set TEDGE 12e-12
set RSRC 100
set STEP 20e-12          ;# input_src's step size: the step is placed after the run's end
set RESET_CYCLES 2
set STEPS 50
set METHOD gear
set COSIM_DELAY 108e-12  ;# the closed run's d_cosim output delay (benches/loop.tcl)
set SEQ_CYCLES 32        ;# input cycles of one duty sequence: PRE, PRE, INT, CMP of 8 each
set WIN_START 40         ;# input cycles from 0 to the window's start
set WIN_SEQS 3           ;# duty sequences in the window
set LOCK_BAND 2          ;# fine steps: as bench loop's 'locked', each loop within two steps
set FIND_CYCLES 10       ;# the finder's length, as bench rj's: 4 cycles, two whole waves, 4 for the last to reach CKOUT
set POS_TOL 1            ;# codes: a short run's own lock positions against the ones it simulates (bench rj's)
set MAX_TRIES 3          ;# short runs at the positions at most
# The line's delay a position (ps) for the main run's check (tadlo.lineskew lock_positions),
# from the staircases of the calibration at each corner.
set SLOPES {tt 1.73 ss 2.23 ff 1.44}

if {[catch {circuit::context powerblocks $argv [dict create -positions "" -slope-ps "" -dry-run 0 -measure-only 0 -find-only 0]} c]} {
    puts stderr "powerblocks.tcl: $c"; exit 2
}
dict with c {}
if {$mode eq "signoff"} { puts stderr "powerblocks.tcl: a record by hand (-corner), not a signoff bench"; exit 2 }
set pos [dict get $opts -positions]
if {$pos ne ""} {
    set pos [split $pos ,]
    if {[llength $pos] != 2} { puts stderr "powerblocks.tcl: -positions takes PE,PO"; exit 2 }
    foreach p $pos { if {![string is integer -strict $p] || $p < 0 || $p > [circuit::top]} { puts stderr "powerblocks.tcl: position $p outside 0..[circuit::top]"; exit 2 } }
}
set slope [dict get $opts -slope-ps]
if {$slope eq ""} {
    if {![dict exists $SLOPES $corner]} { puts stderr "powerblocks.tcl: no delay a position at $corner; give -slope-ps"; exit 2 }
    set slope [dict get $SLOPES $corner]
}
if {![string is double -strict $slope] || $slope <= 0} { puts stderr "powerblocks.tcl: -slope-ps must be a positive number"; exit 2 }

set T [expr {1.0 / $FIN}]
proc ps {x} { format %.4gp [expr {$x * 1e12}] }
source [file join $here lib loopdeck.tcl]

# The commit of the tree (a tree with changes to tracked files says so).
proc tree_commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} c]} { return unknown }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && [string trim $st] ne ""} {
        append c " with uncommitted changes"
    }
    return $c
}

set t_rel [expr {($RESET_CYCLES + 0.5) * $T}]
set t0 [expr {$WIN_START * $T}]
set t1 [expr {$t0 + $WIN_SEQS * $SEQ_CYCLES * $T}]
set tstop [expr {$t1 + 0.25 * $T}]
set run [file join $dir run]
set MEASURE_ONLY [dict get $opts -measure-only]
set DRY [dict get $opts -dry-run]
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]

# ---- the deck -------------------------------------------------------------------------------
# The deck at positions PE PO lasting tlen, its control's output lines given (wr).
proc pb_deck {title PE PO tlen wr} {
    global root T STEPS COSIM_DELAY
    set deck [common_deck $title [expr {2 * $tlen}]]
    if {[catch {supplies::split_deck $deck [circuit::slurp [file join $root spice tadlo.spice]] tadlo} deck]} {
        puts stderr "powerblocks: $deck"; exit 1
    }
    append deck "\n"
    # Codes: each pin from a DC source through a kit inverter on the logic's supply.
    foreach {side P} [list E $PE O $PO] {
        set cb [circuit::codes $P]
        append deck [circuit::dc_drivers [circuit::code_pins $side] [concat [dict get $cb C] [dict get $cb F]] VDDL]
    }
    # The duty sequence: q1 q0 counts CLK8's rising edges (00 PRE, 01 PRE, 10 INT, 11 CMP). The
    # bridges carry the logic's inverted outputs, as tadlo_cosim packs them, and the kit
    # inverters put them the right way up: ~PRE = q1, ~INT = nand(q1, ~q0), ~CMP = nand(q1, q0).
    # The flip-flops' clock-to-output (100 ps) and the gates' (8 ps) make COSIM_DELAY.
    set tff [expr {$COSIM_DELAY - 8e-12}]
    append deck ".model adcb adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)\n"
    append deck "Aadc \[CLK8\] \[d_clk8\] adcb\n"
    append deck ".model seqff d_dff(clk_delay=[ps $tff] set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)\n"
    append deck ".model seqnand d_nand(rise_delay=8p fall_delay=8p input_load=1e-16)\n"
    append deck ".model seqbuf d_buffer(rise_delay=8p fall_delay=8p input_load=1e-16)\n"
    append deck ".model seqxor d_xor(rise_delay=1p fall_delay=1p input_load=1e-16)\n"
    append deck "Aq0 q0b d_clk8 NULL NULL q0 q0b seqff\n"
    append deck "Ax1 \[q1 q0\] d1 seqxor\nAq1 d1 d_clk8 NULL NULL q1 q1b seqff\n"
    append deck "Apre q1 d_PRE seqbuf\nAint \[q1 q0b\] d_INT seqnand\nAcmp \[q1 q0\] d_CMP seqnand\n"
    append deck [logic_drivers {PRE INT CMP} dnodes]
    append deck ".tran [ps [expr {$T / $STEPS}]] [format %.6e $tlen] 0 [ps [expr {$T / $STEPS}]] uic\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\nrusage all\n"
    append deck $wr
    append deck "echo bench-done\n.endc\n.end\n"
    return $deck
}
proc main_deck {PE PO} {
    global corner tstop
    set wr "wrdata waves.txt v(CKP) v(CKN) v(CKOUT) v(xdut.fb) v(CLK8) v(PRE) v(INT) v(CMP) v(DD_HIGH)\n"
    set sv {i(VDDA) v(VDDA)}
    foreach g [supplies::groups] { lappend sv "v([supplies::node $g])" }
    append wr "wrdata supplies.txt [join $sv { }]\n"
    return [pb_deck "Tadlo power by block at $corner: 4.8 GHz, 20% duty, fixed codes $PE $PO, one supply resistor a block" $PE $PO $tstop $wr]
}

# ---- the positions: the finder, then the short runs at the positions --------------------------
proc rjpy {args} {
    if {[catch {exec python3 -m tadlo.rj {*}$args 2>@1} out]} { puts stderr "powerblocks: tadlo.rj [lindex $args 0]: $out"; exit 1 }
    return $out
}
proc figs {out} {
    set d [dict create]
    foreach line [split $out \n] { if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set d $k $v } }
    return $d
}
# A short run of this deck in folder d at PE PO for ncyc input cycles, saving what
# tadlo.rj delays reads.
proc short_deck {d title PE PO ncyc} {
    global ctx T
    file delete -force $d
    circuit::prepare $d $ctx
    set probes [rjpy probes --pe $PE --po $PO --prefix xdut.]
    circuit::write $d/deck.sp [pb_deck $title $PE $PO [expr {($ncyc + 0.25) * $T}] "wrdata waves.txt $probes\n"]
}
proc short_run {d} {
    set failed [run_decks [list $d] 1]
    if {[llength $failed]} { puts stderr "powerblocks: the run in $d failed (log $d/run.log)"; exit 1 }
}
proc delays_of {d PE PO} {
    global vdd
    return [figs [rjpy delays --waves $d/waves.txt --pe $PE --po $PO --vdd $vdd --prefix xdut.]]
}
proc lock_of {D PE PO stages} {
    global T
    set a {}
    dict for {k v} $D { if {![string match stage_* $k]} { lappend a --delay $k=$v } }
    return [figs [rjpy lock --pe $PE --po $PO --period-ps [expr {$T * 1e12}] {*}$a \
        --stage-e [lindex $stages 0] --stage-o [lindex $stages 1]]]
}
set lockrec [file join $dir lock.txt]
if {$pos ne ""} {
    lassign $pos PE PO
    set note "given"
} elseif {$MEASURE_ONLY} {
    # the record of the run's own search
    if {![file exists $lockrec] || ![regexp -line {^positions = (\d+) (\d+)$} [circuit::slurp $lockrec] -> PE PO]} {
        puts stderr "powerblocks: -measure-only: $lockrec holds no positions; give -positions"; exit 1
    }
    set note "lock positions found on this deck, [file tail $lockrec]"
} else {
    lassign [rjpy find-positions] FE FO
    set find [file join $dir find]
    short_deck $find "powerblocks finder at $corner: the lines at $FE $FO" $FE $FO $FIND_CYCLES
    if {$DRY} {
        # the lock's positions come from the finder's run: the main deck at the finder's
        set PE $FE; set PO $FO
        set note "dry run: the finder's positions, not the lock's"
    } else {
        file delete -force $lockrec
        short_run $find
        set D [delays_of $find $FE $FO]
        set stages [list [dict get $D stage_e] [dict get $D stage_o]]
        set rec [list "finder = $FE $FO" "finder_delays_ps = [join [lmap {k v} $D {format %s=%s $k $v}] { }]"]
        puts "powerblocks: the finder at $FE / $FO: [join [lmap {k v} $D {format "%s %.3f" $k $v}] {, }] ps"
        set L [lock_of $D $FE $FO $stages]
        set P [list [dict get $L pos_even] [dict get $L pos_odd]]
        set path [dict get $L path_ps]
        for {set try 1} {1} {incr try} {
            lassign $P PE PO
            set d [file join $dir [expr {$try == 1 ? "ref" : "ref_$try"}]]
            set ncyc [expr {6 + max(1, int(ceil(($path * 1e-12 + 100e-12) / $T)))}]
            short_deck $d "powerblocks reference at $corner: the lines at $PE $PO" $PE $PO $ncyc
            short_run $d
            set L [lock_of [delays_of $d $PE $PO] $PE $PO $stages]
            set le [dict get $L pos_even]; set lo [dict get $L pos_odd]
            puts "powerblocks: reference at $PE / $PO: its lock positions $le / $lo (N = [dict get $L periods])"
            lappend rec "reference_$try = $PE $PO, its own lock $le $lo, N [dict get $L periods]"
            if {abs($le - $PE) <= $POS_TOL && abs($lo - $PO) <= $POS_TOL} break
            if {$try >= $MAX_TRIES} {
                puts stderr "powerblocks: the reference's lock positions ($le / $lo) still lie more than $POS_TOL codes from the ones simulated ($PE / $PO) after $try runs"; exit 1
            }
            set P [list $le $lo]
            set path [dict get $L path_ps]
        }
        lappend rec "positions = $PE $PO" ""
        circuit::write $lockrec [join $rec \n]
        set note "lock positions found on this deck"
        if {[dict get $opts -find-only]} { puts "powerblocks: lock positions $PE / $PO written to $lockrec; -find-only: no main run"; exit 0 }
    }
}
if {!$MEASURE_ONLY} { file delete -force $run; circuit::prepare $run $ctx }
puts "powerblocks: corner $corner, positions even $PE odd $PO ($note), run folder $dir"
set deck [main_deck $PE $PO]
if {$MEASURE_ONLY} {
    if {![file exists $run/deck.sp] || [circuit::slurp $run/deck.sp] ne $deck || ![circuit::run_ok $run]} {
        puts stderr "powerblocks: -measure-only: $run holds no finished run of this deck"; exit 1
    }
} else {
    circuit::write $run/deck.sp $deck
    circuit::write $run/commit.txt "[tree_commit]\n"
}
circuit::write $run/window.txt [join [list "corner = $corner" "vdd = $vdd" "period_ps = [expr {$T * 1e12}]" \
    "release_ns = [expr {$t_rel * 1e9}]" "window_ns = [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]" \
    "sequences = $WIN_SEQS" "steps = $STEPS" "method = $METHOD" "positions = $PE $PO" "rsup_ohm = $supplies::RSUP" ""] \n]
if {$DRY} { puts "powerblocks: dry run: wrote $run/deck.sp[expr {[info exists find] ? " and $find/deck.sp" : ""}], not run"; exit 0 }

if {!$MEASURE_ONLY} {
    set t_start [clock seconds]
    set failed [run_decks [list $run] 1]
    set wall [expr {[clock seconds] - $t_start}]
    if {[llength $failed]} { puts stderr "powerblocks: the run failed (log $run/run.log)"; exit 1 }
    circuit::write $run/wall.txt "$wall\n"
}
if {[file exists $run/wall.txt]} { set wall [string trim [circuit::slurp $run/wall.txt]] } else { set wall ? }
if {[regexp -line {^Total analysis time \(seconds\) = ([0-9.]+)} [circuit::slurp $run/run.log] -> sec]} {
    puts "powerblocks: analysis time $sec s, wall time $wall s (one ngspice thread)"
}

# ---- figures --------------------------------------------------------------------------------
# The run's commit (written before the run) and the measurement's, for the table's heading.
set mcommit [tree_commit]
if {[file exists $run/commit.txt]} { set commit [string trim [circuit::slurp $run/commit.txt]] } else { set commit "unknown" }
if {$commit ne $mcommit} { append commit ", measured on commit $mcommit" }
set rel [expr {[string first "$root/" $dir] == 0 ? [string range $dir [string length "$root/"] end] : $dir}]
set source "Generated by `python3 -m tadlo.blockpower` (benches/powerblocks.tcl, `make powerblocks CORNER=$corner`) from the run in $rel/run, commit $commit (schematic, pre-layout): the analog top at $corner, 4.8 GHz, 20 % input duty, fixed codes $PE / $PO ($note), [format %d $STEPS] steps an input cycle ($METHOD), mean over [expr {$WIN_SEQS * $SEQ_CYCLES}] input cycles ($WIN_SEQS duty sequences) from [format %.3f [expr {$t0 * 1e9}]] ns; each block fed from VDDA through $supplies::RSUP ohm."
set bp [list python3 -m tadlo.blockpower --supplies $run/supplies.txt --waves $run/waves.txt \
    --vdd $vdd --rsup $supplies::RSUP --period-ps [expr {$T * 1e12}] \
    --window-ns [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] --sequences $WIN_SEQS \
    --positions $PE,$PO --slope-ps $slope --lock-band $LOCK_BAND --table $dir/powerblocks.md --source $source]
foreach g [supplies::groups] { lappend bp --block "$g=v([supplies::node $g])" }
set rc [catch {exec {*}$bp 2>@1} out]
regsub {\n?child process exited abnormally$} $out {} out
puts $out
if {$rc} { puts stderr "powerblocks: the measurement failed (above)"; exit 1 }
