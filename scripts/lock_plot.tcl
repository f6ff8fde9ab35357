# lock_plot.tcl -- the last step of `make loop`: find the closed run of bench loop at one
# corner under a signoff output folder and draw its lock transient.
#
#   tclsh scripts/lock_plot.tcl -from DIR -corner C -commit COMMIT -out PNG
#
# DIR is the folder that signoff wrote: build/signoff/tadlo.sim.loop for `signoff sim
# signoff/tadlo.toml loop` (make loop), build/signoff/tadlo for `signoff run`. Both hold the
# bench's run folder at DIR/spec/loop/CORNER, and the closed run in its closed/ (waves.txt,
# codes.txt, window.txt: benches/loop.tcl). COMMIT is the commit the run was made on, for the
# plot's title (scripts/plot_lock.py). A folder or file that is missing is an error (exit 1).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
set opts [dict create -from "" -corner "" -commit "" -out ""]
if {[llength $argv] % 2} { puts stderr "lock_plot: options come in pairs"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "lock_plot: unknown option $k"; exit 2 }
    dict set opts $k $v
}
dict for {k v} $opts { if {$v eq ""} { puts stderr "lock_plot: $k is needed"; exit 2 } }
set corner [dict get $opts -corner]
set run [file join [dict get $opts -from] spec loop $corner closed]
foreach f {waves.txt codes.txt window.txt} {
    if {![file isfile [file join $run $f]]} {
        puts stderr "lock_plot: no closed run of bench loop at $corner: [file join $run $f] is missing"
        exit 1
    }
}
set out [dict get $opts -out]
file mkdir [file dirname $out]
if {[catch {exec python3 scripts/plot_lock.py $run $out [dict get $opts -commit] >@ stdout 2>@ stderr}]} {
    puts stderr "lock_plot: the plot of $run failed"; exit 1
}
