#!/usr/bin/env tclsh
# dd_offset.tcl -- bench `dd_offset`: the duty detector's offset over 16 mismatch seeds.
#
#   under signoff:  tclsh benches/dd_offset.tcl     (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/dd_offset.tcl -corner tt ?-dir DIR? ?-jobs 2? ?-seeds 1-16?
#                   ?-step-ps 2? ?-method trap? ?-nominal 1? ?-variants FILE?
#   -variants (by hand only): the cells to run instead of the seeds, a line 'KEY SEED ONLY
#   FIXED_MV' each ('-' for none): ONLY, a regular expression of device names (no N prefix)
#   that keep their shift, the others getting 0; FIXED_MV, a shift for those devices in
#   place of their draw. For sensitivity runs (one device or one group at a time).
#
# For each seed, a copy of the duty detector (ddet) whose every transistor has its threshold
# shifted by a Gaussian draw of 15 mV sigma (delvtrand, a number written on each device line;
# tadlo.ddoffset draws it from the seed and the device's name), and the cell without mismatch
# ('nominal'). Each run is one compare of one copy, driven as in the loop:
#   - CK: a copy of the output buffer (obuf) into its 20 fF; its input comes through 100 ohm
#     from a 4.8 GHz source with 10 ps edges whose duty is the trial's (the buffer inverts);
#   - PRE, INT, CMP: each from a kit INVx1_ASAP7_75t_L, whose input comes through 100 ohm from
#     a source with 20 ps edges, in the logic's order: PRE high up to a CLK8 edge, INT high for
#     exactly one CLK8 period (8 input periods), then CMP high;
#   - HIGH: the input of a kit inverter (the controller's input gate).
# The duty of a trial is CK's, measured at its VDD/2 crossings over the whole periods inside
# the integration window (tadlo.ddoffset), never taken from the source's times.
#
# What a compare carries into the next: the detector clears its capacitors in PRE and
# equalises its comparator while CMP is low, so what it carries is the decision its latch
# holds. Each run starts from its operating point with PRE high (the state that PRE leaves)
# and with the latch set by .ic to the state under test, which is the decision of the seed's
# previous trial (0 for the first): as successive compares of a bisection would carry it.
#
# The search (count-limited bisection, not a ramp): a ramp over successive compares would need
# one compare (3 CLK8 periods) for each 0.1 % of duty across the range, some 200 compares a
# seed; a bisection needs 8. The bracket starts at 40 to 60 % source duty; 8 halvings narrow
# it to 0.078 %. Two more runs then check the ends of the last bracket with the held state
# that would push each across: the low end with HIGH = 1 held, the high end with 0 held. A
# seed's flip is the midpoint between the highest measured duty decided 0 and the lowest
# decided 1 over all its runs; the decisions must be consistent (none decided 1 at or below a
# duty decided 0, whatever was held) and the bracket 0.1 % or narrower, or the bench fails.
# Every seed steps at once: 10 rounds of 17 runs, at most -jobs runs at a time.
# Figures: offset_pct (worst magnitude over the seeds), offset_seedN_pct (signed: flip minus
# 50 %; positive means HIGH flips only above 50 %), offset_nominal_pct, worst_seed,
# resolution_pct (the widest bracket).

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings ----------------------------------------------------------------------------
set FIN 4.8e9            ;# CK rate, Hz
set TEDGE 10e-12         ;# CK source edge, 0 to 100%
set TCTL 20e-12          ;# PRE/INT/CMP source edges
set RSRC 100             ;# source resistance, ohm
set CLOAD 20e-15         ;# CKOUT's load (the specification's)
set LEAD_PERIODS 2       ;# CK periods before INT rises
set SETTLE 220e-12       ;# run length after CMP rises
set SRC_LO 40.0          ;# bracket of the search, % source duty
set SRC_HI 60.0
set HALVINGS 8           ;# 20 % / 2^8 = 0.078 %
set RESOLUTION 0.1       ;# widest bracket allowed, % of measured duty
set CELL ddet
set SIGMA_MV 15.0

