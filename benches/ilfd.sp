ILFD driven by the transistor VCO, with trim ladder, tap buffers and output buffers

* VCO band at each corner's lock point, as the loop presets it (tt 2, ss 1, ff 4); the supply tells the corners apart
.param band = {vdd < 1.75 ? 1 : vdd > 1.85 ? 4 : 2}
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4) - 2*floor(band/8)}

* SUPPLIES
* The VCO and its bias have their own source, off while the sines drive the ring.
Vdd VDD 0 {vdd}
Vddv VDDV 0 0
Xrail VDD 0 vddc vddc

* MISMATCH RUN
* The kit's mismatch switch is 1 only in a mismatch sample, which skips the lock-range search and the full trim table.
Vsample sample_flag 0 {MC_MM_SWITCH}
Rsample sample_flag 0 1meg

* BIAS AND VCO
Ven en_src 0 0
Ren en_src vco_en 1k
Xbias VDDV 0 vco_en icp vtail vvar1 vvar2 vvar3 vpreset bias
Xpump icp icp VDDV VDDV sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
Vb0 b0_src 0 {vdd*bit0}
Vb1 b1_src 0 {vdd*bit1}
Vb2 b2_src 0 {vdd*bit2}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
* vctrl held at the pump's preset, as with loop_en low
XRpreset vpreset vctrl 0 sky130_fd_pr__res_high_po_0p35 L=7 mult=1 m=1
Xlpf vctrl 0 lpf
Xvco VDDV 0 vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n vco
.include $ROOT/spice/coil.spice
Xcoil vco_p vco_n 0 coil
* ngspice has no device noise, so a 0.1 pC kick into one side starts the tank.
Ikick 0 vco_p PWL(0 0 1n 0 1.2n 100u 2.2n 100u 2.4n 0)

* RING INPUT
* Rlinkp and Rlinkn are plain wires (1 milliohm) while the VCO drives the ring. For the free-running and sine runs
* the control section opens them (1 Tohm) and connects the sines through 180 ohm, half the coil's parallel resistance.
Rlinkp vco_p in_p 1m
Rlinkn vco_n in_n 1m
Vinjp injp 0 sin(0.9 0 1.44g 0 0 0)
Vinjn injn 0 sin(0.9 0 1.44g 0 0 180)
Rinjp injp in_p 1e12
Rinjn injn in_n 1e12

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

* DIVIDER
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

* Release the ring from a skewed state, so it never waits at its balanced point.
.ic v(q0)=0 v(q90)=0 v(q180)=1.2 v(q270)=1.2

.option noinit
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(sample_flag) v(vco_p) v(vco_n) v(in_p) v(q0) v(q180) v(clk0) v(clk90) v(clk180) v(clk270)

* RESULTS KEPT ACROSS RUNS
setplot const
let ring = vector(16)*0 - 1
let dead = 0
let step = 0
let lowlocked = 1.44e9
let lowfree = 0.4e9
let highlocked = 1.44e9
let highfree = 4.4e9
let highplan = 2.04e9
let lowopen = 0
let highopen = 0
let highbound = 0
let skip = 0
let anchor = 0
let code = 0
let trial = 0
let found = 0
let bit = 8
let best = 0
let stepmin = 1e9
let bound = 0
let other = 0
let guess = 0
let ringstep = 15p
let again = 0
let fring = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let fin = 1.44e9
let fvco = 0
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
let swing = 0
let common = 0
let amp = 0
let vhi = 0
let sample = 0
let attempt = 0
let drivestart = 0
let drivestop = 0
let settled = 0
let level = 0
let spacedrift = 0
let dutydrift = 0
let output = 0
let risecos = vector(8)*0
let risesin = vector(8)*0
let fallcos = vector(8)*0
let fallsin = vector(8)*0
op
let vhi = v(vdd)
let sample = v(sample_flag)
alter Rlinkp = 1e12
alter Rlinkn = 1e12
alter Rinjp = 180
alter Rinjn = 180

