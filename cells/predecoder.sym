v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=A0 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=A1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=A2 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A3 dir=in}
B 5 77.5 -92.5 82.5 -87.5 {name=PA0 dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=PA1 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=PA2 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=PA3 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=PB0 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=PB1 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=PB2 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=PB3 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=VDD dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=VSS dir=inout}
L 4 -80 -90 -60 -90 {}
T {A0} -56 -96 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
T {A1} -56 -76 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
T {A2} -56 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {A3} -56 -36 0 0 0.15 0.15 {}
L 4 60 -90 80 -90 {}
T {PA0} 56 -96 0 1 0.15 0.15 {}
L 4 60 -70 80 -70 {}
T {PA1} 56 -76 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {PA2} 56 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {PA3} 56 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {PB0} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {PB1} 56 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {PB2} 56 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {PB3} 56 44 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
T {VDD} 56 64 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
T {VSS} 56 84 0 1 0.15 0.15 {}
T {@symname} -50 -140 0 0 0.2 0.2 {}
T {@name} -50 115 0 0 0.2 0.2 {}
