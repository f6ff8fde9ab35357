# line.tcl -- bench `line`: the delay span of one line (coarse + phase mixer).
#
#   under signoff:  tclsh benches/line.tcl          (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/line.tcl -corner ff ?-dir DIR? ?-positions 0,16,...? ?-jobs N?
#                       ?-skew 0|1? ?-lock PE,PO? ?-seeds 1,2,...? ?-alt-edges N? ?-dry-run 1?
#   its tests:      tclsh benches/line.tcl -selftest
#
# By hand, -dry-run 1 writes the first runs' decks (each position's, and the skew's first
# nominal run) and runs none; it prints what would follow (the skew part's runs, whose
# positions come from the first run).
#
# One copy of the line for each controller position P (codes held by DC sources through
# kit inverters, as the logic's bridges drive them), each in its own run, takes E's clock
# at its working rate (2.4 GHz, half the 4.8 GHz input) from a kit inverter and drives a
# copy of the XOR's input, its real load. The run starts from its operating point and
# lasts four periods: the second rising and falling edges at the driver's output are the
# measured ones, each after two edges at the working rate, as in the loop. Edges pair by
# count (the k-th edge of the line's output is the k-th of its input); the first edges'
# delays must agree with the second ones', which catches a pairing slip. The delay is
# measured at vdd/2 (ngspice meas, in the control block). span_ps is the delay at the top
# position (circuit::top, 432) less that at the bottom (0), the smaller of the rising and falling spans.
# With -positions the script also prints delay_ps_P (the mean of rising and falling) and
# writes delays.csv for the delay-per-code plot.
#
# The lines' rise/fall skew under mismatch (skew_*): the whole analog top open loop at fixed
# codes (benches/lib/pathdeck.tcl: the input pins through 100 ohm, div2 driving both lines,
# the XOR, the replica and the buffer as their loads), one run for each seed 1 to 16 in
# which the even and the odd line each carry their own mismatched coarse and pmix
# (tadlo.lineskew lines: the project's convention, a 15 mV sigma threshold draw on every
# transistor instance by tadlo.mismatch, each copy drawing with its instance path as scope;
# every other block nominal), and one run without mismatch. A line's skew is the delay of
# its rising input edge less that of its falling one (E to DE, O to DO; the second edge of
# each sense, tadlo.lineskew). The positions: under signoff the bench finds the lock
# positions at its corner itself, from one nominal run at a guessed pair (FB's offset from
# the input's rising crossing and CKOUT's high time, with the delay per position from the
# span runs: tadlo.lineskew lock_positions); by hand -lock PE,PO gives them. Prints
# skew_e_seedN_ps, skew_o_seedN_ps, skew_e_nominal_ps, skew_o_nominal_ps, skew_nominal_ps (the
# larger in magnitude), skew_worst_ps (the
# skew of largest magnitude over the seeds and both lines, signed), skew_worst_seed,
# skew_worst_line (0 even, 1 odd), skew_sigma_ps (the larger of the lines' sigmas over the
# seeds), skew_e/o_sigma_ps, skew_e/o_mean_ps, and the nominal run's alternation of CKOUT's
# edges by stage (alt_*). -skew 0 leaves it out; -seeds (by hand) chooses seeds.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# --- Measurement: from the run logs to the span (tested by `tclsh benches/line.tcl -selftest`)

