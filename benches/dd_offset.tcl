#!/usr/bin/env tclsh
# dd_offset.tcl -- bench `dd_offset`: the duty detector's offset over 16 mismatch seeds.
#
#   under signoff:  tclsh benches/dd_offset.tcl     (SIGNOFF_* set by `signoff sim/run`)
#   by hand:        tclsh benches/dd_offset.tcl -corner tt ?-dir DIR? ?-jobs 2? ?-seeds 1-16?
#                   ?-step-ps 2? ?-method trap? ?-nominal 1? ?-nominal-only 0? ?-variants FILE?
#                   ?-freqs 3.2,4.8? ?-phases 8?
#   -phases N: the phases of the window against CK, the edges of PRE, INT and CMP moved
#   together in steps of T / N over one input period (8 by default; 1 with -nominal-only 1:
#   phase 0 alone, the calibration's threshold, unless -phases says otherwise).
#   -nominal-only 1: only the cell without mismatch; prints sense_nominal (1: HIGH = 1 above
#   the threshold, the designed sense; -1: below it) from one compare at each end of the
#   search's reach, then offset_nominal_pct (and its bracket) found in that sense, and
#   latency_nominal_ps (below) over those compares. Allowed
#   under signoff with -dir SUBFOLDER, for a bench that needs the nominal threshold
#   (circuit::context honours the folder).
#   -variants (by hand only): the cells to run instead of the seeds, a line 'KEY SEED ONLY
#   FIXED_MV' each ('-' for none): ONLY, a regular expression of device names (e.g. MIA1)
#   that keep their shift, the others getting 0; FIXED_MV, a shift for those devices in place
#   of their draw. For sensitivity runs (one device or one group at a time). A line is read
#   as a Tcl list, so a backslash in ONLY is lost: write [0-9], not \d. The nominal cell is
#   searched as well, whether or not the file names it.
#
# For each seed, a copy of the duty detector (ddet) in which every transistor instance has
# its own threshold shift, a Gaussian draw of 15 mV sigma (delvtrand, a number on each device
# line; tadlo.mismatch draws it from the seed and the device's name), and the cell without
# mismatch ('nominal'). The bench checks that each copy shifted as many devices as the cell
# has transistors (counted here through the netlist, and by tadlo.mismatch in the copy).
# Each run is one compare of one copy at one phase, driven as in the loop:
#   - CK: a copy of the output buffer (obuf) into its 20 fF; its input comes through 100 ohm
#     from a 4.8 GHz source with 10 ps edges whose duty is the trial's (the buffer inverts);
#   - PRE, INT, CMP: each from a kit INVx1_ASAP7_75t_L, whose input comes through 100 ohm from
#     a source with 20 ps edges, in the logic's order: PRE high up to a CLK8 edge, INT high for
#     exactly one CLK8 period (8 input periods), then CMP high; at phase p (0 .. N-1) all three
#     edges come p T / N later than at phase 0, where INT's edges reach the cell's pin just
#     before a CK rise (in the analog top the phase of INT against CKOUT follows the lines'
#     codes and the rate, and meets every phase);
#   - HIGH: the input of a kit inverter (the controller's input gate).
# The duty of a trial is CK's, measured at its VDD/2 crossings over the whole periods inside
# the integration window (tadlo.ddoffset), never taken from the source's times.
#
# What a compare carries into the next: the detector clears its capacitors in PRE and resets
# its comparator while it is disabled, so what it carries is the decision its latch holds.
# Each run starts from its operating point with PRE high (the state that PRE leaves) and with
# the latch set by .ic to the state under test, which is the decision of the seed's previous
# trial (0 for the first): as successive compares of a bisection would carry it.
#
# The search (count-limited bisection, not a ramp; tadlo.ddoffset's Search), every cell a
# round, at most -jobs runs at a time, at phase 0 first; each other phase is searched from
# the phase-0 bracket (the seeds' moved by the nominal cell's shift at that phase), its ends
# checked as below and the bracket moved 1 % and halved where the flip lies beyond it. A
# run of the buffer alone gives CK's duty at 50 % source duty, and each cell's bracket
# starts +- SRC_HALF (2 %) of source duty around the source duty that gives 50 % at CK.
# Four halvings narrow it to STOP (0.25 %, an eighth of the row's 2 %). The ends of the
# last bracket are then checked with the held state that would push each across (the low
# end with HIGH = 1 held, the high end with 0 held), each only where no run at that duty
# already held that state. A flip beyond the bracket (an end that decides the other way)
# moves the bracket one width outwards, at most MAX_MOVES times. A seed's flip is the
# midpoint between the highest measured duty decided 0 and the lowest decided 1 over all its
# runs; the decisions must be consistent (none decided 1 at or below a duty decided 0,
# whatever was held) and the bracket no wider than RESOLUTION (0.3 % of measured duty), or
# the bench fails.
# Figures, first at each phase (tagged fNN_phP_), then the worst over the phases (fNN_, with
# offset_worst_phase) and over the frequencies (untagged): offset_pct (over the seeds, the
# worst bracket end's distance from 50 %: a bound of the offset, never below the
# midpoint's), offset_seedN_pct (signed midpoint: flip minus 50 %; positive means HIGH
# flips only above 50 %), offset_nominal_pct, worst_seed, resolution_pct (the widest
# bracket), transistors (of ddet, each shifted), phases, runs, and the
# nominal cell's latency: CMP's rise at its pin to HIGH's VDD/2 crossing in each of its
# compares whose HIGH changed (the sense's two compares, from HIGH = 0 held, change it once
# whenever the cell has a sense; the search's change it at each decision unlike the one
# before), latency_nominal_ps their median (the phase-domain model's dd_latency, which the
# calibration takes from this bench's -nominal-only run), with latency_nominal_n (how many
# changed), latency_nominal_compares, latency_nominal_min_ps, _max_ps and _spread_ps (a
# compare near the threshold resolves more slowly); each frequency's tagged f32_, f48_. A
# cell whose compares never change HIGH fails the bench.
# For a nominal cell whose sense is inverted (HIGH = 1 below its threshold) no seed runs: the
# nominal cell is searched in the designed sense, as the controller would, and offset_pct (and
# offset_nominal_pct, signed) is the offset that search reports at least, where it ended: the
# highest duty tried minus 50 % when every decision was 0, 50 % minus the lowest when every
# decision was 1 (about 10 %, the search's reach). worst_seed is then 'nominal'.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

