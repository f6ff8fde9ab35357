# logic.tcl -- build the controller for ngspice's d_cosim and run its Icarus bench.
#
# build/logic/tadlo_cosim.vvp is the wrapper with no preset (the loop bench compiles its
# own copy with the preset of its run). The bench's last line is 'failures = N'.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/logic
set rtl [lsort [glob rtl/*.sv]]
exec iverilog -g2012 -s tadlo_cosim -o build/logic/tadlo_cosim.vvp {*}$rtl >@ stdout 2>@ stderr
puts "logic: build/logic/tadlo_cosim.vvp"
exec iverilog -g2012 -o build/logic/tb.vvp {*}$rtl tb/tb_tadlo_ctrl.sv >@ stdout 2>@ stderr
puts "logic: build/logic/tb.vvp"
