* rcv (behavioural): differential comparator, 12 ps.
.subckt rcv INP INN OUT VDD VSS
Bd d VSS V = V(INP) - V(INN) + {vdd/2}
Aa [d] [dd] bv_adc
Ab dd ddl rcvdel
.model rcvdel d_buffer(rise_delay=6p fall_delay=6p input_load=1e-16)
Ao [ddl] [OUT] bv_dac
.ends rcv
