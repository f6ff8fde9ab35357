#!/usr/bin/env tclsh
# rj.tcl -- bench `rj`: an estimate of the clock path's added random jitter (labelled an
# estimate: ngspice has no periodic noise analysis and its devices are silent in transient).
#
#   under signoff:  tclsh benches/rj.tcl          (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/rj.tcl -corner tt ?-dir DIR? ?-positions PE,PO? ?-jobs 1?
#
# The clock path from the input pins to CKOUT: CKP/CKN from a source with real edges (tanh,
# 12 ps 10-90%) through 100 ohm x rfac into the stated pin load (20 fF x cfac), rcv, div2
# (its reset released after two input cycles), both lines at fixed codes (each code pin from a
# DC source through a kit inverter, as the logic drives it), xor, obuf into the user's 20 fF;
# DE also drives the replica (its real load), E a kit inverter (div4's clock input) and CKOUT a
# kit inverter (the duty detector's input). 4.8 GHz, 20% input duty, as in the loop.
#
# Lines' codes: by hand, the corner's lock positions of the clean-clone run of commit 10677b6
# (the loop bench's calibration; -positions overrides). Under signoff the bench shares no
# results with another, so it covers them: both lines at the largest position that any corner
# locked at for that line in that run (even 141, odd 213: the most coarse stages any lock
# puts in the path; more stages only add noise, so this bounds the lock codes of every corner).
#
# Three runs (tadlo.rj has the method and the formula):
#   ref/    the path without kicks, REF_WAVES input cycles: each chain node's crossing and
#           20-80% time in the last whole waves, for placing the kicks;
#   noise/  (after ref/; beside it with -jobs 2) .noise of one nfin=1 nmos_lvt and pmos_lvt
#           at every point of a (Vgs, Vds) grid, at F_LO and F_HI (the white and 1/f parts
#           of the drain-current noise); the default sparse solver (KLU breaks .noise);
#           under a second.
#   kick/   the same path with small charge kicks (Gaussian current pulses, sigma 1 ps, about
#           10 mV on the node): FIRST_WAVE cycles to settle, N_PRE unkicked, N_KICK kicked,
#           N_POST unkicked (with unread waves between, so that no unkicked wave has a kicked
#           one's edge next to its own at any node) and LAT cycles for the last unkicked wave
#           to reach CKOUT. In each
#           kicked cycle every third node of each chain is kicked at its own time; a kick's
#           contribution is read from the crossings of the unkicked nodes around it.
# Figures (python3 -m tadlo.rj estimate): rms_estimate_ps (the worse of CKOUT's rising and
# falling edges), rj_<block>_ps, rj_thermal_ps, rj_flicker_ps, and the checks.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings (every length a count of input cycles) ----------------------------------------
set FIN 4.8e9
set DUTY 0.20
set TEDGE 12e-12
set RESET_CYCLES 2      ;# RSTB low for this many input cycles
set FIRST_WAVE 6        ;# waves before this one have not settled from the start: none is read or next to a read one
set N_PRE 2             ;# unkicked waves before the kicks (one of each parity)
set N_KICK 12           ;# kicked waves: every node of each chain kicked in a third of them
set N_POST 2            ;# unkicked waves after the kicks
set LAT 5               ;# input cycles for the last wave to reach CKOUT (path <= 5 periods)
set REF_WAVES [expr {4 + 2 + $LAT}]   ;# the reference: two whole waves after four
set STEP 1e-12          ;# maximum time step: 200 steps an input cycle
set F_LO 1e6            ;# the noise runs' two frequencies
set F_HI 1e9
# Flicker's band (tadlo.rj's second term): from the frequency below which a loop corrects a
# block's slow noise to F_BAND_HI, half the rate of one kind of CKOUT edge (each kind repeats
# every two input cycles: 2.4 GHz, Nyquist 1.2 GHz).
set F_BAND_HI 1.2e9
set F_LOOP_E 1e6        ;# the even loop: rcv, div2 and the even line (inside the even loop)
set F_LOOP_O 1e5        ;# the odd loop: the odd line
set F_OBS 1e4           ;# xor and obuf, which no loop sees: a record of 100 us
set RECORDED {tt {78 138} ss {11 57} ff {141 213}}
set COVER {141 213}

