Output buffer pair driving two sampling switches

* CORNER
* ss: section ss, .temp 85, vdd=1.71, vddc=1.45
* ff: section ff, .temp -40, vdd=1.89, vddc=1.6
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vddc=1.5
.param vdd_step=0 vddc_step=0
.param period=1.38889n
.csparam vdd={vdd} vddc={vddc} period={period}

.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/ilfd.spice
.include ../../build/netlist/ilfd_dac.spice
.include ../../build/netlist/tapbuf.spice
.include ../../build/netlist/tspc_div2.spice

* SUPPLIES
* Steps move the buffer supplies only. The ring keeps its own nominal vddc, so the sensitivities are the buffer's own.
vvdd vdd_buf 0 {vdd+vdd_step}
vvddc vddc_buf 0 {vddc+vddc_step}
vring vddc_ring 0 {vddc}

* RING
* The buffer sees the ring's own waveform. The ring is injection-locked by a VCO-like pair at the tank's swing
* and common mode from benches/ilfd.sp at tt (0.53 V a side around 0.62 V) behind 180 ohm, trimmed near 720 MHz.
* trim: tt 10, ss 12, ff 7
.param trim=10
.param t0={vddc*(trim - 2*floor(trim/2))} t1={vddc*(floor(trim/2) - 2*floor(trim/4))}
.param t2={vddc*(floor(trim/4) - 2*floor(trim/8))} t3={vddc*floor(trim/8)}
vt0 t0 0 {t0}
vt1 t1 0 {t1}
vt2 t2 0 {t2}
vt3 t3 0 {t3}
xdac vddc_ring 0 t0 t1 t2 t3 vbn vbp ilfd_dac
vinjp injp 0 sin(0.62 0.53 {2/period} 0 0 0)
vinjn injn 0 sin(0.62 0.53 {2/period} 0 0 180)
rinjp injp vco_p 180
rinjn injn vco_n 180
xilfd vddc_ring 0 vco_p vco_n vbp vbn inp q90 inn q270 ilfd
xtap0 vddc_ring 0 inp tap0 tapbuf
xtap90 vddc_ring 0 q90 tap90 tapbuf
xtap180 vddc_ring 0 inn tap180 tapbuf
xtap270 vddc_ring 0 q270 tap270 tapbuf
xdiv vddc_ring 0 tap0 div2 tspc_div2
.ic v(inp)=0 v(q90)=0 v(inn)=1.2 v(q270)=1.2

* BUFFERS AND SWITCH LOADS
* The second buffer is the load on q90 and q270.
xbuf vdd_buf vddc_buf 0 inp inn outp outn outbuf
xload vdd_buf vddc_buf 0 q90 q270 out90 out270 outbuf
cswitchp outp 0 200f
cswitchn outn 0 200f
cswitch90 out90 0 200f
cswitch270 out270 0 200f

.control
set num_threads=1

* LEVELS
* Kept as shell variables because vectors do not outlive their plot.
let value = vddc/2
set in_mid = $&value
let value = vdd/2
set out_mid = $&value
let value = 0.2*vdd
set out_low = $&value
let value = 0.8*vdd
set out_high = $&value
let value = 14*period
set t_lock = $&value
let value = 4*period
set t_window = $&value
set period = $&period

* LAST STAGE LEAKAGE
* The ring is unpowered, so every input is low, every last-stage gate sits at vddc, and VDD carries only
* the leakage of the last-stage PMOS of both buffers.
alter vring dc = 0
op
let idle_vdd_na = -0.5e9*i(vvdd)
print idle_vdd_na
alter vring dc = $&vddc

* RING DRIVE
* Windows open 50 ps before a rising edge of q0 (inp) once the ring has locked, and half a period later for inn.
tran 2p 28n
let t_edge = -1
meas tran t_edge when v(inp)=$in_mid rise=1 td=$t_lock
if t_edge < 0
  echo "error: q0 never rises after the lock time"
end
let value = t_edge - 50p
set t_p = $&value
let value = t_edge + 0.5*period - 50p
set t_n = $&value

