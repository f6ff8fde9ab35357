#!/usr/bin/env tclsh
# loop.tcl -- the closed loop on transistors: bench `loop` of signoff/tadlo.toml.
#
#   under signoff:  tclsh benches/loop.tcl loop|model  (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/loop.tcl loop|model -corner tt ?-dir DIR? ?-behavioural rcv,div2? ?-lock PE,PO?
#                   ?-cwire-out C? (the wire load of the XOR's, the replica's and the output
#                   buffer's nets instead of the corner's, for the wire-load sweep: make wireload)
#                   ?-line-seed N? ?-dry-run 1? ?-duty D? ?-stair-whole 1? ?-jobs N? ?-cal-only 1?
#                   ?-positions P,P,...? ?-steps N? ?-method trap|gear? ?-ramp-ns R?
#
# By hand only, -ramp-ns R ramps the supplies from 0 in R ns instead of 100 ps (RAMP) in every
# deck of the analog top (the calibration's staircases, the per-position runs and the closed
# run), with the input pins' swing ramped with them, and holds the power-on reset until the
# supply is up: RESET_CYCLES becomes 2 + ceil(R / T) input cycles, so the release comes two
# input cycles after the ramp's end, as after the usual ramp (0.52 ns at 4.8 GHz). For the
# duty detector's state at power-up with a slow supply (cells/ddet.md); signoff keeps the
# 100 ps ramp.
#
# -jobs N runs at most N ngspice runs at once (default: the machine's cores, at most 8). By
# hand only, -steps N sets the closed run's and the lock staircase's time steps an input cycle
# (STEPS; the staircase's STAIR_STEPS at least as many) and -method the integration (METHOD).
#
# By hand only, -stair-whole 1 runs the calibration's staircase and lock staircase each as one
# run (their former arrangement) instead of in pieces side by side, to set the two against
# each other (the page "The calibration's staircase in pieces").
#
# By hand only, -duty D sets the input's duty (a fraction, 0.2 to 0.8, the specification's
# range; default DUTY below, 0.2, which signoff uses) for every deck of the bench: the
# calibration's staircase and the closed run. The detectors' benches of the calibration
# (pd_offset, dd_offset) and the phase-domain model's loop case keep their own stimulus.
#
# By hand only, -line-seed N gives the even and the odd line each its own mismatched copy of
# coarse and pmix, drawn as bench line draws them for seed N (tadlo.lineskew lines: a 15 mV
# sigma threshold draw on every transistor instance, each copy with its instance path as
# scope; the file lines.spice in the run folder, with the top's copy tadlo_sN); every other
# block is nominal. Every deck of the bench that holds the analog top uses the copy: the
# calibration's staircase (so the lock positions and the model's parameters are those of
# the mismatched lines) and the closed run. -dry-run 1 writes the decks and stops before
# running one: with -lock PE,PO the closed run's deck, without it the staircase's pieces'.
#
# Bench `model` runs step 1 and then the phase-domain model (benches/lib/model.tcl) on the
# calibration record it wrote; bench `loop` runs steps 1 to 3 and the model's case of step 2.
# -cal-only 1 (by hand) stops after step 1 and prints the record's lock positions; -lock PE,PO
# (by hand, bench loop only) skips step 1 and writes a record of those positions alone, from
# which the closed run is preset (no model case then); -positions P,... (by hand) runs the
# per-position runs of the even path alone. -dry-run 1 writes the decks of the first step that
# would run a simulation (the staircase's pieces, the per-position runs or, with -lock, the
# closed run) and stops.
#
# What it does, at one corner, in its run folder:
#  1. Calibration (the procedures of benches/lib/calib.tcl, called below): the lock positions
#     and the phase-domain model's parameters at the corner, from runs of the analog top (the
#     staircase, in three pieces side by side) and the detectors' benches beside them (four
#     runs at once, or as many as -jobs by hand and the machine's cores allow); bench loop then
#     measures both lines again near their lock positions at the closed run's time step STEPS
#     (the lock staircase: three more runs of the top side by side) and solves the lock there.
#     Everything it measured goes into one record, calibration.json in the run folder
#     (tadlo.calrec: the delay tables, the odd line's table, every parameter of the model and
#     the lock positions, each with the run folder, piece and analysis it came from), written
#     by the calibration's Python steps; every later step reads it there (the closed run's
#     preset, the model, the fine step of row model_dynamics). A record left in the folder by
#     an earlier run is deleted first.
#  2. The closed loop: the whole transistor deck with the controller in d_cosim (Icarus),
#     4.8 GHz, 20% input duty (DUTY, or -duty by hand), the even line preset OFFSET_E fine steps from its lock
#     position and the odd line OFFSET_O from its own (+3 and -3: both loops acquire),
#     through the controller's force path. One run (closed/), in three parts:
#       lock         LOCK_CYCLES controller cycles from the release;
#       window       WINDOW_CYCLES controller cycles, where duty, phase error, jitter and
#                    power are measured (a whole number of PRE/INT/CMP sequences of
#                    SEQ_CYCLES, and at least the odd loop's shortest dither cycle, 12);
#       step         at the window's end the input steps 20 ps later, and the run goes on
#                    POST_CYCLES more, as long as the settling measurement needs (its
#                    8-cycle average, 64 cycles of final value and 64 of hold).
#     One run and not two side by side from the same preset: the lock is the longer part
#     and two runs would each simulate it, 96 controller cycles of transistors a corner
#     instead of 60 (the benches' sum of core-minutes is CI's budget; README, Sign-off).
#     The run writes its code pins, and its trajectory (the positions and flags after each
#     CLK8 edge) goes to closed/acquire.csv, to compare with the model's from the same
#     preset. Time step: STEPS a cycle in the run and in both staircases (STAIR_STEPS = STEPS). A run that
#     stops ("Timestep too small", any abort) fails the bench: no retry.
#  3. Figures, printed as 'name = value' from the measurement code (tadlo.measure): locked
#     (strict: LOCK low after the release, up before the window and held to the run's end,
#     lol_e and lol_o low from lock, err low, each loop's state (P_E, and P_O - P_E) within
#     2 steps of its dither from the window to the end, the step settled), duty, phase error, jitter, power, settling, and the model's errors
#     on settling (settle_model_error_pct) and on the acquisition (acquire_model_error_pct).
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
set OFFSET 3             ;# preset distance from the computed lock positions, fine steps
set OFFSET_E $OFFSET     ;# the even line starts above its lock position
set OFFSET_O [expr {-$OFFSET}]  ;# the odd line below its own: the odd loop must acquire too
set SEQ_CYCLES 4         ;# controller cycles of one duty sequence of the controller: PRE, PRE, INT, CMP
set MIN_WINDOW 12        ;# controller cycles: the odd loop's shortest dither cycle
set WINDOW_CYCLES [expr {$SEQ_CYCLES * int(ceil(double($MIN_WINDOW) / $SEQ_CYCLES))}]  ;# whole sequences
set LOCK_CYCLES 36       ;# controller cycles from the release to the window: from these
                         ;# presets the closed runs of the clean-clone CI run of 3c5f92d locked
                         ;# at the 24th CLK8 edge after the release at tt and ss and at the 32nd
                         ;# at ff, where its odd preset was one code lower than before (the
                         ;# staircase at 50 steps: 145 / 211 against 145 / 212) and the even loop
                         ;# reversed once more near its lock code (docs/failures/loop-lock-late-at-ff.md);
                         ;# all three locked at the 24th with LOCK_CYCLES 38 on commit a4636b8.
                         ;# So one odd decision (4 edges) of margin over the latest lock seen; a
                         ;# later lock fails 'locked' (the window would not be locked). The 20th
                         ;# edge seen once in a closed run by hand came with d_cosim's default 1 ns
                         ;# output delay, whose stale duty decisions set lock_o early
                         ;# (docs/failures/loop-cosim-delay-stale-duty.md).