# ---- settings ----------------------------------------------------------------------------
set TEDGE 10e-12         ;# CK source edge, 0 to 100%
set TCTL 20e-12          ;# PRE/INT/CMP source edges
set RSRC 100             ;# source resistance, ohm
set CLOAD 20e-15         ;# CKOUT's load (the specification's)
set LEAD_PERIODS 0       ;# whole CK periods before INT rises (it rises 100 ps into the run)
set SETTLE 350e-12       ;# run length after CMP rises, beyond RETIME_PERIODS
set SETTLE_CHECK 170     ;# ps after CMP's crossing and after the cell's BP falls (its compare's
                         ;# start) that a run must reach (tadlo.ddoffset)
set SRC_HALF 2.0         ;# the search's first bracket: +- 2 % source duty around 50 % at CK
set STOP 0.25            ;# bisect until the bracket is this wide (% source duty): 4 halvings
set STOP_NOMINAL_ONLY 0.03125  ;# with -nominal-only 1 (the calibration's threshold for the
                         ;# phase-domain model): 7 halvings. The closed loop's odd loop dithers
                         ;# on a code whose duty can lie within 0.1 % of the threshold, and the
                         ;# model takes the loop's decisions there only when its threshold is
                         ;# as close (row model_dynamics; docs/attempts/model_dynamics/)
set MAX_MOVES 2          ;# moves of a bracket one width outwards (a flip beyond +- 2 %)
set VERIFY_HALF 0.5      ;# the other phases' searches, from a bracket found: a move is 1 % wide,
set VERIFY_MOVES 4       ;# then two halvings; at most 4 moves (a flip moved up to 4 %)
set RETIME_PERIODS 1.5   ;# CK periods the cell may take beyond CMP's pin before its compare
                         ;# starts: ddet retimes INT to CK, and INT's fall, which starts the
                         ;# compare, comes at the first CK fall after the CK rise that captures
                         ;# it, up to 1.5 periods after INT's pin
set MAX_ROUNDS 20        ;# rounds of the whole search
set RESOLUTION 0.3       ;# widest bracket allowed, % of measured duty
set CELL ddet
set SIGMA_MV 15.0

