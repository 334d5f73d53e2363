ILFD with trim ladder, tap buffers and output buffers

* SUPPLIES
Vdd VDD 0 {vdd}
Xrail VDD 0 vddc vddc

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

* INJECTION
* A VCO-like pair, 1.2 V pp differential around the tank common mode, through half the coil's parallel resistance.
Vinjp injp 0 sin(0.8 0.3 1.44g 0 0 0)
Vinjn injn 0 sin(0.8 0.3 1.44g 0 0 180)
Rinjp injp vco_p 180
Rinjn injn vco_n 180

* DIVIDER
Xilfd vddc 0 vco_p vco_n vbp vbn q0 q90 q180 q270 ilfd

* TAPS AND FEEDBACK LOAD
Xtap0 vddc 0 q0 tap0 tapbuf
Xtap90 vddc 0 q90 tap90 tapbuf
Xtap180 vddc 0 q180 tap180 tapbuf
Xtap270 vddc 0 q270 tap270 tapbuf
Xdiv vddc 0 tap0 div2 tspc_div2

* OUTPUTS
Xout0 VDD vddc 0 q0 q180 clk0 clk180 outbuf
Xout90 VDD vddc 0 q90 q270 clk90 clk270 outbuf
Cclk0 clk0 0 200f
Cclk90 clk90 0 200f
Cclk180 clk180 0 200f
Cclk270 clk270 0 200f

* Release the ring from a skewed state, so it never waits at its balanced point.
.ic v(q0)=0 v(q90)=0 v(q180)=1.2 v(q270)=1.2

.option noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(q0) v(q180) v(clk0) v(clk90) v(clk180) v(clk270)

* RESULTS KEPT ACROSS RUNS
setplot const
let ring = vector(16)*0
let dead = 0
let step = 0
let lowlocked = 1.44e9
let lowfree = 0.4e9
let highlocked = 1.44e9
let highfree = 3.2e9
let anchor = 0
let code = 0
let best = 0
let stepmin = 1e9
let fring = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let fin = 1.44e9
let tout = 0
let tsettle = 0
let tmid = 0
let tstop = 0
let tmax = 0
let settle = 0
let window = 0
let locked = 0
let lowghz = 0
let highghz = 0
let vhi = 0
op
let vhi = v(vdd)

* FREE-RUNNING SWEEP
alter @Vinjp[sin] = [ 0.8 0 1.44g 0 0 0 ]
alter @Vinjn[sin] = [ 0.8 0 1.44g 0 0 180 ]
while code < 16
  let level0 = vhi*(code % 2)
  let level1 = vhi*(floor(code/2) % 2)
  let level2 = vhi*(floor(code/4) % 2)
  let level3 = vhi*(floor(code/8) % 2)
  alter Vt0 dc = $&level0
  alter Vt1 dc = $&level1
  alter Vt2 dc = $&level2
  alter Vt3 dc = $&level3
  tran 1p 24n 8n 15p
  linearize v(q0) v(q180)
  let diff = v(q0) - v(q180)
  let n = length(diff)
  let before = diff[0,n-2]
  let after = diff[1,n-1]
  let tafter = time[1,n-1]
  let edge = (before le 0) and (after gt 0)
  let count = mean(edge)*length(edge)
  if count > 2
    let first = vecmin(tafter + (1 - edge))
    let last = vecmax(tafter*edge)
    let ring[code] = 1e-6*(count - 1)/(last - first)
    let fring = ring[code]
    echo "ring_mhz_c$&code = $&fring"
  else
    let dead = dead + 1
  end
  let code = code + 1
end

* TRIM CODE NEAREST 720 MHZ
let code = 0
while code < 16
  if abs(ring[code] - 720) < abs(ring[best] - 720)
    let best = code
  end
  if code > 0
    let stepmin = min(stepmin, ring[code] - ring[code - 1])
  end
  let code = code + 1
end
if dead = 0
  echo "trim_step_min_mhz = $&stepmin"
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

* LOCK SEARCH
* Step 0 runs at 1.44 GHz and gives the waveform, locked or not, so the outputs are judged as they are.
* Steps 1 to 6 bisect the low edge and 7 to 12 the high edge.
* A run settles, then two equal windows must each hold one phase to the input, and the same phase.
while step < 13
  if step = 0
    let fin = 1.44e9
    let settle = 30
    let window = 12
    let tmax = 1/(100*fin)
  else
    if step < 7
      let fin = (lowlocked + lowfree)/2
    else
      let fin = (highlocked + highfree)/2
    end
    let settle = 20
    let window = 8
    let tmax = 1/(50*fin)
  end
  let tout = 2/fin
  let tsettle = settle*tout
  let tmid = (settle + window)*tout
  let tstop = (settle + 2*window)*tout
  alter @Vinjp[sin] = [ 0.8 0.3 $&fin 0 0 0 ]
  alter @Vinjn[sin] = [ 0.8 0.3 $&fin 0 0 180 ]
  tran 1p $&tstop $&tsettle $&tmax
  linearize
  let diff = v(q0) - v(q180)
  let n = length(diff)
  let before = diff[0,n-2]
  let after = diff[1,n-1]
  let tafter = time[1,n-1]
  let edge = (before le 0) and (after gt 0)
  let early = edge and (tafter lt tmid)
  let late = edge and (tafter ge tmid)
  let angle = pi*fin*tafter
  let count1 = mean(early)*length(early)
  let count2 = mean(late)*length(late)
  let cos1 = mean(early*cos(angle))*length(early)
  let sin1 = mean(early*sin(angle))*length(early)
  let cos2 = mean(late*cos(angle))*length(late)
  let sin2 = mean(late*sin(angle))*length(late)
  let size1 = sqrt(cos1^2 + sin1^2)
  let size2 = sqrt(cos2^2 + sin2^2)
  let locked = 0
  if count1 >= window - 1 & count2 >= window - 1
    if size1 > 0.9995*count1 & size2 > 0.9995*count2
      if (cos1*cos2 + sin1*sin2) > 0.9994*size1*size2
        let locked = 1
      end
    end
  end
  if step = 0
    let anchor = locked
    wrdata ilfd_wave.txt v(clk0) v(clk90) v(clk180) v(clk270)
    if locked = 0
      break
    end
  else
    if step < 7
      if locked = 1
        let lowlocked = fin
      else
        let lowfree = fin
      end
    else
      if locked = 1
        let highlocked = fin
      else
        let highfree = fin
      end
    end
  end
  let step = step + 1
end

* A search that did not lock at 1.44 GHz prints no edges.
if anchor = 1
  let lowghz = lowlocked/1e9
  let highghz = highlocked/1e9
  echo "lock_low_ghz = $&lowghz"
  echo "lock_high_ghz = $&highghz"
end
.endc
.end
