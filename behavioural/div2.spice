* div2 (behavioural): toggle flip-flop on CK's rising edge, 15 ps; RSTB low: E = 0, O = 1.
.subckt div2 CK RSTB E O VDD VSS
Aa [CK RSTB] [dck drstb] bv_adc
Ai drstb rst bv_inv
Vz zs VSS 0
Az [zs] [zero] bv_adc
Aone zero one bv_inv
At one dck zero rst q qb div2ff
.model div2ff d_tff(clk_delay=9p set_delay=1p reset_delay=1p ic=0)
Ao [q qb] [E O] bv_dac
.ends div2
