* two drawn transistors as Magic writes them, fingers in alternating orientation
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.3 ps=2.6 w=2 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.7 ps=4.2 w=2 l=0.15
X3 d other s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=2 l=0.15
X4 d g s b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=2 l=0.15
X5 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=1 l=0.15
C0 d s 1.5e-15
.ends pair
.subckt schematic a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=2 mult=1 m=1
.ends
