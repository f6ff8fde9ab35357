#!/usr/bin/env tclsh
# pd_offset.tcl -- bench `pd_offset`: the phase detector's offset over 16 mismatch seeds.
#
#   under signoff:  tclsh benches/pd_offset.tcl      (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/pd_offset.tcl -corner tt ?-dir DIR? ?-jobs 2? ?-seeds 1-16?
#                       ?-fine-ps 1.25? ?-coarse-ps 2? ?-duties 0.20,0.80? ?-nominal-only 0|1?
#
# The set-up (corner, supply, folder) is circuit::context's: under signoff from its
# environment, where a -dir given names a nested run's own folder (another bench calling
# this one). -nominal-only 1 runs the cell without mismatch alone and prints its threshold,
# offset_nominal_ps (no offset_ps); -duties 0.20 measures at one input duty only.
#
# For each seed, a copy of the detector (bbpd) whose every transistor has its threshold
# shifted by a Gaussian draw of 15 mV sigma (delvtrand, a number written on each device
# line; tadlo.mismatch, the project's one convention, draws it from the seed and the
# device's name: every instance its own, whatever its fin count), and the cell without
# mismatch ('nominal'). Each run is a short transient of one cell in one or two channels,
# each channel the detector in its real surroundings:
#   - INP/INN: complementary 0..vdd clocks at 4.8 GHz, at 20% and at 80% duty (the ends of
#     the specification's input range; each duty has its own search, and the figures are the
#     worse), 15 ps edges, each through 100 ohm x rfac, loaded by the receiver (a copy of the
#     rcv cell, whose output drives a kit inverter in place of the divider's clock input) and
#     by the stated pin load circuit::CPIN (20 fF x cfac);
#   - FB: the replica's output buffer (a copy of obuf) into its 20 fF x cfac, driven through
#     100 ohm x rfac from a source with 12 ps edges; FB is high for one input period and low
#     for one (2.4 GHz), as in the loop;
#   - LATE: loaded by the controller's input gate, a kit INVx1_ASAP7_75t_L.
# FB rises twice. The presetting compare, 20 ps before or after an input rising crossing,
# leaves LATE = 0 ('after0') or 1 ('after1'), from the other level, held at the operating
# point (.ic), so that it also times a decision far from the threshold. The tested compare
# comes two input periods later, after a precharge of one period as in the loop, at the
# skew under search. The skew is measured in each run at the pins: d = t(FB rises through
# vdd/2) - t(INP rises through INN); LATE's level 190 ps later, within FB's high phase of one
# input period, is the decision.
#
# The search, count-limited (tadlo.pdoffset), at each duty: a calibration run of the nominal
# cell at a source skew of 0 finds the source-to-pin offset. The nominal cell's bracket is
# +-16 ps of measured skew around 0: a run at its upper end (which must flip LATE) and 9
# halvings, to 0.0625 ps. Each seed's bracket is then +-5 ps around the nominal cell's
# threshold, with 7 halvings, to 0.078 ps and no run at an end (a seed 5 ps away from a
# nominal cell within 1 ps of 0 misses the 4 ps row anyway; the search then fails, never
# passes). Each
# cell's after1 threshold is then bisected over 8 widths of its after0 bracket around it, 3
# halvings to the same width (a hysteresis of up to 3 widths costs no more). Where after1
# lies beyond (hysteresis), its search goes on beyond the outermost run with a doubling
# step and then halvings to the same width. A threshold is the midpoint of the measured
# skews of the last runs on either side; its bracket must be 0.1 ps or less. A bisection
# rather than a slow ramp: a ramp at 0.0625 ps a compare over 32 ps would take 512 compares
# (213 ns) for each cell and direction, against 13 runs of 0.62 ns here.
# Each run is one cell, so a corner costs 2 x (2 + 13 + 16 x 10) = 350 channel runs, more
# where a cell's hysteresis exceeds 3 widths.
# Time steps: 2 ps at most, and within the window around the tested compare (25 ps before
# to 40 ps after its crossings) the corners of a dummy source every 1.25 ps force steps no
# longer than that (0.3 ps on average); tadlo.pdoffset checks them near the crossings.
# Figures (tadlo.pdoffset summary): offset_ps, the worst magnitude over the seeds of either
# threshold; offset_nominal_ps and offset_seedN_ps, the signed midpoints of the two
# thresholds (positive: LATE flips only when FB comes that much after the input's crossing);
# the thresholds of each direction, the hysteresis, and FB-to-LATE delays of the nominal cell;
# each with its duty's tag in front (d20_, d80_), and without one the worse of the duties
# (tadlo.pdoffset combine).
# -method gear (by hand) runs with Gear integration, for the check of a coarse step:
#   tclsh benches/pd_offset.tcl -corner ff -nominal-only 1 -fine-ps 4.17 -coarse-ps 4.17 -method gear

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings ----------------------------------------------------------------------------
set FIN 4.8e9            ;# input clock of the run being written, Hz (set by set_freq)
set DUTY 0.20            ;# input duty of the run being written (set by search_duty)
set TEDGE 15e-12         ;# input edge, 0 to 100%
set TFB 12e-12           ;# edge of FB's source (the replica's XOR)
set TOB 24e-12           ;# estimate of the source-to-pin delay of FB (obuf); calibrated below
set DPRE 20e-12          ;# skew of the presetting compare, s (-DPRE after0, +DPRE after1)
set BRACKET_PS 16.0      ;# half-width of the search's bracket, ps of measured skew
set HALVINGS 9           ;# 32 ps / 2^9 = 0.0625 ps
set SEED_BRACKET_PS 5.0  ;# half-width of each seed's bracket around the nominal cell's threshold, ps
set SEED_HALVINGS 7      ;# 10 ps / 2^7 = 0.078 ps of source skew: at the pins within the 0.1 ps
                         ;# that the summary allows (+-6 ps, 0.094 ps, read 0.103 ps once at ss)
