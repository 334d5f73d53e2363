v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 200 0 0 {name=pvctrl lab=vctrl}
C {iopin.sym} -200 230 0 0 {name=pVSS lab=VSS}
T {SERIES RESISTOR} 60 100 0 0 0.3 0.3 {}
T {C1, 25 UNITS OF 1.8 PF} 60 300 0 0 0.3 0.3 {}
T {C2 AND WIRE} 60 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 200 0 0 {name=R1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 230 0 0 {name=l2 lab=r_mid}
C {lab_pin.sym} 80 200 0 0 {name=l3 lab=VSS}
T {L 9.5: 5 k, half of 10 k} 145 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=R2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l4 lab=r_mid}
C {lab_pin.sym} 300 230 0 0 {name=l5 lab=c1_top}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=VSS}
T {same 0.69 um body as the pump current resistor} 345 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l7 lab=c1_top}
C {lab_pin.sym} 100 430 0 0 {name=l8 lab=VSS}
T {30 um square, the largest MIM unit} 145 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l9 lab=c1_top}
C {lab_pin.sym} 300 430 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l11 lab=c1_top}
C {lab_pin.sym} 500 430 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l13 lab=c1_top}
C {lab_pin.sym} 700 430 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l15 lab=c1_top}
C {lab_pin.sym} 900 430 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l17 lab=c1_top}
C {lab_pin.sym} 1100 430 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l19 lab=c1_top}
C {lab_pin.sym} 1300 430 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l21 lab=c1_top}
C {lab_pin.sym} 1500 430 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l23 lab=c1_top}
C {lab_pin.sym} 1700 430 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l25 lab=c1_top}
C {lab_pin.sym} 100 630 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l27 lab=c1_top}
C {lab_pin.sym} 300 630 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l29 lab=c1_top}
C {lab_pin.sym} 500 630 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l31 lab=c1_top}
C {lab_pin.sym} 700 630 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l33 lab=c1_top}
C {lab_pin.sym} 900 630 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l35 lab=c1_top}
C {lab_pin.sym} 1100 630 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l37 lab=c1_top}
C {lab_pin.sym} 1300 630 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l39 lab=c1_top}
C {lab_pin.sym} 1500 630 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l41 lab=c1_top}
C {lab_pin.sym} 1700 630 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l43 lab=c1_top}
C {lab_pin.sym} 100 830 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l45 lab=c1_top}
C {lab_pin.sym} 300 830 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l47 lab=c1_top}
C {lab_pin.sym} 500 830 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l49 lab=c1_top}
C {lab_pin.sym} 700 830 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l51 lab=c1_top}
C {lab_pin.sym} 900 830 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l53 lab=c1_top}
C {lab_pin.sym} 1100 830 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l55 lab=c1_top}
C {lab_pin.sym} 1300 830 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=C2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 100 1030 0 0 {name=l58 lab=VSS}
T {0.75 pF: varactor and pump give the rest of 1.8 pF} 145 925 0 0 0.18 0.18 {}
C {capa.sym} 300 1000 0 0 {name=Cw_vctrl value=20f m=1}
C {lab_pin.sym} 300 970 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 300 1030 0 0 {name=l60 lab=VSS}
T {wire estimate} 345 925 0 0 0.18 0.18 {}
