v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=vddc}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -500 -250 0 0 {name=p6 lab=outp}
C {opin.sym} -500 -220 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1P L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9.6 um nf=4: its threshold acts on the ring's slow falling edge and set most of the quadrature spread. At 12 um its gate narrowed the ILFD's lock range at ss} 110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=stage1_p}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1P L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.4 um: its threshold acts on the ring's fast rising edge and adds little, and a wider one loads the ring} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=stage1_p}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2P L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 um nf=4: it rises against the pair's NMOS, so its threshold moved the output 0.44 deg per 10 mV at 5 um} 410 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 1 {name=l16 lab=vddc}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=stage1_p}
C {lab_pin.sym} 320 -70 0 1 {name=l18 lab=stage2_p}
C {lab_pin.sym} 320 -100 0 1 {name=l19 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2P L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 um nf=2: half of the PMOS} 410 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l20 lab=stage2_p}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=stage1_p}
C {lab_pin.sym} 320 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3P L=0.15 W=28 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {28 um nf=8: fan-out 4 into the last stage} 710 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=stage2_p}
C {lab_pin.sym} 620 -70 0 1 {name=l26 lab=drive_p}
C {lab_pin.sym} 620 -100 0 1 {name=l27 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3P L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 um nf=4: P/N of 2.8 centres the duty between ss and ff, against the skew of the last stage on VDD with a vddc input} 710 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l28 lab=drive_p}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=stage2_p}
C {lab_pin.sym} 620 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=MP4P L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {50 um hvt: half of the pull-up, off with its gate at vddc, 0.26 V below VDD} 1110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l33 lab=drive_p}
C {lab_pin.sym} 1020 -70 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 1020 -100 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN4P L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 um: 47 ps fall at ss} 1110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 980 100 0 0 {name=l37 lab=drive_p}
C {lab_pin.sym} 1020 130 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1N L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9.6 um nf=4: as in the outp chain} 110 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=vddc}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=stage1_n}
C {lab_pin.sym} 20 600 0 1 {name=l43 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1N L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.4 um: as in the outp chain} 110 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l44 lab=stage1_n}
C {lab_pin.sym} -20 800 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 20 830 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP2N L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 um nf=4: as in the outp chain} 410 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l48 lab=vddc}
C {lab_pin.sym} 280 600 0 0 {name=l49 lab=stage1_n}
C {lab_pin.sym} 320 630 0 1 {name=l50 lab=stage2_n}
C {lab_pin.sym} 320 600 0 1 {name=l51 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MN2N L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 um nf=2: as in the outp chain} 410 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=l52 lab=stage2_n}
C {lab_pin.sym} 280 800 0 0 {name=l53 lab=stage1_n}
C {lab_pin.sym} 320 830 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP3N L=0.15 W=28 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {28 um nf=8: as in the outp chain} 710 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l56 lab=vddc}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=stage2_n}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=drive_n}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN3N L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 um nf=4: as in the outp chain} 710 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=l60 lab=drive_n}
C {lab_pin.sym} 580 800 0 0 {name=l61 lab=stage2_n}
C {lab_pin.sym} 620 830 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 600 0 0 {name=MP4N L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {50 um hvt: as in the outp chain} 1110 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l65 lab=drive_n}
C {lab_pin.sym} 1020 630 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 1020 600 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4N L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 um: as in the outp chain} 1110 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 1 {name=l68 lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l69 lab=drive_n}
C {lab_pin.sym} 1020 830 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPXP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 um nf=2: 0.8 of stage 2, so each crossing lands near the mean of both chains and the duty error of the ring is mostly removed} 410 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 220 0 1 {name=l72 lab=vddc}
C {lab_pin.sym} 280 250 0 0 {name=l73 lab=stage2_n}
C {lab_pin.sym} 320 280 0 1 {name=l74 lab=stage2_p}
C {lab_pin.sym} 320 250 0 1 {name=l75 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNXP L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um nf=2: half of the PMOS} 410 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=l76 lab=stage2_p}
C {lab_pin.sym} 280 400 0 0 {name=l77 lab=stage2_n}
C {lab_pin.sym} 320 430 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPXN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 um nf=2: same pair, other direction} 710 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 220 0 1 {name=l80 lab=vddc}
C {lab_pin.sym} 580 250 0 0 {name=l81 lab=stage2_p}
C {lab_pin.sym} 620 280 0 1 {name=l82 lab=stage2_n}
C {lab_pin.sym} 620 250 0 1 {name=l83 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNXN L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um nf=2: half of the PMOS} 710 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l84 lab=stage2_n}
C {lab_pin.sym} 580 400 0 0 {name=l85 lab=stage2_p}
C {lab_pin.sym} 620 430 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l87 lab=VSS}
C {capa.sym} -300 1100 0 0 {name=Cw1 value=2f m=1}
T {wire estimate, ring node to buffer} -280 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 1070 0 1 {name=l88 lab=inp}
C {lab_pin.sym} -300 1130 0 1 {name=l89 lab=VSS}
C {capa.sym} -100 1100 0 0 {name=Cw2 value=2f m=1}
T {wire estimate, ring node to buffer} -80 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1070 0 1 {name=l90 lab=inn}
C {lab_pin.sym} -100 1130 0 1 {name=l91 lab=VSS}
C {capa.sym} 100 1100 0 0 {name=Cw3 value=10f m=1}
T {wire estimate, buffer to sampling switch} 120 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1070 0 1 {name=l92 lab=outp}
C {lab_pin.sym} 100 1130 0 1 {name=l93 lab=VSS}
C {capa.sym} 300 1100 0 0 {name=Cw4 value=10f m=1}
T {wire estimate, buffer to sampling switch} 320 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1070 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 300 1130 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP4PS L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {50 um standard threshold: the other half of the pull-up. An all-hvt pull-up rises late at ff and -40 C} 1710 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l202 lab=drive_p}
C {lab_pin.sym} 1620 -70 0 1 {name=l203 lab=outp}
C {lab_pin.sym} 1620 -100 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP4NS L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {50 um standard threshold: as in the outp chain} 1710 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l206 lab=drive_n}
C {lab_pin.sym} 1620 630 0 1 {name=l207 lab=outn}
C {lab_pin.sym} 1620 600 0 1 {name=l208 lab=VDD}
