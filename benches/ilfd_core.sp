ILFD alone, injected at 1.44 GHz through the tank's impedance, with its trim ladder, tap buffers and output buffers

* Cells outside this configuration, from their schematics
.include $ROOT/build/netlist/vddc.spice
.include $ROOT/build/netlist/ilfd_dac.spice
.include $ROOT/build/netlist/tapbuf.spice
.include $ROOT/build/netlist/tspc_div2.spice
.include $ROOT/build/netlist/outbuf.spice

* TANK DRIVE
* Each source stands for one side of the LC tank in steady oscillation at 1.44 GHz: a sine at the swing and
* common mode that the ilfd bench prints for the transistor VCO at this corner (vco_swing_v and vco_common_v,
* schematic, commit 9aeffa0), behind 180 ohm, half the coil's parallel resistance at resonance. The harmonics
* that the ring sends back see the same 180 ohm, where the tank would short them through its capacitance.
* The supply tells the corners apart.
.param tank_swing = {vdd < 1.75 ? 0.5513 : vdd > 1.85 ? 0.5782 : 0.5801}
.param tank_common = {vdd < 1.75 ? 0.6478 : vdd > 1.85 ? 0.5942 : 0.6251}

* SUPPLIES
Vdd VDD 0 {vdd}
Xrail VDD 0 vddc vddc

* The control section reads the tank's figures through these two sources.
Vswing swing_ref 0 {tank_swing}
Vcommon common_ref 0 {tank_common}
Rswing swing_ref 0 1meg
Rcommon common_ref 0 1meg

* RING INPUT
Vinjp injp 0 sin({tank_common} 0 1.44g 0 0 0)
Vinjn injn 0 sin({tank_common} 0 1.44g 0 0 180)
Rinjp injp in_p 180
Rinjn injn in_n 180

* TRIM CODE
Vt0 tsrc0 0 0
Vt1 tsrc1 0 0
Vt2 tsrc2 0 0
Vt3 tsrc3 0 0
Rt0 tsrc0 t0 1k
Rt1 tsrc1 t1 1k
Rt2 tsrc2 t2 1k
Rt3 tsrc3 t3 1k
Xdac vddc 0 t0 t1 t2 t3 vbn vbp ilfd_dac

* DIVIDER AND ITS LOADS
Xilfd vddc 0 in_p in_n vbp vbn q0 q90 q180 q270 ilfd
Xtap0 vddc 0 q0 tap0 tapbuf
Xtap90 vddc 0 q90 tap90 tapbuf
Xtap180 vddc 0 q180 tap180 tapbuf
Xtap270 vddc 0 q270 tap270 tapbuf
Xdiv vddc 0 tap0 div2 tspc_div2
Xout0 VDD vddc 0 q0 q180 clk0 clk180 outbuf
Xout90 VDD vddc 0 q90 q270 clk90 clk270 outbuf
Cclk0 clk0 0 200f
Cclk90 clk90 0 200f
Cclk180 clk180 0 200f
Cclk270 clk270 0 200f

* Every run starts the ring from the same skewed state, so it never waits at its balanced point.
.ic v(q0)=0 v(q90)=0 v(q180)=1.2 v(q270)=1.2

.option noinit
.options klu

.control
set num_threads=1
save v(vdd) v(swing_ref) v(common_ref) v(vddc) v(in_p) v(q0) v(q90) v(q180) v(q270)

* RESULTS KEPT ACROSS RUNS
setplot const
let ring = vector(16)*0 - 1
let found = 0
let bit = 8
let trial = 0
let best = 0
let code = 0
let fring = 0
let bound = 0
let other = 0
let guess = 0
let ringstep = 15p
let again = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let vhi = 0
let common = 0
let swing = 0
let amp = 0
let cycles = 20
let half = 10
let whole = 20
let attempt = 0
let settle = 0
let tstart = 0
let tstop = 0
let threshold = 0
let failed = 0
let locked = 0
let settled = 0
let drift = 0
let quad = 0
let dutyerr = 0
let inswing = 0
op
let vhi = v(vdd)
let common = v(common_ref)
let swing = v(swing_ref)

