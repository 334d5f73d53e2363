* Behavioural tri-state PFD with a 200 ps reset delay
.subckt pfd VDD VSS ref fb up upb dn dnb
Ain [ref fb] [refd fbd] bhv_adc_18
Ahigh high bhv_one
Alow low bhv_zero
Aup high refd low reset upd upbd bhv_dff
Adn high fbd low reset dnd dnbd bhv_dff
Areset [upd dnd] reset bhv_and_reset
Aout [upd upbd dnd dnbd] [up upb dn dnb] bhv_dac_18
.ends
