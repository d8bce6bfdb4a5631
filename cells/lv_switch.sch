v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lv_switch.sch: replica bitline switches, LV loads and discharge stop} -160 -320 0 0 0.4 0.4 {}
T {REN drives the gates of the replica read drivers. It falls one gate after DONE,
so the replica stops discharging RRBL once it has fired, and RRBL is restored
from about 0.33 V instead of from ground (tt, 1.8 V).} -160 900 0 0 0.25 0.25 {}
T {stop inverter: 4 lvt
gates, light DONE load} 130 475 0 0 0.2 0.2 {}
T {REN fall stops the
replica, minimum} 130 685 0 0 0.2 0.2 {}
T {LV inverter, static} 130 -125 0 0 0.2 0.2 {}
T {minimum, static} 130 85 0 0 0.2 0.2 {}
T {pass PMOS: carries the
upper half of the swing
at 1.1 V} 430 -15 0 0 0.2 0.2 {}
T {pass NMOS: low series R
against the LV loads} 830 -15 0 0 0.2 0.2 {}
N -160 -200 160 -200 {lab=VDD}
N -160 200 160 200 {lab=VSS}
N 20 -200 20 -130 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N -120 0 -20 0 {lab=LV}
N -20 -100 -20 100 {lab=LV}
N 20 -70 20 70 {lab=LV_N}
N 20 0 280 0 {lab=LV_N}
N 320 -60 320 -30 {lab=RRBL}
N 320 -60 720 -60 {lab=RRBL}
N 720 -60 720 -30 {lab=RRBL}
N 720 -60 1060 -60 {lab=RRBL}
N 320 30 320 60 {lab=RRBL_LV}
N 320 60 720 60 {lab=RRBL_LV}
N 720 30 720 60 {lab=RRBL_LV}
N 720 60 1060 60 {lab=RRBL_LV}
N -160 400 160 400 {lab=VDD}
N -160 800 160 800 {lab=VSS}
N 20 400 20 470 {lab=VDD}
N 20 730 20 800 {lab=VSS}
N -120 600 -20 600 {lab=DONE}
N -20 500 -20 700 {lab=DONE}
N 20 530 20 670 {lab=REN}
N 20 600 280 600 {lab=REN}
C {ipin.sym} -120 0 0 0 {name=p1 lab=LV}
C {iopin.sym} 1060 -60 0 0 {name=p2 lab=RRBL}
C {iopin.sym} 1060 60 0 0 {name=p3 lab=RRBL_LV}
C {iopin.sym} -160 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -160 200 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 200 0 0 0 {name=l1 lab=LV_N}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l2 lab=LV}
C {lab_pin.sym} 720 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=5 L=0.18 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 W=1.05 L=0.18 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {ipin.sym} -120 600 0 0 {name=p6 lab=DONE}
C {opin.sym} 280 600 0 0 {name=p7 lab=REN}
C {lab_pin.sym} -160 400 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -160 800 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M5 W=0.63 L=0.18 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 700 0 1 {name=l10 lab=VSS}
