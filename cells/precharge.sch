v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch: read bitline precharge PMOS} -200 -260 0 0 0.4 0.4 {}
T {0.84 um: restores 16 cells of RBL within a few hundred ps at 1.1 V} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PCH_N}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=RBL}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=PCH_N}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=RBL}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VDD}
