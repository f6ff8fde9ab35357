#!/usr/bin/env tclsh
# rj.tcl -- bench `rj`: an estimate of the clock path's added random jitter (labelled an
# estimate: ngspice has no periodic noise analysis and its devices are silent in transient).
#
#   under signoff:  tclsh benches/rj.tcl          (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/rj.tcl -corner tt ?-dir DIR? ?-jobs 2? ?-rates f32,f48?
#                       ?-positions PE,PO?
#
# The clock path from the input pins to CKOUT: CKP/CKN from a source with real edges (tanh,
# 12 ps 10-90%) through 100 ohm x rfac into the stated pin load (20 fF x cfac), rcv, div2
# (its reset released after two input cycles), both lines at fixed codes (each code pin from a
# DC source through a kit inverter, as the logic drives it), xor, obuf into the user's 20 fF;
# DE also drives the replica (its real load, whose output FB the lock positions read), E a kit
# inverter (div4's clock input) and CKOUT a kit inverter (the duty detector's input). 20% input
# duty, as in the loop; at 3.2 GHz (f32) and 4.8 GHz (f48), the ends of the input's range, each
# rate its own runs, side by side (-jobs, 2 by default; under signoff too).
#
# The lines' codes at each rate are that corner's lock positions at that rate, found by the
# bench itself (tadlo.rj lock, on the project's lock solver tadlo.loopcal solve, as the
# calibration solves its staircase): the even loop D(P_E) = N T (the smallest N from the
# search's start ESTART), the odd loop D_O(P_O) + t_rep + dm = D(P_E) + T/2, D the whole
# delay from the input's rising crossing to FB's rise, D_O the odd line's to DO's rise. The delays come from the path's own runs:
#   find/   the reference deck at 4.8 GHz with the lines at the finder's positions (tadlo.rj
#           find-positions: even at ESTART, odd four coarse stages above): each line's whole
#           delay to its output's rise, its coarse stage delay (the step between successive
#           stages' crossings, 16 positions a stage), FB's lag behind DE and CKOUT's edges
#           (dm); the lock solver on a line that rises by its stage delay every 16 positions
#           gives the first positions at both rates;
#   the reference of each rate (below) at those positions measures its own delays there, and
#           the solver on them (the finder's stage delays) must return positions within POS_TOL
#           codes of the ones simulated; else the reference runs again at the new ones (at most
#           MAX_TRIES runs a rate). The positions simulated (positions_even_f32 ..) and the
#           solver's (lock_even_f32 ..) are printed.
# -positions PE,PO (by hand) puts both lines there at every rate run (-rates) instead: no
# finder, the solver's positions from the reference only printed.
#
# Runs (tadlo.rj has the method and the formula), in the run folder:
#   find/, noise/  side by side: the finder (above); noise/ .noise of one nfin=1 nmos_lvt and
#           pmos_lvt at every point of a (Vgs, Vds) grid, at F_LO and F_HI (the white and 1/f
#           parts of the drain-current noise; the default sparse solver: KLU breaks .noise;
#           under a second), one table for both rates;
#   f32/ref/, f48/ref/ (then f32/ref_2/ .. where a reference's positions were not its lock's)
#           the path without kicks, 6 input cycles and as many as its path needs to reach
#           CKOUT with 100 ps to spare: each chain node's crossing and 20-80% time in the last
#           whole waves, for placing the kicks, and the delays;
#   f32/kick/, f48/kick/  the same path with small charge kicks (Gaussian current pulses,
#           sigma 1 ps, about 10 mV on the node): FIRST_WAVE cycles to settle, N_PRE
#           unkicked, N_KICK kicked, N_SWEEP swept, N_POST unkicked (with unread waves
#           between, so that no unkicked wave has a kicked one's edge next to its own at any
#           node) and the cycles the plan counts for the last unkicked wave to reach CKOUT. In
#           each kicked wave every third node of each chain is kicked at its own time; in each
#           swept wave only the swept nodes (div2's SB or S, the tap's NAND2 A, the mixer's S2,
#           the XOR's X: tadlo.rj sweep_nodes), whose kicks in both kinds of wave lie on a grid
#           across their edge (tadlo.rj sweep_grid, over SWEEP_SPAN kept clear of the node's
#           previous edge); a kick's contribution is read from the crossings of the unkicked
#           nodes around it.
# Figures (python3 -m tadlo.rj estimate, then worse): rms_estimate_ps, the worse of the two
# rates (rj_rate_ghz: which), each the worse of CKOUT's rising and falling edges; each rate's
# own figures with its prefix (f32_rms_estimate_ps, f32_rj_<block>_ps, f32_rj_thermal_ps, ..,
# f32_rms_shape_fit_ps: the same with the swept nodes fitted to the stage's shape on their
# kicked waves' samples, as before the sweep), the positions, and the checks.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings (every length a count of input cycles) ----------------------------------------
set RATES {f32 3.2e9 f48 4.8e9}   ;# the input's range, its ends: each rate's name and frequency
set DUTY 0.20
set TEDGE 12e-12
set RESET_CYCLES 2      ;# RSTB low for this many input cycles
set FIRST_WAVE 6        ;# waves before this one have not settled from the start: none is read or next to a read one
set N_PRE 2             ;# unkicked waves before the kicks (one of each parity)
set N_KICK 12           ;# kicked waves: every node of each chain kicked in a third of them
set N_SWEEP 12          ;# swept waves: with the kicked waves' two, eight points a parity for each swept node
set SWEEP_SPAN {-5.0 2.0}  ;# the swept nodes' span of u (tau over the node's 20-80% time), kept clear of the node's previous edge
set N_POST 2            ;# unkicked waves after the kicks
set FIND_LAT 4          ;# the finder's cycles for its last wave to reach CKOUT (its path: 3.1 periods at ss, 4.8 GHz)
# The maximum time step, 1/480 ns: 100 steps an input cycle at 4.8 GHz and 150 at 3.2 GHz, a
# whole number of steps a period at both rates, so that every wave of a run meets the time
# grid at the same phase and a crossing read by linear interpolation between the time points
# carries the same error in every wave, which the kicked waves' shifts (a wave less the
# unkicked ones of its parity) cancel (with 1 ps, 208.3 steps a period at 4.8 GHz, the
# unkicked waves of one parity read the front's nodes up to 0.02 ps apart; with 2 ps, 104.2,
# 0.07 ps). Runs at this step and at 1 ps: "Random jitter: an estimate from .noise and edge
# sensitivities", section Cost.
set STEP [expr {1.0 / 480e9}]
set F_LO 1e6            ;# the noise runs' two frequencies
set F_HI 1e9
set POS_TOL 1           ;# codes: the reference's own lock positions against the ones it simulates
set MAX_TRIES 3         ;# reference runs a rate at most
# Flicker's band (tadlo.rj's second term): from the frequency below which a loop corrects a
# block's slow noise to the rate's F_BAND_HI, half the rate of one kind of CKOUT edge (each
# kind repeats every two input cycles: at 4.8 GHz 2.4 GHz, Nyquist 1.2 GHz; at 3.2 GHz 0.8).
set F_LOOP_E 1e6        ;# the even loop: rcv, div2 and the even line (inside the even loop)
set F_LOOP_O 1e5        ;# the odd loop: the odd line
set F_OBS 1e4           ;# xor and obuf, which no loop sees: a record of 100 us

