# Bench flow's report unparsed in a run folder outside the repository

**Seen.** In the clean-clone CI run of commit e03cc47, the faults check's entry for the
layout fault (tests/faults/flow_clock_slowest_rate.patch, row spec:flow_clock) ran bench flow
on the patched copy through the whole flow, and then tadlo.flowreport stopped on the final
DRC's line of 7_tadlo.rpt ("garbled drc line"): the row was an error there, not a failing
figure, so the fault was not caught. The same bench under `signoff sim` in a copy, with its
run folder inside that copy, had parsed and read clock_mhz 400.

**Cause.** flow/report.tcl writes each path of its report relative to the project's root, or
to the run folder (the flow's WORK_HOME) where that lies outside the root, as the faults
check's does. It wrote the second kind as `run folder PATH`, with a space, and the parser
takes a path as one token at the end of the line (the drc, check_setup, antenna and activity
vcd lines), so the first line to carry one failed.

**Fix.** The report writes `run_folder:PATH`, one token (commit 26b730b). The parser's tests
(tests/test_flowreport.py) read a report whose every path is in that form, run the report's
own rel_path under tclsh on a run folder outside a root, and hold the old two-token form to
an error on each line that carries a path. Bench flow on a patched copy of 26b730b whose run
folder lay outside the copy's root (tests/faults/README.md, flow_clock_slowest_rate) wrote
`run_folder:` paths, printed every figure and missed row flow_clock at 400 MHz.
