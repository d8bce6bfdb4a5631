GO to WLEN delay of the decoder's enable path
* ----------------------------------------------------------------------------
* wlen_delay.sp: GO to WLEN, read of row 15
* ----------------------------------------------------------------------------

.lib "@MODELS@" @PROCESS@
.include "@CELLS@"
.temp @TEMP@
.param vdd = @VDD@
.csparam vhalf = {vdd/2}

* GO to WLEN reaches 3 ns at 1.1 V, past the fast mode's 4 ns window
.csparam tstop = {vdd < 1.45 ? 10n : 4n}

vvdd vdd 0 {vdd}

* GO steps faster than any kit-cell output can drive it
vgo go 0 pwl(0 0 1n 0 1.02n {vdd})

* enable path as in the decoder
xdelay go vdd wlb vdd 0 wlen_delay
xwlen  wlb wlen vdd 0 wlen_driver
cwlen  wlen 0 4f

* WLEN loads: eight P-line gates and the dummy row's, row group 3 selected
xpbr0 0   wlen vdd pbr0 vdd 0 pline_gate
xpbr1 0   wlen vdd pbr1 vdd 0 pline_gate
xpbr2 0   wlen vdd pbr2 vdd 0 pline_gate
xpbr3 vdd wlen vdd pbr3 vdd 0 pline_gate
xpbw0 0   wlen 0   pbw0 vdd 0 pline_gate
xpbw1 0   wlen 0   pbw1 vdd 0 pline_gate
xpbw2 0   wlen 0   pbw2 vdd 0 pline_gate
xpbw3 vdd wlen 0   pbw3 vdd 0 pline_gate
cpbr3 pbr3 0 8f
xdummy wlen pbd drwl drfoot vdd 0 dummy_cell
xpbdl  pbd vdd 0 pline_load
cpbd   pbd 0 2.125f
cdrwl  drwl 0 12.15f
cdrft  drfoot 0 8.75f

.save v(go) v(wlen)
.control
tran 1p $&tstop
meas tran go_to_wlen trig v(go) val=$&vhalf rise=1 targ v(wlen) val=$&vhalf rise=1
let go_to_wlen_ns = go_to_wlen * 1e9
print go_to_wlen_ns
.endc
.end
