TSPC divide-by-16 chain driven from a ring tap buffer

* CORNER
* ss: section ss, .temp 85, vddc=1.45
* ff: section ff, .temp -40, vddc=1.6
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddc=1.5
.param fin=720e6 ring_swing=0.8
.csparam vddc={vddc} fin={fin} ring_swing={ring_swing}

.include ../../build/netlist/tapbuf.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/tspc_div16.spice

* SUPPLIES
vtap vddc_tap 0 {vddc}
vdiv vddc_div 0 {vddc}
vrest vddc_rest 0 {vddc}

* RING NODE
* The ring node is modelled as a sine of 80 % of vddc behind 2 k, which gives slower edges than the real ring.
vring ring 0 sin({vddc/2} {ring_swing*vddc/2} {fin})

* MEASURED CHAIN
rsrc0 ring in0 2k
xtap0 vddc_tap 0 in0 tap0 tapbuf
xchain0 vddc_div 0 tap0 fb0 tspc_div16
cpfd0 fb0 0 10f
cwire0 fb0 0 5f

* CHAINS FROM FORCED STATES
* Chain 1 starts with every dynamic node low, chain 2 with every node high, and chain 3 in a mixed state
* with two outputs at mid-rail. Chain 0 starts from the operating point.
rsrc1 ring in1 2k
xtap1 vddc_rest 0 in1 tap1 tapbuf
xchain1 vddc_rest 0 tap1 fb1 tspc_div16
cload1 fb1 0 15f
rsrc2 ring in2 2k
xtap2 vddc_rest 0 in2 tap2 tapbuf
xchain2 vddc_rest 0 tap2 fb2 tspc_div16
cload2 fb2 0 15f
rsrc3 ring in3 2k
xtap3 vddc_rest 0 in3 tap3 tapbuf
xchain3 vddc_rest 0 tap3 fb3 tspc_div16
cload3 fb3 0 15f

.ic v(xchain1.xdiv2.latch1)=0 v(xchain1.xdiv2.latch2)=0 v(xchain1.xdiv2.qb)=0
+ v(xchain1.xdiv4.latch1)=0 v(xchain1.xdiv4.latch2)=0 v(xchain1.xdiv4.qb)=0
+ v(xchain1.xdiv8.latch1)=0 v(xchain1.xdiv8.latch2)=0 v(xchain1.xdiv8.qb)=0
+ v(xchain1.xdiv16.latch1)=0 v(xchain1.xdiv16.latch2)=0 v(xchain1.xdiv16.qb)=0
.ic v(xchain2.xdiv2.latch1)={vddc} v(xchain2.xdiv2.latch2)={vddc} v(xchain2.xdiv2.qb)={vddc}
+ v(xchain2.xdiv4.latch1)={vddc} v(xchain2.xdiv4.latch2)={vddc} v(xchain2.xdiv4.qb)={vddc}
+ v(xchain2.xdiv8.latch1)={vddc} v(xchain2.xdiv8.latch2)={vddc} v(xchain2.xdiv8.qb)={vddc}
+ v(xchain2.xdiv16.latch1)={vddc} v(xchain2.xdiv16.latch2)={vddc} v(xchain2.xdiv16.qb)={vddc}
.ic v(xchain3.xdiv2.latch1)=0 v(xchain3.xdiv2.latch2)={vddc} v(xchain3.xdiv2.qb)={vddc/2}
+ v(xchain3.xdiv4.latch1)={vddc} v(xchain3.xdiv4.latch2)=0 v(xchain3.xdiv4.qb)={vddc/2}
+ v(xchain3.xdiv8.latch1)=0 v(xchain3.xdiv8.latch2)=0 v(xchain3.xdiv8.qb)={vddc}
+ v(xchain3.xdiv16.latch1)={vddc} v(xchain3.xdiv16.latch2)={vddc} v(xchain3.xdiv16.qb)=0

.control
set num_threads=1
set noaskquit

