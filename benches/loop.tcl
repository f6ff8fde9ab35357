#!/usr/bin/env tclsh
# loop.tcl -- the closed loop on transistors: bench `loop` of signoff/tadlo.toml.
#
#   under signoff:  tclsh benches/loop.tcl loop|model  (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/loop.tcl loop|model -corner tt ?-dir DIR? ?-behavioural rcv,div2? ?-lock PE,PO?
#
# Bench `model` runs step 1 and then the phase-domain model (benches/lib/model.tcl) with
# the delays it measured; bench `loop` runs steps 1 to 3 and the model's case of step 2.
#
# What it does, at one corner, in its run folder:
#  1. Calibration. Open-loop runs of the even path of the analog top (proc even_top) with
#     the codes held by static sources (through the same kit inverters as the logic's), at a few controller
#     positions P, measure the delay from the input's rising crossing to the feedback
#     clock FB: D(P) = T_rcv + T_div2 + T_line(P) + T_replica, whole (the first edge after
#     reset gives the periods, the steady edges the rest; tadlo.loopcal). The even lock
#     position solves the loop equation D(P_E) = N x T for the smallest whole N; the odd
#     one solves D(P_O) = D(P_E) + T/2 (the odd line half an input period longer, the same
#     line). A first round at both ends and the middle, a second half a coarse segment
#     either side of each estimate.
#  2. The closed loop: the whole transistor deck with the controller in d_cosim (Icarus),
#     4.8 GHz, 20% input duty, both lines preset three fine steps above their lock
#     positions through the controller's force path. Both loops lock; after PRE_CYCLES
#     controller cycles the input steps 20 ps later; the run goes on POST_CYCLES more.
#     Duty, phase error, jitter and power are measured in the WINDOW_CYCLES controller
#     cycles just before the step, with both loops locked. Settling is timed on the phase
#     error averaged over each controller cycle (8 input cycles).
#     Time step: STEPS a cycle all through the run and in the calibration alike, so that
#     the loop locks at the step at which it is measured and calibrated.
#  3. Figures, printed as 'name = value' from the measurement code (tadlo.measure).
# Every count here is of cycles; nothing is bounded by wall-clock time. The waveforms stay
# in the run folder (waves.txt, codes.txt) for a reader to open.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
source [file join $here lib model.tcl]
set root $circuit::root

# ---- settings (counts of cycles, the stimulus) -------------------------------------------
set FIN 4.8e9            ;# input clock, Hz
set DUTY 0.20            ;# input duty
set TEDGE 12e-12         ;# input edge, 10 to 90% (that of a 15 ps linear ramp)
set RSRC 100             ;# source resistance of each input pin, ohm
set STEP 20e-12          ;# input phase step, s (the input moves later)
set OFFSET 3             ;# preset: fine steps above the computed lock positions
set PRE_CYCLES 24        ;# controller (CLK8) cycles before the step, the window's included
set POST_CYCLES 14       ;# controller cycles after it: the settling measurement's 64 + 64 cycles and the step's transient
set WINDOW_CYCLES 4      ;# controller cycles just before the step, where duty, phase, jitter and power are measured
set RESET_CYCLES 2       ;# input cycles of power-on reset
set CAL_CYCLES 16        ;# input cycles of each calibration run: the first edge after reset and three steady FB edges at the slow corner's longest code
set CAL_POSITIONS {0 184 368}  ;# first calibration round; the second brackets the estimates
set STEPS 50             ;# time steps an input cycle, calibration and closed loop alike
set METHOD gear          ;# integration (docs/failures/loop-trap-timestep.md)