set CELL bbpd
set SIGMA_MV 15.0

# ---- arguments ---------------------------------------------------------------------------
# circuit::context: signoff's environment (a -dir given there is a nested run's folder), or
# -corner and -dir by hand.
if {[catch {circuit::context pd_offset $argv [dict create -jobs 2 -seeds 1-16 -fine-ps 1.25 \
        -coarse-ps 2 -nominal-only 0 -duties 0.20,0.80 -method trap -sweep-check 0 -freqs 3.2,4.8]} c]} { puts stderr "pd_offset.tcl: $c"; exit 2 }
dict with c {}
set nominal_only [dict get $opts -nominal-only]
if {$nominal_only ni {0 1}} { puts stderr "pd_offset.tcl: -nominal-only takes 0 or 1"; exit 2 }
set duties {}
foreach x [split [dict get $opts -duties] ,] {
    if {![string is double -strict $x] || $x <= 0.05 || $x >= 0.95} {
        puts stderr "pd_offset.tcl: -duties takes input duties between 0.05 and 0.95, comma-separated"; exit 2
    }
    lappend duties $x
}
if {![llength $duties]} { puts stderr "pd_offset.tcl: no duty"; exit 2 }
# the input frequencies, GHz: each duty's search at each, in the folder fNN/dMM
set freqs {}
foreach x [split [dict get $opts -freqs] ,] {
    if {![string is double -strict $x] || $x < 1.0 || $x > 10.0} {
        puts stderr "pd_offset.tcl: -freqs takes GHz between 1 and 10, comma-separated"; exit 2
    }
    set tg f[format %02d [expr {round($x * 10)}]]
    if {$tg in [lmap f $freqs {lindex $f 1}]} { puts stderr "pd_offset.tcl: -freqs: $x is repeated"; exit 2 }
    lappend freqs [list [expr {$x * 1e9}] $tg]
}
if {![llength $freqs]} { puts stderr "pd_offset.tcl: no frequency"; exit 2 }
# -method gear: by hand only, for the check that a coarse step (the loop's) does not stop a run
set METHOD [dict get $opts -method]
if {$METHOD ni {trap gear}} { puts stderr "pd_offset.tcl: -method takes trap or gear"; exit 2 }
if {$METHOD ne "trap" && $mode eq "signoff"} { puts stderr "pd_offset.tcl: -method is not for signoff"; exit 2 }
set sweep_check [dict get $opts -sweep-check]
if {$sweep_check ni {0 1}} { puts stderr "pd_offset.tcl: -sweep-check takes 0 or 1"; exit 2 }
if {$sweep_check && $mode eq "signoff"} { puts stderr "pd_offset.tcl: -sweep-check is not for signoff"; exit 2 }
set jobs [dict get $opts -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "pd_offset.tcl: -jobs takes a whole number"; exit 2 }
set step [expr {[dict get $opts -fine-ps] * 1e-12}]
set coarse [expr {[dict get $opts -coarse-ps] * 1e-12}]
if {![regexp {^(\d+)-(\d+)$} [dict get $opts -seeds] -> s0 s1] || $s0 < 1 || $s1 < $s0} {
    puts stderr "pd_offset.tcl: -seeds takes FIRST-LAST, e.g. 1-16"; exit 2
}
set seeds {}
if {!$nominal_only} { for {set s $s0} {$s <= $s1} {incr s} { lappend seeds $s } }
set keys [concat nominal $seeds]

