# circuit.tcl -- the pieces of Tadlo's transistor decks that the bench scripts share.
#
# A deck is written into its own run folder. It includes the corner's header (models,
# temperature, vdd and parameters), the leaf cells' netlists, the SPICE levels above
# them, and the kit's inverters that stand between the logic's XSPICE bridges and the
# analog pins. Under signoff the header and the cells come from $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; run by hand (-corner) they are made here from the locked limits file
# and build/netlist, in the same form.

# Every bench that uses these pieces prints its CPU time at its exit (bench_cpu_min).
source [file join [file dirname [file normalize [info script]]] cpu.tcl]
cpu::at_exit

namespace eval circuit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The line's size: NC coarse taps, NF fine steps; its top position TOP = NF (NC - 1).
    variable NC 28
    variable NF 16
    # The analog leaf cells, and the kit cell that the bridges drive through.
    variable leaves {rcv div2 coarse pmix xor obuf bbpd ddet div4}
    variable kitcells {INVx1_ASAP7_75t_L}
    # The load on each input pin, CKP and CKN, where a bench drives them: the wiring from
    # the PHY's clock receiver to the DLL and the input devices' own pins, 20 fF (about
    # 100 um of route at 0.2 fF/um), an ideal capacitor that spreads with cfac.
    variable CPIN {{20f*cfac}}
}

proc circuit::write {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}
proc circuit::slurp {path} {
    if {![file readable $path]} { error "circuit: cannot read $path" }
    set fh [open $path r]; set text [read $fh]; close $fh; return $text
}

# Set up a run folder: .spiceinit, header.spice and cells.spice. Returns the folder.
#   ctx: dict with mode (signoff|hand), corner (a dict from corners::load in hand mode),
#        behavioural (cells to swap for their behavioural views, hand mode only)
proc circuit::prepare {dir ctx} {
    variable root
    variable leaves
    variable kitcells
    file mkdir $dir
    write $dir/.spiceinit "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\nset ng_nomodcheck\n"
    set cells ""
    if {[dict get $ctx mode] eq "signoff"} {
        write $dir/header.spice ".include $::env(SIGNOFF_HEADER)\n"
        append cells ".include $::env(SIGNOFF_NETLIST)\n"
    } else {
        uplevel #0 [list source [file join $root scripts corners.tcl]]
        write $dir/header.spice "[corners::header [dict get $ctx corner]]\n"
        set swap [dict get $ctx behavioural]
        if {[llength $swap]} { append cells ".include $root/behavioural/models.spice\n" }
        foreach cell $leaves {
            if {$cell in $swap} {
                append cells ".include $root/behavioural/$cell.spice\n"
                continue
            }
            set text [slurp $root/build/netlist/$cell.spice]
            foreach line [split $text \n] {
                if {[regexp -nocase {^m} $line]} { set line "N$line" }
                append cells $line \n
            }
        }
        append cells [kit_subckts $kitcells]
    }
    foreach f {line replica tadlo} { append cells ".include $root/spice/$f.spice\n" }
    write $dir/cells.spice $cells
    return $dir
}

# The kit's netlist of the named standard cells, with their parasitic subcircuits, device
# lines renamed for the OSDI model (N prefix, no W), as signoff gives them.
proc circuit::kit_subckts {names} {
    set text [slurp $::env(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp]
    set out ""
    set want {}
    foreach n $names { lappend want $n PM_${n}%A PM_${n}%Y }
    set keep 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set keep [expr {$name in $want}] }
        if {$keep} {
            if {[regexp {^M} $line]} { set line "N$line"; regsub { W=\S+} $line {} line }
            append out $line \n
        }
        if {[regexp -nocase {^\.ends} $line]} { set keep 0 }
    }
    foreach n $names {
        if {![regexp -nocase "\\.subckt $n " $out]} { error "circuit: kit cell $n not found" }
    }
    return $out
}

# The line's top position, NF (NC - 1) (432): the one place the benches take it from.
proc circuit::top {} {
    variable NC
    variable NF
    return [expr {$NF * ($NC - 1)}]
}

# Pin lists of the analog top, in tadlo's port order.
proc circuit::code_pins {prefix} {
    variable NC
    variable NF
    set l {}
    for {set k 0} {$k < $NC} {incr k} { lappend l C$prefix$k }
    for {set k 0} {$k < $NF} {incr k} { lappend l F$prefix$k }
    return $l
}
proc circuit::top_pins {} {
    return [concat {CKP CKN CKOUT RSTB CLK8 PD_LATE DD_HIGH} \
        [code_pins E] [code_pins O] {PRE INT CMP VDDA VSS}]
}

