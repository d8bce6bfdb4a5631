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
L 4 60 -40 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {DRWL} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DRWL dir=in}
L 4 60 -20 80 -20 {}
T {RRBL} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=RRBL dir=inout}
L 4 60 0 80 0 {}
T {DRFOOT} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=DRFOOT dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=EN dir=in}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -40 4 0 0 0.2 0.2 {}
T {@name} -40 25 0 0 0.2 0.2 {}