if {[catch {circuit::context rj $argv [dict create -positions "" -jobs 2 -rates ""]} c]} { puts stderr "rj.tcl: $c"; exit 2 }
dict with c {}
set jobs [dict get $opts -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "rj.tcl: -jobs takes a whole number"; exit 2 }
set rates [dict keys $RATES]
if {[dict get $opts -rates] ne ""} {
    if {$mode eq "signoff"} { puts stderr "rj.tcl: -rates is for runs by hand"; exit 2 }
    set rates [split [dict get $opts -rates] ,]
    foreach r $rates { if {![dict exists $RATES $r]} { puts stderr "rj.tcl: -rates takes names of [dict keys $RATES]"; exit 2 } }
}
set pos [dict get $opts -positions]
if {$pos ne ""} {
    if {$mode eq "signoff"} { puts stderr "rj.tcl: -positions is for runs by hand"; exit 2 }
    set pos [split $pos ,]
    if {[llength $pos] != 2} { puts stderr "rj.tcl: -positions takes PE,PO"; exit 2 }
    foreach p $pos { if {![string is integer -strict $p] || $p < 0 || $p > [circuit::top]} { puts stderr "rj.tcl: position $p outside 0..[circuit::top]"; exit 2 } }
}
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]
proc num {x} { format %.6e $x }
proc fail {msg} { puts stderr "rj: $msg"; exit 1 }
# tadlo.rj's answer; pyx raises an error where py ends the bench
proc pyx {args} {
    if {[catch {exec python3 -m tadlo.rj {*}$args 2>@1} out]} { error "tadlo.rj [lindex $args 0]: $out" }
    return $out
}
proc py {args} {
    if {[catch {pyx {*}$args} out]} { fail $out }
    return $out
}
# The 'name = value' lines of a tadlo.rj answer as a dict.
proc figs {out} {
    set d [dict create]
    foreach line [split $out \n] { if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set d $k $v } }
    return $d
}
puts "rj: an estimate, not a noise simulation; corner $corner, run folder $dir, rates [join $rates {, }]"