set POST_CYCLES 12       ;# controller cycles after the step: 96 input cycles for the 8-cycle average, 64 final and 64 held
set PRE_CYCLES [expr {$LOCK_CYCLES + $WINDOW_CYCLES}]  ;# the model's case (run_model): its step where the closed run's is
set RESET_CYCLES 2       ;# input cycles of power-on reset
set RAMP 100e-12         ;# s: the supplies' ramp from 0 at power-up (-ramp-ns by hand)
set CAL_CYCLES 16        ;# input cycles of each calibration run: the first edge after reset and three steady FB edges at the slow corner's longest code
set CAL_POSITIONS [list 0 [expr {[circuit::top] / 2}] [circuit::top]]  ;# first calibration round; the second brackets the estimates
set STEPS 50             ;# time steps an input cycle, the closed loop and the calibration's per-position runs
set STAIR_STEPS $STEPS    ;# time steps an input cycle in the calibration's staircase: the closed run's.
                         ;# With the stepper's codes landing at the lines' own output rises, an edge
                         ;# that entered just after a code change came out 1.1 to 1.4 ps off its
                         ;# neighbours at 50 (the odd line at P = 368, ff at 20% duty and tt at 80%),
                         ;# against the 1.5 ps bound on a position's clean edges, and the staircase
                         ;# ran at 100; its codes now land at one phase of the input period, 60 ps
                         ;# after E's or O's rise (benches/lib/calib.tcl, STAIR_SLOT_DELAY), and at 50
                         ;# every position's clean edges held within 1.01 ps at tt, ss and ff (20%)
                         ;# and at tt 80% (by hand: the page "The calibration's staircase in pieces",
                         ;# section The staircase at 50 steps)
