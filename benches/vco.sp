VCO with its bias, quiet rail and ILFD load

.param tkick=1n
.csparam vsup={vdd}

* SUPPLY AND QUIET RAIL
Vdd VDD 0 PWL(0 {vdd} 1n {vdd})
Xrail VDD 0 vddc vddc

* BIAS
* The control section rewrites the waveforms of Vdd, Ven, Vb0..Vb2 and Vctl before each run.
Ven en_src 0 PWL(0 0 1n 0)
Ren en_src vco_en 1k
Xbias VDD 0 vco_en icp vtail vvar1 vvar2 vvar3 vpreset bias
* pump reference diode, the load on icp in the loop
Xpump icp icp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0

* OSCILLATOR AND COIL
Vb0 b0_src 0 PWL(0 0 1n 0)
Vb1 b1_src 0 PWL(0 0 1n 0)
Vb2 b2_src 0 PWL(0 0 1n 0)
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Vctl vctrl 0 PWL(0 0.9 1n 0.9)
Xvco VDD 0 vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n vco
.include $ROOT/spice/coil.spice
Xcoil vco_p vco_n 0 coil

* ngspice has no device noise, so a 0.1 pC kick into one side starts the tank.
Ikick 0 vco_p PWL(0 0 {tkick} 0 {tkick+0.2n} 100u {tkick+1.2n} 100u {tkick+1.4n} 0)

* ILFD LOAD AT TRIM CODE 8
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 {vdd}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Xdac vddc 0 t0 t1 t2 t3 vbn vbp ilfd_dac
Xilfd vddc 0 vco_p vco_n vbp vbn q0 q90 q180 q270 ilfd

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first run live in the constant plot, where every later run can reach them.
compose level values 1.4 0.9 0.4
compose gray values 0 1 3 2 6 7 5 4
let nlevel = 3
let nslot = 8 * nlevel
let slotband = vector(nslot)
let slotlevel = vector(nslot)
let slotend = vector(nslot)
let fslot = vector(nslot)
let ftable = vector(nslot)
let fmin = vector(8) + 1e12
let fmax = vector(8)
let wave0 = vector(4 * nslot)
let wave1 = vector(4 * nslot)
let wave2 = vector(4 * nslot)
let wavec = vector(4 * nslot)
let wavee = vector(6)
let waved = vector(4)
let wend = vector(4)
let fwin = vector(4)
let s = 0
let k = 0
let j = 0
let m = 0
let n = 0
let band = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let tnow = 0
let tstart = 0
let tsweep = 0
let tfrom = 0
let tto = 0
let f = 0
let lv = 0
let flow = 0
let fhigh = 0
let overlap = 0
let ftarget = 1.44e9
let lockband = -1
let failed = 0
let unsettled = 0
let worst = 0
let sweepworst = 0
let fa = 0
let fb = 0
let fnear = 1e12
let vest = 0
let kest = 0
let ten = 50n
let tend = 0
let tsettle = 0
let twindow = 0
let fwindow = 0
let tstep = 0
let tmax = 13p
let curve = 0
let dv = 0
let thold = 250n
let npause = 5
let tpause = vector(npause)
let ipause = -1
let tnext = 0
let redraw = 0
let holdok = 0
let fref = 0
let startfail = 0
let nctl = 2 * npause + 2
let ctltime = vector(nctl)
let nedge = 2 * npause
let edges = vector(nedge)
let nsup = 2 * nedge + 2
let suptime = vector(nsup)
let tswap = 0
let vhalf = 25m
let qafter = 0
let drift = 0
let kvco = 0
let f_low_ghz = 0
let f_high_ghz = 0
let overlap_mhz = 0
let lock_band = 0
let lock_vctrl_v = 0
let kvco_mhz_per_v = 0
let vctrl_cap_pf = 0
let offset_pickup_pct = 0
let pushing_mhz_per_v = 0
let start_us = 0

