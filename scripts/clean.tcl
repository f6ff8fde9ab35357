# clean.tcl -- remove the build folder (netlists, logic, runs, signoff's reports).
set root [file normalize [file join [file dirname [info script]] ..]]
file delete -force [file join $root build]