# ---- the path deck --------------------------------------------------------------------------
proc codes_of {side P} {
    set d ""
    set c [circuit::codes $P]
    foreach pin [circuit::code_pins $side] b [concat [dict get $c C] [dict get $c F]] {
        set lvl [expr {$b ? 0 : "PWL(0 0 100p {vdd})"}]
        append d "V$pin s$pin 0 $lvl\nXI$pin VSS VDD s$pin $pin INVx1_ASAP7_75t_L\n"
    }
    return $d
}
proc path_deck {title T PE PO nwaves probes extra} {
    global DUTY TEDGE RESET_CYCLES STEP
    set tau [expr {$TEDGE / log(9.0)}]
    set k [num [expr {$T / $tau}]]
    set d2 [expr {$DUTY / 2.0}]
    # rising crossings of CKP over CKN at T/4 + m T
    set u "((time - [num [expr {$T / 4}]]) / [num $T])"
    set x "($u - $d2 - floor($u - $d2 + 0.5))"
    set vp "({vdd}/2) * (tanh(($x + $d2) * $k) - tanh(($x - $d2) * $k)) * min(time / 100p, 1)"
    set t "* rj: $title\n.include header.spice\n.include cells.spice\n"
    # trap (the conventions' method for a delay); rshunt for the inner nodes of stacks and the
    # gate-capacitor devices, as in the loop decks; KLU for the transient. No operating point:
    # the path's latches have no unique DC solution, and at ff it did not converge ("Transient
    # op failed"; failure note "Loop bench: the operating point that would not converge"), so
    # the supply, the input pins and the code sources ramp from 0 in 100 ps and the run starts
    # from all nodes at 0 (uic) with the reset held low, as in the loop decks.
    append t ".options method=trap klu rshunt=1e12\n"
    append t "VDD VDD 0 PWL(0 0 100p {vdd})\nVSS VSS 0 0\n"
    append t "BCKP ckp_src 0 V = $vp\nBCKN ckn_src 0 V = {vdd} * min(time / 100p, 1) - $vp\n"
    append t "RCKP ckp_src CKP {100*rfac}\nRCKN ckn_src CKN {100*rfac}\n"
    append t "CPINP CKP 0 $circuit::CPIN\nCPINN CKN 0 $circuit::CPIN\n"
    set trel [expr {($RESET_CYCLES + 0.5) * $T}]
    append t "VRST rst_src 0 PWL(0 0 [num $trel] 0 [num [expr {$trel + 20e-12}]] {vdd})\n"
    append t "XR1 VSS VDD rst_src rst_b INVx1_ASAP7_75t_L\nXR2 VSS VDD rst_b RSTB INVx1_ASAP7_75t_L\n"
    append t "Xrcv CKP CKN CK VDD VSS rcv\n"
    append t "Xdiv2 CK RSTB E O VDD VSS div2\n"
    append t "XLE E [circuit::code_pins E] DE VDD VSS line\n"
    append t "XLO O [circuit::code_pins O] DO VDD VSS line\n"
    append t [codes_of E $PE][codes_of O $PO]
    append t "Xxor DE DO X VDD VSS xor\n"
    append t "Xobuf X CKOUT VDD VSS obuf\n"
    append t "CLOAD CKOUT 0 20f\n"
    append t "Xrep DE FB VDD VSS replica\n"
    append t "XLD4 VSS VDD E nd4 INVx1_ASAP7_75t_L\nXLDD VSS VDD CKOUT ndd INVx1_ASAP7_75t_L\n"
    append t $extra
    set tstop [expr {($nwaves + 0.25) * $T}]
    set n [expr {$T / $STEP}]
    if {abs($n - round($n)) > 1e-6} { fail "the period [num $T] s is not a whole number of time steps ([num $STEP] s)" }
    set h [format %.9e $STEP]
    append t ".tran $h [num $tstop] 0 $h uic\n"
    append t ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    # every probed node in one wrdata line (ngspice took the 350 or so vectors on one line here)
    append t "wrdata waves.txt $probes\nrusage everything\necho bench-done\n.endc\n.end\n"
    return $t
}
# A reference deck (no kicks) in folder d at positions PE PO and period T, lasting two whole
# waves after four and lat cycles more; the probes follow the positions (their chains).
proc ref_deck {d title T PE PO lat} {
    global ctx
    file delete -force $d
    circuit::prepare $d $ctx
    set nw [expr {4 + 2 + $lat}]
    circuit::write $d/deck.sp [path_deck $title $T $PE $PO $nw "v(ckp) v(ckn)" ""]
    set probes [py nodes --cells $d/cells.spice --deck $d/deck.sp --pe $PE --po $PO]
    circuit::write $d/deck.sp [path_deck $title $T $PE $PO $nw $probes ""]
    circuit::write $d/probes.txt $probes
    return $probes
}
# The loop's delays of a reference run (tadlo.rj delays) as a dict, and the --delay options of
# tadlo.rj lock for them.
proc delays_of {d PE PO} {
    global vdd
    return [figs [py delays --waves $d/waves.txt --pe $PE --po $PO --vdd $vdd]]
}
proc lock_of {D PE PO T stages} {
    set a {}
    dict for {k v} $D { if {!([llength $stages] && [string match stage_* $k])} { lappend a --delay $k=$v } }
    if {[llength $stages]} { lappend a --stage-e [lindex $stages 0] --stage-o [lindex $stages 1] }
    return [figs [pyx lock --pe $PE --po $PO --period-ps [expr {$T * 1e12}] {*}$a]]
}
proc ref_lat {path_ps T} { expr {max(1, int(ceil(($path_ps * 1e-12 + 100e-12) / $T)))} }

