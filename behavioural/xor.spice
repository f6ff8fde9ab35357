* xor (behavioural): 8 ps.
.subckt xor A B Y VDD VSS
Aa [A B] [da db] bv_adc
Ax [da db] dy xorm
.model xorm d_xor(rise_delay=8p fall_delay=8p input_load=1e-16)
Ao [dy] [Y] bv_dac
.ends xor