# The controller's output delay in d_cosim: the routed logic's worst clock-to-output at the
# slow corner, 109 ps (108.8 ps rounded up: `signoff sim signoff/tadlo.toml flow --out
# build/signoff/flow`, commit 5d44717, the controller of 28 taps with the codes held to 200 ps
# and PRE / INT / CMP to 160 ps after pd_s1's clock; figure out_after_pd_s1_slow_ps; layout
# with extracted parasitics). It counts from the clock
# at pd_s1, the logic's first flop on PD_LATE, as the flow's output constraint does: d_cosim
# samples its inputs at CLK8 itself, and the logic's clock tree (99.1 ps at ss, 206.4 ps from
# the clk8 port to the latest code) delays its sampling as much as its outputs. The same
# figure serves every corner (the fast corner's is 53.8 ps). Left out, ngspice applies 1 ns,
# after which the duty detector's answer reached the controller's first synchroniser flop
# only after the CLK8 falling edge that samples it (failure note "The duty decision read the
# compare before last: d_cosim's default 1 ns output delay"). The calibration
# (benches/lib/calib.tcl, through tadlo.calrec stair) adds it to the model's t_cq.
set COSIM_DELAY 109e-12
set METHOD trap          ;# integration: the trapezoidal rule, which the whole closed run at tt
                         ;# now runs through (its earlier stop at the phase detector's decision
                         ;# came with bare nodes: docs/failures/loop-trap-timestep.md) with a
                         ;# quarter fewer Newton iterations than Gear (135,243 against 180,363
                         ;# on the same deck, docs/attempts/ci_budget.md); every deck of the
                         ;# bench, the calibration's staircases too, takes the same method

# ---- arguments ---------------------------------------------------------------------------
set bench [lindex $argv 0]
if {$bench ni {loop model}} { puts stderr "loop.tcl: unknown bench '$bench'"; exit 2 }
if {[catch {circuit::context loop [lrange $argv 1 end] [dict create -behavioural {} -jobs 0 -lock "" \
        -steps "" -cal-only 0 -positions "" -method "" -cwire-out "" -line-seed "" -dry-run 0 -duty "" -stair-whole 0 -ramp-ns ""]} c]} { puts stderr "loop.tcl: $c"; exit 2 }
