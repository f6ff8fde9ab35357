# sim.tcl -- one bench at one corner, through `signoff sim` (make sim BENCH=... CORNER=...).
lassign $argv bench corner
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
# signoff sim holds the bench's output to its end: scripts/progress.tcl prints a progress line
# from the bench's run folder at least once a minute meanwhile; the exit status is signoff's.
source [file join $root scripts progress.tcl]
exit [progress::run build/signoff/tadlo.sim.$bench/spec/$bench "bench $bench at $corner" \
    [list signoff sim signoff/tadlo.toml $bench --corner $corner]]
