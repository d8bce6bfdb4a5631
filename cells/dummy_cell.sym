v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WLEN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=PBD dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=DRWL dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DRFOOT dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
T {WLEN} -56 -26 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {PBD} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {DRWL} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {DRFOOT} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {VDD} 56 34 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VSS} -56 34 0 0 0.15 0.15 {}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
