v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=vco_en}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=icp}
C {opin.sym} -700 -480 0 0 {name=p5 lab=vtail}
C {opin.sym} -700 -450 0 0 {name=p6 lab=vvar1}
C {opin.sym} -700 -420 0 0 {name=p7 lab=vvar2}
C {opin.sym} -700 -390 0 0 {name=p8 lab=vvar3}
C {opin.sym} -700 -360 0 0 {name=p9 lab=vpreset}
T {BETA MULTIPLIER} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -600 0 0 {name=Mp1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -420 -600 0 0 {name=l11 lab=pb}
C {lab_pin.sym} -380 -570 0 0 {name=l12 lab=pb}
C {lab_pin.sym} -380 -600 0 0 {name=l13 lab=VDD}
T {L = 2 against supply ripple} -355 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=Mp2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -220 -600 0 0 {name=l15 lab=pb}
C {lab_pin.sym} -180 -570 0 0 {name=l16 lab=nb}
C {lab_pin.sym} -180 -600 0 0 {name=l17 lab=VDD}
T {matches Mp1} -155 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -450 0 0 {name=Mn2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l18 lab=pb}
C {lab_pin.sym} -420 -450 0 0 {name=l19 lab=nb}
C {lab_pin.sym} -380 -420 0 0 {name=l20 lab=ns}
C {lab_pin.sym} -380 -450 0 0 {name=l21 lab=VSS}
T {K = 4} -355 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -450 0 0 {name=Mn1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -480 0 0 {name=l22 lab=nb}
C {lab_pin.sym} -220 -450 0 0 {name=l23 lab=nb}
C {lab_pin.sym} -180 -420 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -180 -450 0 0 {name=l25 lab=VSS}
T {5 uA with Rs} -155 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -330 0 0 {name=Rs L=28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -360 0 0 {name=l26 lab=ns}
C {lab_pin.sym} -400 -300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -420 -330 0 0 {name=l28 lab=VSS}
T {14 k sets 5 uA} -355 -355 0 0 0.2 0.2 {}
T {START-UP} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mpull L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 -570 0 0 {name=l31 lab=su}
C {lab_pin.sym} 20 -600 0 0 {name=l32 lab=VDD}
T {weak pull-up, well under 1 uA} 45 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Msense L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l33 lab=su}
C {lab_pin.sym} -20 -450 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 -420 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -450 0 0 {name=l36 lab=VSS}
T {pulls su low once the core runs} 45 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=Mkick L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 180 -450 0 0 {name=l38 lab=su}
C {lab_pin.sym} 220 -420 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 -450 0 0 {name=l40 lab=VSS}
T {kicks pb low from the zero state} 245 -475 0 0 0.2 0.2 {}
T {ZTC CURRENT} 450 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -600 0 0 {name=Mp3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -630 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 430 -600 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 470 -570 0 0 {name=l43 lab=za}
C {lab_pin.sym} 470 -600 0 0 {name=l44 lab=VDD}
T {10 uA into Mztc} 495 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -450 0 0 {name=Mztc L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -480 0 0 {name=l45 lab=za}
C {lab_pin.sym} 430 -450 0 0 {name=l46 lab=x}
C {lab_pin.sym} 470 -420 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 470 -450 0 0 {name=l48 lab=VSS}
T {sized so Vgs (0.79 V) holds from -40 to 85 C at 10 uA} 495 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -450 0 0 {name=Mgain L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -480 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 630 -450 0 0 {name=l50 lab=za}
C {lab_pin.sym} 670 -420 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 670 -450 0 0 {name=l52 lab=VSS}
T {second gain stage of the ZTC loop} 695 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -600 0 0 {name=Mpdiode L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -630 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 630 -600 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 670 -570 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 670 -600 0 0 {name=l56 lab=VDD}
T {equal to Mpx, keeps the pg pole fast} 695 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -600 0 0 {name=Mpx L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -630 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 830 -600 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 870 -570 0 0 {name=l59 lab=x}
C {lab_pin.sym} 870 -600 0 0 {name=l60 lab=VDD}
T {puts Vgs of Mztc across Rb, 20 uA} 895 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 -300 0 0 {name=Rcomp L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 450 -330 0 0 {name=l61 lab=za}
C {lab_pin.sym} 450 -270 0 0 {name=l62 lab=zc}
C {lab_pin.sym} 430 -300 0 0 {name=l63 lab=VSS}
T {5 k zero near the pg pole} 495 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -180 0 0 {name=Ccomp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -210 0 0 {name=l64 lab=zc}
C {lab_pin.sym} 450 -150 0 0 {name=l65 lab=VSS}
T {1.8 pF, phase margin about 90 deg} 495 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 850 -420 0 0 {name=Rb1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 850 -450 0 0 {name=l66 lab=x}
C {lab_pin.sym} 850 -390 0 0 {name=l67 lab=rb1}
C {lab_pin.sym} 830 -420 0 0 {name=l68 lab=VSS}
T {eight 9.5 um units, the unit of the filter resistor} 895 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 930 -420 0 0 {name=Rb2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 930 -450 0 0 {name=l69 lab=rb1}
C {lab_pin.sym} 930 -390 0 0 {name=l70 lab=rb2}
C {lab_pin.sym} 910 -420 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1010 -420 0 0 {name=Rb3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1010 -450 0 0 {name=l72 lab=rb2}
C {lab_pin.sym} 1010 -390 0 0 {name=l73 lab=rb3}
C {lab_pin.sym} 990 -420 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1090 -420 0 0 {name=Rb4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1090 -450 0 0 {name=l75 lab=rb3}
C {lab_pin.sym} 1090 -390 0 0 {name=l76 lab=rb4}
C {lab_pin.sym} 1070 -420 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1170 -420 0 0 {name=Rb5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1170 -450 0 0 {name=l78 lab=rb4}
C {lab_pin.sym} 1170 -390 0 0 {name=l79 lab=rb5}
C {lab_pin.sym} 1150 -420 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 -420 0 0 {name=Rb6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -450 0 0 {name=l81 lab=rb5}
C {lab_pin.sym} 1250 -390 0 0 {name=l82 lab=rb6}
C {lab_pin.sym} 1230 -420 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1330 -420 0 0 {name=Rb7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1330 -450 0 0 {name=l84 lab=rb6}
C {lab_pin.sym} 1330 -390 0 0 {name=l85 lab=rb7}
C {lab_pin.sym} 1310 -420 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1410 -420 0 0 {name=Rb8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1410 -450 0 0 {name=l87 lab=rb7}
C {lab_pin.sym} 1410 -390 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1390 -420 0 0 {name=l89 lab=VSS}
T {PUMP REFERENCE} 1600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=Mpi L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l91 lab=pg}
C {lab_pin.sym} 1620 -570 0 0 {name=l92 lab=ni}
C {lab_pin.sym} 1620 -600 0 0 {name=l93 lab=VDD}
T {half of Mpx, 10 uA} 1645 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -450 0 0 {name=Mnd L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 0 {name=l94 lab=ni}
C {lab_pin.sym} 1580 -450 0 0 {name=l95 lab=ni}
C {lab_pin.sym} 1620 -420 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1620 -450 0 0 {name=l97 lab=VSS}
T {mirror master} 1645 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -450 0 0 {name=Mnicp L=2 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 0 {name=l98 lab=icp}
C {lab_pin.sym} 1780 -450 0 0 {name=l99 lab=ni}
C {lab_pin.sym} 1820 -420 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1820 -450 0 0 {name=l101 lab=VSS}
T {5 x, sinks 50 uA from the pump diode} 1845 -475 0 0 0.2 0.2 {}
C {capa.sym} 1800 -300 0 0 {name=Cwicp value=20f m=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l102 lab=icp}
C {lab_pin.sym} 1800 -270 0 0 {name=l103 lab=VSS}
T {wire estimate} 1845 -325 0 0 0.2 0.2 {}
T {PRESET} 2100 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=Mpp L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 2120 -570 0 0 {name=l106 lab=vpreset}
C {lab_pin.sym} 2120 -600 0 0 {name=l107 lab=VDD}
T {2 x the Rb current, 40 uA} 2145 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -450 0 0 {name=Rp L=47 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -480 0 0 {name=l108 lab=vpreset}
C {lab_pin.sym} 2100 -420 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2080 -450 0 0 {name=l110 lab=VSS}
T {0.57 x Rb for 0.9 V, low impedance for the preset} 2145 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -450 0 0 {name=Cpreset model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -480 0 0 {name=l111 lab=vpreset}
C {lab_pin.sym} 2300 -420 0 0 {name=l112 lab=VSS}
T {1.8 pF, absorbs the switch charge} 2345 -475 0 0 0.2 0.2 {}
C {capa.sym} 2450 -450 0 0 {name=Cwpreset value=20f m=1}
C {lab_pin.sym} 2450 -480 0 0 {name=l113 lab=vpreset}
C {lab_pin.sym} 2450 -420 0 0 {name=l114 lab=VSS}
T {wire estimate} 2495 -475 0 0 0.2 0.2 {}
T {VARACTOR OFFSETS} 2700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -600 0 0 {name=Mpv L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 2720 -570 0 0 {name=l117 lab=s3}
C {lab_pin.sym} 2720 -600 0 0 {name=l118 lab=VDD}
T {5 uA, flat over temperature} 2745 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 -450 0 0 {name=Rvar3 L=128 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -480 0 0 {name=l119 lab=s3}
C {lab_pin.sym} 2700 -420 0 0 {name=l120 lab=s2}
C {lab_pin.sym} 2680 -450 0 0 {name=l121 lab=VSS}
T {0.3 V step to vvar3} 2745 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 -330 0 0 {name=Rvar2 L=128 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -360 0 0 {name=l122 lab=s2}
C {lab_pin.sym} 2700 -300 0 0 {name=l123 lab=s1}
C {lab_pin.sym} 2680 -330 0 0 {name=l124 lab=VSS}
T {0.3 V step to vvar2} 2745 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 -210 0 0 {name=Rvar1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -240 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 2700 -180 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2680 -210 0 0 {name=l127 lab=VSS}
T {lifts vvar1 to 0.49 V at tt over the follower's Vgs} 2745 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -90 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 2720 -60 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -450 0 0 {name=Cvar1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2950 -480 0 0 {name=l132 lab=vvar1}
C {lab_pin.sym} 2950 -420 0 0 {name=l133 lab=VSS}
T {0.8 pF each} 2995 -475 0 0 0.2 0.2 {}
C {capa.sym} 2950 -300 0 0 {name=Cwvar1 value=20f m=1}
C {lab_pin.sym} 2950 -330 0 0 {name=l134 lab=vvar1}
C {lab_pin.sym} 2950 -270 0 0 {name=l135 lab=VSS}
T {wire estimate} 2995 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -450 0 0 {name=Cvar2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -480 0 0 {name=l136 lab=vvar2}
C {lab_pin.sym} 3100 -420 0 0 {name=l137 lab=VSS}
C {capa.sym} 3100 -300 0 0 {name=Cwvar2 value=20f m=1}
C {lab_pin.sym} 3100 -330 0 0 {name=l138 lab=vvar2}
C {lab_pin.sym} 3100 -270 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 -450 0 0 {name=Cvar3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 -480 0 0 {name=l140 lab=vvar3}
C {lab_pin.sym} 3250 -420 0 0 {name=l141 lab=VSS}
C {capa.sym} 3250 -300 0 0 {name=Cwvar3 value=20f m=1}
C {lab_pin.sym} 3250 -330 0 0 {name=l142 lab=vvar3}
C {lab_pin.sym} 3250 -270 0 0 {name=l143 lab=VSS}
T {VCO TAIL GATE} 3500 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -600 0 0 {name=Mtd L=1 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l145 lab=vtd}
C {lab_pin.sym} 3520 -570 0 0 {name=l146 lab=vtd}
C {lab_pin.sym} 3520 -600 0 0 {name=l147 lab=VDD}
T {VCO tail device and L, 1/95 of 800 um} 3545 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -450 0 0 {name=Men L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -480 0 0 {name=l148 lab=vtd}
C {lab_pin.sym} 3480 -450 0 0 {name=l149 lab=vco_en}
C {lab_pin.sym} 3520 -420 0 0 {name=l150 lab=ten}
C {lab_pin.sym} 3520 -450 0 0 {name=l151 lab=VSS}
T {enable switch} 3545 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -330 0 0 {name=Mtail L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -360 0 0 {name=l152 lab=ten}
C {lab_pin.sym} 3480 -330 0 0 {name=l153 lab=nbf}
C {lab_pin.sym} 3520 -300 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 3520 -330 0 0 {name=l155 lab=VSS}
T {6 x beta current, 32 uA} 3545 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 -600 0 0 {name=Rt L=15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -630 0 0 {name=l156 lab=vtd}
C {lab_pin.sym} 3700 -570 0 0 {name=l157 lab=vtail}
C {lab_pin.sym} 3680 -600 0 0 {name=l158 lab=VSS}
T {7.5 k, filters with the tail gate cap} 3745 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -600 0 0 {name=Ct L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 3880 -600 0 0 {name=l160 lab=vtail}
C {lab_pin.sym} 3920 -570 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 3920 -600 0 0 {name=l162 lab=VDD}
T {0.65 pF to VDD} 3945 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -600 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -630 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 4080 -600 0 0 {name=l164 lab=vco_en}
C {lab_pin.sym} 4120 -570 0 0 {name=l165 lab=vtail}
C {lab_pin.sym} 4120 -600 0 0 {name=l166 lab=VDD}
T {tail off while vco_en is low} 4145 -625 0 0 0.2 0.2 {}
C {capa.sym} 4100 -450 0 0 {name=Cwtail value=20f m=1}
C {lab_pin.sym} 4100 -480 0 0 {name=l167 lab=vtail}
C {lab_pin.sym} 4100 -420 0 0 {name=l168 lab=VSS}
T {wire estimate} 4145 -475 0 0 0.2 0.2 {}
C {capa.sym} 4250 -450 0 0 {name=Cwen value=10f m=1}
C {lab_pin.sym} 4250 -480 0 0 {name=l169 lab=vco_en}
C {lab_pin.sym} 4250 -420 0 0 {name=l170 lab=VSS}
T {wire estimate} 4295 -475 0 0 0.2 0.2 {}
T {OFFSET FOLLOWERS} 2700 -1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -900 0 0 {name=Cs1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -930 0 0 {name=l900 lab=s1}
C {lab_pin.sym} 2700 -870 0 0 {name=l901 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1240 0 0 {name=Mfb1 L=2 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -1270 0 0 {name=l902 lab=VDD}
C {lab_pin.sym} 2680 -1240 0 0 {name=l903 lab=pg}
C {lab_pin.sym} 2720 -1210 0 0 {name=l904 lab=vvar1}
C {lab_pin.sym} 2720 -1240 0 0 {name=l905 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1080 0 0 {name=Mfs1 L=0.5 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -1110 0 0 {name=l906 lab=vvar1}
C {lab_pin.sym} 2680 -1080 0 0 {name=l907 lab=s1}
C {lab_pin.sym} 2720 -1050 0 0 {name=l908 lab=VSS}
C {lab_pin.sym} 2720 -1080 0 0 {name=l909 lab=vvar1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -900 0 0 {name=Cs2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2950 -930 0 0 {name=l910 lab=s2}
C {lab_pin.sym} 2950 -870 0 0 {name=l911 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 -1240 0 0 {name=Mfb2 L=2 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 -1270 0 0 {name=l912 lab=VDD}
C {lab_pin.sym} 2930 -1240 0 0 {name=l913 lab=pg}
C {lab_pin.sym} 2970 -1210 0 0 {name=l914 lab=vvar2}
C {lab_pin.sym} 2970 -1240 0 0 {name=l915 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 -1080 0 0 {name=Mfs2 L=0.5 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 -1110 0 0 {name=l916 lab=vvar2}
C {lab_pin.sym} 2930 -1080 0 0 {name=l917 lab=s2}
C {lab_pin.sym} 2970 -1050 0 0 {name=l918 lab=VSS}
C {lab_pin.sym} 2970 -1080 0 0 {name=l919 lab=vvar2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -900 0 0 {name=Cs3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -930 0 0 {name=l920 lab=s3}
C {lab_pin.sym} 3200 -870 0 0 {name=l921 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -1240 0 0 {name=Mfb3 L=2 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -1270 0 0 {name=l922 lab=VDD}
C {lab_pin.sym} 3180 -1240 0 0 {name=l923 lab=pg}
C {lab_pin.sym} 3220 -1210 0 0 {name=l924 lab=vvar3}
C {lab_pin.sym} 3220 -1240 0 0 {name=l925 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -1080 0 0 {name=Mfs3 L=0.5 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -1110 0 0 {name=l926 lab=vvar3}
C {lab_pin.sym} 3180 -1080 0 0 {name=l927 lab=s3}
C {lab_pin.sym} 3220 -1050 0 0 {name=l928 lab=VSS}
C {lab_pin.sym} 3220 -1080 0 0 {name=l929 lab=vvar3}
T {80 uA, 16 x the 5 uA string source} 2745 -1265 0 0 0.2 0.2 {}
T {gm near 1.2 mS in moderate inversion, so under 1 kohm out at ss} 2745 -1105 0 0 0.2 0.2 {}
T {its Vgs moves every offset with |Vtp|; 5 um fingers} 2745 -1060 0 0 0.2 0.2 {}
T {1.8 pF, string noise pole under the loop bandwidth} 2745 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3700 -330 0 0 {name=Rf L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -360 0 0 {name=l200 lab=nb}
C {lab_pin.sym} 3700 -300 0 0 {name=l201 lab=nbf}
C {lab_pin.sym} 3680 -330 0 0 {name=l202 lab=VSS}
T {150 k, core noise corner near 100 kHz with Cf} 3745 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -330 0 0 {name=Cf1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -360 0 0 {name=l203 lab=nbf}
C {lab_pin.sym} 3900 -300 0 0 {name=l204 lab=VSS}
T {5 pF each, 50 x 50 um} 3945 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -330 0 0 {name=Cf2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -360 0 0 {name=l205 lab=nbf}
C {lab_pin.sym} 4100 -300 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=Mdump L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -210 0 0 {name=l210 lab=vdum}
C {lab_pin.sym} 3480 -180 0 0 {name=l211 lab=enb}
C {lab_pin.sym} 3520 -150 0 0 {name=l212 lab=ten}
C {lab_pin.sym} 3520 -180 0 0 {name=l213 lab=VSS}
T {takes the tail current while vco_en is low} 3545 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -180 0 0 {name=Mdd L=1 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -210 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 3680 -180 0 0 {name=l215 lab=vdum}
C {lab_pin.sym} 3720 -150 0 0 {name=l216 lab=vdum}
C {lab_pin.sym} 3720 -180 0 0 {name=l217 lab=VDD}
T {copy of Mtd, so ten and the Cf charge stay put at enable} 3745 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -180 0 0 {name=Mip L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -210 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 3880 -180 0 0 {name=l219 lab=vco_en}
C {lab_pin.sym} 3920 -150 0 0 {name=l220 lab=enb}
C {lab_pin.sym} 3920 -180 0 0 {name=l221 lab=VDD}
T {vco_en inverter} 3945 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -180 0 0 {name=Min L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -210 0 0 {name=l222 lab=enb}
C {lab_pin.sym} 4080 -180 0 0 {name=l223 lab=vco_en}
C {lab_pin.sym} 4120 -150 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 4120 -180 0 0 {name=l225 lab=VSS}
C {capa.sym} 4250 -180 0 0 {name=Cwenb value=10f m=1}
C {lab_pin.sym} 4250 -210 0 0 {name=l226 lab=enb}
C {lab_pin.sym} 4250 -150 0 0 {name=l227 lab=VSS}
T {wire estimate} 4295 -205 0 0 0.2 0.2 {}