* FREE-RUNNING RING, VCO OFF
* A corner run measures every code for the trim table. A mismatch run makes the logic's 4-step search
* and then measures whichever of its result and the code above is still unknown.
let code = 0
while code < 20
  let trial = -1
  if sample > 0.5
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
  else
    if code < 16
      let trial = code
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
    tran 1p 24n 8n $&ringstep
    linearize v(q0) v(q180)
    let diff = v(q0) - v(q180)
    let n = length(diff)
    let before = diff[0,n-2]
    let after = diff[1,n-1]
    let tafter = time[1,n-1]
    let edge = (before le 0) and (after gt 0)
    let count = mean(edge)*length(edge)
    let again = 0
    if count > 2
      let first = vecmin(tafter + (1 - edge))
      let last = vecmax(tafter*edge)
      let ring[trial] = 1e-6*(count - 1)/(last - first)
      if 50e6*ring[trial]*ringstep > 1 & ringstep > 15p
        let ringstep = 15p
        let again = 1
      end
    else
      let ring[trial] = 0
      let dead = dead + 1
    end
  end
  let fring = ring[trial]
  echo "ring_mhz_c$&trial = $&fring"
  if sample > 0.5 & bit >= 1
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
let best = 0
while code < 16
  if ring[code] >= 0
    if abs(ring[code] - 720) < abs(ring[best] - 720) | ring[best] < 0
      let best = code
    end
  end
  if code > 0
    if ring[code] >= 0 & ring[code - 1] >= 0
      let stepmin = min(stepmin, ring[code] - ring[code - 1])
    end
  end
  let code = code + 1
end
if dead = 0 & sample < 0.5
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

