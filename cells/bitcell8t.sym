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
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=WWL dir=in}
T {WWL} -56 -6 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=WBL dir=inout}
T {WBL} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=WBLB dir=inout}
T {WBLB} 56 34 0 1 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RWL dir=in}
T {RWL} -56 54 0 0 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=RBL dir=inout}
T {RBL} 56 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=RFOOT dir=inout}
T {RFOOT} 56 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VDD dir=inout}
T {VDD} 56 114 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout}
T {VSS} 56 134 0 1 0.15 0.15 {}
T {@symname} -50 165 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
