# progress.tcl -- the progress of a bench under `signoff sim`, which holds the bench's own
# output to its end: `make sim` and `make loop` (scripts/sim.tcl, scripts/loop.tcl) run signoff
# through progress::run, which passes signoff's output through, prints a progress line at
# least once a minute from the bench's run folder, and returns signoff's exit status.
#
#   tclsh scripts/progress.tcl FOLDER ?SINCE?   one report of FOLDER (a bench's run folder,
#                                               e.g. build/signoff/tadlo.sim.loop/spec/loop);
#                                               SINCE: seconds since 1970, files older are left
#                                               out (default 0: all)
#
# What a report reads from the folder (nothing else; it never changes a file):
#  - a run: a folder with deck.sp (an ngspice run of circuit::run_all); it has ended when its
#    rc is there (its exit status), and while it runs its run.log holds ngspice's progress,
#    "Reference value : T" (the simulated time), against its .tran's stop time in deck.sp;
#    the time left is estimated from the wall time since deck.sp was written, as
#    elapsed x (stop - T) / T;
#  - a nested bench: NAME.rc beside NAME.log (the calibration's pd_offset and dd_offset).
#  Each run or nested bench two levels or fewer below FOLDER (CORNER/stair, CORNER/closed,
#  CORNER/pd_offset) gets a line of its own as it ends; deeper ones (the detectors' own runs)
#  are counted under their first folder.
#  The status line ends with the folder's newest file and its age (a bench without ngspice
#  runs, such as logic or flow, shows its life that way).
# Files written before SINCE are left out: signoff empties the folder as it starts, and the
# folder of an earlier run must not read as this one's. A missing folder is reported as such.

namespace eval progress {
    variable PERIOD_MS 30000   ;# a line every 30 s of wall time (a print interval, not a limit)
    variable seen [dict create]
    variable tick_id ""
    variable done ""
}

proc progress::slurp_tail {path n} {
    set fh [open $path r]
    fconfigure $fh -translation binary
    set size [file size $path]
    if {$size > $n} { seek $fh [expr {$size - $n}] }
    set t [read $fh]
    close $fh
    return $t
}

# A SPICE number (1.04e-07, 104n, 3.5p) in seconds; "" when it is not one.
proc progress::spice_number {s} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?s?$} $s -> v u]} { return "" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set u [string tolower $u]
    return [expr {$u eq "" ? double($v) : $v * [dict get $m $u]}]
}

# The stop time of the deck's .tran line (s), or "".
proc progress::tran_stop {deck} {
    set fh [open $deck r]; set t [read $fh]; close $fh
    if {![regexp -line -nocase {^\.tran\s+(\S+)\s+(\S+)} $t -> step stop]} { return "" }
    return [spice_number $stop]
}

# Every run and nested bench below FOLDER written at or after SINCE: a list of dicts with
# name (relative to FOLDER), depth, ended (0/1), rc, and for a running run t, stop, started.
# In the caller's variable named by LATEST: the newest file's path (relative) and time.
proc progress::scan {folder since {latest ""}} {
    if {$latest ne ""} { upvar 1 $latest newest }
    set newest [list "" 0]
    set out {}
    set todo [list $folder]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach sub [lsort [glob -nocomplain -types d -directory $d *]] { lappend todo $sub }
        foreach f [glob -nocomplain -types f -directory $d *] {
            if {[catch {file mtime $f} mt]} continue
            if {$mt > [lindex $newest 1]} {
                set newest [list [string trimleft [string range $f [string length $folder] end] /] $mt]
            }
        }
        set rel [string trimleft [string range $d [string length $folder] end] /]
        set depth [expr {$rel eq "" ? 0 : [llength [file split $rel]]}]
        if {[file isfile $d/deck.sp] && [file mtime $d/deck.sp] >= $since} {
            set u [dict create name $rel depth $depth ended 0 rc "" t "" stop "" started [file mtime $d/deck.sp] \
                log [file isfile $d/run.log]]
            if {[file isfile $d/rc]} {
                dict set u ended 1
                set fh [open $d/rc r]; dict set u rc [string trim [read $fh]]; close $fh
            } else {
                if {[file isfile $d/run.log]} {
                    set tail [slurp_tail $d/run.log 4096]
                    set ts [regexp -all -inline {Reference value\s*:\s*([-+0-9.eE]+)} $tail]
                    if {[llength $ts]} { dict set u t [lindex $ts end] }
                }
                dict set u stop [tran_stop $d/deck.sp]
            }
            lappend out $u
        }
        foreach rcf [lsort [glob -nocomplain -types f -directory $d *.rc]] {
            if {[file mtime $rcf] < $since} continue
            set fh [open $rcf r]; set rc [string trim [read $fh]]; close $fh
            set n [file rootname [file tail $rcf]]
            lappend out [dict create name [expr {$rel eq "" ? $n : "$rel/$n"}] depth [expr {$depth + 1}] \
                ended 1 rc $rc t "" stop "" started "" log 1]
        }
    }
    return $out
}

proc progress::minutes {s} { return [format %.0f [expr {$s / 60.0}]] }
# A span of wall time for a reader: seconds under two minutes, else minutes.
proc progress::span {s} {
    if {$s < 0} { set s 0 }
    if {$s < 120} { return "[format %.0f $s] s" }
    return "[minutes $s] min"
}

