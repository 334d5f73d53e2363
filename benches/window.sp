Phase window delay cells driven by ref and fb, each loading a kit flop clock pin

.param tref = 22.2222n
.param tfirst = 5n
.param dvdd = 50m
.param tstep = {tfirst + 2.6*tref}
.param tstop = {tfirst + 5*tref + 4n}
* fb high level, from vddc in the loop bench (tt 1.56, ss 1.50, ff 1.60 V); the supply tells the corners apart
.param vfb = {vdd < 1.75 ? 1.50 : vdd > 1.85 ? 1.60 : 1.56}
.csparam vsup = {vdd}
.csparam vfbhigh = {vfb}
.csparam tperiod = {tref}
.csparam tedge0 = {tfirst}
.csparam tend = {tstop}
.csparam vstep = {dvdd}

* SUPPLIES
* VDD starts 50 mV high and steps to nominal in the low phase before edge 3.
Vdd VDD 0 PWL(0 {vdd + dvdd} {tstep} {vdd + dvdd} {tstep + 1n} {vdd})
Vsense VDD vdd_cells 0
Vvddc vddc_src 0 {vfb}
Rvddc vddc_src vddc 5
Cvddc vddc 0 20p

* REF FROM THE REFERENCE BUFFER
Vref ref_src 0 PULSE(0 {vdd} {tfirst} 100p 100p {tref/2 - 100p} {tref})
Rref ref_src ref 50
Cref ref 0 10f

* FB FROM A TSPC-LIKE OUTPUT STAGE ON VDDC
Vfbin fb_src 0 PULSE(0 {vdd} {tfirst - 150p} 100p 100p {tref/2 - 100p} {tref})
Rfbin fb_src fb_gate 50
Xfb_p1 fb_b fb_gate vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xfb_n1 fb_b fb_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Xfb_p2 fb fb_b vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0
Xfb_n2 fb fb_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 nrd=0.39 nrs=0.39 sa=0 sb=0 sd=0
* PFD, pll_ctrl and route on fb. With the delay cell its edge takes 200 ps at tt (10 to 90 %), near the loop bench's 220 ps.
Cfb fb 0 8f

* DELAY CELLS
.include $ROOT/spice/phase_window.spice
Xwindow vdd_cells 0 ref fb ref_late fb_late phase_window

* WINDOW FLOPS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Croute_ref ref_late 0 10f
Croute_fb fb_late 0 10f
Xlate_ref ref_late fb 0 0 VDD VDD fb_seen sky130_fd_sc_hd__dfxtp_1
Xlate_fb fb_late ref 0 0 VDD VDD ref_seen sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 10p $&tend

* EDGE MEASUREMENTS
* Edges 1 and 2 are read at the raised supply, edges 4 and 5 at nominal.
let vref = vsup / 2
let vfbm = vfbhigh / 2
let vout = vsup / 2
let edges = vector(4)
compose edges values 1 2 4 5
let dref = vector(4)
let dfb = vector(4)
let failed = 0
let k = 0
while k < 4
  let tfrom = tedge0 + edges[k] * tperiod - 1n
  let dr = -1
  let df = -1
  meas tran dr trig v(ref) val=$&vref rise=1 td=$&tfrom targ v(ref_late) val=$&vout rise=1 td=$&tfrom
  meas tran df trig v(fb) val=$&vfbm rise=1 td=$&tfrom targ v(fb_late) val=$&vout rise=1 td=$&tfrom
  if dr <= 0 or df <= 0 or dr > 5n or df > 5n
    let failed = failed + 1
  end
  let dref[k] = dr
  let dfb[k] = df
  let k = k + 1
end

let icell = -1
let tfrom = tedge0 + 4 * tperiod
let tto = tedge0 + 5 * tperiod
meas tran icell avg i(Vsense) from=$&tfrom to=$&tto
let iquiet = -1
let tquiet = tfrom + 5n
let tquietend = tfrom + 10n
meas tran iquiet avg i(Vsense) from=$&tquiet to=$&tquietend
if icell <= 0 or iquiet < -1u
  let failed = failed + 1
end

* SETTLING TEST
* Each pair of consecutive edges must agree within 2 ps.
let tol = 2p
let unsettled = 0
if abs(dref[1] - dref[0]) > tol or abs(dfb[1] - dfb[0]) > tol
  let unsettled = unsettled + 1
end
if abs(dref[3] - dref[2]) > tol or abs(dfb[3] - dfb[2]) > tol
  let unsettled = unsettled + 1
end

* FIGURES
if failed > 0
  echo "window: $&failed measurements failed, no figures"
else
  if unsettled > 0
    let moved = vector(4)
    let moved[0] = abs(dref[1] - dref[0])
    let moved[1] = abs(dfb[1] - dfb[0])
    let moved[2] = abs(dref[3] - dref[2])
    let moved[3] = abs(dfb[3] - dfb[2])
    let moved = vecmax(moved) * 1e12
    echo "window: delay still moving $&moved ps between edges, no figures"
  else
    let ref_delay_ns = dref[3] * 1e9
    let fb_delay_ns = dfb[3] * 1e9
    let delay_ns = max(ref_delay_ns, fb_delay_ns)
    let window_skew_ps = (dref[3] - dfb[3]) * 1e12
    let supply_ps_per_10mv = ((dref[1] - dref[3]) + (dfb[1] - dfb[3])) / 2 * 1e12 / (vstep / 10m)
    let current_ua = icell * 1e6
    echo "ref_delay_ns = $&ref_delay_ns"
    echo "fb_delay_ns = $&fb_delay_ns"
    echo "delay_ns = $&delay_ns"
    echo "window_skew_ps = $&window_skew_ps"
    echo "supply_ps_per_10mv = $&supply_ps_per_10mv"
    echo "current_ua = $&current_ua"
  end
end
.endc
.end
