small block testbench
* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vsup=1.8 tcorner=27
.param vddc=1.5 vdd_step=0
.include ../../build/netlist/bias.spice
Vdd VDD 0 {vsup}
.end