dict with c {}
set jobs [dict get $opts -jobs]
# By hand only: another step count, calibration alone, or other calibration positions.
foreach {o v} {-steps "" -cal-only 0 -positions "" -method "" -cwire-out "" -line-seed "" -dry-run 0 -duty "" -stair-whole 0 -ramp-ns ""} {
    if {[dict get $opts $o] ne $v && [dict get $ctx mode] eq "signoff"} {
        puts stderr "loop.tcl: $o is not for signoff"; exit 2
    }
}
if {[dict get $opts -steps] ne ""} { set STEPS [dict get $opts -steps]; set STAIR_STEPS $STEPS }
if {[dict get $opts -duty] ne ""} {
    set du [dict get $opts -duty]
    if {![string is double -strict $du] || $du < 0.2 - 1e-9 || $du > 0.8 + 1e-9} {
        puts stderr "loop.tcl: -duty '$du' is not an input duty from 0.2 to 0.8"; exit 2
    }
    set DUTY [expr {double($du)}]
    puts "loop: input duty $DUTY"
}
if {[dict get $opts -method] ne ""} { set METHOD [dict get $opts -method] }
if {[dict get $opts -positions] ne ""} { set CAL_POSITIONS [split [dict get $opts -positions] ,] }
if {[dict get $opts -cwire-out] ne ""} {
    # The corner's parameter cwire_out (its value in the locked corners, 0.15f) replaced in
    # this run's header: every net of xor and obuf, in the output path and in the replica.
    set cw [dict get $opts -cwire-out]
    if {![regexp {^[0-9.]+(e-?[0-9]+)?[fp]?$} $cw]} { puts stderr "loop.tcl: -cwire-out '$cw' is not a capacitance"; exit 2 }
    if {![dict exists $ctx corner params cwire_out]} { puts stderr "loop.tcl: corner $corner has no parameter cwire_out"; exit 2 }
    dict set ctx corner params cwire_out $cw
    puts "loop: cwire_out = $cw (corner's [dict get [corners::load [file join $root signoff tadlo.limits.toml]] $corner params cwire_out])"
}
if {$jobs <= 0} { set jobs [expr {min(8, [circuit::cores])}] }

set T [expr {1.0 / $FIN}]
set T8 [expr {8 * $T}]
if {[dict get $opts -ramp-ns] ne ""} {
    set rn [dict get $opts -ramp-ns]
    if {![string is double -strict $rn] || $rn < 0.1 - 1e-9 || $rn > 1000} {
        puts stderr "loop.tcl: -ramp-ns '$rn' is not a supply ramp of 0.1 to 1000 ns"; exit 2
    }
    set RAMP [expr {double($rn) * 1e-9}]
    set RESET_CYCLES [expr {2 + int(ceil($RAMP / $T - 1e-9))}]
    puts "loop: supplies ramped in $rn ns; power-on reset $RESET_CYCLES input cycles"
}
proc ps {x} { format %.4gp [expr {$x * 1e12}] }

source [file join $here lib loopdeck.tcl]
set DRY_RUN [dict get $opts -dry-run]
if {[dict get $opts -line-seed] ne ""} {
    # The top with the seed's mismatched lines, for every deck of this bench that holds it.
    source [file join $here lib pathdeck.tcl]
    set ls [dict get $opts -line-seed]
    if {![string is integer -strict $ls] || $ls < 1} { puts stderr "loop.tcl: -line-seed is a seed of 1 or more"; exit 2 }
    if {[catch {pathdeck::mismatched $ctx $dir $ls} mm]} { puts stderr "loop.tcl: -line-seed $ls: $mm"; exit 1 }
    lassign $mm LINE_TOP inc ndev mout
    set LINE_INCLUDE [file join $dir lines.spice]
    puts "loop: lines of seed $ls ($LINE_TOP in $LINE_INCLUDE), $ndev devices shifted"
    puts $mout
}
source [file join $here lib calib.tcl]
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]