set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]
set T [expr {1.0 / $FIN}]
proc set_freq {fin} { global FIN T; set FIN $fin; set T [expr {1.0 / $FIN}] }
proc num {x} { format %.6e $x }
proc fail {msg} { puts stderr "pd_offset: $msg"; exit 1 }
proc py {args} {
    if {[catch {exec python3 -m tadlo.pdoffset {*}$args} out]} { fail "tadlo.pdoffset $args: $out" }
    return $out
}
if {$nominal_only} {
    puts "pd_offset: corner $corner, run folder $dir, cell $CELL without mismatch only, input duty $duties, [join [lmap f $freqs {format %.1f [expr {[lindex $f 0] / 1e9}]}] { and }] GHz"
} else {
    puts "pd_offset: corner $corner, run folder $dir, cell $CELL, seeds [lindex $seeds 0] to [lindex $seeds end], $SIGMA_MV mV sigma, input duty $duties, [join [lmap f $freqs {format %.1f [expr {[lindex $f 0] / 1e9}]}] { and }] GHz"
}

# ---- the mismatch copies -------------------------------------------------------------------
# One prepared folder supplies the netlist that the copies are made from: $SIGNOFF_NETLIST
# under signoff, else the cells as circuit::prepare writes them (device lines renamed N).
set mm [file join $dir mismatch]
circuit::prepare $mm $ctx
if {[dict get $ctx mode] eq "signoff"} { set src $env(SIGNOFF_NETLIST) } else { set src [file join $mm cells.spice] }
set ndev [circuit::count_devices [list [circuit::slurp $src]] $CELL]
foreach s $seeds {
    set cp [file join $mm ${CELL}_s$s.spice]
    if {[catch {exec python3 -m tadlo.mismatch copy --netlist $src --cell $CELL --seed $s --name ${CELL}_s$s \
                    --sigma-mv $SIGMA_MV --out $cp} out]} { fail "tadlo.mismatch copy, seed $s: $out" }
    if {![regexp {devices = (\d+)} $out -> n] || $n != $ndev} {
        fail "seed $s: the copy has [expr {[info exists n] ? $n : 0}] shifted devices, the cell $ndev"
    }
    # and in the copy itself: as many transistors as the cell, each with its own delvtrand
    set text [circuit::slurp $cp]
    set nt [circuit::count_devices [list $text] ${CELL}_s$s]
    set nd [regexp -all -nocase {\mdelvtrand\s*=} $text]
    if {$nt != $ndev || $nd != $ndev} {
        fail "seed $s: the copy holds $nt transistors and $nd threshold shifts, the cell $ndev transistors"
    }
}
puts "pd_offset: $ndev transistors in $CELL, each with its own draw"

