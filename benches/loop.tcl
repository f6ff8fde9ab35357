#!/usr/bin/env tclsh
# loop.tcl -- the closed loop on transistors: bench `loop` of signoff/tadlo.toml.
#
#   under signoff:  tclsh benches/loop.tcl loop        (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/loop.tcl loop -corner tt ?-dir DIR? ?-behavioural rcv,div2? ?-lock PE,PO?
#
# What it does, at one corner, in its run folder:
#  1. Calibration. Open-loop runs of the whole analog top with the codes held by static
#     sources (through the same kit inverters as the logic's), at a few controller
#     positions P, measure the delay from the input's rising crossing to the feedback
#     clock FB: D(P) = T_rcv + T_div2 + T_line(P) + T_replica. The even lock position
#     solves the loop equation D(P_E) = N x T for the smallest whole N; the odd one solves
#     D(P_O) = D(P_E) + T/2 (the odd line half an input period longer, the same line).
#  2. The closed loop: the whole transistor deck with the controller in d_cosim (Icarus),
#     4.8 GHz, 20% input duty, both lines preset three fine steps above their lock
#     positions through the controller's force path. Both loops lock; after PRE_CYCLES
#     controller cycles the input steps 20 ps later; the run goes on POST_CYCLES more.
#     Time step: 50 a cycle, and 200 a cycle in the WINDOW_CYCLES controller cycles just
#     before the step, where duty, phase error, jitter and power are measured with both
#     loops locked (a dummy source's corners force the finer step there). Settling is
#     timed on the phase error averaged over each controller cycle (8 input cycles).
#  3. Figures, printed as 'name = value' from the measurement code (tadlo.measure).
# Every count here is of cycles; nothing is bounded by wall-clock time. The waveforms stay
# in the run folder (waves.txt, codes.txt) for a reader to open.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings (counts of cycles, the stimulus) -------------------------------------------
set FIN 4.8e9            ;# input clock, Hz
set DUTY 0.20            ;# input duty
set TEDGE 15e-12         ;# input edge, 0 to 100%
set RSRC 100             ;# source resistance of each input pin, ohm
set STEP 20e-12          ;# input phase step, s (the input moves later)
set OFFSET 3             ;# preset: fine steps above the computed lock positions
set PRE_CYCLES 24        ;# controller (CLK8) cycles before the step, the window's included
set POST_CYCLES 32       ;# controller cycles after it
set WINDOW_CYCLES 4      ;# controller cycles just before the step, at 200 steps a cycle
set RESET_CYCLES 2       ;# input cycles of power-on reset
set CAL_CYCLES 16        ;# input cycles of each calibration run
set CAL_POSITIONS {0 64 128 192 256 320 368}

# ---- arguments ---------------------------------------------------------------------------
set bench [lindex $argv 0]
if {$bench ni {loop}} { puts stderr "loop.tcl: unknown bench '$bench'"; exit 2 }
set opts [dict create -corner "" -dir "" -behavioural {} -jobs 0 -lock ""]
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
if {$jobs <= 0} { set jobs [expr {min(8, [exec nproc])}] }

set T [expr {1.0 / $FIN}]
set T8 [expr {8 * $T}]
proc ps {x} { format %.4gp [expr {$x * 1e12}] }

# ---- deck pieces ---------------------------------------------------------------------------
# The input pins: complementary full-swing clocks with real edges through RSRC. Edges
# before t_step are at k T; from t_step on they are STEP later.
proc input_pwl {ncycles t_step} {
    global T DUTY TEDGE vdd STEP
    set p {}; set n {}
    lappend p 0 0; lappend n 0 0 100e-12 $vdd
    for {set k 1} {$k <= $ncycles} {incr k} {
        set t0 [expr {$k * $T}]
        if {$t0 >= $t_step} { set t0 [expr {$t0 + $STEP}] }
        set t1 [expr {$t0 + $TEDGE}]
        set t2 [expr {$t0 + $DUTY * $T}]
        set t3 [expr {$t2 + $TEDGE}]
        foreach t [list $t0 $t1 $t2 $t3] v [list 0 $vdd $vdd 0] {
            lappend p [format %.6e $t] $v
            lappend n [format %.6e $t] [expr {$vdd - $v}]
        }
    }
    return [list $p $n]
}
proc pwl_lines {name node values} {
    set out "$name $node 0 PWL(\n"
    foreach {t v} $values { append out "+ $t $v\n" }
    append out "+ )\n"
    return $out
}