* VCO DRIVE
* The tank starts from its operating point and a kick, and its swing has grown by 8 ns. The VCO's bias and the
* ring's phases then still settle, so the run judges its own settling over the outputs' rising and falling
* edges: between the two halves of the window, no spacing of neighbouring outputs may move by 0.02 degrees
* or more, and no duty by 0.02 % or more. The first window is 32 to 56 ns (17 output cycles). A run that
* misses either bound is made once more and judged from 40 to 76 ns, and one that misses them again gives
* no figures.
alter Rinjp = 1e12
alter Rinjn = 1e12
alter Rlinkp = 1e-3
alter Rlinkn = 1e-3
alter Vddv dc = $&vhi
alter Ven dc = $&vhi
let level = vhi/2
while attempt < 2
  let drivestart = 32e-9 + 8e-9*attempt
  let drivestop = 56e-9 + 20e-9*attempt
  tran 1p $&drivestop $&drivestart 7p
  linearize
  let vd = v(vco_p) - v(vco_n)
  let n = length(vd)
  let before = vd[0,n-2]
  let after = vd[1,n-1]
  let tafter = time[1,n-1]
  let edge = (before le 0) and (after gt 0)
  let count = mean(edge)*length(edge)
  let fvco = 0
  if count > 2
    let first = vecmin(tafter + (1 - edge))
    let last = vecmax(tafter*edge)
    let fvco = (count - 1)/(last - first)
  end

  * SETTLING
  * Each output's rising and falling edges in each half are summed as phasors at the output frequency of that
  * half, which clk0's own rises give, so that the slow drift of the VCO does not read as a spacing. Slots 0 to
  * 3 hold clk0 to clk270 in the first half, and slots 4 to 7 in the second. Every output's halves are shifted
  * by its nominal delay after clk0 and kept a cycle inside the window, so that all of them sum the same cycles.
  * Edges are interpolated between the two points around them, because a whole 1 ps point is 0.26 degrees.
  let settled = 0
  if fvco > 0
    let period = 2/fvco
    let tmid = (drivestart + drivestop)/2
    let tbefore = time[0,n-2]
    let output = 0
    foreach phase clk0 clk90 clk180 clk270
      let wave = v($phase) - level
      let before = wave[0,n-2]
      let after = wave[1,n-1]
      let rise = (before le 0) and (after gt 0)
      let fall = (before gt 0) and (after le 0)
      let risetime = tbefore - before*(tafter - tbefore)/((after - before)*rise + 1 - rise)
      let falltime = tbefore - before*(tafter - tbefore)/((after - before)*fall + 1 - fall)
      let shift = output*period/4
      let rise1 = rise and (risetime ge drivestart + period + shift) and (risetime lt tmid + shift)
      let rise2 = rise and (risetime ge tmid + shift) and (risetime lt drivestop - period + shift)
      let shift = shift + period/2
      let fall1 = fall and (falltime ge drivestart + period + shift) and (falltime lt tmid + shift)
      let fall2 = fall and (falltime ge tmid + shift) and (falltime lt drivestop - period + shift)
      if output = 0
        let fout1 = fvco/2
        let fout2 = fvco/2
        let count = mean(rise1)*length(rise1)
        if count > 2
          let fout1 = (count - 1)/(vecmax(risetime*rise1) - vecmin(risetime + 1 - rise1))
        end
        let count = mean(rise2)*length(rise2)
        if count > 2
          let fout2 = (count - 1)/(vecmax(risetime*rise2) - vecmin(risetime + 1 - rise2))
        end
      end
      let risecos[output] = mean(rise1*cos(2*pi*fout1*risetime))*length(rise1)
      let risesin[output] = mean(rise1*sin(2*pi*fout1*risetime))*length(rise1)
      let fallcos[output] = mean(fall1*cos(2*pi*fout1*falltime))*length(fall1)
      let fallsin[output] = mean(fall1*sin(2*pi*fout1*falltime))*length(fall1)
      let risecos[output + 4] = mean(rise2*cos(2*pi*fout2*risetime))*length(rise2)
      let risesin[output + 4] = mean(rise2*sin(2*pi*fout2*risetime))*length(rise2)
      let fallcos[output + 4] = mean(fall2*cos(2*pi*fout2*falltime))*length(fall2)
      let fallsin[output + 4] = mean(fall2*sin(2*pi*fout2*falltime))*length(fall2)
      let output = output + 1
    end

    * Each move is the angle between the first half's phase difference and the second half's. One past a
    * quarter turn, or a half without edges, counts as a whole half cycle.
    let spacedrift = 0
    let dutydrift = 0
    let output = 0
    while output < 4
      let next = (output + 1) % 4
      let x1 = risecos[next]*risecos[output] + risesin[next]*risesin[output]
      let y1 = risesin[next]*risecos[output] - risecos[next]*risesin[output]
      let x2 = risecos[next + 4]*risecos[output + 4] + risesin[next + 4]*risesin[output + 4]
      let y2 = risesin[next + 4]*risecos[output + 4] - risecos[next + 4]*risesin[output + 4]
      let move = 180
      if x1*x2 + y1*y2 > 0
        let move = abs(atan((x1*y2 - y1*x2)/(x1*x2 + y1*y2)))*180/pi
      end
      let spacedrift = max(spacedrift, move)
      let x1 = fallcos[output]*risecos[output] + fallsin[output]*risesin[output]
      let y1 = fallsin[output]*risecos[output] - fallcos[output]*risesin[output]
      let x2 = fallcos[output + 4]*risecos[output + 4] + fallsin[output + 4]*risesin[output + 4]
      let y2 = fallsin[output + 4]*risecos[output + 4] - fallcos[output + 4]*risesin[output + 4]
      let move = 50
      if x1*x2 + y1*y2 > 0
        let move = abs(atan((x1*y2 - y1*x2)/(x1*x2 + y1*y2)))*50/pi
      end
      let dutydrift = max(dutydrift, move)
      let output = output + 1
    end
    if spacedrift < 0.02 & dutydrift < 0.02
      let settled = 1
      break
    end
  end
  let attempt = attempt + 1
end
if fvco > 0
  let fin = fvco
  let vcoghz = fvco/1e9
  echo "vco_ghz = $&vcoghz"
end
let drivens = drivestart*1e9
echo "drive_start_ns = $&drivens"
echo "drive_spacing_drift_deg = $&spacedrift"
echo "drive_duty_drift_pct = $&dutydrift"
if settled = 0
  echo "ilfd: the outputs still drift between the halves of the 40 to 76 ns window"
  quit 1
