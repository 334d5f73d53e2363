v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -240 0 0 {name=p3 lab=vddc}
T {GATE FILTER} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -150 -300 0 0 {name=Rgate L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -150 -330 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -150 -270 0 0 {name=l5 lab=vg}
C {lab_pin.sym} -170 -300 0 0 {name=l6 lab=VSS}
T {5 k with Cgate, pole near 0.25 MHz} -105 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -150 -150 0 0 {name=Rbleed L=100 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -150 -180 0 0 {name=l7 lab=vg}
C {lab_pin.sym} -150 -120 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -170 -150 0 0 {name=l9 lab=VSS}
T {0.3 M bleed, gate 30 mV below VDD} -105 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=Cgate L=4 W=4000 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -170 0 0 0 {name=l11 lab=vg}
C {lab_pin.sym} -130 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -130 0 0 0 {name=l13 lab=VSS}
T {126 pF, large against the follower Cgd} -105 -25 0 0 0.2 0.2 {}
T {FOLLOWER} 200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 250 -300 0 0 {name=Mfollow L=0.9 W=8000 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 230 -300 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 270 -270 0 0 {name=l16 lab=vddc}
C {lab_pin.sym} 270 -300 0 0 {name=l17 lab=VSS}
T {L = 0.9 for gm/gds near 14, wide for Vgs near 0.27 V at 6 mA} 295 -325 0 0 0.2 0.2 {}
T {RAIL DECOUPLING} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -300 0 0 {name=Cdecouple L=4 W=10000 nf=500 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 630 -300 0 0 {name=l19 lab=vddc}
C {lab_pin.sym} 670 -270 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 670 -300 0 0 {name=l21 lab=VSS}
T {315 pF, 720 MHz ripple near 6 mV pp} 695 -325 0 0 0.2 0.2 {}
C {capa.sym} 650 -100 0 0 {name=Cwire value=50f m=1}
C {lab_pin.sym} 650 -130 0 0 {name=l22 lab=vddc}
C {lab_pin.sym} 650 -70 0 0 {name=l23 lab=VSS}
T {wire estimate} 695 -125 0 0 0.2 0.2 {}