# ---- arguments and context ---------------------------------------------------------------
if {[catch {circuit::context dd_offset $argv {-jobs 2 -seeds 1-16 -step-ps 2 -nominal 1
        -nominal-only 0 -method trap -variants "" -freqs 3.2,4.8 -phases ""}} c]} {
    puts stderr $c; exit 2
}
set opts [dict get $c opts]
set ctx [dict get $c ctx]
set corner [dict get $c corner]
set vdd [dict get $c vdd]
set dir [dict get $c dir]
set netlist [circuit::cell_netlist $ctx $CELL]
proc fail {msg} { puts stderr "dd_offset: $msg"; exit 1 }
proc usage {msg} { puts stderr "dd_offset.tcl: $msg"; exit 2 }
if {![regexp {^(\d+)-(\d+)$} [dict get $opts -seeds] -> s0 s1] || $s0 < 1 || $s1 < $s0} {
    usage "-seeds takes FIRST-LAST, e.g. 1-16"
}
foreach o {-nominal -nominal-only} {
    if {[dict get $opts $o] ni {0 1}} { usage "$o takes 0 or 1" }
}
set nominal_only [dict get $opts -nominal-only]
# The cells: key -> seed, and for sensitivity runs by hand (-variants FILE, lines 'KEY SEED
# ONLY FIXED_MV', '-' for none) the devices that keep a shift and a fixed shift in mV.
set keys {}
if {[dict get $opts -variants] ne ""} {
    if {[dict get $ctx mode] eq "signoff"} { usage "-variants is not for signoff" }
    if {$nominal_only} { usage "-variants and -nominal-only exclude each other" }
    foreach line [split [circuit::slurp [dict get $opts -variants]] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]]} {
            usage "bad variant line '$line'"
        }
        lassign $line k sd on fx
        lappend keys $k
        set seed($k) $sd; set only($k) $on; set fixed($k) $fx
    }
    # The nominal cell is searched too: its flip is what each variant is read against, and
    # the figures of every rate must carry it (tadlo.ddoffset combine-freqs).
    if {"nominal" ni $keys} {
        lappend keys nominal; set seed(nominal) 0; set only(nominal) -; set fixed(nominal) -
    }
} elseif {$nominal_only} {
    lappend keys nominal; set seed(nominal) 0
    set only(nominal) -; set fixed(nominal) -
} else {
    if {[dict get $opts -nominal]} { lappend keys nominal; set seed(nominal) 0 }
    for {set s $s0} {$s <= $s1} {incr s} { lappend keys seed$s; set seed(seed$s) $s }
    foreach k $keys { set only($k) -; set fixed($k) - }
}
set jobs [dict get $opts -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} { usage "bad -jobs" }
set step [dict get $opts -step-ps]
if {![string is double -strict $step] || $step <= 0} { usage "bad -step-ps" }
# The input frequencies, GHz (the specification's range is 3.2 to 4.8 GHz): each its own
# search, in the folder fNN (f32, f48) of each cell's, tagged so in the figures.
set freqs {}
foreach x [split [dict get $opts -freqs] ,] {
    if {![string is double -strict $x] || $x < 1.0 || $x > 10.0} { usage "-freqs takes GHz between 1 and 10, comma-separated" }
    set tg f[format %02d [expr {round($x * 10)}]]
    if {$tg in [lmap f $freqs {lindex $f 1}]} { usage "-freqs: $x is repeated" }
    lappend freqs [list [expr {$x * 1e9}] $tg]
}
if {![llength $freqs]} { usage "-freqs: no frequency" }
# The phases of the window against CK: NPH, the window's edges (PRE's fall, INT, CMP's rise)
# moved together in steps of T / NPH over one input period; 8 by default, 1 (phase 0 alone,
# INT just before CK's rise) with -nominal-only 1 unless -phases says otherwise.
set NPH [dict get $opts -phases]
if {$NPH eq ""} { set NPH [expr {$nominal_only ? 1 : 8}] }
if {![string is integer -strict $NPH] || $NPH < 1 || $NPH > 16} { usage "-phases takes 1 to 16" }
# With more than one phase the nominal cell is searched (its shift between the phases is
# where the seeds' searches at the other phases start).
if {$NPH > 1 && "nominal" ni $keys} {
    lappend keys nominal; set seed(nominal) 0; set only(nominal) -; set fixed(nominal) -
}
set PHASES {}
for {set p 0} {$p < $NPH} {incr p} { lappend PHASES $p }
set ::env(PYTHONPATH) $root[expr {[info exists env(PYTHONPATH)] ? ":$env(PYTHONPATH)" : ""}]

# The times of one frequency's trials; FTAG names its folders and figures.
proc set_freq {fin tag} {
    global FIN FTAG T T8 t0 t1 tend LEAD_PERIODS SETTLE RETIME_PERIODS NPH PHSTEP
    set FIN $fin
    set FTAG $tag
    set T [expr {1.0 / $FIN}]
    set T8 [expr {8 * $T}]
    set PHSTEP [expr {$T / $NPH}]                   ;# one phase step of the window
    set t0 [expr {$LEAD_PERIODS * $T + 100e-12}]   ;# INT rises at phase 0 (source edge centre)
    set t1 [expr {$t0 + $T8}]                       ;# INT falls, CMP rises (phase 0)
    # the latest run's end (the last phase); CK's source is written to it
    set tend [expr {$t1 + ($NPH - 1) * $PHSTEP + $SETTLE + $RETIME_PERIODS * $T}]
}
# A phase's shift of the window's edges and its run's end.
proc phase_times {ph} {
    global t0 t1 PHSTEP SETTLE RETIME_PERIODS T
    set sh [expr {$ph * $PHSTEP}]
    return [list [expr {$t0 + $sh}] [expr {$t1 + $sh}] [expr {$t1 + $sh + $SETTLE + $RETIME_PERIODS * $T}]]
}
proc f6 {x} { format %.6e $x }

puts "dd_offset: corner $corner, run folder $dir, cell $CELL, [llength $keys] cells, $SIGMA_MV mV sigma, max step $step ps, [join [lmap f $freqs {format %.1f [expr {[lindex $f 0] / 1e9}]}] { and }] GHz"

