# line.tcl -- bench `line`: the delay span of one line (coarse + phase mixer).
#
#   under signoff:  tclsh benches/line.tcl          (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/line.tcl -corner ff ?-dir DIR? ?-positions 0,16,...? ?-jobs N?
#
# One copy of the line for each controller position P (codes held by DC sources through
# kit inverters, as the logic's bridges drive them), each in its own run, takes E's clock
# at its working rate (2.4 GHz, half the 4.8 GHz input) from a kit inverter and drives a
# copy of the XOR's input, its real load. The run starts from its operating point and
# sends two periods: the second rising and falling edges at the driver's output are the
# measured ones, each after two edges at the working rate, as in the loop. Edges pair by
# count (the k-th edge of the line's output is the k-th of its input); the first edges'
# delays must agree with the second ones', which catches a pairing slip. The delay is
# measured at vdd/2 (ngspice meas, in the control block). span_ps is the delay at the top
# position (368) less that at the bottom (0), the smaller of the rising and falling spans.
# With -positions the script also prints delay_ps_P (the mean of rising and falling) and
# writes delays.csv for the delay-per-code plot.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

set run [circuit::context line $argv [dict create -positions {0 368} -jobs 0]]
set opts [dict get $run opts]
set ctx [dict get $run ctx]
set dir [dict get $run dir]
set positions [lsort -integer -unique [concat {0 368} [split [dict get $opts -positions] ", "]]]

# E's clock at its working rate, 2.4 GHz, with 15 ps edges from 50 ps. The driver's output
# falls at about t0, rises at t0 + T/2, falls at t0 + T and rises at t0 + 1.5 T; the run ends
# DMAX after the last of them: any delay up to DMAX (0.9 ns, the longest that the earlier
# 500 MHz clock paired, 0.45 of its period) is measured, and a longer one fails the run.
set T [expr {1 / 2.4e9}]
set t0 50e-12
set DMAX 0.9e-9
set tstop [expr {$t0 + 1.5 * $T + 15e-12 + $DMAX}]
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
if {$jobs <= 0} { set jobs [expr {min(8, [exec nproc])}] }
set failed [circuit::run_all $dirs $jobs]
if {[llength $failed]} { puts stderr "line: runs failed: [join $failed {, }]"; exit 1 }
foreach P $positions {
    set log [circuit::slurp [file join $dir p$P run.log]]
    foreach e {r f} {
        foreach n {1 2} {
            if {![regexp "\nd$e$n\\s+=\\s+(\[-+0-9.eE\]+)" $log -> v]} {
                puts stderr "line: measurement d$e$n at position $P failed"; exit 1
            }
            set m($e$n) [expr {$v * 1e12}]
        }
        set del($e,$P) $m(${e}2)
        # Pairing by count: the first and second edges of a sense show nearly the same delay
        # (at ff the first rise, after one edge, agrees with the second to 0.01 ps; the first
        # fall, straight after the operating point, is about 3 ps slower); a slipped pairing
        # moves one of them by a half period (208 ps) or more.
        if {abs($m(${e}2) - $m(${e}1)) > 0.1 * $T * 1e12} {
            puts stderr [format "line: position %d, d%s: first edge %.3f ps, second %.3f ps: edges do not pair" $P $e $m(${e}1) $m(${e}2)]
            exit 1
        }
    }
}
foreach P $positions {
    if {$del(r,$P) <= 0 || $del(f,$P) <= 0 || $del(r,$P) > $DMAX * 1e12 || $del(f,$P) > $DMAX * 1e12} {
        puts stderr "line: delay at $P ($del(r,$P), $del(f,$P) ps) outside (0, [expr {$DMAX * 1e12}] ps)"; exit 1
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
