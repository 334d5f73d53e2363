v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vtail}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=vvar1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=vvar2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=vvar3}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vco_p}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vco_n}
T {CORE} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=Mtail L=1 W=720 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -590 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 120 -530 0 1 {name=l3 lab=vtop}
C {lab_pin.sym} 120 -560 0 1 {name=l4 lab=VDD}
T {L=1 for output resistance; W=720 gives 2.8 mA at Vsg=1.33 V and keeps 0.3 V across it at ss} 170 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=Mp1 L=0.35 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l5 lab=vtop}
C {lab_pin.sym} -20 -360 0 0 {name=l6 lab=vco_n}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=vco_p}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=vtop}
T {lvt at its minimum L; W=96 balances tail headroom at ss against amplitude pushing} 70 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -360 0 0 {name=Mp2 L=0.35 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l9 lab=vtop}
C {lab_pin.sym} 380 -360 0 0 {name=l10 lab=vco_p}
C {lab_pin.sym} 420 -330 0 1 {name=l11 lab=vco_n}
C {lab_pin.sym} 420 -360 0 1 {name=l12 lab=vtop}
T {matches Mp1; well on vtop, away from VDD} 470 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=Mn1 L=0.15 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l13 lab=vco_p}
C {lab_pin.sym} -20 -160 0 0 {name=l14 lab=vco_n}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=VSS}
T {lvt for headroom; W=48 starts the tank at ss with margin, wider adds pushing} 70 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=Mn2 L=0.15 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l17 lab=vco_n}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=vco_p}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l20 lab=VSS}
T {matches Mn1} 470 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=Cfix model=cap_mim_m3_1 W=30.2 L=30.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l21 lab=vco_p}
C {lab_pin.sym} 900 -270 0 1 {name=l22 lab=vco_n}
T {fixed tank C, puts 1.44 GHz within 0.15 V of the 0.9 V preset at tt, ss and ff} 940 -345 0 0 0.2 0.2 {}
T {VARACTOR SLICES} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cc1p model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=vco_p}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=g1p}
T {1.75 pF, only 2.6 times the slice maximum C, so the lowest slice tunes less and the gain stays flat below 0.8 V} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=Rv1p L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=vvar1}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=g1p}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=VSS}
T {7.9 k: about 20 ns on the gate bias} 40 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=Mv1p L=0.5 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l28 lab=vctrl}
C {lab_pin.sym} -20 600 0 0 {name=l29 lab=g1p}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=vctrl}
C {lab_pin.sym} 20 600 0 1 {name=l31 lab=VSS}
T {native nfet in inversion: source and drain on vctrl, body on VSS; its near-zero Vt puts the knee about 0.2 V above vvar1} 70 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 200 0 0 {name=Cc1n model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 170 0 1 {name=l32 lab=vco_n}
C {lab_pin.sym} 550 230 0 1 {name=l33 lab=g1n}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 400 0 0 {name=Rv1n L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 550 370 0 1 {name=l34 lab=vvar1}
C {lab_pin.sym} 550 430 0 1 {name=l35 lab=g1n}
C {lab_pin.sym} 530 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 550 600 0 0 {name=Mv1n L=0.5 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 570 570 0 1 {name=l37 lab=vctrl}
C {lab_pin.sym} 530 600 0 0 {name=l38 lab=g1n}
C {lab_pin.sym} 570 630 0 1 {name=l39 lab=vctrl}
C {lab_pin.sym} 570 600 0 1 {name=l40 lab=VSS}
T {matches the other side} 620 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=Cc2pa model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l41 lab=vco_p}
C {lab_pin.sym} 1100 230 0 1 {name=l42 lab=g2p}
T {about 5 times the slice maximum C, keeps 70 % of its tuning} 1140 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 200 0 0 {name=Cc2pb model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l43 lab=vco_p}
C {lab_pin.sym} 1250 230 0 1 {name=l44 lab=g2p}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 400 0 0 {name=Rv2p L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 1 {name=l45 lab=vvar2}
C {lab_pin.sym} 1100 430 0 1 {name=l46 lab=g2p}
C {lab_pin.sym} 1080 400 0 0 {name=l47 lab=VSS}
T {7.9 k: about 30 ns on the gate bias} 1140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 600 0 0 {name=Mv2p L=0.5 W=360 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l48 lab=vctrl}
C {lab_pin.sym} 1080 600 0 0 {name=l49 lab=g2p}
C {lab_pin.sym} 1120 630 0 1 {name=l50 lab=vctrl}
C {lab_pin.sym} 1120 600 0 1 {name=l51 lab=VSS}
T {middle slice; C falls as vctrl rises past vvar2 + 0.2 V} 1170 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 200 0 0 {name=Cc2na model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 170 0 1 {name=l52 lab=vco_n}
C {lab_pin.sym} 1650 230 0 1 {name=l53 lab=g2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=Cc2nb model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l54 lab=vco_n}
C {lab_pin.sym} 1800 230 0 1 {name=l55 lab=g2n}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 400 0 0 {name=Rv2n L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 370 0 1 {name=l56 lab=vvar2}
C {lab_pin.sym} 1650 430 0 1 {name=l57 lab=g2n}
C {lab_pin.sym} 1630 400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1650 600 0 0 {name=Mv2n L=0.5 W=360 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1670 570 0 1 {name=l59 lab=vctrl}
C {lab_pin.sym} 1630 600 0 0 {name=l60 lab=g2n}
C {lab_pin.sym} 1670 630 0 1 {name=l61 lab=vctrl}
C {lab_pin.sym} 1670 600 0 1 {name=l62 lab=VSS}
T {matches the other side} 1720 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=Cc3pa model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l63 lab=vco_p}
C {lab_pin.sym} 2200 230 0 1 {name=l64 lab=g3p}
T {about 5 times the slice maximum C, keeps 70 % of its tuning} 2240 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 200 0 0 {name=Cc3pb model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 170 0 1 {name=l65 lab=vco_p}
C {lab_pin.sym} 2350 230 0 1 {name=l66 lab=g3p}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 400 0 0 {name=Rv3p L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 1 {name=l67 lab=vvar3}
C {lab_pin.sym} 2200 430 0 1 {name=l68 lab=g3p}
C {lab_pin.sym} 2180 400 0 0 {name=l69 lab=VSS}
T {7.9 k: about 15 ns on the gate bias} 2240 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 600 0 0 {name=Mv3p L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l70 lab=vctrl}
C {lab_pin.sym} 2180 600 0 0 {name=l71 lab=g3p}
C {lab_pin.sym} 2220 630 0 1 {name=l72 lab=vctrl}
C {lab_pin.sym} 2220 600 0 1 {name=l73 lab=VSS}
T {400 : 360 : 160 um across the slices holds KVCO at 66 to 85 MHz/V from 0.6 to 1.2 V} 2270 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 200 0 0 {name=Cc3na model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 2750 170 0 1 {name=l74 lab=vco_n}
C {lab_pin.sym} 2750 230 0 1 {name=l75 lab=g3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 200 0 0 {name=Cc3nb model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l76 lab=vco_n}
C {lab_pin.sym} 2900 230 0 1 {name=l77 lab=g3n}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 400 0 0 {name=Rv3n L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2750 370 0 1 {name=l78 lab=vvar3}
C {lab_pin.sym} 2750 430 0 1 {name=l79 lab=g3n}
C {lab_pin.sym} 2730 400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2750 600 0 0 {name=Mv3n L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2770 570 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 2730 600 0 0 {name=l82 lab=g3n}
C {lab_pin.sym} 2770 630 0 1 {name=l83 lab=vctrl}
C {lab_pin.sym} 2770 600 0 1 {name=l84 lab=VSS}
T {matches the other side} 2820 555 0 0 0.2 0.2 {}
T {CAPACITOR BANK} 0 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cb0p model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l85 lab=vco_p}
C {lab_pin.sym} 0 1030 0 1 {name=l86 lab=s0p}
T {0.31 pF unit, about 33 MHz a step at 1.44 GHz} 40 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1000 0 0 {name=Cb0n model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 970 0 1 {name=l87 lab=vco_n}
C {lab_pin.sym} 150 1030 0 1 {name=l88 lab=s0n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Msw0 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=s0p}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=b0}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=s0n}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
T {Ron 30 ohm at ss, unit Q about 24} 70 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mpd0p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l93 lab=s0p}
C {lab_pin.sym} -20 1400 0 0 {name=l94 lab=b0}
C {lab_pin.sym} 20 1430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l96 lab=VSS}
T {holds the node at VSS when on, for full gate drive} 70 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mpd0n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l97 lab=s0n}
C {lab_pin.sym} 180 1400 0 0 {name=l98 lab=b0}
C {lab_pin.sym} 220 1430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l100 lab=VSS}
T {pull-down} 270 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=Rb0p L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l101 lab=vco_p}
C {lab_pin.sym} 0 1630 0 1 {name=l102 lab=s0p}
C {lab_pin.sym} -20 1600 0 0 {name=l103 lab=VSS}
T {50 k to the tank node: off nodes sit at the tank common mode, 17 ns time constant} 40 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1600 0 0 {name=Rb0n L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l104 lab=vco_n}
C {lab_pin.sym} 200 1630 0 1 {name=l105 lab=s0n}
C {lab_pin.sym} 180 1600 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=Cb1ap model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l107 lab=vco_p}
C {lab_pin.sym} 500 1030 0 1 {name=l108 lab=s1ap}
T {unit cap} 540 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1000 0 0 {name=Cb1an model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 970 0 1 {name=l109 lab=vco_n}
C {lab_pin.sym} 650 1030 0 1 {name=l110 lab=s1an}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=Msw1a L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l111 lab=s1ap}
C {lab_pin.sym} 480 1200 0 0 {name=l112 lab=b1}
C {lab_pin.sym} 520 1230 0 1 {name=l113 lab=s1an}
C {lab_pin.sym} 520 1200 0 1 {name=l114 lab=VSS}
T {unit switch} 570 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=Mpd1ap L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l115 lab=s1ap}
C {lab_pin.sym} 480 1400 0 0 {name=l116 lab=b1}
C {lab_pin.sym} 520 1430 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 520 1400 0 1 {name=l118 lab=VSS}
T {pull-down} 570 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=Mpd1an L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l119 lab=s1an}
C {lab_pin.sym} 680 1400 0 0 {name=l120 lab=b1}
C {lab_pin.sym} 720 1430 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 720 1400 0 1 {name=l122 lab=VSS}
T {pull-down} 770 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1600 0 0 {name=Rb1ap L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1570 0 1 {name=l123 lab=vco_p}
C {lab_pin.sym} 500 1630 0 1 {name=l124 lab=s1ap}
C {lab_pin.sym} 480 1600 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1600 0 0 {name=Rb1an L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1570 0 1 {name=l126 lab=vco_n}
C {lab_pin.sym} 700 1630 0 1 {name=l127 lab=s1an}
C {lab_pin.sym} 680 1600 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=Cb1bp model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l129 lab=vco_p}
C {lab_pin.sym} 1000 1030 0 1 {name=l130 lab=s1bp}
T {unit cap} 1040 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 1000 0 0 {name=Cb1bn model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 970 0 1 {name=l131 lab=vco_n}
C {lab_pin.sym} 1150 1030 0 1 {name=l132 lab=s1bn}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Msw1b L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l133 lab=s1bp}
C {lab_pin.sym} 980 1200 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 1020 1230 0 1 {name=l135 lab=s1bn}
C {lab_pin.sym} 1020 1200 0 1 {name=l136 lab=VSS}
T {unit switch} 1070 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=Mpd1bp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l137 lab=s1bp}
C {lab_pin.sym} 980 1400 0 0 {name=l138 lab=b1}
C {lab_pin.sym} 1020 1430 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l140 lab=VSS}
T {pull-down} 1070 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=Mpd1bn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l141 lab=s1bn}
C {lab_pin.sym} 1180 1400 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 1220 1430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l144 lab=VSS}
T {pull-down} 1270 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1600 0 0 {name=Rb1bp L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l145 lab=vco_p}
C {lab_pin.sym} 1000 1630 0 1 {name=l146 lab=s1bp}
C {lab_pin.sym} 980 1600 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=Rb1bn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l148 lab=vco_n}
C {lab_pin.sym} 1200 1630 0 1 {name=l149 lab=s1bn}
C {lab_pin.sym} 1180 1600 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=Cb2ap model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l151 lab=vco_p}
C {lab_pin.sym} 1500 1030 0 1 {name=l152 lab=s2ap}
T {unit cap} 1540 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 1000 0 0 {name=Cb2an model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 970 0 1 {name=l153 lab=vco_n}
C {lab_pin.sym} 1650 1030 0 1 {name=l154 lab=s2an}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Msw2a L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l155 lab=s2ap}
C {lab_pin.sym} 1480 1200 0 0 {name=l156 lab=b2}
C {lab_pin.sym} 1520 1230 0 1 {name=l157 lab=s2an}
C {lab_pin.sym} 1520 1200 0 1 {name=l158 lab=VSS}
T {unit switch} 1570 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=Mpd2ap L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l159 lab=s2ap}
C {lab_pin.sym} 1480 1400 0 0 {name=l160 lab=b2}
C {lab_pin.sym} 1520 1430 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1520 1400 0 1 {name=l162 lab=VSS}
T {pull-down} 1570 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=Mpd2an L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l163 lab=s2an}
C {lab_pin.sym} 1680 1400 0 0 {name=l164 lab=b2}
C {lab_pin.sym} 1720 1430 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1720 1400 0 1 {name=l166 lab=VSS}
T {pull-down} 1770 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1600 0 0 {name=Rb2ap L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1570 0 1 {name=l167 lab=vco_p}
C {lab_pin.sym} 1500 1630 0 1 {name=l168 lab=s2ap}
C {lab_pin.sym} 1480 1600 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1600 0 0 {name=Rb2an L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l170 lab=vco_n}
C {lab_pin.sym} 1700 1630 0 1 {name=l171 lab=s2an}
C {lab_pin.sym} 1680 1600 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=Cb2bp model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l173 lab=vco_p}
C {lab_pin.sym} 2000 1030 0 1 {name=l174 lab=s2bp}
T {unit cap} 2040 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 1000 0 0 {name=Cb2bn model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 970 0 1 {name=l175 lab=vco_n}
C {lab_pin.sym} 2150 1030 0 1 {name=l176 lab=s2bn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Msw2b L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l177 lab=s2bp}
C {lab_pin.sym} 1980 1200 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 2020 1230 0 1 {name=l179 lab=s2bn}
C {lab_pin.sym} 2020 1200 0 1 {name=l180 lab=VSS}
T {unit switch} 2070 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=Mpd2bp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l181 lab=s2bp}
C {lab_pin.sym} 1980 1400 0 0 {name=l182 lab=b2}
C {lab_pin.sym} 2020 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 1400 0 1 {name=l184 lab=VSS}
T {pull-down} 2070 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=Mpd2bn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l185 lab=s2bn}
C {lab_pin.sym} 2180 1400 0 0 {name=l186 lab=b2}
C {lab_pin.sym} 2220 1430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2220 1400 0 1 {name=l188 lab=VSS}
T {pull-down} 2270 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1600 0 0 {name=Rb2bp L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l189 lab=vco_p}
C {lab_pin.sym} 2000 1630 0 1 {name=l190 lab=s2bp}
C {lab_pin.sym} 1980 1600 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1600 0 0 {name=Rb2bn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1570 0 1 {name=l192 lab=vco_n}
C {lab_pin.sym} 2200 1630 0 1 {name=l193 lab=s2bn}
C {lab_pin.sym} 2180 1600 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1000 0 0 {name=Cb2cp model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 970 0 1 {name=l195 lab=vco_p}
C {lab_pin.sym} 2500 1030 0 1 {name=l196 lab=s2cp}
T {unit cap} 2540 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 1000 0 0 {name=Cb2cn model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2650 970 0 1 {name=l197 lab=vco_n}
C {lab_pin.sym} 2650 1030 0 1 {name=l198 lab=s2cn}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=Msw2c L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l199 lab=s2cp}
C {lab_pin.sym} 2480 1200 0 0 {name=l200 lab=b2}
C {lab_pin.sym} 2520 1230 0 1 {name=l201 lab=s2cn}
C {lab_pin.sym} 2520 1200 0 1 {name=l202 lab=VSS}
T {unit switch} 2570 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=Mpd2cp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l203 lab=s2cp}
C {lab_pin.sym} 2480 1400 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 2520 1430 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2520 1400 0 1 {name=l206 lab=VSS}
T {pull-down} 2570 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=Mpd2cn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l207 lab=s2cn}
C {lab_pin.sym} 2680 1400 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 2720 1430 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2720 1400 0 1 {name=l210 lab=VSS}
T {pull-down} 2770 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1600 0 0 {name=Rb2cp L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1570 0 1 {name=l211 lab=vco_p}
C {lab_pin.sym} 2500 1630 0 1 {name=l212 lab=s2cp}
C {lab_pin.sym} 2480 1600 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1600 0 0 {name=Rb2cn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1570 0 1 {name=l214 lab=vco_n}
C {lab_pin.sym} 2700 1630 0 1 {name=l215 lab=s2cn}
C {lab_pin.sym} 2680 1600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=Cb2dp model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 1 {name=l217 lab=vco_p}
C {lab_pin.sym} 3000 1030 0 1 {name=l218 lab=s2dp}
T {unit cap} 3040 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 1000 0 0 {name=Cb2dn model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 970 0 1 {name=l219 lab=vco_n}
C {lab_pin.sym} 3150 1030 0 1 {name=l220 lab=s2dn}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=Msw2d L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l221 lab=s2dp}
C {lab_pin.sym} 2980 1200 0 0 {name=l222 lab=b2}
C {lab_pin.sym} 3020 1230 0 1 {name=l223 lab=s2dn}
C {lab_pin.sym} 3020 1200 0 1 {name=l224 lab=VSS}
T {unit switch} 3070 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=Mpd2dp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l225 lab=s2dp}
C {lab_pin.sym} 2980 1400 0 0 {name=l226 lab=b2}
C {lab_pin.sym} 3020 1430 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3020 1400 0 1 {name=l228 lab=VSS}
T {pull-down} 3070 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=Mpd2dn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l229 lab=s2dn}
C {lab_pin.sym} 3180 1400 0 0 {name=l230 lab=b2}
C {lab_pin.sym} 3220 1430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3220 1400 0 1 {name=l232 lab=VSS}
T {pull-down} 3270 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1600 0 0 {name=Rb2dp L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1570 0 1 {name=l233 lab=vco_p}
C {lab_pin.sym} 3000 1630 0 1 {name=l234 lab=s2dp}
C {lab_pin.sym} 2980 1600 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 1600 0 0 {name=Rb2dn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1570 0 1 {name=l236 lab=vco_n}
C {lab_pin.sym} 3200 1630 0 1 {name=l237 lab=s2dn}
C {lab_pin.sym} 3180 1600 0 0 {name=l238 lab=VSS}
T {WIRE ESTIMATES} -400 1900 0 0 0.4 0.4 {}
C {capa.sym} -400 2000 0 0 {name=Cw_vco_p m=1 value=25f}
C {lab_pin.sym} -400 1970 0 1 {name=l239 lab=vco_p}
C {lab_pin.sym} -400 2030 0 1 {name=l240 lab=VSS}
C {capa.sym} -250 2000 0 0 {name=Cw_vco_n m=1 value=25f}
C {lab_pin.sym} -250 1970 0 1 {name=l241 lab=vco_n}
C {lab_pin.sym} -250 2030 0 1 {name=l242 lab=VSS}
C {capa.sym} -100 2000 0 0 {name=Cw_vctrl m=1 value=15f}
C {lab_pin.sym} -100 1970 0 1 {name=l243 lab=vctrl}
C {lab_pin.sym} -100 2030 0 1 {name=l244 lab=VSS}
C {capa.sym} 50 2000 0 0 {name=Cw_vtail m=1 value=10f}
C {lab_pin.sym} 50 1970 0 1 {name=l245 lab=vtail}
C {lab_pin.sym} 50 2030 0 1 {name=l246 lab=VSS}
C {capa.sym} 200 2000 0 0 {name=Cw_vvar1 m=1 value=5f}
C {lab_pin.sym} 200 1970 0 1 {name=l247 lab=vvar1}
C {lab_pin.sym} 200 2030 0 1 {name=l248 lab=VSS}
C {capa.sym} 350 2000 0 0 {name=Cw_vvar2 m=1 value=5f}
C {lab_pin.sym} 350 1970 0 1 {name=l249 lab=vvar2}
C {lab_pin.sym} 350 2030 0 1 {name=l250 lab=VSS}
C {capa.sym} 500 2000 0 0 {name=Cw_vvar3 m=1 value=5f}
C {lab_pin.sym} 500 1970 0 1 {name=l251 lab=vvar3}
C {lab_pin.sym} 500 2030 0 1 {name=l252 lab=VSS}
C {capa.sym} 650 2000 0 0 {name=Cw_b0 m=1 value=5f}
C {lab_pin.sym} 650 1970 0 1 {name=l253 lab=b0}
C {lab_pin.sym} 650 2030 0 1 {name=l254 lab=VSS}
C {capa.sym} 800 2000 0 0 {name=Cw_b1 m=1 value=5f}
C {lab_pin.sym} 800 1970 0 1 {name=l255 lab=b1}
C {lab_pin.sym} 800 2030 0 1 {name=l256 lab=VSS}
C {capa.sym} 950 2000 0 0 {name=Cw_b2 m=1 value=5f}
C {lab_pin.sym} 950 1970 0 1 {name=l257 lab=b2}
C {lab_pin.sym} 950 2030 0 1 {name=l258 lab=VSS}
T {vco_p and vco_n run across the bank and slices, about 300 um of met4 each} -400 2080 0 0 0.2 0.2 {}