# The four delays of one run, in ps, from its ngspice log: a dict dr1 dr2 df1 df2 (rising and
# falling, first and second edges). A missing or unreadable value is an error.
proc line_delays {log} {
    set m [dict create]
    foreach k {dr1 dr2 df1 df2} {
        if {![regexp "(?:^|\n)$k\\s+=\\s+(\\S+)" $log -> v]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
            error "measurement $k missing or unreadable"
        }
        dict set m $k [expr {$v * 1e12}]
    }
    return $m
}
# The measured delays of one run (the second edges), checked: a dict r f in ps. Edges pair by
# count; the first and second edges of a sense show nearly the same delay (the first rise,
# after one edge, agrees with the second to 0.03 ps at tt and ff; the first fall, straight
# after the operating point, is 3 ps slower at ff and 4.5 ps at tt), and a slipped pairing
# moves one of them by a half period or more, so a difference over a tenth of the period T_ps is an error. So is a delay
# outside 0 to dmax_ps.
proc line_checked {m T_ps dmax_ps} {
    set out [dict create]
    foreach e {r f} {
        set d1 [dict get $m d${e}1]
        set d2 [dict get $m d${e}2]
        if {abs($d2 - $d1) > 0.1 * $T_ps} {
            error [format "d%s: first edge %.3f ps, second %.3f ps: the edges do not pair" $e $d1 $d2]
        }
        if {$d2 <= 0 || $d2 > $dmax_ps} {
            error [format "d%s = %.3f ps outside 0 to %.1f ps" $e $d2 $dmax_ps]
        }
        dict set out $e $d2
    }
    return $out
}
# The span from the bottom's and the top's checked delays: a dict rise fall span, in ps; span is
# the smaller of the rising and falling spans.
proc line_span {bottom top} {
    set sr [expr {[dict get $top r] - [dict get $bottom r]}]
    set sf [expr {[dict get $top f] - [dict get $bottom f]}]
    return [dict create rise $sr fall $sf span [expr {min($sr, $sf)}]]
}
# Known answers, both orders where a worst is taken, and inputs that must fail.
proc line_log4 {r1 r2 f1 f2} {
    set l "junk\n"
    foreach k {dr1 df1 dr2 df2} v [list $r1 $f1 $r2 $f2] {
        append l [format "%-20s=  %s targ=  2.0e-09 trig=  1.0e-09\n" $k $v]
    }
    return "${l}bench-done\n"
}
proc line_selftest {} {
    set fails 0
    set expect {{name got want} {
        upvar fails fails
        if {abs($got - $want) > 1e-6} { puts "FAIL $name: $got, expected $want"; incr fails } else { puts "ok   $name" }
    }}
    set expect_error {{name script} {
        upvar fails fails
        if {[catch {uplevel 1 $script} msg]} { puts "ok   $name ($msg)" } else { puts "FAIL $name: no error"; incr fails }
    }}
    # parsing: seconds to ps, each name to its own value (a swapped edge or order shows)
    set m [line_delays [line_log4 1.0e-10 1.01e-10 1.2e-10 1.21e-10]]
    apply $expect "dr1 in ps" [dict get $m dr1] 100.0
    apply $expect "dr2 in ps" [dict get $m dr2] 101.0
    apply $expect "df1 in ps" [dict get $m df1] 120.0
    apply $expect "df2 in ps" [dict get $m df2] 121.0
    # the second edges are the measured ones
    set b [line_checked $m 416.667 900]
    apply $expect "rise is dr2" [dict get $b r] 101.0
    apply $expect "fall is df2" [dict get $b f] 121.0
    # span: top less bottom, the smaller of the two, with either edge the smaller
    set s [line_span $b [dict create r 601.0 f 661.0]]
    apply $expect "span rise" [dict get $s rise] 500.0
    apply $expect "span fall" [dict get $s fall] 540.0
    apply $expect "span is the smaller (rise)" [dict get $s span] 500.0
    apply $expect "span is the smaller (fall)" [dict get [line_span $b [dict create r 661.0 f 601.0]] span] 480.0
    # must fail: a missing line, a garbled value, a failed meas, a slipped pairing, a delay out of range
    apply $expect_error "missing df2" { line_delays [string map {"df2 " "xx2 "} [line_log4 1e-10 1e-10 1e-10 1e-10]] }
    apply $expect_error "garbled dr1" { line_delays [string map {"=  1.0e-10" "=  nan"} [line_log4 1.0e-10 1e-10 1e-10 1e-10]] }
    apply $expect_error "garbled dr2" { line_delays [string map {"=  1.01e-10" "=  1.0.1e-10"} [line_log4 1.0e-10 1.01e-10 1e-10 1e-10]] }
    apply $expect_error "failed meas" { line_delays "meas tran dr1 trig v(in_b) targ v(out) failed!\n" }
    apply $expect_error "pairing slip" { line_checked [dict create dr1 100.0 dr2 308.0 df1 120.0 df2 121.0] 416.667 900 }
    apply $expect_error "negative delay" { line_checked [dict create dr1 -5.0 dr2 -5.0 df1 120.0 df2 121.0] 416.667 900 }
    apply $expect_error "delay over dmax" { line_checked [dict create dr1 950.0 dr2 950.0 df1 120.0 df2 121.0] 416.667 900 }
    puts [expr {$fails ? "line selftest: $fails failed" : "line selftest: all passed"}]
    return $fails
}
if {[lindex $argv 0] eq "-selftest"} { exit [expr {[line_selftest] ? 1 : 0}] }

source [file join $here lib pathdeck.tcl]
set TOP [circuit::top]
set run [circuit::context line $argv [dict create -positions [list 0 $TOP] -jobs 0 -skew 1 -lock "" \
    -seeds "" -alt-edges 4 -reuse 0 -slope-ps "" -dry-run 0]]
