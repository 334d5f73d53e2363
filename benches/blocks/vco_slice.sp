VCO varactor slice, large-signal capacitance against vctrl
* Needs "set ngbehavior=hsa" in .spiceinit, like every deck on the kit models. Run from the project root.

* CORNER (tt 1.8 V 27 C nom, ss 1.71 V 85 C high, ff 1.89 V -40 C low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.temp 27
.param vsup=1.8 vctl=0.9

.include build/netlist/bias.spice

* OFFSETS
Vdd VDD 0 {vsup}
Ven en 0 {vsup}
Xbias VDD 0 en icp vtail vvar1 vvar2 vvar3 vpreset bias
Xpump icp icp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0

* TANK SIDE
* 0.45 V peak is one side of the tank at about 3 mA.
Vtank side 0 sin(0.6 0.45 1.44g)

* MIDDLE SLICE
* The sizes of Cc2pa, Cc2pb, Rv2p and Mv2p in xschem/vco.sch.
XCca side gate sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
XCcb side gate sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
XRv gate vvar2 0 sky130_fd_pr__res_high_po_0p35 L=7
Vctl vctrl 0 {vctl}
XMv vctrl gate vctrl 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=360 nf=72 ad=52.2 as=53.65 pd=380.9 ps=391.5 nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0

.control
set num_threads=1
let period = 1 / 1.44g
let cslice = vector(11)
let failed = 0
let rising = 0
let k = 0
while k < 11
  let v = 0.4 + 0.1 * k
  alterparam vctl = $&v
  reset
  tran 5p 120n 100n 5p
  let quadrature = -i(Vtank) * cos(2 * pi * 1.44g * time)
  let charge = 0
  meas tran charge integ quadrature from=100.3125n to=117.6736n
  if charge eq 0
    let failed = failed + 1
  end
  let c_ff = 2 * charge / (25 * period) / (2 * pi * 1.44g * 0.45) / 1f
  let cslice[k] = c_ff
  echo "vctrl $&v c_ff $&c_ff"
  if k > 0
    if cslice[k] >= cslice[k - 1]
      let rising = rising + 1
    end
  end
  let k = k + 1
end
let c_max_ff = cslice[0]
let c_min_ff = cslice[10]
print c_max_ff c_min_ff
if failed > 0 or rising > 0
  echo "slice: $&failed failed measurements, $&rising steps where C did not fall, not monotonic"
else
  echo "slice: C falls at every step from 0.4 to 1.4 V"
end
.endc

.end
