# drift.tcl -- the drift of the even loop's path at fixed codes over the operating range, by
# hand: the design page "Drift of the loop's path after lock" gives the figures and the runs.
#
#   tclsh benches/drift.tcl -corner tt|ss|ff [-dir DIR] [-pe 128] [-po 432] [-jobs 2] [-dmax-ps D] [-fin-ghz 4.8]
#       [-dest-ps D0,SLOPE] [-dry-run 1]
#   tclsh benches/drift.tcl -selftest      the tests of its arithmetic
#
# -dry-run 1 writes every condition's deck (those it would keep too) and runs none.
#
# At one corner (its process and parameters from the locked limits file) the analog top runs
# open loop at fixed codes (benches/lib/pathdeck.tcl: the input pins from 4.8 GHz clocks (or -fin-ghz)
# through 100 ohm into the pin load, div2 driving both lines, the replica into the XOR and
# buffer, every other block nominal) at the corner's own temperature and supply and then at
# the other ends of the operating range one at a time: the temperature at 0 and 105 C at the
# corner's supply, the supply at 0.665 and 0.735 V (0.7 V +-5%) at the corner's temperature
# (a condition equal to the corner's own is not run twice), and both at once at the other end
# of the range. One ngspice run a condition, one thread each; a run folder that already holds
# a clean run of the same deck text is kept, not run again.
#
# The even line holds P_E = pe, the odd line P_O = po. Measured in each run (ngspice's meas,
# rising crossings of vdd / 2, read after the start as said below): FB (the loop's path: the
# receiver, div2, the even line at pe, the replica's XOR and buffer, i.e. t_rd + D(pe) + t_rep
# of the loop equation), DE (the same without the replica) and DO (the receiver, div2 and the
# odd line at po; at po = 432, circuit::top, the line's top end). Each of FB, DE and DO rises once every two
# input periods, at a fixed phase in steady state; its drift from the corner's own run is the
# change of that phase, taken modulo 2T into (-T, T] (a drift beyond 0.75 T, near where that
# would be ambiguous, stops the script: take a lower input rate, -fin-ghz, down to 3.2); DO's
# drift, up to twice DE's with the odd line at the top end, is taken nearest the drift that
# DE's predicts (scaled by the ratio of their paths at the own run), within T / 2 of it. The replica's own drift is FB's less DE's.
# The path at the top end (the most a lock position can hold) is DO's drift plus the
# replica's: the odd line is the same circuit as the even one, with the XOR's input as load.
#
# The delays themselves, in each run: t_rd (CKP's rise to E's, and to O's: the receiver and
# div2, under one input period), D_E (E's rise to DE's: the even line at pe), D_O (O's rise to
# DO's: the odd line at po), t_rep (DE's rise to FB's: the replica) and the path t_rd + D_E +
# t_rep. A line's delay is its phase modulo 2T plus whole 2T: at the corner's own run the
# whole periods come from an estimate D0 + SLOPE P (ps; -dest-ps, or the corner's figures
# from the loop calibration's staircase, DEST below), which need only be within T; at every
# other condition from the own run's delay, from which the drift check keeps it within 0.75 T.
#
# Output: one line a condition and measured node, and the extremes of each, both signs:
#   drift COND NODE = +X.XX ps   (positive: the path is slower than at the corner's own run)
#   delay COND NAME = X.XX ps    (NAME: trd, trd_o, de, do, rep, path)
# The script fails (exit 1) on a failed run, a missing measurement, a crossing train that is
# not periodic (two successive rises not 2T apart within 0.5 ps) or a drift beyond T / 2.

set here [file dirname [file normalize [info script]]]

