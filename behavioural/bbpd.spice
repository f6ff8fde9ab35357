* bbpd (behavioural): samples (INP > INN) at FB's rising edge; LATE held until the next.
.subckt bbpd INP INN FB LATE VDD VSS
Bd d VSS V = V(INP) - V(INN) + {vdd/2}
Aa [d FB] [dd dfb] bv_adc
Af dd dfb zero zero q qb pdff
.model pdff d_dff(clk_delay=20p set_delay=1p reset_delay=1p ic=0)
Vz zs VSS 0
Az [zs] [zero] bv_adc
Ao [q] [LATE] bv_dac
.ends bbpd
