#!/usr/bin/env tclsh
# equiv_compare.tcl -- the controller's RTL against an earlier commit's, cycle by cycle, under
# Verilator on random stimulus (tb/tb_equiv_vl.sv).
#
#   tclsh scripts/equiv_compare.tcl -ref COMMIT ?-seeds 1,2,3,4? ?-segs 40? ?-dir build/equiv?
#
# The reference is rtl/tadlo_ctrl.sv, tadlo_codes.sv and tadlo_dec.sv as of COMMIT (git show),
# every module renamed *_ref; the tree's own files are the other side. One Verilator build
# (--binary --timing, --x-initial unique --x-assign unique), one run a seed
# (+verilator+seed+N +segs=N). Prints each run's summary line; exits 1 on any mismatch or
# failed run.

set root [file normalize [file join [file dirname [info script]] ..]]
set opts [dict create -ref "" -seeds 1,2,3,4 -segs 40 -dir [file join $root build equiv]]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "equiv_compare: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[dict get $opts -ref] eq ""} { puts stderr "equiv_compare: -ref COMMIT is required"; exit 2 }
set dir [file normalize [dict get $opts -dir]]
file delete -force $dir
file mkdir [file join $dir ref]
cd $root
set mods {tadlo_ctrl tadlo_codes tadlo_dec}
set refs {}
foreach m $mods {
    set text [exec git show [dict get $opts -ref]:rtl/$m.sv]
    foreach n $mods { regsub -all "\\m${n}\\M" $text "${n}_ref" text }
    set f [file join $dir ref ${m}_ref.sv]
    set fh [open $f w]; puts $fh $text; close $fh
    lappend refs $f
}
set srcs [concat [list tb/tb_equiv_vl.sv rtl/tadlo_ctrl.sv rtl/tadlo_codes.sv rtl/tadlo_dec.sv] $refs]
if {[catch {exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --x-initial unique \
                --x-assign unique --top-module tb_equiv_vl -Mdir [file join $dir obj] \
                -o tb_equiv {*}$srcs > [file join $dir build.log] 2>@1} err]} {
    puts stderr "equiv_compare: the Verilator build failed (log [file join $dir build.log])"
    exit 1
}
set bad 0
foreach seed [split [dict get $opts -seeds] ,] {
    if {[catch {exec [file join $dir obj tb_equiv] +verilator+seed+$seed \
                    +segs=[dict get $opts -segs] 2>@1} out]} {
        set bad 1
    }
    set line [lsearch -inline [split $out \n] "equiv: *edges compared*"]
    if {$line eq ""} { set bad 1; set line "no summary: [lindex [split $out \n] end]" }
    puts "seed $seed: $line"
}
exit $bad
