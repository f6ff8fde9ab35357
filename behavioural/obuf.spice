* obuf (behavioural): inverting, 8 ps, into whatever load.
.subckt obuf A Y VDD VSS
Aa [A] [da] bv_adc
Ai da dy obufm
.model obufm d_inverter(rise_delay=2p fall_delay=2p input_load=1e-16)
Ao [dy] [Y] bv_dac
.ends obuf
