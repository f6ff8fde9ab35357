# loop.tcl -- `make loop`: the closed loop on transistors at one corner through
# `signoff sim`, its figures, and the lock-transient plot from that run's waveforms.
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
exec signoff sim signoff/tadlo.toml loop --corner $corner >@ stdout 2>@ stderr
set runs [glob -nocomplain -types d build/signoff/tadlo/spec/loop/$corner build/signoff/tadlo/sim/loop/$corner]
if {![llength $runs]} { puts stderr "loop: no run folder of bench loop at $corner"; exit 1 }
set run [lindex $runs 0]
file mkdir docs/plots
exec python3 scripts/plot_lock.py $run/closed docs/plots/lock_transient_$corner.png >@ stdout 2>@ stderr