# ---- one run ------------------------------------------------------------------------------
# The complement of FB at the source: low (FB high) for one period from each rise.
proc fb_source {name node rises} {
    global vdd T TFB TOB
    set v [list 0 $vdd]
    foreach a $rises {
        set f [expr {$a - $TOB}]
        lappend v [num [expr {$f - $TFB / 2}]] $vdd [num [expr {$f + $TFB / 2}]] 0
        lappend v [num [expr {$f + $T - $TFB / 2}]] 0 [num [expr {$f + $T + $TFB / 2}]] $vdd
    }
    return "$name $node 0 PWL([join $v { }])\n"
}
# Writes the deck of one run of cell key $key, one channel for each item of $chans, a list
# of {direction source-skew} (after0: the presetting compare leaves LATE = 0; after1: 1).
# Returns the folder.
proc write_run {d key chans} {
    global mm CELL T DUTY TEDGE DPRE step coarse vdd src2pin METHOD
    # the run folder: the prepared .spiceinit, header and cells, copied
    file mkdir $d
    foreach f {.spiceinit header.spice cells.spice} { file copy -force [file join $mm $f] [file join $d $f] }
    set cell [expr {$key eq "nominal" ? $CELL : "${CELL}_s$key"}]
    set t "* pd_offset: $cell, tested compares (direction, source skew): $chans\n"
    append t ".include header.spice\n.include cells.spice\n"
    if {$key ne "nominal"} { append t ".include [file join $mm $cell.spice]\n" }
    append t ".options method=$METHOD\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append t ".subckt pdchan SP SN SF INP INN FB LATE VDD VSS\n"
    append t "RP SP INP {100*rfac}\nRN SN INN {100*rfac}\nCP INP VSS $circuit::CPIN\nCN INN VSS $circuit::CPIN\n"
    append t "* the receiver on the pins; its output drives a kit inverter (the divider's clock input)\n"
    append t "XRCV INP INN RO VDD VSS rcv\nXRL VSS VDD RO ROB INVx1_ASAP7_75t_L\nCRL ROB VSS {cwire}\n"
    append t "* FB: the replica's output buffer into its 20 fF\n"
    append t "RF SF FX {100*rfac}\nXOB FX FB VDD VSS obuf\nCFB FB VSS {20f*cfac}\n"
    append t "XPD INP INN FB LATE VDD VSS $cell\n"
    append t "* the controller's input gate\nXL VSS VDD LATE LY INVx1_ASAP7_75t_L\nCY LY VSS {cwire}\n.ends pdchan\n"
    # input rising crossings at the sources at tx + m T; the presetting compare at m = 0, the
    # tested one at m = 2 (FB at 2.4 GHz)
    set tx 70e-12
    set pw [expr {$DUTY * $T - $TEDGE}]
    set t0 [num [expr {$tx - $TEDGE / 2}]]
    set c 0
    set xs {}
    set probes {}
    set ns {}
    foreach ch $chans {
        lassign $ch dr x
        # the presetting compare DPRE before or after the crossing, at the pins
        switch -- $dr { after0 { set pre [expr {-$DPRE - $src2pin}] } after1 { set pre [expr {$DPRE - $src2pin}] } default { fail "direction $dr" } }
        append t "VP$c SP$c 0 PULSE(0 {vdd} $t0 [num $TEDGE] [num $TEDGE] [num $pw] [num $T])\n"
        append t "VN$c SN$c 0 PULSE({vdd} 0 $t0 [num $TEDGE] [num $TEDGE] [num $pw] [num $T])\n"
        append t [fb_source VF$c SF$c [list [expr {$tx + $pre}] [expr {$tx + 2 * $T + $x}]]]
        append t "X$c SP$c SN$c SF$c INP$c INN$c FB$c LATE$c VDD VSS pdchan\n"
        lappend xs [expr {$x + $src2pin}]
        lappend probes v(inp$c) v(inn$c) v(fb$c) v(late$c)
        # the run starts from the other level (held there for the operating point), so that
        # the presetting compare changes LATE
        lappend ns v(late$c)=[expr {$dr eq "after0" ? $vdd : 0}]
        incr c
    }
    append t ".ic [join $ns { }]\n"
    # the tested compare's crossings (at the pins, as far as the calibration knows them)
    set tc [expr {$tx + 2 * $T}]
    set f0 [expr {$tc + min(0.0, [tcl::mathfunc::min {*}$xs])}]
    set f1 [expr {$tc + max(0.0, [tcl::mathfunc::max {*}$xs])}]
    # the run ends 190 ps after the latest FB rise, before FB falls (one input period, 208 ps):
    # LATE's level then is the decision. 120 ps left a seed at ss unresolved (failure note
    # pd-offset-late-unresolved); the steps before are the same, so is every earlier reading.
    set tstop [expr {$f1 + 190e-12}]
    if {$coarse > $step} {
        # The fine step only around the tested compare (from 25 ps before the earlier of the
        # input's crossing and FB's, which takes in FB's buffer, to 40 ps after the later,
        # which takes in the start of the latch's regeneration): the corners of a dummy
        # source, each a breakpoint, every $step. After a breakpoint ngspice restarts from a
        # small step and grows it, so the steps there are far shorter than the spacing on
        # average and never longer (tadlo.pdoffset checks the steps near the crossings).
        set w0 [expr {$f0 - 25e-12}]
        set w1 [expr {$f1 + 40e-12}]
        set brk "VBRK brk 0 PWL(0 0 [num $w0] 0"
        set n [expr {int(ceil(($w1 - $w0) / $step))}]
        for {set i 1} {$i <= $n} {incr i} {
            if {$i % 8 == 1} { append brk "\n+" }
            append brk " [num [expr {$w0 + $i * $step}]] [expr {$i % 2}]"
        }
        append t "$brk)\nRBRK brk 0 1k\n"
    }
    append t ".tran [num $step] [num $tstop] 0 [num $coarse]\n"
    append t ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    append t "wrdata waves.txt [join $probes { }]\n"
    append t "echo bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $t
    return $d
}