# ---- arguments ---------------------------------------------------------------------------
set bench [lindex $argv 0]
if {$bench ni {loop model}} { puts stderr "loop.tcl: unknown bench '$bench'"; exit 2 }
set opts [dict create -corner "" -dir "" -behavioural {} -jobs 0 -lock "" -steps "" -cal-only 0 -positions "" -method ""]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opts $k]} { puts stderr "loop.tcl: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[info exists env(SIGNOFF_DIR)] && [dict get $opts -corner] eq ""} {
    set ctx [dict create mode signoff]
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set dir $env(SIGNOFF_DIR)
    if {[llength [dict get $opts -behavioural]]} { puts stderr "loop.tcl: no behavioural views under signoff"; exit 2 }
} else {
    source [file join $root scripts corners.tcl]
    set corner [dict get $opts -corner]
    if {$corner eq ""} { set corner tt }
    set all [corners::load [file join $root signoff tadlo.limits.toml]]
    if {![dict exists $all $corner]} { puts stderr "loop.tcl: no corner $corner"; exit 2 }
    set ctx [dict create mode hand corner [dict get $all $corner] \
        behavioural [split [dict get $opts -behavioural] ,]]
    set vdd [dict get $all $corner vdd]
    set dir [dict get $opts -dir]
    if {$dir eq ""} { set dir [file join $root build run loop_$corner] }
}
file mkdir $dir
set dir [file normalize $dir]
set jobs [dict get $opts -jobs]
# By hand only: another step count, calibration alone, or other calibration positions.
foreach {o v} {-steps "" -cal-only 0 -positions "" -method ""} {
    if {[dict get $opts $o] ne $v && [dict get $ctx mode] eq "signoff"} {
        puts stderr "loop.tcl: $o is not for signoff"; exit 2
    }
}
if {[dict get $opts -steps] ne ""} { set STEPS [dict get $opts -steps] }
if {[dict get $opts -method] ne ""} { set METHOD [dict get $opts -method] }
if {[dict get $opts -positions] ne ""} { set CAL_POSITIONS [split [dict get $opts -positions] ,] }
if {$jobs <= 0} { set jobs [expr {min(8, [exec nproc])}] }

set T [expr {1.0 / $FIN}]
set T8 [expr {8 * $T}]
proc ps {x} { format %.4gp [expr {$x * 1e12}] }

# ---- deck pieces ---------------------------------------------------------------------------
# The input pins: complementary clocks from a source with smooth, real edges (tanh, 10 to
# 90% in TEDGE) through RSRC. Rising edges at k T (k >= 1) before t_step and STEP later
# from then on; t_step lies in the middle of a low phase, where the source is flat, so the
# step moves no charge at once. The source is a B-source: it sets no breakpoints, so the
# simulator keeps its step count a cycle (a PWL's corners cut the step to a tenth and the
# integration order to one after each corner, four times a cycle).
proc input_src {t_step} {
    global T DUTY TEDGE STEP vdd
    set tau [expr {$TEDGE / log(9.0)}]   ;# 10 to 90% of tanh(t/tau) is 2 atanh(0.8) tau = ln(9) tau
    set d2 [expr {$DUTY / 2.0}]
    # u: the input's phase in periods; x: it folded into [-1/2, 1/2) around mid-high.
    set u "((time - [format %.6e $STEP]*u(time - [format %.6e $t_step])) / [format %.6e $T])"
    set x "($u - $d2 - floor($u - $d2 + 0.5))"
    set k [format %.6e [expr {$T / $tau}]]
    set vp "({vdd}/2) * (tanh(($x + $d2) * $k) - tanh(($x - $d2) * $k)) * u(time - [format %.6e [expr {$T / 2}]])"
    set d "BCKP ckp_src 0 V = $vp\n"
    append d "BCKN ckn_src 0 V = {vdd} * min(time / 100p, 1) - $vp\n"
    return $d
}