* FREE-RUNNING RING, TANK AT REST
* The logic's 4-step search, then whichever of its result and the code above is still unknown. Each run
* counts the ring over 8 to 20 ns.
let code = 0
while code < 6
  let trial = -1
  if bit >= 1
    let trial = found + bit
  else
    if ring[found] < 0
      let trial = found
    else
      if found < 15
        if ring[found + 1] < 0
          let trial = found + 1
        end
      end
    end
  end
  if trial < 0
    break
  end
  let level0 = vhi*(trial % 2)
  let level1 = vhi*(floor(trial/2) % 2)
  let level2 = vhi*(floor(trial/4) % 2)
  let level3 = vhi*(floor(trial/8) % 2)
  alter Vt0 dc = $&level0
  alter Vt1 dc = $&level1
  alter Vt2 dc = $&level2
  alter Vt3 dc = $&level3

  * The step is 50 a cycle of a bound on the code's frequency: the slowest measured code above it, or a
  * measured code below it raised by 12 % a code. A code without a bound, or one found faster than its
  * bound, runs at 15 ps, which is 50 a cycle at 1.33 GHz.
  let bound = 0
  let other = 0
  while other < 16
    if ring[other] > 0
      let guess = ring[other]
      if other < trial
        let guess = ring[other]*1.12^(trial - other)
      end
      if bound = 0 | guess < bound
        let bound = guess
      end
    end
    let other = other + 1
  end
  let ringstep = 15p
  if bound > 0
    if 1e-6/(50*bound) > 15p
      let ringstep = 1e-6/(50*bound)
    end
  end
  let again = 1
  while again > 0
    tran 1p 20n 8n $&ringstep
    linearize v(q0) v(q180)
    let diff = v(q0) - v(q180)
    let n = length(diff)
    let before = diff[0,n-2]
    let after = diff[1,n-1]
    let tafter = time[1,n-1]
    let edge = (before le 0) and (after gt 0)
    let count = mean(edge)*length(edge)
    let ring[trial] = 0
    let again = 0
    if count > 2
      let first = vecmin(tafter + (1 - edge))
      let last = vecmax(tafter*edge)
      let ring[trial] = 1e-6*(count - 1)/(last - first)
      if 50e6*ring[trial]*ringstep > 1 & ringstep > 15p
        let ringstep = 15p
        let again = 1
      end
    end
  end
  let fring = ring[trial]
  echo "ring_mhz_c$&trial = $&fring"
  if bit >= 1
    if ring[trial] < 720
      let found = trial
    end
    let bit = bit/2
  end
  let code = code + 1
end

* TRIM CODE NEAREST 720 MHZ
* A code that was never measured holds -1 and is never picked.
let code = 0
let best = found
while code < 16
  if ring[code] >= 0
    if abs(ring[code] - 720) < abs(ring[best] - 720) | ring[best] < 0
      let best = code
    end
  end
  let code = code + 1
end
echo "trim_code = $&best"
let level0 = vhi*(best % 2)
let level1 = vhi*(floor(best/2) % 2)
let level2 = vhi*(floor(best/4) % 2)
let level3 = vhi*(floor(best/8) % 2)
alter Vt0 dc = $&level0
alter Vt1 dc = $&level1
alter Vt2 dc = $&level2
alter Vt3 dc = $&level3

* SOURCE SCALE
* The ring's input capacitance divides the source against the 180 ohm, so a first run of 10 input cycles
* scales the sines so that the ring's input swings as far as the tank did.
alter @Vinjp[sin] = [ $&common $&swing 1.44g 0 0 0 ]
alter @Vinjn[sin] = [ $&common $&swing 1.44g 0 0 180 ]
tran 1p 6.94n 4.17n 13.9p
let amp = swing*swing*2/(vecmax(v(in_p)) - vecmin(v(in_p)))