* SETTLING TESTS
* A frequency is read from the second of two back-to-back windows of whole cycles, and refused
* when the two windows differ by more than the tolerance. Each window is one trig-targ measure,
* because meas keeps only 7 digits of an absolute time, 1 ps late in the run.
let sweepcycles = 25
let sweeptol = 0.3e6
let cycles = 40
let ftol = 20e3
let qtol = 0.02

* SWEEP PLAN
* Eight bands at three control levels in one run. The bands go in Gray order, forward and back,
* so each change flips one bit and the control voltage moves only between levels. A flip of
* bit 2 switches four unit caps and gets the longer slot of a level change.
let tfirst = 150n
let tlevel = 100n
let tslot = 70n
let tedge = 100p
let s = 0
while s < nslot
  let k = floor(s / 8)
  let j = s - 8 * k
  if k - 2 * floor(k / 2) eq 0
    let slotband[s] = gray[j]
  else
    let slotband[s] = gray[7 - j]
  end
  let slotlevel[s] = k
  if s eq 0
    let tnow = tfirst
  else
    if j eq 0 or j eq 4
      let tnow = tnow + tlevel
    else
      let tnow = tnow + tslot
    end
  end
  let slotend[s] = tnow
  let s = s + 1
end
let tsweep = slotend[nslot - 1]

* SWEEP WAVEFORMS
let s = 0
while s < nslot
  let band = slotband[s]
  let tstart = 0
  if s > 0
    let tstart = slotend[s - 1]
  end
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  let wave0[4 * s] = tstart + tedge
  let wave0[4 * s + 1] = vsup * bit0
  let wave0[4 * s + 2] = slotend[s]
  let wave0[4 * s + 3] = vsup * bit0
  let wave1[4 * s] = tstart + tedge
  let wave1[4 * s + 1] = vsup * bit1
  let wave1[4 * s + 2] = slotend[s]
  let wave1[4 * s + 3] = vsup * bit1
  let wave2[4 * s] = tstart + tedge
  let wave2[4 * s + 1] = vsup * bit2
  let wave2[4 * s + 2] = slotend[s]
  let wave2[4 * s + 3] = vsup * bit2
  let wavec[4 * s] = tstart + 1n
  let wavec[4 * s + 1] = level[slotlevel[s]]
  let wavec[4 * s + 2] = slotend[s]
  let wavec[4 * s + 3] = level[slotlevel[s]]
  let s = s + 1
end
let wave0[0] = 0
let wave1[0] = 0
let wave2[0] = 0
let wavec[0] = 0
let wavee[2] = 1n
let wavee[4] = 2n
let wavee[1] = vsup
let wavee[3] = vsup
let wavee[5] = vsup
let waved[1] = vsup
let waved[2] = 1n
let waved[3] = vsup
alter @Vb0[pwl] = wave0
alter @Vb1[pwl] = wave1
alter @Vb2[pwl] = wave2
alter @Vctl[pwl] = wavec
alter @Ven[pwl] = wavee
alter @Vdd[pwl] = waved

* BAND SWEEP
* Each run keeps only the vectors that its measurements read.
save v(vco_p) v(vco_n)
tran $&tmax $&tsweep 0 $&tmax
let vd = v(vco_p) - v(vco_n)
let m = sweepcycles + 1
let n = 2 * sweepcycles + 1
let s = 0
while s < nslot
  let tfrom = slotend[s] - 45n
  let wa = -1
  let wb = -1
  let tsc = -1
  meas tran wa trig vd val=0 fall=1 td=$&tfrom targ vd val=0 fall=$&m td=$&tfrom
  meas tran wb trig vd val=0 fall=$&m td=$&tfrom targ vd val=0 fall=$&n td=$&tfrom
  meas tran tsc when vd=0 fall=$&n from=$&tfrom
  if wa <= 0 or wb <= 0 or tsc < 0 or tsc > slotend[s]
    let failed = failed + 1
  end
  let fa = sweepcycles / wa
  let fb = sweepcycles / wb
  let fslot[s] = fb
  if abs(fb - fa) > sweepworst
    let sweepworst = abs(fb - fa)
  end
  if abs(fb - fa) > sweeptol
    let unsettled = unsettled + 1
    if abs(fb - fa) > worst
      let worst = abs(fb - fa)
    end
  end
  let s = s + 1
