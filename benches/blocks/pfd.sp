pfd design bench: reset pulse, output skew, phase to pump current
* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vdd=1.8
.temp 27
* ss: section ss, res_high and cap_high, vdd=1.71, 85 C. ff: section ff, res_low and cap_low, vdd=1.89, -40 C.

.include /work/main/build/netlist/pfd.spice
.include /work/main/build/netlist/cp.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vddp VDDP 0 {vdd}
Ibias icp 0 50u
Vpre vpreset 0 0.9

* CLOCKS
* ref is a 1.8 V clock, fb a 1.5 V clock from the vddc domain, both with 100 ps edges.
.param period=22.222n
Vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 11n {period})
Vfb fb_src 0 pulse(0 1.5 5n 100p 100p 11n {period})
Rref ref_src ref 200
Rfb fb_src fb 200

* PFD INTO THE PUMP, VCTRL HELD
X1 VDDP 0 ref fb up upb dn dnb pfd
X2 VDD 0 up upb dn dnb VDD icp vpreset vctrl cp
Vc vctrl 0 0.9

.control
set num_threads=1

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
meas tran ipfd avg i(Vddp) from=27.222n to=49.444n
if t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0 | t5 < 0 | ipfd > 0
  echo "failed: pfd edges"
  quit 1
end
let reset_pulse_ps = (t2 - t1) * 1e12
let up_skew_ps = (t3 - t1) * 1e12
let dn_skew_ps = (t4 - t5) * 1e12
let pfd_power_mw = -ipfd * {vdd} * 1e3
print reset_pulse_ps
print up_skew_ps
print dn_skew_ps
print pfd_power_mw

* transfer: fb delayed by the phase error, charge into vctrl over the second cycle
set k = 0
foreach phase -1000p -500p -200p -100p -50p -20p 0 20p 50p 100p 200p 500p 1000p
  let td = 5n + $phase
  alter @Vfb[pulse] = [ 0 1.5 $&td 100p 100p 11n 22.222n ]
  tran 20p 50n
  let q = 0
  let valid = -1
  meas tran q integ i(Vc) from=24n to=46.222n
  meas tran valid when v(dn)=0.9 rise=1 td=25n
  if valid < 0
    echo "failed: transfer at $phase"
    quit 1
  end
  let iavg = q / 22.222n * 1e6
  set point$k = "$&iavg"
  echo "phase $phase: $&iavg uA"
  let next = $k + 1
  set k = "$&next"
end
let gain_large_ua_per_ns = ($point12 - $point0) / 2
let gain_small_ua_per_ns = ($point8 - $point4) / 0.1
let gain_ratio = gain_small_ua_per_ns / gain_large_ua_per_ns
let offset_ua = $point6
print gain_large_ua_per_ns
print gain_small_ua_per_ns
print gain_ratio
print offset_ua
.endc
.end
