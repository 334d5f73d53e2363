* Sampling clock top level. Leaf cells come from the xschem netlists; the coil and the divider chain are SPICE.
.subckt sampling_clock VDD VSS ref vco_en loop_en b0 b1 b2 t0 t1 t2 t3 clk0 clk90 clk180 clk270 fb

* BIAS AND QUIET RAIL
xbias VDD VSS vco_en icp vtail vvar1 vvar2 vvar3 vpreset bias
xvddc VDD VSS vddc vddc

* PHASE DETECTOR, PUMP AND FILTER
xpfd VDD VSS ref fb loop_en up upb dn dnb pfd
xcp VDD VSS up upb dn dnb loop_en icp vpreset vctrl cp
xlpf vctrl VSS lpf

* OSCILLATOR
xvco VDD VSS vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n vco
xcoil vco_p vco_n VSS coil

* DIVIDE-BY-TWO RING AND ITS TRIM
xdac vddc VSS t0 t1 t2 t3 vbn vbp ilfd_dac
xilfd vddc VSS vco_p vco_n vbp vbn q0 q90 q180 q270 ilfd

* TAPS, FEEDBACK DIVIDER, OUTPUTS
xtap0 vddc VSS q0 tap0 tapbuf
xtap90 vddc VSS q90 tap90 tapbuf
xtap180 vddc VSS q180 tap180 tapbuf
xtap270 vddc VSS q270 tap270 tapbuf
xdiv vddc VSS tap0 fb tspc_div16
xout0 VDD vddc VSS q0 q180 clk0 clk180 outbuf
xout90 VDD vddc VSS q90 q270 clk90 clk270 outbuf
.ends
