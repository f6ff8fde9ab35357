# plots.tcl -- `make plots`: the delay-per-code plot at tt from a fresh run of the line
# bench over a set of positions (every second coarse stage, and every fine step of one
# segment), and the lock-transient plot from the last `make loop` run at tt.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
file mkdir docs/plots
set pos {}
for {set p 0} {$p <= 352} {incr p 32} { lappend pos $p }
for {set p 130} {$p < 144} {incr p 4} { lappend pos $p }
lappend pos 368
exec tclsh benches/line.tcl -corner tt -dir build/run/plot_line_tt -positions [join $pos ,] -skew 0 >@ stdout 2>@ stderr
exec python3 scripts/plot_delay.py build/run/plot_line_tt docs/plots/delay_per_code_tt.png >@ stdout 2>@ stderr
set runs [glob -nocomplain -types d build/signoff/tadlo/spec/loop/tt build/signoff/tadlo/sim/loop/tt]
if {[llength $runs]} {
    exec python3 scripts/plot_lock.py [lindex $runs 0]/closed docs/plots/lock_transient_tt.png >@ stdout 2>@ stderr
} else {
    puts stderr "plots: no run of bench loop at tt; run `make loop` first"
    exit 1
}