# x (s) modulo period p into [0, p).
proc drift_mod {x p} { return [expr {$x - $p * floor($x / $p)}] }
# The delay from phase ph0 to phase ph1 of two trains of period p (s): (ph1 - ph0) modulo p
# plus the whole periods that put it nearest est (s).
proc drift_delay {ph0 ph1 p est} {
    set x [drift_mod [expr {$ph1 - $ph0}] $p]
    return [expr {$x + $p * round(($est - $x) / $p)}]
}
# The odd path's move predicted from the even path's move x: scaled by the ratio of the two
# paths, t_rd_o + D_O over t_rd + D_E.
proc drift_scale {x trd de trd_o do} {
    if {$trd + $de <= 0} { error "drift: the even path's delay is not positive" }
    return [expr {$x * ($trd_o + $do) / ($trd + $de)}]
}
proc drift_selftest {} {
    set fails 0
    set p 625e-12
    foreach {ph0 ph1 est want} {
        100e-12 300e-12 200e-12 200e-12
        100e-12 300e-12 900e-12 825e-12
        300e-12 100e-12 400e-12 425e-12
        300e-12 100e-12 1100e-12 1050e-12
        0 50e-12 -200e-12 50e-12
    } {
        set got [drift_delay $ph0 $ph1 $p $est]
        if {abs($got - $want) > 1e-15} { puts "drift selftest: delay $ph0 -> $ph1 near $est: $got, not $want"; incr fails }
    }
    # swapped phases give the delay the other way: not the same answer
    if {abs([drift_delay 300e-12 100e-12 $p 200e-12] - [drift_delay 100e-12 300e-12 $p 200e-12]) < 1e-12} {
        puts "drift selftest: a swapped pair reads the same"; incr fails
    }
    if {abs([drift_mod -10e-12 $p] - 615e-12) > 1e-15} { puts "drift selftest: mod of a negative phase"; incr fails }
    # an even path of 50 + 150 ps that moved -20 ps, an odd one of 50 + 750: -80 ps; swapped, -5
    if {abs([drift_scale -20e-12 50e-12 150e-12 50e-12 750e-12] + 80e-12) > 1e-16} { puts "drift selftest: scale"; incr fails }
    if {abs([drift_scale -20e-12 50e-12 750e-12 50e-12 150e-12] + 5e-12) > 1e-16} { puts "drift selftest: scale swapped"; incr fails }
    if {![catch {drift_scale 1e-12 0 0 50e-12 150e-12}]} { puts "drift selftest: a zero path passed"; incr fails }
    puts [expr {$fails ? "drift selftest: $fails failed" : "drift selftest: all passed"}]
    return $fails
}
if {[lindex $argv 0] eq "-selftest"} { exit [expr {[drift_selftest] ? 1 : 0}] }

source [file join $here lib circuit.tcl]
source [file join $here lib pathdeck.tcl]

set TOP [circuit::top]
set run [circuit::context drift $argv [dict create -pe 128 -po $TOP -jobs 2 -dmax-ps "" -fin-ghz 4.8 -dest-ps "" -dry-run 0]]
set opts [dict get $run opts]
set ctx [dict get $run ctx]
set dir [dict get $run dir]
if {[dict get $ctx mode] ne "hand"} { puts stderr "drift: a by-hand script (-corner)"; exit 1 }
set PE [dict get $opts -pe]
set PO [dict get $opts -po]
set jobs [dict get $opts -jobs]
foreach v [list $PE $PO $jobs] {
    if {![string is integer -strict $v] || $v < 0} { puts stderr "drift: bad option value $v"; exit 1 }
}
if {$PE > $TOP || $PO > $TOP || $jobs < 1} { puts stderr "drift: position beyond $TOP or no jobs"; exit 1 }

set corner [dict get $ctx corner]
set T0 [dict get $corner temp]
set V0 [dict get $corner vdd]
# The operating range (the specification's): 0.7 V +-5%, 0 to 105 C.
set conds [list [list own $T0 $V0]]
foreach t {0 105} { if {$t != $T0} { lappend conds [list t$t $t $V0] } }
foreach v {0.665 0.735} { if {abs($v - $V0) > 1e-9} { lappend conds [list v$v $T0 $v] } }
# and both at once, the other end of the range from the corner's own (both ends at tt): the
# slowest condition (105 C, 0.665 V) and the fastest (0 C, 0.735 V), to check that the two
# one-at-a-time drifts add
foreach {t v} {105 0.665 0 0.735} {
    if {$t != $T0 && abs($v - $V0) > 1e-9} { lappend conds [list t${t}v$v $t $v] }
}

