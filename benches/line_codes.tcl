# line_codes.tcl -- a line whose codes change while its edges are in flight (by hand; not a
# bench of signoff/tadlo.toml).
#
#   tclsh benches/line_codes.tcl -corner tt ?-dir DIR? ?-cases boundary,inside? ?-jobs N?
#                                ?-step-ps 1.7?
#   its tests: python3 -m pytest -q tests/test_lineskew.py
#
# The controller sets a line's coarse taps and its mixer code on one CLK8 edge (the decoder,
# rtl/tadlo_dec.sv, is combinational and the controller registers its outputs), and CLK8 is
# E/4, so a code change lands at a fixed, code-dependent phase of the line's edges. This bench
# changes a line's code between two neighbouring positions P and P+1, up and down, at 8 phases
# of the line's clock (k/8 of its period after the rising edge at the line's input, k = 0..7),
# and checks every output edge (tadlo.lineskew code_change_check): none swallowed or doubled
# (the k-th output edge is the k-th input edge's, of the same sense), and none displaced from
# its neighbours' trend (the mean of the previous and the next edge of its sense) by more than
# one fine step (-step-ps, 1.7 ps).
#
# Cases: boundary, P = 79 <-> 80 (segment 4, f = 15, to segment 5, f = 0: tap 4 leaves TA and
# tap 6 takes it while F15 changes, the swap the decoder makes on the same edge as the
# mixer's last bit); inside, P = 77 <-> 78 (F14 alone); boundary_odd, P = 95 <-> 96 (segment
# 5 to 6: tap 5 leaves TB for tap 7 while F0 changes). Positions near the typical corner's
# even lock position (78 in the recorded run of the loop bench's calibration).
#
# The line as bench line drives it: a kit inverter from E's clock at 2.4 GHz (15 ps edges
# through 100 ohm), loaded by a copy of the XOR's input; each code pin from its own source
# through a kit inverter, as the loop decks drive the pins (d_cosim's dac bridge, 10 ps edges,
# into a kit inverter): here a PWL source with 10 ps edges at each change. Every code pin of
# a change switches at one time, as the controller's registers do. Each code is held for two
# periods of the line's clock, so each change has two held edges of each sense on either
# side. The run starts from its operating point; two periods pass before the first change.
# 1 ps maximum step, Gear, KLU.

set here [file dirname [file normalize [info script]]]
source [file join $here lib circuit.tcl]
set root $circuit::root

set run [circuit::context line_codes $argv [dict create -cases boundary,inside -jobs 0 -step-ps 1.7]]
set opts [dict get $run opts]
set ctx [dict get $run ctx]
set dir [dict get $run dir]
set vdd [dict get $run vdd]
set CASES [dict create boundary 79 inside 77 boundary_odd 95]