proc common_deck {title t_step {top tadlo}} {
    global RSRC T RESET_CYCLES vdd METHOD
    set d "* $title\n.include header.spice\n.include cells.spice\n"
    # Integration METHOD (Gear: docs/failures/loop-trap-timestep.md) at STEPS a cycle.
    # KLU: the sparse solver that served 1,500 transistors and the kit cells' parasitics
    # 1.5 times faster in transient and 5 times faster at the operating point here.
    # rshunt: 1 Tohm from every node to ground, for the inner nodes of series stacks, which
    # hold no charge of their own when both of their devices are off (the kit's model
    # cards carry no fringe or overlap capacitance); it draws under 1 pA at 0.7 V.
    append d ".options method=$METHOD klu rshunt=1e12\n"
    # Power-up: the supplies ramp from 0 in 100 ps and the run starts from all nodes at 0
    # (uic), as a chip starts; the reset below holds the dividers and the controller.
    append d "VDDA VDDA 0 PWL(0 0 100p {vdd})\nVDDL VDDL 0 PWL(0 0 100p {vdd})\nVSS VSS 0 0\n"
    append d [input_src $t_step]
    append d "RCKP ckp_src CKP $RSRC\nRCKN ckn_src CKN $RSRC\n"
    # Power-on reset: low for RESET_CYCLES input cycles, through two kit inverters.
    set trel [expr {$RESET_CYCLES * $T + 0.5 * $T}]
    append d "VRST rst_src 0 PWL(0 0 [format %.6e $trel] 0 [format %.6e [expr {$trel + 20e-12}]] {vdd})\n"
    append d "XR1 VSS VDDL rst_src rst_b INVx1_ASAP7_75t_L\nXR2 VSS VDDL rst_b RSTB INVx1_ASAP7_75t_L\n"
    # The logic's inputs are kit inverters' gates (the duty detector's only where it is).
    foreach pin {CLK8 PD_LATE DD_HIGH} {
        if {$pin eq "DD_HIGH" && $top ne "tadlo"} continue
        append d "XL$pin VSS VDDL $pin nc_$pin INVx1_ASAP7_75t_L\n"
    }
    append d "XDUT [circuit::top_pins] $top\n"
    # The user's load on the output: 20 fF, the specification's, not the IP's (no cfac).
    append d "CLOAD CKOUT 0 20f\n"
    return $d
}

# The logic's outputs in dout's order (MSB first), as tadlo_cosim packs them.
proc logic_out_pins {} {
    set l {}
    foreach p {E O} {
        for {set k 23} {$k >= 0} {incr k -1} { lappend l C$p$k }
        for {set k 15} {$k >= 0} {incr k -1} { lappend l F$p$k }
    }
    return [concat $l {PRE INT CMP LOCKE LOCKO LOCK}]
}

# Static codes of the even line for a calibration run: each pin from a DC source through a
# kit inverter, as the logic drives it.
proc static_codes {PE} {
    set d ""
    foreach {side P} [list E $PE] {
        set c [circuit::codes $P]
        set bits [concat [dict get $c C] [dict get $c F]]
        foreach pin [circuit::code_pins $side] b $bits {
            set lvl [expr {$b ? 0 : "{vdd}"}]
            append d "V$pin s$pin 0 $lvl\nXI$pin VSS VDDL s$pin $pin INVx1_ASAP7_75t_L\n"
        }
    }
    return $d
}

# Runs the decks; a run that stopped with "Timestep too small" is run once more with one
# step a cycle more (its .tran line rewritten), which moves the time grid off the point
# where Newton failed (docs/failures/loop-timestep-junctions.md), and says so. Returns
# the folders whose runs failed both times, or failed otherwise.
proc run_with_retry {dirs jobs} {
    global STEPS T
    set failed [circuit::run_all $dirs $jobs]
    set again {}
    set hard {}
    foreach d $failed {
        if {[regexp {Timestep too small} [circuit::slurp $d/run.log]]} { lappend again $d } else { lappend hard $d }
    }
    foreach d $again {
        set text [circuit::slurp $d/deck.sp]
        set step [ps [expr {$T / ($STEPS + 1)}]]
        if {![regsub -line {^\.tran \S+ (\S+) 0 \S+ uic$} $text ".tran $step \\1 0 $step uic" text]} {
            lappend hard $d; continue
        }
        file rename -force $d/run.log $d/run_first.log
        circuit::write $d/deck.sp $text
        puts "loop: [file tail $d] stopped with 'Timestep too small' at $STEPS steps a cycle; run again at [expr {$STEPS + 1}]"
    }
    if {[llength $again]} { set hard [concat $hard [circuit::run_all $again $jobs]] }
    return $hard
}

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

set PE0 [expr {min($PE + $OFFSET, 368)}]
set PO0 [expr {min($PO + $OFFSET, 368)}]
puts "loop: lock positions even $PE odd $PO; preset even $PE0 odd $PO0"

