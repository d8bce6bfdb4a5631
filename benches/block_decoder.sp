block_decoder: row decoder alone, 16-column row loads
* ----------------------------------------------------------------------------
* block_decoder.sp: row decoder timing and wordline checks
* ----------------------------------------------------------------------------

.include circuits/decoder.spice
.include build/seq/mimro_seq.spice

* cycle, go width and edge scale with the mode
.param tc    = {vdd < 1.45 ? 70n : 10n}
.param tg    = {tc/5}
.param tr    = {tc/100}
.param rsrc  = 300
.csparam tc    = {tc}
.csparam vhalf = {vdd/2}
.csparam v90   = {0.9*vdd}
.csparam vddv  = {vdd}
.csparam v10   = {0.1*vdd}
.csparam tstop = {(8+0.2)*tc}
.csparam tstep = {tr/4}
.csparam t0    = {0.2*tc}
.csparam t1    = {8.2*tc}

* supplies, one for each part of the decoder
vvdd   VDD       0 {vdd}
vvss   VSS       0 0
vpre   vdd_pre   0 {vdd}
vdelay vdd_delay 0 {vdd}
vwlen  vdd_wlen  0 {vdd}
vpline vdd_pline 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vrow   vdd_row   0 {vdd}

* accesses: row 0 read, row 15 read, row 0 write, row 15 write, row 5 read, row 10 write, row 10 read, row 5 write
vgo go_src 0 pwl(0 0
+ {0.2*tc} 0
+ {0.2*tc+tr} {vdd}
+ {0.2*tc+tg} {vdd}
+ {0.2*tc+tg+tr} 0
+ {1.2*tc} 0
+ {1.2*tc+tr} {vdd}
+ {1.2*tc+tg} {vdd}
+ {1.2*tc+tg+tr} 0
+ {2.2*tc} 0
+ {2.2*tc+tr} {vdd}
+ {2.2*tc+tg} {vdd}
+ {2.2*tc+tg+tr} 0
+ {3.2*tc} 0
+ {3.2*tc+tr} {vdd}
+ {3.2*tc+tg} {vdd}
+ {3.2*tc+tg+tr} 0
+ {4.2*tc} 0
+ {4.2*tc+tr} {vdd}
+ {4.2*tc+tg} {vdd}
+ {4.2*tc+tg+tr} 0
+ {5.2*tc} 0
+ {5.2*tc+tr} {vdd}
+ {5.2*tc+tg} {vdd}
+ {5.2*tc+tg+tr} 0
+ {6.2*tc} 0
+ {6.2*tc+tr} {vdd}
+ {6.2*tc+tg} {vdd}
+ {6.2*tc+tg+tr} 0
+ {7.2*tc} 0
+ {7.2*tc+tr} {vdd}
+ {7.2*tc+tg} {vdd}
+ {7.2*tc+tg+tr} 0)
rgo go_src go {rsrc}
vrd rd_src 0 pwl(0 0
+ {0.2*tc} 0
+ {0.2*tc+tr} {vdd}
+ {2.2*tc} {vdd}
+ {2.2*tc+tr} 0
+ {4.2*tc} 0
+ {4.2*tc+tr} {vdd}
+ {5.2*tc} {vdd}
+ {5.2*tc+tr} 0
+ {6.2*tc} 0
+ {6.2*tc+tr} {vdd}
+ {7.2*tc} {vdd}
+ {7.2*tc+tr} 0)
rrd rd_src rd {rsrc}
vwr wr_src 0 pwl(0 0
+ {2.2*tc} 0
+ {2.2*tc+tr} {vdd}
+ {4.2*tc} {vdd}
+ {4.2*tc+tr} 0
+ {5.2*tc} 0
+ {5.2*tc+tr} {vdd}
+ {6.2*tc} {vdd}
+ {6.2*tc+tr} 0
+ {7.2*tc} 0
+ {7.2*tc+tr} {vdd})
rwr wr_src wr {rsrc}
vaq0 aq0_src 0 pwl(0 {vdd}
+ {0.2*tc} {vdd}
+ {0.2*tc+tr} 0
+ {1.2*tc} 0
+ {1.2*tc+tr} {vdd}
+ {2.2*tc} {vdd}
+ {2.2*tc+tr} 0
+ {3.2*tc} 0
+ {3.2*tc+tr} {vdd}
+ {5.2*tc} {vdd}
+ {5.2*tc+tr} 0
+ {7.2*tc} 0
+ {7.2*tc+tr} {vdd})
raq0 aq0_src aq0 {rsrc}
vaq1 aq1_src 0 pwl(0 {vdd}
+ {0.2*tc} {vdd}
+ {0.2*tc+tr} 0
+ {1.2*tc} 0
+ {1.2*tc+tr} {vdd}
+ {2.2*tc} {vdd}
+ {2.2*tc+tr} 0
+ {3.2*tc} 0
+ {3.2*tc+tr} {vdd}
+ {4.2*tc} {vdd}
+ {4.2*tc+tr} 0
+ {5.2*tc} 0
+ {5.2*tc+tr} {vdd}
+ {7.2*tc} {vdd}
+ {7.2*tc+tr} 0)
raq1 aq1_src aq1 {rsrc}
vaq2 aq2_src 0 pwl(0 {vdd}
+ {0.2*tc} {vdd}
+ {0.2*tc+tr} 0
+ {1.2*tc} 0
+ {1.2*tc+tr} {vdd}
+ {2.2*tc} {vdd}
+ {2.2*tc+tr} 0
+ {3.2*tc} 0
+ {3.2*tc+tr} {vdd}
+ {5.2*tc} {vdd}
+ {5.2*tc+tr} 0
+ {7.2*tc} 0
+ {7.2*tc+tr} {vdd})
raq2 aq2_src aq2 {rsrc}
vaq3 aq3_src 0 pwl(0 {vdd}
+ {0.2*tc} {vdd}
+ {0.2*tc+tr} 0
+ {1.2*tc} 0
+ {1.2*tc+tr} {vdd}
+ {2.2*tc} {vdd}
+ {2.2*tc+tr} 0
+ {3.2*tc} 0
+ {3.2*tc+tr} {vdd}
+ {4.2*tc} {vdd}
+ {4.2*tc+tr} 0
+ {5.2*tc} 0
+ {5.2*tc+tr} {vdd}
+ {7.2*tc} {vdd}
+ {7.2*tc+tr} 0)
raq3 aq3_src aq3 {rsrc}

