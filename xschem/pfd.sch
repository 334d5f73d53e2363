v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 200 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -200 230 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -200 260 0 0 {name=pref lab=ref}
C {ipin.sym} -200 290 0 0 {name=pfb lab=fb}
C {opin.sym} -200 320 0 0 {name=pup lab=up}
C {opin.sym} -200 350 0 0 {name=pupb lab=upb}
C {opin.sym} -200 380 0 0 {name=pdn lab=dn}
C {opin.sym} -200 410 0 0 {name=pdnb lab=dnb}
T {INPUT BUFFER REF} 60 100 0 0 0.3 0.3 {}
T {FLIP-FLOP UP, D HIGH, CLEAR LOW} 60 320 0 0 0.3 0.3 {}
T {OUTPUT PAIR UP} 60 980 0 0 0.3 0.3 {}
T {INPUT BUFFER FB} 60 1200 0 0 0.3 0.3 {}
T {FLIP-FLOP DN, D HIGH, CLEAR LOW} 60 1420 0 0 0.3 0.3 {}
T {OUTPUT PAIR DN} 60 2080 0 0 0.3 0.3 {}
T {RESET} 60 2300 0 0 0.3 0.3 {}
T {WIRE} 60 2520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MP_up_in1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=up_clkb}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=VDD}
T {same buffer on both inputs} 145 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_up_in1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=up_clkb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MP_up_in2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l10 lab=up_clkb}
C {lab_pin.sym} 720 230 0 0 {name=l11 lab=up_clk}
C {lab_pin.sym} 720 200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN_up_in2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l13 lab=up_clk}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=up_clkb}
C {lab_pin.sym} 1020 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MP_up_g1_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=l18 lab=up_n4}
C {lab_pin.sym} 120 450 0 0 {name=l19 lab=up_n1}
C {lab_pin.sym} 120 420 0 0 {name=l20 lab=VDD}
T {small: 45 MHz, power} 145 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=MP_up_g1_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 420 0 0 {name=l22 lab=up_n2}
C {lab_pin.sym} 420 450 0 0 {name=l23 lab=up_n1}
C {lab_pin.sym} 420 420 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MN_up_g1_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l25 lab=up_n1}
C {lab_pin.sym} 680 420 0 0 {name=l26 lab=up_n4}
C {lab_pin.sym} 720 450 0 0 {name=l27 lab=up_g1_s1}
C {lab_pin.sym} 720 420 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MN_up_g1_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l29 lab=up_g1_s1}
C {lab_pin.sym} 980 420 0 0 {name=l30 lab=up_n2}
C {lab_pin.sym} 1020 450 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MP_up_g2_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 420 0 0 {name=l34 lab=up_n1}
C {lab_pin.sym} 1320 450 0 0 {name=l35 lab=up_n2}
C {lab_pin.sym} 1320 420 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 420 0 0 {name=MP_up_g2_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 420 0 0 {name=l38 lab=reset_n}
C {lab_pin.sym} 1620 450 0 0 {name=l39 lab=up_n2}
C {lab_pin.sym} 1620 420 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=MP_up_g2_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1880 420 0 0 {name=l42 lab=up_clk}
C {lab_pin.sym} 1920 450 0 0 {name=l43 lab=up_n2}
C {lab_pin.sym} 1920 420 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MN_up_g2_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 390 0 0 {name=l45 lab=up_n2}
C {lab_pin.sym} 2180 420 0 0 {name=l46 lab=up_n1}
C {lab_pin.sym} 2220 450 0 0 {name=l47 lab=up_g2_s1}
C {lab_pin.sym} 2220 420 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 420 0 0 {name=MN_up_g2_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 390 0 0 {name=l49 lab=up_g2_s1}
C {lab_pin.sym} 2480 420 0 0 {name=l50 lab=reset_n}
C {lab_pin.sym} 2520 450 0 0 {name=l51 lab=up_g2_s2}
C {lab_pin.sym} 2520 420 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MN_up_g2_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 0 {name=l53 lab=up_g2_s2}
C {lab_pin.sym} 2780 420 0 0 {name=l54 lab=up_clk}
C {lab_pin.sym} 2820 450 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2820 420 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=MP_up_g3_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l58 lab=up_n2}
C {lab_pin.sym} 120 670 0 0 {name=l59 lab=up_n3}
C {lab_pin.sym} 120 640 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MP_up_g3_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 380 640 0 0 {name=l62 lab=up_clk}
C {lab_pin.sym} 420 670 0 0 {name=l63 lab=up_n3}
C {lab_pin.sym} 420 640 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=MP_up_g3_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 680 640 0 0 {name=l66 lab=up_n4}
C {lab_pin.sym} 720 670 0 0 {name=l67 lab=up_n3}
C {lab_pin.sym} 720 640 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MN_up_g3_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l69 lab=up_n3}
C {lab_pin.sym} 980 640 0 0 {name=l70 lab=up_n2}
C {lab_pin.sym} 1020 670 0 0 {name=l71 lab=up_g3_s1}
C {lab_pin.sym} 1020 640 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MN_up_g3_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l73 lab=up_g3_s1}
C {lab_pin.sym} 1280 640 0 0 {name=l74 lab=up_clk}
C {lab_pin.sym} 1320 670 0 0 {name=l75 lab=up_g3_s2}
C {lab_pin.sym} 1320 640 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MN_up_g3_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l77 lab=up_g3_s2}
C {lab_pin.sym} 1580 640 0 0 {name=l78 lab=up_n4}
C {lab_pin.sym} 1620 670 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 640 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MP_up_g4_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 610 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1880 640 0 0 {name=l82 lab=up_n3}
C {lab_pin.sym} 1920 670 0 0 {name=l83 lab=up_n4}
C {lab_pin.sym} 1920 640 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 640 0 0 {name=MP_up_g4_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 610 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2180 640 0 0 {name=l86 lab=reset_n}
C {lab_pin.sym} 2220 670 0 0 {name=l87 lab=up_n4}
C {lab_pin.sym} 2220 640 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MN_up_g4_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 610 0 0 {name=l89 lab=up_n4}
C {lab_pin.sym} 2480 640 0 0 {name=l90 lab=up_n3}
C {lab_pin.sym} 2520 670 0 0 {name=l91 lab=up_g4_s1}
C {lab_pin.sym} 2520 640 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MN_up_g4_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 0 {name=l93 lab=up_g4_s1}
C {lab_pin.sym} 2780 640 0 0 {name=l94 lab=reset_n}
C {lab_pin.sym} 2820 670 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 640 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=MP_up_g5_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 80 860 0 0 {name=l98 lab=up_n2}
C {lab_pin.sym} 120 890 0 0 {name=l99 lab=up_q}
C {lab_pin.sym} 120 860 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 860 0 0 {name=MP_up_g5_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 380 860 0 0 {name=l102 lab=up_qb}
C {lab_pin.sym} 420 890 0 0 {name=l103 lab=up_q}
C {lab_pin.sym} 420 860 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=MN_up_g5_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l105 lab=up_q}
C {lab_pin.sym} 680 860 0 0 {name=l106 lab=up_n2}
C {lab_pin.sym} 720 890 0 0 {name=l107 lab=up_g5_s1}
C {lab_pin.sym} 720 860 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MN_up_g5_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l109 lab=up_g5_s1}
C {lab_pin.sym} 980 860 0 0 {name=l110 lab=up_qb}
C {lab_pin.sym} 1020 890 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 860 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 860 0 0 {name=MP_up_g6_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1280 860 0 0 {name=l114 lab=up_q}
C {lab_pin.sym} 1320 890 0 0 {name=l115 lab=up_qb}
C {lab_pin.sym} 1320 860 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MP_up_g6_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1580 860 0 0 {name=l118 lab=up_n3}
C {lab_pin.sym} 1620 890 0 0 {name=l119 lab=up_qb}
C {lab_pin.sym} 1620 860 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 860 0 0 {name=MP_up_g6_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 830 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1880 860 0 0 {name=l122 lab=reset_n}
C {lab_pin.sym} 1920 890 0 0 {name=l123 lab=up_qb}
C {lab_pin.sym} 1920 860 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 860 0 0 {name=MN_up_g6_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l125 lab=up_qb}
C {lab_pin.sym} 2180 860 0 0 {name=l126 lab=up_q}
C {lab_pin.sym} 2220 890 0 0 {name=l127 lab=up_g6_s1}
C {lab_pin.sym} 2220 860 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=MN_up_g6_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l129 lab=up_g6_s1}
C {lab_pin.sym} 2480 860 0 0 {name=l130 lab=up_n3}
C {lab_pin.sym} 2520 890 0 0 {name=l131 lab=up_g6_s2}
C {lab_pin.sym} 2520 860 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 860 0 0 {name=MN_up_g6_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l133 lab=up_g6_s2}
C {lab_pin.sym} 2780 860 0 0 {name=l134 lab=reset_n}
C {lab_pin.sym} 2820 890 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 860 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1080 0 0 {name=MP_up_out1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 80 1080 0 0 {name=l138 lab=up_q}
C {lab_pin.sym} 120 1110 0 0 {name=l139 lab=up_x}
C {lab_pin.sym} 120 1080 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MN_up_out1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l141 lab=up_x}
C {lab_pin.sym} 380 1080 0 0 {name=l142 lab=up_q}
C {lab_pin.sym} 420 1110 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 420 1080 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1080 0 0 {name=MP_up_out2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1050 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 680 1080 0 0 {name=l146 lab=up_x}
C {lab_pin.sym} 720 1110 0 0 {name=l147 lab=up}
C {lab_pin.sym} 720 1080 0 0 {name=l148 lab=VDD}
T {drives one pump gate input} 745 1005 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=MN_up_out2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 0 {name=l149 lab=up}
C {lab_pin.sym} 980 1080 0 0 {name=l150 lab=up_x}
C {lab_pin.sym} 1020 1110 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1020 1080 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=MN_up_pass L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1050 0 0 {name=l153 lab=upb}
C {lab_pin.sym} 1280 1080 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1320 1110 0 0 {name=l155 lab=up_x}
C {lab_pin.sym} 1320 1080 0 0 {name=l156 lab=VSS}
T {pass gate matches the second inverter delay} 1345 1005 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1080 0 0 {name=MP_up_pass L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l157 lab=up_x}
C {lab_pin.sym} 1580 1080 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1620 1110 0 0 {name=l159 lab=upb}
C {lab_pin.sym} 1620 1080 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MP_dn_in1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l162 lab=fb}
C {lab_pin.sym} 120 1330 0 0 {name=l163 lab=dn_clkb}
C {lab_pin.sym} 120 1300 0 0 {name=l164 lab=VDD}
T {threshold near 0.8 V for the 1.5 V fb swing} 145 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MN_dn_in1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l165 lab=dn_clkb}
C {lab_pin.sym} 380 1300 0 0 {name=l166 lab=fb}
C {lab_pin.sym} 420 1330 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MP_dn_in2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 680 1300 0 0 {name=l170 lab=dn_clkb}
C {lab_pin.sym} 720 1330 0 0 {name=l171 lab=dn_clk}
C {lab_pin.sym} 720 1300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MN_dn_in2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l173 lab=dn_clk}
C {lab_pin.sym} 980 1300 0 0 {name=l174 lab=dn_clkb}
C {lab_pin.sym} 1020 1330 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1020 1300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=MP_dn_g1_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 80 1520 0 0 {name=l178 lab=dn_n4}
C {lab_pin.sym} 120 1550 0 0 {name=l179 lab=dn_n1}
C {lab_pin.sym} 120 1520 0 0 {name=l180 lab=VDD}
T {small: 45 MHz, power} 145 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1520 0 0 {name=MP_dn_g1_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1490 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 380 1520 0 0 {name=l182 lab=dn_n2}
C {lab_pin.sym} 420 1550 0 0 {name=l183 lab=dn_n1}
C {lab_pin.sym} 420 1520 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1520 0 0 {name=MN_dn_g1_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1490 0 0 {name=l185 lab=dn_n1}
C {lab_pin.sym} 680 1520 0 0 {name=l186 lab=dn_n4}
C {lab_pin.sym} 720 1550 0 0 {name=l187 lab=dn_g1_s1}
C {lab_pin.sym} 720 1520 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1520 0 0 {name=MN_dn_g1_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1490 0 0 {name=l189 lab=dn_g1_s1}
C {lab_pin.sym} 980 1520 0 0 {name=l190 lab=dn_n2}
C {lab_pin.sym} 1020 1550 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1020 1520 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1520 0 0 {name=MP_dn_g2_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1490 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1280 1520 0 0 {name=l194 lab=dn_n1}
C {lab_pin.sym} 1320 1550 0 0 {name=l195 lab=dn_n2}
C {lab_pin.sym} 1320 1520 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1520 0 0 {name=MP_dn_g2_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 1580 1520 0 0 {name=l198 lab=reset_n}
C {lab_pin.sym} 1620 1550 0 0 {name=l199 lab=dn_n2}
C {lab_pin.sym} 1620 1520 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1520 0 0 {name=MP_dn_g2_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1490 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1880 1520 0 0 {name=l202 lab=dn_clk}
C {lab_pin.sym} 1920 1550 0 0 {name=l203 lab=dn_n2}
C {lab_pin.sym} 1920 1520 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1520 0 0 {name=MN_dn_g2_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1490 0 0 {name=l205 lab=dn_n2}
C {lab_pin.sym} 2180 1520 0 0 {name=l206 lab=dn_n1}
C {lab_pin.sym} 2220 1550 0 0 {name=l207 lab=dn_g2_s1}
C {lab_pin.sym} 2220 1520 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1520 0 0 {name=MN_dn_g2_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1490 0 0 {name=l209 lab=dn_g2_s1}
C {lab_pin.sym} 2480 1520 0 0 {name=l210 lab=reset_n}
C {lab_pin.sym} 2520 1550 0 0 {name=l211 lab=dn_g2_s2}
C {lab_pin.sym} 2520 1520 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1520 0 0 {name=MN_dn_g2_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1490 0 0 {name=l213 lab=dn_g2_s2}
C {lab_pin.sym} 2780 1520 0 0 {name=l214 lab=dn_clk}
C {lab_pin.sym} 2820 1550 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2820 1520 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1740 0 0 {name=MP_dn_g3_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1710 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 80 1740 0 0 {name=l218 lab=dn_n2}
C {lab_pin.sym} 120 1770 0 0 {name=l219 lab=dn_n3}
C {lab_pin.sym} 120 1740 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1740 0 0 {name=MP_dn_g3_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1710 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 380 1740 0 0 {name=l222 lab=dn_clk}
C {lab_pin.sym} 420 1770 0 0 {name=l223 lab=dn_n3}
C {lab_pin.sym} 420 1740 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1740 0 0 {name=MP_dn_g3_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1710 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 680 1740 0 0 {name=l226 lab=dn_n4}
C {lab_pin.sym} 720 1770 0 0 {name=l227 lab=dn_n3}
C {lab_pin.sym} 720 1740 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1740 0 0 {name=MN_dn_g3_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1710 0 0 {name=l229 lab=dn_n3}
C {lab_pin.sym} 980 1740 0 0 {name=l230 lab=dn_n2}
C {lab_pin.sym} 1020 1770 0 0 {name=l231 lab=dn_g3_s1}
C {lab_pin.sym} 1020 1740 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1740 0 0 {name=MN_dn_g3_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1710 0 0 {name=l233 lab=dn_g3_s1}
C {lab_pin.sym} 1280 1740 0 0 {name=l234 lab=dn_clk}
C {lab_pin.sym} 1320 1770 0 0 {name=l235 lab=dn_g3_s2}
C {lab_pin.sym} 1320 1740 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1740 0 0 {name=MN_dn_g3_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l237 lab=dn_g3_s2}
C {lab_pin.sym} 1580 1740 0 0 {name=l238 lab=dn_n4}
C {lab_pin.sym} 1620 1770 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1620 1740 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1740 0 0 {name=MP_dn_g4_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1710 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1880 1740 0 0 {name=l242 lab=dn_n3}
C {lab_pin.sym} 1920 1770 0 0 {name=l243 lab=dn_n4}
C {lab_pin.sym} 1920 1740 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1740 0 0 {name=MP_dn_g4_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1710 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 2180 1740 0 0 {name=l246 lab=reset_n}
C {lab_pin.sym} 2220 1770 0 0 {name=l247 lab=dn_n4}
C {lab_pin.sym} 2220 1740 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1740 0 0 {name=MN_dn_g4_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1710 0 0 {name=l249 lab=dn_n4}
C {lab_pin.sym} 2480 1740 0 0 {name=l250 lab=dn_n3}
C {lab_pin.sym} 2520 1770 0 0 {name=l251 lab=dn_g4_s1}
C {lab_pin.sym} 2520 1740 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1740 0 0 {name=MN_dn_g4_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1710 0 0 {name=l253 lab=dn_g4_s1}
C {lab_pin.sym} 2780 1740 0 0 {name=l254 lab=reset_n}
C {lab_pin.sym} 2820 1770 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2820 1740 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1960 0 0 {name=MP_dn_g5_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1930 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 80 1960 0 0 {name=l258 lab=dn_n2}
C {lab_pin.sym} 120 1990 0 0 {name=l259 lab=dn_q}
C {lab_pin.sym} 120 1960 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1960 0 0 {name=MP_dn_g5_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1930 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 380 1960 0 0 {name=l262 lab=dn_qb}
C {lab_pin.sym} 420 1990 0 0 {name=l263 lab=dn_q}
C {lab_pin.sym} 420 1960 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1960 0 0 {name=MN_dn_g5_a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1930 0 0 {name=l265 lab=dn_q}
C {lab_pin.sym} 680 1960 0 0 {name=l266 lab=dn_n2}
C {lab_pin.sym} 720 1990 0 0 {name=l267 lab=dn_g5_s1}
C {lab_pin.sym} 720 1960 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1960 0 0 {name=MN_dn_g5_b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 0 {name=l269 lab=dn_g5_s1}
C {lab_pin.sym} 980 1960 0 0 {name=l270 lab=dn_qb}
C {lab_pin.sym} 1020 1990 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1020 1960 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1960 0 0 {name=MP_dn_g6_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1280 1960 0 0 {name=l274 lab=dn_q}
C {lab_pin.sym} 1320 1990 0 0 {name=l275 lab=dn_qb}
C {lab_pin.sym} 1320 1960 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1960 0 0 {name=MP_dn_g6_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1930 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 1580 1960 0 0 {name=l278 lab=dn_n3}
C {lab_pin.sym} 1620 1990 0 0 {name=l279 lab=dn_qb}
C {lab_pin.sym} 1620 1960 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1960 0 0 {name=MP_dn_g6_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1930 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1880 1960 0 0 {name=l282 lab=reset_n}
C {lab_pin.sym} 1920 1990 0 0 {name=l283 lab=dn_qb}
C {lab_pin.sym} 1920 1960 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1960 0 0 {name=MN_dn_g6_a L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1930 0 0 {name=l285 lab=dn_qb}
C {lab_pin.sym} 2180 1960 0 0 {name=l286 lab=dn_q}
C {lab_pin.sym} 2220 1990 0 0 {name=l287 lab=dn_g6_s1}
C {lab_pin.sym} 2220 1960 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1960 0 0 {name=MN_dn_g6_b L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1930 0 0 {name=l289 lab=dn_g6_s1}
C {lab_pin.sym} 2480 1960 0 0 {name=l290 lab=dn_n3}
C {lab_pin.sym} 2520 1990 0 0 {name=l291 lab=dn_g6_s2}
C {lab_pin.sym} 2520 1960 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1960 0 0 {name=MN_dn_g6_c L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1930 0 0 {name=l293 lab=dn_g6_s2}
C {lab_pin.sym} 2780 1960 0 0 {name=l294 lab=reset_n}
C {lab_pin.sym} 2820 1990 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 2820 1960 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 2180 0 0 {name=MP_dn_out1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2150 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 80 2180 0 0 {name=l298 lab=dn_q}
C {lab_pin.sym} 120 2210 0 0 {name=l299 lab=dn_x}
C {lab_pin.sym} 120 2180 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2180 0 0 {name=MN_dn_out1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 0 {name=l301 lab=dn_x}
C {lab_pin.sym} 380 2180 0 0 {name=l302 lab=dn_q}
C {lab_pin.sym} 420 2210 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 420 2180 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2180 0 0 {name=MP_dn_out2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2150 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 680 2180 0 0 {name=l306 lab=dn_x}
C {lab_pin.sym} 720 2210 0 0 {name=l307 lab=dn}
C {lab_pin.sym} 720 2180 0 0 {name=l308 lab=VDD}
T {drives one pump gate input} 745 2105 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2180 0 0 {name=MN_dn_out2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2150 0 0 {name=l309 lab=dn}
C {lab_pin.sym} 980 2180 0 0 {name=l310 lab=dn_x}
C {lab_pin.sym} 1020 2210 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1020 2180 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2180 0 0 {name=MN_dn_pass L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2150 0 0 {name=l313 lab=dnb}
C {lab_pin.sym} 1280 2180 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 1320 2210 0 0 {name=l315 lab=dn_x}
C {lab_pin.sym} 1320 2180 0 0 {name=l316 lab=VSS}
T {pass gate matches the second inverter delay} 1345 2105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2180 0 0 {name=MP_dn_pass L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 0 {name=l317 lab=dn_x}
C {lab_pin.sym} 1580 2180 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1620 2210 0 0 {name=l319 lab=dnb}
C {lab_pin.sym} 1620 2180 0 0 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MP_up_sense L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 80 2400 0 0 {name=l322 lab=up_q}
C {lab_pin.sym} 120 2430 0 0 {name=l323 lab=up_qr}
C {lab_pin.sym} 120 2400 0 0 {name=l324 lab=VDD}
T {keeps the reset gate off the Q node: its Miller charge bent the transfer near zero} 145 2325 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MN_up_sense L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l325 lab=up_qr}
C {lab_pin.sym} 380 2400 0 0 {name=l326 lab=up_q}
C {lab_pin.sym} 420 2430 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 420 2400 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2400 0 0 {name=MP_dn_sense L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 680 2400 0 0 {name=l330 lab=dn_q}
C {lab_pin.sym} 720 2430 0 0 {name=l331 lab=dn_qr}
C {lab_pin.sym} 720 2400 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MN_dn_sense L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l333 lab=dn_qr}
C {lab_pin.sym} 980 2400 0 0 {name=l334 lab=dn_q}
C {lab_pin.sym} 1020 2430 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MP_reset_or_a L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1280 2400 0 0 {name=l338 lab=up_qr}
C {lab_pin.sym} 1320 2430 0 0 {name=l339 lab=reset_or_s1}
C {lab_pin.sym} 1320 2400 0 0 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MP_reset_or_b L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l341 lab=reset_or_s1}
C {lab_pin.sym} 1580 2400 0 0 {name=l342 lab=dn_qr}
C {lab_pin.sym} 1620 2430 0 0 {name=l343 lab=reset}
C {lab_pin.sym} 1620 2400 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2400 0 0 {name=MN_reset_or_a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l345 lab=reset}
C {lab_pin.sym} 1880 2400 0 0 {name=l346 lab=up_qr}
C {lab_pin.sym} 1920 2430 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1920 2400 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2400 0 0 {name=MN_reset_or_b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l349 lab=reset}
C {lab_pin.sym} 2180 2400 0 0 {name=l350 lab=dn_qr}
C {lab_pin.sym} 2220 2430 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 2220 2400 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2400 0 0 {name=MP_reset_drive L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 2480 2400 0 0 {name=l354 lab=reset}
C {lab_pin.sym} 2520 2430 0 0 {name=l355 lab=reset_n}
C {lab_pin.sym} 2520 2400 0 0 {name=l356 lab=VDD}
T {drives six clear inputs} 2545 2325 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MN_reset_drive L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l357 lab=reset_n}
C {lab_pin.sym} 2780 2400 0 0 {name=l358 lab=reset}
C {lab_pin.sym} 2820 2430 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 2820 2400 0 0 {name=l360 lab=VSS}
C {capa.sym} 100 2620 0 0 {name=Cw_ref value=5f m=1}
C {lab_pin.sym} 100 2590 0 0 {name=l361 lab=ref}
C {lab_pin.sym} 100 2650 0 0 {name=l362 lab=VSS}
T {wire estimate} 145 2545 0 0 0.18 0.18 {}
C {capa.sym} 400 2620 0 0 {name=Cw_fb value=5f m=1}
C {lab_pin.sym} 400 2590 0 0 {name=l363 lab=fb}
C {lab_pin.sym} 400 2650 0 0 {name=l364 lab=VSS}
T {wire estimate} 445 2545 0 0 0.18 0.18 {}
C {capa.sym} 700 2620 0 0 {name=Cw_up value=5f m=1}
C {lab_pin.sym} 700 2590 0 0 {name=l365 lab=up}
C {lab_pin.sym} 700 2650 0 0 {name=l366 lab=VSS}
T {wire estimate} 745 2545 0 0 0.18 0.18 {}
C {capa.sym} 1000 2620 0 0 {name=Cw_upb value=5f m=1}
C {lab_pin.sym} 1000 2590 0 0 {name=l367 lab=upb}
C {lab_pin.sym} 1000 2650 0 0 {name=l368 lab=VSS}
T {wire estimate} 1045 2545 0 0 0.18 0.18 {}
C {capa.sym} 1300 2620 0 0 {name=Cw_dn value=5f m=1}
C {lab_pin.sym} 1300 2590 0 0 {name=l369 lab=dn}
C {lab_pin.sym} 1300 2650 0 0 {name=l370 lab=VSS}
T {wire estimate} 1345 2545 0 0 0.18 0.18 {}
C {capa.sym} 1600 2620 0 0 {name=Cw_dnb value=5f m=1}
C {lab_pin.sym} 1600 2590 0 0 {name=l371 lab=dnb}
C {lab_pin.sym} 1600 2650 0 0 {name=l372 lab=VSS}
T {wire estimate} 1645 2545 0 0 0.18 0.18 {}