if {[catch {circuit::context rj $argv [dict create -positions "" -jobs 1]} c]} { puts stderr "rj.tcl: $c"; exit 2 }
dict with c {}
set jobs [dict get $opts -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "rj.tcl: -jobs takes a whole number"; exit 2 }
set pos [dict get $opts -positions]
if {$pos ne ""} {
    if {$mode eq "signoff"} { puts stderr "rj.tcl: -positions is for runs by hand"; exit 2 }
    set pos [split $pos ,]
    if {[llength $pos] != 2} { puts stderr "rj.tcl: -positions takes PE,PO"; exit 2 }
    set note "given"
} elseif {$mode eq "signoff"} {
    set pos $COVER
    set note "cover of every corner's lock positions"
} else {
    if {![dict exists $RECORDED $corner]} { puts stderr "rj.tcl: no recorded positions for corner $corner; give -positions"; exit 2 }
    set pos [dict get $RECORDED $corner]
    set note "recorded lock positions at $corner"
}
lassign $pos PE PO
foreach p $pos { if {![string is integer -strict $p] || $p < 0 || $p > 368} { puts stderr "rj.tcl: position $p outside 0..368"; exit 2 } }
set T [expr {1.0 / $FIN}]
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]
proc num {x} { format %.6e $x }
proc fail {msg} { puts stderr "rj: $msg"; exit 1 }
proc py {args} {
    if {[catch {exec python3 -m tadlo.rj {*}$args 2>@1} out]} { fail "tadlo.rj [lindex $args 0]: $out" }
    return $out
}
puts "rj: an estimate, not a noise simulation; corner $corner, run folder $dir, positions even $PE odd $PO ($note)"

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
proc path_deck {title nwaves probes extra} {
    global T DUTY TEDGE RESET_CYCLES STEP PE PO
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
    append t ".tran [num $STEP] [num $tstop] 0 [num $STEP] uic\n"
    append t ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    # every probed node in one wrdata line (ngspice took the 350 or so vectors on one line here)
    append t "wrdata waves.txt $probes\nrusage everything\necho bench-done\n.endc\n.end\n"
    return $t
}

# ---- folders and the nodes to save ----------------------------------------------------------
set refd [file join $dir ref]
set kickd [file join $dir kick]
set noised [file join $dir noise]
foreach d [list $refd $kickd $noised] { file delete -force $d; circuit::prepare $d $ctx }
# the path's netlist as simulated (the deck's instances and the cells), for the device list
circuit::write $refd/deck.sp [path_deck "reference (no kicks)" $REF_WAVES "v(ckp) v(ckn)" ""]
set probes [py nodes --cells $refd/cells.spice --deck $refd/deck.sp --pe $PE --po $PO]
circuit::write $refd/deck.sp [path_deck "reference (no kicks)" $REF_WAVES $probes ""]

# ---- the noise table --------------------------------------------------------------------------
# One nfin=1 device, source and bulk at 0 (pmos: all voltages negative), its drain current
# through a 0 V source sensed by a CCVS (noiseless); .noise at F_LO and F_HI at every grid point.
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

set failed [circuit::run_all [list $refd $noised] $jobs]
if {[llength $failed]} { fail "runs failed: [join $failed {, }] (run.log there)" }

# ---- the kick run ------------------------------------------------------------------------------
# The plan lays out the waves (tadlo.rj wave_layout): N_PRE unkicked from FIRST_WAVE on, then
# N_KICK kicked, then N_POST unkicked, each unkicked wave apart from every kicked one by the
# waves whose edges lie next to its own at some node; it prints the count of input edges up
# to the last unkicked wave, and the run lasts LAT cycles more.
set out [py plan --ref $refd/waves.txt --pe $PE --po $PO --vdd $vdd --period $T \
    --first-wave $FIRST_WAVE --n-pre $N_PRE --n-kick $N_KICK --n-post $N_POST \
    --out-plan $kickd/plan.json --out-spice $kickd/kicks.inc]
puts "rj: [join [split $out \n] {; }]"
if {![regexp {(?:^|\n)waves = ([0-9]+)(?:\n|$)} $out -> nw]} { fail "the plan gave no count of waves" }
set KICK_WAVES [expr {$nw + $LAT}]
puts "rj: the kick run lasts $KICK_WAVES input cycles"
circuit::write $kickd/deck.sp [path_deck "charge kicks" $KICK_WAVES $probes ".include kicks.inc\n"]
set failed [circuit::run_all [list $kickd] 1]
if {[llength $failed]} { fail "the kick run failed (log $kickd/run.log)" }

# ---- the estimate ------------------------------------------------------------------------------
set bands {}
foreach {b f} [list rcv $F_LOOP_E div2 $F_LOOP_E line_e $F_LOOP_E line_o $F_LOOP_O xor $F_OBS obuf $F_OBS] {
    lappend bands --band $b=$f
}
set out [py estimate --ref $refd/waves.txt --kick $kickd/waves.txt --plan $kickd/plan.json \
    --noise-log $noised/run.log --f-lo $F_LO --f-hi $F_HI --cells $kickd/cells.spice --deck $kickd/deck.sp \
    --pe $PE --po $PO --vdd $vdd {*}$bands --band-hi $F_BAND_HI --out-json $dir/rj.json]
puts $out
# CPU of the runs, from their logs
set cpu 0.0
foreach d [list $refd $noised $kickd] {
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} [circuit::slurp $d/run.log] -> s]} { set cpu [expr {$cpu + $s}] }
}
puts [format "analysis_seconds = %.1f" $cpu]
puts "positions_even = $PE"
puts "positions_odd = $PO"
