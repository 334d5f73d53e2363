Output buffer pair driving two sampling switches

* CORNER
* ss: section ss, .temp 85, vdd=1.71, vddc=1.45
* ff: section ff, .temp -40, vdd=1.89, vddc=1.6
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vddc=1.5
.param duty=0.5 vdd_step=0 vddc_step=0
.param period=1.38889n edge=120p
.csparam vdd={vdd} vddc={vddc} period={period}

.include ../../build/netlist/outbuf.spice

* SUPPLIES
* Steps move the buffer supplies only. The ring sources stay at nominal vddc, so the sensitivities are the buffer's own.
vvdd vdd_buf 0 {vdd+vdd_step}
vvddc vddc_buf 0 {vddc+vddc_step}

* RING NODES
* q0 and q180 of the ring as trapezoids behind 1 k. The q180 copy is q0 half a period later with the same duty.
vringp ringp 0 pulse(0 {vddc} {0.2*period} {edge} {edge} {duty*period-edge} {period})
vringn ringn 0 pulse(0 {vddc} {0.7*period} {edge} {edge} {duty*period-edge} {period})
rringp ringp inp 1k
rringn ringn inn 1k

* BUFFER AND SWITCH LOADS
xbuf vdd_buf vddc_buf 0 inp inn outp outn outbuf
cswitchp outp 0 200f
cswitchn outn 0 200f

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
let value = 6.2*period - 50p
set t_p = $&value
let value = 6.7*period - 50p
set t_n = $&value
let value = 4*period
set t_window = $&value
set period = $&period

* LAST STAGE LEAKAGE
* Both inputs start low, so both last-stage gates sit at vddc and VDD carries only the leakage of their PMOS.
op
let idle_vdd_na = -1e9*i(vvdd)
print idle_vdd_na

* NOMINAL, 50 % INPUT
tran 2p 12n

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
let power_mw = -1e3*(vdd*i_vdd + vddc*i_vddc)

* Charge drawn from the q0 source over its rising edge, wire estimate and Miller charge included.
let q_in = 0
meas tran q_in integ i(vringp) from=$t_p to=$t_p+0.45*$period
let input_cap_ff = -1e15*q_in/vddc

if rise_p < 0 | rise_n < 0 | fall_p < 0 | fall_n < 0 | delay_rise < 0 | delay_fall < 0 | high_p < 0 | high_n < 0
  echo "error: a nominal measurement failed"
else
  print rise_ps fall_ps delay_ps duty_error_pct power_mw input_cap_ff
end

* 47 % INPUT
alterparam duty = 0.47
reset
tran 2p 12n
let high_p = -1
let high_n = -1
meas tran high_p trig v(outp) val=$out_mid rise=1 td=$t_p targ v(outp) val=$out_mid fall=1 td=$t_p
meas tran high_n trig v(outn) val=$out_mid rise=1 td=$t_n targ v(outn) val=$out_mid fall=1 td=$t_n
let duty_error_47_pct = 100*abs(high_p/$period - 0.5)
if abs(high_n/$period - 0.5) > abs(high_p/$period - 0.5)
  let duty_error_47_pct = 100*abs(high_n/$period - 0.5)
end
if high_p < 0 | high_n < 0
  echo "error: a 47 % duty measurement failed"
else
  print duty_error_47_pct
end
alterparam duty = 0.5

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
    tran 2p 12n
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
