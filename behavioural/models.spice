* Common XSPICE models of the behavioural views (delays set; XSPICE's defaults are 1 ns).
.model bv_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model bv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16 t_rise=6p t_fall=6p)
.model bv_buf d_buffer(rise_delay=1p fall_delay=1p input_load=1e-16)
.model bv_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-16)
