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
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {LV} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LV dir=in}
L 4 -80 0 -60 0 {}
T {DONE} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DONE dir=in}
L 4 60 -20 80 -20 {}
T {RRBL} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=RRBL dir=inout}
L 4 60 0 80 0 {}
T {RRBL_LV} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=RRBL_LV dir=inout}
L 4 60 20 80 20 {}
T {REN} 55 14 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=REN dir=out}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 4 0 0 0.2 0.2 {}
T {@name} -40 25 0 0 0.2 0.2 {}