# ---- the mismatch copies -------------------------------------------------------------------
if {[catch {circuit::count_devices [list [circuit::slurp $netlist]] $CELL} ndev]} { fail $ndev }
if {$ndev < 1} { fail "no transistor in $CELL of $netlist" }
# The nominal cell is copied whatever the keys: the sense is measured on it first.
set copies $keys
if {"nominal" ni $copies} { lappend copies nominal; set seed(nominal) 0; set only(nominal) -; set fixed(nominal) - }
foreach k $copies {
    file mkdir $dir/$k
    set extra {}
    if {$only($k) ne "-"} { lappend extra --only $only($k) }
    if {$fixed($k) ne "-"} { lappend extra --fixed-mv $fixed($k) }
    if {[catch {exec python3 -m tadlo.mismatch copy --netlist $netlist --cell $CELL --seed $seed($k) \
            --name ${CELL}_$k --sigma-mv $SIGMA_MV --out $dir/$k/${CELL}_$k.spice {*}$extra} out]} {
        fail "mismatch copy of $k failed: $out"
    }
    if {![regexp {devices = (\d+)} $out -> n] || $n != $ndev} {
        fail "$k: the copy has [expr {[info exists n] ? $n : 0}] shifted devices, the cell $ndev transistors"
    }
    regexp {rms_mv = ([-0-9.eE+]+)} $out -> rms
    puts "dd_offset: $k (seed $seed($k)), $n of $ndev devices shifted, rms of the shifts $rms mV"
}

# ---- one trial's deck ------------------------------------------------------------------------
# CK's source: high for (1 - d) of each period (the buffer inverts), rising at k T.
proc ck_pwl {d} {
    global T TEDGE tend vdd
    set h [expr {$TEDGE / 2}]
    set pts [list 0 $vdd]
    set n [expr {int(ceil($tend / $T)) + 1}]
    for {set k 0} {$k < $n} {incr k} {
        set tf [expr {$k * $T + (1.0 - $d) * $T}]
        set tr [expr {($k + 1) * $T}]
        lappend pts [f6 [expr {$tf - $h}]] $vdd [f6 [expr {$tf + $h}]] 0 \
                    [f6 [expr {$tr - $h}]] 0 [f6 [expr {$tr + $h}]] $vdd
    }
    return $pts
}
# A control's source: the complement of the phase (a kit inverter follows); 'edges' are the
# times where the phase changes, 'start' its value at t = 0.
proc ctl_pwl {start edges} {
    global TCTL vdd
    set h [expr {$TCTL / 2}]
    set lvl [expr {$start ? 0 : $vdd}]
    set pts [list 0 $lvl]
    foreach e $edges {
        set nxt [expr {$lvl == 0 ? $vdd : 0}]
        lappend pts [f6 [expr {$e - $h}]] $lvl [f6 [expr {$e + $h}]] $nxt
        set lvl $nxt
    }
    return $pts
}
proc pwl_lines {name a b pts} {
    set out "$name $a $b PWL(\n"
    foreach {t v} $pts { append out "+ $t $v\n" }
    return "$out+ )\n"
}
proc write_trial {d k n src held ph} {
    global ctx CELL RSRC CLOAD step vdd opts dir FIN NPH
    lassign [phase_times $ph] t0 t1 tend
    circuit::prepare $d $ctx
    set x "* dd_offset: $k, trial $n, [format %.1f [expr {$FIN / 1e9}]] GHz, phase $ph of $NPH, source duty $src %, HIGH held $held\n"
    append x ".include header.spice\n.include cells.spice\n.include [file join $dir $k ${CELL}_$k.spice]\n"
    append x ".options method=[dict get $opts -method]\n"
    append x "VDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append x [pwl_lines VCK ck_src 0 [ck_pwl [expr {$src / 100.0}]]]
    append x "RCK ck_src ck_in $RSRC\nXB ck_in CK VDD VSS obuf\nCL CK VSS [f6 $CLOAD]\n"
    append x [pwl_lines VPRE pre_src 0 [ctl_pwl 1 [list $t0]]]
    append x [pwl_lines VINT int_src 0 [ctl_pwl 0 [list $t0 $t1]]]
    append x [pwl_lines VCMP cmp_src 0 [ctl_pwl 0 [list $t1]]]
    foreach p {PRE INT CMP} {
        set q [string tolower $p]
        append x "R$p ${q}_src ${q}_in $RSRC\nX$p VSS VDD ${q}_in $p INVx1_ASAP7_75t_L\n"
    }
    append x "XDUT CK PRE INT CMP VDD HIGH VDD VSS ${CELL}_$k\nXLOAD VSS VDD HIGH high_b INVx1_ASAP7_75t_L\n"
    # The held decision: the latch's two nodes at the operating point.
    set vh [expr {$held ? $vdd : 0}]
    set vl [expr {$held ? 0 : $vdd}]
    append x ".ic v(HIGH)=$vh v(xdut.highb)=$vl\n"
    append x ".tran ${step}p [f6 $tend] 0 ${step}p\n"
    append x ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    append x "wrdata waves.txt v(CK) v(INT) v(CMP) v(HIGH) v(xdut.ca) v(xdut.cb) v(xdut.bp)\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $x
}

