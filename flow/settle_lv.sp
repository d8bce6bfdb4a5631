CLK to GO, RD, WR and A_Q of one sequencer netlist over a read, a write and a read
* ----------------------------------------------------------------------------
* settle_lv.sp: sequencer alone, outputs against GO in three accesses
* ----------------------------------------------------------------------------

.lib "@MODELS@" @PROCESS@
.include "@KIT@"
.include "@NETLIST@"
.temp @TEMP@
.param vdd = @VDD@
.param tc  = {vdd < 1.45 ? 200n : 20n}
.param tr  = {tc/100}
.csparam vhalf = {vdd/2}
.csparam tstop = {3.5*tc}
.csparam tmax  = {tr/10}

* Crossings are searched from a quarter cycle ahead of each rising CLK edge.
.csparam from1 = {0.75*tc}
.csparam from2 = {1.75*tc}
.csparam from3 = {2.75*tc}

vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

* Reads of A = 1111 at the first and third edges and a write of A = 0000 at
* the second, so every output of the check moves both ways. The first access
* is the read of seq_compare.sp. Inputs change at the falling edges.
vclk  clk_src 0 pulse(0 {vdd} {tc} {tr} {tr} {tc/2-tr} {tc})
vrst  rst_src 0 pwl(0 0 {0.2*tc} 0 {0.2*tc+tr} {vdd})
vcen  cen_src 0 pwl(0 {vdd} {0.5*tc} {vdd} {0.5*tc+tr} 0)
vwen  wen_src 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0 {2.5*tc} 0 {2.5*tc+tr} {vdd})
va    a_src   0 pwl(0 0 {0.5*tc} 0 {0.5*tc+tr} {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0
+                   {2.5*tc} 0 {2.5*tc+tr} {vdd})

* GO is cleared between accesses as in the macro: DONE in every access and
* SAE_RET in the reads
vdone done_src 0 pulse(0 {vdd} {1.2*tc} {tr} {tr} {0.15*tc} {tc})
vsae  sae_src  0 pwl(0 0 {1.25*tc} 0 {1.25*tc+tr} {vdd} {1.4*tc} {vdd} {1.4*tc+tr} 0
+                    {3.25*tc} 0 {3.25*tc+tr} {vdd} {3.4*tc} {vdd} {3.4*tc+tr} 0)

* every pin through 300 ohm
rclk  clk_src  clk     300
rrst  rst_src  rst_n   300
rcen  cen_src  cen     300
rwen  wen_src  wen     300
ra3   a_src    a3      300
ra2   a_src    a2      300
ra1   a_src    a1      300
ra0   a_src    a0      300
rdata 0        d       300
rsae  sae_src  sae_ret 300
rdone done_src done    300

xseq clk cen wen a3 a2 a1 a0 d d d d d d d d d d d d d d d d rst_n sae_ret done
+ go rd wr aq3 aq2 aq1 aq0 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4
+ dq3 dq2 dq1 dq0 vdd 0 mimro_seq

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* gate loads of the decoder, timer and write drivers (flow/loads.sp)
cgo  go  0 12.3f
crd  rd  0 26.3f
cwr  wr  0 12.0f
caq0 aq0 0 15.1f
caq1 aq1 0 16.5f
caq2 aq2 0 5.4f
caq3 aq3 0 6.0f
cdq0  dq0  0 3.3f
cdq1  dq1  0 3.3f
cdq2  dq2  0 3.3f
cdq3  dq3  0 3.3f
cdq4  dq4  0 3.3f
cdq5  dq5  0 3.3f
cdq6  dq6  0 3.3f
cdq7  dq7  0 3.3f
cdq8  dq8  0 3.3f
cdq9  dq9  0 3.3f
cdq10 dq10 0 3.3f
cdq11 dq11 0 3.3f
cdq12 dq12 0 3.3f
cdq13 dq13 0 3.3f
cdq14 dq14 0 3.3f
cdq15 dq15 0 3.3f

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------

.save v(clk) v(go) v(rd) v(wr) v(aq0) v(aq1) v(aq2) v(aq3)
.control
tran $&tmax $&tstop 0 $&tmax

* read, A_Q and RD rise
meas tran go_1  trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(go)  val=$&vhalf td=$&from1 rise=1
meas tran rd_1  trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(rd)  val=$&vhalf td=$&from1 rise=1
meas tran aq0_1 trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(aq0) val=$&vhalf td=$&from1 rise=1
meas tran aq1_1 trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(aq1) val=$&vhalf td=$&from1 rise=1
meas tran aq2_1 trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(aq2) val=$&vhalf td=$&from1 rise=1
meas tran aq3_1 trig v(clk) val=$&vhalf td=$&from1 rise=1 targ v(aq3) val=$&vhalf td=$&from1 rise=1

* write, A_Q and RD fall, WR rises
meas tran go_2  trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(go)  val=$&vhalf td=$&from2 rise=1
meas tran rd_2  trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(rd)  val=$&vhalf td=$&from2 fall=1
meas tran wr_2  trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(wr)  val=$&vhalf td=$&from2 rise=1
meas tran aq0_2 trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(aq0) val=$&vhalf td=$&from2 fall=1
meas tran aq1_2 trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(aq1) val=$&vhalf td=$&from2 fall=1
meas tran aq2_2 trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(aq2) val=$&vhalf td=$&from2 fall=1
meas tran aq3_2 trig v(clk) val=$&vhalf td=$&from2 rise=1 targ v(aq3) val=$&vhalf td=$&from2 fall=1

* read, A_Q and RD rise, WR falls
meas tran go_3  trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(go)  val=$&vhalf td=$&from3 rise=1
meas tran rd_3  trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(rd)  val=$&vhalf td=$&from3 rise=1
meas tran wr_3  trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(wr)  val=$&vhalf td=$&from3 fall=1
meas tran aq0_3 trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(aq0) val=$&vhalf td=$&from3 rise=1
meas tran aq1_3 trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(aq1) val=$&vhalf td=$&from3 rise=1
meas tran aq2_3 trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(aq2) val=$&vhalf td=$&from3 rise=1
meas tran aq3_3 trig v(clk) val=$&vhalf td=$&from3 rise=1 targ v(aq3) val=$&vhalf td=$&from3 rise=1

* A failed measure leaves its vector undefined, so each figure is printed
* alone and a missing one shows as a missing line.
let cycle_ns = $&tstop / 3.5 * 1e9
print cycle_ns
foreach name go_1 rd_1 aq0_1 aq1_1 aq2_1 aq3_1 go_2 rd_2 wr_2 aq0_2 aq1_2 aq2_2 aq3_2 go_3 rd_3 wr_3 aq0_3 aq1_3 aq2_3 aq3_3
  set figure = "clk_to_{$name}_ns"
  let $figure = $name * 1e9
  print $figure
end
.endc
.end
