v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 200 0 0 {name=pvctrl lab=vctrl}
C {iopin.sym} -200 230 0 0 {name=pVSS lab=VSS}
T {SERIES RESISTOR} 60 100 0 0 0.3 0.3 {}
T {C1, 34 UNITS OF 1.8 PF} 60 300 0 0 0.3 0.3 {}
T {C2 AND WIRE} 60 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 200 0 0 {name=R1 L=6.85 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 230 0 0 {name=l2 lab=r_mid}
C {lab_pin.sym} 80 200 0 0 {name=l3 lab=VSS}
T {L 6.85: 3.75 k, half of R} 145 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=R2 L=6.85 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l4 lab=r_mid}
C {lab_pin.sym} 400 230 0 0 {name=l5 lab=c1_top}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VSS}
T {3.75 k, same 0.69 um body as the bias resistor} 445 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l7 lab=c1_top}
C {lab_pin.sym} 100 430 0 0 {name=l8 lab=VSS}
T {1.8 pF, largest MIM unit} 145 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l9 lab=c1_top}
C {lab_pin.sym} 400 430 0 0 {name=l10 lab=VSS}
T {1.8 pF, largest MIM unit} 445 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l11 lab=c1_top}
C {lab_pin.sym} 700 430 0 0 {name=l12 lab=VSS}
T {1.8 pF, largest MIM unit} 745 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l13 lab=c1_top}
C {lab_pin.sym} 1000 430 0 0 {name=l14 lab=VSS}
T {1.8 pF, largest MIM unit} 1045 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l15 lab=c1_top}
C {lab_pin.sym} 1300 430 0 0 {name=l16 lab=VSS}
T {1.8 pF, largest MIM unit} 1345 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l17 lab=c1_top}
C {lab_pin.sym} 1600 430 0 0 {name=l18 lab=VSS}
T {1.8 pF, largest MIM unit} 1645 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l19 lab=c1_top}
C {lab_pin.sym} 1900 430 0 0 {name=l20 lab=VSS}
T {1.8 pF, largest MIM unit} 1945 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l21 lab=c1_top}
C {lab_pin.sym} 2200 430 0 0 {name=l22 lab=VSS}
T {1.8 pF, largest MIM unit} 2245 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l23 lab=c1_top}
C {lab_pin.sym} 2500 430 0 0 {name=l24 lab=VSS}
T {1.8 pF, largest MIM unit} 2545 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l25 lab=c1_top}
C {lab_pin.sym} 100 630 0 0 {name=l26 lab=VSS}
T {1.8 pF, largest MIM unit} 145 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l27 lab=c1_top}
C {lab_pin.sym} 400 630 0 0 {name=l28 lab=VSS}
T {1.8 pF, largest MIM unit} 445 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l29 lab=c1_top}
C {lab_pin.sym} 700 630 0 0 {name=l30 lab=VSS}
T {1.8 pF, largest MIM unit} 745 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l31 lab=c1_top}
C {lab_pin.sym} 1000 630 0 0 {name=l32 lab=VSS}
T {1.8 pF, largest MIM unit} 1045 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l33 lab=c1_top}
C {lab_pin.sym} 1300 630 0 0 {name=l34 lab=VSS}
T {1.8 pF, largest MIM unit} 1345 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l35 lab=c1_top}
C {lab_pin.sym} 1600 630 0 0 {name=l36 lab=VSS}
T {1.8 pF, largest MIM unit} 1645 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l37 lab=c1_top}
C {lab_pin.sym} 1900 630 0 0 {name=l38 lab=VSS}
T {1.8 pF, largest MIM unit} 1945 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l39 lab=c1_top}
C {lab_pin.sym} 2200 630 0 0 {name=l40 lab=VSS}
T {1.8 pF, largest MIM unit} 2245 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l41 lab=c1_top}
C {lab_pin.sym} 2500 630 0 0 {name=l42 lab=VSS}
T {1.8 pF, largest MIM unit} 2545 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l43 lab=c1_top}
C {lab_pin.sym} 100 830 0 0 {name=l44 lab=VSS}
T {1.8 pF, largest MIM unit} 145 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l45 lab=c1_top}
C {lab_pin.sym} 400 830 0 0 {name=l46 lab=VSS}
T {1.8 pF, largest MIM unit} 445 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l47 lab=c1_top}
C {lab_pin.sym} 700 830 0 0 {name=l48 lab=VSS}
T {1.8 pF, largest MIM unit} 745 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l49 lab=c1_top}
C {lab_pin.sym} 1000 830 0 0 {name=l50 lab=VSS}
T {1.8 pF, largest MIM unit} 1045 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l51 lab=c1_top}
C {lab_pin.sym} 1300 830 0 0 {name=l52 lab=VSS}
T {1.8 pF, largest MIM unit} 1345 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l53 lab=c1_top}
C {lab_pin.sym} 1600 830 0 0 {name=l54 lab=VSS}
T {1.8 pF, largest MIM unit} 1645 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l55 lab=c1_top}
C {lab_pin.sym} 1900 830 0 0 {name=l56 lab=VSS}
T {1.8 pF, largest MIM unit} 1945 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=C1_26 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l61 lab=c1_top}
C {lab_pin.sym} 2200 830 0 0 {name=l62 lab=VSS}
T {1.8 pF, largest MIM unit} 2245 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=C1_27 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 0 {name=l63 lab=c1_top}
C {lab_pin.sym} 2500 830 0 0 {name=l64 lab=VSS}
T {1.8 pF, largest MIM unit} 2545 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=C1_28 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l65 lab=c1_top}
C {lab_pin.sym} 2800 430 0 0 {name=l66 lab=VSS}
T {1.8 pF, largest MIM unit} 2845 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=C1_29 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l67 lab=c1_top}
C {lab_pin.sym} 2800 630 0 0 {name=l68 lab=VSS}
T {1.8 pF, largest MIM unit} 2845 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 800 0 0 {name=C1_30 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l69 lab=c1_top}
C {lab_pin.sym} 2800 830 0 0 {name=l70 lab=VSS}
T {1.8 pF, largest MIM unit} 2845 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 400 0 0 {name=C1_31 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l71 lab=c1_top}
C {lab_pin.sym} 3100 430 0 0 {name=l72 lab=VSS}
T {1.8 pF, largest MIM unit} 3145 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 600 0 0 {name=C1_32 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l73 lab=c1_top}
C {lab_pin.sym} 3100 630 0 0 {name=l74 lab=VSS}
T {1.8 pF, largest MIM unit} 3145 525 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 800 0 0 {name=C1_33 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 770 0 0 {name=l75 lab=c1_top}
C {lab_pin.sym} 3100 830 0 0 {name=l76 lab=VSS}
T {1.8 pF, largest MIM unit} 3145 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 400 0 0 {name=C1_34 model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l77 lab=c1_top}
C {lab_pin.sym} 3400 430 0 0 {name=l78 lab=VSS}
T {1.8 pF, largest MIM unit} 3445 325 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 100 1030 0 0 {name=l58 lab=VSS}
T {0.3 pF beside the VCO for the 2.88 GHz ripple; the varactor alone brings 2.3 to 2.9 pF} 145 925 0 0 0.18 0.18 {}
C {capa.sym} 400 1000 0 0 {name=Cw_vctrl value=20f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 400 1030 0 0 {name=l60 lab=VSS}
T {wire estimate} 445 925 0 0 0.18 0.18 {}
