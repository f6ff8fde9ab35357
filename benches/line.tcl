#!/usr/bin/env tclsh
# line.tcl -- bench `line`: the delay span of one line (coarse + phase mixer).
#
#   under signoff:  tclsh benches/line.tcl          (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/line.tcl -corner ff ?-dir DIR? ?-positions 0,16,...? ?-jobs N?
#
# One copy of the line for each controller position P (codes held by DC sources through
# kit inverters, as the logic's bridges drive them), each in its own run, takes a slow
# clock from a kit inverter and drives a copy of the XOR's input, its real load. The delay from the driver's
# output to each line's output is measured at its rising and at its falling edges
# (ngspice .meas, at vdd/2). span_ps is the delay at the top position (368) less that
# at the bottom (0), the smaller of the rising and falling spans. With -positions the
# script also prints delay_ps_P (the mean of rising and falling) for a delay-per-code table.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

set opts [dict create -corner "" -dir "" -positions {0 368} -jobs 0]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "line.tcl: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[info exists env(SIGNOFF_DIR)] && [dict get $opts -corner] eq ""} {
    set ctx [dict create mode signoff]
    set dir $env(SIGNOFF_DIR)
} else {
    source [file join $root scripts corners.tcl]
    set corner [dict get $opts -corner]
    if {$corner eq ""} { set corner tt }
    set all [corners::load [file join $root signoff tadlo.limits.toml]]
    set ctx [dict create mode hand corner [dict get $all $corner] behavioural {}]
    set dir [dict get $opts -dir]
    if {$dir eq ""} { set dir [file join $root build run line_$corner] }
}
set positions [lsort -integer -unique [concat {0 368} [split [dict get $opts -positions] ", "]]]
file mkdir $dir
set dir [file normalize $dir]

# A slow clock (2 ns period) so that every delay, up to the top position, is less than half
# a period and the edges pair by count; the line is static CMOS, so its delay is that at
# 2.4 GHz.
set T2 2e-9
set ncyc 3
set tstop [expr {250e-12 + $ncyc * $T2}]
# One deck for each position, run side by side (one ngspice thread each).
set dirs {}
foreach P $positions {
    set d [file join $dir p$P]
    circuit::prepare $d $ctx
    set t "* line delay at position $P\n.include header.spice\n.include cells.spice\n"
    # As in the loop bench: gear integration, KLU, rshunt, and a power-up from all nodes at 0.
    append t ".options method=gear klu rshunt=1e12\nVDD VDD 0 PWL(0 0 100p {vdd})\nVSS VSS 0 0\n"
    append t "VIN src 0 PULSE(0 {vdd} 250p 15p 15p [format %.6e [expr {$T2 / 2 - 15e-12}]] [format %.6e $T2])\n"
    append t "RIN src drv_in 100\nXD VSS VDD drv_in in_b INVx1_ASAP7_75t_L\n"
    set c [circuit::codes $P]
    set pins {}
    foreach b [concat [dict get $c C] [dict get $c F]] k [circuit::code_pins _] {
        set lvl [expr {$b ? 0 : "{vdd}"}]
        append t "V$k s$k 0 $lvl\nXI$k VSS VDD s$k $k INVx1_ASAP7_75t_L\n"
        lappend pins $k
    }
    append t "XL in_b $pins out VDD VSS line\nXX out VSS x VDD VSS xor\n"
    append t ".tran 1p [format %.6e $tstop] 0 1p uic\n"
    # Edges well after power-up: the driver's rise at 3.26 ns and fall at 4.26 ns, and the
    # line's first edge of the same sense after 3 ns and 4 ns (every delay is under 1 ns,
    # so the edge before that came from the driver's edge a period earlier).
    append t ".meas tran dr TRIG v(in_b) VAL={vdd/2} TD=3n RISE=1 TARG v(out) VAL={vdd/2} TD=3n RISE=1\n"
    append t ".meas tran df TRIG v(in_b) VAL={vdd/2} TD=4n FALL=1 TARG v(out) VAL={vdd/2} TD=4n FALL=1\n"
    append t ".control\nrun\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $t
    lappend dirs $d
}
set jobs [dict get $opts -jobs]
if {$jobs <= 0} { set jobs [expr {min(8, [exec nproc])}] }
set failed [circuit::run_all $dirs $jobs]
if {[llength $failed]} { puts stderr "line: runs failed: [join $failed {, }]"; exit 1 }
foreach P $positions {
    set log [circuit::slurp [file join $dir p$P run.log]]
    foreach e {r f} {
        if {![regexp "\nd$e\\s+=\\s+(\[-+0-9.eE\]+)" $log -> v]} {
            puts stderr "line: measurement d$e at position $P failed"; exit 1
        }
        set del($e,$P) [expr {$v * 1e12}]
    }
}
# The edge pairing holds while every delay is under half the clock's period: check it.
foreach P $positions {
    if {$del(r,$P) <= 0 || $del(f,$P) <= 0 || $del(r,$P) > 0.45 * $T2 * 1e12 || $del(f,$P) > 0.45 * $T2 * 1e12} {
        puts stderr "line: delay at $P ($del(r,$P) ps) outside (0, 0.45 of the clock's period)"; exit 1
    }
    puts [format "delay_ps_%d = %.3f" $P [expr {($del(r,$P) + $del(f,$P)) / 2}]]
}
# The table behind the delay-per-code plot (scripts/plot_delay.py): position, rising and
# falling delay in ps.
set csv "position,rise_ps,fall_ps\n"
foreach P $positions { append csv [format "%d,%.4f,%.4f\n" $P $del(r,$P) $del(f,$P)] }
circuit::write [file join $dir delays.csv] $csv
set sr [expr {$del(r,368) - $del(r,0)}]
set sf [expr {$del(f,368) - $del(f,0)}]
puts [format "span_rise_ps = %.3f" $sr]
puts [format "span_fall_ps = %.3f" $sf]
puts [format "span_ps = %.3f" [expr {min($sr, $sf)}]]