# ---- arguments ---------------------------------------------------------------------------
set opts [dict create -corner "" -dir "" -jobs 2 -seeds 1-16 -step-ps 2 -nominal 1 -method trap -variants ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "dd_offset.tcl: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[info exists env(SIGNOFF_DIR)] && [dict get $opts -corner] eq ""} {
    set ctx [dict create mode signoff]
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set dir $env(SIGNOFF_DIR)
    set netlist $env(SIGNOFF_NETLIST)
} else {
    source [file join $root scripts corners.tcl]
    set corner [dict get $opts -corner]
    if {$corner eq ""} { set corner tt }
    set all [corners::load [file join $root signoff tadlo.limits.toml]]
    if {![dict exists $all $corner]} { puts stderr "dd_offset.tcl: no corner $corner"; exit 2 }
    set ctx [dict create mode hand corner [dict get $all $corner] behavioural {}]
    set vdd [dict get $all $corner vdd]
    set dir [dict get $opts -dir]
    if {$dir eq ""} { set dir [file join $root build run dd_offset_$corner] }
    set netlist [file join $root build netlist $CELL.spice]
}
if {![regexp {^(\d+)-(\d+)$} [dict get $opts -seeds] -> s0 s1] || $s0 < 1 || $s1 < $s0} {
    puts stderr "dd_offset.tcl: -seeds takes FIRST-LAST, e.g. 1-16"; exit 2
}
# The cells: key -> seed, and for sensitivity runs by hand (-variants FILE, lines 'KEY SEED
# ONLY FIXED_MV', '-' for none) the devices that keep a shift and a fixed shift in mV.
set keys {}
if {[dict get $opts -variants] ne ""} {
    if {[dict get $ctx mode] eq "signoff"} { puts stderr "dd_offset.tcl: -variants is not for signoff"; exit 2 }
    foreach line [split [circuit::slurp [dict get $opts -variants]] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]]} {
            puts stderr "dd_offset.tcl: bad variant line '$line'"; exit 2
        }
        lassign $line k sd on fx
        lappend keys $k
        set seed($k) $sd; set only($k) $on; set fixed($k) $fx
    }
} else {
    if {[dict get $opts -nominal]} { lappend keys nominal; set seed(nominal) 0 }
    for {set s $s0} {$s <= $s1} {incr s} { lappend keys seed$s; set seed(seed$s) $s }
    foreach k $keys { set only($k) -; set fixed($k) - }
}
set jobs [dict get $opts -jobs]
set step [dict get $opts -step-ps]
if {![string is double -strict $step] || $step <= 0} { puts stderr "dd_offset.tcl: bad -step-ps"; exit 2 }
file mkdir $dir
set dir [file normalize $dir]
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]

set T [expr {1.0 / $FIN}]
set T8 [expr {8 * $T}]
set t0 [expr {$LEAD_PERIODS * $T + 100e-12}]   ;# INT rises (source edge centre)
set t1 [expr {$t0 + $T8}]                       ;# INT falls, CMP rises
set tend [expr {$t1 + $SETTLE}]
proc f6 {x} { format %.6e $x }

puts "dd_offset: corner $corner, run folder $dir, cell $CELL, [llength $keys] cells, $SIGMA_MV mV sigma, max step $step ps"

# ---- the mismatch copies -------------------------------------------------------------------
foreach k $keys {
    file mkdir $dir/$k
    set extra {}
    if {$only($k) ne "-"} { lappend extra --only $only($k) }
    if {$fixed($k) ne "-"} { lappend extra --fixed-mv $fixed($k) }
    if {[catch {exec python3 -m tadlo.mismatch copy --netlist $netlist --cell $CELL --seed $seed($k) \
            --name ${CELL}_$k --sigma-mv $SIGMA_MV --out $dir/$k/${CELL}_$k.spice {*}$extra} out]} {
        puts stderr "dd_offset: mismatch copy of $k failed: $out"; exit 1
    }
    regexp {devices = (\d+)} $out -> ndev
    regexp {rms_mv = ([-0-9.eE+]+)} $out -> rms
    puts "dd_offset: $k (seed $seed($k)), $ndev devices, rms of the shifts $rms mV"
}