end
let sweepworst = sweepworst / 1e6
echo "band sweep: the last windows of a slot differ by $&sweepworst MHz at most"
if unsettled > 0
  let worst = worst / 1e6
  echo "band sweep: $&unsettled slots still moving, worst $&worst MHz between windows, no figures"
  let failed = failed + 1
end

* TUNING TABLE
let s = 0
while s < nslot
  let j = slotband[s] * nlevel + slotlevel[s]
  let ftable[j] = fslot[s]
  let s = s + 1
end
echo "band vctrl f_ghz" > vco_tuning.txt
let band = 0
while band < 8
  let k = nlevel - 1
  while k >= 0
    let f = ftable[band * nlevel + k] / 1e9
    let lv = level[k]
    echo "$&band $&lv $&f" >> vco_tuning.txt
    if f * 1e9 < fmin[band]
      let fmin[band] = f * 1e9
    end
    if f * 1e9 > fmax[band]
      let fmax[band] = f * 1e9
    end
    let k = k - 1
  end
  let band = band + 1
end
let flow = fmin[0]
let fhigh = fmax[0]
let overlap = 1e12
let band = 0
while band < 8
  if fmin[band] < flow
    let flow = fmin[band]
  end
  if fmax[band] > fhigh
    let fhigh = fmax[band]
  end
  if band < 7
    if fmax[band + 1] - fmin[band] < overlap
      let overlap = fmax[band + 1] - fmin[band]
    end
  end
  let band = band + 1
end
let f_low_ghz = flow / 1e9
let f_high_ghz = fhigh / 1e9
let overlap_mhz = overlap / 1e6
if failed eq 0
  print f_low_ghz f_high_ghz overlap_mhz
else
  echo "band sweep: $&failed failures, no figures"
  let lockband = -2
end

* LOCK BAND
* The band search picks the band nearest 1.44 GHz at the 0.9 V preset. The lock point in that
* band is estimated on the parabola through its three levels.
let band = 0
while band < 8 and lockband > -2
  let f = ftable[band * nlevel + 1]
  if abs(f - ftarget) < fnear
    let fnear = abs(f - ftarget)
    let lockband = band
  end
  let band = band + 1
end
if lockband >= 0
  let fa = ftable[lockband * nlevel + 2]
  let fb = ftable[lockband * nlevel + 1]
  let f = ftable[lockband * nlevel]
  if fb <= fa or f <= fb
    echo "lock band $&lockband: the tuning is not monotonic, no lock figures"
    let lockband = -2
  end
end

