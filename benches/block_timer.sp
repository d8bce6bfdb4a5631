* ----------------------------------------------------------------------------
* block_timer.sp: replica timer against a weak read cell
* ----------------------------------------------------------------------------

.include circuits/timer.spice

* ----------------------------------------------------------------------------
* Mode and time scale
* ----------------------------------------------------------------------------

* Below 1.5 V the deck runs the low-voltage mode: LV = 1 and every time is
* stretched 7 times.
.param lvon  = {vdd < 1.5 ? 1 : 0}
.param ts    = {vdd < 1.5 ? 7 : 1}
.param tedge = {100p * ts}
.param trow  = {1.5n * ts}
.param tgo0  = {0.5n * ts}
.param tgo1  = {3.0n * ts}
.param tdrop = {0.3n * ts}
.param tstop = {6.0n * ts}

* both read devices of the weak stack are 4 sigma / sqrt(2) slow
.param dvt   = 0.061

vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------
* Sequencer and dummy row, as sources
* ----------------------------------------------------------------------------

vgo   go_s   0 pwl(0 0 {tgo0} 0 {tgo0+tedge} {vdd} {tgo1} {vdd} {tgo1+tedge} 0)
rgo   go_s   go 300
vrd   rd_s   0 pwl(0 0 {tgo0} 0 {tgo0+tedge} {vdd})
rrd   rd_s   rd 300
vlv   lv_s   0 {lvon*vdd}
rlv   lv_s   lv 300

* DRWL and RWL fall one gate after GO
vwl   wl_s   0 pwl(0 0 {trow} 0 {trow+tedge} {vdd} {tgo1+tdrop} {vdd} {tgo1+tdrop+tedge} 0)
vft   ft_s   0 pwl(0 {vdd} {trow} {vdd} {trow+tedge} 0 {tgo1+tdrop} 0 {tgo1+tdrop+tedge} {vdd})
rdrwl wl_s   drwl 300
rrwl  wl_s   rwl  300
* The foot resistors stand for the RFOOT pull-down, which is sized for 16
* read currents at 100 mV.
rdft  ft_s   drfoot 75
rrft  ft_s   rfoot  75
* row wire, 16 columns
cdrwl drwl   vss 8f
crwl  rwl    vss 8f
cdrft drfoot vss 8f
crft  rfoot  vss 8f

* ----------------------------------------------------------------------------
* Timer and its loads
* ----------------------------------------------------------------------------

xtimer drwl drfoot go rd lv pch_n sae done vdd vss timer

* sequencer flop gate and 10 fF of wire
cdone done  vss 12f
* 16 sense flop clocks and 13 fF of wire
csae  sae   vss 45f
* PCH_N wire; the 16 column precharges are below
cpch  pch_n vss 13f

* ----------------------------------------------------------------------------
* Weak column and 15 mean columns reading 0 on one row
* ----------------------------------------------------------------------------

* The 15 mean cells share the weak cell's foot, so the foot rises as it does
* for word 0x0000, the worst case for the weak cell.

* weak column: one bitline's load, wire, precharge and sense inverter
xprew  pch_n rblw vdd precharge
xloadw rblw vdd vss replica_load
cwirew rblw vss 6f
vgaw   gaw  rwl {-dvt}
vgdw   gdw  vdd {-dvt}
xmaw   rblw gaw  midw vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmdw   midw gdw  rfoot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xmsp   sw   rblw vdd vdd   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsn   sw   rblw vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output flop input
csw    sw   vss 2f

.subckt meancol pch_n rwl rfoot vdd vss
xpre  pch_n rbl vdd precharge
xload rbl vdd vss replica_load
cwire rbl vss 6f
xma   rbl rwl mid vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmd   mid vdd rfoot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends meancol

xcol1  pch_n rwl rfoot vdd vss meancol
xcol2  pch_n rwl rfoot vdd vss meancol
xcol3  pch_n rwl rfoot vdd vss meancol
xcol4  pch_n rwl rfoot vdd vss meancol
xcol5  pch_n rwl rfoot vdd vss meancol
xcol6  pch_n rwl rfoot vdd vss meancol
xcol7  pch_n rwl rfoot vdd vss meancol
xcol8  pch_n rwl rfoot vdd vss meancol
xcol9  pch_n rwl rfoot vdd vss meancol
xcol10 pch_n rwl rfoot vdd vss meancol
xcol11 pch_n rwl rfoot vdd vss meancol
xcol12 pch_n rwl rfoot vdd vss meancol
xcol13 pch_n rwl rfoot vdd vss meancol
xcol14 pch_n rwl rfoot vdd vss meancol
xcol15 pch_n rwl rfoot vdd vss meancol

* ----------------------------------------------------------------------------
* Read current of one stack, mean and weak, at full bitline voltage
* ----------------------------------------------------------------------------

vim   dim  vdd 0
xmam  dim  vdd  mim  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmdm  mim  vdd  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
viw   diw  vdd 0
vgiw  giw  vdd {-dvt}
xmai  diw  giw  miw  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmdi  miw  giw  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* N = 4 cells, M = 7 loads or 10 with LV = 1; keep equal to timer.spice
.param m_over_n_set = {lvon ? 2.5 : 1.75}
vmn   mn 0 {m_over_n_set}
vfe   fe 0 {(trow + tedge) * 1e9}

.save v(drwl) v(done) v(sae) v(pch_n) v(sw) v(rfoot) v(vdd) v(mn) v(fe) i(vim) i(viw)
.tran {10p * ts} {tstop}

.control
run
meas tran vsup  find v(vdd) at=0.1n
let half = vsup / 2
meas tran tdrwl when v(drwl)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran tsae  when v(sae)=$&half rise=1
meas tran tsw   when v(sw)=$&half rise=1
meas tran twlf  when v(drwl)=$&half fall=1
meas tran tpchf when v(pch_n)=$&half fall=1
meas tran tdonef when v(done)=$&half fall=1
meas tran imean avg i(vim) from=0.2n to=0.4n
meas tran iweak avg i(viw) from=0.2n to=0.4n
meas tran fe    find v(fe) at=0.1n
let tfoot = fe * 1e-9
meas tran vfoot max v(rfoot) from=$&tfoot to=$&tdone
meas tran mn    find v(mn) at=0.1n
let t_drwl_done_ns     = (tdone - tdrwl) * 1e9
let t_done_sae_ns      = (tsae - tdone) * 1e9
let replica_margin_ns  = (tdone - tsw) * 1e9
let t_drwl_weak_ns     = (tsw - tdrwl) * 1e9
let ratio_mean_weak    = imean / iweak
let m_over_n           = mn
let ratio_rule         = mn / (1.3 * imean / iweak)
let pch_after_drwl_ns  = (tpchf - twlf) * 1e9
let t_done_reset_ns    = (tdonef - twlf) * 1e9
let rfoot_rise_mv      = vfoot * 1000
print t_drwl_done_ns t_done_sae_ns replica_margin_ns t_drwl_weak_ns ratio_mean_weak m_over_n ratio_rule pch_after_drwl_ns t_done_reset_ns rfoot_rise_mv
.endc

.end
