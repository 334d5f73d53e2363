cp design bench: UP and DN current and the dummy node over vctrl, preset, power, overlap charge
* Needs "set ngbehavior=hsa" in .spiceinit, like every deck on the kit models.
* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param vdd=1.8
.temp 27
* ss: section ss, res_high and cap_high, vdd=1.71, 85 C. ff: section ff, res_low and cap_low, vdd=1.89, -40 C.

.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice

* SUPPLY AND BIAS
Vdd VDD 0 {vdd}
Ibias icp 0 50u
Vpre vpreset_src 0 0.9
Rpre vpreset_src vpreset 2k

* SWITCH INPUTS
* Single-sided pulses of 5 ns for the current and the dummy node, then lock-like 200 ps overlaps every 22.2 ns for power.
.param tr=50p
Vup up_src 0 pwl(0 0 300n 0 {300n+tr} {vdd} 305n {vdd} {305n+tr} 0
+ 600n 0 {600n+tr} {vdd} 600.2n {vdd} {600.2n+tr} 0 622.2n 0 r=600n)
Vupb upb_src 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 305n 0 {305n+tr} {vdd}
+ 600n {vdd} {600n+tr} 0 600.2n 0 {600.2n+tr} {vdd} 622.2n {vdd} r=600n)
Vdn dn_src 0 pwl(0 0 400n 0 {400n+tr} {vdd} 405n {vdd} {405n+tr} 0
+ 600n 0 {600n+tr} {vdd} 600.2n {vdd} {600.2n+tr} 0 622.2n 0 r=600n)
Vdnb dnb_src 0 pwl(0 {vdd} 400n {vdd} {400n+tr} 0 405n 0 {405n+tr} {vdd}
+ 600n {vdd} {600n+tr} 0 600.2n 0 {600.2n+tr} {vdd} 622.2n {vdd} r=600n)
Rup up_src up 200
Rupb upb_src upb 200
Rdn dn_src dn 200
Rdnb dnb_src dnb 200
Ven loop_en 0 {vdd}

* PUMP INTO A HELD VCTRL
Vc vctrl 0 0.9
X1 VDD 0 up upb dn dnb loop_en icp vpreset vctrl cp

* SECOND PUMP WITH LOOP_EN LOW INTO THE FILTER
Vdd2 VDD2 0 {vdd}
Ibias2 icp2 0 50u
X2 VDD2 0 up upb dn dnb 0 icp2 vpreset vctrl2 cp
X3 vctrl2 0 lpf

.control
set num_threads=1
set worst = 0
set worst_up = 0
set worst_dn = 0
foreach level 0.4 0.6 0.8 1.0 1.2 1.4
  alter Vc dc=$level
  tran 50p 500n
  let iup = -1
  let idn = 1
  meas tran iup avg i(Vc) from=301.5n to=304.5n
  meas tran idn avg i(Vc) from=401.5n to=404.5n
  let idn = -idn
  if iup < 100u | idn < 100u
    echo "failed: pump current at $level"
    quit 1
  end
  let mm = 200 * abs(iup - idn) / (iup + idn)
  if mm > $worst
    set worst = "$&mm"
  end

  * dummy against vctrl from just before each single-sided pulse to 20 ns after it
  let follow = v(x1.dummy) - v(vctrl)
  let uhigh = -1
  let ulow = 1
  let dhigh = -1
  let dlow = 1
  meas tran uhigh max follow from=299n to=325n
  meas tran ulow min follow from=299n to=325n
  meas tran dhigh max follow from=399n to=425n
  meas tran dlow min follow from=399n to=425n
  if uhigh < -0.5 | ulow > 0.5 | dhigh < -0.5 | dlow > 0.5
    echo "failed: dummy at $level"
    quit 1
  end
  let updev = 1e3 * max(abs(uhigh), abs(ulow))
  let dndev = 1e3 * max(abs(dhigh), abs(dlow))
  if updev > $worst_up
    set worst_up = "$&updev"
  end
  if dndev > $worst_dn
    set worst_dn = "$&dndev"
  end
  if $level = 1.0
    let up_ua = iup * 1e6
    let dn_ua = idn * 1e6
    set up_mid = "$&up_ua"
    set dn_mid = "$&dn_ua"
  end
  echo "level $level: up $&iup dn $&idn mismatch $&mm % dummy $&ulow to $&uhigh V (UP only), $&dlow to $&dhigh V (DN only)"
end
let icp_up_ua = $up_mid
let icp_dn_ua = $dn_mid
let mismatch_pct = $worst
let dummy_up_mv = $worst_up
let dummy_dn_mv = $worst_dn
let dummy_error_mv = max(dummy_up_mv, dummy_dn_mv)
print icp_up_ua
print icp_dn_ua
print mismatch_pct
print dummy_up_mv
print dummy_dn_mv
print dummy_error_mv

alter Vc dc=0.9
tran 50p 1000n 600n
let pdd = 1
let vsup = -1
let vhold = -1
meas tran pdd avg i(Vdd) from=622.2n to=999.6n
meas tran vsup avg v(VDD) from=622.2n to=999.6n
meas tran vhold avg v(vctrl2) from=900n to=1000n
let qcycle = 1
meas tran qcycle integ i(Vc) from=955.2n to=999.6n
if pdd > 0
  echo "failed: supply current"
  quit 1
end
if vhold < 0
  echo "failed: preset level"
  quit 1
end
if qcycle > 0.5
  echo "failed: overlap charge"
  quit 1
end
let power_mw = -pdd * vsup * 1e3
let preset_error_mv = (vhold - 0.9) * 1e3
let overlap_charge_fc = qcycle / 2 * 1e15
print power_mw
print preset_error_mv
print overlap_charge_fc
.endc
.end
