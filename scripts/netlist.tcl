#!/usr/bin/env tclsh
# netlist.tcl -- netlist the xschem leaf cells into build/netlist/CELL.spice.
#
#   tclsh scripts/netlist.tcl            every cell: each cells/*.sch without a .sym beside it
#   tclsh scripts/netlist.tcl rcv div2   the named cells
#   tclsh scripts/netlist.tcl -dry-run 1 ?CELL ...?   the xschem command for each, none run
#
#   tclsh scripts/netlist.tcl -flatten IN OUT CELL   flatten one netlist file (the step below)
#
# Each cell becomes one .subckt whose ports are the schematic's pins in the order they
# stand in the .sch file. A netlist is made from source on every run; a cell whose
# netlist is missing, empty, has no .subckt line or no transistor fails the script.
#
# A cell may draw a repeated stage as a symbol of its own (a schematic beside it in cells/
# with a .sym of type subcircuit). xschem then writes the stage as a .subckt after the
# cell's and an X line for each instance. The benches and the mismatch copies
# (tadlo.mismatch) need every transistor instance as a device line of its own, so the cell
# is flattened here: each X line whose subcircuit the file defines is replaced by that
# subcircuit's lines, its devices renamed LETTER + INSTANCE + '_' + NAME (MN in XF1 becomes
# MXF1_MN, so each instance draws its own mismatch), its inner nets INSTANCE + '_' + NET, its
# ports the X line's nets; nested stages likewise. The stage definitions are then left out.
# An X line whose subcircuit the file does not define, a subcircuit with parameters, a port
# count that differs, or a definition without .ends fails the script. A schematic with a .sym
# beside it (cells/coarse_stage.sch and .sym) is such a part, not a cell: it is netlisted
# inside the cells that use it, and never on its own.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/netlist
file mkdir $out
# xschem with an empty HOME exits 1 without a netlist unless ~/.xschem exists.
if {[info exists env(HOME)] && $env(HOME) ne ""} { file mkdir [file join $env(HOME) .xschem] }

# ---- flattening (see the header) ---------------------------------------------------------
# Logical lines of a SPICE text: '+' continuations joined, comments kept as they are.
proc spice_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end "[lindex $out end] [string trim $rest]"
        } else { lappend out $line }
    }
    return $out
}

# Every .subckt of the text: a dict NAME -> {PORTS LINES}. A definition with parameters
# (a token with '=' on its .subckt line) or without .ends is an error.
proc spice_subckts {lines} {
    set defs [dict create]
    set cur ""
    foreach line $lines {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $t]} {
            if {$cur ne ""} { error "netlist: .subckt $cur has no .ends before the next .subckt" }
            set tok [regexp -all -inline {\S+} $t]
            set cur [lindex $tok 1]
            set ports [lrange $tok 2 end]
            foreach p $ports {
                if {[string first = $p] >= 0} { error "netlist: .subckt $cur has parameters ($p): not flattened" }
            }
            set body {}
        } elseif {[regexp -nocase {^\.ends(\s|$)} $t]} {
            if {$cur eq ""} { error "netlist: .ends without .subckt" }
            dict set defs $cur [list $ports $body]
            set cur ""
        } elseif {$cur ne ""} {
            lappend body $line
        }
    }
    if {$cur ne ""} { error "netlist: .subckt $cur has no .ends" }
    return $defs
}

# The body of subcircuit NAME with its stages expanded, for instance prefix PFX (empty at the
# top) and port map MAP (the subcircuit's port -> the net it connects to).
proc spice_expand {defs name pfx map depth} {
    if {$depth > 16} { error "netlist: stages nested more than 16 deep under $name" }
    lassign [dict get $defs $name] ports body
    set out {}
    foreach line $body {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] in {* ;}} {
            if {$pfx eq ""} { lappend out $line }
            continue
        }
        if {[string index $t 0] eq "."} { error "netlist: control line inside .subckt $name: $t" }
        set tok [regexp -all -inline {\S+} $t]
        set dev [lindex $tok 0]
        set letter [string toupper [string index $dev 0]]
        if {$letter eq "X"} {
            # An instance: its nets, then its subcircuit (the last token without '=').
            set nets {}; set sub ""
            foreach x [lrange $tok 1 end] {
                if {[string first = $x] >= 0} { error "netlist: instance $dev in $name has parameters: not flattened" }
                lappend nets $x
            }
            set sub [lindex $nets end]; set nets [lrange $nets 0 end-1]
            if {![dict exists $defs $sub]} { error "netlist: instance $dev in $name names subcircuit $sub, which the netlist does not define" }
            set sports [lindex [dict get $defs $sub] 0]
            if {[llength $sports] != [llength $nets]} {
                error "netlist: instance $dev in $name has [llength $nets] nets, subcircuit $sub [llength $sports] ports"
            }
            set inst [string range $dev 0 end]
            set smap [dict create]
            foreach p $sports n $nets { dict set smap $p [spice_net $n $pfx $map] }
            lappend out "* $pfx$inst: stage $sub, flattened"
            lappend out {*}[spice_expand $defs $sub "$pfx${inst}_" $smap [expr {$depth + 1}]]
            continue
        }
        if {$pfx eq ""} { lappend out $line; continue }
        # A device of a stage: its nodes are the tokens before the first that is a model,
        # a value or a parameter. The node count of each device letter is fixed.
        switch -- $letter {
            M { set nn 4 }
            C - R - L - D { set nn 2 }
            default { error "netlist: device $dev ($letter) in stage $name is not flattened" }
        }
        set newname "$letter[string range $pfx 0 end]$dev"
        set nodes {}
        foreach n [lrange $tok 1 $nn] { lappend nodes [spice_net $n $pfx $map] }
        lappend out [join [concat [list $newname] $nodes [lrange $tok [expr {$nn + 1}] end]] " "]
    }
    return $out
}