# ---- one trial's deck ------------------------------------------------------------------------
# CK's source: high for (1 - d) of each period (the buffer inverts), rising at k T.
proc ck_pwl {d} {
    global T TEDGE tend vdd
    set h [expr {$TEDGE / 2}]
    set pts [list 0 $vdd]
    set n [expr {int(ceil($tend / $T)) + 1}]
    for {set k 0} {$k < $n} {incr k} {
        set tf [expr {$k * $T + (1.0 - $d) * $T}]
        set tr [expr {($k + 1) * $T}]
        lappend pts [f6 [expr {$tf - $h}]] $vdd [f6 [expr {$tf + $h}]] 0 \
                    [f6 [expr {$tr - $h}]] 0 [f6 [expr {$tr + $h}]] $vdd
    }
    return $pts
}
# A control's source: the complement of the phase (a kit inverter follows); 'edges' are the
# times where the phase changes, 'start' its value at t = 0.
proc ctl_pwl {start edges} {
    global TCTL vdd
    set h [expr {$TCTL / 2}]
    set lvl [expr {$start ? 0 : $vdd}]
    set pts [list 0 $lvl]
    foreach e $edges {
        set nxt [expr {$lvl == 0 ? $vdd : 0}]
        lappend pts [f6 [expr {$e - $h}]] $lvl [f6 [expr {$e + $h}]] $nxt
        set lvl $nxt
    }
    return $pts
}
proc pwl_lines {name a b pts} {
    set out "$name $a $b PWL(\n"
    foreach {t v} $pts { append out "+ $t $v\n" }
    return "$out+ )\n"
}
proc write_trial {d k n src held} {
    global ctx CELL RSRC CLOAD t0 t1 tend step vdd
    circuit::prepare $d $ctx
    set x "* dd_offset: $k, trial $n, source duty $src %, HIGH held $held\n"
    append x ".include header.spice\n.include cells.spice\n.include [file join [file dirname $d] ${CELL}_$k.spice]\n"
    append x ".options method=[dict get $::opts -method]\n"
    append x "VDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append x [pwl_lines VCK ck_src 0 [ck_pwl [expr {$src / 100.0}]]]
    append x "RCK ck_src ck_in $RSRC\nXB ck_in CK VDD VSS obuf\nCL CK VSS [f6 $CLOAD]\n"
    append x [pwl_lines VPRE pre_src 0 [ctl_pwl 1 [list $t0]]]
    append x [pwl_lines VINT int_src 0 [ctl_pwl 0 [list $t0 $t1]]]
    append x [pwl_lines VCMP cmp_src 0 [ctl_pwl 0 [list $t1]]]
    foreach p {PRE INT CMP} {
        set q [string tolower $p]
        append x "R$p ${q}_src ${q}_in $RSRC\nX$p VSS VDD ${q}_in $p INVx1_ASAP7_75t_L\n"
    }
    append x "XDUT CK PRE INT CMP HIGH VDD VSS ${CELL}_$k\nXLOAD VSS VDD HIGH high_b INVx1_ASAP7_75t_L\n"
    # The held decision: the latch's two nodes at the operating point.
    set vh [expr {$held ? $vdd : 0}]
    set vl [expr {$held ? 0 : $vdd}]
    append x ".ic v(HIGH)=$vh v(xdut.highb)=$vl\n"
    append x ".tran ${step}p [f6 $tend] 0 ${step}p\n"
    append x ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    append x "wrdata waves.txt v(CK) v(INT) v(CMP) v(HIGH)\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $x
}

# Runs ngspice on deck.sp in each folder, at most $jobs at once (one thread each); returns the
# folders whose run failed (circuit::run_ok: exit status, an error or abort in the log, no
# bench-done), and also those whose process is gone without writing its exit status (a run
# killed from outside), so that nothing waits for a run that will never report.
proc alive {pid} {
    if {[catch {set fh [open /proc/$pid/status r]}]} { return 0 }
    set st [read $fh]; close $fh
    return [expr {![regexp {State:\s*Z} $st]}]
}
proc run_trials {dirs jobs} {
    set pending $dirs
    set running {}
    set failed {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $pending]} {
            set d [lindex $pending 0]; set pending [lrange $pending 1 end]
            file delete -force $d/rc
            set pid [exec sh -c "cd '$d' && ngspice -b deck.sp > run.log 2>&1; echo \$? > '$d/rc'" &]
            lappend running [list $d $pid]
        }
        after 100
        set still {}
        foreach r $running {
            lassign $r d pid
            if {[file exists $d/rc] && [file size $d/rc] > 0} {
                if {![circuit::run_ok $d]} { lappend failed $d }
            } elseif {![alive $pid]} {
                # gone (or a zombie) with no exit status: give a late write one more look
                after 200
                if {![file exists $d/rc] || [file size $d/rc] == 0} { lappend failed $d } elseif {![circuit::run_ok $d]} { lappend failed $d }
            } else { lappend still $r }
        }
        set running $still
    }
    return $failed
}