# ---- the noise table --------------------------------------------------------------------------
# One nfin=1 device, source and bulk at 0 (pmos: all voltages negative), its drain current
# through a 0 V source sensed by a CCVS (noiseless); .noise at F_LO and F_HI at every grid point.
set noised [file join $dir noise]
file delete -force $noised
circuit::prepare $noised $ctx
set NG 8
set grid {}
for {set i 0} {$i <= $NG} {incr i} { lappend grid [format %.4f [expr {$vdd * $i / $NG}]] }
set t "* rj: drain-current noise of one nfin=1 device on a (Vgs, Vds) grid\n.include header.spice\n"
append t "VG g 0 DC 0 AC 1\nVD d 0 0\nVM d dd 0\n"
append t "NN dd g 0 0 nmos_lvt l=20n nfin=1\nH1 out 0 VM 1\n"
append t "VGP gp 0 DC 0 AC 1\nVDP dp 0 0\nVMP dp ddp 0\n"
append t "NP ddp gp 0 0 pmos_lvt l=20n nfin=1\nH2 outp 0 VMP 1\n"
append t ".control\n"
foreach kind {nmos pmos} {
    set vg [expr {$kind eq "nmos" ? "vg" : "vgp"}]
    set vd [expr {$kind eq "nmos" ? "vd" : "vdp"}]
    set out [expr {$kind eq "nmos" ? "out" : "outp"}]
    set sg [expr {$kind eq "nmos" ? "" : "-"}]
    foreach a $grid {
        foreach b $grid {
            append t "alter $vg dc = $sg$a\nalter $vd dc = $sg$b\n"
            append t "noise v($out) $vg lin 2 [num $F_LO] [num $F_HI]\nsetplot previous\n"
            append t "let s0 = onoise_spectrum\[0\]\nlet s1 = onoise_spectrum\[1\]\n"
            append t "echo \"NT $kind $a $b \$&s0 \$&s1\"\ndestroy all\n"
        }
    }
}
append t "rusage everything\necho bench-done\n.endc\n.end\n"
circuit::write $noised/deck.sp $t

