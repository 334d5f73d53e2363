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
T {2/0.15: off with a 1.8 V input on the vddc rail} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mdrv1_n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=tn0}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=t0}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
T {1/0.15: on-resistance under 1/20 of a 2R leg} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=Mdrv2_p0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l17 lab=vddc}
C {lab_pin.sym} 170 30 0 0 {name=l18 lab=tp0}
C {lab_pin.sym} 130 0 0 0 {name=l19 lab=tn0}
C {lab_pin.sym} 170 0 0 0 {name=l20 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=Mdrv2_n0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 0 {name=l21 lab=tp0}
C {lab_pin.sym} 170 180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 130 150 0 0 {name=l23 lab=tn0}
C {lab_pin.sym} 170 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mdrv1_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=vddc}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=tn1}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mdrv1_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l29 lab=tn1}
C {lab_pin.sym} 320 180 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 320 150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=Mdrv2_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 lab=vddc}
C {lab_pin.sym} 470 30 0 0 {name=l34 lab=tp1}
C {lab_pin.sym} 430 0 0 0 {name=l35 lab=tn1}
C {lab_pin.sym} 470 0 0 0 {name=l36 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=Mdrv2_n1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 120 0 0 {name=l37 lab=tp1}
C {lab_pin.sym} 470 180 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 430 150 0 0 {name=l39 lab=tn1}
C {lab_pin.sym} 470 150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdrv1_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=vddc}
C {lab_pin.sym} 620 30 0 0 {name=l42 lab=tn2}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Mdrv1_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l45 lab=tn2}
C {lab_pin.sym} 620 180 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 620 150 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=Mdrv2_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l49 lab=vddc}
C {lab_pin.sym} 770 30 0 0 {name=l50 lab=tp2}
C {lab_pin.sym} 730 0 0 0 {name=l51 lab=tn2}
C {lab_pin.sym} 770 0 0 0 {name=l52 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=Mdrv2_n2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l53 lab=tp2}
C {lab_pin.sym} 770 180 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 730 150 0 0 {name=l55 lab=tn2}
C {lab_pin.sym} 770 150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdrv1_p3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l57 lab=vddc}
C {lab_pin.sym} 920 30 0 0 {name=l58 lab=tn3}
C {lab_pin.sym} 880 0 0 0 {name=l59 lab=t3}
C {lab_pin.sym} 920 0 0 0 {name=l60 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Mdrv1_n3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l61 lab=tn3}
C {lab_pin.sym} 920 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l63 lab=t3}
C {lab_pin.sym} 920 150 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=Mdrv2_p3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l65 lab=vddc}
C {lab_pin.sym} 1070 30 0 0 {name=l66 lab=tp3}
C {lab_pin.sym} 1030 0 0 0 {name=l67 lab=tn3}
C {lab_pin.sym} 1070 0 0 0 {name=l68 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=Mdrv2_n3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 120 0 0 {name=l69 lab=tp3}
C {lab_pin.sym} 1070 180 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1030 150 0 0 {name=l71 lab=tn3}
C {lab_pin.sym} 1070 150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 450 0 0 {name=Rlad_term L=39.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l73 lab=lad0}
C {lab_pin.sym} 0 480 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l75 lab=VSS}
T {L=39.23: 2R, 40 k} 30 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 450 0 0 {name=Rlad_leg0 L=39.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 420 0 0 {name=l76 lab=lad0}
C {lab_pin.sym} 150 480 0 0 {name=l77 lab=tp0}
C {lab_pin.sym} 130 450 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 650 0 0 {name=Rlad_ser0 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 620 0 0 {name=l79 lab=lad0}
C {lab_pin.sym} 250 680 0 0 {name=l80 lab=lad1}
C {lab_pin.sym} 230 650 0 0 {name=l81 lab=VSS}
T {L=19.13: R, 20 k} 280 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 450 0 0 {name=Rlad_leg1 L=39.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 350 420 0 0 {name=l82 lab=lad1}
C {lab_pin.sym} 350 480 0 0 {name=l83 lab=tp1}
C {lab_pin.sym} 330 450 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 650 0 0 {name=Rlad_ser1 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 620 0 0 {name=l85 lab=lad1}
C {lab_pin.sym} 450 680 0 0 {name=l86 lab=lad2}
C {lab_pin.sym} 430 650 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 450 0 0 {name=Rlad_leg2 L=39.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 550 420 0 0 {name=l88 lab=lad2}
C {lab_pin.sym} 550 480 0 0 {name=l89 lab=tp2}
C {lab_pin.sym} 530 450 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 650 0 0 {name=Rlad_ser2 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 620 0 0 {name=l91 lab=lad2}
C {lab_pin.sym} 650 680 0 0 {name=l92 lab=lad3}
C {lab_pin.sym} 630 650 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 450 0 0 {name=Rlad_leg3 L=39.23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 420 0 0 {name=l94 lab=lad3}
C {lab_pin.sym} 750 480 0 0 {name=l95 lab=tp3}
C {lab_pin.sym} 730 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 450 0 0 {name=Rlad_out L=83.62 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 420 0 0 {name=l97 lab=lad3}
C {lab_pin.sym} 1000 480 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 980 450 0 0 {name=l99 lab=VSS}
T {L=83.62: 0.9 uA a code step} 1030 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 450 0 0 {name=Rbase L=27.01 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=l100 lab=vddc}
C {lab_pin.sym} 1200 480 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 1180 450 0 0 {name=l102 lab=VSS}
T {L=27.01: 12 uA at code 0} 1230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=Mdiode_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} 1420 480 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1380 450 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1420 450 0 0 {name=l106 lab=VSS}
T {0.5/0.15: tail mirror, so the bias follows the threshold} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=Mmirror L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 1420 930 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1420 900 0 0 {name=l110 lab=VSS}
T {0.75/0.15: head current tied to the tail current} 1460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=Mdiode_p L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 720 0 0 {name=l111 lab=vddc}
C {lab_pin.sym} 1420 780 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 1380 750 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1420 750 0 0 {name=l114 lab=vddc}
T {1.7/0.15: head mirror} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=Mdecap_n L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1720 480 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1680 450 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1720 450 0 0 {name=l118 lab=VSS}
T {60/20: holds vbn to VSS above 3 MHz} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=Mdecap_p L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 1720 930 0 0 {name=l120 lab=vbp}
C {lab_pin.sym} 1680 900 0 0 {name=l121 lab=vddc}
C {lab_pin.sym} 1720 900 0 0 {name=l122 lab=VSS}
T {same, gate on vddc so vbp follows the rail} 1760 840 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=Cw_vbn value=5f m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 2000 430 0 0 {name=l124 lab=VSS}
T {wire estimate 5f} 2030 390 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cw_vbp value=5f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 2000 630 0 0 {name=l126 lab=VSS}
T {wire estimate 5f} 2030 590 0 0 0.2 0.2 {}
C {capa.sym} 2200 400 0 0 {name=Cw_t0 value=5f m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l127 lab=t0}
C {lab_pin.sym} 2200 430 0 0 {name=l128 lab=VSS}
T {wire estimate 5f} 2230 390 0 0 0.2 0.2 {}
C {capa.sym} 2200 600 0 0 {name=Cw_t1 value=5f m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 2200 630 0 0 {name=l130 lab=VSS}
T {wire estimate 5f} 2230 590 0 0 0.2 0.2 {}
C {capa.sym} 2200 800 0 0 {name=Cw_t2 value=5f m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l131 lab=t2}
C {lab_pin.sym} 2200 830 0 0 {name=l132 lab=VSS}
T {wire estimate 5f} 2230 790 0 0 0.2 0.2 {}
C {capa.sym} 2200 1000 0 0 {name=Cw_t3 value=5f m=1}
C {lab_pin.sym} 2200 970 0 0 {name=l133 lab=t3}
C {lab_pin.sym} 2200 1030 0 0 {name=l134 lab=VSS}
T {wire estimate 5f} 2230 990 0 0 0.2 0.2 {}