set T [expr {1 / 2.4e9}]
set t0 50e-12          ;# the source's first rising edge starts (the driver's output falls)
set NPH 8              ;# phases of the line's clock
set HOLD 2             ;# periods a code is held
set WARM 2             ;# periods before the first change
set DMAX 900e-12       ;# a delay beyond is an error (P <= 96: about 430 ps at ss)
set TR 10e-12          ;# the code sources' edges
# The driver's output rises where the source falls: t0 + T/2 + m T (plus the driver's delay).
# Change k (k = 0 .. 2 NPH - 1): phase j = k / 2, up when k is even, down when odd, at
# t0 + T/2 + (WARM + HOLD k) T + j T / NPH, the source's edge centred there.
set changes {}
for {set k 0} {$k < 2 * $NPH} {incr k} {
    set j [expr {$k / 2}]
    lappend changes [expr {$t0 + $T / 2 + ($WARM + $HOLD * $k) * $T + $j * $T / $NPH}]
}
set t_last [lindex $changes end]
set tstop [expr {$t_last + ($HOLD + 1) * $T + $DMAX}]
set dirs {}
set cases [split [dict get $opts -cases] ,]
foreach cs $cases {
    if {![dict exists $CASES $cs]} { puts stderr "line_codes: unknown case $cs"; exit 2 }
    set P [dict get $CASES $cs]
    set d [file join $dir $cs]
    circuit::prepare $d $ctx
    set t "* line codes changed in flight: $cs, P = $P <-> [expr {$P + 1}]\n.include header.spice\n.include cells.spice\n"
    append t ".options method=gear klu rshunt=1e12\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append t "VIN src 0 PULSE(0 {vdd} [format %.6e $t0] 15p 15p [format %.6e [expr {$T / 2 - 15e-12}]] [format %.6e $T])\n"
    append t "RIN src drv_in 100\nXD VSS VDD drv_in in_b INVx1_ASAP7_75t_L\n"
    set lo [circuit::codes $P]
    set hi [circuit::codes [expr {$P + 1}]]
    set blo [concat [dict get $lo C] [dict get $lo F]]
    set bhi [concat [dict get $hi C] [dict get $hi F]]
    set pins {}
    set moved {}
    foreach k [circuit::code_pins _] a $blo b $bhi {
        # the source's level is the pin's complement (the kit inverter turns it over)
        set la [expr {$a ? 0 : $vdd}]
        set lb [expr {$b ? 0 : $vdd}]
        if {$a == $b} {
            append t "V$k s$k 0 [expr {$a ? 0 : "{vdd}"}]\n"
        } else {
            lappend moved $k
            set pwl [list 0 $la]
            set cur $la
            foreach tc $changes {
                set nxt [expr {$cur == $la ? $lb : $la}]
                lappend pwl [format %.6e [expr {$tc - $TR / 2}]] $cur [format %.6e [expr {$tc + $TR / 2}]] $nxt
                set cur $nxt
            }
            append t "V$k s$k 0 PWL([join $pwl { }])\n"
        }
        append t "XI$k VSS VDD s$k $k INVx1_ASAP7_75t_L\n"
        lappend pins $k
    }
    puts "line_codes: $cs: P = $P <-> [expr {$P + 1}], pins that change: [join $moved { }]"
    append t "XL in_b $pins out VDD VSS line\nXX out VSS x VDD VSS xor\n"
    append t ".tran 1p [format %.6e $tstop] 0 1p\n"
    append t ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\nrusage everything\n"
    append t "wrdata waves.txt v(in_b) v(out) v(xl.ta) v(xl.tb) v(xl.xm.mix)"
    foreach k $moved { append t " v($k)" }
    append t "\necho bench-done\n.endc\n.end\n"
    circuit::write $d/deck.sp $t
    lappend dirs $d
}
set jobs [dict get $opts -jobs]
if {$jobs <= 0} { set jobs [expr {min(8, [circuit::cores])}] }
set failed [circuit::run_all $dirs $jobs]
if {[llength $failed]} { puts stderr "line_codes: runs failed: [join $failed {, }]"; exit 1 }
set chs [join [lmap x $changes {format %.6f [expr {$x * 1e9}]}] ,]
set bad 0
foreach cs $cases d $dirs {
    # judged: the input edges from one period before the first change to the last change's
    # hold, every one of them with its output inside the run
    set from [expr {($t0 + $T / 2 + ($WARM - 1) * $T) * 1e9}]
    set to [expr {($t_last + $HOLD * $T) * 1e9}]
    if {[catch {exec python3 -m tadlo.lineskew codes --waves [file join $d waves.txt] --vdd $vdd \
            --input v(in_b) --output v(out) --from-ns $from --to-ns $to --changes-ns $chs \
            --step-ps [dict get $opts -step-ps] --dmax-ps [expr {$DMAX * 1e12}] --tag ${cs}_} out]} {
        puts stderr "line_codes: $cs: $out"; exit 1
    }
    circuit::write [file join $d edges.txt] $out\n
    foreach line [split $out \n] { if {![string match "edge *" $line] } { puts $line } }
    if {[regexp -line "^${cs}_displaced = (\\d+)" $out -> n] && $n > 0} { incr bad }
}
puts "line_codes_cases_failed = $bad"
