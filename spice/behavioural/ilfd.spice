* Behavioural ILFD: toggle on the rising input edge, quadrature from a flop on the falling edge
.subckt ilfd vddc VSS vco_p vco_n vbp vbn q0 q90 q180 q270
Bdiff diff VSS V = V(vco_p) - V(vco_n)
Aclk [diff] [clk] bhv_adc_mid
Aclkb clk clkb bhv_inv
Alow low bhv_zero
Ai iqb clk low low iq iqb bhv_dff
Aq iq clkb low low qq qqb bhv_dff
Aout [iq qq iqb qqb] [q0 q90 q180 q270] bhv_dac_15
Rbp vbp VSS 1meg
Rbn vbn VSS 1meg
.ends
