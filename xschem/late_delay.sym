v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 65 -42 0 0 0.2 0.2 {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 -50 0 -30 {}
T {VDD} 5 -45 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 0 30 0 50 {}
T {VSS} 5 35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -4 0 1 0.2 0.2 {}