# ---- 1. the calibration: its record, calibration.json in the run folder ----------------------
# Every later step reads the lock positions (and the model its every parameter) from it; a
# record of an earlier run in the same folder is deleted first, so that nothing of it is read.
set RECORD [file join $dir calibration.json]
file delete -force $RECORD
if {[catch {stair_arrangement [expr {[dict get $opts -stair-whole] || $bench eq "model"}] [dict get $opts -stair-whole]} msg]} {
    puts stderr "loop.tcl: $msg"; exit 1
}
puts "loop: corner $corner, run folder $dir"
if {[dict get $opts -lock] ne ""} {
    # By hand only: lock positions from an earlier calibration at this corner.
    if {[dict get $ctx mode] eq "signoff"} { puts stderr "loop.tcl: -lock is not for signoff"; exit 2 }
    if {$bench eq "model"} { puts stderr "loop.tcl: bench model needs this run's calibration (not -lock)"; exit 1 }
    if {[catch {record_lock_given {*}[split [dict get $opts -lock] ,]} msg]} { puts stderr "loop.tcl: -lock: $msg"; exit 2 }
} elseif {[dict get $opts -positions] ne ""} {
    # By hand: the per-position runs of the even path at the given positions, alone (to set
    # against a staircase's table of the same corner).
    if {$DRY_RUN} {
        set ds [calibrate_static_decks $CAL_POSITIONS]
        puts "loop: dry run: wrote [join [lmap d $ds {file join $d deck.sp}] {, }], not run"
        exit 0
    }
    foreach {P d} [calibrate_static $CAL_POSITIONS] { puts "fb_delay_static_ps($P) = $d" }
    exit 0
} else {
    if {$DRY_RUN} {
        set sds [stair_piece_decks]
        puts "loop: dry run: wrote [join [lmap d $sds {file join $d deck.sp}] {, }], not run"
        exit 0
    }
    if {[catch calibrate msg]} { puts stderr "loop.tcl: $msg"; exit 1 }
    # Bench loop: the tables near the lock at the closed run's time step (the lock staircase).
    if {$bench eq "loop"} {
        if {[catch calibrate_lock msg]} { puts stderr "loop.tcl: $msg"; exit 1 }
    }
    # By hand: the calibration and its lock positions alone (make wireload runs its closed
    # runs from them with -lock).
    if {[dict get $opts -cal-only]} { puts "loop: lock positions even [join [record_get lock] { odd }]"; exit 0 }
}
# Bench model: the phase-domain model on the record; the lock cases' figures are its rows.
if {$bench eq "model"} {
    if {[catch run_model mfig]} { puts stderr "loop.tcl: $mfig"; exit 1 }
    foreach k {even_lock_cycles odd_lock_cycles} {
        if {![dict exists $mfig $k]} { puts stderr "loop.tcl: the model printed no $k"; exit 1 }
    }
    exit 0
}

# ---- 2. the closed loop: one run from the preset, the record's lock positions --------------
lassign [record_get lock] PE PO
set PE0 [expr {max(0, min($PE + $OFFSET_E, [circuit::top]))}]
set PO0 [expr {max(0, min($PO + $OFFSET_O, [circuit::top]))}]
puts "loop: lock positions even $PE odd $PO; preset even $PE0 odd $PO0"

