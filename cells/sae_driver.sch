v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sae_driver.sch: sense enable: DONE and RD} -200 -360 0 0 0.4 0.4 {}
T {reset edge only,
small DONE load} 130 -135 0 0 0.2 0.2 {}
T {reset edge only,
small RD load} 450 -135 0 0 0.2 0.2 {}
T {DONE arrives last:
top of the stack} 450 25 0 0 0.2 0.2 {}
T {RD settles before the
access: half of M3, light
RD load} 450 125 0 0 0.2 0.2 {}
T {16 flop clocks and drawn SAE
wire, about 190 fF, edge
near 0.1 ns} 830 -135 0 0 0.2 0.2 {}
T {falling edge not timed} 830 125 0 0 0.2 0.2 {}
N -200 -240 1080 -240 {lab=VDD}
N -200 240 1080 240 {lab=VSS}
N 20 -240 20 -150 {lab=VDD}
N 340 -240 340 -150 {lab=VDD}
N 720 -240 720 -150 {lab=VDD}
N 340 170 340 240 {lab=VSS}
N 720 170 720 240 {lab=VSS}
N -160 40 300 40 {lab=DONE}
N -20 -120 -20 40 {lab=DONE}
N -160 140 300 140 {lab=RD}
N 20 -90 20 -40 {lab=SAE_N}
N 20 -40 340 -40 {lab=SAE_N}
N 340 -90 340 10 {lab=SAE_N}
N 340 -40 680 -40 {lab=SAE_N}
N 340 70 340 110 {lab=X}
N 680 -120 680 140 {lab=SAE_N}
N 720 -90 720 110 {lab=SAE}
N 720 0 1080 0 {lab=SAE}
C {ipin.sym} -160 40 0 0 {name=p1 lab=DONE}
C {ipin.sym} -160 140 0 0 {name=p2 lab=RD}
C {opin.sym} 1080 0 0 0 {name=p3 lab=SAE}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 240 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 540 -40 0 0 {name=l1 lab=SAE_N}
C {lab_wire.sym} 340 90 0 1 {name=l2 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 W=1 L=0.18 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -120 0 0 {name=M2 W=1 L=0.18 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l4 lab=RD}
C {lab_pin.sym} 340 -120 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=M3 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 40 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=M4 W=4 L=0.15 nf=2 mult=1 ad=0.29 as=1.16 pd=2.29 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 140 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=M5 W=30 L=0.18 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 1 {name=l9 lab=VSS}
