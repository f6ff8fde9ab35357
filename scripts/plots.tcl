# plots.tcl -- `make plots`: the delay-per-code plot at tt from a fresh run of the line
# bench over a set of positions (every second coarse stage, and every fine step of one
# segment), drawn into build/plots/delay_per_code_tt.png with the run folder and the commit
# in its title. The lock transient is `make loop`'s (build/plots/lock_transient_CORNER.png).
# Nothing here writes docs/plots: a figure goes there from `make docs-plots`, which names
# its run (scripts/docs_plots.tcl).
#
#   tclsh scripts/plots.tcl ?-dry-run 1 ?-dir DIR??
#
# -dry-run 1 (make plots DRY=1) runs no simulation and draws nothing: it writes the line
# bench's decks in dry run (into DIR, default build/run/plot_line_tt_dry, so that the run
# that docs-plots may read is left alone) and prints the plot command.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
set opts [dict create -dry-run 0 -dir ""]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "plots: unknown option $k"; exit 2 }
    dict set opts $k $v
}
if {[catch {exec git rev-parse --short HEAD} commit]} { puts stderr "plots: no git commit: $commit"; exit 1 }
if {[catch {exec git status --porcelain --untracked-files=no} dirty] || $dirty ne ""} { append commit " with uncommitted changes" }
file mkdir build/plots
set pos {}
# every second coarse tap, fine points inside one segment, and the top position (432)
for {set p 0} {$p <= 416} {incr p 32} { lappend pos $p }
for {set p 130} {$p < 144} {incr p 4} { lappend pos $p }
lappend pos 432
if {[dict get $opts -dry-run]} {
    set dir [expr {[dict get $opts -dir] ne "" ? [dict get $opts -dir] : "build/run/plot_line_tt_dry"}]
    if {[catch {exec tclsh benches/line.tcl -corner tt -dir $dir -positions [join $pos ,] -skew 0 -dry-run 1 >@ stdout 2>@ stderr}]} {
        puts stderr "plots: dry run: the line bench's decks could not be written"; exit 1
    }
    puts "plots: dry run: would run the line bench there (build/run/plot_line_tt), then\
        python3 scripts/plot_delay.py build/run/plot_line_tt build/plots/delay_per_code_tt.png '$commit'"
    exit 0
}
if {[catch {exec tclsh benches/line.tcl -corner tt -dir build/run/plot_line_tt -positions [join $pos ,] -skew 0 >@ stdout 2>@ stderr}]} {
    puts stderr "plots: the line bench's run failed (build/run/plot_line_tt)"; exit 1
}
if {[catch {exec python3 scripts/plot_delay.py build/run/plot_line_tt build/plots/delay_per_code_tt.png $commit >@ stdout 2>@ stderr}]} {
    exit 1
}
