* Behavioural divide-by-two
.subckt tspc_div2 vddc VSS clk q
Ain [clk] [clkd] bhv_adc_15
Alow low bhv_zero
Aff qb clkd low low qd qb bhv_dff
Aout [qd] [q] bhv_dac_15
.ends
