# plots.tcl -- `make plots`: the delay-per-code plot at tt from a fresh run of the line
# bench over a set of positions (every second coarse stage, and every fine step of one
# segment), drawn into build/plots/delay_per_code_tt.png with the run folder and the commit
# in its title. The lock transient is `make loop`'s (build/plots/lock_transient_CORNER.png).
# Nothing here writes docs/plots: a figure goes there from `make docs-plots`, which names
# its run (scripts/docs_plots.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
if {[catch {exec git rev-parse --short HEAD} commit]} { puts stderr "plots: no git commit: $commit"; exit 1 }
if {[catch {exec git status --porcelain --untracked-files=no} dirty] || $dirty ne ""} { append commit " with uncommitted changes" }
file mkdir build/plots
set pos {}
for {set p 0} {$p <= 352} {incr p 32} { lappend pos $p }
for {set p 130} {$p < 144} {incr p 4} { lappend pos $p }
lappend pos 368
if {[catch {exec tclsh benches/line.tcl -corner tt -dir build/run/plot_line_tt -positions [join $pos ,] -skew 0 >@ stdout 2>@ stderr}]} {
    puts stderr "plots: the line bench's run failed (build/run/plot_line_tt)"; exit 1
}
if {[catch {exec python3 scripts/plot_delay.py build/run/plot_line_tt build/plots/delay_per_code_tt.png $commit >@ stdout 2>@ stderr}]} {
    exit 1
}