# The longest of the measured paths at any condition of the corner (the receiver, div2, a line
# at the top end and the replica, at the corner's slowest condition, with about 70 ps to
# spare; at ff a run with the even line at 432 read FB one picosecond off its period with 900):
# the crossings are read only from one input
# period after the first measured input edge plus this, so that every one comes from an input
# edge after the reset's release (the supplies' ramp makes a rise of DO earlier), then three of
# each node in three times 2T.
set DMAX [dict create tt 1220 ss 1450 ff 1050]
set dmax [dict get $opts -dmax-ps]
if {$dmax eq ""} {
    if {![dict exists $DMAX [dict get $corner name]]} { puts stderr "drift: give -dmax-ps for this corner"; exit 1 }
    set dmax [dict get $DMAX [dict get $corner name]]
}
if {![string is double -strict $dmax] || $dmax <= 0} { puts stderr "drift: bad -dmax-ps $dmax"; exit 1 }
set fin [dict get $opts -fin-ghz]
if {![string is double -strict $fin] || $fin < 3.2 || $fin > 4.8} { puts stderr "drift: -fin-ghz $fin is not in 3.2 .. 4.8"; exit 1 }
set pathdeck::FIN [expr {$fin * 1e9}]
# The estimate of a line's delay at the own point, D0 + SLOPE P (ps): the loop calibration's
# staircase at each corner (even line, 24 taps; the stages are the same at 28).
set DEST [dict create tt {183.1 1.73} ss {262.4 2.23} ff {135.4 1.44}]
if {[dict get $opts -dest-ps] ne ""} {
    set dest [split [dict get $opts -dest-ps] ,]
} elseif {[dict exists $DEST [dict get $corner name]]} {
    set dest [dict get $DEST [dict get $corner name]]
} else { puts stderr "drift: give -dest-ps for this corner"; exit 1 }
if {[llength $dest] != 2 || ![string is double -strict [lindex $dest 0]] || ![string is double -strict [lindex $dest 1]]} {
    puts stderr "drift: bad -dest-ps [dict get $opts -dest-ps]"; exit 1
}
set T [pathdeck::period]
set td0 [expr {[pathdeck::t_first] + $T + $dmax * 1e-12}]
set NR 3
set tstop [expr {$td0 + 2 * $NR * $T + 20e-12}]
set nodes {fb xdut.fb de xdut.de do xdut.do e xdut.e o xdut.o}
set dirs {}
set kept {}
foreach c $conds {
    lassign $c name t v
    set d [file join $dir $name]
    set cc $corner
    dict set cc temp $t
    dict set cc vdd $v
    circuit::prepare $d [dict replace $ctx corner $cc]
    set deck [pathdeck::deck "drift: the top open loop at P_E $PE, P_O $PO, $t C, $v V" $PE $PO $tstop]
    set meas ""
    foreach {tag node} $nodes {
        for {set k 1} {$k <= $NR} {incr k} {
            append meas [format "meas tran %s%d when v(%s)=%.6f rise=%d td=%.6e\n" $tag $k $node [expr {$v / 2}] $k $td0]
        }
    }
    # the input pin, which rises every T
    for {set k 1} {$k <= 2 * $NR} {incr k} {
        append meas [format "meas tran ck%d when v(ckp)=%.6f rise=%d td=%.6e\n" $k [expr {$v / 2}] $k $td0]
    }
    # the deck's own waveform dump is not needed here: the meas lines replace it
    if {![regsub {wrdata waves\.txt[^\n]*\n} $deck $meas deck]} { puts stderr "drift: pathdeck's control block changed"; exit 1 }
    if {[dict get $opts -dry-run]} { circuit::write $d/deck.sp $deck; lappend dirs $d; continue }
    # a run already made from the same deck (the same text) with a clean end is kept
    if {[file exists $d/deck.sp] && [circuit::slurp $d/deck.sp] eq $deck && [file exists $d/rc]
        && [circuit::run_ok $d]} {
        puts "drift: $name: the run in [file tail $dir]/$name is of this deck, kept"
        lappend kept $d
        continue
    }
    circuit::write $d/deck.sp $deck
    lappend dirs $d
}
if {[dict get $opts -dry-run]} { puts "drift: dry run: wrote [join [lmap d $dirs {file join $d deck.sp}] {, }], not run"; exit 0 }
set failed [circuit::run_all $dirs $jobs]
set dirs {}
foreach c $conds { lappend dirs [file join $dir [lindex $c 0]] }
if {[llength $failed]} { puts stderr "drift: failed runs: $failed"; exit 1 }

