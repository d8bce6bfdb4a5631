v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PCH_N dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=RBL dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
T {PCH_N} -36 -16 0 0 0.15 0.15 {}
T {RBL} 10 -16 0 0 0.15 0.15 {}