* decoder
vrst rst_src 0 {vdd}
rrst rst_src rst {rsrc}

xdec go rd wr rst aq0 aq1 aq2 aq3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6
+ rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rfoot0 rfoot1 rfoot2
+ rfoot3 rfoot4 rfoot5 rfoot6 rfoot7 rfoot8 rfoot9 rfoot10 rfoot11 rfoot12
+ rfoot13 rfoot14 rfoot15 drwl drfoot vdd_pre vdd_delay vdd_wlen vdd_pline
+ vdd_dummy vdd_row VSS decoder

* row load of 16 columns: 16 read stacks storing 0 with RBL held at VDD,
* 32 write access gates as one 32-finger device, and the wire
.subckt rowload WWL RWL RFOOT VDD VSS
xa0  VDD RWL m0  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd0  m0  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa1  VDD RWL m1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd1  m1  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa2  VDD RWL m2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd2  m2  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa3  VDD RWL m3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd3  m3  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa4  VDD RWL m4  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd4  m4  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa5  VDD RWL m5  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd5  m5  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa6  VDD RWL m6  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd6  m6  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa7  VDD RWL m7  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd7  m7  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa8  VDD RWL m8  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd8  m8  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa9  VDD RWL m9  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd9  m9  VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa10 VDD RWL m10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd10 m10 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa11 VDD RWL m11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd11 m11 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa12 VDD RWL m12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd12 m12 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa13 VDD RWL m13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd13 m13 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa14 VDD RWL m14 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd14 m14 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xa15 VDD RWL m15 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xd15 m15 VDD RFOOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xw VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 W=20.48 L=0.15 nf=32 ad=5.94 as=5.94 pd=59.4 ps=59.4
cwwl   WWL   VSS 8f
crwl   RWL   VSS 8f
crfoot RFOOT VSS 8f
.ends rowload
xload0  wwl0  rwl0  rfoot0  VDD VSS rowload
xload1  wwl1  rwl1  rfoot1  VDD VSS rowload
xload2  wwl2  rwl2  rfoot2  VDD VSS rowload
xload3  wwl3  rwl3  rfoot3  VDD VSS rowload
xload4  wwl4  rwl4  rfoot4  VDD VSS rowload
xload5  wwl5  rwl5  rfoot5  VDD VSS rowload
xload6  wwl6  rwl6  rfoot6  VDD VSS rowload
xload7  wwl7  rwl7  rfoot7  VDD VSS rowload
xload8  wwl8  rwl8  rfoot8  VDD VSS rowload
xload9  wwl9  rwl9  rfoot9  VDD VSS rowload
xload10 wwl10 rwl10 rfoot10 VDD VSS rowload
xload11 wwl11 rwl11 rfoot11 VDD VSS rowload
xload12 wwl12 rwl12 rfoot12 VDD VSS rowload
xload13 wwl13 rwl13 rfoot13 VDD VSS rowload
xload14 wwl14 rwl14 rfoot14 VDD VSS rowload
xload15 wwl15 rwl15 rfoot15 VDD VSS rowload

