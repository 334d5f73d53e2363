vddc block testbench
* Needs "set ngbehavior=hsa" in .spiceinit, like every deck on the kit models.

* CORNER (tt 1.8 V 27 C nom, ss 1.71 V 85 C high, ff 1.89 V -40 C low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vsup=1.8 tcorner=27

.include build/netlist/vddc.spice
.csparam vsup=vsup tcorner=tcorner

.param tramp=100n ripple=0 vstart=0

* SUPPLY
Vramp VDD vrip dc {vsup} pwl(0 {vstart*vsup} {tramp} {vsup})
Vrip vrip 0 dc 0 sin(0 {ripple} 10meg)

* DUT
Xdut VDD 0 vddc vddc

* LOAD
* 6 mA mean as a resistor, plus a 720 MHz square of +-3 mA from the switching blocks
Rload vddc 0 250
Iswitch vddc 0 dc 0 pulse(-3m 3m 0 50p 50p 644p 1.3889n)

.control
set num_threads=1
option temp=$&tcorner
set failed = 0

* OPERATING POINT
op
let vddc_dc_v = v(vddc)
let gate_drop_mv = 1e3*(v(VDD) - v(xdut.vg))
let vds = @m.xdut.xmfollow.msky130_fd_pr__nfet_03v3_nvt[vds]
let vdsat = @m.xdut.xmfollow.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let sat_margin_mv = 1e3*(vds - vdsat)
print vddc_dc_v gate_drop_mv sat_margin_mv

* START
tran 1n 8u
let vddc_end = -1
meas tran vddc_end avg v(vddc) from=7u to=8u
if vddc_end < 0
  echo "vddc_end failed"
  set failed = 1
end
let outside = abs(v(vddc) - vddc_end) gt 0.01*vddc_end
let vddc_settle_us = 1e6*(vecmax(time*outside) - 100n)
print vddc_settle_us

* SUPPLY RIPPLE
alterparam vstart=1
alterparam ripple=9m
reset
option temp=$&tcorner
tran 10p 2u
let ripple720_mv = -1
meas tran ripple720_mv pp v(vddc) from=1.9972u to=2u
if ripple720_mv < 0
  echo "ripple720_mv failed"
  set failed = 1
end
let ripple720_mv = 1e3*ripple720_mv
print ripple720_mv
linearize v(VDD) v(vddc)
let window = time ge 1u
let count = mean(window)
let phase = 2*pi*10e6*time
let s = v(vddc)*window
let rail = 2*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/count
let vddc_v = mean(s)/count
let s = v(VDD)*window
let supply = 2*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/count
let rejection_db = 20*log10(supply/rail)
print vddc_v rejection_db
echo "failed = $failed"
.endc
.end