if lockband >= 0
  let kest = (f - fa) / (level[0] - level[2])
  let curve = (f - 2 * fb + fa) / 0.5
  let vest = level[1] + (ftarget - fb) / kest
  let k = 0
  while k < 3
    let dv = vest - level[1]
    let vest = vest + (ftarget - fb - kest * dv - curve * dv * dv) / (kest + 2 * curve * dv)
    let k = k + 1
  end
  let bit0 = lockband - 2 * floor(lockband / 2)
  let bit1 = floor(lockband / 2) - 2 * floor(lockband / 4)
  let bit2 = floor(lockband / 4)
  let wave0 = vector(4)
  let wave1 = vector(4)
  let wave2 = vector(4)
  let wave0[1] = vsup * bit0
  let wave0[2] = 1n
  let wave0[3] = vsup * bit0
  let wave1[1] = vsup * bit1
  let wave1[2] = 1n
  let wave1[3] = vsup * bit1
  let wave2[1] = vsup * bit2
  let wave2[2] = 1n
  let wave2[3] = vsup * bit2

  * LOCK RUN
  * The tail is off until vco_en rises at 50 ns, and vctrl sits 25 mV below the estimated lock
  * point. The run pauses 0.8 us after vco_en and every 0.2 us after that, and vctrl steps to 25 mV
  * above the estimate at the first pause where the first hold has settled and the start-up has
  * been within 0.2 % for 100 ns. The last pause, 1.6 us after vco_en, always takes the step, so
  * that a start-up beyond the 1.4 us limit still reads as a number. VDD then goes 50 mV down and
  * 50 mV up, each for 250 ns. Every frequency comes from the last 80 cycles before the end of its hold.
  alterparam tkick = 50n
  reset
  let k = 0
  while k < npause
    let tpause[k] = ten + 0.8u + k * 0.2u
    let k = k + 1
  end
  let tend = tpause[npause - 1] + 3 * thold

  * Every edge that any pause could draw is a corner of its source from the start, and a pause
  * only changes the values. ngspice drops the breakpoints of a source altered during a run.
  let k = 0
  while k < npause
    let ctltime[2 * k + 1] = tpause[k]
    let ctltime[2 * k + 2] = tpause[k] + 1n
    let k = k + 1
  end
  let ctltime[nctl - 1] = tend
  let k = 0
  while k < npause
    let edges[2 * k] = tpause[k] + thold
    let edges[2 * k + 1] = tpause[k] + 2 * thold
    let k = k + 1
  end
  let k = 0
  while k < nedge
    let j = k + 1
    while j < nedge
      if edges[j] < edges[k]
        let tswap = edges[k]
        let edges[k] = edges[j]
        let edges[j] = tswap
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let k = 0
  while k < nedge
    let suptime[2 * k + 1] = edges[k]
    let suptime[2 * k + 2] = edges[k] + 1n
    let k = k + 1
  end
  let suptime[nsup - 1] = tend
  let wavee[1] = 0
  let wavee[2] = ten
  let wavee[3] = 0
  let wavee[4] = ten + 1n
  let wavee[5] = vsup
  let m = cycles + 1
  let n = 2 * cycles + 1

  let tstep = tpause[npause - 1]
  let ipause = -1
  let redraw = 1
  while redraw > 0
    * STEP AND SUPPLY WAVEFORMS
    let wend[0] = tstep
    let wend[1] = tstep + thold
    let wend[2] = tstep + 2 * thold
    let wend[3] = tstep + 3 * thold
    let wavec = vector(2 * nctl)
    let k = 0
    while k < nctl
      let wavec[2 * k] = ctltime[k]
      let wavec[2 * k + 1] = vest - vhalf
      if ctltime[k] > tstep + 0.5n
        let wavec[2 * k + 1] = vest + vhalf
      end
      let k = k + 1
    end
    let waved = vector(2 * nsup)
    let k = 0
    while k < nsup
      let waved[2 * k] = suptime[k]
      let waved[2 * k + 1] = vsup
      if suptime[k] > wend[1] + 0.5n
        let waved[2 * k + 1] = vsup - 50m
      end
      if suptime[k] > wend[2] + 0.5n
        let waved[2 * k + 1] = vsup + 50m
      end
      let k = k + 1
    end

    if ipause < 0
      alter @Vb0[pwl] = wave0
      alter @Vb1[pwl] = wave1
      alter @Vb2[pwl] = wave2
      alter @Vctl[pwl] = wavec
      alter @Ven[pwl] = wavee
      alter @Vdd[pwl] = waved
      save v(vco_p) v(vco_n) v(vvar1) v(vvar2) v(vvar3) i(Vctl)
      let ipause = 0
      let tnext = tpause[0] - 2n
      stop when time > $&tnext
      tran $&tmax $&tend 0 $&tmax
    else
      alter @Vctl[pwl] = wavec
      alter @Vdd[pwl] = waved
      delete all
      let tnext = wend[3]
      stop when time > $&tnext
      resume
    end
    let redraw = 0

    * PAUSES
    * The first hold's window and the start-up windows end before the pause, so the figures
    * read here are the ones the run keeps.
    while ipause < npause
      let vd = v(vco_p) - v(vco_n)
      let tfrom = tpause[ipause] - 64n
      let wa = -1
      let wb = -1
      let tsc = -1
      meas tran wa trig vd val=0 fall=1 td=$&tfrom targ vd val=0 fall=$&m td=$&tfrom
      meas tran wb trig vd val=0 fall=$&m td=$&tfrom targ vd val=0 fall=$&n td=$&tfrom
      meas tran tsc when vd=0 fall=$&n from=$&tfrom
      let holdok = 0
      if wa > 0 and wb > 0 and tsc > 0 and tsc < tpause[ipause]
        if abs(cycles / wb - cycles / wa) <= ftol
          let holdok = 1
        end
      end
      let fref = cycles / wb

      * START-UP
      * Each 10-cycle window after the swing first reaches 0.2 V is compared with the settled
      * frequency of the first hold.
      let startfail = 0
      let tgrow = -1
      meas tran tgrow when vd=0.2 rise=1 from=$&ten
      if tgrow < 0
        let startfail = 1
        let tgrow = tpause[ipause]
      end
      let tsettle = tgrow
      let twindow = tgrow
      while twindow < tpause[ipause] - 12n
        let tstarta = -1
        let tstartb = -1
        meas tran tstarta when vd=0 fall=1 from=$&twindow
        meas tran tstartb when vd=0 fall=11 from=$&twindow
        if tstarta < 0 or tstartb < 0
          let startfail = startfail + 1
        end
        let fwindow = 10 / (tstartb - tstarta)
        if abs(fwindow / fref - 1) > 2m
          let tsettle = tstartb
        end
        let twindow = twindow + 10n
      end

      if ipause eq npause - 1
        let ipause = npause
        delete all
        resume
      else
        if holdok > 0 and startfail eq 0 and tsettle <= tpause[ipause] - 100n
          let tstep = tpause[ipause]
          let ipause = npause
          let redraw = 1
        else
          let ipause = ipause + 1
          let tnext = tpause[ipause] - 2n
          delete all
          stop when time > $&tnext
          resume
        end
      end
    end
  end
  let vd = v(vco_p) - v(vco_n)
  let tstep_us = (tstep - ten) / 1u
  let npoint = length(vd)
  echo "lock run: vctrl step $&tstep_us us after vco_en, $&npoint time points"

  * HOLDS
  let k = 0
  while k < 4
    let tfrom = wend[k] - 64n
    let wa = -1
    let wb = -1
    let tsc = -1
    meas tran wa trig vd val=0 fall=1 td=$&tfrom targ vd val=0 fall=$&m td=$&tfrom
    meas tran wb trig vd val=0 fall=$&m td=$&tfrom targ vd val=0 fall=$&n td=$&tfrom
    meas tran tsc when vd=0 fall=$&n from=$&tfrom
    if wa <= 0 or wb <= 0 or tsc < 0 or tsc > wend[k]
      let failed = failed + 1
    end
    let fa = cycles / wa
    let fwin[k] = cycles / wb
    if abs(fwin[k] - fa) > ftol
      let worst = abs(fwin[k] - fa) / 1e3
      echo "hold $&k: still moving by $&worst kHz between the last windows, no figure"
      let failed = failed + 1
    end
    let k = k + 1
  end
  let kvco = (fwin[1] - fwin[0]) / (2 * vhalf)
  let lock_band = lockband
  let lock_vctrl_v = vest - vhalf + (ftarget - fwin[0]) / kvco
  let kvco_mhz_per_v = kvco / 1e6
  let pushing_mhz_per_v = (fwin[3] - fwin[2]) / 0.1 / 1e6

  * START-UP FIGURE
  let failed = failed + startfail
  let start_us = (tsettle - ten) / 1u
  if tsettle > tstep - 100n
    echo "start-up: more than 0.2 % off within 100 ns of the vctrl step, no figure"
    let failed = failed + 1
  end

  * CHARGE ON VCTRL
  * Mean charge over 38 ns windows. The drift before the step, if any, is taken out.
  let charge = integ(i(Vctl))
  let qwin = vector(4)
  compose qfrom values 120e-9 60e-9 100e-9 60e-9
  let k = 0
  while k < 4
    let tfrom = wend[0] - qfrom[k]
    if k > 1
      let tfrom = wend[1] - qfrom[k]
    end
    let tto = tfrom + 38n
    let qmean = 1
    meas tran qmean avg charge from=$&tfrom to=$&tto
    if qmean eq 1
      let failed = failed + 1
    end
    let qwin[k] = qmean
    let k = k + 1
  end
  let drift = (qwin[1] - qwin[0]) / 60n
  let qafter = qwin[3] - drift * thold
  let vctrl_cap_pf = -(qafter - qwin[1]) / (2 * vhalf) / 1p
  * The settling check takes out the same drift as the figure, so a steady leak is not read as a step still moving.
  let moved = abs(qwin[3] - qwin[2] - drift * (qfrom[2] - qfrom[3]))
  let worst = moved / abs(qafter - qwin[1]) * 100
  echo "vctrl charge: moved by $&worst % of the step between the last windows, drift taken out"
  if moved > qtol * abs(qafter - qwin[1])
    echo "vctrl charge: still moving, no figure"
    let failed = failed + 1
  end

  * OFFSET PICKUP
  * Each offset 20 to 60 ns after the vctrl step against its mean over the 40 ns before it, as a
  * share of the step. The offsets still settle from vco_en with a time constant of a few hundred
  * ns, so their drift is fitted as a decay through three 40 ns windows 100 ns apart before the
  * step and carried on over the 60 ns to the window after it. A ratio above one is carried on as
  * a straight line, and one at or below zero is no decay and carries nothing.
  compose pickfrom values 240e-9 140e-9 40e-9
  let pickwin = vector(3)
  let k = 1
  while k <= 3
    let j = 0
    while j < 3
      let tfrom = tstep - pickfrom[j]
      let tto = tfrom + 40n
      let pickmean = -1
      meas tran pickmean avg v(vvar$&k) from=$&tfrom to=$&tto
      if pickmean < 0
        let failed = failed + 1
      end
      let pickwin[j] = pickmean
      let j = j + 1
    end
    let tfrom = tstep + 20n
    let tto = tstep + 60n
    let pickafter = -1
    meas tran pickafter avg v(vvar$&k) from=$&tfrom to=$&tto
    if pickafter < 0
      let failed = failed + 1
    end
    let early = pickwin[1] - pickwin[0]
    let late = pickwin[2] - pickwin[1]
    let carry = 0.6
    if early ne 0
      let decay = late / early
      if decay <= 0
        let carry = 0
      end
      if decay > 0 and decay < 1
        let carry = decay * (1 - exp(0.6 * ln(decay))) / (1 - decay)
      end
    end
    let pickdrift = late * carry
    let pick = abs(pickafter - pickwin[2] - pickdrift) / (2 * vhalf) * 100
    let pickraw = abs(pickafter - pickwin[2]) / (2 * vhalf) * 100
    echo "offset $&k: pickup $&pick %, $&pickraw % before the drift is taken out"
    if pick > offset_pickup_pct
      let offset_pickup_pct = pick
    end
    let k = k + 1
  end
  if failed eq 0
    print lock_band lock_vctrl_v kvco_mhz_per_v vctrl_cap_pf offset_pickup_pct pushing_mhz_per_v start_us
  end
end
.endc

.end
