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
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42 um: weak, keeps the threshold low} 110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {4 um low-Vt: threshold near 0.63 V, so the slow fb edge is met early} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um} 910 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l13 lab=x}
C {lab_pin.sym} 820 -70 0 1 {name=l14 lab=y}
C {lab_pin.sym} 820 -100 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 um: half of M3} 910 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 1 {name=l16 lab=y}
C {lab_pin.sym} 780 100 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: recharges b within a quarter of the reference period} 1710 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1620 -70 0 1 {name=l22 lab=a}
C {lab_pin.sym} 1620 -100 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um: on-resistance small against R1} 1710 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 70 0 1 {name=l24 lab=a}
C {lab_pin.sym} 1580 100 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1620 130 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -400 0 0 {name=R1 L=25 model=res_high_po_1p41 spiceprefix=X mult=1}
T {about 6 k with C1 sets the delay; 1.41 um wide because a narrow body mismatched by 1.4 %} 445 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -430 0 1 {name=l28 lab=a}
C {lab_pin.sym} 400 -370 0 1 {name=l29 lab=b}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
T {about 55 fF, with the gates of M7 and M8 about 40 fF more} 1245 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -430 0 1 {name=l31 lab=b}
C {lab_pin.sym} 1200 -370 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M7 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 um by 0.5: large gate for threshold matching} 2510 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l34 lab=b}
C {lab_pin.sym} 2420 -70 0 1 {name=l35 lab=c}
C {lab_pin.sym} 2420 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um by 0.5: quarter of M7, threshold near 0.75 V} 2510 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 70 0 1 {name=l37 lab=c}
C {lab_pin.sym} 2380 100 0 0 {name=l38 lab=b}
C {lab_pin.sym} 2420 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=M9 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um by 0.35: long gate, because c still moves slowly here} 3310 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 3180 -100 0 0 {name=l42 lab=c}
C {lab_pin.sym} 3220 -70 0 1 {name=l43 lab=d}
C {lab_pin.sym} 3220 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um by 0.35: half of M9} 3310 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 70 0 1 {name=l45 lab=d}
C {lab_pin.sym} 3180 100 0 0 {name=l46 lab=c}
C {lab_pin.sym} 3220 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3220 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: drives a flop clock pin and its route} 4110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3980 -100 0 0 {name=l50 lab=d}
C {lab_pin.sym} 4020 -70 0 1 {name=l51 lab=out}
C {lab_pin.sym} 4020 -100 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um: half of M11} 4110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 70 0 1 {name=l53 lab=out}
C {lab_pin.sym} 3980 100 0 0 {name=l54 lab=d}
C {lab_pin.sym} 4020 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4020 100 0 1 {name=l56 lab=VSS}
C {capa.sym} -200 300 0 0 {name=Cw1 value=1f m=1}
T {wire estimate, input} -180 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 270 0 1 {name=l57 lab=in}
C {lab_pin.sym} -200 330 0 1 {name=l58 lab=VSS}
C {capa.sym} 200 300 0 0 {name=Cw2 value=2f m=1}
T {wire estimate, inside the cell} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l59 lab=b}
C {lab_pin.sym} 200 330 0 1 {name=l60 lab=VSS}
C {capa.sym} 600 300 0 0 {name=Cw3 value=1f m=1}
T {wire estimate, output pin} 620 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l61 lab=out}
C {lab_pin.sym} 600 330 0 1 {name=l62 lab=VSS}
