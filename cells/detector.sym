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
L 4 60 -30 60 10 {}
L 4 60 10 -60 10 {}
L 4 -60 10 -60 -30 {}
L 4 -80 -10 -60 -10 {}
T {RRBL} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RRBL dir=in}
L 4 60 -10 80 -10 {}
T {DONE} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=DONE dir=out}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 10 0 30 {}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} -40 15 0 0 0.2 0.2 {}