* next-stage load on the dummy row's lines is inside the decoder

* ----------------------------------------------------------------------------
* Reset during a write
* ----------------------------------------------------------------------------

* A second decoder is driven by the sequencer's own kit-cell flops. Word 15
* is written and RST_N falls while WLEN is high; the cleared address raises
* PA0 while the old P-line PBW3 must already be low, or row 12 is written.
.param tclk = {tc}
.param trst = {1.2*tc}
vclk  clk_src  0 pwl(0 0 {tclk} 0 {tclk+tr} {vdd} {tclk+tc/2} {vdd} {tclk+tc/2+tr} 0)
rclk  clk_src  zclk {rsrc}
vrstn rstn_src 0 pwl(0 0 {0.3*tc} 0 {0.3*tc+tr} {vdd} {trst} {vdd} {trst+tr} 0)
rrstn rstn_src zrst_n {rsrc}
xseq zclk VSS VSS VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS zrst_n VSS VSS zgo zrd zwr zaq3 zaq2 zaq1 zaq0 zdq15 zdq14 zdq13
+ zdq12 zdq11 zdq10 zdq9 zdq8 zdq7 zdq6 zdq5 zdq4 zdq3 zdq2 zdq1 zdq0 VDD VSS
+ mimro_seq
xrdec zgo zrd zwr zrst_n zaq0 zaq1 zaq2 zaq3 zwwl0 zwwl1 zwwl2 zwwl3 zwwl4 zwwl5
+ zwwl6 zwwl7 zwwl8 zwwl9 zwwl10 zwwl11 zwwl12 zwwl13 zwwl14 zwwl15 zrwl0 zrwl1
+ zrwl2 zrwl3 zrwl4 zrwl5 zrwl6 zrwl7 zrwl8 zrwl9 zrwl10 zrwl11 zrwl12 zrwl13
+ zrwl14 zrwl15 zrfoot0 zrfoot1 zrfoot2 zrfoot3 zrfoot4 zrfoot5 zrfoot6 zrfoot7
+ zrfoot8 zrfoot9 zrfoot10 zrfoot11 zrfoot12 zrfoot13 zrfoot14 zrfoot15 zdrwl
+ zdrfoot VDD VDD VDD VDD VDD VDD VSS decoder
xzload0  zwwl0    zrwl0    zrfoot0    VDD VSS rowload
xzload1  zwwl1    zrwl1    zrfoot1    VDD VSS rowload
xzload2  zwwl2    zrwl2    zrfoot2    VDD VSS rowload
xzload3  zwwl3    zrwl3    zrfoot3    VDD VSS rowload
xzload4  zwwl4    zrwl4    zrfoot4    VDD VSS rowload
xzload5  zwwl5    zrwl5    zrfoot5    VDD VSS rowload
xzload6  zwwl6    zrwl6    zrfoot6    VDD VSS rowload
xzload7  zwwl7    zrwl7    zrfoot7    VDD VSS rowload
xzload8  zwwl8    zrwl8    zrfoot8    VDD VSS rowload
xzload9  zwwl9    zrwl9    zrfoot9    VDD VSS rowload
xzload10 zwwl10   zrwl10   zrfoot10   VDD VSS rowload
xzload11 zwwl11   zrwl11   zrfoot11   VDD VSS rowload
xzload12 zwwl12   zrwl12   zrfoot12   VDD VSS rowload
xzload13 zwwl13   zrwl13   zrfoot13   VDD VSS rowload
xzload14 zwwl14   zrwl14   zrfoot14   VDD VSS rowload
xzload15 zwwl15   zrwl15   zrfoot15   VDD VSS rowload

