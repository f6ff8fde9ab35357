# pathdeck.tcl -- the clock path at fixed codes: a deck of the whole analog top
# (spice/tadlo.spice, or its copy with mismatched lines from tadlo.lineskew), open loop, for
# bench line's skew runs and the alternation runs (benches/line.tcl).
#
# The top is driven and loaded as in the loop deck (benches/lib/loopdeck.tcl): the input pins
# from complementary 4.8 GHz clocks of 20% duty with 15 ps linear edges (12 ps from 10 to
# 90%, as the loop's) through 100 ohm each into the stated pin load (circuit::CPIN); the
# power-on reset through two kit inverters; both lines' codes held by DC sources through kit
# inverters (the logic's bridges drive the pins through one kit inverter each); PRE held high,
# INT and CMP low (the duty detector precharging, its CK input on CKOUT); the logic's input
# gates on CLK8 and PD_LATE loaded by a flip-flop pin each and DD_HIGH likewise; the user's
# 20 fF on CKOUT. So each line is driven by div2's output with div4 (even) or its copy (odd)
# beside it, and loaded by the XOR's input and, for the even line, the replica's, as in the
# design; every other block is the nominal cell. As in the loop deck, the supplies ramp from
# 0 in 100 ps and the run starts from every node at 0 (uic): the whole top's operating point
# failed at ff here too (gmin and source stepping, 53 s; failure note "Loop bench: the
# operating point that would not converge"), where the loop's start from 0 has always run. The reset is released half an input period
# before the first input rising edge, at 1.5 periods; the first edge of E and of O is not
# a measured one (tadlo.lineskew measures the second of each sense, and checks it against
# the first). A 1 ps maximum step (delays are measured), Gear, KLU, rshunt 1 Tohm.

namespace eval pathdeck {
    variable FIN 4.8e9
    variable DUTY 0.20
    variable TRF 15e-12       ;# linear input edge, 0 to 100% (12 ps from 10 to 90%)
    variable RSRC 100
}

# The input period (s) and the time of the first input rising crossing (s).
proc pathdeck::period {} { variable FIN; return [expr {1.0 / $FIN}] }
proc pathdeck::t_first {} { return [expr {2 * [period]}] }

# The deck's text. PE, PO: the lines' positions; tstop (s); top: tadlo or a copy's name;
# extra: more .include lines (the copy's file); save: the vectors wrdata writes to waves.txt.
proc pathdeck::deck {title PE PO tstop {top tadlo} {extra ""}} {
    variable DUTY
    variable TRF
    variable RSRC
    set T [period]
    set d "* $title\n.include header.spice\n.include cells.spice\n$extra"
    append d ".options method=gear klu rshunt=1e12\n"
    append d "VDDA VDDA 0 PWL(0 0 100p {vdd})\nVDDL VDDL 0 PWL(0 0 100p {vdd})\nVSS VSS 0 0\n"
    # CKP rises through mid-swing at t_first (the ramp's middle), high for DUTY of the period.
    set td [expr {[t_first] - $TRF / 2}]
    set pw [expr {$DUTY * $T - $TRF}]
    append d [format "VCKP ckp_src 0 PULSE(0 {vdd} %.6e %.6e %.6e %.6e %.6e)\n" $td $TRF $TRF $pw $T]
    append d [format "BCKN ckn_src 0 V = {vdd} * min(time / 100p, 1) - v(ckp_src)\n"]
    append d "RCKP ckp_src CKP $RSRC\nRCKN ckn_src CKN $RSRC\n"
    append d "CPINP CKP 0 $circuit::CPIN\nCPINN CKN 0 $circuit::CPIN\n"
    # Reset low from the start, released half a period before the first input edge.
    set trel [expr {[t_first] - $T / 2}]
    append d [format "VRST rst_src 0 PWL(0 0 %.6e 0 %.6e {vdd})\n" $trel [expr {$trel + 20e-12}]]
    append d "XR1 VSS VDDL rst_src rst_b INVx1_ASAP7_75t_L\nXR2 VSS VDDL rst_b RSTB INVx1_ASAP7_75t_L\n"
    foreach {pin cpin} {CLK8 0.49f PD_LATE 0.59f DD_HIGH 0.59f} {
        append d "XL$pin VSS VDDL $pin nc_$pin INVx1_ASAP7_75t_L\nCL$pin nc_$pin VSS $cpin\n"
    }
    # Codes and PRE/INT/CMP: each pin from a DC source through a kit inverter.
    foreach {side P} [list E $PE O $PO] {
        set c [circuit::codes $P]
        append d [circuit::dc_drivers [circuit::code_pins $side] [concat [dict get $c C] [dict get $c F]] VDDL]
    }
    append d [circuit::dc_drivers {PRE INT CMP} {1 0 0} VDDL]
    append d "XDUT [circuit::top_pins] $top\n"
    append d "CLOAD CKOUT 0 20f\n"
    append d [format ".tran 1p %.6e 0 1p uic\n" $tstop]
    append d ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nrun\nrusage everything\n"
    append d "wrdata waves.txt v(CKP) v(CKN) v(xdut.ck) v(xdut.e) v(xdut.o) v(xdut.de) v(xdut.do) v(CKOUT) v(xdut.fb)\n"
    append d "echo bench-done\n.endc\n.end\n"
    return $d
}

# The run length (s) for n edges of E and O (the first input edge makes the first) through
# lines of delay up to dmax (s), with the arcs to CKOUT after them.
proc pathdeck::tstop {n dmax} {
    return [expr {[t_first] + ($n - 1) * [period] + 60e-12 + $dmax + 80e-12}]
}

# Writes the copy of the top with mismatched lines for a seed into folder d (lines.spice),
# from the netlist the run simulates; returns {top extra-include devices} or raises.
proc pathdeck::mismatched {ctx d seed} {
    set root $circuit::root
    if {[dict get $ctx mode] eq "signoff"} {
        set nl [list --netlist $::env(SIGNOFF_NETLIST)]
    } else {
        set nl [list --netlist [file join $root build netlist coarse.spice] --netlist [file join $root build netlist pmix.spice]]
    }
    set out [exec python3 -m tadlo.lineskew lines {*}$nl --line [file join $root spice line.spice] \
        --top [file join $root spice tadlo.spice] --seed $seed --out [file join $d lines.spice]]
    if {![regexp -line {^top = (\S+)} $out -> top] || ![regexp -line {^devices = (\d+)} $out -> n]} {
        error "pathdeck: unreadable answer from tadlo.lineskew lines: $out"
    }
    return [list $top ".include lines.spice\n" $n $out]
}
