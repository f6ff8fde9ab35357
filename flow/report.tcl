# report.tcl -- Tadlo's own report on the flow's final design, run by benches/flow.tcl as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk run RUN_SCRIPT=flow/report.tcl
# so that the flow's own variables (results, reports, Liberty lists, SDC) are set.
#
# It reads 6_final.odb and 6_final.spef with the project's SDC (the 5% derates included),
# loads the kit's three library corners (slow SS, fast FF and typical TT), and writes
# REPORTS_DIR/7_tadlo.rpt:
#   clock clk8 period_ps P
#   slack setup|hold slow|fast S        (ps, the worst path of each check at each corner)
#   power corner typical                (then OpenSTA's report_power at the typical corner)
# The flow itself reports power only at its CORNERS (slow, fast); the typical library
# corner is read here for the logic's power. Activity is OpenSTA's default (no vectors).

set results $::env(RESULTS_DIR)
set out [file join $::env(REPORTS_DIR) 7_tadlo.rpt]
file delete -force $out

read_db [file join $results 6_final.odb]
define_corners slow fast typical
foreach f $::env(SLOW_LIB_FILES) { read_liberty -corner slow $f }
foreach f $::env(FAST_LIB_FILES) { read_liberty -corner fast $f }
foreach f $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $f }
read_sdc $::env(SDC_FILE)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

set fh [open $out w]
puts $fh "# Tadlo flow report: 6_final.odb, 6_final.spef, $::env(SDC_FILE)"
foreach clk [get_clocks *] {
    puts $fh [format "clock %s period_ps %.4f" [get_name $clk] [get_property $clk period]]
}
foreach corner {slow fast} {
    puts $fh [format "slack setup %s %.4f" $corner [worst_slack -max -corner $corner]]
    puts $fh [format "slack hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
puts $fh "power corner typical"
close $fh
report_power -corner typical >> $out
puts "report.tcl: wrote $out"
