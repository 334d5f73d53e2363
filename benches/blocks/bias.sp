bias block testbench
* Needs "set ngbehavior=hsa" in .spiceinit, like every deck on the kit models. Run from the project root.

* CORNER (tt 1.8 V 27 C nom, ss 1.71 V 85 C high, ff 1.89 V -40 C low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vsup=1.8 tcorner=27

.include build/netlist/bias.spice
.include build/netlist/lpf.spice

* Icp*R at the typical corner, from this deck
.param ir_typical=0.5035
.csparam vsup=vsup tcorner=tcorner ir_typical=ir_typical

* The control section repeats these times, because alterparam does not reach it.
.param tramp=100n ripple=0 ten=13u enlow=0 tpre=5u vstart=0 vhold=0

* SUPPLY
Vramp VDD vrip dc {vsup} pwl(0 {vstart*vsup} {tramp} {vsup})
Vrip vrip 0 dc 0 sin(0 {ripple} 10meg)
Vbias VDD vdd_bias 0

* DUT
Xbias vdd_bias 0 en icp vtail vvar1 vvar2 vvar3 vpreset bias
Ven en_drive 0 dc {vsup} pwl(0 {enlow*vsup} {ten} {enlow*vsup} {ten+100p} {vsup})
Ren en_drive en 1k

* PUMP DIODE
Vpump VDD pump_src 0
Xpump icp icp pump_src pump_src sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10

* VCO TAIL
Vtank tank 0 1.3
Vtail VDD tail_src 0
Xtail tank vtail tail_src tail_src sky130_fd_pr__pfet_01v8 L=1 W=800 nf=160

* VARACTOR BIAS RESISTORS
Xv1 vvar1 g1 0 sky130_fd_pr__res_high_po_0p35 L=15
Xv2 vvar2 g2 0 sky130_fd_pr__res_high_po_0p35 L=15
Xv3 vvar3 g3 0 sky130_fd_pr__res_high_po_0p35 L=15
Cg1 g1 0 1p
Cg2 g2 0 1p
Cg3 g3 0 1p

* PRESET SWITCH
* vctrl is held at vhold until the switch closes into the loop filter.
.model switch sw vt=0.9 vh=0.1 ron=3k roff=1e12
Vpre pre_ctl 0 pwl(0 0 {tpre} 0 {tpre+1n} 1.8)
Vhold_ctl hold_ctl 0 pwl(0 1.8 {tpre} 1.8 {tpre+1n} 0)
Spre vpreset vctrl pre_ctl 0 switch
Shold vhold vctrl hold_ctl 0 switch
Vhold vhold 0 {vhold}
Xlpf vctrl 0 lpf

* REFERENCES
* filter resistor, two 9.5 um units as in lpf
Vrf rf_top 0 1
Xrf1 rf_top rf_mid 0 sky130_fd_pr__res_high_po_0p69 L=9.5
Xrf2 rf_mid 0 0 sky130_fd_pr__res_high_po_0p69 L=9.5
* varactor threshold, one native slice at 0.1 uA per square with its gate at the middle offset
Vknee knee_g 0 0.78
Iref knee_s 0 dc 16u
Xvt VDD knee_g knee_s 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=80 nf=16

.control
set num_threads=1
option temp=$&tcorner
set failed = 0

* OPERATING POINT
op
let icp_ua = 1e6*@m.xpump.msky130_fd_pr__pfet_01v8_lvt[id]
let r_filter = 1/(-i(Vrf))
let icp_r = icp_ua*1e-6*r_filter
let icp_r_rel = icp_r/ir_typical
let power_uw = 1e6*vsup*i(Vbias)
let tail_ma = 1e3*i(Vtail)
let vtail_v = v(vtail)
let vpreset_v = v(vpreset)
let vvar1_v = v(vvar1)
let vvar2_v = v(vvar2)
let vvar3_v = v(vvar3)
print icp_ua icp_r_rel power_uw tail_ma vtail_v vpreset_v vvar1_v vvar2_v vvar3_v

* TEMPERATURE ENDS
option temp=-40
op
let value = @m.xpump.msky130_fd_pr__pfet_01v8_lvt[id]/(-i(Vrf))
set cold_ir = "$&value"
set cold_v1 = "$&v(vvar1)"
set cold_v2 = "$&v(vvar2)"
set cold_v3 = "$&v(vvar3)"
set cold_knee = "$&v(knee_s)"
option temp=85
op
let hot_ir = @m.xpump.msky130_fd_pr__pfet_01v8_lvt[id]/(-i(Vrf))
let vt_drift_mv = 1e3*(v(knee_s) - $cold_knee)
let e1 = abs(1e3*($cold_v1 - v(vvar1)) - vt_drift_mv)
let e2 = abs(1e3*($cold_v2 - v(vvar2)) - vt_drift_mv)
let e3 = abs(1e3*($cold_v3 - v(vvar3)) - vt_drift_mv)
let knee_error_mv = max(e1, max(e2, e3))
let icp_r_cold_rel = $cold_ir/ir_typical
let icp_r_hot_rel = hot_ir/ir_typical
print vt_drift_mv knee_error_mv icp_r_cold_rel icp_r_hot_rel
option temp=$&tcorner

* FAST START, ENABLE AND PRESET FROM 0 V
* vco_en rises 13 us after the supply, as the sequencer enables the VCO only after the bias wait and the
* ILFD trim. The tail mirror's gate filter needs about 7 us from power-up to come within 1 %.
set tramp = 1e-7
set ten = 13e-6
set tpre = 5e-6
tran 1n 20u
let icp_end = -1e9
meas tran icp_end avg i(Vpump) from=19u to=20u
if icp_end < -1e8
  echo "icp_end failed"
  set failed = 1
end
set icp_final = "$&icp_end"
let start_level = 0.98*icp_end
let t_start = -1
meas tran t_start when i(Vpump)=start_level rise=1
let start_fast_us = 1e6*(t_start - $tramp)
if t_start < 0
  echo "start_fast_us failed"
  set failed = 1
end

let tail_end = -1e9
meas tran tail_end avg i(Vtail) from=19.5u to=20u
if tail_end < -1e8
  echo "tail_end failed"
  set failed = 1
end
let outside = abs(i(Vtail) - tail_end) gt 0.01*abs(tail_end)
let vtail_settle_ns = 1e9*(vecmax(time*outside*(time gt $ten)) - $ten)

let preset_end = -1e9
meas tran preset_end avg v(vctrl) from=19u to=20u
if preset_end < -1e8
  echo "preset_end failed"
  set failed = 1
end
let outside = abs(v(vctrl) - preset_end) gt 0.009
let preset_rise_us = 1e6*(vecmax(time*outside) - $tpre)
print start_fast_us vtail_settle_ns preset_rise_us

* SLOW START, PRESET FROM 1.4 V
alterparam tramp=50u
alterparam ten=1u
alterparam enlow=1
alterparam tpre=52u
alterparam vhold=1.4
reset
option temp=$&tcorner
set tramp = 5e-5
set tpre = 5.2e-5
tran 20n 66u
let icp_slow = -1e9
meas tran icp_slow avg i(Vpump) from=50u to=52u
if icp_slow < -1e8
  echo "icp_slow failed"
  set failed = 1
end
let start_slow_rel = icp_slow/$icp_final
let start_level = 0.98*icp_slow
let t_start = -1
meas tran t_start when i(Vpump)=start_level rise=1
let start_slow_vdd_v = vsup*t_start/$tramp
if t_start < 0
  echo "start_slow_vdd_v failed"
  set failed = 1
end

let preset_end = -1e9
meas tran preset_end avg v(vctrl) from=65u to=66u
if preset_end < -1e8
  echo "preset_end failed"
  set failed = 1
end
let outside = abs(v(vctrl) - preset_end) gt 0.009
let preset_fall_us = 1e6*(vecmax(time*outside) - $tpre)
print start_slow_rel start_slow_vdd_v preset_fall_us

* SUPPLY RIPPLE
alterparam vstart=1
alterparam ripple=9m
alterparam tpre=1
reset
option temp=$&tcorner
tran 50p 1.5u
linearize v(VDD) v(vtail) v(vvar1) v(vvar3) v(vpreset) i(Vtail) i(Vpump)
let window = time ge 0.5u
let count = mean(window)
let phase = 2*pi*10e6*time
let s = (v(VDD) - v(vtail))*window
let vtail_ripple_mv = 2e3*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/count
let s = i(Vtail)*window
let tail_ripple_pct = 200*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/mean(s)
let s = i(Vpump)*window
let icp_ripple_pct = 200*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/mean(s)
let s = v(vvar3)*window
let vvar_ripple_mv = 2e3*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/count
let s = v(vpreset)*window
let vpreset_ripple_mv = 2e3*sqrt(mean(s*sin(phase))^2 + mean(s*cos(phase))^2)/count
print vtail_ripple_mv tail_ripple_pct icp_ripple_pct vvar_ripple_mv vpreset_ripple_mv
echo "failed = $failed"
.endc
.end
