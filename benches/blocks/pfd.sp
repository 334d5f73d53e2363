pfd design bench: reset hold, reset pulse, output skew, phase to pump current, filter slope
* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vdd=1.8
.temp 27
* ss: section ss, res_high and cap_high, vdd=1.71, 85 C. ff: section ff, res_low and cap_low, vdd=1.89, -40 C.

.include ../../build/netlist/pfd.spice
.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vddp VDDP 0 {vdd}
Ibias icp 0 50u
Vpre vpreset 0 0.9
Ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
.csparam vsup={vdd}
Ren en_src loop_en 1k

* CLOCKS
* ref is a 1.8 V clock, fb a 1.5 V clock from the vddc domain, both with 100 ps edges.
.param period=22.222n
Vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 11n {period})
Vfb fb_src 0 pulse(0 1.5 5n 100p 100p 11n {period})
Rref ref_src ref 200
Rfb fb_src fb 200

* PFD INTO THE PUMP AND FILTER
* Rhold ties vctrl to 0.9 V for the transfer, and is opened to 100 Mohm for the filter slope.
* Cvaractor stands for the VCO varactor, the rest of the 1.8 pF C2.
X1 VDDP 0 ref fb loop_en up upb dn dnb pfd
X2 VDD 0 up upb dn dnb VDD icp vpreset vctrl cp
X3 vctrl 0 lpf
Cvaractor vctrl 0 1p
Vc vhold 0 0.9
Rhold vhold vctrl 1m

* FILTER CAPACITANCE
Vcap cap_node 0 dc 0.9 ac 1
X4 cap_node 0 lpf

.control
set num_threads=1

* held in reset while loop_en is low, with fb first so that a free PFD would raise dn
alter @Vfb[pulse] = [ 0 1.5 3n 100p 100p 11n 22.222n ]
alter @Ven[pwl] = [ 0 0 100n 0 ]
tran 10p 30n
let uphigh = -1
let dnhigh = -1
meas tran uphigh max v(up) from=1n to=30n
meas tran dnhigh max v(dn) from=1n to=30n
if uphigh < 0 | dnhigh < 0
  echo "failed: reset hold"
  quit 1
end
let held_output_v = max(uphigh, dnhigh)
print held_output_v
alter @Vfb[pulse] = [ 0 1.5 5n 100p 100p 11n 22.222n ]
alter @Ven[pwl] = [ 0 0 2n 0 2.1n $&vsup ]

* overlap and skew at zero phase error, second cycle
tran 10p 50n
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let ipfd = 1
meas tran t1 when v(up)=0.9 rise=1 td=25n
meas tran t2 when v(up)=0.9 fall=1 td=25n
meas tran t3 when v(upb)=0.9 fall=1 td=25n
meas tran t4 when v(dnb)=0.9 fall=1 td=25n
meas tran t5 when v(dn)=0.9 rise=1 td=25n
let vsup = -1
meas tran ipfd avg i(Vddp) from=27.222n to=49.444n
meas tran vsup avg v(VDDP) from=27.222n to=49.444n
if t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0 | t5 < 0 | ipfd > 0 | vsup < 0
  echo "failed: pfd edges"
  quit 1
end
let reset_pulse_ps = (t2 - t1) * 1e12
let up_skew_ps = (t3 - t1) * 1e12
let dn_skew_ps = (t4 - t5) * 1e12
let pfd_power_mw = -ipfd * vsup * 1e3
print reset_pulse_ps
print up_skew_ps
print dn_skew_ps
print pfd_power_mw

* transfer: fb delayed by the phase error, charge into vctrl over the second cycle
* The two ends come first and set the chord that the other points are held to.
* A 5 ps step keeps the integration error near 1 fC, well below the 10 fC of a 20 ps error.
set k = 0
set worst = 0
foreach phase -1000p 1000p -200p -100p -50p -20p 0 20p 50p 100p 200p
  let td = 5n + $phase
  alter @Vfb[pulse] = [ 0 1.5 $&td 100p 100p 11n 22.222n ]
  tran 5p 47n
  let q = 1
  let valid = -1
  meas tran q integ i(Vc) from=24n to=46.222n
  meas tran valid when v(dn)=0.9 rise=1 td=25n
  if valid < 0 | q > 0.5
    echo "failed: transfer at $phase"
    quit 1
  end
  let iavg = q / 22.222n * 1e6
  echo "phase $phase: $&iavg uA"
  if $k = 0
    set low = "$&iavg"
  end
  if $k = 1
    let gain = (iavg - $low) / 2
    let middle = (iavg + $low) / 2
    set gain = "$&gain"
    set middle = "$&middle"
  end
  if $k > 1
    let error = abs(iavg - $middle - $gain * $phase * 1e9)
    if error > $worst
      set worst = "$&error"
    end
  end
  if $k = 6
    set zero = "$&iavg"
  end
  if $k = 5
    set minus = "$&iavg"
  end
  if $k = 7
    set plus = "$&iavg"
  end
  if $k = 10
    set late = "$&iavg"
  end
  let next = $k + 1
  set k = "$&next"
end
let gain_large_ua_per_ns = $gain
let gain_small_ua_per_ns = ($plus - $minus) / 0.04
let gain_ratio = gain_small_ua_per_ns / gain_large_ua_per_ns
let offset_ua = $zero
let offset_ps = offset_ua / gain_large_ua_per_ns * 1000
let linearity_error_pct = $worst / gain_large_ua_per_ns * 100
print gain_large_ua_per_ns
print gain_small_ua_per_ns
print gain_ratio
print offset_ua
print offset_ps
print linearity_error_pct

* filter slope with fb 200 ps late, sampled before each ref edge
ac lin 1 1k 1k
let c_lpf = abs(i(Vcap)) / (2 * pi * 1k)
set c_lpf = "$&c_lpf"
alter Rhold 100meg
alter @Vfb[pulse] = [ 0 1.5 5.2n 100p 100p 11n 22.222n ]
tran 20p 290n
let v2 = -1
let v12 = -1
meas tran v2 find v(vctrl) at=48.444n
meas tran v12 find v(vctrl) at=270.666n
if v2 < 0 | v12 < 0
  echo "failed: filter slope"
  quit 1
end
let filter_pf = $c_lpf * 1e12
let slope_v_per_us = (v12 - v2) / 222.22n * 1e-6
let slope_ratio = (v12 - v2) * ($c_lpf + 1p) / ($late * 1e-6 * 222.22n)
let slope_vs_ideal = (v12 - v2) * ($c_lpf + 1p) / (500u * 200p / 22.222n * 222.22n)
print filter_pf
print slope_v_per_us
print slope_ratio
print slope_vs_ideal
.endc
.end