# ---- the positions: the finder, then each rate's reference --------------------------------------
set runs [list $noised]
set stages {}
set P1 [dict create]
if {$pos eq ""} {
    lassign [py find-positions] FE FO
    set find [file join $dir find]
    set T48 [expr {1.0 / [dict get $RATES f48]}]
    ref_deck $find "the finder: 4.8 GHz, lines at $FE $FO" $T48 $FE $FO $FIND_LAT
    set failed [circuit::run_all [list $find $noised] $jobs]
    if {[llength $failed]} { fail "runs failed: [join $failed {, }] (run.log there)" }
    lappend runs $find
    set D [delays_of $find $FE $FO]
    puts "rj: the finder at $FE / $FO (4.8 GHz): [join [lmap {k v} $D {format "%s %.3f" $k $v}] {, }] ps"
    set stages [list [dict get $D stage_e] [dict get $D stage_o]]
    foreach r $rates {
        if {[catch {lock_of $D $FE $FO [expr {1.0 / [dict get $RATES $r]}] $stages} L]} { fail $L }
        dict set P1 $r [list [dict get $L pos_even] [dict get $L pos_odd] [dict get $L path_ps]]
        puts "rj: $r: first positions even [dict get $L pos_even] odd [dict get $L pos_odd] (from the finder)"
    }
} else {
    foreach r $rates { dict set P1 $r [list {*}$pos 1500.0] }
}
# Each rate's reference at its positions; where its own lock positions lie more than POS_TOL
# codes away (only with the finder), again at those (MAX_TRIES runs at most).
set todo $rates
set try 1
set REF [dict create]
set LOCK [dict create]
while {[llength $todo]} {
    set ds {}
    foreach r $todo {
        lassign [dict get $P1 $r] PE PO path
        set T [expr {1.0 / [dict get $RATES $r]}]
        set d [file join $dir $r [expr {$try == 1 ? "ref" : "ref_$try"}]]
        file mkdir [file join $dir $r]
        ref_deck $d "reference (no kicks), $r, lines at $PE $PO" $T $PE $PO [ref_lat $path $T]
        dict set REF $r [list $d $PE $PO]
        lappend ds $d
    }
    if {$pos ne "" && $try == 1} { lappend ds $noised }
    set failed [circuit::run_all $ds $jobs]
    if {[llength $failed]} { fail "runs failed: [join $failed {, }] (run.log there)" }
    foreach d $ds { if {$d ni $runs} { lappend runs $d } }
    set again {}
    foreach r $todo {
        lassign [dict get $REF $r] d PE PO
        set T [expr {1.0 / [dict get $RATES $r]}]
        set D [delays_of $d $PE $PO]
        if {$pos ne "" && [catch {lock_of $D $PE $PO $T $stages} L]} {
            # by hand at given positions the solver's positions are only printed: a line with
            # too few coarse stages for its own stage delay has none
            puts "rj: $r: no lock positions from the reference at $PE / $PO"
            dict set LOCK $r $D
            continue
        }
        if {[catch {lock_of $D $PE $PO $T $stages} L]} { fail $L }
        dict set LOCK $r [dict merge $D $L]
        set le [dict get $L pos_even]; set lo [dict get $L pos_odd]
        puts [format "rj: %s: reference at %d / %d: its lock positions %d / %d (N = %d, the search's margin %.1f ps)" \
            $r $PE $PO $le $lo [dict get $L periods] [dict get $L search_margin_ps]]
        if {$pos eq "" && (abs($le - $PE) > $POS_TOL || abs($lo - $PO) > $POS_TOL)} {
            if {$try >= $MAX_TRIES} { fail "$r: the reference's lock positions ($le / $lo) still lie more than $POS_TOL codes from the ones simulated ($PE / $PO) after $try runs" }
            dict set P1 $r [list $le $lo [dict get $L path_ps]]
            lappend again $r
        }
    }
    set todo $again
    incr try
}

