# line_codes.tcl -- a line whose codes change while its edges are in flight (by hand; not a
# bench of signoff/tadlo.toml).
#
#   tclsh benches/line_codes.tcl -corner tt ?-dir DIR? ?-cases boundary,inside? ?-jobs N?
#                                ?-step-ps 1.7?
#   its tests: python3 -m pytest -q tests/test_lineskew.py
#
# A line's code registers (rtl/tadlo_codes.sv, one instance a line) load its coarse taps C
# and its mixer thermometer F at CLK8's rising edge, and CLK8 is E/4, so a code change lands
# at a fixed, code-dependent phase of the line's edges. A +-1 step across a segment boundary
# is loaded in two halves on two CLK8 edges (up: F, then C; down: C, then F), so that the tap
# swapped has no weight; any other move on one edge. This bench steps a line's position
# between two neighbouring positions P and P+1, up and down, at 8 phases of the line's clock
# (k/8 of its period after the rising edge at the line's input, k = 0..7), and checks every
# output edge (tadlo.lineskew code_change_check): none swallowed or doubled (the k-th output
# edge is the k-th input edge's, of the same sense), and none displaced from its neighbours'
# trend (the mean of the previous and the next edge of its sense) by more than one fine step
# (-step-ps, 1.7 ps).
#
# The code pins follow the product's own order: benches/line_codes_tb.sv runs
# rtl/tadlo_codes.sv and rtl/tadlo_dec.sv under Icarus on a CLK8-like clock whose rising edges
# come at this bench's times, with the positions P -> P+1 -> P ...; each step has two edges,
# one CLK8 period (4 periods of the line's clock, 1666.7 ps) apart and so at the same phase
# of the line's clock, and the words the module registers at each edge set the sources
# (the pins that change, and when). Two CLK8 edges before the run load P's code; the bench
# fails if a word is missing or garbled, or if a step's last edge leaves a code other than
# its position's (circuit::codes, the map of "Line codes").
#
# Cases: boundary, P = 79 <-> 80 (segment 4, f = 15, to segment 5, f = 0: tap 4 leaves TA and
# tap 6 takes it, and F15 changes); inside, P = 77 <-> 78 (F13 alone, on one edge);
# boundary_odd, P = 95 <-> 96 (segment 5 to 6: tap 5 leaves TB for tap 7, and F0 changes).
# Positions near the typical corner's even lock position (78 in the recorded run of the loop
# bench's calibration).
#
# The line as bench line drives it: a kit inverter from E's clock at 2.4 GHz (15 ps edges
# through 100 ohm), loaded by a copy of the XOR's input; each code pin from its own source
# through a kit inverter, as the loop decks drive the pins (d_cosim's dac bridge, 10 ps edges,
# into a kit inverter): here a PWL source with 10 ps edges at each CLK8 edge where the pin
# changes. The pins that change on one edge switch at one time, as the registers do. After a
# step's last edge two periods of the line's clock pass before the next step's first, so each
# code is held for at least two edges of each sense. The run starts from its operating point;
# two periods pass before the first step. 1 ps maximum step, Gear, KLU.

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
set T8 [expr {4 * $T}]    ;# CLK8's period: 8 input cycles at 4.8 GHz, 4 of the line's clock
set t0 50e-12          ;# the source's first rising edge starts (the driver's output falls)
set NPH 8              ;# phases of the line's clock
set HOLD 2             ;# periods between a step's last CLK8 edge and the next step's first
set WARM 2             ;# periods before the first change
set DMAX 900e-12       ;# a delay beyond is an error (P <= 96: about 430 ps at ss)
set TR 10e-12          ;# the code sources' edges
set NPRE 2             ;# CLK8 edges before the run that load the starting code
# The driver's output rises where the source falls: t0 + T/2 + m T (plus the driver's delay).
# Step k (k = 0 .. 2 NPH - 1): phase j = k / 2, up (P -> P+1) when k is even, down when odd.
# Each step takes two CLK8 edges one CLK8 period apart, at the same phase of the line's clock:
# the first at t0 + T/2 + WARM T + j (2 (T8 + HOLD T) + T / NPH) + (k % 2) (T8 + HOLD T), the
# second T8 later; the codes the module registers at each edge switch there, each source's
# edge centred on it.
set edges {}          ;# {time dp step half} of each CLK8 edge of the run (position P + dp)
for {set k 0} {$k < 2 * $NPH} {incr k} {
    set j [expr {$k / 2}]
    set te [expr {$t0 + $T / 2 + $WARM * $T + $j * (2 * ($T8 + $HOLD * $T) + $T / $NPH) \
        + ($k % 2) * ($T8 + $HOLD * $T)}]
    foreach h {0 1} { lappend edges [list [expr {$te + $h * $T8}] [expr {1 - $k % 2}] $k $h] }
}
set t_last [lindex $edges end 0]
set tstop [expr {$t_last + ($HOLD + 1) * $T + $DMAX}]

