# calib.tcl -- step 1 of the loop bench (benches/loop.tcl): the open-loop calibration runs
# that give the loop's lock positions and the phase-domain model's parameters at the corner.
# It uses the deck pieces of benches/lib/loopdeck.tcl and the bench's settings and context
# as globals (dir ctx jobs T CAL_CYCLES CAL_POSITIONS STEPS RESET_CYCLES FIXED opts).
# ---- 1. calibration ------------------------------------------------------------------------
set FIXED [dict create]
# The calibration's top: the even path of tadlo, cell for cell and pin for pin (receiver,
# divide-by-2, even line, replica, phase detector, divide-by-4), without the odd line, the
# XOR, the output buffer and the duty detector, which do not carry FB. Its O output drives
# what the odd line's input is, one nfin=1 inverter pair (with junctions and wire loads as
# the cells have them). Half the transistors of the whole top.
proc even_top {} {
    set pins [circuit::top_pins]
    set j "asej={2.2e-16*1 } adej={2.2e-16*1 } psej={8.1e-8*1 } pdej={8.1e-8*1 }"
    set d ".subckt tadlo_even [lrange $pins 0 end-2] VDD VSS\n"
    append d "Xrcv CKP CKN CK VDD VSS rcv\nXdiv2 CK RSTB E O VDD VSS div2\n"
    append d "NMOP OX O VDD VDD pmos_lvt l=20n nfin=1 $j\nNMON OX O VSS VSS nmos_lvt l=20n nfin=1 $j\n"
    append d "CO O VSS {cwire}\nCOX OX VSS {cwire}\n"
    append d "Xle E [circuit::code_pins E] DE VDD VSS line\n"
    append d "Xrep DE FB VDD VSS replica\nXpd CKP CKN FB PD_LATE VDD VSS bbpd\n"
    append d "Xdiv4 E RSTB CLK8 VDD VSS div4\n.ends tadlo_even\n"
    return $d
}

proc calibrate {positions tag} {
    global dir ctx jobs T CAL_CYCLES STEPS RESET_CYCLES FIXED
    set dirs {}
    foreach P $positions {
        set d [file join $dir cal_${tag}_$P]
        circuit::prepare $d $ctx
        set deck [common_deck "calibration: the even path at P = $P" 1e9 tadlo_even]
        append deck [even_top] [static_codes $P]
        set tstop [expr {$CAL_CYCLES * $T}]
        append deck ".tran [ps [expr {$T / $STEPS}]] [format %.6e $tstop] 0 [ps [expr {$T / $STEPS}]] uic\n"
        append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
        append deck "wrdata waves.txt v(CKP) v(CKN) v(xdut.e) v(xdut.de) v(xdut.fb) v(CLK8)\necho bench-done\n.endc\n.end\n"
        circuit::write $d/deck.sp $deck
        lappend dirs $d
    }
    set failed [run_with_retry $dirs $jobs]
    if {[llength $failed]} { error "calibration run failed: [join $failed {, }]" }
    set result {}
    foreach P $positions d $dirs {
        set out [exec python3 -m tadlo.loopcal fb-delay --waves $d/waves.txt --period-ps [expr {$T * 1e12}] \
                     --skip-cycles 0 --after-ns [expr {$RESET_CYCLES * $T * 1e9}] --fixed]
        if {![regexp {whole_delay_ps = ([-0-9.eE+]+)} $out -> dps]} { error "calibration: no delay in '$out'" }
        # The fixed delays (receiver and divider, replica, divide-by-4) do not depend on
        # the codes: the first run's are kept, for the model.
        foreach k {t_rd_ps t_rep_ps t_div4_ps} {
            if {![regexp "$k = (\[-0-9.eE+\]+)" $out -> v]} { error "calibration: no $k in '$out'" }
            if {![dict exists $FIXED $k]} { dict set FIXED $k $v }
        }
        lappend result $P $dps
    }
    return $result
}

set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]
puts "loop: corner $corner, run folder $dir"
if {[dict get $opts -lock] ne ""} {
    # By hand only: lock positions from an earlier calibration at this corner.
    if {[dict get $ctx mode] eq "signoff"} { puts stderr "loop.tcl: -lock is not for signoff"; exit 2 }
    lassign [split [dict get $opts -lock] ,] PE PO
} else {
set table [calibrate $CAL_POSITIONS coarse]
if {[dict get $opts -cal-only]} {
    foreach {P dps} $table { puts "fb_delay_ps($P) = $dps" }
    exit 0
}
set solved [exec python3 -m tadlo.loopcal solve --period-ps [expr {$T * 1e12}] --table [join $table ,]]
puts $solved
regexp {pos_even = (\d+)} $solved -> PE
regexp {pos_odd = (\d+)} $solved -> PO
# Refine on the measured delay half a coarse segment either side of each estimate.
set refine {}
foreach P [list $PE $PO] { foreach dp {-8 8} { lappend refine [expr {max(0, min(368, $P + $dp))}] } }
set refine [lsort -integer -unique $refine]
set table2 [concat $table [calibrate $refine fine]]
set solved [exec python3 -m tadlo.loopcal solve --period-ps [expr {$T * 1e12}] --table [join $table2 ,]]
puts $solved
regexp {pos_even = (\d+)} $solved -> PE
regexp {pos_odd = (\d+)} $solved -> PO
}

# The phase-domain model with this corner's measured delays: the lock cases from reset
# (bench model) and the loop bench's own case, preset, lock and 20 ps step (both benches).
# The detectors' offsets are not passed: the model takes them as 0 and says so.
proc run_model {} {
    global table2 FIXED T PE PO PRE_CYCLES POST_CYCLES dir
    if {![info exists table2]} { error "the model needs this run's calibration (not -lock)" }
    return [model::run $table2 $FIXED [expr {$T * 1e12}] -kind fb -lock [list $PE $PO] \
                -pre_cycles $PRE_CYCLES -post_cycles $POST_CYCLES -dir [file join $dir model]]
}
if {$bench eq "model"} {
    set mfig [run_model]
    foreach k {even_lock_cycles odd_lock_cycles} {
        if {![dict exists $mfig $k]} { puts stderr "loop.tcl: the model printed no $k"; exit 1 }
    }
    exit 0
}