# ---- 2. the closed loop ---------------------------------------------------------------------
set cl [file join $dir closed]
circuit::prepare $cl $ctx
set vvp [file join $cl ctrl.vvp]
exec iverilog -g2012 -o $vvp -s tadlo_cosim -P tadlo_cosim.FORCE=1 -P tadlo_cosim.PRESET_E=$PE0 \
    -P tadlo_cosim.PRESET_O=$PO0 {*}[lsort [glob $root/rtl/*.sv]]

set t_rel [expr {($RESET_CYCLES + 0.5) * $T}]
set t_step [expr {$t_rel + $PRE_CYCLES * $T8}]
set t_end [expr {$t_step + $POST_CYCLES * $T8}]
set t_win [expr {$t_step - $WINDOW_CYCLES * $T8}]
set deck [common_deck "Tadlo closed loop at $corner: 4.8 GHz, 20% duty, preset $OFFSET steps off lock, 20 ps step" $t_step]
append deck ".model adcb adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)\n"
append deck "Aadc \[CLK8 RSTB PD_LATE DD_HIGH\] \[d_clk8 d_rst d_late d_high\] adcb\n"
append deck ".model ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\n"
set outs [logic_out_pins]
set dnodes {}; set bnodes {}
foreach p $outs { lappend dnodes d_$p; lappend bnodes b_$p }
append deck "Actrl \[d_clk8 d_rst d_late d_high\] \[$dnodes\] ctrl\n"
append deck ".model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16 t_rise=10p t_fall=10p)\n"
append deck "Adac \[$dnodes\] \[$bnodes\] dacb\n"
foreach p $outs { append deck "XB$p VSS VDDL b_$p $p INVx1_ASAP7_75t_L\n" }
# One step count a cycle through the whole run: the loop locks at the step at which it is
# measured (docs/failures/loop-step-size-phase.md).
append deck ".tran [ps [expr {$T / $STEPS}]] [format %.6e $t_end] 0 [ps [expr {$T / $STEPS}]] uic\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
append deck "wrdata waves.txt v(CKP) v(CKN) v(CKOUT) v(CLK8) v(LOCK) v(LOCKE) v(LOCKO) v(PD_LATE) v(DD_HIGH) i(VDDA) i(VDDL)\n"
set codepins [concat [circuit::code_pins E] [circuit::code_pins O]]
set cv {}
foreach p $codepins { lappend cv "v($p)" }
append deck "wrdata codes.txt [join $cv { }]\n"
append deck "echo bench-done\n.endc\n.end\n"
circuit::write $cl/deck.sp $deck
set failed [run_with_retry [list $cl] 1]
if {[llength $failed]} { puts stderr "loop: the closed-loop run failed (log $cl/run.log)"; exit 1 }

# ---- 3. figures ------------------------------------------------------------------------------
set meas [exec python3 -m tadlo.measure loop --waves $cl/waves.txt --vdd $vdd --period-ps [expr {$T * 1e12}] \
    --step-ns [expr {$t_step * 1e9}] --window-ns [expr {$t_win * 1e9}] [expr {$t_step * 1e9}] \
    --end-ns [expr {($t_end - 2 * $T) * 1e9}] --supply i(vdda) --average 8 --final-cycles 64 --min-hold-cycles 64]
puts $meas
# The model's settling on the same case, and its error against the transistors'.
if {[dict get $opts -lock] eq ""} {
    set mfig [run_model]
    if {[dict exists $mfig model_settle_ns] && [regexp -line {^settle_ns = ([-0-9.eE+]+)} $meas -> st]} {
        puts [format "settle_model_error_pct = %.4f" [expr {100.0 * abs([dict get $mfig model_settle_ns] - $st) / $st}]]
    } else {
        puts "FAILED settle_model_error_pct not computed: no settle_ns from the transistors or no model_settle_ns from the model"
    }
}
set texts [list [circuit::slurp $cl/cells.spice]]
foreach f {line replica tadlo} { lappend texts [circuit::slurp $root/spice/$f.spice] }
if {[dict get $ctx mode] eq "signoff"} { lappend texts [circuit::slurp $env(SIGNOFF_NETLIST)] }
puts "transistors = [circuit::count_devices $texts tadlo]"
