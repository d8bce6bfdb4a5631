v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=P dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
L 4 -80 -10 -60 -10 {}
T {P} -56 -16 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {VDD} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {VSS} 56 4 0 1 0.15 0.15 {}
T {@symname} -50 -60 0 0 0.2 0.2 {}
T {@name} -50 35 0 0 0.2 0.2 {}