# The report of FOLDER at wall time NOW (s): a list of lines, the runs that ended since the
# last report first (each once), then one status line. LABEL names the bench in the lines.
proc progress::report {folder since now {label ""}} {
    variable seen
    if {$label eq ""} { set label $folder }
    set head "progress [clock format $now -format %H:%M:%S]"
    if {$since > 0} { append head " ([minutes [expr {max(0, $now - $since)}]] min in)" }
    if {![file isdirectory $folder]} { return [list "$head: $label: no run folder $folder yet"] }
    set lines {}
    set ended 0
    set deep [dict create]
    set running {}
    foreach u [scan $folder $since newest] {
        set name [dict get $u name]
        if {[dict get $u ended]} {
            incr ended
            if {[dict get $u depth] <= 2} {
                if {![dict exists $seen $folder/$name]} {
                    dict set seen $folder/$name 1
                    lappend lines "$head: $label: $name ended (exit status [dict get $u rc])"
                }
            } else {
                dict incr deep [lindex [file split $name] 0]/[lindex [file split $name] 1]
            }
        } else {
            lappend running $u
        }
    }
    set parts {}
    lappend parts "$ended runs ended"
    dict for {k n} $deep { lappend parts "$k: $n of its own runs ended" }
    foreach u $running {
        set name [dict get $u name]
        set t [dict get $u t]; set stop [dict get $u stop]
        if {![dict get $u log]} {
            lappend parts "waiting: $name (deck written, no log yet)"
            continue
        }
        if {$t eq "" || $stop eq "" || $stop <= 0} {
            lappend parts "running: $name (no simulated time in its log yet)"
            continue
        }
        set pct [expr {100.0 * $t / $stop}]
        set s "running: $name at [format %.2f [expr {$t * 1e9}]] of [format %.2f [expr {$stop * 1e9}]] ns simulated ([format %.1f $pct] %)"
        set el [expr {$now - [dict get $u started]}]
        if {$t > 0 && $el > 0} {
            append s ", about [span [expr {$el * ($stop - $t) / $t}]] left in it"
        }
        lappend parts $s
    }
    if {![llength $running]} { lappend parts "no ngspice run in progress" }
    lassign $newest nf nt
    if {$nf ne "" && $nt >= $since} {
        lappend parts "latest file written [span [expr {$now - $nt}]] ago: $nf"
    }
    lappend lines "$head: $label: [join $parts {; }]"
    return $lines
}

# Runs CMD (a list) with its output passed through, reports FOLDER every PERIOD_MS until CMD
# ends, and returns CMD's exit status (1 for a command that could not start; 128 + the signal
# of one killed). A report that fails says why and the run goes on.
proc progress::run {folder label cmd} {
    variable PERIOD_MS
    variable done
    variable tick_id
    set since [clock seconds]
    if {[catch {open |[concat $cmd [list 2>@ stderr]] r} ch]} {
        puts stderr "progress: cannot start [join $cmd]: $ch"
        return 1
    }
    fconfigure $ch -blocking 0 -buffering none -translation binary
    fconfigure stdout -translation binary
    set done ""
    fileevent $ch readable [list progress::copy $ch]
    set tick_id [after $PERIOD_MS [list progress::tick $folder $since $label]]
    vwait progress::done
    after cancel $tick_id
    fconfigure stdout -translation auto
    return $done
}

proc progress::copy {ch} {
    variable done
    set data [read $ch]
    if {$data ne ""} { puts -nonewline stdout $data; flush stdout }
    if {[eof $ch]} {
        fileevent $ch readable {}
        fconfigure $ch -blocking 1
        set code 0
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            switch -- [lindex $ec 0] {
                CHILDSTATUS { set code [lindex $ec 2] }
                CHILDKILLED { set code [expr {128 + [progress::signum [lindex $ec 2]]}] }
                default     { set code [expr {[lindex $ec 0] eq "NONE" ? 0 : 1}] }
            }
        }
        set done $code
    }
}

proc progress::signum {name} {
    set n [dict create SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGKILL 9 SIGTERM 15]
    return [expr {[dict exists $n $name] ? [dict get $n $name] : 0}]
}

proc progress::tick {folder since label} {
    variable PERIOD_MS
    variable tick_id
    if {[catch {report $folder $since [clock seconds] $label} lines]} {
        set lines [list "progress: cannot read $folder: $lines"]
    }
    foreach l $lines { puts stdout $l }
    flush stdout
    set tick_id [after $PERIOD_MS [list progress::tick $folder $since $label]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/progress.tcl FOLDER ?SINCE?"; exit 2
    }
    set since [expr {[llength $argv] == 2 ? [lindex $argv 1] : 0}]
    if {![string is integer -strict $since]} { puts stderr "progress: SINCE is seconds since 1970"; exit 2 }
    if {[catch {progress::report [lindex $argv 0] $since [clock seconds]} lines]} {
        puts stderr "progress: cannot read [lindex $argv 0]: $lines"; exit 1
    }
    foreach l $lines { puts $l }
}