* NOMINAL INPUT
tran 28p 260n
let level = vddc/2
let t_in = 1/fin
let period = 0
meas tran period trig v(fb0) val=$&level rise=4 targ v(fb0) val=$&level rise=8
if period > 0
  let ratio = period/(4*t_in)
  print ratio
  let t_from = 0
  let t_to = 0
  meas tran t_from when v(fb0)=level rise=4
  meas tran t_to when v(fb0)=level rise=8
  let i_div = 0
  let i_tap = 0
  meas tran i_div avg i(vdiv) from=t_from to=t_to
  meas tran i_tap avg i(vtap) from=t_from to=t_to
  let chain_power_uw = -1e6*vddc*i_div
  let tap_power_uw = -1e6*vddc*i_tap
  print chain_power_uw tap_power_uw
else
  echo "fb0 did not toggle"
end

* FORCED STATES
let states_dividing = 0
let copy = 1
while copy < 4
  let period = 0
  if copy = 1
    meas tran period trig v(fb1) val=$&level rise=4 targ v(fb1) val=$&level rise=8
  end
  if copy = 2
    meas tran period trig v(fb2) val=$&level rise=4 targ v(fb2) val=$&level rise=8
  end
  if copy = 3
    meas tran period trig v(fb3) val=$&level rise=4 targ v(fb3) val=$&level rise=8
  end
  if abs(period/(4*t_in) - 16) < 0.01
    let states_dividing = states_dividing + 1
  end
  let copy = copy + 1
end
print states_dividing

* TAP INPUT CAPACITANCE
* Charge drawn from the ring source over one rising half period, shared by four taps.
let q_rise = 0
let t_trough = (floor(t_from*fin) + 0.75)*t_in
let t_peak = t_trough + 0.5*t_in
meas tran q_rise integ i(vring) from=$&t_trough to=$&t_peak
let tap_cin_ff = 1e15*abs(q_rise)/(4*ring_swing*vddc)
print tap_cin_ff

* HIGHEST INPUT FREQUENCY
* Steps up to 2 GHz, well past the ring's range, and stops at the first frequency where any chain miscounts.
set level_v = $&level
set fmax = 0
set failed = 0
foreach f_step 1.0e9 1.25e9 1.5e9 2.0e9
  if $failed = 0
    alterparam fin = $f_step
    reset
    let t_stop = 160/$f_step
    let t_max = 1/(50*$f_step)
    tran $&t_max $&t_stop
    let p0 = 0
    let p1 = 0
    let p2 = 0
    let p3 = 0
    meas tran p0 trig v(fb0) val=$level_v rise=4 targ v(fb0) val=$level_v rise=8
    meas tran p1 trig v(fb1) val=$level_v rise=4 targ v(fb1) val=$level_v rise=8
    meas tran p2 trig v(fb2) val=$level_v rise=4 targ v(fb2) val=$level_v rise=8
    meas tran p3 trig v(fb3) val=$level_v rise=4 targ v(fb3) val=$level_v rise=8
    let expected = 64/$f_step
    let error_sum = abs(p0/expected - 1) + abs(p1/expected - 1) + abs(p2/expected - 1) + abs(p3/expected - 1)
    if error_sum < 0.001
      set fmax = $f_step
    else
      set failed = 1
    end
  end
end
let fmax_ghz = $fmax/1e9
print fmax_ghz

* SLOW INPUT
* At 300 MHz, far below the ring frequency, the last stage must hold its dynamic nodes for 13 ns.
alterparam fin = 300e6
reset
tran 66p 540n
let p0 = 0
let p3 = 0
meas tran p0 trig v(fb0) val=$level_v rise=4 targ v(fb0) val=$level_v rise=8
meas tran p3 trig v(fb3) val=$level_v rise=4 targ v(fb3) val=$level_v rise=8
let slow_ok = 0
if abs(p0*300e6/64 - 1) + abs(p3*300e6/64 - 1) < 0.001
  let slow_ok = 1
end
print slow_ok
.endc
.end
