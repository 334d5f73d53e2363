v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 200 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -200 230 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -200 260 0 0 {name=pup lab=up}
C {ipin.sym} -200 290 0 0 {name=pupb lab=upb}
C {ipin.sym} -200 320 0 0 {name=pdn lab=dn}
C {ipin.sym} -200 350 0 0 {name=pdnb lab=dnb}
C {ipin.sym} -200 380 0 0 {name=ploop_en lab=loop_en}
C {iopin.sym} -200 410 0 0 {name=picp lab=icp}
C {ipin.sym} -200 440 0 0 {name=pvpreset lab=vpreset}
C {iopin.sym} -200 470 0 0 {name=pvctrl lab=vctrl}
T {PMOS MIRROR FROM ICP} 60 100 0 0 0.3 0.3 {}
T {NMOS BIAS} 60 560 0 0 0.3 0.3 {}
T {DUMMY BUFFER} 60 790 0 0 0.3 0.3 {}
T {REPLICA AND DN SERVO} 60 1250 0 0 0.3 0.3 {}
T {PUMP CORE} 60 1710 0 0 0.3 0.3 {}
T {SWITCH DRIVE AND PRESET} 60 1940 0 0 0.3 0.3 {}
T {WIRE} 60 2630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MP_ref L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=icp}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=icp}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=VDD}
T {diode for the 50 uA sink, 0.25 uA/um, 20 um fingers} 145 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 200 0 0 {name=MP_up_a L=2 W=1000 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 460 230 0 0 {name=l7 lab=up_src}
C {lab_pin.sym} 460 200 0 0 {name=l8 lab=VDD}
T {UP half, 250 uA: wide for 0.25 V headroom at 1.4 V} 485 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=MP_up_b L=2 W=1000 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 760 200 0 0 {name=l10 lab=icp}
C {lab_pin.sym} 800 230 0 0 {name=l11 lab=up_src}
C {lab_pin.sym} 800 200 0 0 {name=l12 lab=VDD}
T {UP half, 250 uA, L 2 for output resistance} 825 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 200 0 0 {name=MP_rep L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l14 lab=icp}
C {lab_pin.sym} 1140 230 0 0 {name=l15 lab=rep_src}
C {lab_pin.sym} 1140 200 0 0 {name=l16 lab=VDD}
T {replica UP, 50 uA = 1/10} 1165 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=MP_nleg L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1440 200 0 0 {name=l18 lab=icp}
C {lab_pin.sym} 1480 230 0 0 {name=l19 lab=bias_n}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=VDD}
T {10 uA unit for the NMOS bias} 1505 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MP_a1_fold1 L=2 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l22 lab=icp}
C {lab_pin.sym} 1820 230 0 0 {name=l23 lab=a1_f1}
C {lab_pin.sym} 1820 200 0 0 {name=l24 lab=VDD}
T {15 uA fold, above the 10 uA tail} 1845 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 200 0 0 {name=MP_a1_fold2 L=2 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2120 200 0 0 {name=l26 lab=icp}
C {lab_pin.sym} 2160 230 0 0 {name=l27 lab=a1_f2}
C {lab_pin.sym} 2160 200 0 0 {name=l28 lab=VDD}
T {15 uA fold, matches fold1} 2185 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 200 0 0 {name=MP_a2_fold1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2460 200 0 0 {name=l30 lab=icp}
C {lab_pin.sym} 2500 230 0 0 {name=l31 lab=a2_f1}
C {lab_pin.sym} 2500 200 0 0 {name=l32 lab=VDD}
T {10 uA fold, above the 5 uA tail} 2525 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 430 0 0 {name=MP_a2_fold2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 400 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 80 430 0 0 {name=l34 lab=icp}
C {lab_pin.sym} 120 460 0 0 {name=l35 lab=a2_f2}
C {lab_pin.sym} 120 430 0 0 {name=l36 lab=VDD}
T {10 uA fold, matches fold1} 145 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MN_nbias L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l37 lab=bias_n}
C {lab_pin.sym} 80 660 0 0 {name=l38 lab=bias_n}
C {lab_pin.sym} 120 690 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 660 0 0 {name=l40 lab=VSS}
T {10 uA diode, L 2 like the DN devices} 145 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 660 0 0 {name=MN_a1_tail L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l41 lab=a1_tail}
C {lab_pin.sym} 420 660 0 0 {name=l42 lab=bias_n}
C {lab_pin.sym} 460 690 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 460 660 0 0 {name=l44 lab=VSS}
T {10 uA tail, L 2} 485 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MN_a2_tail L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l45 lab=a2_tail}
C {lab_pin.sym} 760 660 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 800 690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l48 lab=VSS}
T {5 uA: sets the servo loop bandwidth} 825 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 660 0 0 {name=MN_a1_sink L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 0 {name=l49 lab=dummy}
C {lab_pin.sym} 1100 660 0 0 {name=l50 lab=bias_n}
C {lab_pin.sym} 1140 690 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1140 660 0 0 {name=l52 lab=VSS}
T {40 uA output stage: output pole above the buffer bandwidth} 1165 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MN_cb_sink L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l53 lab=casc_bias}
C {lab_pin.sym} 1440 660 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 1480 690 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l56 lab=VSS}
T {5 uA into the cascode bias diode} 1505 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 660 0 0 {name=MP_cb L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 660 0 0 {name=l58 lab=casc_bias}
C {lab_pin.sym} 1820 690 0 0 {name=l59 lab=casc_bias}
C {lab_pin.sym} 1820 660 0 0 {name=l60 lab=VDD}
T {2/2 at 5 uA: fold nodes sit about 0.3 V below VDD} 1845 585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 890 0 0 {name=MN_a1_inp L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 120 860 0 0 {name=l61 lab=a1_f1}
C {lab_pin.sym} 80 890 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 120 920 0 0 {name=l63 lab=a1_tail}
C {lab_pin.sym} 120 890 0 0 {name=l64 lab=VSS}
T {native pair: works from 0.4 to 1.4 V input} 145 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 440 890 0 0 {name=MN_a1_inn L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 460 860 0 0 {name=l65 lab=a1_f2}
C {lab_pin.sym} 420 890 0 0 {name=l66 lab=dummy}
C {lab_pin.sym} 460 920 0 0 {name=l67 lab=a1_tail}
C {lab_pin.sym} 460 890 0 0 {name=l68 lab=VSS}
T {native pair, weak inversion at 5 uA} 485 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 890 0 0 {name=MP_a1_c1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 860 0 0 {name=l69 lab=a1_f1}
C {lab_pin.sym} 760 890 0 0 {name=l70 lab=casc_bias}
C {lab_pin.sym} 800 920 0 0 {name=l71 lab=a1_out}
C {lab_pin.sym} 800 890 0 0 {name=l72 lab=VDD}
T {cascode, 0.5 um: low drop} 825 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 890 0 0 {name=MP_a1_c2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 860 0 0 {name=l73 lab=a1_f2}
C {lab_pin.sym} 1100 890 0 0 {name=l74 lab=casc_bias}
C {lab_pin.sym} 1140 920 0 0 {name=l75 lab=a1_mir}
C {lab_pin.sym} 1140 890 0 0 {name=l76 lab=VDD}
T {cascode, matches c1} 1165 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 890 0 0 {name=MN_a1_mir L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 860 0 0 {name=l77 lab=a1_mir}
C {lab_pin.sym} 1440 890 0 0 {name=l78 lab=a1_mir}
C {lab_pin.sym} 1480 920 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1480 890 0 0 {name=l80 lab=VSS}
T {10 uA mirror, L 2 for gain} 1505 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 890 0 0 {name=MN_a1_mo L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 860 0 0 {name=l81 lab=a1_out}
C {lab_pin.sym} 1780 890 0 0 {name=l82 lab=a1_mir}
C {lab_pin.sym} 1820 920 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 890 0 0 {name=l84 lab=VSS}
T {mirror output, matches the diode} 1845 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 890 0 0 {name=MP_a1_out L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 860 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2120 890 0 0 {name=l86 lab=a1_out}
C {lab_pin.sym} 2160 920 0 0 {name=l87 lab=dummy}
C {lab_pin.sym} 2160 890 0 0 {name=l88 lab=VDD}
T {20/0.5: sources the dummy deficit} 2185 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 890 0 0 {name=R_a1_z L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2480 860 0 0 {name=l89 lab=dummy}
C {lab_pin.sym} 2480 920 0 0 {name=l90 lab=a1_cz}
C {lab_pin.sym} 2460 890 0 0 {name=l91 lab=VSS}
T {5 k: moves the Miller zero left} 2525 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1120 0 0 {name=C_a1_c1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1090 0 0 {name=l92 lab=a1_out}
C {lab_pin.sym} 100 1150 0 0 {name=l93 lab=a1_cz}
T {1 pF Miller} 145 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1120 0 0 {name=C_dummy1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1090 0 0 {name=l94 lab=dummy}
C {lab_pin.sym} 440 1150 0 0 {name=l95 lab=VSS}
T {4 x 1.8 pF: dummy holds through 1 ns single-sided pulses} 485 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1120 0 0 {name=C_dummy2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1090 0 0 {name=l96 lab=dummy}
C {lab_pin.sym} 780 1150 0 0 {name=l97 lab=VSS}
T {4 x 1.8 pF: dummy holds through 1 ns single-sided pulses} 825 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1120 0 0 {name=C_dummy3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 0 {name=l98 lab=dummy}
C {lab_pin.sym} 1120 1150 0 0 {name=l99 lab=VSS}
T {4 x 1.8 pF: dummy holds through 1 ns single-sided pulses} 1165 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1120 0 0 {name=C_dummy4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 0 {name=l100 lab=dummy}
C {lab_pin.sym} 1460 1150 0 0 {name=l101 lab=VSS}
T {4 x 1.8 pF: dummy holds through 1 ns single-sided pulses} 1505 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1350 0 0 {name=MP_rep_sw L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1320 0 0 {name=l102 lab=rep_src}
C {lab_pin.sym} 80 1350 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 120 1380 0 0 {name=l104 lab=rep_mid}
C {lab_pin.sym} 120 1350 0 0 {name=l105 lab=rep_src}
T {1/10 of the UP switch, always on} 145 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1350 0 0 {name=MN_rep_sw L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1320 0 0 {name=l106 lab=rep_mid}
C {lab_pin.sym} 420 1350 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 460 1380 0 0 {name=l108 lab=rep_sink}
C {lab_pin.sym} 460 1350 0 0 {name=l109 lab=VSS}
T {1/10 of the DN switch, always on} 485 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1350 0 0 {name=MN_rep L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1320 0 0 {name=l110 lab=rep_sink}
C {lab_pin.sym} 760 1350 0 0 {name=l111 lab=dn_gate}
C {lab_pin.sym} 800 1380 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 800 1350 0 0 {name=l113 lab=VSS}
T {replica DN, 1/10} 825 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 1350 0 0 {name=R_rep_a L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1320 0 0 {name=l114 lab=rep_mid}
C {lab_pin.sym} 1120 1380 0 0 {name=l115 lab=rep_r}
C {lab_pin.sym} 1100 1350 0 0 {name=l116 lab=VSS}
T {2 x 18 k to dummy: lowers the replica node impedance so dn_gate dominates} 1165 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1460 1350 0 0 {name=R_rep_b L=38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1320 0 0 {name=l117 lab=rep_r}
C {lab_pin.sym} 1460 1380 0 0 {name=l118 lab=dummy}
C {lab_pin.sym} 1440 1350 0 0 {name=l119 lab=VSS}
T {second 18 k half} 1505 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 1350 0 0 {name=MN_a2_inp L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 0 {name=l120 lab=a2_f2}
C {lab_pin.sym} 1780 1350 0 0 {name=l121 lab=rep_mid}
C {lab_pin.sym} 1820 1380 0 0 {name=l122 lab=a2_tail}
C {lab_pin.sym} 1820 1350 0 0 {name=l123 lab=VSS}
T {native pair, same stage as the buffer} 1845 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2140 1350 0 0 {name=MN_a2_inn L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2160 1320 0 0 {name=l124 lab=a2_f1}
C {lab_pin.sym} 2120 1350 0 0 {name=l125 lab=vctrl}
C {lab_pin.sym} 2160 1380 0 0 {name=l126 lab=a2_tail}
C {lab_pin.sym} 2160 1350 0 0 {name=l127 lab=VSS}
T {native pair, matches inp} 2185 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 1350 0 0 {name=MP_a2_c1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 1320 0 0 {name=l128 lab=a2_f1}
C {lab_pin.sym} 2460 1350 0 0 {name=l129 lab=casc_bias}
C {lab_pin.sym} 2500 1380 0 0 {name=l130 lab=dn_gate}
C {lab_pin.sym} 2500 1350 0 0 {name=l131 lab=VDD}
T {cascode, 0.5 um: low drop} 2525 1275 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1580 0 0 {name=MP_a2_c2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1550 0 0 {name=l132 lab=a2_f2}
C {lab_pin.sym} 80 1580 0 0 {name=l133 lab=casc_bias}
C {lab_pin.sym} 120 1610 0 0 {name=l134 lab=a2_mir}
C {lab_pin.sym} 120 1580 0 0 {name=l135 lab=VDD}
T {cascode, matches c1} 145 1505 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1580 0 0 {name=MN_a2_mir L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1550 0 0 {name=l136 lab=a2_mir}
C {lab_pin.sym} 420 1580 0 0 {name=l137 lab=a2_mir}
C {lab_pin.sym} 460 1610 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 460 1580 0 0 {name=l139 lab=VSS}
T {7.5 uA mirror, L 2} 485 1505 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1580 0 0 {name=MN_a2_mo L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1550 0 0 {name=l140 lab=dn_gate}
C {lab_pin.sym} 760 1580 0 0 {name=l141 lab=a2_mir}
C {lab_pin.sym} 800 1610 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 800 1580 0 0 {name=l143 lab=VSS}
T {high-impedance output, dn_gate is the dominant pole} 825 1505 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1810 0 0 {name=MN_dn_a L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1780 0 0 {name=l144 lab=dn_src}
C {lab_pin.sym} 80 1810 0 0 {name=l145 lab=dn_gate}
C {lab_pin.sym} 120 1840 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 120 1810 0 0 {name=l147 lab=VSS}
T {DN half, 250 uA: saturated down to 0.4 V} 145 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1810 0 0 {name=MN_dn_b L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1780 0 0 {name=l148 lab=dn_src}
C {lab_pin.sym} 420 1810 0 0 {name=l149 lab=dn_gate}
C {lab_pin.sym} 460 1840 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 460 1810 0 0 {name=l151 lab=VSS}
T {DN half, 250 uA, L 2 for output resistance} 485 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1810 0 0 {name=MP_sw_up_v L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1780 0 0 {name=l152 lab=up_src}
C {lab_pin.sym} 760 1810 0 0 {name=l153 lab=up_on_b}
C {lab_pin.sym} 800 1840 0 0 {name=l154 lab=vctrl}
C {lab_pin.sym} 800 1810 0 0 {name=l155 lab=up_src}
T {40 um, well on up_src: small drop at 1.4 V} 825 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1810 0 0 {name=MP_sw_up_d L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1780 0 0 {name=l156 lab=up_src}
C {lab_pin.sym} 1100 1810 0 0 {name=l157 lab=up_off_b}
C {lab_pin.sym} 1140 1840 0 0 {name=l158 lab=dummy}
C {lab_pin.sym} 1140 1810 0 0 {name=l159 lab=up_src}
T {same as the vctrl side} 1165 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1810 0 0 {name=MN_sw_dn_v L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1780 0 0 {name=l160 lab=vctrl}
C {lab_pin.sym} 1440 1810 0 0 {name=l161 lab=dn_on}
C {lab_pin.sym} 1480 1840 0 0 {name=l162 lab=dn_src}
C {lab_pin.sym} 1480 1810 0 0 {name=l163 lab=VSS}
T {20 um: small drop at 0.4 V} 1505 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1810 0 0 {name=MN_sw_dn_d L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1780 0 0 {name=l164 lab=dummy}
C {lab_pin.sym} 1780 1810 0 0 {name=l165 lab=dn_off}
C {lab_pin.sym} 1820 1840 0 0 {name=l166 lab=dn_src}
C {lab_pin.sym} 1820 1810 0 0 {name=l167 lab=VSS}
T {same as the vctrl side} 1845 1735 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2040 0 0 {name=MP_en L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 80 2040 0 0 {name=l169 lab=loop_en}
C {lab_pin.sym} 120 2070 0 0 {name=l170 lab=loop_enb}
C {lab_pin.sym} 120 2040 0 0 {name=l171 lab=VDD}
T {1/2: static enable} 145 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2040 0 0 {name=MN_en L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2010 0 0 {name=l172 lab=loop_enb}
C {lab_pin.sym} 420 2040 0 0 {name=l173 lab=loop_en}
C {lab_pin.sym} 460 2070 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 460 2040 0 0 {name=l175 lab=VSS}
T {1/2: static enable} 485 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2040 0 0 {name=MP_up_on_a L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2010 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 760 2040 0 0 {name=l177 lab=up}
C {lab_pin.sym} 800 2070 0 0 {name=l178 lab=up_on_b}
C {lab_pin.sym} 800 2040 0 0 {name=l179 lab=VDD}
T {8/6 NAND: edge matched to the NOR} 825 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2040 0 0 {name=MP_up_on_b L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2010 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1100 2040 0 0 {name=l181 lab=loop_en}
C {lab_pin.sym} 1140 2070 0 0 {name=l182 lab=up_on_b}
C {lab_pin.sym} 1140 2040 0 0 {name=l183 lab=VDD}
T {8/6 NAND: edge matched to the NOR} 1165 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2040 0 0 {name=MN_up_on_a L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2010 0 0 {name=l184 lab=up_on_b}
C {lab_pin.sym} 1440 2040 0 0 {name=l185 lab=up}
C {lab_pin.sym} 1480 2070 0 0 {name=l186 lab=up_on_s1}
C {lab_pin.sym} 1480 2040 0 0 {name=l187 lab=VSS}
T {8/6 NAND: edge matched to the NOR} 1505 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2040 0 0 {name=MN_up_on_b L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2010 0 0 {name=l188 lab=up_on_s1}
C {lab_pin.sym} 1780 2040 0 0 {name=l189 lab=loop_en}
C {lab_pin.sym} 1820 2070 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1820 2040 0 0 {name=l191 lab=VSS}
T {8/6 NAND: edge matched to the NOR} 1845 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 2040 0 0 {name=MP_up_off_a L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 2010 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 2120 2040 0 0 {name=l193 lab=upb}
C {lab_pin.sym} 2160 2070 0 0 {name=l194 lab=up_off_s1}
C {lab_pin.sym} 2160 2040 0 0 {name=l195 lab=VDD}
T {3/16 NOR: edge matched to the NAND} 2185 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 2040 0 0 {name=MP_up_off_b L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 2010 0 0 {name=l196 lab=up_off_s1}
C {lab_pin.sym} 2460 2040 0 0 {name=l197 lab=loop_enb}
C {lab_pin.sym} 2500 2070 0 0 {name=l198 lab=up_off_b}
C {lab_pin.sym} 2500 2040 0 0 {name=l199 lab=VDD}
T {3/16 NOR: edge matched to the NAND} 2525 1965 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2270 0 0 {name=MN_up_off_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2240 0 0 {name=l200 lab=up_off_b}
C {lab_pin.sym} 80 2270 0 0 {name=l201 lab=upb}
C {lab_pin.sym} 120 2300 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 120 2270 0 0 {name=l203 lab=VSS}
T {3/16 NOR: edge matched to the NAND} 145 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2270 0 0 {name=MN_up_off_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2240 0 0 {name=l204 lab=up_off_b}
C {lab_pin.sym} 420 2270 0 0 {name=l205 lab=loop_enb}
C {lab_pin.sym} 460 2300 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 460 2270 0 0 {name=l207 lab=VSS}
T {3/16 NOR: edge matched to the NAND} 485 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2270 0 0 {name=MP_dn_on_a L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2240 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 760 2270 0 0 {name=l209 lab=dnb}
C {lab_pin.sym} 800 2300 0 0 {name=l210 lab=dn_on_s1}
C {lab_pin.sym} 800 2270 0 0 {name=l211 lab=VDD}
T {3/16 NOR: edge matched to the NAND} 825 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2270 0 0 {name=MP_dn_on_b L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2240 0 0 {name=l212 lab=dn_on_s1}
C {lab_pin.sym} 1100 2270 0 0 {name=l213 lab=loop_enb}
C {lab_pin.sym} 1140 2300 0 0 {name=l214 lab=dn_on}
C {lab_pin.sym} 1140 2270 0 0 {name=l215 lab=VDD}
T {3/16 NOR: edge matched to the NAND} 1165 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2270 0 0 {name=MN_dn_on_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2240 0 0 {name=l216 lab=dn_on}
C {lab_pin.sym} 1440 2270 0 0 {name=l217 lab=dnb}
C {lab_pin.sym} 1480 2300 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1480 2270 0 0 {name=l219 lab=VSS}
T {3/16 NOR: edge matched to the NAND} 1505 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2270 0 0 {name=MN_dn_on_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2240 0 0 {name=l220 lab=dn_on}
C {lab_pin.sym} 1780 2270 0 0 {name=l221 lab=loop_enb}
C {lab_pin.sym} 1820 2300 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1820 2270 0 0 {name=l223 lab=VSS}
T {3/16 NOR: edge matched to the NAND} 1845 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 2270 0 0 {name=MP_dn_off_a L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 2240 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 2120 2270 0 0 {name=l225 lab=dn}
C {lab_pin.sym} 2160 2300 0 0 {name=l226 lab=dn_off}
C {lab_pin.sym} 2160 2270 0 0 {name=l227 lab=VDD}
T {8/6 NAND: edge matched to the NOR} 2185 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 2270 0 0 {name=MP_dn_off_b L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 2240 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 2460 2270 0 0 {name=l229 lab=loop_en}
C {lab_pin.sym} 2500 2300 0 0 {name=l230 lab=dn_off}
C {lab_pin.sym} 2500 2270 0 0 {name=l231 lab=VDD}
T {8/6 NAND: edge matched to the NOR} 2525 2195 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2500 0 0 {name=MN_dn_off_a L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l232 lab=dn_off}
C {lab_pin.sym} 80 2500 0 0 {name=l233 lab=dn}
C {lab_pin.sym} 120 2530 0 0 {name=l234 lab=dn_off_s1}
C {lab_pin.sym} 120 2500 0 0 {name=l235 lab=VSS}
T {8/6 NAND: edge matched to the NOR} 145 2425 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2500 0 0 {name=MN_dn_off_b L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2470 0 0 {name=l236 lab=dn_off_s1}
C {lab_pin.sym} 420 2500 0 0 {name=l237 lab=loop_en}
C {lab_pin.sym} 460 2530 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 460 2500 0 0 {name=l239 lab=VSS}
T {8/6 NAND: edge matched to the NOR} 485 2425 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2500 0 0 {name=MN_preset L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2470 0 0 {name=l240 lab=vctrl}
C {lab_pin.sym} 760 2500 0 0 {name=l241 lab=loop_enb}
C {lab_pin.sym} 800 2530 0 0 {name=l242 lab=vpreset}
C {lab_pin.sym} 800 2500 0 0 {name=l243 lab=VSS}
T {4/4: vctrl within 5 mV of vpreset in 3 us} 825 2425 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2500 0 0 {name=MP_preset L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2470 0 0 {name=l244 lab=vpreset}
C {lab_pin.sym} 1100 2500 0 0 {name=l245 lab=loop_en}
C {lab_pin.sym} 1140 2530 0 0 {name=l246 lab=vctrl}
C {lab_pin.sym} 1140 2500 0 0 {name=l247 lab=VDD}
T {4/4: vctrl within 5 mV of vpreset in 3 us} 1165 2425 0 0 0.18 0.18 {}
C {capa.sym} 100 2730 0 0 {name=Cw_up value=5f m=1}
C {lab_pin.sym} 100 2700 0 0 {name=l248 lab=up}
C {lab_pin.sym} 100 2760 0 0 {name=l249 lab=VSS}
T {wire estimate} 145 2655 0 0 0.18 0.18 {}
C {capa.sym} 440 2730 0 0 {name=Cw_upb value=5f m=1}
C {lab_pin.sym} 440 2700 0 0 {name=l250 lab=upb}
C {lab_pin.sym} 440 2760 0 0 {name=l251 lab=VSS}
T {wire estimate} 485 2655 0 0 0.18 0.18 {}
C {capa.sym} 780 2730 0 0 {name=Cw_dn value=5f m=1}
C {lab_pin.sym} 780 2700 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 780 2760 0 0 {name=l253 lab=VSS}
T {wire estimate} 825 2655 0 0 0.18 0.18 {}
C {capa.sym} 1120 2730 0 0 {name=Cw_dnb value=5f m=1}
C {lab_pin.sym} 1120 2700 0 0 {name=l254 lab=dnb}
C {lab_pin.sym} 1120 2760 0 0 {name=l255 lab=VSS}
T {wire estimate} 1165 2655 0 0 0.18 0.18 {}
C {capa.sym} 1460 2730 0 0 {name=Cw_loop_en value=10f m=1}
C {lab_pin.sym} 1460 2700 0 0 {name=l256 lab=loop_en}
C {lab_pin.sym} 1460 2760 0 0 {name=l257 lab=VSS}
T {wire estimate} 1505 2655 0 0 0.18 0.18 {}
C {capa.sym} 1800 2730 0 0 {name=Cw_icp value=10f m=1}
C {lab_pin.sym} 1800 2700 0 0 {name=l258 lab=icp}
C {lab_pin.sym} 1800 2760 0 0 {name=l259 lab=VSS}
T {wire estimate} 1845 2655 0 0 0.18 0.18 {}
C {capa.sym} 2140 2730 0 0 {name=Cw_vpreset value=10f m=1}
C {lab_pin.sym} 2140 2700 0 0 {name=l260 lab=vpreset}
C {lab_pin.sym} 2140 2760 0 0 {name=l261 lab=VSS}
T {wire estimate} 2185 2655 0 0 0.18 0.18 {}
C {capa.sym} 2480 2730 0 0 {name=Cw_vctrl value=10f m=1}
C {lab_pin.sym} 2480 2700 0 0 {name=l262 lab=vctrl}
C {lab_pin.sym} 2480 2760 0 0 {name=l263 lab=VSS}
T {wire estimate} 2525 2655 0 0 0.18 0.18 {}
T {DUMMY SINK FOR DN-ONLY PULSES} 2900 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 890 0 0 {name=MP_pp_leg L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 860 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 2940 890 0 0 {name=l265 lab=icp}
C {lab_pin.sym} 2980 920 0 0 {name=l266 lab=pp_bias}
C {lab_pin.sym} 2980 890 0 0 {name=l267 lab=VDD}
T {50 uA, as the replica leg} 3005 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 890 0 0 {name=MN_pp_diode L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 860 0 0 {name=l268 lab=pp_bias}
C {lab_pin.sym} 3280 890 0 0 {name=l269 lab=pp_bias}
C {lab_pin.sym} 3320 920 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 3320 890 0 0 {name=l271 lab=VSS}
T {1/14 of the sink copy} 3345 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 890 0 0 {name=MN_pp_sink L=0.5 W=140 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 860 0 0 {name=l272 lab=dummy}
C {lab_pin.sym} 3620 890 0 0 {name=l273 lab=pp_bias}
C {lab_pin.sym} 3660 920 0 0 {name=l274 lab=pp_src}
C {lab_pin.sym} 3660 890 0 0 {name=l275 lab=VSS}
T {500 uA at tt, L 0.5 keeps its gate charge small} 3685 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 890 0 0 {name=MN_pp_switch L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 860 0 0 {name=l276 lab=pp_src}
C {lab_pin.sym} 3960 890 0 0 {name=l277 lab=pp_on}
C {lab_pin.sym} 4000 920 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 4000 890 0 0 {name=l279 lab=VSS}
T {switched at the source, so dummy sees no drain swing} 4025 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 890 0 0 {name=C_pp1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4320 860 0 0 {name=l280 lab=pp_bias}
C {lab_pin.sym} 4320 920 0 0 {name=l281 lab=VSS}
T {4 x 1.8 pF: holds pp_bias through the switch kick} 4365 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4660 890 0 0 {name=C_pp2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4660 860 0 0 {name=l282 lab=pp_bias}
C {lab_pin.sym} 4660 920 0 0 {name=l283 lab=VSS}
T {4 x 1.8 pF: holds pp_bias through the switch kick} 4705 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 890 0 0 {name=C_pp3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 860 0 0 {name=l284 lab=pp_bias}
C {lab_pin.sym} 5000 920 0 0 {name=l285 lab=VSS}
T {4 x 1.8 pF: holds pp_bias through the switch kick} 5045 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5340 890 0 0 {name=C_pp4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5340 860 0 0 {name=l286 lab=pp_bias}
C {lab_pin.sym} 5340 920 0 0 {name=l287 lab=VSS}
T {4 x 1.8 pF: holds pp_bias through the switch kick} 5385 815 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1120 0 0 {name=MP_pp_nand_a L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1090 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 2940 1120 0 0 {name=l289 lab=dn}
C {lab_pin.sym} 2980 1150 0 0 {name=l290 lab=pp_onb}
C {lab_pin.sym} 2980 1120 0 0 {name=l291 lab=VDD}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 3005 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1120 0 0 {name=MP_pp_nand_b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1090 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 3280 1120 0 0 {name=l293 lab=upb}
C {lab_pin.sym} 3320 1150 0 0 {name=l294 lab=pp_onb}
C {lab_pin.sym} 3320 1120 0 0 {name=l295 lab=VDD}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 3345 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1120 0 0 {name=MP_pp_nand_c L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 1090 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 3620 1120 0 0 {name=l297 lab=loop_en}
C {lab_pin.sym} 3660 1150 0 0 {name=l298 lab=pp_onb}
C {lab_pin.sym} 3660 1120 0 0 {name=l299 lab=VDD}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 3685 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1120 0 0 {name=MN_pp_nand_a L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1090 0 0 {name=l300 lab=pp_onb}
C {lab_pin.sym} 3960 1120 0 0 {name=l301 lab=dn}
C {lab_pin.sym} 4000 1150 0 0 {name=l302 lab=pp_n1}
C {lab_pin.sym} 4000 1120 0 0 {name=l303 lab=VSS}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 4025 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1120 0 0 {name=MN_pp_nand_b L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1090 0 0 {name=l304 lab=pp_n1}
C {lab_pin.sym} 4300 1120 0 0 {name=l305 lab=upb}
C {lab_pin.sym} 4340 1150 0 0 {name=l306 lab=pp_n2}
C {lab_pin.sym} 4340 1120 0 0 {name=l307 lab=VSS}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 4365 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4660 1120 0 0 {name=MN_pp_nand_c L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 1090 0 0 {name=l308 lab=pp_n2}
C {lab_pin.sym} 4640 1120 0 0 {name=l309 lab=loop_en}
C {lab_pin.sym} 4680 1150 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 4680 1120 0 0 {name=l311 lab=VSS}
T {NAND3 on the PFD outputs, one stage ahead of the pump drivers} 4705 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1120 0 0 {name=MP_pp_drive L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1090 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 4980 1120 0 0 {name=l313 lab=pp_onb}
C {lab_pin.sym} 5020 1150 0 0 {name=l314 lab=pp_on}
C {lab_pin.sym} 5020 1120 0 0 {name=l315 lab=VDD}
T {16/8: drives the 30 um switch gate} 5045 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5340 1120 0 0 {name=MN_pp_drive L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 1090 0 0 {name=l316 lab=pp_on}
C {lab_pin.sym} 5320 1120 0 0 {name=l317 lab=pp_onb}
C {lab_pin.sym} 5360 1150 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 5360 1120 0 0 {name=l319 lab=VSS}
T {16/8: drives the 30 um switch gate} 5385 1045 0 0 0.18 0.18 {}