# The code words rtl/tadlo_codes.sv registers at each edge: benches/line_codes_tb.sv under
# Icarus in folder d, the positions P + dp of the edges (NPRE edges at P first, before the
# run). Returns a list of {C F} bit lists (C0.., F0..), one a run edge; an error if Icarus
# fails, a word is missing or does not parse, an edge's time is not the one asked for, or a
# step's last edge leaves a code other than circuit::codes of its position.
proc tb_words {d P} {
    global root edges NPRE T8
    set stim ""
    set want {}
    for {set i $NPRE} {$i > 0} {incr i -1} { lappend want [list [expr {-$i * $T8}] 0] }
    foreach e $edges { lappend want [list [lindex $e 0] [lindex $e 1]] }
    foreach w $want {
        append stim [format "%d %d\n" [expr {round([lindex $w 0] * 1e15)}] [expr {$P + [lindex $w 1]}]]
    }
    circuit::write $d/stim.txt $stim
    file delete -force $d/words.txt
    set src [lmap f {benches/line_codes_tb.sv rtl/tadlo_codes.sv rtl/tadlo_dec.sv} { file join $root $f }]
    if {[catch {exec iverilog -g2012 -o $d/codes.vvp {*}$src 2>@1} msg]} { error "iverilog: $msg" }
    if {[catch {exec vvp -n $d/codes.vvp +stim=$d/stim.txt +out=$d/words.txt 2>@1} msg]} { error "vvp: $msg" }
    set lines [split [string trim [circuit::slurp $d/words.txt]] \n]
    if {[llength $lines] != [llength $want]} {
        error "[llength $lines] code words for [llength $want] CLK8 edges"
    }
    set NC $circuit::NC
    set NF $circuit::NF
    set out {}
    set i 0
    foreach line $lines w $want {
        if {![regexp "^(-?\\d+) (\[01\]) (\[01\]{$NC}) (\[01\]{$NF})$" $line -> tfs due cb fb]} {
            error "words.txt line [expr {$i + 1}] does not parse: $line"
        }
        if {abs($tfs * 1e-15 - [lindex $w 0]) > 1e-15} { error "words.txt line [expr {$i + 1}]: edge at $tfs fs" }
        # most significant bit first in the file
        set C [lreverse [split $cb {}]]
        set F [lreverse [split $fb {}]]
        set pos [expr {$P + [lindex $w 1]}]
        set k [expr {$i - $NPRE}]
        set last [expr {$k < 0 ? ($k == -1) : ([lindex $edges $k 3] == 1)}]
        if {$last && [list $C $F] ne [list [dict get [circuit::codes $pos] C] [dict get [circuit::codes $pos] F]]} {
            error "the code after CLK8 edge $i (due $due) is not position $pos's: C $cb F $fb"
        }
        if {$k >= 0} { lappend out [list $C $F $due] } else { set start [list $C $F] }
        incr i
    }
    return [list $start $out]
}

