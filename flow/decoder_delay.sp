GO to WLEN and PBR delays and A_Q to predecoder output delays of the decoder
* ----------------------------------------------------------------------------
* decoder_delay.sp: enable path and predecoder, read of row 0
* ----------------------------------------------------------------------------

.lib "@MODELS@" @PROCESS@
.include "@KIT@"
.include "@CELLS@"
.temp @TEMP@
.param vdd = @VDD@
.param tr  = 20p
.csparam vhalf = {vdd/2}

* One address step a ts. A_Q's register and the predecoder take 0.97 ns
* after the CLK edge at ss, 1.62 V and 7.3 ns at ss, 1.1 V, and GO to PBR
* takes up to 4.1 ns, so both windows are longer below 1.45 V.
.param ts = {vdd < 1.45 ? 10n : 1.5n}
.csparam ts      = {ts}
.csparam tstop   = {13*ts}
.csparam tmax    = {vdd < 1.45 ? 100p : 20p}
.csparam tenable = {vdd < 1.45 ? 6n : 1.5n}
.csparam tfine   = {vdd < 1.45 ? 13p : 5p}

vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Enable path
* ----------------------------------------------------------------------------

* GO steps faster than any kit-cell output can drive it
vgo go 0 pwl(0 0 0.2n 0 {0.2n+tr} {vdd})

xdelay go vdd wlb vdd 0 wlen_delay
xwlen  wlb wlen vdd 0 wlen_driver
cwlen  wlen 0 4f

* WLEN loads: eight P-line gates and the dummy row's, row group 0 selected.
* Group 0 has the shortest P-line wire, so its PBR rises first and is the
* reference for the PA lines.
xpbr0 vdd wlen vdd pbr0 vdd 0 pline_gate
xpbr1 0   wlen vdd pbr1 vdd 0 pline_gate
xpbr2 0   wlen vdd pbr2 vdd 0 pline_gate
xpbr3 0   wlen vdd pbr3 vdd 0 pline_gate
xpbw0 vdd wlen 0   pbw0 vdd 0 pline_gate
xpbw1 0   wlen 0   pbw1 vdd 0 pline_gate
xpbw2 0   wlen 0   pbw2 vdd 0 pline_gate
xpbw3 0   wlen 0   pbw3 vdd 0 pline_gate
cpbr0 pbr0 0 2f
cpbw0 pbw0 0 2f
xdummy wlen pbd drwl drfoot vdd 0 dummy_cell
xpbdl  pbd vdd 0 pline_load
cpbd   pbd 0 2.125f
cdrwl  drwl 0 12.15f
cdrft  drfoot 0 8.75f

* PBR0 and PBW0 drive rows 0 to 3, row 0 selected. The wordlines are left
* unloaded, because only the gate charge on the P-lines matters here.
xrow0 vdd pbr0 pbw0 wwl0 rwl0 rfoot0 vdd 0 row_driver
xrow1 0   pbr0 pbw0 wwl1 rwl1 rfoot1 vdd 0 row_driver
xrow2 0   pbr0 pbw0 wwl2 rwl2 rfoot2 vdd 0 row_driver
xrow3 0   pbr0 pbw0 wwl3 rwl3 rfoot3 vdd 0 row_driver

* ----------------------------------------------------------------------------
* Predecoder
* ----------------------------------------------------------------------------

* A_Q comes from the sequencer's dfrtp_1 registers, so the same cell drives
* each input here with the predecoder as its load. Both bit pairs step
* through the states 00 01 11 10 00 11 01 00 10 01 10 11 00 (A1 A0 and
* A3 A2), which is every change of a pair once. D moves half a step ahead of
* the CLK edge at each k*ts.
vclk clk  0 pulse(0 {vdd} {ts} {tr} {tr} {ts/2-tr} {ts})
vrst rstb 0 pwl(0 0 {ts/4} 0 {ts/4+tr} {vdd})
vlow dlow 0 pwl(0 0 {0.5*ts} 0 {0.5*ts+tr} {vdd} {2.5*ts} {vdd} {2.5*ts+tr} 0
+               {4.5*ts} 0 {4.5*ts+tr} {vdd} {6.5*ts} {vdd} {6.5*ts+tr} 0
+               {8.5*ts} 0 {8.5*ts+tr} {vdd} {9.5*ts} {vdd} {9.5*ts+tr} 0
+               {10.5*ts} 0 {10.5*ts+tr} {vdd} {11.5*ts} {vdd} {11.5*ts+tr} 0)
vhigh dhigh 0 pwl(0 0 {1.5*ts} 0 {1.5*ts+tr} {vdd} {3.5*ts} {vdd} {3.5*ts+tr} 0
+                 {4.5*ts} 0 {4.5*ts+tr} {vdd} {5.5*ts} {vdd} {5.5*ts+tr} 0
+                 {7.5*ts} 0 {7.5*ts+tr} {vdd} {8.5*ts} {vdd} {8.5*ts+tr} 0
+                 {9.5*ts} 0 {9.5*ts+tr} {vdd} {11.5*ts} {vdd} {11.5*ts+tr} 0)

xq0 clk dlow  rstb 0 0 vdd vdd a0 sky130_fd_sc_hd__dfrtp_1
xq1 clk dhigh rstb 0 0 vdd vdd a1 sky130_fd_sc_hd__dfrtp_1
xq2 clk dlow  rstb 0 0 vdd vdd a2 sky130_fd_sc_hd__dfrtp_1
xq3 clk dhigh rstb 0 0 vdd vdd a3 sky130_fd_sc_hd__dfrtp_1

xpre a0 a1 a2 a3 pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 predecoder

