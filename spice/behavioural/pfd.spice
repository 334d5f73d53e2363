* Behavioural tri-state PFD with a 200 ps reset delay, held in reset while loop_en is low
.model bhv_or_clear d_or(rise_delay=5p fall_delay=5p)
.subckt pfd VDD VSS ref fb loop_en up upb dn dnb
Ain [ref fb loop_en] [refd fbd enabled] bhv_adc_18
Ahigh high bhv_one
Alow low bhv_zero
Aup high refd low reset upd upbd bhv_dff
Adn high fbd low reset dnd dnbd bhv_dff
Aboth [upd dnd] both bhv_and_reset
Adisabled enabled disabled bhv_inv
Aclear [both disabled] reset bhv_or_clear
Aout [upd upbd dnd dnbd] [up upb dn dnb] bhv_dac_18
.ends
