v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vddc}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=in}
C {opin.sym} -300 -30 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 um: input near 2 fF, keeps the ring load light} 110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vddc}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42 um: half of M1, threshold near mid-rail} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: drives the divider clock input} 510 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=vddc}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um: half of M3 for equal edges} 510 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=VSS}
C {capa.sym} -200 300 0 0 {name=Cw1 value=1f m=1}
T {wire estimate, ring tap to buffer} -180 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 270 0 1 {name=l21 lab=in}
C {lab_pin.sym} -200 330 0 1 {name=l22 lab=VSS}
C {capa.sym} 200 300 0 0 {name=Cw2 value=3f m=1}
T {wire estimate, buffer to its load} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 1 {name=l23 lab=out}
C {lab_pin.sym} 200 330 0 1 {name=l24 lab=VSS}
