behavioural stand-in for the vco bench

.param vdd=1.8
.param tkick=1n
.param fdrift=0
.csparam vsup={vdd}

* SOURCES THE DECK REWRITES
Vdd VDD 0 PWL(0 {vdd} 1n {vdd})
Ven en_src 0 PWL(0 0 1n 0)
Vb0 b0 0 PWL(0 0 1n 0)
Vb1 b1 0 PWL(0 0 1n 0)
Vb2 b2 0 PWL(0 0 1n 0)
Vctl vctrl 0 PWL(0 0.9 1n 0.9)
Cctl vctrl 0 2p

* BIAS SETTLING AFTER VCO_EN
* The sweep starts with vco_en high, so both nodes are at rest there.
Rsettle en_src settle 370k
Csettle settle 0 1p
Rgrow en_src grow 20k
Cgrow grow 0 1p

* OSCILLATOR
* 80 MHz/V, 35 MHz a band step, 10 MHz/V of supply, and fdrift that decays with the bias.
Bfreq 0 phase I = 1.2e9 + 80e6 * v(vctrl) + 35e6 * (v(b0) + 2 * v(b1) + 4 * v(b2)) / 1.8 + 10e6 * v(VDD) + fdrift * (1 - v(settle) / 1.8)
Cphase phase 0 1
.ic v(phase)=0
Bp vco_p 0 V = 0.3 * v(grow) / 1.8 * sin(2 * pi * v(phase))
Bn vco_n 0 V = -v(vco_p)
Ikick 0 vco_p PWL(0 0 {tkick} 0)

* OFFSETS
* Each picks up 0.5, 1 and 0.2 % of a vctrl step and settles by 10 mV after vco_en.
Bvar1 vvar1 0 V = 0.5 + 10m * (1 - v(settle) / 1.8) + 0.005 * v(vctrl)
Bvar2 vvar2 0 V = 0.6 + 10m * (1 - v(settle) / 1.8) + 0.01 * v(vctrl)
Bvar3 vvar3 0 V = 0.7 + 10m * (1 - v(settle) / 1.8) + 0.002 * v(vctrl)
