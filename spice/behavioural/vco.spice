* Behavioural VCO: phase integrator, bands 31 MHz apart, 80 MHz/V, 1.05 pF of varactor on vctrl
.subckt vco VDD VSS vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n params: fcenter=1.44e9 kvco=80e6 fstep=31e6 band0=3
Bfreq VSS phase I = (time > 0)*(fcenter + fstep*({band0} - (V(b0)>0.9) - 2*(V(b1)>0.9) - 4*(V(b2)>0.9)) + kvco*(V(vctrl)-0.9))
Cphase phase VSS 1
Rphase phase VSS 1e12
Bp vco_p VSS V = 0.9 + 0.6*sin(6.283185307*V(phase))
Bn vco_n VSS V = 0.9 - 0.6*sin(6.283185307*V(phase))
Cvaractor vctrl VSS 1.05p
Rtail vtail VDD 1meg
Rvar1 vvar1 VSS 1meg
Rvar2 vvar2 VSS 1meg
Rvar3 vvar3 VSS 1meg
.ends
