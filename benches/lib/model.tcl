# model.tcl -- the phase-domain model's procedure for the bench scripts (bench model).
#
#   source benches/lib/model.tcl
#   set fig [model::run $table $fixed $period ?-kind line|fb|fbmod? ?-pd_offset_ps X? \
#                ?-dd_offset_pct Y? ?-lock {PE PO}? ?-preset {PE0 PO0}? ?-pre_cycles N? \
#                ?-post_cycles N? ?-dir DIR? ?-acquire FILE? ?-acquire_phase FILE? -odd_table {P D ...}]
#
# table   a flat list of position and delay pairs, ps: P1 D1 P2 D2 ... With -kind line
#         (the default) the delay of one line at each position, both ends (0 and 368)
#         included; with -kind fb the loop calibration's whole FB delays (input rising
#         crossing to FB's rise, t_rd + D(P) + t_rep); with -kind fbmod FB delays known
#         modulo the calibration's period.
# fixed   a dict of the model's other parameters at the same corner, ps: t_rd_ps (receiver +
#         divide-by-2), t_rep_ps (replica), t_div4_ps (E to CLK8), t_cq_ps (CLK8 to codes at
#         the lines), t_out_ps (XOR + buffer), dm_ps (the odd path's extra delay at equal
#         codes; with the odd line's own table, only its arc's excess through the XOR),
#         pd_offset_ps, dd_offset_pct (the detectors' thresholds), dd_sense (the duty
#         detector's measured sense, 1 or -1), clk8_cycles (input periods in a CLK8 period, as
#         counted), pd_latency_ps (FB's rise to PD_LATE's change), dd_latency_ps (CMP's rise to
#         DD_HIGH's change), skew_e_ps and skew_o_ps (each path's falling arc less its rising
#         arc, input to CKOUT's edge); optional n0 (the input edge whose E rise makes CLK8's first rise,
#         default 2). Every one but n0 must be there: the model takes none as a default.
# -odd_table the odd line's own delays, flat P D ... (kind fb: whole, the input's rising
#         crossing to DO's rise; kind line: the line's delay): required.
# period  ps: the calibration runs' input period (unwraps an fbmod table).
# -pd_offset_ps, -dd_offset_pct: the detectors' thresholds, in place of fixed's.
# -lock   the loop bench's lock positions for its case (default: solved by the model from
#         the table by the loop equation).
# -preset the loop case's presets through the force path (default: even three fine steps
#         above lock, odd three below, as the loop bench presets them).
# -acquire  file for the loop case's trajectory (CSV: edge,t_ns,pe,po,lock_e,lock_o,lock,
#         lol_e,lol_o; one row per CLK8 rising edge from the reset's release).
# -acquire_phase  file for the loop case's output phase error at each CLK8 edge from the
#         release to the step (CSV: edge,t_ns,lock,n,rise_err_ps,fall_err_ps; tadlo.measure
#         edge_phase_errors), which acquire_model_error_pct compares with the closed run's.
# -pre_cycles, -post_cycles: the loop bench's PRE_CYCLES and POST_CYCLES (CLK8 cycles from the
#         reset's release to the step, and after it; default 24 and 14).
# -dir    folder for the Icarus build and the cosimulation's records (default build/cosim).
#
# It runs `python3 -m tadlo.cli bench` (the controller's RTL under Icarus with cocotb, the
# model answering its detectors): the six lock cases from reset (3.2 and 4.8 GHz x 20, 50,
# 80% input duty), three capture cases (both lines preset a quarter period late, at each
# duty: where the input's duty acts), and the loop bench's case (4.8 GHz, 20%, from the
# preset, a 20 ps input step, settling by tadlo.measure.settle_ns with band 2 ps, average 8,
# final 64 cycles, hold 64, up to two periods before the run's end; its trajectory to
# -acquire). Every line the model prints is printed here; the result is a dict of its
# figures (even_lock_cycles, odd_lock_cycles, model_settle_ns). A loop that did not lock
# within its case's run reads one more than the run's input cycles, with a line that says so
# (tadlo.cosim lock_figures). A figure that could not be measured is absent, with a FAILED
# line printed. A model that cannot run at all (bad table,
# a missing parameter, missing cocotb, a crash) raises an error.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc model::run {table fixed period args} {
    variable root
    set opts [dict create -kind line -pd_offset_ps "" -dd_offset_pct "" -lock "" -preset "" -dir "" \
                  -pre_cycles 24 -post_cycles 14 -acquire "" -acquire_phase "" -duty 0.2 -odd_table ""]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "model::run: unknown option $k" }
        dict set opts $k $v
    }
    if {[llength $table] < 4 || [llength $table] % 2} {
        error "model::run: the table needs at least two position and delay pairs"
    }
    set cmd [list python3 -m tadlo.cli bench --table [join $table ,] \
        --table-kind [dict get $opts -kind] --cal-period-ps $period]
    foreach key {pd_offset_ps dd_offset_pct} {
        if {[dict get $opts -$key] ne ""} { dict set fixed $key [dict get $opts -$key] }
    }
    foreach key {t_rd_ps t_rep_ps t_div4_ps t_cq_ps t_out_ps dm_ps pd_offset_ps dd_offset_pct dd_sense
                 clk8_cycles pd_latency_ps dd_latency_ps skew_e_ps skew_o_ps} {
        if {![dict exists $fixed $key]} { error "model::run: the parameters lack $key" }
    }
    set odd [dict get $opts -odd_table]
    if {[llength $odd] < 4 || [llength $odd] % 2} {
        error "model::run: -odd_table needs at least two position and delay pairs (the odd line's own table)"
    }
    lappend cmd --odd-table [join $odd ,]
    foreach key {t_rd_ps t_rep_ps t_div4_ps t_out_ps t_cq_ps dm_ps pd_offset_ps dd_offset_pct dd_sense n0
                 clk8_cycles pd_latency_ps dd_latency_ps skew_e_ps skew_o_ps} {
        if {[dict exists $fixed $key]} { lappend cmd --[string map {_ -} $key] [dict get $fixed $key] }
    }
    foreach key {lock preset} {
        if {[dict get $opts -$key] ne ""} { lappend cmd --$key [join [dict get $opts -$key] ,] }
    }
    if {[dict get $opts -acquire] ne ""} { lappend cmd --acquire [file normalize [dict get $opts -acquire]] }
    if {[dict get $opts -acquire_phase] ne ""} {
        lappend cmd --acquire-phase [file normalize [dict get $opts -acquire_phase]]
    }
    lappend cmd --pre-cycles [dict get $opts -pre_cycles] --post-cycles [dict get $opts -post_cycles]
    lappend cmd --loop-duty [dict get $opts -duty]
    set dir [dict get $opts -dir]
    if {$dir eq ""} { set dir [file join $root build cosim] }
    lappend cmd --build-dir [file normalize $dir]
    set pp $root
    if {[info exists ::env(PYTHONPATH)] && $::env(PYTHONPATH) ne ""} { append pp ":$::env(PYTHONPATH)" }
    set ::env(PYTHONPATH) $pp
    set here [pwd]
    cd $root
    set rc [catch {exec {*}$cmd 2>@1} out eopts]
    cd $here
    puts $out
    set status 0
    if {$rc} {
        set ec [dict get $eopts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    # Status 1: the model ran, and a figure could not be measured (its FAILED line is printed).
    if {$status != 0 && $status != 1} { error "model::run: the model did not run (status $status)" }
    set fig [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(even_lock_cycles|odd_lock_cycles|model_settle_ns) = ([-+0-9.eE]+)$} $line -> k v]} {
            dict set fig $k $v
        }
    }
    return $fig
}