* Loads as in the decoder: each PA line has its 8.5 fF wire and four row
* drivers, each PB line its 2 fF wire and two P-line gates. WLEN is low while
* the address moves, so PBR, PBW and the gates' WLEN inputs are held low,
* and the gates' flags are those of a read.
cpa0 pa0 0 8.5f
cpa1 pa1 0 8.5f
cpa2 pa2 0 8.5f
cpa3 pa3 0 8.5f
cpb0 pb0 0 2f
cpb1 pb1 0 2f
cpb2 pb2 0 2f
cpb3 pb3 0 2f

xla0  pa0 0 0 lwwl0  lrwl0  lrft0  vdd 0 row_driver
xla4  pa0 0 0 lwwl4  lrwl4  lrft4  vdd 0 row_driver
xla8  pa0 0 0 lwwl8  lrwl8  lrft8  vdd 0 row_driver
xla12 pa0 0 0 lwwl12 lrwl12 lrft12 vdd 0 row_driver
xla1  pa1 0 0 lwwl1  lrwl1  lrft1  vdd 0 row_driver
xla5  pa1 0 0 lwwl5  lrwl5  lrft5  vdd 0 row_driver
xla9  pa1 0 0 lwwl9  lrwl9  lrft9  vdd 0 row_driver
xla13 pa1 0 0 lwwl13 lrwl13 lrft13 vdd 0 row_driver
xla2  pa2 0 0 lwwl2  lrwl2  lrft2  vdd 0 row_driver
xla6  pa2 0 0 lwwl6  lrwl6  lrft6  vdd 0 row_driver
xla10 pa2 0 0 lwwl10 lrwl10 lrft10 vdd 0 row_driver
xla14 pa2 0 0 lwwl14 lrwl14 lrft14 vdd 0 row_driver
xla3  pa3 0 0 lwwl3  lrwl3  lrft3  vdd 0 row_driver
xla7  pa3 0 0 lwwl7  lrwl7  lrft7  vdd 0 row_driver
xla11 pa3 0 0 lwwl11 lrwl11 lrft11 vdd 0 row_driver
xla15 pa3 0 0 lwwl15 lrwl15 lrft15 vdd 0 row_driver

xlbr0 pb0 0 vdd lpbr0 vdd 0 pline_gate
xlbw0 pb0 0 0   lpbw0 vdd 0 pline_gate
xlbr1 pb1 0 vdd lpbr1 vdd 0 pline_gate
xlbw1 pb1 0 0   lpbw1 vdd 0 pline_gate
xlbr2 pb2 0 vdd lpbr2 vdd 0 pline_gate
xlbw2 pb2 0 0   lpbw2 vdd 0 pline_gate
xlbr3 pb3 0 vdd lpbr3 vdd 0 pline_gate
xlbw3 pb3 0 0   lpbw3 vdd 0 pline_gate

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------

.save v(go) v(wlen) v(pbr0) v(a0) v(a1) v(a2) v(a3) v(pa0) v(pa1) v(pa2) v(pa3)
+     v(pb0) v(pb1) v(pb2) v(pb3)
.control

* GO to WLEN moved by up to 14 ps at ff, 1.98 V between maximum steps of 80,
* 40, 20 and 10 ps and settled within 0.3 ps at 5 and 2 ps, so the enable
* path gets a run of its own with the short step.
tran 1p $&tenable 0 $&tfine
meas tran go_to_wlen trig v(go) val=$&vhalf rise=1 targ v(wlen) val=$&vhalf rise=1
meas tran go_to_pbr  trig v(go) val=$&vhalf rise=1 targ v(pbr0) val=$&vhalf rise=1
let go_to_wlen_ns = go_to_wlen * 1e9
let go_to_pbr_ns  = go_to_pbr * 1e9
print go_to_wlen_ns
print go_to_pbr_ns

* The slowest PA and PB delays moved by 2 ps or less at a quarter of tmax.
tran 1p $&tstop 0 $&tmax

* One row per A bit that moves at a step: the step, the bit of the pair, and
* the pair's old and new states, whose lines fall and rise. PB takes bit + 2.
set steps = ( 1 2 3 4 5 5 6 7 8 9 9 10 10 11 12 12 )
set bits  = ( 0 1 0 1 0 1 1 0 1 0 1 0  1  0  0  1  )
set olds  = ( 0 1 3 2 0 0 3 1 0 2 2 1  1  2  3  3  )
set news  = ( 1 3 2 0 3 3 1 0 2 1 1 2  2  3  0  0  )

* A failed measure leaves its vector undefined, so each delay is printed
* alone and a missing one shows as a missing line.
set groups = ( pa pb )
let row = 0
while row < 16
  let row = row + 1
  set index = "$&row"
  set step = $steps[$index]
  set old = $olds[$index]
  set new = $news[$index]
  let from = $step * $&ts
  foreach side 1 2
    set group = $groups[$side]
    let bit = $bits[$index] + 2 * ($side - 1)
    set input = "a$&bit"
    set name = "{$group}{$old}_fall_{$step}_{$input}"
    meas tran $name trig v($input) val=$&vhalf td=$&from cross=1 targ v({$group}{$old}) val=$&vhalf td=$&from fall=1
    set figure = "{$name}_ns"
    let $figure = $name * 1e9
    print $figure
    set name = "{$group}{$new}_rise_{$step}_{$input}"
    meas tran $name trig v($input) val=$&vhalf td=$&from cross=1 targ v({$group}{$new}) val=$&vhalf td=$&from rise=1
    set figure = "{$name}_ns"
    let $figure = $name * 1e9
    print $figure
  end
end
.endc
.end