proc spice_net {n pfx map} {
    if {[dict exists $map $n]} { return [dict get $map $n] }
    if {$n eq "0" || $pfx eq ""} { return $n }
    return "$pfx$n"
}

# Flatten CELL's subcircuit in TEXT; returns the new text (the cell's .subckt only, with any
# lines before it). A text with no X line comes back unchanged.
proc spice_flatten {text cell} {
    set lines [spice_lines $text]
    set defs [spice_subckts $lines]
    if {![dict exists $defs $cell]} { error "netlist: no .subckt $cell to flatten" }
    set hasx 0
    foreach line [lindex [dict get $defs $cell] 1] {
        if {[regexp -nocase {^\s*x} $line]} { set hasx 1 }
    }
    if {!$hasx} { return $text }
    set head {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} { break }
        lappend head $line
    }
    set ports [lindex [dict get $defs $cell] 0]
    set out $head
    lappend out ".subckt $cell [join $ports { }]"
    lappend out {*}[spice_expand $defs $cell "" [dict create] 0]
    lappend out ".ends"
    return "[join $out \n]\n"
}

set cells $argv
set DRY 0
if {[lindex $cells 0] eq "-flatten"} {
    if {[llength $cells] != 4} { puts stderr "netlist: usage: -flatten IN OUT CELL"; exit 2 }
    lassign [lrange $cells 1 end] fin fout fcell
    if {[catch {
        set fh [open $fin r]; set text [read $fh]; close $fh
        set flat [spice_flatten $text $fcell]
        set fh [open $fout w]; puts -nonewline $fh $flat; close $fh
    } msg]} { puts stderr $msg; exit 1 }
    exit 0
}
if {[lindex $cells 0] eq "-dry-run"} { set DRY [lindex $cells 1]; set cells [lrange $cells 2 end] }
if {[llength $cells] == 0} {
    foreach f [lsort [glob -nocomplain cells/*.sch]] {
        if {[file exists [file rootname $f].sym]} continue
        lappend cells [file rootname [file tail $f]]
    }
}
if {[llength $cells] == 0} { puts stderr "netlist: no cells/*.sch"; exit 1 }

set failed 0
foreach cell $cells {
    set sch cells/$cell.sch
    if {![file exists $sch]} { puts stderr "netlist: no $sch"; incr failed; continue }
    set cmd [list xschem --rcfile $root/xschemrc -n -s -q -x \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $out -N $cell.spice $sch]
    if {$DRY} { puts "netlist: dry run: would run $cmd"; continue }
    file delete -force $out/$cell.spice
    if {[catch {exec {*}$cmd 2>@1} msg]} { puts stderr "netlist: xschem failed on $cell: $msg" }
    if {![file exists $out/$cell.spice]} { puts stderr "netlist: no netlist for $cell"; incr failed; continue }
    set fh [open $out/$cell.spice r]; set text [read $fh]; close $fh
    if {[catch {spice_flatten $text $cell} flat]} {
        puts stderr "netlist: $cell: $flat"; file delete -force $out/$cell.spice; incr failed; continue
    }
    if {$flat ne $text} {
        set text $flat
        set fh [open $out/$cell.spice w]; puts -nonewline $fh $text; close $fh
    }
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $out/$cell.spice has no '.subckt $cell' line"; incr failed; continue
    }
    # Every leaf cell is transistors: a netlist without a device line (a symbol whose
    # format the netlister could not expand drops its devices) is a failure.
    if {![regexp -line -nocase {^m\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_lvt\s} $text]} {
        puts stderr "netlist: $out/$cell.spice has no nmos_lvt or pmos_lvt device"; incr failed; continue
    }
    puts "netlist: $out/$cell.spice"
}
exit [expr {$failed ? 1 : 0}]