# The phase (s, in [0, 2T)) of each node's rising train in each run (of the input pin's, in
# [0, T): mult 1).
proc phase {d tag {mult 2}} {
    global NR T
    set log [circuit::slurp $d/run.log]
    set ts {}
    set n [expr {$mult == 2 ? $NR : 2 * $NR}]
    for {set k 1} {$k <= $n} {incr k} {
        if {![regexp -line "^${tag}${k}\\s*=\\s*(\\S+)" $log -> x] || ![string is double -strict $x]} {
            error "drift: no measurement $tag$k in $d/run.log"
        }
        lappend ts $x
    }
    for {set k 1} {$k < $n} {incr k} {
        set p [expr {[lindex $ts $k] - [lindex $ts [expr {$k - 1}]]}]
        if {abs($p - $mult * $T) > 0.5e-12} { error "drift: $tag in $d: rises $k and [expr {$k + 1}] are [expr {$p * 1e12}] ps apart, not ${mult}T" }
    }
    return [drift_mod [lindex $ts end] [expr {$mult * $T}]]
}
if {[catch {
    set ph [dict create]
    foreach c $conds d $dirs {
        foreach {tag node} $nodes { dict set ph [lindex $c 0] $tag [phase $d $tag] }
        dict set ph [lindex $c 0] ck [phase $d ck 1]
    }
    # The delays, the own run's first (its line delays from the estimate), then every other
    # condition's from the own run's; the odd line's from the own run's moved as the even
    # line's path moved, scaled by the ratio of the two paths (t_rd + D) at the own run: the
    # odd line at its top end drifts up to about twice as far as the even line at 128, past
    # 0.75 T at ss and 3.2 GHz.
    proc drift_predict {x} {
        global dl
        return [drift_scale $x [dict get $dl own trd] [dict get $dl own de] [dict get $dl own trd_o] [dict get $dl own do]]
    }
    lassign $dest d0 sl
    set est [dict create de [expr {($d0 + $sl * $PE) * 1e-12}] do [expr {($d0 + $sl * $PO) * 1e-12}]]
    set dl [dict create]
    foreach c $conds {
        set name [lindex $c 0]
        set q [dict get $ph $name]
        dict set dl $name trd [drift_mod [expr {[dict get $q e] - [dict get $q ck]}] $T]
        dict set dl $name trd_o [drift_mod [expr {[dict get $q o] - [dict get $q ck]}] $T]
        foreach {tag from} {de e do o} {
            set e0 [dict get $est $tag]
            if {$tag eq "do" && $name ne "own"} {
                # the odd line's delay at this condition from the even line's move, scaled by
                # the two paths' lengths (drift_predict)
                set e0 [expr {[dict get $dl own do] + [drift_predict [expr {[dict get $dl $name de] + [dict get $dl $name trd] - [dict get $dl own de] - [dict get $dl own trd]}]]}]
            }
            dict set dl $name $tag [drift_delay [dict get $q $from] [dict get $q $tag] [expr {2 * $T}] $e0]
        }
        dict set dl $name rep [drift_mod [expr {[dict get $q fb] - [dict get $q de]}] [expr {2 * $T}]]
        dict set dl $name path [expr {[dict get $dl $name trd] + [dict get $dl $name de] + [dict get $dl $name rep]}]
        if {$name eq "own"} { set est [dict create de [dict get $dl own de] do [dict get $dl own do]] }
        foreach k {trd trd_o de do rep path} {
            puts [format "delay %s %s = %.2f ps" $name $k [expr {[dict get $dl $name $k] * 1e12}]]
        }
    }
    puts "drift_corner = [dict get $corner name] (process [dict get $corner process], own $T0 C $V0 V), P_E $PE, P_O $PO"
    foreach {tag node} $nodes {
        set x [expr {fmod([dict get $ph own $tag] - [pathdeck::t_first], 2 * $T)}]
        if {$x < 0} { set x [expr {$x + 2 * $T}] }
        puts [format "phase own %s = %.2f ps after an input edge of E's sense (modulo 2T = %.2f ps)" $tag [expr {$x * 1e12}] [expr {2 * $T * 1e12}]]
    }
    set ext [dict create]
    foreach c [lrange $conds 1 end] {
        set name [lindex $c 0]
        set dd [dict create]
        foreach {tag node} $nodes {
            set x [expr {[dict get $ph $name $tag] - [dict get $ph own $tag]}]
            # DO's drift is taken nearest the one that DE's predicts (drift_predict), within
            # T / 2 of it; every other node's nearest 0, within 0.75 T
            set pred [expr {$tag eq "do" ? [drift_predict [expr {[dict get $dd de] * 1e-12}]] : 0.0}]
            set x [expr {$x - 2 * $T * round(($x - $pred) / (2 * $T))}]
            set lim [expr {$tag eq "do" ? 0.5 : 0.75}]
            if {abs($x - $pred) > $lim * $T} {
                error "drift: $tag at $name moved [expr {$x * 1e12}] ps, [expr {($x - $pred) * 1e12}] ps from [expr {$pred * 1e12}], beyond $lim T (take a lower -fin-ghz)"
            }
            dict set dd $tag [expr {$x * 1e12}]
        }
        dict set dd rep [expr {[dict get $dd fb] - [dict get $dd de]}]
        dict set dd top [expr {[dict get $dd do] + [dict get $dd rep]}]
        foreach tag {fb de do rep top} {
            puts [format "drift %s %s = %+.2f ps" $name $tag [dict get $dd $tag]]
            set x [dict get $dd $tag]
            if {![dict exists $ext $tag]} { dict set ext $tag [list 0.0 0.0] }
            lassign [dict get $ext $tag] lo hi
            dict set ext $tag [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
    }
    foreach tag {fb de do rep top} {
        lassign [dict get $ext $tag] lo hi
        puts [format "drift_%s_slower_ps = %.2f\ndrift_%s_faster_ps = %.2f" $tag $hi $tag [expr {-$lo}]]
    }
} msg]} { puts stderr $msg; exit 1 }
