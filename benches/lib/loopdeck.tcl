# loopdeck.tcl -- the pieces of the loop bench's transistor decks (benches/loop.tcl and the
# calibration of benches/lib/calib.tcl): the input source, the common part of every deck
# (supplies, input pins, power-on reset, the logic's input gates, the user's 20 fF), the
# logic's output pins as the d_cosim wrapper packs them, static codes through kit
# inverters, and running a set of decks. They read the bench's settings as globals
# (T DUTY TEDGE STEP RSRC RESET_CYCLES STEPS METHOD vdd, and RAMP where it is set), which
# benches/loop.tcl sets before it sources this file.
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
    set r [ramp_text]
    if {$r ne "100p"} {
        # A slower supply ramp (loop.tcl -ramp-ns, by hand): the pins' swing ramps with it.
        set vp "min(time / $r, 1) * $vp"
    }
    set d "BCKP ckp_src 0 V = $vp\n"
    append d "BCKN ckn_src 0 V = {vdd} * min(time / $r, 1) - $vp\n"
    return $d
}

# The supplies' ramp at power-up as deck text: 100p, or RAMP (s) where the bench set another.
proc ramp_text {} {
    if {![info exists ::RAMP] || abs($::RAMP - 100e-12) < 1e-15} { return 100p }
    return [format %.6e $::RAMP]
}

# top: the subcircuit of the device under test; by default the analog top, tadlo, or its
# copy with mismatched lines when the bench set LINE_TOP and LINE_INCLUDE (loop.tcl
# -line-seed, by hand only).
proc common_deck {title t_step {top ""}} {
    global RSRC T RESET_CYCLES vdd METHOD
    set d "* $title\n.include header.spice\n.include cells.spice\n"
    if {$top eq ""} {
        set top tadlo
        if {[info exists ::LINE_TOP]} {
            set top $::LINE_TOP
            append d ".include $::LINE_INCLUDE\n"
        }
    }
    # Integration METHOD (benches/loop.tcl says which, and why) at STEPS a cycle.
    # KLU: the sparse solver that served 1,500 transistors and the kit cells' parasitics
    # 1.5 times faster in transient and 5 times faster at the operating point here.
    # rshunt: 1 Tohm from every node to ground, for the inner nodes of series stacks, which
    # hold no charge of their own when both of their devices are off (the kit's model
    # cards carry no fringe or overlap capacitance); it draws under 1 pA at 0.7 V.
    append d ".options method=$METHOD klu rshunt=1e12\n"
    # Power-up: the supplies ramp from 0 in 100 ps (RAMP where loop.tcl -ramp-ns set another)
    # and the run starts from all nodes at 0 (uic), as a chip starts; the reset below holds
    # the dividers, the controller and the duty detector's hold latch.
    set r [ramp_text]
    append d "VDDA VDDA 0 PWL(0 0 $r {vdd})\nVDDL VDDL 0 PWL(0 0 $r {vdd})\nVSS VSS 0 0\n"
    append d [input_src $t_step]
    append d "RCKP ckp_src CKP $RSRC\nRCKN ckn_src CKN $RSRC\n"
    # The stated load on each input pin (circuit::CPIN: the wiring from the PHY's clock
    # receiver): with RSRC it sets the pins' time constant at 2 ps, so that the phase
    # detector's kickback lands on a real node (docs/failures/loop-ff-timestep-bbpd.md).
    append d "CPINP CKP 0 $circuit::CPIN\nCPINN CKN 0 $circuit::CPIN\n"
    # Power-on reset: low for RESET_CYCLES input cycles, through two kit inverters.
    set trel [expr {$RESET_CYCLES * $T + 0.5 * $T}]
    append d "VRST rst_src 0 PWL(0 0 [format %.6e $trel] 0 [format %.6e [expr {$trel + 20e-12}]] {vdd})\n"
    append d "XR1 VSS VDDL rst_src rst_b INVx1_ASAP7_75t_L\nXR2 VSS VDDL rst_b RSTB INVx1_ASAP7_75t_L\n"
    # The logic's inputs are kit inverters' gates (the duty detector's only where it is).
    # Each gate's output is loaded as the logic loads it, by one flip-flop pin of the kit's
    # DFFHQNx1_ASAP7_75t_L (its Liberty at typical: clock pin 0.49 fF, D pin 0.59 fF): left
    # unloaded, the output has almost no capacitance of its own (the model cards carry no
    # fringe or overlap capacitance) and the run at ff stopped at a CLK8 edge with "Timestep
    # too small" (docs/failures/loop-ff-stair-unloaded-gate.md).
    foreach {pin cpin} {CLK8 0.49f PD_LATE 0.59f DD_HIGH 0.59f} {
        if {$pin eq "DD_HIGH" && $top eq "tadlo_even"} continue
        append d "XL$pin VSS VDDL $pin nc_$pin INVx1_ASAP7_75t_L\n"
        append d "CL$pin nc_$pin VSS $cpin\n"
    }
    append d "XDUT [circuit::top_pins] $top\n"
    # The user's load on the output: 20 fF, the specification's, not the IP's (no cfac).
    append d "CLOAD CKOUT 0 20f\n"
    return $d
}

# The logic's outputs in dout's order (MSB first), as tadlo_cosim packs them (its NC, 28:
# the lines' taps, circuit::NC, must be as many).
proc logic_out_pins {} {
    set l {}
    foreach p {E O} {
        for {set k [expr {$circuit::NC - 1}]} {$k >= 0} {incr k -1} { lappend l C$p$k }
        for {set k 15} {$k >= 0} {incr k -1} { lappend l F$p$k }
    }
    return [concat $l {PRE INT CMP LOCKE LOCKO LOCK LOLE LOLO ERR}]
}

# The logic's outputs onto the analog pins, as every d_cosim instance of these decks drives
# them: a digital node d_PIN for each pin, a dac_bridge with its rise and fall set (10 ps)
# and a light input load, and one kit inverter from the bridge's output b_PIN to PIN (the
# logic's own inverted outputs thus reach the pins the right way up). Returns the deck text
# and, in the caller's variable named by dvar, the list of digital nodes in the pins' order.
proc logic_drivers {pins dvar} {
    upvar 1 $dvar dn
    set dn {}; set bn {}
    foreach p $pins { lappend dn d_$p; lappend bn b_$p }
    set d ".model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16 t_rise=10p t_fall=10p)\n"
    append d "Adac \[$dn\] \[$bn\] dacb\n"
    foreach p $pins { append d "XB$p VSS VDDL b_$p $p INVx1_ASAP7_75t_L\n" }
    return $d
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

# Runs the decks, at most $jobs at once; returns the folders whose runs failed. A run that
# stopped ("Timestep too small" or any abort) is a failure, never run again on another
# time grid: the bench says which run stopped and where its log is.
proc run_decks {dirs jobs} {
    set failed [circuit::run_all $dirs $jobs]
    foreach d $failed {
        set log [circuit::slurp $d/run.log]
        if {[regexp -line {^.*[Tt]imestep too small.*$} $log line]} {
            puts "loop: [file tail $d] stopped: [string trim $line] (log $d/run.log)"
        } else {
            puts "loop: [file tail $d] failed (log $d/run.log)"
        }
    }
    return $failed
}