# ---- the kick runs ------------------------------------------------------------------------------
# The plan lays out the waves (tadlo.rj wave_layout): N_PRE unkicked from FIRST_WAVE on, then
# N_KICK kicked and N_SWEEP swept, then N_POST unkicked, each unkicked wave apart from every
# kicked one by the waves whose edges lie next to its own at some node; it prints the count of
# input edges up to the last unkicked wave and the cycles after it that the run needs (lat).
set kds {}
foreach r $rates {
    lassign [dict get $REF $r] refd PE PO
    set T [expr {1.0 / [dict get $RATES $r]}]
    set kickd [file join $dir $r kick]
    file delete -force $kickd
    circuit::prepare $kickd $ctx
    set out [py plan --ref $refd/waves.txt --pe $PE --po $PO --vdd $vdd --period $T \
        --first-wave $FIRST_WAVE --n-pre $N_PRE --n-kick $N_KICK --n-post $N_POST \
        --n-sweep $N_SWEEP --sweep-span {*}$SWEEP_SPAN \
        --out-plan $kickd/plan.json --out-spice $kickd/kicks.inc]
    puts "rj: $r: [join [split $out \n] {; }]"
    set f [figs $out]
    if {![dict exists $f waves] || ![dict exists $f lat]} { fail "$r: the plan gave no count of waves" }
    set nw [expr {[dict get $f waves] + [dict get $f lat]}]
    puts "rj: $r: the kick run lasts $nw input cycles"
    circuit::write $kickd/deck.sp [path_deck "charge kicks, $r, lines at $PE $PO" $T $PE $PO $nw \
        [circuit::slurp $refd/probes.txt] ".include kicks.inc\n"]
    lappend kds $kickd
}
set failed [circuit::run_all $kds $jobs]
if {[llength $failed]} { fail "the kick runs failed: [join $failed {, }] (run.log there)" }
lappend runs {*}$kds

# ---- the estimates ------------------------------------------------------------------------------
set bands {}
foreach {b f} [list rcv $F_LOOP_E div2 $F_LOOP_E line_e $F_LOOP_E line_o $F_LOOP_O xor $F_OBS obuf $F_OBS] {
    lappend bands --band $b=$f
}
set worse {}
foreach r $rates {
    lassign [dict get $REF $r] refd PE PO
    set kickd [file join $dir $r kick]
    set out [py estimate --ref $refd/waves.txt --kick $kickd/waves.txt --plan $kickd/plan.json \
        --noise-log $noised/run.log --f-lo $F_LO --f-hi $F_HI --cells $kickd/cells.spice --deck $kickd/deck.sp \
        --pe $PE --po $PO --vdd $vdd {*}$bands --band-hi [expr {[dict get $RATES $r] / 4.0}] \
        --out-json [file join $dir $r rj.json]]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> k v]} { puts "${r}_$k = $v" } else { puts "$r: $line" }
    }
    lappend worse --rate $r=[file join $dir $r rj.json]
}
if {[llength $rates] > 1} {
    puts [py worse {*}$worse --out-json [file join $dir rj.json]]
} else {
    puts "rj: one rate ([lindex $rates 0]) run by hand: no rms_estimate_ps of the bench"
}
foreach r $rates {
    lassign [dict get $REF $r] refd PE PO
    set L [dict get $LOCK $r]
    puts "positions_even_$r = $PE"
    puts "positions_odd_$r = $PO"
    foreach k {d_e d_o t_rep dm} { puts [format "%s_%s_ps = %.4f" $r $k [dict get $L $k]] }
    if {![dict exists $L pos_even]} continue
    puts "lock_even_$r = [dict get $L pos_even]"
    puts "lock_odd_$r = [dict get $L pos_odd]"
    puts "lock_periods_$r = [dict get $L periods]"
    puts [format "search_margin_%s_ps = %.4f" $r [dict get $L search_margin_ps]]
}
# ngspice's own analysis time of every run (the bench's CPU time, with the Python steps, is
# bench_cpu_min at its exit)
set cpu 0.0
foreach d $runs {
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} [circuit::slurp $d/run.log] -> s]} { set cpu [expr {$cpu + $s}] }
}
puts [format "analysis_seconds = %.1f" $cpu]
