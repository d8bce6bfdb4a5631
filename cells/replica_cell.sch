v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_cell.sch: read stack copy with its driver on while enabled} -160 -260 0 0 0.4 0.4 {}
T {access: copy of the
cell's read access} 130 -75 0 0 0.2 0.2 {}
T {driver: gate on EN, high
until the replica has fired} 130 45 0 0 0.2 0.2 {}
N 20 -140 20 -90 {lab=RRBL}
N 20 -140 160 -140 {lab=RRBL}
N -120 -60 -20 -60 {lab=DRWL}
N 20 -30 20 30 {lab=MID}
N -160 60 -20 60 {lab=EN}
N 20 90 20 140 {lab=DRFOOT}
N 20 140 160 140 {lab=DRFOOT}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=DRWL}
C {iopin.sym} 160 -140 0 0 {name=p2 lab=RRBL}
C {iopin.sym} 160 140 0 0 {name=p3 lab=DRFOOT}
C {ipin.sym} -160 60 0 0 {name=p4 lab=EN}
C {iopin.sym} -160 200 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 20 0 0 0 {name=l1 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
