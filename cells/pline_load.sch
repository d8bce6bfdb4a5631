v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pline_load.sch: one row NAND2 input as gate load} -160 -320 0 0 0.4 0.4 {}
T {The dummy P-line runs at quarter scale, so one input stands for the four rows of a P-line.} -160 280 0 0 0.25 0.25 {}
T {NAND2 PMOS gate
of 1.05 um} 130 -125 0 0 0.2 0.2 {}
T {NAND2 NMOS gate
of 1.7 um} 130 85 0 0 0.2 0.2 {}
N -160 -200 120 -200 {lab=VDD}
N -160 200 120 200 {lab=VSS}
N 20 -200 20 -130 {lab=VDD}
N 20 -70 80 -70 {lab=VDD}
N 80 -200 80 -70 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N 20 70 80 70 {lab=VSS}
N 80 70 80 200 {lab=VSS}
N -120 0 -20 0 {lab=P}
N -20 -100 -20 100 {lab=P}
C {ipin.sym} -120 0 0 0 {name=p1 lab=P}
C {iopin.sym} -160 -200 0 1 {name=p2 lab=VDD}
C {iopin.sym} -160 200 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=1.7 L=0.15 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=1.05 L=0.18 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
