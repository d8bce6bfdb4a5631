v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy_cell.sch: dummy row at quarter scale, P-line to foot} -200 -380 0 0 0.4 0.4 {}
T {Every device is a quarter of its counterpart in pline_gate and row_driver, and the loads in decoder.spice
are a quarter of a row's, so DRWL and DRFOOT keep the edges of a full row at a quarter of the charge.
Where a quarter is below 0.42 um, the device keeps 0.42 um and a deselect PMOS gets a longer channel.} -200 800 0 0 0.25 0.25 {}
T {deselect edge: quarter
of 1.05 um by a longer
channel} 490 -135 0 0 0.2 0.2 {}
T {off: drain load of the
flag and decode PMOS} 130 -135 0 0 0.2 0.2 {}
T {quarter of 1.5 um
stack, at the minimum} 850 25 0 0 0.2 0.2 {}
T {flag and decode
inputs tied high} 850 165 0 0 0.2 0.2 {}
T {quarter of 5 um} 1230 -135 0 0 0.2 0.2 {}
T {quarter of 2.5 um} 1230 225 0 0 0.2 0.2 {}
T {deselect edge: quarter
of 1.05 um by a longer
channel} 1610 -135 0 0 0.2 0.2 {}
T {off: drain load of the
decode PMOS} 1970 -135 0 0 0.2 0.2 {}
T {quarter of the 1.7 um
stack, at the minimum} 1970 85 0 0 0.2 0.2 {}
T {quarter of 2.5 um} 2330 -135 0 0 0.2 0.2 {}
T {quarter of 3 um} 2330 265 0 0 0.2 0.2 {}
T {quarter of 7.5 um} 2690 -135 0 0 0.2 0.2 {}
T {foot release,
at the minimum} 2690 265 0 0 0.2 0.2 {}
T {quarter of 2.5 um} 3050 -135 0 0 0.2 0.2 {}
T {quarter of 30 um: carries
the 4 replica currents as
the full foot carries 16} 3050 225 0 0 0.2 0.2 {}
T {read stack of a cell,
its gate and foot load} 2550 515 0 0 0.2 0.2 {}
T {driver gate off} 2550 675 0 0 0.2 0.2 {}
N -200 -240 3000 -240 {lab=VDD}
N -200 340 3000 340 {lab=VSS}
N -160 40 700 40 {lab=WLEN}
N 740 70 740 110 {lab=N1}
N 740 170 740 210 {lab=N2}
N 740 270 740 340 {lab=VSS}
N 740 -240 740 -150 {lab=VDD}
N 380 -240 380 -150 {lab=VDD}
N 380 -90 380 -40 {lab=PN}
N 380 -40 740 -40 {lab=PN}
N 740 -90 740 10 {lab=PN}
N 740 -40 1080 -40 {lab=PN}
N 1080 -120 1080 240 {lab=PN}
N 1120 -240 1120 -150 {lab=VDD}
N 1120 270 1120 340 {lab=VSS}
N 1120 -90 1120 210 {lab=PBD}
N 1120 60 1460 60 {lab=PBD}
N 1300 60 1300 120 {lab=PBD}
N 1460 -120 1460 140 {lab=PBD}
N 1460 140 1820 140 {lab=PBD}
N 1500 -240 1500 -150 {lab=VDD}
N 1860 -240 1860 -150 {lab=VDD}
N 1860 170 1860 210 {lab=N3}
N 1860 270 1860 340 {lab=VSS}
N 1500 -90 1500 -40 {lab=SEL}
N 1500 -40 1860 -40 {lab=SEL}
N 1860 -90 1860 110 {lab=SEL}
N 1860 -40 2180 -40 {lab=SEL}
N 2180 -120 2180 240 {lab=SEL}
N 2220 -240 2220 -150 {lab=VDD}
N 2220 270 2220 340 {lab=VSS}
N 2220 -90 2220 210 {lab=DRWL}
N 2220 60 2400 60 {lab=DRWL}
N 2180 -40 2540 -40 {lab=SEL}
N 2540 -120 2540 240 {lab=SEL}
N 2580 -240 2580 -150 {lab=VDD}
N 2580 270 2580 340 {lab=VSS}
N 2580 -90 2580 210 {lab=FG}
N 2580 -40 2900 -40 {lab=FG}
N 2900 -120 2900 240 {lab=FG}
N 2940 -240 2940 -150 {lab=VDD}
N 2940 270 2940 340 {lab=VSS}
N 2940 -90 2940 210 {lab=DRFOOT}
N 2940 0 3200 0 {lab=DRFOOT}
N 2420 460 2500 460 {lab=VDD}
N 2400 60 2400 560 {lab=DRWL}
N 2440 460 2440 530 {lab=VDD}
N 2440 590 2440 630 {lab=MID}
N 2440 690 2440 740 {lab=DRFOOT}
N 2440 740 3200 740 {lab=DRFOOT}
N 3200 740 3200 0 {lab=DRFOOT}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 40 0 0 {name=p3 lab=WLEN}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 40 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 140 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 700 140 0 0 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 700 240 0 0 {name=l5 lab=VDD}
C {lab_wire.sym} 740 90 0 1 {name=l6 lab=N1}
C {lab_wire.sym} 740 190 0 1 {name=l7 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 720 -120 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 700 -120 0 0 {name=l9 lab=WLEN}
C {sky130_fd_pr/pfet_01v8.sym} 360 -120 0 0 {name=M5 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -120 0 0 {name=l11 lab=VDD}
C {lab_wire.sym} 940 -40 0 0 {name=l12 lab=PN}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 0 0 {name=M6 W=0.63 L=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 240 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=M7 W=1.25 L=0.18 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l14 lab=VDD}
C {opin.sym} 1300 120 0 0 {name=p4 lab=PBD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -120 0 0 {name=M8 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -120 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -120 0 0 {name=M9 W=0.42 L=0.18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -120 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1820 -120 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 140 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 140 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 240 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 240 0 0 {name=l20 lab=VDD}
C {lab_wire.sym} 1860 190 0 1 {name=l21 lab=N3}
C {lab_wire.sym} 2020 -40 0 0 {name=l22 lab=SEL}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -120 0 0 {name=M12 W=0.63 L=0.18 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=M13 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 240 0 1 {name=l24 lab=VSS}
C {opin.sym} 2400 60 0 0 {name=p5 lab=DRWL}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -120 0 0 {name=M14 W=1.88 L=0.18 nf=1 mult=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 nrd=0.1543 nrs=0.1543 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -120 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 240 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 240 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 2740 -40 0 0 {name=l27 lab=FG}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -120 0 0 {name=M16 W=0.63 L=0.18 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -120 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2920 240 0 0 {name=M17 W=7.5 L=0.15 nf=2 mult=1 ad=1.0875 as=2.175 pd=8.08 ps=16.16 nrd=0.0387 nrs=0.0387 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 240 0 1 {name=l29 lab=VSS}
C {opin.sym} 3200 0 0 0 {name=p6 lab=DRFOOT}
C {lab_pin.sym} 2420 460 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 560 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 560 0 1 {name=l31 lab=VSS}
C {lab_wire.sym} 2440 610 0 1 {name=l32 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 660 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 660 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 2400 660 0 0 {name=l34 lab=VSS}