* INJECTED RUN
* 1.44 GHz with 50 steps a cycle. The ring settles for 30 output cycles, then 22 are written: 20 are judged
* and the last 2 hold the edges that close them. A run that has not locked, or whose two half windows differ
* by 0.05 degrees or more in any mean spacing, is made once more after 90 cycles of settling. A ring that
* has not locked is still read, so that its spacing shows how far it is off, and the lock row fails it.
alter @Vinjp[sin] = [ $&common $&amp 1.44g 0 0 0 ]
alter @Vinjn[sin] = [ $&common $&amp 1.44g 0 0 180 ]
while attempt < 2
  let settle = 30 + 60*attempt
  let tstart = settle/720e6
  let tstop = (settle + cycles + 2)/720e6
  tran 1p $&tstop $&tstart 13.9p

  * Edges are read at half of vddc, near the switching point of the taps and buffers.
  let threshold = mean(v(vddc))/2

  * EDGES
  * Cycle k runs from the k-th rise of q0 to the next one. Every other edge is the first of its kind after
  * the rise that opens its cycle. A meas that fails keeps the -1 set before it. A ring slower than the
  * input has fewer cycles in the window, and is read over all but the last of them, at least 8.
  let failed = 0
  let whole = cycles
  let rise0 = vector(21)*0
  let rise90 = vector(20)*0
  let rise180 = vector(20)*0
  let rise270 = vector(20)*0
  let fall0 = vector(20)*0
  let fall90 = vector(20)*0
  let fall180 = vector(20)*0
  let fall270 = vector(20)*0
  let k = 0
  while k <= cycles
    let number = k + 1
    let edge = -1
    meas tran edge when v(q0)=$&threshold rise=$&number
    if edge < 0
      let whole = k - 2
      if whole < 8
        let failed = 1
      end
      break
    end
    let rise0[k] = edge
    let k = k + 1
  end
  let k = 0
  while k < whole & failed = 0
    let start = rise0[k]
    let edge = -1
    meas tran edge when v(q90)=$&threshold rise=1 td=$&start
    let rise90[k] = edge
    let edge = -1
    meas tran edge when v(q180)=$&threshold rise=1 td=$&start
    let rise180[k] = edge
    let edge = -1
    meas tran edge when v(q270)=$&threshold rise=1 td=$&start
    let rise270[k] = edge
    let edge = -1
    meas tran edge when v(q0)=$&threshold fall=1 td=$&start
    let fall0[k] = edge
    let start = rise90[k]
    let edge = -1
    meas tran edge when v(q90)=$&threshold fall=1 td=$&start
    let fall90[k] = edge
    let start = rise180[k]
    let edge = -1
    meas tran edge when v(q180)=$&threshold fall=1 td=$&start
    let fall180[k] = edge
    let start = rise270[k]
    let edge = -1
    meas tran edge when v(q270)=$&threshold fall=1 td=$&start
    let fall270[k] = edge
    if rise90[k] < 0 | rise180[k] < 0 | rise270[k] < 0
      let failed = 1
    end
    if fall0[k] < 0 | fall90[k] < 0 | fall180[k] < 0 | fall270[k] < 0
      let failed = 1
    end
    let k = k + 1
  end

  * LOCK
  * Both halves of the judged window must hold one phase of q0 to the input, and the same phase.
  let locked = 0
  let half = floor(whole/2)
  if failed = 0
    let angle = pi*1.44e9*rise0[0,whole-1]
    let cos1 = mean(cos(angle[0,half-1]))
    let sin1 = mean(sin(angle[0,half-1]))
    let cos2 = mean(cos(angle[half,whole-1]))
    let sin2 = mean(sin(angle[half,whole-1]))
    let size1 = sqrt(cos1^2 + sin1^2)
    let size2 = sqrt(cos2^2 + sin2^2)
    if size1 > 0.9995 & size2 > 0.9995 & whole = cycles
      if (cos1*cos2 + sin1*sin2) > 0.9994*size1*size2
        let locked = 1
      end
    end
  end

  * QUADRATURE AND DUTY
  * Spacings are in degrees of each cycle's own period. The worst over pairs and cycles is judged, and the
  * duty of each output is its mean over the cycles.
  if failed = 0
    let last = whole - 1
    let period = rise0[1,whole] - rise0[0,last]
    let space1 = 360*(rise90[0,last] - rise0[0,last])/period
    let space2 = 360*(rise180[0,last] - rise90[0,last])/period
    let space3 = 360*(rise270[0,last] - rise180[0,last])/period
    let space4 = 360*(rise0[1,whole] - rise270[0,last])/period
    let quad = max(vecmax(abs(space1 - 90)), vecmax(abs(space2 - 90)))
    let quad = max(quad, max(vecmax(abs(space3 - 90)), vecmax(abs(space4 - 90))))
    let drift = abs(mean(space1[half,last]) - mean(space1[0,half-1]))
    let drift = max(drift, abs(mean(space2[half,last]) - mean(space2[0,half-1])))
    let drift = max(drift, abs(mean(space3[half,last]) - mean(space3[0,half-1])))
    let drift = max(drift, abs(mean(space4[half,last]) - mean(space4[0,half-1])))
    let duty0 = 100*mean((fall0[0,last] - rise0[0,last])/period)
    let duty90 = 100*mean((fall90[0,last] - rise90[0,last])/period)
    let duty180 = 100*mean((fall180[0,last] - rise180[0,last])/period)
    let duty270 = 100*mean((fall270[0,last] - rise270[0,last])/period)
    let dutyerr = max(max(abs(duty0 - 50), abs(duty90 - 50)), max(abs(duty180 - 50), abs(duty270 - 50)))
    if drift < 0.05 & locked = 1
      let settled = 1
      break
    end
  end
  let attempt = attempt + 1
end

* RESULTS
let inswing = (vecmax(v(in_p)) - vecmin(v(in_p)))/2
echo "input_swing_v = $&inswing"
echo "settle_cycles = $&settle"
echo "locked = $&locked"
if failed > 0
  echo "ilfd_core: too few ring edges in the judged window"
  quit 1
end
if locked = 0
  echo "ilfd_core: the ring did not lock to the input, so its spacing is read over $&whole cycles of its own"
end
echo "quad_drift_deg = $&drift"
if locked = 1 & settled = 0
  echo "ilfd_core: the spacings still drift after 90 cycles of settling"
  quit 1
end
echo "quad_error_deg = $&quad"
echo "duty_error_pct = $&dutyerr"
.endc
.end
