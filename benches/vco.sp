VCO with its bias, quiet rail and ILFD load

.param dvdd=0 tkick=1n
.csparam vsup={vdd+dvdd}

* SUPPLY AND QUIET RAIL
Vdd VDD 0 {vdd+dvdd}
Xrail VDD 0 vddc vddc

* BIAS
* The control section rewrites the waveforms of Ven, Vb0..Vb2 and Vctl before each run.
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
Vt3 t3_src 0 {vdd+dvdd}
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
compose level values 1.4 1.15 0.9 0.65 0.4
compose gray values 0 1 3 2 6 7 5 4
let nlevel = 5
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
let fpush = vector(2)
let s = 0
let k = 0
let j = 0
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
let vlock = 0
let best = 1e3
let flo = 0
let fhi = 0
let vcross = 0
let tstep = 200n
let tpoint = 400n
let flock = 0
let fstep = 0
let drift = 0
let kvco = 0
let side = 0
let dv = 0
let ten = 50n
let tend = 0
let tsettle = 0
let twindow = 0
let fwindow = 0
let f_low_ghz = 0
let f_high_ghz = 0
let overlap_mhz = 0
let lock_band = 0
let lock_vctrl_v = 0
let kvco_mhz_per_v = 0
let vctrl_cap_pf = 0
let offset_pickup_pct = 0
let pickcharge = vector(3)
let pushing_mhz_per_v = 0
let start_us = 0

* SWEEP PLAN
* Eight bands at five control levels in one run. The bands go in Gray order, forward and back,
* so each change flips one bit and the control voltage moves only between levels.
let tfirst = 100n
let tlevel = 100n
let tslot = 35n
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
    if j eq 0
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
alter @Vb0[pwl] = wave0
alter @Vb1[pwl] = wave1
alter @Vb2[pwl] = wave2
alter @Vctl[pwl] = wavec
alter @Ven[pwl] = wavee

* BAND SWEEP
tran 12p $&tsweep 0 12p
let vd = v(vco_p) - v(vco_n)
let s = 0
while s < nslot
  let tfrom = slotend[s] - 10n
  let tsweepa = -1
  let tsweepb = -1
  meas tran tsweepa when vd=0 fall=1 from=$&tfrom
  meas tran tsweepb when vd=0 fall=11 from=$&tfrom
  if tsweepa < 0 or tsweepb < 0
    let failed = failed + 1
  end
  let fslot[s] = 10 / (tsweepb - tsweepa)
  let s = s + 1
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
  echo "band sweep: $&failed windows without oscillation, no figures"
  let lockband = -2
end

* LOCK POINT
* The band that reaches 1.44 GHz nearest the middle of the control range, by linear
* interpolation between levels.
let band = 0
while band < 8 and lockband > -2
  let k = nlevel - 1
  while k > 0
    let flo = ftable[band * nlevel + k]
    let fhi = ftable[band * nlevel + k - 1]
    if flo <= ftarget
      if fhi > ftarget
        let vcross = level[k] + (level[k - 1] - level[k]) * (ftarget - flo) / (fhi - flo)
        if abs(vcross - 0.9) < best
          let best = abs(vcross - 0.9)
          let lockband = band
          let vlock = vcross
        end
      end
    end
    let k = k - 1
  end
  let band = band + 1
end