set opts [dict get $run opts]
set ctx [dict get $run ctx]
set dir [dict get $run dir]
set vdd [dict get $run vdd]
foreach {o v} {-lock "" -seeds "" -alt-edges 4 -reuse 0 -slope-ps "" -dry-run 0} {
    if {[dict get $opts $o] ne $v && [dict get $ctx mode] eq "signoff"} {
        puts stderr "line: $o is for runs by hand, not for signoff"; exit 2
    }
}
set SKEW [dict get $opts -skew]
set SEEDS {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
if {[dict get $opts -seeds] ne ""} { set SEEDS [split [dict get $opts -seeds] ,] }
# The guessed positions of the signoff run's first nominal path run (any pair will do: the
# bench moves from it to the lock positions at its corner).
set GUESS {144 216}
set ALT_EDGES [dict get $opts -alt-edges]
# By hand, -reuse 1 keeps the runs of an earlier call in the same folder that ended well (the
# same deck, byte for byte) and runs only the others.
proc run_new {dirs jobs} {
    global opts
    set todo {}
    foreach d $dirs {
        if {[dict get $opts -reuse] && [file exists $d/deck.sp.done]
                && [circuit::slurp $d/deck.sp.done] eq [circuit::slurp $d/deck.sp] && [circuit::run_ok $d]} continue
        lappend todo $d
    }
    set failed [circuit::run_all $todo $jobs]
    foreach d $todo { if {$d ni $failed} { file copy -force $d/deck.sp $d/deck.sp.done } }
    return $failed
}
set positions [lsort -integer -unique [concat [list 0 $TOP] [split [dict get $opts -positions] ", "]]]
# By hand, -slope-ps S (with -lock) runs only the bottom position for the span part and takes
# the delay per position as S: at ss the top position's delay (over 1 ns) is beyond what the
# span run measures, and the skew part needs only the delay estimates.
set SPAN 1
if {[dict get $opts -slope-ps] ne ""} {
    if {[dict get $opts -lock] eq ""} { puts stderr "line: -slope-ps needs -lock"; exit 2 }
    set SPAN 0
    set positions {0}
}

# E's clock at its working rate, 2.4 GHz, with 15 ps edges from 50 ps. The driver's output
# falls at about t0, rises at t0 + T/2, falls at t0 + T and rises at t0 + 1.5 T; the run lasts
# NPER periods from t0, so any delay up to DMAX = (NPER - 1.5) T less the driver's edge
# (1.03 ns; the earlier 500 MHz clock paired up to 0.9 ns) is measured, and a longer one
# fails the run.
set T [expr {1 / 2.4e9}]
set t0 50e-12
set NPER 4
set tstop [expr {$t0 + $NPER * $T}]
set DMAX [expr {($NPER - 1.5) * $T - 15e-12}]
# One deck for each position, run side by side (one ngspice thread each).
set dirs {}
foreach P $positions {
    set d [file join $dir p$P]
    circuit::prepare $d $ctx
    set t "* line delay at position $P\n.include header.spice\n.include cells.spice\n"
    # Gear integration, KLU and rshunt as in the loop bench; the supply is on from the start
    # and the run starts from the operating point with the driver's input low.
    append t ".options method=gear klu rshunt=1e12\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append t "VIN src 0 PULSE(0 {vdd} [format %.6e $t0] 15p 15p [format %.6e [expr {$T / 2 - 15e-12}]] [format %.6e $T])\n"
    append t "RIN src drv_in 100\nXD VSS VDD drv_in in_b INVx1_ASAP7_75t_L\n"
    set c [circuit::codes $P]
    set pins {}
    foreach b [concat [dict get $c C] [dict get $c F]] k [circuit::code_pins _] {
        set lvl [expr {$b ? 0 : "{vdd}"}]
        append t "V$k s$k 0 $lvl\nXI$k VSS VDD s$k $k INVx1_ASAP7_75t_L\n"
        lappend pins $k
    }
    append t "XL in_b $pins out VDD VSS line\nXX out VSS x VDD VSS xor\n"
    # A 1 ps step throughout: the step at which the line's figures have always been taken.
    append t ".tran 1p [format %.6e $tstop] 0 1p\n"
    # The measurements are meas commands after run, not .meas cards: with .meas cards and a
    # control block, ngspice -b runs the whole transient a second time after the block.
    append t ".control\nrun\nlet vh = v(VDD)\[0\]/2\n"
    foreach n {1 2} {
        append t "meas tran dr$n TRIG v(in_b) VAL=\$&vh RISE=$n TARG v(out) VAL=\$&vh RISE=$n\n"
        append t "meas tran df$n TRIG v(in_b) VAL=\$&vh FALL=$n TARG v(out) VAL=\$&vh FALL=$n\n"
    }
    append t "rusage everything\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $t
    lappend dirs $d
}
set jobs [dict get $opts -jobs]
if {$jobs <= 0} { set jobs [expr {min(8, [circuit::cores])}] }
# The skew's first path run, beside the span runs: the nominal top at the given positions
# (by hand) or at the guess (signoff), long enough for any position's delay.
set Tin [pathdeck::period]
if {$SKEW} {
    if {[dict get $opts -lock] ne ""} {
        lassign [split [dict get $opts -lock] ,] PE PO
        set pos0 [list $PE $PO]
    } else {
        set pos0 $GUESS
    }
    set d0 [file join $dir skew_first]
    circuit::prepare $d0 $ctx
    # at least 4 edges: the alternation skips the first two (after the start)
    set n0 [expr {max(4, $ALT_EDGES)}]
    set DMAX0 900e-12
    circuit::write $d0/deck.sp [pathdeck::deck "the top open loop at positions $pos0, nominal" {*}$pos0 \
        [pathdeck::tstop $n0 $DMAX0]]
    lappend dirs $d0
}
if {[dict get $opts -dry-run]} {
    puts "line: dry run: wrote [join [lmap d $dirs {file join $d deck.sp}] {, }], not run"
    if {$SKEW} {
        puts "line: then (not written): the skew part's nominal run and one run a seed ([join $SEEDS ,]) at the\
            lock positions [expr {[dict get $opts -lock] ne "" ? "given, [dict get $opts -lock]" : "that the first run gives"}]"
    }
    exit 0
}
set failed [run_new $dirs $jobs]
if {[llength $failed]} { puts stderr "line: runs failed: [join $failed {, }]"; exit 1 }
foreach P $positions {
    if {[catch {
        set m [line_delays [circuit::slurp [file join $dir p$P run.log]]]
        set d [line_checked $m [expr {$T * 1e12}] [expr {$DMAX * 1e12}]]
    } msg]} {
        puts stderr "line: position $P: $msg"; exit 1
    }
    set del(r,$P) [dict get $d r]
    set del(f,$P) [dict get $d f]
    set chk($P) $d
    puts [format "delay_ps_%d = %.3f" $P [expr {($del(r,$P) + $del(f,$P)) / 2}]]
}
# The table behind the delay-per-code plot (scripts/plot_delay.py): position, rising and
# falling delay in ps.
set csv "position,rise_ps,fall_ps\n"
foreach P $positions { append csv [format "%d,%.4f,%.4f\n" $P $del(r,$P) $del(f,$P)] }
circuit::write [file join $dir delays.csv] $csv
if {$SPAN} {
    set s [line_span $chk(0) $chk($TOP)]
    puts [format "span_rise_ps = %.3f" [dict get $s rise]]
    puts [format "span_fall_ps = %.3f" [dict get $s fall]]
    puts [format "span_ps = %.3f" [dict get $s span]]
}
if {!$SKEW} { exit 0 }

# ---- the lines' rise/fall skew under mismatch ----------------------------------------------
# The delay per position (ps), the mean of the rising and falling spans, and each position's
# delay estimate (which sets how long a run lasts and which of a line's output edges are the
# start's settling).
if {$SPAN} {
    set slope [expr {([dict get $s rise] + [dict get $s fall]) / 2.0 / double($TOP)}]
} else {
    set slope [dict get $opts -slope-ps]
    puts "skew_slope_ps = $slope (given)"
}
proc dest_ps {P} {
    global del slope
    return [expr {($del(r,0) + $del(f,0)) / 2.0 + $P * $slope}]
}
proc path_figs {d P_E P_O n dmax_ps args} {
    global vdd Tin
    set from [expr {([pathdeck::t_first] - $Tin / 4) * 1e9}]
    if {[catch {exec python3 -m tadlo.lineskew path --waves [file join $d waves.txt] --vdd $vdd \
            --period-ps [expr {$Tin * 1e12}] --from-ns $from --dmax-ps $dmax_ps --edges $n \
            --dest-ps [format %.1f,%.1f [dest_ps $P_E] [dest_ps $P_O]] {*}$args} out]} {
        puts stderr "line: [file tail $d]: $out"; exit 1
    }
    set f [dict create]
    foreach line [split $out \n] { if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set f $k $v } }
    return [list $f $out]
}
set d0 [file join $dir skew_first]
if {[dict get $opts -lock] ne ""} {
    set PE [lindex $pos0 0]; set PO [lindex $pos0 1]
    lassign [path_figs $d0 $PE $PO $n0 [expr {$DMAX0 * 1e12}] --alternation] f0 out0
} else {
    lassign [path_figs $d0 {*}$GUESS $n0 [expr {$DMAX0 * 1e12}] --alternation \
        --lock [format %d,%d,%.6f {*}$GUESS $slope]] f0 out0
    set PE [dict get $f0 lock_e]; set PO [dict get $f0 lock_o]
    puts [format "skew_guess = %d %d, FB offset %.2f ps, CKOUT high %.2f ps" {*}$GUESS \
        [dict get $f0 fb_offset_ps] [dict get $f0 ckout_high_ps]]
}
puts "skew_lock_e = $PE"
puts "skew_lock_o = $PO"
# Every run from here: three edges of E and of O (the first after the start is not measured),
# each line's delay bounded by its estimate and 80 ps (the mismatch moves it by a few ps).
set dmax [expr {max([dest_ps $PE], [dest_ps $PO]) + 80.0}]
set tstop [pathdeck::tstop 3 [expr {$dmax * 1e-12}]]
set sdirs {}
set nominal_again [expr {$pos0 ne [list $PE $PO]}]
if {$nominal_again} {
    set dn [file join $dir skew_nominal]
    circuit::prepare $dn $ctx
    circuit::write $dn/deck.sp [pathdeck::deck "the top open loop at the lock positions $PE $PO, nominal" $PE $PO \
        [pathdeck::tstop $n0 [expr {$dmax * 1e-12}]]]
    lappend sdirs $dn
}
set ndev_line [circuit::count_devices [list [circuit::slurp [file join $d0 cells.spice]] \
    [circuit::slurp $root/spice/line.spice] \
    {*}[expr {[dict get $ctx mode] eq "signoff" ? [list [circuit::slurp $env(SIGNOFF_NETLIST)]] : {}}]] line]
