#!/usr/bin/env tclsh
# run_deck.tcl -- run one plain ngspice deck at one corner, for designing a cell.
#
#   tclsh scripts/run_deck.tcl ?-corner tt? ?-dir build/run/NAME? ?-kit? DECK.sp
#
# Sign-off runs benches through `signoff sim` and `signoff run`; this script is for the
# cell benches under benches/cells, which no row reads. It writes, in the run folder:
#   .spiceinit    the BSIM-CMG OSDI model and one thread a run
#   header.spice  the corner's model file, temperature, vdd and parameters, from the
#                 locked limits file
#   cells.spice   every netlisted leaf cell (build/netlist, device lines renamed from M
#                 to N for the OSDI model), the SPICE levels in spice/, and with -kit the
#                 kit's standard-cell netlist
# and runs `ngspice -b` on a copy of the deck there. The deck includes header.spice and
# cells.spice by those names. The log is run.log; every 'name = value' line of it is
# printed. Exit is non-zero when ngspice fails, when the log holds an error, an abort,
# a time step too small or a failed measurement, or when the deck is missing.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]

set corner tt; set dir ""; set kit 0; set deck ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -corner { set corner [lindex $argv [incr i]] }
        -dir    { set dir [lindex $argv [incr i]] }
        -kit    { set kit 1 }
        default { set deck $a }
    }
}
if {$deck eq "" || ![file readable $deck]} { puts stderr "run_deck: no deck '$deck'"; exit 2 }
set deck [file normalize $deck]
if {$dir eq ""} { set dir [file join $root build run [file rootname [file tail $deck]]_$corner] }
file mkdir $dir
set dir [file normalize $dir]

set all [corners::load [file join $root signoff tadlo.limits.toml]]
if {![dict exists $all $corner]} { puts stderr "run_deck: no corner '$corner'"; exit 2 }

proc write_file {path text} { set fh [open $path w]; puts $fh $text; close $fh }

write_file $dir/.spiceinit "osdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\nset ng_nomodcheck"
write_file $dir/header.spice [corners::header [dict get $all $corner]]

set cells "* leaf cells, netlisted from cells/*.sch; M lines renamed N for the OSDI model\n"
foreach f [lsort [glob -nocomplain $root/build/netlist/*.spice]] {
    set fh [open $f r]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^m} $line]} { set line "N$line" }
        append cells $line \n
    }
}
foreach f [lsort [glob -nocomplain $root/spice/*.spice]] { append cells ".include $f\n" }
if {$kit} {
    set kitsp $env(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp
    # The kit's netlist names its devices M...; OSDI instances must start with N, and
    # BSIM-CMG through OSDI takes nfin, not W.
    set fh [open $kitsp r]; set text [read $fh]; close $fh
    regsub -all -line {^M} $text {NM} text
    regsub -all -line {^(NM\S+ .*) W=\S+} $text {\1} text
    write_file $dir/kit.spice $text
    append cells ".include $dir/kit.spice\n"
}
write_file $dir/cells.spice $cells
file copy -force $deck $dir/deck.sp

cd $dir
set rc [catch {exec ngspice -b deck.sp >& run.log} msg]
set fh [open run.log r]; set log [read $fh]; close $fh
set bad {}
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*error|aborted|timestep too small|failed} $line]} { lappend bad $line }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line]} { puts [string trim $line] }
}
if {$rc || [llength $bad]} {
    puts stderr "run_deck: $deck at $corner failed (log $dir/run.log)"
    foreach line [lrange $bad 0 9] { puts stderr "  $line" }
    exit 1
}