if lockband >= 0
  let bit0 = lockband - 2 * floor(lockband / 2)
  let bit1 = floor(lockband / 2) - 2 * floor(lockband / 4)
  let bit2 = floor(lockband / 4)
  let wave0 = vector(4)
  let wave1 = vector(4)
  let wave2 = vector(4)
  let wave0[2] = 1n
  let wave1[2] = 1n
  let wave2[2] = 1n

  * VARACTOR CHARGE AT THE LOCK POINT
  * A 20 mV step at 200 ns. The bias network is still settling from the start of the run, so the
  * charge is corrected by its rate over the 50 ns before the step.
  let wave0[1] = vsup * bit0
  let wave0[3] = vsup * bit0
  let wave1[1] = vsup * bit1
  let wave1[3] = vsup * bit1
  let wave2[1] = vsup * bit2
  let wave2[3] = vsup * bit2
  let wavec = vector(8)
  let wavec[1] = vlock
  let wavec[2] = tstep
  let wavec[3] = vlock
  let wavec[4] = tstep + 1n
  let wavec[5] = vlock + 20m
  let wavec[6] = tpoint
  let wavec[7] = vlock + 20m
  alter @Vb0[pwl] = wave0
  alter @Vb1[pwl] = wave1
  alter @Vb2[pwl] = wave2
  alter @Vctl[pwl] = wavec
  tran 12p $&tpoint 0 12p
  let vd = v(vco_p) - v(vco_n)
  let charge = integ(i(Vctl))
  let tfrom = tstep - 20n
  let tlocka = -1
  let tlockb = -1
  meas tran tlocka when vd=0 fall=1 from=$&tfrom
  meas tran tlockb when vd=0 fall=21 from=$&tfrom
  if tlocka < 0 or tlockb < 0
    let failed = failed + 1
  end
  let tfrom = tstep - 100n
  let tto = tstep - 52n
  meas tran qearly avg charge from=$&tfrom to=$&tto
  let tfrom = tstep - 50n
  let tto = tstep - 2n
  meas tran qbefore avg charge from=$&tfrom to=$&tto
  let tfrom = tpoint - 60n
  let tto = tpoint - 2n
  meas tran qafter avg charge from=$&tfrom to=$&tto
  let flock = 20 / (tlockb - tlocka)
  let drift = (qbefore - qearly) / 50n
  let vctrl_cap_pf = -(qafter - qbefore - drift * (tpoint - tstep - 5n)) / 20m / 1p

  * OFFSET PICKUP, FIRST HALF
  let k = 1
  while k <= 3
    let tfrom = tstep + 20n
    let tto = tstep + 60n
    let pickstep = -1
    meas tran pickstep avg v(vvar$&k) from=$&tfrom to=$&tto
    if pickstep < 0
      let failed = failed + 1
    end
    let pickcharge[k - 1] = pickstep
    let k = k + 1
  end

  * GAIN AT THE LOCK POINT
  * A second run 20 mV higher, read in the same window, so that slow settling cancels.
  let wavec = vector(4)
  let wavec[1] = vlock + 20m
  let wavec[2] = 1n
  let wavec[3] = vlock + 20m
  alter @Vctl[pwl] = wavec
  let tto = tstep + 60n
  tran 12p $&tto 0 12p
  let vd = v(vco_p) - v(vco_n)
  let tfrom = tstep - 20n
  let tgaina = -1
  let tgainb = -1
  meas tran tgaina when vd=0 fall=1 from=$&tfrom
  meas tran tgainb when vd=0 fall=21 from=$&tfrom
  if tgaina < 0 or tgainb < 0
    let failed = failed + 1
  end
  let fstep = 20 / (tgainb - tgaina)

  * OFFSET PICKUP, SECOND HALF
  * Each offset 20 to 60 ns after the step against this run, which sat at the new control voltage
  * from the start, as a share of the step. The start-up drift is common to both runs and cancels.
  let k = 1
  while k <= 3
    let tfrom = tstep + 20n
    let tto = tstep + 60n
    let pickheld = -1
    meas tran pickheld avg v(vvar$&k) from=$&tfrom to=$&tto
    if pickheld < 0
      let failed = failed + 1
    end
    let pick = abs(pickcharge[k - 1] - pickheld) / 20m * 100
    if pick > offset_pickup_pct
      let offset_pickup_pct = pick
    end
    let k = k + 1
  end
  let kvco = (fstep - flock) / 20m
  let lock_band = lockband
  let lock_vctrl_v = vlock + (ftarget - flock) / kvco
  let kvco_mhz_per_v = kvco / 1e6
  if failed eq 0
    print lock_band lock_vctrl_v kvco_mhz_per_v vctrl_cap_pf offset_pickup_pct
  end

  * PUSHING
  * VDD 50 mV down and up, each run from its own operating point and read in the same window as flock.
  let wavec = vector(4)
  let wavec[1] = vlock
  let wavec[2] = 1n
  let wavec[3] = vlock
  let side = 0
  while side < 2
    let dv = side * 0.1 - 0.05
    alterparam dvdd = $&dv
    reset
    let wave0[1] = vsup * bit0
    let wave0[3] = vsup * bit0
    let wave1[1] = vsup * bit1
    let wave1[3] = vsup * bit1
    let wave2[1] = vsup * bit2
    let wave2[3] = vsup * bit2
    let wavee[1] = vsup
    let wavee[3] = vsup
    let wavee[5] = vsup
    alter @Vb0[pwl] = wave0
    alter @Vb1[pwl] = wave1
    alter @Vb2[pwl] = wave2
    alter @Vctl[pwl] = wavec
    alter @Ven[pwl] = wavee
        tran 12p $&tstep 0 12p
    let vd = v(vco_p) - v(vco_n)
    let tfrom = tstep - 20n
    let tpusha = -1
    let tpushb = -1
    meas tran tpusha when vd=0 fall=1 from=$&tfrom
    meas tran tpushb when vd=0 fall=21 from=$&tfrom
    if tpusha < 0 or tpushb < 0
      let failed = failed + 1
    end
    let fpush[side] = 20 / (tpushb - tpusha)
    let side = side + 1
  end
  let pushing_mhz_per_v = (fpush[1] - fpush[0]) / 0.1 / 1e6
  if failed eq 0
    print pushing_mhz_per_v
  end

  * START-UP
  * The tail is off until vco_en rises at 50 ns. The frequency is compared, window by window,
  * with flock, the settled frequency at the same control voltage.
  alterparam dvdd = 0
  alterparam tkick = 50n
  reset
  let tend = ten + 1.45u
  let wave0[1] = vsup * bit0
  let wave0[3] = vsup * bit0
  let wave1[1] = vsup * bit1
  let wave1[3] = vsup * bit1
  let wave2[1] = vsup * bit2
  let wave2[3] = vsup * bit2
  let wavee[1] = 0
  let wavee[2] = ten
  let wavee[3] = 0
  let wavee[4] = ten + 1n
  let wavee[5] = vsup
  alter @Vb0[pwl] = wave0
  alter @Vb1[pwl] = wave1
  alter @Vb2[pwl] = wave2
  alter @Vctl[pwl] = wavec
  alter @Ven[pwl] = wavee
    tran 12p $&tend 0 12p
  let vd = v(vco_p) - v(vco_n)
  let tgrow = -1
  meas tran tgrow when vd=0.2 rise=1 from=$&ten
  if tgrow < 0
    let failed = failed + 1
    let tgrow = tend
  end
  let tsettle = tgrow
  let twindow = tgrow
  while twindow < tend - 12n
    let tstarta = -1
    let tstartb = -1
    meas tran tstarta when vd=0 fall=1 from=$&twindow
    meas tran tstartb when vd=0 fall=11 from=$&twindow
    if tstarta < 0 or tstartb < 0
      let failed = failed + 1
    end
    let fwindow = 10 / (tstartb - tstarta)
    if abs(fwindow / flock - 1) > 2m
      let tsettle = tstartb
    end
    let twindow = twindow + 10n
  end
  let start_us = (tsettle - ten) / 1u
  * A frequency still off in the last windows is a VCO that did not settle in the run, so no figure.
  if tsettle > tend - 50n
    echo "start-up: still more than 0.2 % off at the end of the run, no figure"
    let failed = failed + 1
  end
  if failed eq 0
    print start_us
  end
end
.endc

.end