# Runs one round at the current frequency: trials is a list of {key src held}, each key a
# cell at a phase, CELL_pPH; returns a list of {key src held duty dec}. The nominal cell's CA
# and CB at the window's end (as the cell's BP begins to fall, its compare's start: the cell
# retimes INT, so its window ends after INT's pin) go to window($FTAG,PH) as {duty CA CB} items, and its latency
# (CMP's rise to HIGH's change, ps, or '-' where HIGH kept what it held: tadlo.ddoffset's
# change_latency) to latency($FTAG) as {duty held dec latency} items. The decision is read at
# the run's end, which must lie SETTLE_CHECK after CMP's rise and after the fall of the cell's
# BP (its comparator's start).
# A run that fails (exit status, an error or abort in its log, no bench-done, or a process gone
# without its status: circuit::run_all) fails the bench.
set ntrial 0
proc split_key {key} {
    if {![regexp {^(.+)_p(\d+)$} $key -> k ph]} { fail "a search key without its phase: $key" }
    return [list $k $ph]
}
proc round {trials} {
    global dir jobs T ntrial vdd SETTLE_CHECK FTAG window latency
    set dirs {}
    foreach tr $trials {
        lassign $tr key src held
        lassign [split_key $key] k ph
        incr ntrial
        set d $dir/$k/$FTAG/p$ph/t$ntrial
        write_trial $d $k $ntrial $src $held $ph
        lappend dirs $d
    }
    set failed [circuit::run_all $dirs $jobs]
    if {[llength $failed]} { fail "runs failed: [join $failed {, }] (see run.log)" }
    set files {}
    foreach d $dirs { lappend files $d/waves.txt }
    if {[catch {exec python3 -m tadlo.ddoffset trial --vdd $vdd --period-ps [expr {$T * 1e12}] \
            --settle-ps $SETTLE_CHECK --start-wave v(xdut.bp) --waves {*}$files} out]} {
        fail "reading a trial failed: $out"
    }
    set res {}
    foreach tr $trials d $dirs {
        if {![regexp -line "^trial = [string map {. \\.} $d]/waves.txt (\\S+) (\\d) (\\d) (\\S+) (\\S+)$" $out -> duty h dec win lat]} {
            fail "no reading for $d in: $out"
        }
        lassign $tr key src held
        lassign [split_key $key] k ph
        if {$h != $held} { fail "$d held $h, set $held" }
        lappend res [list $key $src $held $duty $dec]
        if {$k eq "nominal"} {
            lappend latency($FTAG) [list $duty $h $dec $lat]
            if {[catch {exec python3 -m tadlo.ddoffset window --vdd $vdd --start-wave v(xdut.bp) \
                    --waves $d/waves.txt} wo] ||
                ![regexp {^window = \S+ (\S+) (\S+)$} $wo -> va vb]} {
                fail "CA and CB at the window's end of $d: $wo"
            }
            lappend window($FTAG,$ph) [list $duty $va $vb]
        }
    }
    return $res
}

# ---- where the search starts ---------------------------------------------------------------
# The buffer moves CK's duty from its source's by a few tenths of a per cent (its rise and
# fall differ), so the bracket is centred on the source duty that gives 50 % at CK: at each
# frequency one run of the buffer alone into its load at 50 % source duty (no detector; the
# detector's CK pin adds about 1 % to the load, which the figure does not depend on: it reads
# CK's own duty).
proc py_dd {args} {
    if {[catch {exec python3 -m tadlo.ddoffset {*}$args} out]} { fail "tadlo.ddoffset [lindex $args 0]: $out" }
    return $out
}
foreach f $freqs {
    set_freq {*}$f
    set cal [file join $dir $FTAG centre]
    circuit::prepare $cal $ctx
    set x "* dd_offset: the buffer alone at 50 % source duty, [format %.1f [expr {$FIN / 1e9}]] GHz\n.include header.spice\n.include cells.spice\n"
    append x ".options method=[dict get $opts -method]\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append x [pwl_lines VCK ck_src 0 [ck_pwl 0.5]]
    append x "RCK ck_src ck_in $RSRC\nXB ck_in CK VDD VSS obuf\nCL CK VSS [f6 $CLOAD]\n"
    append x ".tran ${step}p [f6 $tend] 0 ${step}p\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\n"
    append x "wrdata waves.txt v(CK)\necho bench-done\n.endc\n.end\n"
    circuit::write $cal/deck.sp $x
    if {[llength [circuit::run_all [list $cal] 1]]} { fail "the buffer's run failed (see $cal/run.log)" }
    if {[catch {exec python3 -m tadlo.ddoffset ckduty --waves $cal/waves.txt --vdd $vdd --t0 [f6 $t0] \
            --t1 [f6 $t1] --period-ps [expr {$T * 1e12}]} out] || ![regexp {duty_pct = (\S+)} $out -> d50]} {
        fail "CK's duty at 50 % source duty, $FTAG: $out"
    }
    set centre($FTAG) [format %.4f [expr {100.0 - $d50}]]
    puts "dd_offset: $FTAG: CK duty $d50 % at 50 % source duty; the search starts at $centre($FTAG) +- $SRC_HALF % source duty"
}