# Runs one round: trials is a list of {key src held}; returns a list of {key src held duty dec}.
set ntrial 0
proc round {trials} {
    global dir jobs T ntrial vdd
    set dirs {}
    foreach tr $trials {
        lassign $tr k src held
        incr ntrial
        set d $dir/$k/t$ntrial
        write_trial $d $k $ntrial $src $held
        lappend dirs $d
    }
    set failed [run_trials $dirs $jobs]
    if {[llength $failed]} { puts stderr "dd_offset: runs failed: [join $failed {, }] (see run.log)"; exit 1 }
    set files {}
    foreach d $dirs { lappend files $d/waves.txt }
    if {[catch {exec python3 -m tadlo.ddoffset trial --vdd $vdd --period-ps [expr {$T * 1e12}] --waves {*}$files} out]} {
        puts stderr "dd_offset: reading a trial failed: $out"; exit 1
    }
    set res {}
    foreach tr $trials d $dirs {
        if {![regexp -line "^trial = [string map {. \\.} $d]/waves.txt (\\S+) (\\d) (\\d) (\\S+)$" $out -> duty h dec win]} {
            puts stderr "dd_offset: no reading for $d in: $out"; exit 1
        }
        lassign $tr k src held
        if {$h != $held} { puts stderr "dd_offset: $d held $h, set $held"; exit 1 }
        lappend res [list $k $src $held $duty $dec]
    }
    return $res
}

# ---- the search ------------------------------------------------------------------------------
foreach k $keys {
    set lo($k) $SRC_LO; set hi($k) $SRC_HI; set last($k) 0; set tlist($k) {}
}
for {set i 0} {$i < $HALVINGS} {incr i} {
    set trials {}
    foreach k $keys { lappend trials [list $k [expr {($lo($k) + $hi($k)) / 2.0}] $last($k)] }
    foreach r [round $trials] {
        lassign $r k src held duty dec
        lappend tlist($k) [list $duty $held $dec]
        if {$dec} { set hi($k) $src } else { set lo($k) $src }
        set last($k) $dec
    }
}
# The ends of each last bracket, each with the held state that would push it across.
set trials {}
foreach k $keys { lappend trials [list $k $lo($k) 1] [list $k $hi($k) 0] }
foreach r [round $trials] {
    lassign $r k src held duty dec
    lappend tlist($k) [list $duty $held $dec]
}

# ---- figures -----------------------------------------------------------------------------------
set pairs {}
set bad 0
set width 0
foreach k $keys {
    set fh [open $dir/$k/trials.txt w]
    foreach t $tlist($k) { puts $fh [join $t " "] }
    close $fh
    if {[catch {exec python3 -m tadlo.ddoffset flip --trials $dir/$k/trials.txt --resolution $RESOLUTION} out]} {
        puts stderr "dd_offset: $k: $out"; incr bad; continue
    }
    regexp {flip_pct = (\S+)} $out -> fl
    regexp {width_pct = (\S+)} $out -> wd
    set off [expr {$fl - 50.0}]
    puts "offset_${k}_pct = [format %.4f $off]"
    puts "flip_${k}_pct = [format %.4f $fl]"
    if {$wd > $width} { set width $wd }
    if {[regexp {^seed(\d+)$} $k -> sn]} { lappend pairs $sn=$off }
}
if {$bad} { puts stderr "dd_offset: $bad cells without a flip; no offset_pct"; exit 1 }
if {[llength $pairs]} {
    if {[catch {exec python3 -m tadlo.ddoffset summary {*}$pairs} out]} { puts stderr "dd_offset: $out"; exit 1 }
    puts $out
}
puts "resolution_pct = [format %.4f $width]"
puts "runs = $ntrial"
