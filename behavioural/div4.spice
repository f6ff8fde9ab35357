* div4 (behavioural): two toggle flip-flops, Q = CK / 4; RSTB low: Q = 0.
* As in the transistor cell, the reset state is one the clock could have made: after RSTB
* rises, at any phase of CK, Q first rises on the second rising edge of CK (the first edge
* sets q1, the second clears it and toggles q2; read from the model, not simulated).
.subckt div4 CK RSTB Q VDD VSS
Aa [CK RSTB] [dck drstb] bv_adc
Ai drstb rst bv_inv
Vz zs VSS 0
Az [zs] [zero] bv_adc
Aone zero one bv_inv
At1 one dck zero rst q1 q1b div4ff
At2 one q1b zero rst q2 q2b div4ff
.model div4ff d_tff(clk_delay=10p set_delay=1p reset_delay=1p ic=0)
Ao [q2] [Q] bv_dac
.ends div4
