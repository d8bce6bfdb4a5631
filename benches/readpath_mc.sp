MIMRO read path under mismatch, one column with its timer and dummy row
* ----------------------------------------------------------------------------
* readpath_mc.sp: read-path flop margin under mismatch
* ----------------------------------------------------------------------------

* The far column reads 0 from row 15 while 15 companion columns discharge
* their bitlines on the same row, so the read foot carries 16 read currents
* as for word 0x0000. Each companion column is one bitline's drain load, its
* precharge, one read stack with the driver on, and a real sense cell on
* the SAE line, so SAE reaches the far column through its wire and 15 flop
* clocks. Every device takes its own mismatch draw in a signoff sample.
* Below 1.5 V the deck runs the low-voltage mode and every time is
* stretched 7 times.

.include circuits/decoder.spice
.include circuits/timer.spice
.include circuits/column.spice

.param lvon  = {vdd < 1.5 ? 1 : 0}
.param ts    = {vdd < 1.5 ? 7 : 1}
.param tedge = {100p * ts}
.param tgo0  = {1.0n * ts}
.param tgo1  = {4.5n * ts}
.param tstop = {4.8n * ts}

vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------
* Sequencer outputs through 300 ohm
* ----------------------------------------------------------------------------

* Row 15 is addressed and RD is set before GO, as the access clock leaves them.
* GO falls at a fixed time here, where the sequencer clears it from DONE, so it
* is held past the slowest DONE of the quarter-scale dummy row (3.7 ns at ss).
vgo   go_src  0 pwl(0 0 {tgo0} 0 {tgo0 + tedge} {vdd} {tgo1} {vdd} {tgo1 + tedge} 0)
rgo   go_src  go 300
vrd   rd_src  0 {vdd}
rrd   rd_src  rd 300
vwr   wr_src  0 0
rwr   wr_src  wr 300
va0   aq0_src 0 {vdd}
ra0   aq0_src aq0 300
va1   aq1_src 0 {vdd}
ra1   aq1_src aq1 300
va2   aq2_src 0 {vdd}
ra2   aq2_src aq2 300
va3   aq3_src 0 {vdd}
ra3   aq3_src aq3 300
vlv   lv_src  0 {lvon * vdd}
rlv   lv_src  lv 300
vrst  rst_src 0 {vdd}
rrst  rst_src rst_n 300
vdat  d_src   0 0
rdat  d_src   d 300

* ----------------------------------------------------------------------------
* Decoder, timer and the far column
* ----------------------------------------------------------------------------

xdec go rd wr rst_n aq0 aq1 aq2 aq3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rfoot0 rfoot1 rfoot2 rfoot3 rfoot4 rfoot5 rfoot6 rfoot7 rfoot8 rfoot9 rfoot10 rfoot11 rfoot12 rfoot13 rfoot14 rfoot15 drwl drfoot
+ vdd vdd vdd vdd vdd vdd vss decoder
xtimer drwl drfoot go rd lv pch_n sae0 done vdd vss timer
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rfoot0 rfoot1 rfoot2 rfoot3 rfoot4 rfoot5 rfoot6 rfoot7 rfoot8 rfoot9 rfoot10 rfoot11 rfoot12 rfoot13 rfoot14 rfoot15 pch_n sae15 d q15 rst_n vdd vss column

* sequencer go-flop clear input and wire on DONE; 10 fF on each Q
cdone done vss 12f
cq15  q15  vss 10f

* ----------------------------------------------------------------------------
* Companion columns on row 15, bits 0 to 14
* ----------------------------------------------------------------------------

.subckt companion pch_n rwl rfoot sae rst_n q vdd vss
xpre   pch_n rbl vdd precharge
xload  rbl vdd vss replica_load
xstack rwl rbl rfoot vdd vss replica_cell
xsense rbl sae rst_n q vdd vss sense
cwire  rbl vss 6f
cq     q   vss 10f
.ends companion

xcomp0  pch_n rwl15 rfoot15 sae0 rst_n q0 vdd vss companion
xcomp1  pch_n rwl15 rfoot15 sae1 rst_n q1 vdd vss companion
xcomp2  pch_n rwl15 rfoot15 sae2 rst_n q2 vdd vss companion
xcomp3  pch_n rwl15 rfoot15 sae3 rst_n q3 vdd vss companion
xcomp4  pch_n rwl15 rfoot15 sae4 rst_n q4 vdd vss companion
xcomp5  pch_n rwl15 rfoot15 sae5 rst_n q5 vdd vss companion
xcomp6  pch_n rwl15 rfoot15 sae6 rst_n q6 vdd vss companion
xcomp7  pch_n rwl15 rfoot15 sae7 rst_n q7 vdd vss companion
xcomp8  pch_n rwl15 rfoot15 sae8 rst_n q8 vdd vss companion
xcomp9  pch_n rwl15 rfoot15 sae9 rst_n q9 vdd vss companion
xcomp10 pch_n rwl15 rfoot15 sae10 rst_n q10 vdd vss companion
xcomp11 pch_n rwl15 rfoot15 sae11 rst_n q11 vdd vss companion
xcomp12 pch_n rwl15 rfoot15 sae12 rst_n q12 vdd vss companion
xcomp13 pch_n rwl15 rfoot15 sae13 rst_n q13 vdd vss companion
xcomp14 pch_n rwl15 rfoot15 sae14 rst_n q14 vdd vss companion

* SAE along the columns and back as SAE_RET, as in the top level
rsae0  sae0 sae1 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae1  sae1 sae2 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae2  sae2 sae3 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae3  sae3 sae4 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae4  sae4 sae5 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae5  sae5 sae6 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae6  sae6 sae7 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae7  sae7 sae8 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae8  sae8 sae9 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae9  sae9 sae10 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae10 sae10 sae11 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae11 sae11 sae12 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae12 sae12 sae13 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae13 sae13 sae14 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsae14 sae14 sae15 sky130_fd_pr__res_generic_m1 w=0.14 l=5.0
rsaeret sae15 sae_ret sky130_fd_pr__res_generic_m1 w=0.14 l=80.0
csaerun sae0 vss 5f
csaeret sae_ret vss 5f
cpchrun pch_n vss 5f

* Every cell of the far column stores 0, which discharges its bitline
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* Fine steps through the read window, so the flop's edges are resolved
.tran {2p * ts} {tstop} 0 {20p * ts}

.control
save v(vdd) v(rwl15) v(done) v(sae15) v(xcol.xsense.m1) v(go)
run
let half = v(vdd)[0] / 2
meas tran t_rwl when v(rwl15)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_sae when v(sae15)=$&half rise=1
meas tran t_master when v(xcol.xsense.m1)=$&half rise=1
meas tran t_go_fall when v(go)=$&half fall=1
let flop_margin_ns = (t_sae - t_master) * 1e9
let flop_margin_pct = 100 * (t_sae - t_master) / (t_done - t_rwl)
let sae_before_go_fall_ns = (t_go_fall - t_sae) * 1e9
print flop_margin_ns flop_margin_pct sae_before_go_fall_ns
.endc
.end