# ---- the coarse-step check (by hand: -sweep-check 1) ---------------------------------------
# The cell without mismatch at each duty, 96 compares whose skew at the sources moves by
# 0.125 ps a compare from -6 ps (through the threshold), 40 ns with Gear at a maximum step of
# T/50 = 4.17 ps, as the loop runs. The run must end without a stop, and LATE must rise once
# (the sweep crossed the threshold).
if {$sweep_check} {
    foreach f $freqs { set_freq [lindex $f 0]; foreach duty $duties {
        set d [file join $dir sweep_[lindex $f 1]_d[format %02d [expr {round($duty * 100)}]]]
        file mkdir $d
        foreach f {.spiceinit header.spice cells.spice} { file copy -force [file join $mm $f] [file join $d $f] }
        set st [num [expr {$T / 50}]]
        set t "* pd_offset sweep check: $CELL, duty $duty, 96 compares, Gear, maximum step $st\n"
        append t ".include header.spice\n.include cells.spice\n.options method=gear\n"
        append t ".param T=[num $T] tr=[num $TEDGE] tfb=[num $TFB] tob=[num $TOB] tx=70p x0=-6p dl=0.125p\n"
        append t "VDD VDD 0 {vdd}\nVSS VSS 0 0\n.subckt pdchan SP SN SF INP INN FB LATE VDD VSS\n"
        append t "RP SP INP {100*rfac}\nRN SN INN {100*rfac}\nCP INP VSS $circuit::CPIN\nCN INN VSS $circuit::CPIN\n"
        append t "XRCV INP INN RO VDD VSS rcv\nXRL VSS VDD RO ROB INVx1_ASAP7_75t_L\nCRL ROB VSS {cwire}\n"
        append t "RF SF FX {100*rfac}\nXOB FX FB VDD VSS obuf\nCFB FB VSS {20f*cfac}\nXPD INP INN FB LATE VDD VSS $CELL\n"
        append t "XL VSS VDD LATE LY INVx1_ASAP7_75t_L\nCY LY VSS {cwire}\n.ends pdchan\n"
        append t "VP SP0 0 PULSE(0 {vdd} {tx-tr/2} {tr} {tr} {$duty*T-tr} {T})\n"
        append t "VN SN0 0 PULSE({vdd} 0 {tx-tr/2} {tr} {tr} {$duty*T-tr} {T})\n"
        append t "VF SF0 0 PULSE({vdd} 0 {tx+2*T+x0-tob-tfb/2} {tfb} {tfb} {T-tfb} {2*T+dl})\n"
        append t "X0 SP0 SN0 SF0 INP0 INN0 FB0 LATE0 VDD VSS pdchan\n"
        append t ".tran $st 40n 0 $st\n.control\nrun\nlet vh = v(vdd)\[0\]/2\n"
        append t "meas tran tflip when v(late0)=\$&vh rise=1\necho \"sweep_flip_s = \$&tflip\"\necho bench-done\n.endc\n.end\n"
        circuit::write $d/deck.sp $t
        if {[llength [circuit::run_all [list $d] 1]]} { fail "sweep check at duty $duty: the run stopped or failed (log $d/run.log)" }
        set log [circuit::slurp $d/run.log]
        if {![regexp {sweep_flip_s = (\S+)} $log -> tf] || ![string is double -strict $tf]} {
            fail "sweep check at duty $duty: LATE never rose (log $d/run.log)"
        }
        puts "sweep_check_[lindex $f 1]_d[format %02d [expr {round($duty * 100)}]] = passed, LATE rose at [format %.3f [expr {$tf * 1e9}]] ns"
    } }
    exit 0
}