# ---- the sense, first ------------------------------------------------------------------------
# Which level HIGH takes either side of the threshold, at each frequency: one compare of the
# nominal cell at each end of the search's reach (the first bracket moved out MAX_MOVES times:
# centre +- SRC_HALF (1 + 2 MAX_MOVES) of source duty, +- 10 %), both from HIGH = 0 held, so
# that a latch that never decides reads as no flip (tadlo.ddoffset's sense). +1: HIGH = 0
# below and 1 above, the designed sense; -1: the other way, an inverted detector. Both ends
# deciding alike (no flip within the reach) fails the bench, as a flip beyond the reach fails
# the search.
# The controller requires the designed sense (dd_high = 1 when CKOUT's duty is above 50 %).
# When the nominal cell's sense is -1, the bench (seeds) does what the controller would: it
# runs the nominal cell's search in the designed sense, which an inverted detector sends away
# from its threshold to an end of the search's reach, and reports that end as the offset
# (tadlo.ddoffset's designed_end: the offset such a search reports at least, about 10 %); no
# seed runs, since every copy of an inverted cell is inverted too. With -nominal-only 1 (the
# calibration, which hands the sense to the model) it prints sense_nominal and finds the
# threshold in that sense, the held states and decisions inverted at the cell's pins. A sense
# that differs between the frequencies fails the bench, in both modes.
set sense 0
set said {}
foreach f $freqs {
    set_freq {*}$f
    set reach [expr {$SRC_HALF * (1 + 2 * $MAX_MOVES)}]
    set ends [list [format %.6f [expr {$centre($FTAG) - $reach}]] [format %.6f [expr {$centre($FTAG) + $reach}]]]
    set sargs {}
    set sd {}
    foreach r [round [list [list nominal_p0 [lindex $ends 0] 0] [list nominal_p0 [lindex $ends 1] 0]]] {
        lassign $r k src held duty dec
        lappend sargs $duty:$held:$dec
        lappend sd "HIGH $dec at CK duty [format %.3f $duty] % (source $src %)"
    }
    if {[catch {exec python3 -m tadlo.ddoffset sense --result {*}$sargs} out]} {
        fail "the nominal cell has no sense at $FTAG, the same decision at both ends of the reach\
              ([join $sd {, }]): $out"
    }
    if {![regexp {^sense = (-?1)$} $out -> s]} { fail "unparsed sense: $out" }
    puts "dd_offset: $FTAG: sense from HIGH = 0 held: [join $sd {, }]"
    foreach w $window($FTAG,0) {
        lassign $w duty va vb
        puts "dd_offset: $FTAG: nominal cell at CK duty [format %.3f $duty] %: CA [format %.4f $va] V, CB [format %.4f $vb] V at the window's end"
    }
    puts "${FTAG}_sense_nominal = $s"
    if {!$nominal_only && $s != 1} {
        puts "dd_offset: $FTAG: the nominal cell's sense is inverted: HIGH = 1 when CK's duty is below its\
              threshold ([join $sd {, }]); the controller requires HIGH = 1 above it. No seed runs: the\
              nominal cell's search in the designed sense gives the figure."
    }
    if {$sense != 0 && $s != $sense} { fail "the nominal cell's sense differs between the frequencies" }
    set sense $s
}
puts "sense_nominal = $sense"

