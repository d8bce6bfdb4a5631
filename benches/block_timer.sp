MIMRO replica timer on the decoder's dummy row, against a weak read cell
* ----------------------------------------------------------------------------
* block_timer.sp: replica timer against a weak read cell
* ----------------------------------------------------------------------------

.include circuits/decoder.spice
.include circuits/timer.spice

* ----------------------------------------------------------------------------
* Mode and time scale
* ----------------------------------------------------------------------------

* Below 1.5 V the deck runs the low-voltage mode: LV = 1 and every time is
* stretched 7 times.
.param lvon   = {vdd < 1.5 ? 1 : 0}
.param ts     = {vdd < 1.5 ? 7 : 1}
.param tedge  = {100p * ts}
.param treset = {0.5n * ts}
.param tclk   = {1.0n * ts}
.param tstop  = {12n * ts}

* both read devices of the weak stack are 4 sigma / sqrt(2) slow
.param dvt    = 0.061

vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------

* A read of row 15, the far row. Address and RD change on the access clock
* together with GO.
vrst   rst_s   0 pwl(0 {vdd} {treset} {vdd} {treset+tedge} 0)
rrst   rst_s   rst 300
vrst_n rst_n_s 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})
rrst_n rst_n_s rst_n 300
vclk   clk_s   0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})
rclk   clk_s   clk 300
vaq    aq_s    0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})
raq    aq_s    aq 300
vrd    rd_s    0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})
rrd    rd_s    rd 300
vwr    wr      0 0
vlv    lv_s    0 {lvon*vdd}
rlv    lv_s    lv 300

* GO flop of the sequencer: set by the access clock, cleared by SAE. In the
* macro the clear comes from SAE_RET at the far end of the SAE wire, so GO
* falls here a little earlier than there.
xgo    clk vdd go_clear_n vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_1
xclear sae rst vss vss vdd vdd go_clear_n sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Decoder and timer
* ----------------------------------------------------------------------------

xdec go rd wr rst_n aq aq aq aq
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rfoot0 rfoot1 rfoot2 rfoot3 rfoot4 rfoot5 rfoot6 rfoot7 rfoot8 rfoot9 rfoot10 rfoot11 rfoot12 rfoot13 rfoot14 rfoot15
+ drwl drfoot vdd vdd vdd vdd vdd vdd vss decoder

xtimer drwl drfoot go rd lv pch_n sae done vdd vss timer

* sequencer flop gate and 10 fF of wire
cdone  done  vss 12f
* 16 sense flop clocks and 13 fF of wire
csae   sae   vss 45f
* PCH_N wire; the 16 column precharges are below
cpch   pch_n vss 13f

* drawn row wire of 16 extracted columns, 3.04 fF of RWL and 2.18 fF of RFOOT each
crwl   rwl15   vss 48.64f
crft   rfoot15 vss 34.88f

* ----------------------------------------------------------------------------
* Weak column and 15 mean columns reading 0 on row 15
* ----------------------------------------------------------------------------

* The 15 mean cells share the weak cell's foot, so the foot rises as it does
* for word 0x0000, the worst case for the weak cell. Each bitline carries one
* replica load and the extracted column's 11.7 fF of read bitline wire.

* weak column: one bitline's load, wire, precharge and sense inverter
xprew  pch_n rblw vdd precharge
xloadw rblw vdd vss replica_load
cwirew rblw vss 11.7f
vgaw   gaw  rwl15 {-dvt}
vgdw   gdw  vdd {-dvt}
xmaw   rblw gaw  midw    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmdw   midw gdw  rfoot15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xmsp   sw   rblw vdd vdd     sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsn   sw   rblw vss vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output flop input
csw    sw   vss 2f

.subckt meancol pch_n rwl rfoot vdd vss
xpre  pch_n rbl vdd precharge
xload rbl vdd vss replica_load
cwire rbl vss 11.7f
xma   rbl rwl mid vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmd   mid vdd rfoot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends meancol

