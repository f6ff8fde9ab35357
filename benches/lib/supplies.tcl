# supplies.tcl -- the analog top with one supply pin a block, each fed from the analog supply
# VDDA through a small resistor of the supply network (benches/powerblocks.tcl, the power by
# block; not the loop bench's closed deck, which keeps one supply for the whole top).
#
# The analog top has one VDD pin. For the power of each block, the deck instantiates a copy of
# the top whose blocks each have their own supply pin VDD_BLOCK, and feeds every pin from the
# deck's one analog supply VDDA through its own resistor RP_BLOCK of RSUP ohm:
#
#     VDDA (the ramped supply) --+-- RPRCV  0.1 ohm --> VDD_rcv    (Xrcv)
#                                +-- RPDIV2 0.1 ohm --> VDD_div2   (Xdiv2)
#                                +-- ...
#
# A resistor, not a zero-volt source: a source in series with each block's supply adds a
# branch equation a block and a supply network of no resistance, and the closed deck built so
# stopped at start-up (failure note "Bench loop: the closed run with a supply source a block
# group stopped at start-up"). 0.1 ohm is of the order of a block's share of a real supply
# network's resistance; its drop is printed by the measurement (tadlo.blockpower), which
# fails when it exceeds 0.1 % of VDD at any time point of its window.
#
# VDDA's current i(VDDA) stays the whole analog supply's, and each block's current is its
# resistor's drop over RSUP. Their sum equals i(VDDA) only when every device of the top hangs
# on one of the block pins: tadlo.blockpower checks that sum.

namespace eval supplies {
    # The groups and the top's instances in each (the analog top's instance names), one block
    # a group. An instance of the top in no group, or a group that finds no instance, is an error.
    variable GROUPS {
        rcv     {Xrcv}
        div2    {Xdiv2}
        div4    {Xdiv4}
        line_e  {Xle}
        line_o  {Xlo}
        xor     {Xxor}
        obuf    {Xobuf}
        replica {Xrep}
        bbpd    {Xpd}
        ddet    {Xdd}
    }
    # ohm: each block's share of the supply network
    variable RSUP 0.1
}

# The group names, in the order above.
proc supplies::groups {} {
    variable GROUPS
    return [dict keys $GROUPS]
}

# The block side of a group's resistor (its supply pin's node in the deck), as ngspice writes
# its vector (lower case).
proc supplies::node {group} { return "vdd_$group" }

# The logical lines (continuations joined) of the subcircuit NAME in TEXT; an error when the
# text holds no such subcircuit or it has no .ends.
proc supplies::subckt_lines {text name} {
    set lines {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set out {}
    set in 0
    foreach l $lines {
        if {!$in && [regexp -nocase "^\\.subckt\\s+[list $name]\\s" "$l "]} { set in 1 }
        if {$in} {
            lappend out $l
            if {[regexp -nocase {^\.ends} $l]} { return $out }
        }
    }
    if {$in} { error "supplies: subcircuit $name has no .ends" }
    error "supplies: no subcircuit $name"
}

# The text of NAME_supplies, a copy of the top NAME (found in TEXT) whose VDD pin is replaced
# by one pin a group, VDD_GROUP, in the order of [groups]; every instance's VDD node becomes
# its group's pin. Errors: a top with no VDD pin, an instance in no group, a group with no
# instance, an element other than an instance on VDD (it would draw from no group).
proc supplies::split_top {text name} {
    variable GROUPS
    set lines [subckt_lines $text $name]
    set head [lindex $lines 0]
    set ports [lrange $head 2 end]
    set k [lsearch -exact -nocase $ports VDD]
    if {$k < 0} { error "supplies: subcircuit $name has no VDD pin" }
    set gpins {}
    foreach g [groups] { lappend gpins VDD_$g }
    set ports [lreplace $ports $k $k {*}$gpins]
    set body {}
    set found [dict create]
    foreach l [lrange $lines 1 end-1] {
        if {$l eq "" || [string index $l 0] eq "*"} { lappend body $l; continue }
        set words [regexp -all -inline {\S+} $l]
        if {[string toupper [string index $l 0]] ne "X"} {
            if {[lsearch -exact -nocase [lrange $words 1 end] VDD] >= 0} {
                error "supplies: element [lindex $words 0] of $name is on VDD but is no block's instance"
            }
            lappend body $l; continue
        }
        set inst [lindex $words 0]
        set group ""
        dict for {g insts} $GROUPS {
            if {[lsearch -exact -nocase $insts $inst] >= 0} { set group $g }
        }
        if {$group eq ""} { error "supplies: instance $inst of $name is in no supply group" }
        if {[lsearch -exact -nocase $words VDD] < 0} { error "supplies: instance $inst of $name has no VDD node" }
        dict lappend found $group $inst
        set new {}
        foreach w $words { lappend new [expr {[string equal -nocase $w VDD] ? "VDD_$group" : $w}] }
        lappend body [join $new " "]
    }
    dict for {g insts} $GROUPS {
        if {![dict exists $found $g]} { error "supplies: group $g finds none of its instances ($insts) in $name" }
    }
    set out "* ${name}_supplies -- made by benches/lib/supplies.tcl from subcircuit $name: one\n"
    append out "* supply pin a block (VDD_GROUP in place of VDD), for the power of each.\n"
    append out ".subckt ${name}_supplies [join $ports { }]\n"
    foreach l $body { append out $l \n }
    append out ".ends ${name}_supplies\n"
    return $out
}

# The deck with the supplies split: DECK's line "XDUT ... VDDA VSS TOP" becomes the split
# copy on the nodes VDD_GROUP, each fed from VDDA through RPGROUP (RSUP ohm), and the copy's
# definition follows it in the deck itself. TOPTEXT holds TOP's definition.
proc supplies::split_deck {deck toptext top} {
    variable RSUP
    set def [split_top $toptext $top]
    set pins [circuit::top_pins]
    set want "XDUT [join $pins { }] $top"
    set lines [split $deck \n]
    set k [lsearch -exact $lines $want]
    if {$k < 0} { error "supplies: the deck has no line '$want'" }
    set gn {}
    foreach g [groups] { lappend gn VDD_$g }
    set j [lsearch -exact $pins VDDA]
    set new "XDUT [join [lreplace $pins $j $j {*}$gn] { }] ${top}_supplies"
    set src $def
    foreach g [groups] { append src "RP[string toupper $g] VDDA VDD_$g $RSUP\n" }
    return [join [lreplace $lines $k $k $new[string trimright "\n$src" \n]] \n]
}
