v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddc}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=t3}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 -190 0 0 {name=p8 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mdrv1_p0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vddc}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=tn0}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mdrv1_n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=tn0}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=t0}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mdrv2_p0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vddc}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=tp0}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=tn0}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mdrv2_n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l21 lab=tp0}
C {lab_pin.sym} 320 180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l23 lab=tn0}
C {lab_pin.sym} 320 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdrv1_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vddc}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=tn1}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Mdrv1_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=tn1}
C {lab_pin.sym} 620 180 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdrv2_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vddc}
C {lab_pin.sym} 920 30 0 0 {name=l34 lab=tp1}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=tn1}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Mdrv2_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l37 lab=tp1}
C {lab_pin.sym} 920 180 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l39 lab=tn1}
C {lab_pin.sym} 920 150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mdrv1_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=vddc}
C {lab_pin.sym} 1220 30 0 0 {name=l42 lab=tn2}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mdrv1_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l45 lab=tn2}
C {lab_pin.sym} 1220 180 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 1220 150 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mdrv2_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=vddc}
C {lab_pin.sym} 1520 30 0 0 {name=l50 lab=tp2}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=tn2}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mdrv2_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l53 lab=tp2}
C {lab_pin.sym} 1520 180 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l55 lab=tn2}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mdrv1_p3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=vddc}
C {lab_pin.sym} 1820 30 0 0 {name=l58 lab=tn3}
C {lab_pin.sym} 1780 0 0 0 {name=l59 lab=t3}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=Mdrv1_n3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l61 lab=tn3}
C {lab_pin.sym} 1820 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1780 150 0 0 {name=l63 lab=t3}
C {lab_pin.sym} 1820 150 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mdrv2_p3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=vddc}
C {lab_pin.sym} 2120 30 0 0 {name=l66 lab=tp3}
C {lab_pin.sym} 2080 0 0 0 {name=l67 lab=tn3}
C {lab_pin.sym} 2120 0 0 0 {name=l68 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=Mdrv2_n3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l69 lab=tp3}
C {lab_pin.sym} 2120 180 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2080 150 0 0 {name=l71 lab=tn3}
C {lab_pin.sym} 2120 150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 450 0 0 {name=Rlad_term L=7.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l73 lab=lad0}
C {lab_pin.sym} 0 480 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 450 0 0 {name=Rlad_leg0 L=7.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 420 0 0 {name=l76 lab=lad0}
C {lab_pin.sym} 150 480 0 0 {name=l77 lab=tp0}
C {lab_pin.sym} 130 450 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 275 650 0 0 {name=Rlad_ser0 L=3.64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 275 620 0 0 {name=l79 lab=lad0}
C {lab_pin.sym} 275 680 0 0 {name=l80 lab=lad1}
C {lab_pin.sym} 255 650 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 450 0 0 {name=Rlad_leg1 L=7.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 420 0 0 {name=l82 lab=lad1}
C {lab_pin.sym} 400 480 0 0 {name=l83 lab=tp1}
C {lab_pin.sym} 380 450 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 525 650 0 0 {name=Rlad_ser1 L=3.64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 525 620 0 0 {name=l85 lab=lad1}
C {lab_pin.sym} 525 680 0 0 {name=l86 lab=lad2}
C {lab_pin.sym} 505 650 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 450 0 0 {name=Rlad_leg2 L=7.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 420 0 0 {name=l88 lab=lad2}
C {lab_pin.sym} 650 480 0 0 {name=l89 lab=tp2}
C {lab_pin.sym} 630 450 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 775 650 0 0 {name=Rlad_ser2 L=3.64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 775 620 0 0 {name=l91 lab=lad2}
C {lab_pin.sym} 775 680 0 0 {name=l92 lab=lad3}
C {lab_pin.sym} 755 650 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 450 0 0 {name=Rlad_leg3 L=7.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 420 0 0 {name=l94 lab=lad3}
C {lab_pin.sym} 900 480 0 0 {name=l95 lab=tp3}
C {lab_pin.sym} 880 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 450 0 0 {name=Rlad_out L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=l97 lab=lad3}
C {lab_pin.sym} 1200 480 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1180 450 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 450 0 0 {name=Rbase L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 420 0 0 {name=l100 lab=vddc}
C {lab_pin.sym} 1500 480 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 1480 450 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=Mdiode_n L=0.15 W=1.875 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 1820 480 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1780 450 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1820 450 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=Mmirror L=0.15 W=5.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 1820 930 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1780 900 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1820 900 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=Mdiode_p L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l111 lab=vddc}
C {lab_pin.sym} 1820 780 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 1780 750 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1820 750 0 0 {name=l114 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 2300 450 0 0 {name=Mdecap_n L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 420 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2320 480 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 2280 450 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 2320 450 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=Mdecap_p L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 2320 930 0 0 {name=l120 lab=vbp}
C {lab_pin.sym} 2280 900 0 0 {name=l121 lab=vddc}
C {lab_pin.sym} 2320 900 0 0 {name=l122 lab=VSS}
C {capa.sym} 2800 400 0 0 {name=Cw_vbn value=5f m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 2800 430 0 0 {name=l124 lab=VSS}
C {capa.sym} 2800 600 0 0 {name=Cw_vbp value=5f m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 2800 630 0 0 {name=l126 lab=VSS}
C {capa.sym} 3000 400 0 0 {name=Cw_t0 value=5f m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l127 lab=t0}
C {lab_pin.sym} 3000 430 0 0 {name=l128 lab=VSS}
C {capa.sym} 3000 600 0 0 {name=Cw_t1 value=5f m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 3000 630 0 0 {name=l130 lab=VSS}
C {capa.sym} 3000 800 0 0 {name=Cw_t2 value=5f m=1}
C {lab_pin.sym} 3000 770 0 0 {name=l131 lab=t2}
C {lab_pin.sym} 3000 830 0 0 {name=l132 lab=VSS}
C {capa.sym} 3000 1000 0 0 {name=Cw_t3 value=5f m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l133 lab=t3}
C {lab_pin.sym} 3000 1030 0 0 {name=l134 lab=VSS}
T {2/0.15: off with the 1.8 V bit above vddc} 45 -55 0 0 0.2 0.2 {}
T {1/0.15: bit inverter} 45 95 0 0 0.2 0.2 {}
T {2/0.15: under 5 % of a 2R leg} 345 -55 0 0 0.2 0.2 {}
T {1/0.15: under 5 % of a 2R leg} 345 95 0 0 0.2 0.2 {}
T {2/0.15: off with the 1.8 V bit above vddc} 645 -55 0 0 0.2 0.2 {}
T {1/0.15: bit inverter} 645 95 0 0 0.2 0.2 {}
T {2/0.15: under 5 % of a 2R leg} 945 -55 0 0 0.2 0.2 {}
T {1/0.15: under 5 % of a 2R leg} 945 95 0 0 0.2 0.2 {}
T {2/0.15: off with the 1.8 V bit above vddc} 1245 -55 0 0 0.2 0.2 {}
T {1/0.15: bit inverter} 1245 95 0 0 0.2 0.2 {}
T {2/0.15: under 5 % of a 2R leg} 1545 -55 0 0 0.2 0.2 {}
T {1/0.15: under 5 % of a 2R leg} 1545 95 0 0 0.2 0.2 {}
T {2/0.15: off with the 1.8 V bit above vddc} 1845 -55 0 0 0.2 0.2 {}
T {1/0.15: bit inverter} 1845 95 0 0 0.2 0.2 {}
T {2/0.15: under 5 % of a 2R leg} 2145 -55 0 0 0.2 0.2 {}
T {1/0.15: under 5 % of a 2R leg} 2145 95 0 0 0.2 0.2 {}
T {L=7.47: 2R termination} 30 390 0 0 0.2 0.2 {}
T {L=7.47: 2R} 180 390 0 0 0.2 0.2 {}
T {L=3.64: R} 305 590 0 0 0.2 0.2 {}
T {L=7.47: 2R} 430 390 0 0 0.2 0.2 {}
T {L=3.64: R} 555 590 0 0 0.2 0.2 {}
T {L=7.47: 2R} 680 390 0 0 0.2 0.2 {}
T {L=3.64: R} 805 590 0 0 0.2 0.2 {}
T {L=7.47: 2R} 930 390 0 0 0.2 0.2 {}
T {L=1.5: 8 uA more a code into the tail reference, so ss reaches 720 MHz by code 12 on the drawn ring} 1230 390 0 0 0.2 0.2 {}
T {L=2.2: raises the trim curve at ss, where the output buffers load the ring, so ss trims at code 11 as before} 1530 390 0 0 0.2 0.2 {}
T {1.875/0.15: a quarter of a tail, so its mismatch moves every tail by twice a tail's own} 1845 395 0 0 0.2 0.2 {}
T {5.625/0.15: three times the tail reference, head current in a fixed ratio} 1845 845 0 0 0.2 0.2 {}
T {9/0.15 nf=2: a quarter of a head, at the head's current density} 1845 695 0 0 0.2 0.2 {}
T {60/20: about 10 pF, holds vbn to VSS above a few MHz} 2345 395 0 0 0.2 0.2 {}
T {60/20: gate on vddc, so vbp follows the rail} 2345 845 0 0 0.2 0.2 {}
T {wire estimate 5f} 2830 390 0 0 0.2 0.2 {}
T {wire estimate 5f} 2830 590 0 0 0.2 0.2 {}
T {wire estimate 5f} 3030 390 0 0 0.2 0.2 {}
T {wire estimate 5f} 3030 590 0 0 0.2 0.2 {}
T {wire estimate 5f} 3030 790 0 0 0.2 0.2 {}
T {wire estimate 5f} 3030 990 0 0 0.2 0.2 {}
