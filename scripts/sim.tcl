# sim.tcl -- one bench at one corner, through `signoff sim` (make sim BENCH=... CORNER=...).
lassign $argv bench corner
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
exec signoff sim signoff/tadlo.toml $bench --corner $corner >@ stdout 2>@ stderr
