* ----------------------------------------------------------------------------
* bitcell8t_weak.spice: bit cell with a 4-sigma weak read stack
* ----------------------------------------------------------------------------

* Same devices as bitcell8t. Each read-stack gate sits behind -61 mV, which
* raises its threshold by 4 sigma / sqrt(2): sigma(Vt) of the lvt nfet is
* 5.456 mV um / sqrt(0.42 um * 0.15 um) = 21.7 mV, and the two devices share
* the 4-sigma read-current loss about equally.

.subckt bitcell8t_weak WWL WBL WBLB RWL RBL RFOOT VDD VSS
XM1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM3 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0
+ mult=1 m=1
XM4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0
+ mult=1 m=1
XM5 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0
+ sd=0 mult=1 m=1
XM6 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0
+ sd=0 mult=1 m=1
XM7 RBL GACCESS RN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM8 RN GDRIVER RFOOT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
VSHIFT_ACCESS GACCESS RWL -0.061
VSHIFT_DRIVER GDRIVER QB -0.061
.ends bitcell8t_weak