# ---- one duty: the calibration, then the search ----------------------------------------------
# In folder $sub: a calibration run of the nominal cell at a source skew of 0, then rounds of
# runs, one for each cell with a test pending, until done (count-limited: 1 + HALVINGS rounds
# for after0, 1 for the check of after1, and at most as many again where a cell has
# hysteresis). Returns the search's state file.
proc search_duty {duty sub} {
    global DUTY src2pin keys vdd T BRACKET_PS HALVINGS SEED_BRACKET_PS SEED_HALVINGS step jobs nruns
    set DUTY $duty
    set src2pin 0.0
    file mkdir $sub
    set cal [write_run [file join $sub cal] nominal {{after0 0} {after1 0}}]
    if {[llength [circuit::run_all [list $cal] 1]]} { fail "the calibration run failed (log $cal/run.log)" }
    incr nruns
    set state [file join $sub search.json]
    set out [py init --state $state --calibration $cal/waves.txt --vdd $vdd --period-ps [expr {$T * 1e12}] \
                 --keys [join $keys ,] --bracket-ps $BRACKET_PS --halvings $HALVINGS --max-step-ps [expr {$step * 1e12}] \
                 {*}[expr {[llength $keys] > 1 ? [list --seed-bracket-ps $SEED_BRACKET_PS --seed-halvings $SEED_HALVINGS] : {}}]]
    if {![regexp {src_to_pin_ps = (\S+)} $out -> c_ps]} { fail "no src_to_pin_ps in '$out'" }
    puts "pd_offset: [format %.1f [expr {1e-9 / $T}]] GHz, duty $duty, source-to-pin skew [format %.3f $c_ps] ps (calibration)"
    set src2pin [expr {$c_ps * 1e-12}]
    set round 0
    while {1} {
        if {![regexp {phase = (\w+)} $out -> phase]} { fail "no phase in '$out'" }
        if {$phase eq "done"} break
        if {$round > 2 * ($HALVINGS + 2) + $SEED_HALVINGS + 2} { fail "duty $duty: the search did not end after $round rounds" }
        set tests [dict create]
        foreach line [split $out \n] {
            if {[regexp {^test (\S+) (\d+) (after[01]) (\S+)$} $line -> k c dr x]} {
                if {[llength [dict get [dict merge [dict create $k {}] $tests] $k]] != $c} { fail "channels of $k out of order" }
                dict lappend tests $k [list $dr $x]
            }
        }
        if {[dict size $tests] == 0} { fail "duty $duty, round $round: no tests in '$out'" }
        set dirs {}
        set args {}
        dict for {k chans} $tests {
            set d [write_run [file join $sub r$round $k] $k $chans]
            lappend dirs $d
            lappend args --run $k=$d/waves.txt
        }
        set failed [circuit::run_all $dirs $jobs]
        if {[llength $failed]} { fail "duty $duty, round $round: runs failed: [join $failed {, }]" }
        incr nruns [llength $dirs]
        set out [py step --state $state {*}$args]
        incr round
    }
    puts "pd_offset: [format %.1f [expr {1e-9 / $T}]] GHz, duty $duty, $round rounds"
    return $state
}

set nruns 0
set figfiles {}
foreach f $freqs {
    lassign $f fin ftag
    set_freq $fin
    set states {}
    foreach duty $duties {
        set tag d[format %02d [expr {round($duty * 100)}]]
        lappend states --state $tag=[search_duty $duty [file join $dir $ftag $tag]]
    }
    # tadlo.pdoffset combine: this frequency's figures of each duty with its tag
    # (d20_offset_ps, ...) and the worst over the duties (offset_ps, offset_nominal_ps: the
    # nominal threshold of largest magnitude), printed with the frequency's tag in front
    # (f32_d20_offset_ps, f32_offset_ps)
    set out [py combine {*}$states {*}[expr {$nominal_only ? {--nominal-only} : {}}]]
    set ff [file join $dir $ftag figures.txt]
    circuit::write $ff $out\n
    foreach line [split $out \n] { puts "${ftag}_$line" }
    lappend figfiles --figures $ftag=$ff
}

# ---- figures ------------------------------------------------------------------------------
# tadlo.pdoffset combine-freqs: the worst over the frequencies (offset_ps, with its frequency,
# duty and seed; offset_nominal_ps of largest magnitude; each seed's of largest magnitude).
puts [py combine-freqs {*}$figfiles]
puts "pd_offset_runs = $nruns"
