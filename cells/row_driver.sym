v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PA dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PBR dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PBW dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=WWL dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=RWL dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=RFOOT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {PA} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {PBR} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {PBW} -56 -6 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {WWL} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {RWL} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {RFOOT} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {VDD} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {VSS} 56 34 0 1 0.15 0.15 {}
T {@symname} -50 -90 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
