v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddc}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vco_p}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vco_n}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -220 0 0 {name=p7 lab=q0}
C {opin.sym} -400 -190 0 0 {name=p8 lab=q90}
C {opin.sym} -400 -160 0 0 {name=p9 lab=q180}
C {opin.sym} -400 -130 0 0 {name=p10 lab=q270}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=McA L=0.15 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vddc}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=head_cA}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=gate_cA}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mmain_p0 L=0.15 W=27 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=head_cA}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=q0}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=q90}
C {lab_pin.sym} 20 150 0 0 {name=l18 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=Mlatch_p0 L=0.15 W=13.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l19 lab=head_cA}
C {lab_pin.sym} 220 180 0 0 {name=l20 lab=q0}
C {lab_pin.sym} 180 150 0 0 {name=l21 lab=q180}
C {lab_pin.sym} 220 150 0 0 {name=l22 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mmain_n0 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=q0}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=tail_aA}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=q90}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mlatch_n0 L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=q0}
C {lab_pin.sym} 220 330 0 0 {name=l28 lab=tail_aA}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=q180}
C {lab_pin.sym} 220 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MaA L=0.15 W=7.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l31 lab=tail_aA}
C {lab_pin.sym} 20 480 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l33 lab=gate_aA}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=CcA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l35 lab=vco_n}
C {lab_pin.sym} 0 680 0 0 {name=l36 lab=gate_cA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RcA L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l37 lab=gate_cA}
C {lab_pin.sym} 0 830 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} -20 800 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=CaA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 620 0 0 {name=l40 lab=vco_p}
C {lab_pin.sym} 200 680 0 0 {name=l41 lab=gate_aA}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=RaA L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l42 lab=gate_aA}
C {lab_pin.sym} 200 830 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 180 800 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mc L=0.15 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l47 lab=vddc}
C {lab_pin.sym} 420 30 0 0 {name=l48 lab=head_c}
C {lab_pin.sym} 380 0 0 0 {name=l49 lab=gate_c}
C {lab_pin.sym} 420 0 0 0 {name=l50 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=Mmain_p180 L=0.15 W=27 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l51 lab=head_c}
C {lab_pin.sym} 420 180 0 0 {name=l52 lab=q180}
C {lab_pin.sym} 380 150 0 0 {name=l53 lab=q270}
C {lab_pin.sym} 420 150 0 0 {name=l54 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=Mlatch_p180 L=0.15 W=13.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l55 lab=head_c}
C {lab_pin.sym} 620 180 0 0 {name=l56 lab=q180}
C {lab_pin.sym} 580 150 0 0 {name=l57 lab=q0}
C {lab_pin.sym} 620 150 0 0 {name=l58 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mmain_n180 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l59 lab=q180}
C {lab_pin.sym} 420 330 0 0 {name=l60 lab=tail_a}
C {lab_pin.sym} 380 300 0 0 {name=l61 lab=q270}
C {lab_pin.sym} 420 300 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mlatch_n180 L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l63 lab=q180}
C {lab_pin.sym} 620 330 0 0 {name=l64 lab=tail_a}
C {lab_pin.sym} 580 300 0 0 {name=l65 lab=q0}
C {lab_pin.sym} 620 300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=Ma L=0.15 W=7.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l67 lab=tail_a}
C {lab_pin.sym} 420 480 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 380 450 0 0 {name=l69 lab=gate_a}
C {lab_pin.sym} 420 450 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 650 0 0 {name=Cc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 620 0 0 {name=l71 lab=vco_n}
C {lab_pin.sym} 400 680 0 0 {name=l72 lab=gate_c}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 800 0 0 {name=Rc L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l73 lab=gate_c}
C {lab_pin.sym} 400 830 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 380 800 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=Ca model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 0 {name=l76 lab=vco_p}
C {lab_pin.sym} 600 680 0 0 {name=l77 lab=gate_a}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 800 0 0 {name=Ra L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l78 lab=gate_a}
C {lab_pin.sym} 600 830 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 580 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Md L=0.15 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l83 lab=vddc}
C {lab_pin.sym} 820 30 0 0 {name=l84 lab=head_d}
C {lab_pin.sym} 780 0 0 0 {name=l85 lab=gate_d}
C {lab_pin.sym} 820 0 0 0 {name=l86 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=Mmain_p90 L=0.15 W=27 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l87 lab=head_d}
C {lab_pin.sym} 820 180 0 0 {name=l88 lab=q90}
C {lab_pin.sym} 780 150 0 0 {name=l89 lab=q180}
C {lab_pin.sym} 820 150 0 0 {name=l90 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=Mlatch_p90 L=0.15 W=13.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l91 lab=head_d}
C {lab_pin.sym} 1020 180 0 0 {name=l92 lab=q90}
C {lab_pin.sym} 980 150 0 0 {name=l93 lab=q270}
C {lab_pin.sym} 1020 150 0 0 {name=l94 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mmain_n90 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l95 lab=q90}
C {lab_pin.sym} 820 330 0 0 {name=l96 lab=tail_b}
C {lab_pin.sym} 780 300 0 0 {name=l97 lab=q180}
C {lab_pin.sym} 820 300 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mlatch_n90 L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l99 lab=q90}
C {lab_pin.sym} 1020 330 0 0 {name=l100 lab=tail_b}
C {lab_pin.sym} 980 300 0 0 {name=l101 lab=q270}
C {lab_pin.sym} 1020 300 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=Mb L=0.15 W=7.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l103 lab=tail_b}
C {lab_pin.sym} 820 480 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l105 lab=gate_b}
C {lab_pin.sym} 820 450 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 650 0 0 {name=Cd model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 620 0 0 {name=l107 lab=vco_p}
C {lab_pin.sym} 800 680 0 0 {name=l108 lab=gate_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 800 0 0 {name=Rd L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l109 lab=gate_d}
C {lab_pin.sym} 800 830 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 780 800 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 650 0 0 {name=Cb model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l112 lab=vco_n}
C {lab_pin.sym} 1000 680 0 0 {name=l113 lab=gate_b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 800 0 0 {name=Rb L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l114 lab=gate_b}
C {lab_pin.sym} 1000 830 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 980 800 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MdA L=0.15 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l119 lab=vddc}
C {lab_pin.sym} 1220 30 0 0 {name=l120 lab=head_dA}
C {lab_pin.sym} 1180 0 0 0 {name=l121 lab=gate_dA}
C {lab_pin.sym} 1220 0 0 0 {name=l122 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=Mmain_p270 L=0.15 W=27 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l123 lab=head_dA}
C {lab_pin.sym} 1220 180 0 0 {name=l124 lab=q270}
C {lab_pin.sym} 1180 150 0 0 {name=l125 lab=q0}
C {lab_pin.sym} 1220 150 0 0 {name=l126 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=Mlatch_p270 L=0.15 W=13.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l127 lab=head_dA}
C {lab_pin.sym} 1420 180 0 0 {name=l128 lab=q270}
C {lab_pin.sym} 1380 150 0 0 {name=l129 lab=q90}
C {lab_pin.sym} 1420 150 0 0 {name=l130 lab=vddc}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mmain_n270 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l131 lab=q270}
C {lab_pin.sym} 1220 330 0 0 {name=l132 lab=tail_bA}
C {lab_pin.sym} 1180 300 0 0 {name=l133 lab=q0}
C {lab_pin.sym} 1220 300 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mlatch_n270 L=0.15 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l135 lab=q270}
C {lab_pin.sym} 1420 330 0 0 {name=l136 lab=tail_bA}
C {lab_pin.sym} 1380 300 0 0 {name=l137 lab=q90}
C {lab_pin.sym} 1420 300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MbA L=0.15 W=7.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l139 lab=tail_bA}
C {lab_pin.sym} 1220 480 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1180 450 0 0 {name=l141 lab=gate_bA}
C {lab_pin.sym} 1220 450 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=CdA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l143 lab=vco_p}
C {lab_pin.sym} 1200 680 0 0 {name=l144 lab=gate_dA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 800 0 0 {name=RdA L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l145 lab=gate_dA}
C {lab_pin.sym} 1200 830 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 1180 800 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 650 0 0 {name=CbA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 620 0 0 {name=l148 lab=vco_n}
C {lab_pin.sym} 1400 680 0 0 {name=l149 lab=gate_bA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 800 0 0 {name=RbA L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l150 lab=gate_bA}
C {lab_pin.sym} 1400 830 0 0 {name=l151 lab=vbn}
C {lab_pin.sym} 1380 800 0 0 {name=l152 lab=VSS}
T {Ring and injection as in A Wideband Frequency Divider With Programmable Odd/Even Division Factors and} -400 -590 0 0 0.2 0.2 {}
T {Quadrature/Symmetrical Outputs, Section II.B, with the divide-by-two phases of Section III.B, eq. (16).} -400 -565 0 0 0.2 0.2 {}
T {q0 and q180 are stage 1, q90 and q270 are stage 2. Stage 2 inverts the opposite stage 1 node, so q90} -400 -530 0 0 0.2 0.2 {}
T {lags q0 by a quarter period, and q180 and q270 follow.} -400 -505 0 0 0.2 0.2 {}
T {Each output has its own head and tail, shared by its ring inverter and its latch inverter.} -400 -470 0 0 0.2 0.2 {}
T {36/0.15 nf=12: head, sets quadrature spread, 3 um fingers} 45 -55 0 0 0.2 0.2 {}
T {27/0.15 nf=10: ring PMOS, 6x NMOS, even fingers so that mirrored slices keep q on the inner stripes} 45 95 0 0 0.2 0.2 {}
T {13.5/0.15 nf=6: latch, half ring} 245 95 0 0 0.2 0.2 {}
T {4.5/0.15 nf=2: ring NMOS} 45 245 0 0 0.2 0.2 {}
T {2.2/0.15 nf=2: latch, half ring} 245 245 0 0 0.2 0.2 {}
T {7.5/0.15 nf=4: tail injection} 45 395 0 0 0.2 0.2 {}
T {10 x 10: 206 fF, passes 0.85 of the swing} 30 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 30 740 0 0 0.2 0.2 {}
T {7 x 7: 102 fF, passes 0.9 of the swing} 230 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 230 740 0 0 0.2 0.2 {}
T {36/0.15 nf=12: head, sets quadrature spread, 3 um fingers} 445 -55 0 0 0.2 0.2 {}
T {27/0.15 nf=10: ring PMOS, 6x NMOS, even fingers so that mirrored slices keep q on the inner stripes} 445 95 0 0 0.2 0.2 {}
T {13.5/0.15 nf=6: latch, half ring} 645 95 0 0 0.2 0.2 {}
T {4.5/0.15 nf=2: ring NMOS} 445 245 0 0 0.2 0.2 {}
T {2.2/0.15 nf=2: latch, half ring} 645 245 0 0 0.2 0.2 {}
T {7.5/0.15 nf=4: tail injection} 445 395 0 0 0.2 0.2 {}
T {10 x 10: 206 fF, passes 0.85 of the swing} 430 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 430 740 0 0 0.2 0.2 {}
T {7 x 7: 102 fF, passes 0.9 of the swing} 630 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 630 740 0 0 0.2 0.2 {}
T {36/0.15 nf=12: head, sets quadrature spread, 3 um fingers} 845 -55 0 0 0.2 0.2 {}
T {27/0.15 nf=10: ring PMOS, 6x NMOS, even fingers so that mirrored slices keep q on the inner stripes} 845 95 0 0 0.2 0.2 {}
T {13.5/0.15 nf=6: latch, half ring} 1045 95 0 0 0.2 0.2 {}
T {4.5/0.15 nf=2: ring NMOS} 845 245 0 0 0.2 0.2 {}
T {2.2/0.15 nf=2: latch, half ring} 1045 245 0 0 0.2 0.2 {}
T {7.5/0.15 nf=4: tail injection} 845 395 0 0 0.2 0.2 {}
T {10 x 10: 206 fF, passes 0.85 of the swing} 830 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 830 740 0 0 0.2 0.2 {}
T {7 x 7: 102 fF, passes 0.9 of the swing} 1030 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 1030 740 0 0 0.2 0.2 {}
T {36/0.15 nf=12: head, sets quadrature spread, 3 um fingers} 1245 -55 0 0 0.2 0.2 {}
T {27/0.15 nf=10: ring PMOS, 6x NMOS, even fingers so that mirrored slices keep q on the inner stripes} 1245 95 0 0 0.2 0.2 {}
T {13.5/0.15 nf=6: latch, half ring} 1445 95 0 0 0.2 0.2 {}
T {4.5/0.15 nf=2: ring NMOS} 1245 245 0 0 0.2 0.2 {}
T {2.2/0.15 nf=2: latch, half ring} 1445 245 0 0 0.2 0.2 {}
T {7.5/0.15 nf=4: tail injection} 1245 395 0 0 0.2 0.2 {}
T {10 x 10: 206 fF, passes 0.85 of the swing} 1230 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 1230 740 0 0 0.2 0.2 {}
T {7 x 7: 102 fF, passes 0.9 of the swing} 1430 590 0 0 0.2 0.2 {}
T {L=30: 31 k gate bias} 1430 740 0 0 0.2 0.2 {}