set t_rel [expr {($RESET_CYCLES + 0.5) * $T}]
set t_win [expr {$t_rel + $LOCK_CYCLES * $T8}]
set t_win1 [expr {$t_win + $WINDOW_CYCLES * $T8}]
# The step at the window's end: like the release it falls half an input cycle after a
# rising edge, in the middle of a flat phase of the input (low at 20% duty, high at 80%). The output edges paired with the window's
# input edges leave the line before the first moved input edge enters it.
set t_step $t_win1
set t_end_step [expr {$t_step + $POST_CYCLES * $T8}]
set cl [file join $dir closed]
# The run ends two input cycles after its settling's end (the last CLK8 edge's codes are
# read a little after the edge).
set tstop [expr {$t_end_step + 2 * $T}]
circuit::prepare $cl $ctx
set vvp [file join $cl ctrl.vvp]
exec iverilog -g2012 -o $vvp -s tadlo_cosim -P tadlo_cosim.FORCE=1 -P tadlo_cosim.PRESET_E=$PE0 \
    -P tadlo_cosim.PRESET_O=$PO0 {*}[lsort [glob $root/rtl/*.sv]]
set deck [common_deck "Tadlo closed loop at $corner: 4.8 GHz, [format %.4g [expr {$DUTY * 100}]]% duty, preset $PE0 $PO0, 20 ps step [ps [expr {$t_step - $t_rel}]] after the release" $t_step]
append deck ".model adcb adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)\n"
append deck "Aadc \[CLK8 RSTB PD_LATE DD_HIGH\] \[d_clk8 d_rst d_late d_high\] adcb\n"
append deck ".model ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[format %.4g $COSIM_DELAY]\n"
set drivers [logic_drivers [logic_out_pins] dnodes]
append deck "Actrl \[d_clk8 d_rst d_late d_high\] \[$dnodes\] ctrl\n" $drivers
# One step count a cycle through the whole run (docs/failures/loop-step-size-phase.md).
append deck ".tran [ps [expr {$T / $STEPS}]] [format %.6e $tstop] 0 [ps [expr {$T / $STEPS}]] uic\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\nrusage all\n"
append deck "wrdata waves.txt v(CKP) v(CKN) v(CKOUT) v(CLK8) v(LOCK) v(LOCKE) v(LOCKO) v(LOLE) v(LOLO) v(ERR) v(PD_LATE) v(DD_HIGH) i(VDDA) i(VDDL)\n"
set cv {}
foreach p [concat [circuit::code_pins E] [circuit::code_pins O] {PRE INT CMP}] { lappend cv "v($p)" }
append deck "wrdata codes.txt [join $cv { }]\n"
# The phase detector's inner nodes, for a reader (the fast corner's stop was there).
set bv {v(CKP) v(CKN) v(xdut.fb)}
foreach n {y1 y2 dp dn a b lateb x1 x2} { lappend bv v(xdut.xpd.$n) }   ;# LATE is the pin PD_LATE
append deck "wrdata bbpd.txt [join $bv { }]\n"
append deck "echo bench-done\n.endc\n.end\n"
circuit::write $cl/deck.sp $deck
# The run's times, for a reader and for the convergence replay (scripts/converge.tcl).
circuit::write $cl/window.txt [join [list "corner = $corner" "vdd = $vdd" "period_ps = [expr {$T * 1e12}]" \
    "release_ns = [expr {$t_rel * 1e9}]" "window_ns = [expr {$t_win * 1e9}] [expr {$t_win1 * 1e9}]" \
    "step_ns = [expr {$t_step * 1e9}]" \
    "clk8_ps = [expr {$T8 * 1e12}]" "steps = $STEPS" "method = $METHOD" "preset = $PE0 $PO0" ""] \n]
if {$DRY_RUN} { puts "loop: dry run: wrote $cl/deck.sp, not run"; exit 0 }
set failed [run_decks [list $cl] 1]
if {[llength $failed]} { puts stderr "loop: closed-loop run failed: [join $failed {, }]"; exit 1 }

# ---- 3. figures ------------------------------------------------------------------------------
# The one run serves as both of tadlo.measure's runs: A, lock and window (its checks from the
# window to its end), and B, lock and step (its checks from the step to the settling's end).
set meas [exec python3 -m tadlo.measure loop --waves $cl/waves.txt --codes $cl/codes.txt \
    --step-waves $cl/waves.txt --step-codes $cl/codes.txt \
    --step-ns [expr {$t_step * 1e9}] --step-end-ns [expr {$t_end_step * 1e9}] \
    --vdd $vdd --period-ps [expr {$T * 1e12}] \
    --release-ns [expr {$t_rel * 1e9}] --window-ns [expr {$t_win * 1e9}] [expr {$t_win1 * 1e9}] \
    --end-ns [expr {$t_win1 * 1e9}] \
    --supply i(vdda) --average 8 --final-cycles 64 --min-hold-cycles 64 --acquire-out $cl/acquire.csv \
    --acquire-phase-out $cl/acquire_phase.csv]
puts $meas
if {[regexp -line {^Total analysis time \(seconds\) = ([0-9.]+)} [circuit::slurp $cl/run.log] -> sec]} {
    puts "loop: closed analysis time $sec s"
}
# The model from the same preset: its settling after the step and its acquisition, against
# the transistors'.
if {[dict get $opts -lock] eq ""} {
    if {[catch {run_model -preset [list $PE0 $PO0]} mfig]} {
        puts "FAILED settle_model_error_pct, acquire_model_error_pct not computed: the model did not run ([string map {= { }} $mfig])"
    } else {
        if {[dict exists $mfig model_settle_ns] && [regexp -line {^settle_ns = ([-0-9.eE+]+)} $meas -> st]} {
            puts [exec python3 -m tadlo.measure settle-error --model-ns [dict get $mfig model_settle_ns] --tran-ns $st]
        } else {
            puts "FAILED settle_model_error_pct not computed: no settle_ns from the transistors or no model_settle_ns from the model"
        }
        # The output's phase error at each controller edge, the model's against the closed
        # run's, from the release to the window's end (row model_acquire).
        if {[dict exists $mfig acquire_phase] && [file exists $cl/acquire_phase.csv] && ![catch {exec python3 -m tadlo.measure acquire-error \
                --model [dict get $mfig acquire_phase] --tran $cl/acquire_phase.csv} ae]} {
            puts $ae
        } else {
            puts "FAILED acquire_model_error_pct not computed: no phase error per controller edge from the model or the closed run, or [string map {= { }} [expr {[info exists ae] ? $ae : {}}]]"
        }
        # The same two acquisitions with one code of lock position allowed (row model_dynamics):
        # both runs' phase errors and trajectories, the closed run's window, and the fine step
        # at the lock position from the model's own table in the record (the lock staircase's
        # rows there).
        set de ""
        if {[dict exists $mfig acquire_phase] && [file exists $cl/acquire_phase.csv] && [file exists $cl/acquire.csv]
                && ![catch {record_get fine-step} step_ps]
                && ![catch {exec python3 -m tadlo.measure dynamics-error \
                    --model [dict get $mfig acquire_phase] --tran $cl/acquire_phase.csv \
                    --model-traj [dict get $mfig acquire] --tran-traj $cl/acquire.csv \
                    --window-ns [expr {$t_win * 1e9}] [expr {$t_win1 * 1e9}] --step-ps $step_ps} de]} {
            puts "dynamics_step_ps = $step_ps"
            puts $de
        } else {
            puts "FAILED dynamics_model_error_pct not computed: no phase error or trajectory per controller edge from the model or the closed run, no fine step at P = $PE, or [string map {= { }} $de]"
        }
    }
}
set texts [list [circuit::slurp $cl/cells.spice]]
foreach f {line replica tadlo} { lappend texts [circuit::slurp $root/spice/$f.spice] }
if {[dict get $ctx mode] eq "signoff"} { lappend texts [circuit::slurp $env(SIGNOFF_NETLIST)] }
puts "transistors = [circuit::count_devices $texts tadlo]"