let rise_p = -1
let rise_n = -1
let fall_p = -1
let fall_n = -1
meas tran rise_p trig v(outp) val=$out_low rise=1 td=$t_p targ v(outp) val=$out_high rise=1 td=$t_p
meas tran rise_n trig v(outn) val=$out_low rise=1 td=$t_n targ v(outn) val=$out_high rise=1 td=$t_n
meas tran fall_p trig v(outp) val=$out_high fall=1 td=$t_p targ v(outp) val=$out_low fall=1 td=$t_p
meas tran fall_n trig v(outn) val=$out_high fall=1 td=$t_n targ v(outn) val=$out_low fall=1 td=$t_n
let rise_ps = 1e12*rise_p
if rise_n > rise_p
  let rise_ps = 1e12*rise_n
end
let fall_ps = 1e12*fall_p
if fall_n > fall_p
  let fall_ps = 1e12*fall_n
end

let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(inp) val=$in_mid rise=1 td=$t_p targ v(outp) val=$out_mid rise=1 td=$t_p
meas tran delay_fall trig v(inp) val=$in_mid fall=1 td=$t_p targ v(outp) val=$out_mid fall=1 td=$t_p
let delay_ps = 0.5e12*(delay_rise + delay_fall)

let high_p = -1
let high_n = -1
meas tran high_p trig v(outp) val=$out_mid rise=1 td=$t_p targ v(outp) val=$out_mid fall=1 td=$t_p
meas tran high_n trig v(outn) val=$out_mid rise=1 td=$t_n targ v(outn) val=$out_mid fall=1 td=$t_n
let duty_error_pct = 100*abs(high_p/$period - 0.5)
if abs(high_n/$period - 0.5) > abs(high_p/$period - 0.5)
  let duty_error_pct = 100*abs(high_n/$period - 0.5)
end

let i_vdd = 0
let i_vddc = 0
meas tran i_vdd avg i(vvdd) from=$t_p to=$t_p+$t_window
meas tran i_vddc avg i(vvddc) from=$t_p to=$t_p+$t_window
let power_mw = -0.5e3*(vdd*i_vdd + vddc*i_vddc)

if rise_p < 0 | rise_n < 0 | fall_p < 0 | fall_n < 0 | delay_rise < 0 | delay_fall < 0 | high_p < 0 | high_n < 0
  echo "error: a nominal measurement failed"
else
  print rise_ps fall_ps delay_ps duty_error_pct power_mw
end

* RING DUTY
* High time of q0 at vddc/2, to tell the ring's share of the output duty error from the buffer's.
let high_ring = -1
meas tran high_ring trig v(inp) val=$in_mid rise=1 td=$t_p targ v(inp) val=$in_mid fall=1 td=$t_p
if high_ring < 0
  echo "error: the ring duty measurement failed"
else
  let ring_duty_pct = 100*high_ring/$period
  print ring_duty_pct
end

* SUPPLY STEPS
* Delay of each outp edge with VDD or vddc moved by 50 mV either way. The output level stays at nominal VDD/2,
* as a sampling switch turns at a fixed gate voltage. Rise and fall name the output edge.
set failed = 0
foreach supply vdd vddc
  foreach step 0.05 -0.05
    alterparam vdd_step = 0
    alterparam vddc_step = 0
    alterparam {$supply}_step = $step
    reset
    tran 2p 28n
    let delay_rise = -1
    let delay_fall = -1
    meas tran delay_rise trig v(inp) val=$in_mid rise=1 td=$t_p targ v(outp) val=$out_mid rise=1 td=$t_p
    meas tran delay_fall trig v(inp) val=$in_mid fall=1 td=$t_p targ v(outp) val=$out_mid fall=1 td=$t_p
    if delay_rise < 0 | delay_fall < 0
      set failed = 1
    end
    set rise_{$supply}_{$step} = $&delay_rise
    set fall_{$supply}_{$step} = $&delay_fall
  end
end

let delay_vdd_rise_ps_per_v = 1e12*($rise_vdd_0.05 - $rise_vdd_-0.05)/0.1
let delay_vdd_fall_ps_per_v = 1e12*($fall_vdd_0.05 - $fall_vdd_-0.05)/0.1
let delay_vddc_rise_ps_per_v = 1e12*($rise_vddc_0.05 - $rise_vddc_-0.05)/0.1
let delay_vddc_fall_ps_per_v = 1e12*($fall_vddc_0.05 - $fall_vddc_-0.05)/0.1
if $failed = 1
  echo "error: a supply-step measurement failed"
else
  print delay_vdd_rise_ps_per_v delay_vdd_fall_ps_per_v delay_vddc_rise_ps_per_v delay_vddc_fall_ps_per_v
end
.endc
.end
