# test.tcl -- `make test`: the measurement code's tests, the logic's bench, then sign-off.
#
# Everything it runs was built from source by the make prerequisites (netlist, logic).
# The verdict is signoff's last line; only SIGNOFF PASS is signed off, and SIGNOFF OPEN
# means that all that failed is listed in signoff/pending.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PYTHONPATH) $root
set status 0

puts "== measurement code: pytest"
if {[catch {exec python3 -m pytest -q tests >@ stdout 2>@ stderr}]} { set status 1 }

puts "== bench line: its measurement procedures' own tests"
if {[catch {exec tclsh benches/line.tcl -selftest >@ stdout 2>@ stderr}]} { set status 1 }

puts "== logic: Icarus bench around a behavioural loop"
if {[catch {exec vvp -n build/logic/tb.vvp >@ stdout 2>@ stderr}]} { set status 1 }

puts "== signoff/pending: every row not met and every part not built, with its reason"
set fh [open signoff/pending r]; puts [read $fh]; close $fh

puts "== signoff run signoff/tadlo.toml"
if {[catch {exec signoff run signoff/tadlo.toml >@ stdout 2>@ stderr}]} { set status 1 }
exit $status