.save v(go) v(xdec.wlen) v(drwl) v(drfoot)
.save i(vpre) i(vdelay) i(vwlen) i(vpline) i(vdummy) i(vrow)
.save v(zrst_n) v(zaq0) v(zwr) v(zgo) v(xrdec.wlen) v(xrdec.pa0) v(xrdec.pbw3) v(xrdec.pbw0)
.save v(zwwl0) v(zwwl1) v(zwwl2) v(zwwl3) v(zwwl4) v(zwwl5) v(zwwl6) v(zwwl7) v(zwwl8) v(zwwl9) v(zwwl10) v(zwwl11) v(zwwl12) v(zwwl13) v(zwwl14) v(zwwl15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(rfoot0) v(rfoot1) v(rfoot2) v(rfoot3) v(rfoot4) v(rfoot5) v(rfoot6) v(rfoot7) v(rfoot8) v(rfoot9) v(rfoot10) v(rfoot11) v(rfoot12) v(rfoot13) v(rfoot14) v(rfoot15)

.control
tran $&tstep $&tstop

* access windows, one cycle each
let w0 = (time ge 0.2*tc) * (time lt 1.2*tc)
let w1 = (time ge 1.2*tc) * (time lt 2.2*tc)
let w2 = (time ge 2.2*tc) * (time lt 3.2*tc)
let w3 = (time ge 3.2*tc) * (time lt 4.2*tc)
let w4 = (time ge 4.2*tc) * (time lt 5.2*tc)
let w5 = (time ge 5.2*tc) * (time lt 6.2*tc)
let w6 = (time ge 6.2*tc) * (time lt 7.2*tc)
let w7 = (time ge 7.2*tc) * (time lt 8.2*tc)

* enable timing on every access
meas tran gw0 trig v(go) val=$&vhalf rise=1 targ v(xdec.wlen) val=$&vhalf rise=1
meas tran gf0 trig v(go) val=$&vhalf fall=1 targ v(xdec.wlen) val=$&vhalf fall=1
meas tran dw0 trig v(xdec.wlen) val=$&vhalf rise=1 targ v(drwl) val=$&vhalf rise=1
meas tran df0 trig v(xdec.wlen) val=$&vhalf rise=1 targ v(drfoot) val=$&vhalf fall=1
meas tran gw1 trig v(go) val=$&vhalf rise=2 targ v(xdec.wlen) val=$&vhalf rise=2
meas tran gf1 trig v(go) val=$&vhalf fall=2 targ v(xdec.wlen) val=$&vhalf fall=2
meas tran dw1 trig v(xdec.wlen) val=$&vhalf rise=2 targ v(drwl) val=$&vhalf rise=2
meas tran df1 trig v(xdec.wlen) val=$&vhalf rise=2 targ v(drfoot) val=$&vhalf fall=2
meas tran gw2 trig v(go) val=$&vhalf rise=3 targ v(xdec.wlen) val=$&vhalf rise=3
meas tran gf2 trig v(go) val=$&vhalf fall=3 targ v(xdec.wlen) val=$&vhalf fall=3
meas tran dw2 trig v(xdec.wlen) val=$&vhalf rise=3 targ v(drwl) val=$&vhalf rise=3
meas tran df2 trig v(xdec.wlen) val=$&vhalf rise=3 targ v(drfoot) val=$&vhalf fall=3
meas tran gw3 trig v(go) val=$&vhalf rise=4 targ v(xdec.wlen) val=$&vhalf rise=4
meas tran gf3 trig v(go) val=$&vhalf fall=4 targ v(xdec.wlen) val=$&vhalf fall=4
meas tran dw3 trig v(xdec.wlen) val=$&vhalf rise=4 targ v(drwl) val=$&vhalf rise=4
meas tran df3 trig v(xdec.wlen) val=$&vhalf rise=4 targ v(drfoot) val=$&vhalf fall=4
meas tran gw4 trig v(go) val=$&vhalf rise=5 targ v(xdec.wlen) val=$&vhalf rise=5
meas tran gf4 trig v(go) val=$&vhalf fall=5 targ v(xdec.wlen) val=$&vhalf fall=5
meas tran dw4 trig v(xdec.wlen) val=$&vhalf rise=5 targ v(drwl) val=$&vhalf rise=5
meas tran df4 trig v(xdec.wlen) val=$&vhalf rise=5 targ v(drfoot) val=$&vhalf fall=5
meas tran gw5 trig v(go) val=$&vhalf rise=6 targ v(xdec.wlen) val=$&vhalf rise=6
meas tran gf5 trig v(go) val=$&vhalf fall=6 targ v(xdec.wlen) val=$&vhalf fall=6
meas tran dw5 trig v(xdec.wlen) val=$&vhalf rise=6 targ v(drwl) val=$&vhalf rise=6
meas tran df5 trig v(xdec.wlen) val=$&vhalf rise=6 targ v(drfoot) val=$&vhalf fall=6
meas tran gw6 trig v(go) val=$&vhalf rise=7 targ v(xdec.wlen) val=$&vhalf rise=7
meas tran gf6 trig v(go) val=$&vhalf fall=7 targ v(xdec.wlen) val=$&vhalf fall=7
meas tran dw6 trig v(xdec.wlen) val=$&vhalf rise=7 targ v(drwl) val=$&vhalf rise=7
meas tran df6 trig v(xdec.wlen) val=$&vhalf rise=7 targ v(drfoot) val=$&vhalf fall=7
meas tran gw7 trig v(go) val=$&vhalf rise=8 targ v(xdec.wlen) val=$&vhalf rise=8
meas tran gf7 trig v(go) val=$&vhalf fall=8 targ v(xdec.wlen) val=$&vhalf fall=8
meas tran dw7 trig v(xdec.wlen) val=$&vhalf rise=8 targ v(drwl) val=$&vhalf rise=8
meas tran df7 trig v(xdec.wlen) val=$&vhalf rise=8 targ v(drfoot) val=$&vhalf fall=8

* selected row on reads: RWL, RFOOT and the foot under 16 read currents,
* taken from RWL at 90 % or the foot's first minimum, whichever is later,
* to the end of the read
meas tran wr0 trig v(xdec.wlen) val=$&vhalf rise=1 targ v(rwl0) val=$&vhalf rise=1
meas tran wf0 trig v(xdec.wlen) val=$&vhalf rise=1 targ v(rfoot0) val=$&vhalf fall=1
meas tran rh0 when v(rwl0)=$&v90 rise=1
meas tran we0 when v(xdec.wlen)=$&vhalf fall=1
meas tran rl0 when v(rfoot0)=$&v10 fall=1
meas tran fm0 min v(rfoot0) from=$&rl0 to=$&we0
let nm0 = (v(rfoot0) lt fm0 + 0.1m) * (time ge rl0) * (time le we0)
let tm0 = vecmin(nm0 * time + (1 - nm0) * 1)
let st0 = vector(2)
let st0[0] = rh0
let st0[1] = tm0
let fs0 = vecmax(st0)
meas tran fp0 max v(rfoot0) from=$&fs0 to=$&we0
meas tran wr1 trig v(xdec.wlen) val=$&vhalf rise=2 targ v(rwl15) val=$&vhalf rise=1
meas tran wf1 trig v(xdec.wlen) val=$&vhalf rise=2 targ v(rfoot15) val=$&vhalf fall=1
meas tran rh1 when v(rwl15)=$&v90 rise=1
meas tran we1 when v(xdec.wlen)=$&vhalf fall=2
meas tran rl1 when v(rfoot15)=$&v10 fall=1
meas tran fm1 min v(rfoot15) from=$&rl1 to=$&we1
let nm1 = (v(rfoot15) lt fm1 + 0.1m) * (time ge rl1) * (time le we1)
let tm1 = vecmin(nm1 * time + (1 - nm1) * 1)
let st1 = vector(2)
let st1[0] = rh1
let st1[1] = tm1
let fs1 = vecmax(st1)
meas tran fp1 max v(rfoot15) from=$&fs1 to=$&we1
meas tran wr4 trig v(xdec.wlen) val=$&vhalf rise=5 targ v(rwl5) val=$&vhalf rise=1
meas tran wf4 trig v(xdec.wlen) val=$&vhalf rise=5 targ v(rfoot5) val=$&vhalf fall=1
meas tran rh4 when v(rwl5)=$&v90 rise=1
meas tran we4 when v(xdec.wlen)=$&vhalf fall=5
meas tran rl4 when v(rfoot5)=$&v10 fall=1
meas tran fm4 min v(rfoot5) from=$&rl4 to=$&we4
let nm4 = (v(rfoot5) lt fm4 + 0.1m) * (time ge rl4) * (time le we4)
let tm4 = vecmin(nm4 * time + (1 - nm4) * 1)
let st4 = vector(2)
let st4[0] = rh4
let st4[1] = tm4
let fs4 = vecmax(st4)
meas tran fp4 max v(rfoot5) from=$&fs4 to=$&we4
meas tran wr6 trig v(xdec.wlen) val=$&vhalf rise=7 targ v(rwl10) val=$&vhalf rise=1
meas tran wf6 trig v(xdec.wlen) val=$&vhalf rise=7 targ v(rfoot10) val=$&vhalf fall=1
meas tran rh6 when v(rwl10)=$&v90 rise=1
meas tran we6 when v(xdec.wlen)=$&vhalf fall=7
meas tran rl6 when v(rfoot10)=$&v10 fall=1
meas tran fm6 min v(rfoot10) from=$&rl6 to=$&we6
let nm6 = (v(rfoot10) lt fm6 + 0.1m) * (time ge rl6) * (time le we6)
let tm6 = vecmin(nm6 * time + (1 - nm6) * 1)
let st6 = vector(2)
let st6[0] = rh6
let st6[1] = tm6
let fs6 = vecmax(st6)
meas tran fp6 max v(rfoot10) from=$&fs6 to=$&we6

* selected row on writes
meas tran ww2 trig v(xdec.wlen) val=$&vhalf rise=3 targ v(wwl0) val=$&vhalf rise=1
meas tran ww3 trig v(xdec.wlen) val=$&vhalf rise=4 targ v(wwl15) val=$&vhalf rise=1
meas tran ww5 trig v(xdec.wlen) val=$&vhalf rise=6 targ v(wwl10) val=$&vhalf rise=1
meas tran ww7 trig v(xdec.wlen) val=$&vhalf rise=8 targ v(wwl5) val=$&vhalf rise=1

* part currents over the eight accesses, as charge per access at 50 MHz
meas tran ipre avg i(vpre) from=$&t0 to=$&t1
meas tran idelay avg i(vdelay) from=$&t0 to=$&t1
meas tran iwlen avg i(vwlen) from=$&t0 to=$&t1
meas tran ipline avg i(vpline) from=$&t0 to=$&t1
meas tran idummy avg i(vdummy) from=$&t0 to=$&t1
meas tran irow avg i(vrow) from=$&t0 to=$&t1
let scale = -1e+06 * tc * 50e+06
let ipre_v = scale * ipre
let idelay_v = scale * idelay
let iwlen_v = scale * iwlen
let ipline_v = scale * ipline
let idummy_v = scale * idummy
let irow_v = scale * irow
let itotal_v = ipre_v + idelay_v + iwlen_v + ipline_v + idummy_v + irow_v

* reset race: RST_N to the old P-line's fall against RST_N to the cleared
* address at the row gates
meas tran zrs when v(zrst_n)=$&vhalf fall=1
meas tran zaf trig v(zrst_n) val=$&vhalf fall=1 targ v(zaq0) val=$&vhalf fall=1
meas tran zwf trig v(zrst_n) val=$&vhalf fall=1 targ v(zwr) val=$&vhalf fall=1
meas tran zgf trig v(zrst_n) val=$&vhalf fall=1 targ v(zgo) val=$&vhalf fall=1
meas tran zef trig v(zrst_n) val=$&vhalf fall=1 targ v(xrdec.wlen) val=$&vhalf fall=1
meas tran zpf trig v(zrst_n) val=$&vhalf fall=1 targ v(xrdec.pbw3) val=$&vhalf fall=1
meas tran zpr trig v(zrst_n) val=$&vhalf fall=1 targ v(xrdec.pa0) val=$&vhalf rise=1
meas tran zpw0 max v(xrdec.pbw0) from=$&zrs to=$&t1
meas tran zaw trig v(zaq0) val=$&vhalf rise=1 targ v(xrdec.wlen) val=$&vhalf rise=1
meas tran zfw trig v(zwr) val=$&vhalf rise=1 targ v(xrdec.wlen) val=$&vhalf rise=1
let zwp = vector(15)
let zwp[0] = vecmax(v(zwwl0) * (time gt zrs))
let zwp[1] = vecmax(v(zwwl1) * (time gt zrs))
let zwp[2] = vecmax(v(zwwl2) * (time gt zrs))
let zwp[3] = vecmax(v(zwwl3) * (time gt zrs))
let zwp[4] = vecmax(v(zwwl4) * (time gt zrs))
let zwp[5] = vecmax(v(zwwl5) * (time gt zrs))
let zwp[6] = vecmax(v(zwwl6) * (time gt zrs))
let zwp[7] = vecmax(v(zwwl7) * (time gt zrs))
let zwp[8] = vecmax(v(zwwl8) * (time gt zrs))
let zwp[9] = vecmax(v(zwwl9) * (time gt zrs))
let zwp[10] = vecmax(v(zwwl10) * (time gt zrs))
let zwp[11] = vecmax(v(zwwl11) * (time gt zrs))
let zwp[12] = vecmax(v(zwwl12) * (time gt zrs))
let zwp[13] = vecmax(v(zwwl13) * (time gt zrs))
let zwp[14] = vecmax(v(zwwl14) * (time gt zrs))
let zwp_v = 1000 * vecmax(zwp)
let zaf_v = 1e+09 * zaf
let zwf_v = 1e+09 * zwf
let zgf_v = 1e+09 * zgf
let zef_v = 1e+09 * zef
let zpf_v = 1e+09 * zpf
let zpr_v = 1e+09 * zpr
let zrm_v = zpr_v - zpf_v
let zpw0_v = 1000 * zpw0
let zaw_v = 1e+09 * zaw
let zfw_v = 1e+09 * zfw

* worst of each
let gw = vector(8)
let gw[0] = gw0
let gw[1] = gw1
let gw[2] = gw2
let gw[3] = gw3
let gw[4] = gw4
let gw[5] = gw5
let gw[6] = gw6
let gw[7] = gw7
let gw_v = 1e+09 * vecmax(gw)
let gf = vector(8)
let gf[0] = gf0
let gf[1] = gf1
let gf[2] = gf2
let gf[3] = gf3
let gf[4] = gf4
let gf[5] = gf5
let gf[6] = gf6
let gf[7] = gf7
let gf_v = 1e+09 * vecmax(gf)
let dw = vector(8)
let dw[0] = dw0
let dw[1] = dw1
let dw[2] = dw2
let dw[3] = dw3
let dw[4] = dw4
let dw[5] = dw5
let dw[6] = dw6
let dw[7] = dw7
let dw_v = 1e+09 * vecmax(dw)
let df = vector(8)
let df[0] = df0
let df[1] = df1
let df[2] = df2
let df[3] = df3
let df[4] = df4
let df[5] = df5
let df[6] = df6
let df[7] = df7
let df_v = 1e+09 * vecmax(df)
let wr = vector(4)
let wr[0] = wr0
let wr[1] = wr1
let wr[2] = wr4
let wr[3] = wr6
let wr_v = 1e+09 * vecmax(wr)
let wf = vector(4)
let wf[0] = wf0
let wf[1] = wf1
let wf[2] = wf4
let wf[3] = wf6
let wf_v = 1e+09 * vecmax(wf)
let ww = vector(4)
let ww[0] = ww2
let ww[1] = ww3
let ww[2] = ww5
let ww[3] = ww7
let ww_v = 1e+09 * vecmax(ww)
let fp = vector(4)
let fp[0] = fp0
let fp[1] = fp1
let fp[2] = fp4
let fp[3] = fp6
let fp_v = 1000 * vecmax(fp)

* a line of the selected row that its access kind must not fire
let wwlrd = vector(4)
let wwlrd[0] = vecmax(v(wwl0) * w0)
let wwlrd[1] = vecmax(v(wwl15) * w1)
let wwlrd[2] = vecmax(v(wwl5) * w4)
let wwlrd[3] = vecmax(v(wwl10) * w6)
let wwlrd_v = 1000 * vecmax(wwlrd)
let rwlwr = vector(4)
let rwlwr[0] = vecmax(v(rwl0) * w2)
let rwlwr[1] = vecmax(v(rwl15) * w3)
let rwlwr[2] = vecmax(v(rwl10) * w5)
let rwlwr[3] = vecmax(v(rwl5) * w7)
let rwlwr_v = 1000 * vecmax(rwlwr)
let ftwr = vector(4)
let ftwr[0] = vecmin(v(rfoot0) * w2 + vddv * (1 - w2))
let ftwr[1] = vecmin(v(rfoot15) * w3 + vddv * (1 - w3))
let ftwr[2] = vecmin(v(rfoot10) * w5 + vddv * (1 - w5))
let ftwr[3] = vecmin(v(rfoot5) * w7 + vddv * (1 - w7))
let ftwr_v = 1000 * vecmin(ftwr)

* every line of a row outside its own accesses
let s0 = 0 * time + w0 + w2
let s1 = 0 * time
let s2 = 0 * time
let s3 = 0 * time
let s4 = 0 * time
let s5 = 0 * time + w4 + w7
let s6 = 0 * time
let s7 = 0 * time
let s8 = 0 * time
let s9 = 0 * time
let s10 = 0 * time + w5 + w6
let s11 = 0 * time
let s12 = 0 * time
let s13 = 0 * time
let s14 = 0 * time
let s15 = 0 * time + w1 + w3
let dsw = vector(32)
let dsw[0] = vecmax(v(wwl0) * (1 - s0))
let dsw[1] = vecmax(v(rwl0) * (1 - s0))
let dsw[2] = vecmax(v(wwl1) * (1 - s1))
let dsw[3] = vecmax(v(rwl1) * (1 - s1))
let dsw[4] = vecmax(v(wwl2) * (1 - s2))
let dsw[5] = vecmax(v(rwl2) * (1 - s2))
let dsw[6] = vecmax(v(wwl3) * (1 - s3))
let dsw[7] = vecmax(v(rwl3) * (1 - s3))
let dsw[8] = vecmax(v(wwl4) * (1 - s4))
let dsw[9] = vecmax(v(rwl4) * (1 - s4))
let dsw[10] = vecmax(v(wwl5) * (1 - s5))
let dsw[11] = vecmax(v(rwl5) * (1 - s5))
let dsw[12] = vecmax(v(wwl6) * (1 - s6))
let dsw[13] = vecmax(v(rwl6) * (1 - s6))
let dsw[14] = vecmax(v(wwl7) * (1 - s7))
let dsw[15] = vecmax(v(rwl7) * (1 - s7))
let dsw[16] = vecmax(v(wwl8) * (1 - s8))
let dsw[17] = vecmax(v(rwl8) * (1 - s8))
let dsw[18] = vecmax(v(wwl9) * (1 - s9))
let dsw[19] = vecmax(v(rwl9) * (1 - s9))
let dsw[20] = vecmax(v(wwl10) * (1 - s10))
let dsw[21] = vecmax(v(rwl10) * (1 - s10))
let dsw[22] = vecmax(v(wwl11) * (1 - s11))
let dsw[23] = vecmax(v(rwl11) * (1 - s11))
let dsw[24] = vecmax(v(wwl12) * (1 - s12))
let dsw[25] = vecmax(v(rwl12) * (1 - s12))
let dsw[26] = vecmax(v(wwl13) * (1 - s13))
let dsw[27] = vecmax(v(rwl13) * (1 - s13))
let dsw[28] = vecmax(v(wwl14) * (1 - s14))
let dsw[29] = vecmax(v(rwl14) * (1 - s14))
let dsw[30] = vecmax(v(wwl15) * (1 - s15))
let dsw[31] = vecmax(v(rwl15) * (1 - s15))
let dsw_v = 1000 * vecmax(dsw)
let dsf = vector(16)
let dsf[0] = vecmin(v(rfoot0) * (1 - s0) + vddv * s0)
let dsf[1] = vecmin(v(rfoot1) * (1 - s1) + vddv * s1)
let dsf[2] = vecmin(v(rfoot2) * (1 - s2) + vddv * s2)
let dsf[3] = vecmin(v(rfoot3) * (1 - s3) + vddv * s3)
let dsf[4] = vecmin(v(rfoot4) * (1 - s4) + vddv * s4)
let dsf[5] = vecmin(v(rfoot5) * (1 - s5) + vddv * s5)
let dsf[6] = vecmin(v(rfoot6) * (1 - s6) + vddv * s6)
let dsf[7] = vecmin(v(rfoot7) * (1 - s7) + vddv * s7)
let dsf[8] = vecmin(v(rfoot8) * (1 - s8) + vddv * s8)
let dsf[9] = vecmin(v(rfoot9) * (1 - s9) + vddv * s9)
let dsf[10] = vecmin(v(rfoot10) * (1 - s10) + vddv * s10)
let dsf[11] = vecmin(v(rfoot11) * (1 - s11) + vddv * s11)
let dsf[12] = vecmin(v(rfoot12) * (1 - s12) + vddv * s12)
let dsf[13] = vecmin(v(rfoot13) * (1 - s13) + vddv * s13)
let dsf[14] = vecmin(v(rfoot14) * (1 - s14) + vddv * s14)
let dsf[15] = vecmin(v(rfoot15) * (1 - s15) + vddv * s15)
let dsf_v = 1000 * vecmin(dsf)

* figures
echo "t_go_wlen_ns = $&gw_v"
echo "t_wlen_rwl_ns = $&wr_v"
echo "t_wlen_rfoot_ns = $&wf_v"
echo "t_wlen_wwl_ns = $&ww_v"
echo "t_wlen_drwl_ns = $&dw_v"
echo "t_wlen_drfoot_ns = $&df_v"
echo "t_go_fall_wlen_ns = $&gf_v"
echo "i_predecoder_ua = $&ipre_v"
echo "i_delay_chain_ua = $&idelay_v"
echo "i_wlen_line_ua = $&iwlen_v"
echo "i_pline_gates_ua = $&ipline_v"
echo "i_dummy_path_ua = $&idummy_v"
echo "i_rows_ua = $&irow_v"
echo "i_decoder_ua = $&itotal_v"
echo "t_aq0_to_wlen_ns = $&zaw_v"
echo "t_wr_to_wlen_ns = $&zfw_v"
echo "t_reset_aq0_fall_ns = $&zaf_v"
echo "t_reset_wr_fall_ns = $&zwf_v"
echo "t_reset_go_fall_ns = $&zgf_v"
echo "t_reset_wlen_fall_ns = $&zef_v"
echo "t_reset_pline_fall_ns = $&zpf_v"
echo "t_reset_pa0_rise_ns = $&zpr_v"
echo "reset_race_margin_ns = $&zrm_v"
echo "reset_new_pline_peak_mv = $&zpw0_v"
echo "reset_other_wwl_peak_mv = $&zwp_v"
echo "rfoot_peak_mv = $&fp_v"
echo "deselected_wl_peak_mv = $&dsw_v"
echo "deselected_rfoot_min_mv = $&dsf_v"
echo "wwl_on_read_peak_mv = $&wwlrd_v"
echo "rwl_on_write_peak_mv = $&rwlwr_v"
echo "rfoot_on_write_min_mv = $&ftwr_v"
.endc

.end
