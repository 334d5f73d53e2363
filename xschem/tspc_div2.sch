v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -220 0 0 {name=p1 lab=vddc}
C {iopin.sym} -400 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -130 0 0 {name=p4 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um: series pair with M2, lifts latch1 within the low half of clk at ss} 110 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=vddc}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um: same as M1} 110 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=stack1}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=latch1}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42 um: weak pull-down, latch1 only needs to follow qb in half a period} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=latch1}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um: precharges latch2 while clk is low} 510 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=vddc}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=latch2}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um: stacked pair with M6, discharges latch2 early in the high half} 510 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=latch2}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=latch1}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=stack2}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um: same as M5} 510 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=stack2}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um: lifts qb while clk is high} 910 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=vddc}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=latch2}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um: stacked pair with M9, as M5 and M6} 910 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -80 0 1 {name=l33 lab=qb}
C {lab_pin.sym} 780 -50 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 -20 0 1 {name=l35 lab=stack3}
C {lab_pin.sym} 820 -50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um: same as M8} 910 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=stack3}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=latch2}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5 um: drives the next stage clock or fb} 1310 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=vddc}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=q}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M11 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.75 um: half of M10 for equal edges} 1310 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=VSS}
C {capa.sym} -200 300 0 0 {name=Cw1 value=1f m=1}
T {wire estimate, clock input} -180 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 270 0 1 {name=l49 lab=clk}
C {lab_pin.sym} -200 330 0 1 {name=l50 lab=VSS}
C {capa.sym} 200 300 0 0 {name=Cw2 value=3f m=1}
T {wire estimate, output to the next stage} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l51 lab=q}
C {lab_pin.sym} 200 330 0 1 {name=l52 lab=VSS}
T {qb is fed back to the data input, so qb toggles on every rising clk edge} -400 -330 0 0 0.3 0.3 {}
