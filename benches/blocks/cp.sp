cp design bench: UP and DN current, the dummy node and its charge error over vctrl, preset, power, overlap charge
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
* Single-sided pulses of 5 and 20 ns for the current and the dummy node, the same pulses each followed by a
* 200 ps overlap one reference period after their start, the overlap alone, then lock-like 200 ps overlaps
* every 22.2 ns for power.
.param tr=50p
Vup up_src 0 pwl(0 0
+ 300n 0 {300n+tr} {vdd} 305n {vdd} {305n+tr} 0
+ 500n 0 {500n+tr} {vdd} 520n {vdd} {520n+tr} 0
+ 700n 0 {700n+tr} {vdd} 705n {vdd} {705n+tr} 0
+ 722.2n 0 {722.2n+tr} {vdd} 722.4n {vdd} {722.4n+tr} 0
+ 822.2n 0 {822.2n+tr} {vdd} 822.4n {vdd} {822.4n+tr} 0
+ 900n 0 {900n+tr} {vdd} 920n {vdd} {920n+tr} 0
+ 922.2n 0 {922.2n+tr} {vdd} 922.4n {vdd} {922.4n+tr} 0
+ 1022.2n 0 {1022.2n+tr} {vdd} 1022.4n {vdd} {1022.4n+tr} 0
+ 1122.2n 0 {1122.2n+tr} {vdd} 1122.4n {vdd} {1122.4n+tr} 0
+ 1200n 0 {1200n+tr} {vdd} 1200.2n {vdd} {1200.2n+tr} 0 1222.2n 0 r=1200n)
Vupb upb_src 0 pwl(0 {vdd}
+ 300n {vdd} {300n+tr} 0 305n 0 {305n+tr} {vdd}
+ 500n {vdd} {500n+tr} 0 520n 0 {520n+tr} {vdd}
+ 700n {vdd} {700n+tr} 0 705n 0 {705n+tr} {vdd}
+ 722.2n {vdd} {722.2n+tr} 0 722.4n 0 {722.4n+tr} {vdd}
+ 822.2n {vdd} {822.2n+tr} 0 822.4n 0 {822.4n+tr} {vdd}
+ 900n {vdd} {900n+tr} 0 920n 0 {920n+tr} {vdd}
+ 922.2n {vdd} {922.2n+tr} 0 922.4n 0 {922.4n+tr} {vdd}
+ 1022.2n {vdd} {1022.2n+tr} 0 1022.4n 0 {1022.4n+tr} {vdd}
+ 1122.2n {vdd} {1122.2n+tr} 0 1122.4n 0 {1122.4n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0 1200.2n 0 {1200.2n+tr} {vdd} 1222.2n {vdd} r=1200n)
Vdn dn_src 0 pwl(0 0
+ 400n 0 {400n+tr} {vdd} 405n {vdd} {405n+tr} 0
+ 600n 0 {600n+tr} {vdd} 620n {vdd} {620n+tr} 0
+ 722.2n 0 {722.2n+tr} {vdd} 722.4n {vdd} {722.4n+tr} 0
+ 800n 0 {800n+tr} {vdd} 805n {vdd} {805n+tr} 0
+ 822.2n 0 {822.2n+tr} {vdd} 822.4n {vdd} {822.4n+tr} 0
+ 922.2n 0 {922.2n+tr} {vdd} 922.4n {vdd} {922.4n+tr} 0
+ 1000n 0 {1000n+tr} {vdd} 1020n {vdd} {1020n+tr} 0
+ 1022.2n 0 {1022.2n+tr} {vdd} 1022.4n {vdd} {1022.4n+tr} 0
+ 1122.2n 0 {1122.2n+tr} {vdd} 1122.4n {vdd} {1122.4n+tr} 0
+ 1200n 0 {1200n+tr} {vdd} 1200.2n {vdd} {1200.2n+tr} 0 1222.2n 0 r=1200n)
Vdnb dnb_src 0 pwl(0 {vdd}
+ 400n {vdd} {400n+tr} 0 405n 0 {405n+tr} {vdd}
+ 600n {vdd} {600n+tr} 0 620n 0 {620n+tr} {vdd}
+ 722.2n {vdd} {722.2n+tr} 0 722.4n 0 {722.4n+tr} {vdd}
+ 800n {vdd} {800n+tr} 0 805n 0 {805n+tr} {vdd}
+ 822.2n {vdd} {822.2n+tr} 0 822.4n 0 {822.4n+tr} {vdd}
+ 922.2n {vdd} {922.2n+tr} 0 922.4n 0 {922.4n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1020n 0 {1020n+tr} {vdd}
+ 1022.2n {vdd} {1022.2n+tr} 0 1022.4n 0 {1022.4n+tr} {vdd}
+ 1122.2n {vdd} {1122.2n+tr} 0 1122.4n 0 {1122.4n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0 1200.2n 0 {1200.2n+tr} {vdd} 1222.2n {vdd} r=1200n)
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
set worst_up5 = 0
set charge_up5 = 0
set worst_dn5 = 0
set charge_dn5 = 0
set worst_up20 = 0
set charge_up20 = 0
set worst_dn20 = 0
set charge_dn20 = 0
set worst_rest = 0
foreach level 0.4 0.6 0.8 1.0 1.2 1.4
  alter Vc dc=$level
  tran 50p 1140n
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

  * dummy against vctrl from 1 ns before each single-sided pulse to 20 ns after its end
  let follow = v(x1.dummy) - v(vctrl)
  let high = -1
  let low = 1
  meas tran high max follow from=299n to=325n
  meas tran low min follow from=299n to=325n
  if high < -0.5 | low > 0.5
    echo "failed: dummy at $level (UP only, 5 ns)"
    quit 1
  end
  let distance = 1e3 * max(abs(high), abs(low))
  if distance > $worst_up5
    set worst_up5 = "$&distance"
  end
  let up5_high = high
  let up5_low = low
  let high = -1
  let low = 1
  meas tran high max follow from=399n to=425n
  meas tran low min follow from=399n to=425n
  if high < -0.5 | low > 0.5
    echo "failed: dummy at $level (DN only, 5 ns)"
    quit 1
  end
  let distance = 1e3 * max(abs(high), abs(low))
  if distance > $worst_dn5
    set worst_dn5 = "$&distance"
  end
  let dn5_high = high
  let dn5_low = low
  let high = -1
  let low = 1
  meas tran high max follow from=499n to=540n
  meas tran low min follow from=499n to=540n
  if high < -0.5 | low > 0.5
    echo "failed: dummy at $level (UP only, 20 ns)"
    quit 1
  end
  let distance = 1e3 * max(abs(high), abs(low))
  if distance > $worst_up20
    set worst_up20 = "$&distance"
  end
  let up20_high = high
  let up20_low = low
  let high = -1
  let low = 1
  meas tran high max follow from=599n to=640n
  meas tran low min follow from=599n to=640n
  if high < -0.5 | low > 0.5
    echo "failed: dummy at $level (DN only, 20 ns)"
    quit 1
  end
  let distance = 1e3 * max(abs(high), abs(low))
  if distance > $worst_dn20
    set worst_dn20 = "$&distance"
  end
  let dn20_high = high
  let dn20_low = low

  * charge of the 200 ps overlap one period after each pulse, against the same overlap after a long rest
  let rest = 1
  let rest_late = 1
  let rest_offset = 1
  let rest_before = 1
  meas tran rest integ i(Vc) from=1121.2n to=1134.4n
  meas tran rest_late integ i(Vc) from=1121.2n to=1139.6n
  meas tran rest_offset avg follow from=1117n to=1122n
  meas tran rest_before avg follow from=695n to=700n
  if abs(rest) > 0.5 | abs(rest_late) > 0.5 | abs(rest_offset) > 0.5 | abs(rest_before) > 0.5
    echo "failed: overlap after rest at $level"
    quit 1
  end
  let moved = 1e3 * abs(rest_offset - rest_before)
  if moved > $worst_rest
    set worst_rest = "$&moved"
  end
  let charge = 1
  let charge_late = 1
  meas tran charge integ i(Vc) from=721.2n to=734.4n
  meas tran charge_late integ i(Vc) from=721.2n to=739.6n
  if abs(charge) > 0.5 | abs(charge_late) > 0.5
    echo "failed: overlap charge at $level (UP only, 5 ns)"
    quit 1
  end
  let up5_fc = 1e15 * (charge - rest)
  let up5_late_fc = 1e15 * (charge_late - rest_late)
  if abs(up5_late_fc - up5_fc) > 1
    echo "failed: the charge error at $level (UP only, 5 ns) still moves over 1 fC in the last 5 ns"
    quit 1
  end
  if abs(up5_fc) > abs($charge_up5)
    set charge_up5 = "$&up5_fc"
  end
  let charge = 1
  let charge_late = 1
  meas tran charge integ i(Vc) from=821.2n to=834.4n
  meas tran charge_late integ i(Vc) from=821.2n to=839.6n
  if abs(charge) > 0.5 | abs(charge_late) > 0.5
    echo "failed: overlap charge at $level (DN only, 5 ns)"
    quit 1
  end
  let dn5_fc = 1e15 * (charge - rest)
  let dn5_late_fc = 1e15 * (charge_late - rest_late)
  if abs(dn5_late_fc - dn5_fc) > 1
    echo "failed: the charge error at $level (DN only, 5 ns) still moves over 1 fC in the last 5 ns"
    quit 1
  end
  if abs(dn5_fc) > abs($charge_dn5)
    set charge_dn5 = "$&dn5_fc"
  end
  let charge = 1
  let charge_late = 1
  meas tran charge integ i(Vc) from=921.2n to=934.4n
  meas tran charge_late integ i(Vc) from=921.2n to=939.6n
  if abs(charge) > 0.5 | abs(charge_late) > 0.5
    echo "failed: overlap charge at $level (UP only, 20 ns)"
    quit 1
  end
  let up20_fc = 1e15 * (charge - rest)
  let up20_late_fc = 1e15 * (charge_late - rest_late)
  if abs(up20_late_fc - up20_fc) > 1
    echo "failed: the charge error at $level (UP only, 20 ns) still moves over 1 fC in the last 5 ns"
    quit 1
  end
  if abs(up20_fc) > abs($charge_up20)
    set charge_up20 = "$&up20_fc"
  end
  let charge = 1
  let charge_late = 1
  meas tran charge integ i(Vc) from=1021.2n to=1034.4n
  meas tran charge_late integ i(Vc) from=1021.2n to=1039.6n
  if abs(charge) > 0.5 | abs(charge_late) > 0.5
    echo "failed: overlap charge at $level (DN only, 20 ns)"
    quit 1
  end
  let dn20_fc = 1e15 * (charge - rest)
  let dn20_late_fc = 1e15 * (charge_late - rest_late)
  if abs(dn20_late_fc - dn20_fc) > 1
    echo "failed: the charge error at $level (DN only, 20 ns) still moves over 1 fC in the last 5 ns"
    quit 1
  end
  if abs(dn20_fc) > abs($charge_dn20)
    set charge_dn20 = "$&dn20_fc"
  end
  if $level = 1.0
    let up_ua = iup * 1e6
    let dn_ua = idn * 1e6
    set up_mid = "$&up_ua"
    set dn_mid = "$&dn_ua"
  end
  echo "level $level: up $&iup dn $&idn mismatch $&mm %"
  echo "  UP only, 5 ns: dummy $&up5_low to $&up5_high V, charge error $&up5_fc fC ($&up5_late_fc fC with 5 ns more)"
  echo "  DN only, 5 ns: dummy $&dn5_low to $&dn5_high V, charge error $&dn5_fc fC ($&dn5_late_fc fC with 5 ns more)"
  echo "  UP only, 20 ns: dummy $&up20_low to $&up20_high V, charge error $&up20_fc fC ($&up20_late_fc fC with 5 ns more)"
  echo "  DN only, 20 ns: dummy $&dn20_low to $&dn20_high V, charge error $&dn20_fc fC ($&dn20_late_fc fC with 5 ns more)"
  echo "  overlap after rest: $&rest C, dummy at rest $&rest_offset V, $&rest_before V before the 5 ns UP pulse"
end
let icp_up_ua = $up_mid
let icp_dn_ua = $dn_mid
let mismatch_pct = $worst
let dummy_up5_mv = $worst_up5
let dummy_dn5_mv = $worst_dn5
let dummy_up20_mv = $worst_up20
let dummy_dn20_mv = $worst_dn20
let charge_up5_fc = $charge_up5
let charge_dn5_fc = $charge_dn5
let charge_up20_fc = $charge_up20
let charge_dn20_fc = $charge_dn20
let rest_moved_mv = $worst_rest
let dummy_error_mv = max(max(dummy_up5_mv, dummy_dn5_mv), max(dummy_up20_mv, dummy_dn20_mv))
print icp_up_ua
print icp_dn_ua
print mismatch_pct
print dummy_up5_mv
print dummy_dn5_mv
print dummy_up20_mv
print dummy_dn20_mv
print charge_up5_fc
print charge_dn5_fc
print charge_up20_fc
print charge_dn20_fc
print rest_moved_mv
print dummy_error_mv

alter Vc dc=0.9
tran 50p 1600n 1200n
let pdd = 1
let vsup = -1
let vhold = -1
meas tran pdd avg i(Vdd) from=1222.2n to=1599.6n
meas tran vsup avg v(VDD) from=1222.2n to=1599.6n
meas tran vhold avg v(vctrl2) from=1500n to=1600n
let qcycle = 1
meas tran qcycle integ i(Vc) from=1555.2n to=1599.6n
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