# The codes of a controller position P: a dict with C (list of NC bits) and F (NF bits),
# as "Architecture and the contracts between blocks", section Line codes, defines them.
proc circuit::codes {P} {
    variable NC
    variable NF
    set top [expr {$NF * ($NC - 1)}]
    if {$P < 0 || $P > $top} { error "circuit: position $P outside 0..$top" }
    if {$P == $top} { set s [expr {$NC - 2}]; set f $NF } else { set s [expr {$P / $NF}]; set f [expr {$P % $NF}] }
    if {$s % 2 == 0} { set ta $s; set tb [expr {$s + 1}]; set n $f } else { set ta [expr {$s + 1}]; set tb $s; set n [expr {$NF - $f}] }
    set C {}
    for {set k 0} {$k < $NC} {incr k} { lappend C [expr {$k == $ta || $k == $tb}] }
    set F {}
    for {set k 0} {$k < $NF} {incr k} { lappend F [expr {$k < $n}] }
    return [dict create C $C F $F]
}

# Static logic levels on analog pins, as the logic drives them: each pin from a DC source
# through a kit inverter on the given supply (bit 1: the source at 0, the pin high).
proc circuit::dc_drivers {pins bits supply} {
    set d ""
    foreach pin $pins b $bits {
        append d "V$pin s$pin 0 [expr {$b ? 0 : "{vdd}"}]\nXI$pin VSS $supply s$pin $pin INVx1_ASAP7_75t_L\n"
    }
    return $d
}

# Transistors below a subcircuit, counted through the hierarchy of the given SPICE texts.
proc circuit::count_devices {texts top} {
    set defs [dict create]
    foreach text $texts {
        set cur ""
        set prev ""
        foreach raw [split $text \n] {
            set line [string trim $raw]
            if {[string index $line 0] eq "+" && $cur ne ""} {
                # continuation of an instance line: its nodes and subcircuit name follow
                set last [lindex [dict get $defs $cur] end]
                if {[lindex $last 0] eq "X"} {
                    set last [list X [concat [lindex $last 1] [lrange $line 1 end]]]
                    dict set defs $cur [lreplace [dict get $defs $cur] end end $last]
                }
                continue
            }
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cur $name; dict set defs $cur {}; continue }
            if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
            if {$cur eq ""} continue
            set c [string toupper [string index $line 0]]
            if {$c eq "N" || $c eq "M"} {
                dict lappend defs $cur [list M {}]
            } elseif {$c eq "X"} {
                dict lappend defs $cur [list X [lrange $line 1 end]]
            }
        }
    }
    return [count_below $defs $top]
}
proc circuit::count_below {defs name} {
    if {![dict exists $defs $name]} { error "circuit: no subcircuit $name to count" }
    set n 0
    foreach item [dict get $defs $name] {
        lassign $item kind words
        if {$kind eq "M"} { incr n; continue }
        # the subcircuit of an instance is its last word that names a definition
        set sub ""
        foreach w [lreverse $words] {
            if {[string first = $w] >= 0} continue
            if {[dict exists $defs $w]} { set sub $w; break }
            foreach k [dict keys $defs] { if {[string equal -nocase $k $w]} { set sub $k; break } }
            if {$sub ne ""} break
        }
        if {$sub eq ""} { error "circuit: an instance in $name names no known subcircuit" }
        incr n [count_below $defs $sub]
    }
    return $n
}

