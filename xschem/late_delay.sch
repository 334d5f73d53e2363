v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=in}
C {opin.sym} -300 -30 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 um: recharges b within a quarter of the reference period} 110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 um: threshold well below the 0.78 V middle of fb, so its slow edge adds less delay} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -300 0 0 {name=R1 L=27 model=res_high_po_1p41 spiceprefix=X mult=1}
T {about 6.5 k with C1 sets the delay; 1.41 um wide because a narrow body mismatched by 1.4 %} 445 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -330 0 1 {name=l12 lab=a}
C {lab_pin.sym} 400 -270 0 1 {name=l13 lab=b}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {about 55 fF, with the gates of M3 and M4 about 40 fF more} 645 -325 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -330 0 1 {name=l15 lab=b}
C {lab_pin.sym} 600 -270 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 um by 0.5: large gate for threshold matching} 910 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=c}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um by 0.5: quarter of M3, threshold near 0.75 V} 910 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=c}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um by 0.35: long gate, because c still moves slowly here} 1710 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l26 lab=c}
C {lab_pin.sym} 1620 -70 0 1 {name=l27 lab=d}
C {lab_pin.sym} 1620 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um by 0.35: half of M5} 1710 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 70 0 1 {name=l29 lab=d}
C {lab_pin.sym} 1580 100 0 0 {name=l30 lab=c}
C {lab_pin.sym} 1620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: drives a flop clock pin and its route} 2510 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l34 lab=d}
C {lab_pin.sym} 2420 -70 0 1 {name=l35 lab=out}
C {lab_pin.sym} 2420 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um: half of M7} 2510 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 70 0 1 {name=l37 lab=out}
C {lab_pin.sym} 2380 100 0 0 {name=l38 lab=d}
C {lab_pin.sym} 2420 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l40 lab=VSS}
C {capa.sym} -200 300 0 0 {name=Cw1 value=1f m=1}
T {wire estimate, input} -180 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 270 0 1 {name=l41 lab=in}
C {lab_pin.sym} -200 330 0 1 {name=l42 lab=VSS}
C {capa.sym} 200 300 0 0 {name=Cw2 value=2f m=1}
T {wire estimate, inside the cell} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l43 lab=b}
C {lab_pin.sym} 200 330 0 1 {name=l44 lab=VSS}
C {capa.sym} 600 300 0 0 {name=Cw3 value=1f m=1}
T {wire estimate, output pin} 620 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l45 lab=out}
C {lab_pin.sym} 600 330 0 1 {name=l46 lab=VSS}
