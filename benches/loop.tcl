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
if {[catch {circuit::context loop [lrange $argv 1 end] [dict create -behavioural {} -jobs 0 -lock "" \
        -steps "" -cal-only 0 -positions "" -method ""]} c]} { puts stderr "loop.tcl: $c"; exit 2 }
dict with c {}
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

source [file join $here lib loopdeck.tcl]
source [file join $here lib calib.tcl]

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