# ---- the search, at each frequency -------------------------------------------------------------
# tadlo.ddoffset's Search: each round is the trials it asks for; the results go back to it.
# With the sense -1 and -nominal-only 1 the Search works in the designed sense's terms: the
# held state it asks for and the decisions it is given are the cell's inverted. With the sense
# -1 and the seeds, only the nominal cell is searched, at phase 0, in the designed sense
# (nothing inverted), as the controller would; its figure is where that search ends.
# With NPH phases, at each frequency: (A) every cell at phase 0, a search from the centre;
# (B) the nominal cell at each other phase, from its phase-0 bracket (ends checked, moved
# where the flip lies beyond); (C) every other cell at each other phase, from its own phase-0
# bracket moved by the nominal cell's shift between phase 0 and that phase (the midpoints of
# its brackets), likewise. A cell whose flip does not move with the phase costs two runs a
# phase; one that moves is followed by moves of 1 % and halvings to the same STOP.
set inverted [expr {$sense < 0 && !$nominal_only}]
set flip_sense [expr {$nominal_only ? $sense : 1}]
set search_keys [expr {$inverted ? {nominal} : $keys}]
set search_phases [expr {$inverted ? {0} : $PHASES}]
set figfiles {}
set width 0
# The nominal cell's latency over the compares' latencies (ps, or '-' where HIGH kept what it
# held): tadlo.ddoffset latency, its figures printed as TAGlatency_nominal_NAME; no change, an
# error or an unparsed line fails the bench (WHERE names the frequency in the message).
proc print_latency {tag where values} {
    if {[catch {exec python3 -m tadlo.ddoffset latency {*}$values} out]} {
        fail "${where}the nominal cell's latency: $out"
    }
    foreach line [split $out \n] {
        if {![regexp {^latency_(\S+) = (\S+)$} $line -> nm v]} { fail "${where}unparsed latency line '$line'" }
        puts "${tag}latency_nominal_$nm = $v"
    }
}
# One search to its end: STATE its file, SKEYS the cells at their phases, STARTS a list of
# KEY:LO:HI brackets to start from (empty: all from the centre), HALF and MOVES its bracket's
# half width and moves.
proc run_search {state skeys starts half moves} {
    global FTAG centre nominal_only STOP STOP_NOMINAL_ONLY MAX_ROUNDS flip_sense
    set args [list search-init --state $state --keys [join $skeys ,] --center $centre($FTAG) --half $half \
                  --stop [expr {$nominal_only ? $STOP_NOMINAL_ONLY : $STOP}] --max-moves $moves]
    if {[llength $starts]} { lappend args --start {*}$starts }
    set out [py_dd {*}$args]
    set nround 0
    while {$out ne "search = done"} {
        if {[incr nround] > $MAX_ROUNDS} { fail "$FTAG: the search did not end within $MAX_ROUNDS rounds" }
        set trials {}
        foreach line [split $out \n] {
            if {![regexp {^trial = (\S+) (\S+) ([01])$} $line -> k src held]} { fail "unparsed search line '$line'" }
            lappend trials [list $k $src [expr {$flip_sense > 0 ? $held : 1 - $held}]]
        }
        set res {}
        foreach r [round $trials] {
            lassign $r k src held duty dec
            if {$flip_sense < 0} { set held [expr {1 - $held}]; set dec [expr {1 - $dec}] }
            lappend res $k:$src:$held:$duty:$dec
        }
        set out [py_dd search-step --state $state --result {*}$res]
    }
    global dir
    foreach key $skeys {
        lassign [split_key $key] k ph
        py_dd search-trials --state $state --key $key --out $dir/$k/$FTAG/p$ph/trials.txt
        if {![regexp {^bracket = (\S+) (\S+)$} [py_dd search-bracket --state $state --key $key] -> lo hi]} {
            fail "$FTAG: no bracket for $key"
        }
        set ::bracket($FTAG,$key) [list $lo $hi]
    }
}
set all_latency {}
foreach f $freqs {
    set_freq {*}$f
    foreach ph $search_phases { set window($FTAG,$ph) {} }
    # (A) every cell at phase 0
    run_search [file join $dir $FTAG search_p0.json] [lmap k $search_keys {string cat $k _p0}] {} $SRC_HALF $MAX_MOVES
    set others [lrange $search_phases 1 end]
    if {[llength $others]} {
        # (B) the nominal cell at the other phases, from its phase-0 bracket
        lassign $bracket($FTAG,nominal_p0) nlo nhi
        run_search [file join $dir $FTAG search_nominal.json] [lmap ph $others {string cat nominal_p $ph}] \
            [lmap ph $others {string cat nominal_p $ph : $nlo : $nhi}] $VERIFY_HALF $VERIFY_MOVES
        set nmid0 [expr {0.5 * ($nlo + $nhi)}]
        # (C) every other cell at the other phases, from its phase-0 bracket moved by the
        # nominal cell's shift at that phase
        set ckeys {}
        set starts {}
        foreach k $search_keys {
            if {$k eq "nominal"} continue
            lassign $bracket($FTAG,${k}_p0) lo hi
            foreach ph $others {
                lassign $bracket($FTAG,nominal_p$ph) plo phi
                set sh [expr {0.5 * ($plo + $phi) - $nmid0}]
                lappend ckeys ${k}_p$ph
                lappend starts ${k}_p$ph:[format %.6f [expr {$lo + $sh}]]:[format %.6f [expr {$hi + $sh}]]
            }
        }
        if {[llength $ckeys]} {
            run_search [file join $dir $FTAG search_cells.json] $ckeys $starts $VERIFY_HALF $VERIFY_MOVES
        }
    }

    # ---- the nominal cell's latency at this frequency ----
    # CMP's rise at the cell's pin to HIGH's change, in each of its compares whose HIGH changed:
    # the sense's two (one of them changes HIGH from 0 whenever the cell has a sense) and the
    # searches' at every phase (each decision unlike the one before). latency_nominal_ps, their
    # median, is the phase-domain model's dd_latency (benches/lib/calib.tcl); a compare near
    # the threshold resolves more slowly, and a cell that retimes CMP to CK starts its compare
    # at a phase-dependent time after CMP's pin, so the spread is printed beside it. No change
    # fails the bench.
    foreach l $latency($FTAG) {
        lassign $l duty h dec lat
        if {$lat ne "-"} {
            puts "dd_offset: $FTAG: nominal cell at CK duty [format %.3f $duty] %: HIGH $h -> $dec, $lat ps after CMP's rise"
        }
    }
    print_latency ${FTAG}_ "$FTAG: " [lmap l $latency($FTAG) {lindex $l 3}]
    lappend all_latency {*}[lmap l $latency($FTAG) {lindex $l 3}]

    # ---- an inverted cell: where the designed-sense search ended is the figure ----
    if {$inverted} {
        if {[catch {exec python3 -m tadlo.ddoffset designed-end --trials $dir/nominal/$FTAG/p0/trials.txt} out] ||
            ![regexp {bound_pct = (\S+)} $out -> bd] || ![regexp {side = (above|below)} $out -> side]} {
            fail "$FTAG: where the designed-sense search on the inverted nominal cell ended: $out"
        }
        set signed [expr {$side eq "above" ? $bd : -$bd}]
        puts "dd_offset: $FTAG: the designed-sense search on the inverted nominal cell ran to the $side end of its\
              reach (every decision alike); the offset it reports is at least [format %.4f $bd] %"
        set figs [list "offset_nominal_pct = [format %.4f $signed]" "offset_pct = [format %.4f $bd]" \
                      "worst_seed = nominal" "offset_worst_mid_pct = [format %.4f $signed]"]
        set ff [file join $dir $FTAG figures.txt]
        circuit::write $ff "[join $figs \n]\n"
        foreach line $figs { puts "${FTAG}_$line" }
        lappend figfiles --figures $FTAG=$ff
        continue
    }

    # ---- each phase's figures, tagged FTAG_phPH_ ----
    set phfiles {}
    foreach ph $search_phases {
        set figs {}
        set pairs {}
        set bad 0
        set fw 0
        foreach k $keys {
            if {[catch {exec python3 -m tadlo.ddoffset flip --trials $dir/$k/$FTAG/p$ph/trials.txt --resolution $RESOLUTION} out]} {
                puts stderr "dd_offset: $FTAG: phase $ph: $k: $out"; incr bad; continue
            }
            if {![regexp {flip_pct = (\S+)} $out -> fl] || ![regexp {width_pct = (\S+)} $out -> wd]} {
                puts stderr "dd_offset: $FTAG: phase $ph: $k: unparsed flip: $out"; incr bad; continue
            }
            set off [expr {$fl - 50.0}]
            lappend figs "offset_${k}_pct = [format %.4f $off]" "flip_${k}_pct = [format %.4f $fl]" \
                "width_${k}_pct = [format %.4f $wd]"
            if {$wd > $fw} { set fw $wd }
            if {[regexp {^seed(\d+)$} $k -> sn]} { lappend pairs $sn=$off:$wd }
            if {$k eq "nominal"} { set nflip $fl }
        }
        if {$bad} { fail "$FTAG: phase $ph: $bad cells without a flip; no offset_pct" }
        if {[llength $pairs]} {
            if {[catch {exec python3 -m tadlo.ddoffset summary {*}$pairs} out]} { fail $out }
            lappend figs {*}[split $out \n]
        }
        lappend figs "resolution_pct = [format %.4f $fw]"
        if {$fw > $width} { set width $fw }
        # The nominal cell's integrator at this phase: CA and CB at the window's end in the
        # trial nearest its flip, and CA - CB per % of CK duty over its trials within 2 % of it.
        if {[info exists nflip]} {
            set pts {}
            set near {}
            foreach w $window($FTAG,$ph) {
                lassign $w duty va vb
                if {abs($duty - $nflip) <= 2.0} { lappend pts $duty:[expr {$va - $vb}] }
                if {$near eq "" || abs($duty - $nflip) < abs([lindex $near 0] - $nflip)} { set near $w }
            }
            lappend figs "ca_end_nominal_v = [format %.4f [lindex $near 1]]" "cb_end_nominal_v = [format %.4f [lindex $near 2]]"
            if {[catch {exec python3 -m tadlo.ddoffset gain {*}$pts} out] || ![regexp {gain_mv_per_pct = (\S+)} $out -> g]} {
                # two trials at least, 0.1 % apart, within 2 % of the flip: a phase searched
                # from a bracket found may have only its two ends
                set g none
            }
            lappend figs "gain_nominal_mv_per_pct = $g"
            unset nflip
        }
        set pf [file join $dir $FTAG p$ph figures.txt]
        file mkdir [file dirname $pf]
        circuit::write $pf "[join $figs \n]\n"
        # printed: the phase's summary and the seeds' offsets (each cell's flip and width stay
        # in the phase's figures file)
        foreach line $figs {
            if {[regexp {^(flip|width)_} $line]} continue
            puts "${FTAG}_ph${ph}_$line"
        }
        lappend phfiles --figures ph$ph=$pf
    }

    # ---- this frequency's figures: the worst over its phases, tagged ----
    if {[catch {exec python3 -m tadlo.ddoffset combine-phases {*}$phfiles} out]} { fail "$FTAG: $out" }
    set ff [file join $dir $FTAG figures.txt]
    circuit::write $ff "$out\n"
    foreach line [split $out \n] { puts "${FTAG}_$line" }
    lappend figfiles --figures $FTAG=$ff
}

# ---- figures: the worst over the frequencies -----------------------------------------------------
if {[catch {exec python3 -m tadlo.ddoffset combine-freqs {*}$figfiles} out]} { fail $out }
puts $out
# The nominal cell's latency over every frequency's compares (the calibration runs one).
print_latency "" "" $all_latency
puts "phases = $NPH"
puts "transistors = $ndev"
puts "runs = $ntrial"