foreach seed $SEEDS {
    set ds [file join $dir skew_seed$seed]
    circuit::prepare $ds $ctx
    if {[catch {pathdeck::mismatched $ctx $ds $seed} mm]} { puts stderr "line: seed $seed: $mm"; exit 1 }
    lassign $mm top extra ndev mout
    # both lines, every transistor of each shifted
    if {$ndev != 2 * $ndev_line} {
        puts stderr "line: seed $seed: $ndev devices shifted, the two lines have [expr {2 * $ndev_line}] transistors"; exit 1
    }
    circuit::write $ds/deck.sp [pathdeck::deck "the top open loop at $PE $PO, lines of seed $seed" $PE $PO $tstop $top $extra]
    lappend sdirs $ds
}
set failed [run_new $sdirs $jobs]
if {[llength $failed]} { puts stderr "line: skew runs failed: [join $failed {, }]"; exit 1 }
if {$nominal_again} {
    lassign [path_figs [file join $dir skew_nominal] $PE $PO $n0 $dmax --alternation] fn outn
} else {
    lassign [path_figs $d0 $PE $PO $n0 [expr {$DMAX0 * 1e12}] --alternation] fn outn
}
foreach line [split $outn \n] { if {[string match alt_* $line] || [string match offsets_* $line]} { puts $line } }
puts [format "skew_e_nominal_ps = %.4f" [dict get $fn skew_e_ps]]
puts [format "skew_o_nominal_ps = %.4f" [dict get $fn skew_o_ps]]
# the nominal lines' skew of larger magnitude, signed
set sn [expr {abs([dict get $fn skew_e_ps]) >= abs([dict get $fn skew_o_ps]) ? [dict get $fn skew_e_ps] : [dict get $fn skew_o_ps]}]
puts [format "skew_nominal_ps = %.4f" $sn]
set args {}
foreach seed $SEEDS {
    lassign [path_figs [file join $dir skew_seed$seed] $PE $PO 3 $dmax] f out
    foreach h {e o} {
        puts [format "skew_%s_seed%d_ps = %.4f" $h $seed [dict get $f skew_${h}_ps]]
        puts [format "delay_%s_seed%d_ps = %.4f %.4f" $h $seed [dict get $f rise_${h}_ps] [dict get $f fall_${h}_ps]]
    }
    lappend args --skew [format %d:%s:%s $seed [dict get $f skew_e_ps] [dict get $f skew_o_ps]]
}
if {[llength $SEEDS] >= 2} {
    if {[catch {exec python3 -m tadlo.lineskew summary {*}$args} sum]} { puts stderr "line: $sum"; exit 1 }
    puts $sum
}
puts "skew_devices_shifted = [expr {2 * $ndev_line}]"