set dirs {}
set case_changes [dict create]
set cases [split [dict get $opts -cases] ,]
foreach cs $cases {
    if {![dict exists $CASES $cs]} { puts stderr "line_codes: unknown case $cs"; exit 2 }
    set P [dict get $CASES $cs]
    set d [file join $dir $cs]
    circuit::prepare $d $ctx
    if {[catch {tb_words $d $P} r]} { puts stderr "line_codes: $cs: the codes' testbench: $r"; exit 1 }
    lassign $r start words
    set t "* line codes changed in flight: $cs, P = $P <-> [expr {$P + 1}], codes from rtl/tadlo_codes.sv\n.include header.spice\n.include cells.spice\n"
    append t ".options method=gear klu rshunt=1e12\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
    append t "VIN src 0 PULSE(0 {vdd} [format %.6e $t0] 15p 15p [format %.6e [expr {$T / 2 - 15e-12}]] [format %.6e $T])\n"
    append t "RIN src drv_in 100\nXD VSS VDD drv_in in_b INVx1_ASAP7_75t_L\n"
    # each pin's bits: the starting code, then one a run edge
    set pinbits [dict create]
    foreach k [circuit::code_pins _] b [concat {*}$start] { dict set pinbits $k [list $b] }
    foreach wd $words {
        foreach k [circuit::code_pins _] b [concat [lindex $wd 0] [lindex $wd 1]] { dict lappend pinbits $k $b }
    }
    # the edges at which some pin changes, and which pins
    set chs {}
    set prev [concat {*}$start]
    foreach wd $words e $edges {
        set cur [concat [lindex $wd 0] [lindex $wd 1]]
        set sw {}
        foreach k [circuit::code_pins _] a $prev b $cur { if {$a != $b} { lappend sw $k } }
        lassign $e te dp k h
        set what "step $k [expr {$dp ? {up} : {down}}], phase [expr {$k / 2}], [expr {$h ? {second} : {first}}] CLK8 edge, due [lindex $wd 2]"
        if {[llength $sw]} {
            lappend chs $te
            puts "line_codes: $cs: [format %.6f [expr {$te * 1e9}]] ns, $what: [join $sw { }]"
        } else {
            puts "line_codes: $cs: [format %.6f [expr {$te * 1e9}]] ns, $what: no pin changes"
        }
        set prev $cur
    }
    dict set case_changes $cs $chs
    set pins {}
    set moved {}
    foreach k [circuit::code_pins _] {
        set bits [dict get $pinbits $k]
        # the source's level is the pin's complement (the kit inverter turns it over)
        set b0 [lindex $bits 0]
        if {[llength [lsort -unique $bits]] == 1} {
            append t "V$k s$k 0 [expr {$b0 ? 0 : "{vdd}"}]\n"
        } else {
            lappend moved $k
            set lv [expr {$b0 ? 0 : $vdd}]
            set pwl [list 0 $lv]
            foreach e $edges b [lrange $bits 1 end] {
                set nx [expr {$b ? 0 : $vdd}]
                if {$nx != $lv} {
                    set tc [lindex $e 0]
                    lappend pwl [format %.6e [expr {$tc - $TR / 2}]] $lv [format %.6e [expr {$tc + $TR / 2}]] $nx
                    set lv $nx
                }
            }
            append t "V$k s$k 0 PWL([join $pwl { }])\n"
        }
        append t "XI$k VSS VDD s$k $k INVx1_ASAP7_75t_L\n"
        lappend pins $k
    }
    puts "line_codes: $cs: P = $P <-> [expr {$P + 1}], pins that change: [join $moved { }], [llength $chs] changes"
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
set bad 0
foreach cs $cases d $dirs {
    set chs [join [lmap x [dict get $case_changes $cs] {format %.6f [expr {$x * 1e9}]}] ,]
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