# Run ngspice on deck.sp in each folder, at most $jobs at once; returns the folders whose
# run failed (exit status, an error or an abort in the log). Each run is one thread.
proc circuit::run_all {dirs jobs} {
    set pending $dirs
    set running {}
    set failed {}
    set pids [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $pending]} {
            set d [lindex $pending 0]; set pending [lrange $pending 1 end]
            file delete -force $d/rc
            dict set pids $d [exec sh -c "cd '$d' && ngspice -b deck.sp > run.log 2>&1; echo \$? > rc" &]
            lappend running $d
        }
        after 200
        set still {}
        foreach d $running {
            if {[file exists $d/rc] && [file size $d/rc] > 0} {
                if {![run_ok $d]} { lappend failed $d }
            } elseif {![alive [dict get $pids $d]]} {
                # the run's shell is gone without writing its status (killed from outside)
                after 200
                if {[file exists $d/rc] && [file size $d/rc] > 0} {
                    if {![run_ok $d]} { lappend failed $d }
                } else {
                    puts stderr "circuit: the run in $d ended without a status (killed?)"
                    lappend failed $d
                }
            } else { lappend still $d }
        }
        set running $still
    }
    return $failed
}
# True while process pid runs (a zombie, ended but not yet reaped, counts as ended).
proc circuit::alive {pid} {
    if {![file exists /proc/$pid/stat]} { return 0 }
    if {[catch {set fh [open /proc/$pid/stat r]; set st [read $fh]; close $fh}]} { return 0 }
    return [expr {![regexp {^\d+ \(.*\) Z} $st]}]
}
proc circuit::run_ok {d} {
    set rc [string trim [slurp $d/rc]]
    if {$rc ne "0"} { return 0 }
    set log [slurp $d/run.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|simulation interrupted} $line]} { return 0 }
    }
    if {![regexp {bench-done} $log]} { return 0 }
    return 1
}

# The run's context, the same for every bench script: under signoff (SIGNOFF_DIR set and no
# -corner given) the corner, supply and folder come from signoff's environment; by hand
# (-corner NAME, default tt) from the locked limits file, in build/run/BENCH_CORNER unless
# -dir names another folder. Options are parsed against the defaults given (every key
# starts with '-'; -corner and -dir are always there); an unknown option, a missing corner
# or a supply that is not a number is an error. Returns a dict: opts, ctx (for
# circuit::prepare), mode, corner, vdd, dir (made and normalised). A -behavioural option
# (cells to swap for their behavioural views, comma-separated) is for runs by hand only.
proc circuit::context {bench argv defaults} {
    variable root
    set opts [dict merge [dict create -corner "" -dir ""] $defaults]
    if {[llength $argv] % 2} { error "$bench: options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "$bench: unknown option $k" }
        dict set opts $k $v
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [dict get $opts -corner] eq ""} {
        set ctx [dict create mode signoff]
        set corner $::env(SIGNOFF_CORNER)
        set vdd $::env(SIGNOFF_VDD)
        # A -dir given under signoff is a nested run's own folder (a bench calling another).
        set dir [expr {[dict get $opts -dir] ne "" ? [dict get $opts -dir] : $::env(SIGNOFF_DIR)}]
        if {[dict exists $opts -behavioural] && [llength [dict get $opts -behavioural]]} {
            error "$bench: no behavioural views under signoff"
        }
    } else {
        uplevel #0 [list source [file join $root scripts corners.tcl]]
        set corner [dict get $opts -corner]
        if {$corner eq ""} { set corner tt }
        set all [corners::load [file join $root signoff tadlo.limits.toml]]
        if {![dict exists $all $corner]} { error "$bench: no corner $corner" }
        set swap {}
        if {[dict exists $opts -behavioural]} { set swap [split [dict get $opts -behavioural] ,] }
        set ctx [dict create mode hand corner [dict get $all $corner] behavioural $swap]
        set vdd [dict get $all $corner vdd]
        set dir [dict get $opts -dir]
        if {$dir eq ""} { set dir [file join $root build run ${bench}_$corner] }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "$bench: no supply voltage for corner '$corner'" }
    file mkdir $dir
    return [dict create opts $opts ctx $ctx mode [dict get $ctx mode] corner $corner vdd $vdd \
                dir [file normalize $dir]]
}

# The processors of this machine, for a bench's count of concurrent runs. Not `nproc`, which
# honours OMP_NUM_THREADS: signoff sets that to 1 for the numeric libraries, and nproc then
# said 1, so the loop bench ran its two closed-loop runs one after the other
# (docs/failures/loop-closed-runs-in-series.md). Each ngspice run is one thread either way.
proc circuit::cores {} {
    if {[catch {exec getconf _NPROCESSORS_ONLN} n] || ![string is integer -strict $n] || $n < 1} {
        error "circuit: the number of processors cannot be read"
    }
    return $n
}

# The netlist of leaf cell CELL that a run simulates: signoff's under signoff, else the one
# that `make netlist` wrote.
proc circuit::cell_netlist {ctx cell} {
    variable root
    if {[dict get $ctx mode] eq "signoff"} { return $::env(SIGNOFF_NETLIST) }
    return [file join $root build netlist $cell.spice]
}
