VCO varactor slice, large-signal capacitance against vctrl
* The kit models need "set ngbehavior=hsa" in .spiceinit.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vctl=0.9 hookup=0

* TANK SIDE
* 0.45 V peak is one side of the tank at about 3 mA.
Vtank side 0 sin(0.6 0.45 1.44g)
XCc side gate sky130_fd_pr__cap_mim_m3_1 W=23.4 L=23.4 MF=2 m=2
XRv gate vvar 0 sky130_fd_pr__res_high_po_0p35 L=7
Vvar vvar 0 0.78

* SLICE
* hookup 0 puts source and drain on VSS, as in the schematic; hookup 1 puts them on vctrl.
Vctl vctrl 0 {vctl}
Vsd sd 0 {hookup*vctl}
XMv sd gate sd vctrl sky130_fd_pr__pfet_01v8_hvt L=0.5 W=112 nf=20 ad=16.24 as=17.86 pd=117.8 ps=129.6 nrd=0.0026 nrs=0.0026 sa=0 sb=0 sd=0

.control
set num_threads=1
let period = 1 / 1.44g
let hookups = 2
let h = 0
while h < hookups
  let v = 0.2
  while v < 1.81
    alterparam vctl = $&v
    alterparam hookup = $&h
    reset
    tran 5p 120n 100n 5p
    let quadrature = -i(Vtank) * cos(2 * pi * 1.44g * time)
    meas tran charge integ quadrature from=100.3125n to=117.6736n
    let c_ff = 2 * charge / (25 * period) / (2 * pi * 1.44g * 0.45) / 1f
    echo "hookup $&h vctrl $&v c_ff = $&c_ff"
    let v = v + 0.2
  end
  let h = h + 1
end
.endc

.end
