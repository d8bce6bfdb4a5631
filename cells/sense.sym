v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RBL dir=in}
T {RBL} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SAE dir=in}
T {SAE} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RST_N dir=in}
T {RST_N} -56 34 0 0 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=Q dir=out}
T {Q} 56 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=inout}
T {VDD} 56 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {VSS} 56 94 0 1 0.15 0.15 {}
T {@symname} -50 125 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