xcol1  pch_n rwl15 rfoot15 vdd vss meancol
xcol2  pch_n rwl15 rfoot15 vdd vss meancol
xcol3  pch_n rwl15 rfoot15 vdd vss meancol
xcol4  pch_n rwl15 rfoot15 vdd vss meancol
xcol5  pch_n rwl15 rfoot15 vdd vss meancol
xcol6  pch_n rwl15 rfoot15 vdd vss meancol
xcol7  pch_n rwl15 rfoot15 vdd vss meancol
xcol8  pch_n rwl15 rfoot15 vdd vss meancol
xcol9  pch_n rwl15 rfoot15 vdd vss meancol
xcol10 pch_n rwl15 rfoot15 vdd vss meancol
xcol11 pch_n rwl15 rfoot15 vdd vss meancol
xcol12 pch_n rwl15 rfoot15 vdd vss meancol
xcol13 pch_n rwl15 rfoot15 vdd vss meancol
xcol14 pch_n rwl15 rfoot15 vdd vss meancol
xcol15 pch_n rwl15 rfoot15 vdd vss meancol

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

* N = 4 cells, M = 10 loads or 14 with LV = 1; keep equal to timer.spice
.param m_over_n_set = {lvon ? 3.5 : 2.5}
vmn   mn  0 {m_over_n_set}
vclkt clkt 0 {tclk * 1e9}

.save v(go) v(drwl) v(done) v(sae) v(sw) v(pch_n) v(rwl15) v(rfoot15) v(vdd) v(mn) v(clkt) i(vim) i(viw)
.tran {10p * ts} {tstop}

.control
run
meas tran vsup  find v(vdd) at=0.1n
meas tran clkt  find v(clkt) at=0.1n
let half = vsup / 2
let tenth = vsup / 10
let ninetenths = vsup * 0.9
let tstart = clkt * 1e-9

* read edges
meas tran tdrwl  when v(drwl)=$&half rise=1 td=$&tstart
meas tran tdone  when v(done)=$&half rise=1 td=$&tstart
meas tran tsae   when v(sae)=$&half rise=1 td=$&tstart
meas tran tsw    when v(sw)=$&half rise=1 td=$&tstart
meas tran twlf   when v(drwl)=$&half fall=1 td=$&tdrwl
meas tran tpchf  when v(pch_n)=$&half fall=1 td=$&tdone
meas tran tdonef when v(done)=$&half fall=1 td=$&tdone

* read currents
meas tran imean avg i(vim) from=0.2n to=0.4n
meas tran iweak avg i(viw) from=0.2n to=0.4n
meas tran mn    find v(mn) at=0.1n

* Foot rise as in the whole-macro access benches (foot_rise in
* benches/make_benches.py): the highest RFOOT from the first upward zero of
* its slope after its 10 % point to RWL at 90 % on its way down. The zeros
* are taken in turn until one lies after the 10 % point (doc/failures.rst
* 8.23); if none of the first 20 does, the foot is read from its 10 % point.
meas tran t_read_end  when v(rwl15)=$&ninetenths fall=1 td=$&tstart
meas tran t_foot_fall when v(rfoot15)=$&tenth fall=1 td=$&tstart
let foot_slope = deriv(v(rfoot15))
let foot_zero = 0
let t_foot_low = 0
while t_foot_low < t_foot_fall
  let foot_zero = foot_zero + 1
  if foot_zero > 20
    break
  end
  meas tran t_foot_low when foot_slope=0 rise=$&foot_zero td=$&t_foot_fall
end
if t_foot_low < t_foot_fall
  let t_foot_low = t_foot_fall
end
if t_foot_low < t_read_end
  meas tran rfoot_max max v(rfoot15) from=$&t_foot_low to=$&t_read_end
else
  meas tran rfoot_max find v(rfoot15) at=$&t_read_end
end

* figures, each printed only where its measures succeeded
let t_drwl_done_ns     = (tdone - tdrwl) * 1e9
let t_done_sae_ns      = (tsae - tdone) * 1e9
let replica_margin_ns  = (tdone - tsw) * 1e9
let t_drwl_weak_ns     = (tsw - tdrwl) * 1e9
let ratio_mean_weak    = imean / iweak
let m_over_n           = mn
let ratio_rule         = mn / (1.3 * imean / iweak)
let pch_after_drwl_ns  = (tpchf - twlf) * 1e9
let t_done_reset_ns    = (tdonef - twlf) * 1e9
let rfoot_rise_mv      = rfoot_max * 1000
print t_drwl_done_ns
print t_done_sae_ns
print replica_margin_ns
print t_drwl_weak_ns
print ratio_mean_weak
print m_over_n
print ratio_rule
print pch_after_drwl_ns
print t_done_reset_ns
print rfoot_rise_mv
.endc

.end
