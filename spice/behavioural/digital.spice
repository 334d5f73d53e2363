* XSPICE models shared by the behavioural blocks. The default 1 ns delays are replaced by a few ps.
.model bhv_adc_mid adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model bhv_adc_15 adc_bridge(in_low=0.70 in_high=0.80 rise_delay=1p fall_delay=1p)
.model bhv_adc_18 adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bhv_dac_15 dac_bridge(out_low=0 out_high=1.5 out_undef=0.75 input_load=1e-15 t_rise=30p t_fall=30p)
.model bhv_dac_18 dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=30p t_fall=30p)
.model bhv_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bhv_and_reset d_and(rise_delay=200p fall_delay=5p)
.model bhv_one d_pullup(load=1e-15)
.model bhv_zero d_pulldown(load=1e-15)