end
let swing = (vecmax(v(vco_p)) - vecmin(v(vco_p)))/2
let common = mean(v(vco_p))
echo "vco_swing_v = $&swing"
echo "vco_common_v = $&common"
wrdata ilfd_wave.txt v(clk0) v(clk90) v(clk180) v(clk270)
let diff = v(q0) - v(q180)
let before = diff[0,n-2]
let after = diff[1,n-1]
let edge = (before le 0) and (after gt 0)
let count = mean(edge)*length(edge)
if fvco > 0 & count > 2
  let angle = pi*fvco*tafter
  let cosq = mean(edge*cos(angle))*length(edge)
  let sinq = mean(edge*sin(angle))*length(edge)
  let size = sqrt(cosq^2 + sinq^2)
  let locked = 0
  if size > 0.999*count
    let locked = 1
  end
  echo "vco_locked = $&locked"
end

* LOCK SEARCH ON SINES
* Corner runs only. A first run at 1.44 GHz scales the source so that the ring's input swings as far as the
* VCO did. Step 0 then runs at 1.44 GHz and gives the anchor, step 1 tries 0.4 GHz and steps 2 to 6 bisect the
* low edge, step 8 tries the planned high edge of 2.04 GHz and steps 9 to 13 bisect up to 4.4 GHz. A plain
* bisection from 1.44 GHz never tries 2.04 GHz, so a part that locks there could print up to one step below it.
* The end point of 4.4 GHz is tried last (step 14), and only when every high step locked, since a free step
* below it already bounds the edge. An edge beyond its end point is printed as a bound under its own name. A
* run settles, then two equal windows must each hold one phase to the input, and the same phase.
if sample < 0.5 & swing > 0.1
  alter Ven dc = 0
  alter Vddv dc = 0
  alter Rlinkp = 1e12
  alter Rlinkn = 1e12
  alter Rinjp = 180
  alter Rinjn = 180
  let fin = 1.44e9
  let tstop = 16/fin
  let tsettle = 8/fin
  let tmax = 1/(50*fin)
  alter @Vinjp[sin] = [ $&common $&swing $&fin 0 0 0 ]
  alter @Vinjn[sin] = [ $&common $&swing $&fin 0 0 180 ]
  tran 1p $&tstop $&tsettle $&tmax
  linearize
  let amp = swing*swing*2/(vecmax(v(in_p)) - vecmin(v(in_p)))

  while step < 15
    let skip = 0
    if step = 0
      let fin = 1.44e9
    end
    if step = 1
      let fin = lowfree
    end
    if step > 1 & step < 7
      let fin = (lowlocked + lowfree)/2
      let skip = lowopen
    end
    if step = 7
      let skip = 1
    end
    if step = 8
      let fin = highplan
    end
    if step > 8 & step < 14
      let fin = (highlocked + highfree)/2
    end
    if step = 14
      let fin = highfree
      let skip = highbound
    end
    if skip = 0
      let settle = 20
      let window = 8
      let tmax = 1/(50*fin)
      let tout = 2/fin
      let tsettle = settle*tout
      let tmid = (settle + window)*tout
      let tstop = (settle + 2*window)*tout
      alter @Vinjp[sin] = [ $&common $&amp $&fin 0 0 0 ]
      alter @Vinjn[sin] = [ $&common $&amp $&fin 0 0 180 ]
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
        if locked = 0
          break
        end
      end
      if step > 0 & step < 7
        if locked = 1
          let lowlocked = fin
          if step = 1
            let lowopen = 1
          end
        else
          let lowfree = fin
        end
      end
      if step >= 8
        if locked = 1
          let highlocked = fin
          if step = 14
            let highopen = 1
          end
        else
          let highfree = fin
          let highbound = 1
        end
      end
    end
    let step = step + 1
  end

  * A search that did not lock at 1.44 GHz prints no edges.
  if anchor = 1
    let lowghz = lowlocked/1e9
    let highghz = highlocked/1e9
    if lowopen = 1
      echo "lock_low_below_ghz = $&lowghz"
    else
      echo "lock_low_ghz = $&lowghz"
    end
    if highopen = 1
      echo "lock_high_above_ghz = $&highghz"
    else
      echo "lock_high_ghz = $&highghz"
    end
  end
end
.endc
.end