proc common_deck {title ncycles t_step} {
    global RSRC T RESET_CYCLES vdd
    set d "* $title\n.include header.spice\n.include cells.spice\n"
    # Trapezoidal integration with a little damping (xmu = 0.4; 0.5 is plain trap): the kit
    # inverters' aF parasitics on resistive nodes make plain trap ring and crawl.
    # KLU: the sparse solver that served 1,500 transistors and the kit cells' parasitics
    # 1.5 times faster in transient and 5 times faster at the operating point here.
    # rshunt: 1 Tohm from every node to ground, for the inner nodes of series stacks, which
    # hold no charge of their own when both of their devices are off (the kit's model
    # cards carry no fringe or overlap capacitance); it draws under 1 pA at 0.7 V.
    append d ".options method=gear klu rshunt=1e12\n"
    # Power-up: the supplies ramp from 0 in 100 ps and the run starts from all nodes at 0
    # (uic), as a chip starts; the reset below holds the dividers and the controller.
    append d "VDDA VDDA 0 PWL(0 0 100p {vdd})\nVDDL VDDL 0 PWL(0 0 100p {vdd})\nVSS VSS 0 0\n"
    lassign [input_pwl $ncycles $t_step] p n
    append d [pwl_lines VCKP ckp_src $p] [pwl_lines VCKN ckn_src $n]
    append d "RCKP ckp_src CKP $RSRC\nRCKN ckn_src CKN $RSRC\n"
    # Power-on reset: low for RESET_CYCLES input cycles, through two kit inverters.
    set trel [expr {$RESET_CYCLES * $T + 0.5 * $T}]
    append d "VRST rst_src 0 PWL(0 0 [format %.6e $trel] 0 [format %.6e [expr {$trel + 20e-12}]] {vdd})\n"
    append d "XR1 VSS VDDL rst_src rst_b INVx1_ASAP7_75t_L\nXR2 VSS VDDL rst_b RSTB INVx1_ASAP7_75t_L\n"
    # The logic's inputs are kit inverters' gates.
    foreach pin {CLK8 PD_LATE DD_HIGH} {
        append d "XL$pin VSS VDDL $pin nc_$pin INVx1_ASAP7_75t_L\n"
    }
    append d "XDUT [circuit::top_pins] tadlo\n"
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

# Static codes for a calibration run: each pin from a DC source through a kit inverter.
proc static_codes {PE PO} {
    set d ""
    foreach {side P} [list E $PE O $PO] {
        set c [circuit::codes $P]
        set bits [concat [dict get $c C] [dict get $c F]]
        foreach pin [circuit::code_pins $side] b $bits {
            set lvl [expr {$b ? 0 : "{vdd}"}]
            append d "V$pin s$pin 0 $lvl\nXI$pin VSS VDDL s$pin $pin INVx1_ASAP7_75t_L\n"
        }
    }
    foreach pin {PRE INT CMP} { append d "V$pin s$pin 0 {vdd}\nXI$pin VSS VDDL s$pin $pin INVx1_ASAP7_75t_L\n" }
    return $d
}

# ---- 1. calibration ------------------------------------------------------------------------
proc calibrate {positions tag} {
    global dir ctx jobs T CAL_CYCLES
    set dirs {}
    foreach P $positions {
        set d [file join $dir cal_${tag}_$P]
        circuit::prepare $d $ctx
        set deck [common_deck "calibration, even and odd at P = $P" [expr {$CAL_CYCLES + 2}] 1e9]
        append deck [static_codes $P $P]
        set tstop [expr {$CAL_CYCLES * $T}]
        append deck ".tran [ps [expr {$T / 100}]] [format %.6e $tstop] 0 [ps [expr {$T / 100}]] uic\n"
        append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
        append deck "wrdata waves.txt v(CKP) v(CKN) v(xdut.fb)\necho bench-done\n.endc\n.end\n"
        circuit::write $d/deck.sp $deck
        lappend dirs $d
    }
    set failed [circuit::run_all $dirs $jobs]
    if {[llength $failed]} { error "calibration run failed: [join $failed {, }]" }
    set result {}
    foreach P $positions d $dirs {
        set out [exec python3 -m tadlo.loopcal fb-delay --waves $d/waves.txt --period-ps [expr {$T * 1e12}] \
                     --skip-cycles [expr {$CAL_CYCLES / 2}]]
        if {![regexp {fb_delay_ps = ([-0-9.eE+]+)} $out -> dps]} { error "calibration: no delay in '$out'" }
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
set solved [exec python3 -m tadlo.loopcal solve --period-ps [expr {$T * 1e12}] --table [join $table ,]]
puts $solved
regexp {pos_even = (\d+)} $solved -> PE
regexp {pos_odd = (\d+)} $solved -> PO
# Refine on the measured delay at the estimates and one segment on.
set refine [lsort -integer -unique [list $PE [expr {min($PE + 16, 368)}] $PO [expr {min($PO + 16, 368)}]]]
set table2 [concat $table [calibrate $refine fine]]
set solved [exec python3 -m tadlo.loopcal solve --period-ps [expr {$T * 1e12}] --table [join $table2 ,]]
puts $solved
regexp {pos_even = (\d+)} $solved -> PE
regexp {pos_odd = (\d+)} $solved -> PO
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
set ncyc [expr {int(ceil($t_end / $T)) + 4}]
set deck [common_deck "Tadlo closed loop at $corner: 4.8 GHz, 20% duty, preset $OFFSET steps off lock, 20 ps step" $ncyc $t_step]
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
# Forces the time step down to T/200 in the measured window: the corners of a dummy
# source (each is a breakpoint that the simulator must step on), none outside it.
set tfine [expr {$T / 200}]
set brk "VBRK brk 0 PWL(0 0 [format %.6e $t_win] 0"
set nfine [expr {int(round(($t_step - $t_win) / $tfine))}]
for {set i 1} {$i <= $nfine} {incr i} {
    if {$i % 8 == 1} { append brk "\n+" }
    append brk " [format %.6e [expr {$t_win + $i * $tfine}]] [expr {$i % 2}]"
}
append deck "$brk)\nRBRK brk 0 1k\n"
append deck ".tran [ps [expr {$T / 50}]] [format %.6e $t_end] 0 [ps [expr {$T / 50}]] uic\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
append deck "wrdata waves.txt v(CKP) v(CKN) v(CKOUT) v(CLK8) v(LOCK) v(LOCKE) v(LOCKO) v(PD_LATE) v(DD_HIGH) i(VDDA) i(VDDL)\n"
set codepins [concat [circuit::code_pins E] [circuit::code_pins O]]
set cv {}
foreach p $codepins { lappend cv "v($p)" }
append deck "wrdata codes.txt [join $cv { }]\n"
append deck "echo bench-done\n.endc\n.end\n"
circuit::write $cl/deck.sp $deck
set failed [circuit::run_all [list $cl] 1]
if {[llength $failed]} { puts stderr "loop: the closed-loop run failed (log $cl/run.log)"; exit 1 }

# ---- 3. figures ------------------------------------------------------------------------------
set meas [exec python3 -m tadlo.measure loop --waves $cl/waves.txt --vdd $vdd --period-ps [expr {$T * 1e12}] \
    --step-ns [expr {$t_step * 1e9}] --window-ns [expr {$t_win * 1e9}] [expr {$t_step * 1e9}] \
    --end-ns [expr {($t_end - 2 * $T) * 1e9}] --supply i(vdda) --average 8 --final-cycles 64 --min-hold-cycles 64]
puts $meas
set texts [list [circuit::slurp $cl/cells.spice]]
foreach f {line replica tadlo} { lappend texts [circuit::slurp $root/spice/$f.spice] }
if {[dict get $ctx mode] eq "signoff"} { lappend texts [circuit::slurp $env(SIGNOFF_NETLIST)] }
puts "transistors = [circuit::count_devices $texts tadlo]"
