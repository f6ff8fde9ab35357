#!/usr/bin/env tclsh
# model.tcl -- the phase-domain model from a typed-in table, by hand (bench model's procedure
# without the transistor runs that give it its parameters under signoff).
#
#   tclsh benches/model.tcl -corner tt -table tests/cases/model_tt.txt \
#       ?-pd_offset_ps X? ?-dd_offset_pct Y? ?-dir DIR?
#
# The table file holds 'key = value' lines (corner, source, table_kind = line | fb,
# cal_period_ps, and the parameters t_rd_ps, t_rep_ps, t_div4_ps, t_out_ps, t_cq_ps, dm_ps,
# pd_offset_ps, dd_offset_pct, dd_sense, clk8_cycles, pd_latency_ps, dd_latency_ps, all
# required, and n0, optional), rows 'P delay_ps', rows 'odd P delay_ps' (the odd line's own
# table, required), and '#' comments; -pd_offset_ps and -dd_offset_pct override the file's. Its corner must be the
# one asked for. The file is read here and handed to model::run (benches/lib/model.tcl) as
# the table, the fixed delays and the period, as the loop bench hands its calibration.
# Prints even_lock_cycles, odd_lock_cycles and model_settle_ns; exits 1 when one of them
# could not be measured and 2 when the model could not run.

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]
set root $model::root

set opts [dict create -corner "" -table "" -pd_offset_ps "" -dd_offset_pct "" -dir ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "model.tcl: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[dict get $opts -corner] eq "" || [dict get $opts -table] eq ""} {
    puts stderr "model.tcl: by hand only, with -corner NAME -table FILE (under signoff the model's\
        parameters come from block runs at the corner)"
    exit 2
}
set path [dict get $opts -table]
if {[file pathtype $path] ne "absolute" && ![file exists $path]} { set path [file join $root $path] }
if {![file readable $path]} { puts stderr "model.tcl: cannot read $path"; exit 2 }
set fh [open $path r]; set text [read $fh]; close $fh

set info [dict create]; set fixed [dict create]; set table {}; set odd {}; set n 0
foreach raw [split $text \n] {
    incr n
    set line [string trim [lindex [split $raw #] 0]]
    if {$line eq ""} continue
    if {[regexp {^(\w+)\s*=\s*(.*\S)$} $line -> k v]} {
        if {[dict exists $info $k] || [dict exists $fixed $k]} { puts stderr "model.tcl: $path:$n: $k twice"; exit 2 }
        if {$k in {corner source table_kind cal_period_ps}} {
            dict set info $k $v
        } elseif {$k in {t_rd_ps t_rep_ps t_div4_ps t_out_ps t_cq_ps dm_ps pd_offset_ps dd_offset_pct dd_sense n0
                         clk8_cycles pd_latency_ps dd_latency_ps}} {
            if {![string is double -strict $v]} { puts stderr "model.tcl: $path:$n: $k is not a number"; exit 2 }
            dict set fixed $k $v
        } else {
            puts stderr "model.tcl: $path:$n: unknown key $k"; exit 2
        }
    } elseif {[llength $line] == 2 && [string is double -strict [lindex $line 0]] \
                  && [string is double -strict [lindex $line 1]]} {
        lappend table {*}$line
    } elseif {[llength $line] == 3 && [lindex $line 0] eq "odd" && [string is double -strict [lindex $line 1]] \
                  && [string is double -strict [lindex $line 2]]} {
        lappend odd {*}[lrange $line 1 2]
    } else {
        puts stderr "model.tcl: $path:$n: not 'key = value', 'P delay_ps' nor 'odd P delay_ps': $raw"; exit 2
    }
}
if {![dict exists $info corner] || [dict get $info corner] ne [dict get $opts -corner]} {
    puts stderr "model.tcl: $path is for corner [expr {[dict exists $info corner] ? [dict get $info corner] : {(none)}}],\
        not [dict get $opts -corner]"
    exit 2
}
set kind [expr {[dict exists $info table_kind] ? [dict get $info table_kind] : "line"}]
set period [expr {[dict exists $info cal_period_ps] ? [dict get $info cal_period_ps] : 1e6 / 4800.0}]
set args [list -kind $kind]
foreach k {pd_offset_ps dd_offset_pct} {
    if {[dict get $opts -$k] ne ""} { lappend args -$k [dict get $opts -$k] }
}
set dir [dict get $opts -dir]
if {$dir eq ""} { set dir [file join $root build run model_[dict get $opts -corner]] }
lappend args -dir $dir -acquire [file join $dir acquire.csv] -acquire_phase [file join $dir acquire_phase.csv] \
    -odd_table $odd
puts "model: corner [dict get $opts -corner], table $path\
    ([expr {[dict exists $info source] ? [dict get $info source] : {no source given}}])"
if {[catch {model::run $table $fixed $period {*}$args} fig]} {
    puts stderr "model.tcl: $fig"; exit 2
}
foreach k {even_lock_cycles odd_lock_cycles model_settle_ns} {
    if {![dict exists $fig $k]} { exit 1 }
}
