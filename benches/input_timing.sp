MIMRO input setup and hold at the sequencer pins
* ----------------------------------------------------------------------------
* input_timing.sp: setup, hold, reset recovery and removal of the input pins
* ----------------------------------------------------------------------------

* The sequencer netlist alone, every pin through 300 ohm, every output
* loaded with 10 fF for the gate inputs and wire of the decoder, timer and
* columns. Edge 1 at t1 is an access (or none) that SAE_RET ends; edge 2 at
* t2 is the access under test. Each test moves one input's change around
* t2 and finds by bisection the smallest time from that change to t2
* (setup, recovery) or from t2 to that change (hold) at which the access
* still registers the intended value. A write must also load the data
* register, whose clock is gated by CEN and WEN through a latch. RST_N is
* high from the start except in its own two tests, because its release
* reaches the registers only after two delay cells. Below 1.5 V every time
* is stretched 7 times, as the kit cells are about that much slower at 1.1 V.

.include build/seq/mimro_seq.spice

.param ts    = {vdd < 1.5 ? 7 : 1}
.param tedge = {100p * ts}
.param t1    = {2n * ts}
.param t2    = {8n * ts}
.param tret  = {4n * ts}
.param tstop = {11n * ts}

* input levels before and after each input's change, as fractions of VDD
.param cen0 = 0 cen1 = 0 tcen = 1n
.param wen0 = 1 wen1 = 1 twen = 1n
.param adr0 = 0 adr1 = 0 tadr = 1n
.param dat0 = 0 dat1 = 0 tdat = 1n
.param rst0 = 1 trst = 0.5n

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_src 0 pwl(0 0 {t1 - tedge / 2} 0 {t1 + tedge / 2} {vdd} {t1 + 2n * ts} {vdd} {t1 + 2n * ts + tedge} 0
+ {t2 - tedge / 2} 0 {t2 + tedge / 2} {vdd})
rclk clk_src clk 300
vsr  ret_src 0 pwl(0 0 {tret} 0 {tret + tedge} {vdd} {tret + 1n * ts} {vdd} {tret + 1n * ts + tedge} 0)
rsr  ret_src sae_ret 300
vdn  done 0 0
vcen cen_src 0 pwl(0 {cen0 * vdd} {tcen - tedge / 2} {cen0 * vdd} {tcen + tedge / 2} {cen1 * vdd})
rcen cen_src cen 300
vwen wen_src 0 pwl(0 {wen0 * vdd} {twen - tedge / 2} {wen0 * vdd} {twen + tedge / 2} {wen1 * vdd})
rwen wen_src wen 300
vrst rst_src 0 pwl(0 {rst0 * vdd} {trst} {rst0 * vdd} {trst + tedge} {vdd})
rrst rst_src rst_n 300
va0 a0_src 0 pwl(0 {adr0 * vdd} {tadr - tedge / 2} {adr0 * vdd} {tadr + tedge / 2} {adr1 * vdd})
ra0 a0_src a0 300
va1 a1_src 0 pwl(0 {adr0 * vdd} {tadr - tedge / 2} {adr0 * vdd} {tadr + tedge / 2} {adr1 * vdd})
ra1 a1_src a1 300
va2 a2_src 0 pwl(0 {adr0 * vdd} {tadr - tedge / 2} {adr0 * vdd} {tadr + tedge / 2} {adr1 * vdd})
ra2 a2_src a2 300
va3 a3_src 0 pwl(0 {adr0 * vdd} {tadr - tedge / 2} {adr0 * vdd} {tadr + tedge / 2} {adr1 * vdd})
ra3 a3_src a3 300
vd0 d0_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd0 d0_src d0 300
vd1 d1_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd1 d1_src d1 300
vd2 d2_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd2 d2_src d2 300
vd3 d3_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd3 d3_src d3 300
vd4 d4_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd4 d4_src d4 300
vd5 d5_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd5 d5_src d5 300
vd6 d6_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd6 d6_src d6 300
vd7 d7_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd7 d7_src d7 300
vd8 d8_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd8 d8_src d8 300
vd9 d9_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd9 d9_src d9 300
vd10 d10_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd10 d10_src d10 300
vd11 d11_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd11 d11_src d11 300
vd12 d12_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd12 d12_src d12 300
vd13 d13_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd13 d13_src d13 300
vd14 d14_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd14 d14_src d14 300
vd15 d15_src 0 pwl(0 {dat0 * vdd} {tdat - tedge / 2} {dat0 * vdd} {tdat + tedge / 2} {dat1 * vdd})
rd15 d15_src d15 300

xseq clk cen wen a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 rst_n sae_ret done go rd wr aq3 aq2 aq1 aq0
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vdd vss mimro_seq
cgo go 0 10f
crd rd 0 10f
cwr wr 0 10f
caq0 aq0 0 10f
caq1 aq1 0 10f
caq2 aq2 0 10f
caq3 aq3 0 10f
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f
cdq7 dq7 0 10f
cdq8 dq8 0 10f
cdq9 dq9 0 10f
cdq10 dq10 0 10f
cdq11 dq11 0 10f
cdq12 dq12 0 10f
cdq13 dq13 0 10f
cdq14 dq14 0 10f
cdq15 dq15 0 10f

.control
save v(vdd) v(go) v(rd) v(wr) v(aq0) v(aq1) v(aq2) v(aq3) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
op
let scale = 1
if v(vdd) lt 1.5
  let scale = 7
end
set scale_value = $&scale
let tstop = 11 * scale * 1e-9
set tstop_value = $&tstop
let tcheck = 10.5 * scale * 1e-9
set tcheck_value = $&tcheck
let step = 5e-12 * scale
set step_value = $&step
let maxstep = 20e-12 * scale
set maxstep_value = $&maxstep

* Bisection: lo fails, hi passes, in ns before (setup) or after (hold) t2

* setup_cen
alterparam cen0 = 1
alterparam cen1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam tcen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(go) at=$tcheck_value
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_cen_value = $hi
alterparam tcen = 1e-9

* hold_cen
alterparam cen0 = 0
alterparam cen1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam tcen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(go) at=$tcheck_value
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_cen_value = $hi
alterparam tcen = 1e-9

* setup_wen
alterparam cen0 = 0
alterparam cen1 = 0
alterparam wen0 = 1
alterparam wen1 = 0
alterparam dat0 = 1
alterparam dat1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam twen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(wr) at=$tcheck_value
  meas tran bit find v(dq0) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq1) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq2) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq3) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq4) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq5) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq6) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq7) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq8) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq9) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq10) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq11) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq12) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq13) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq14) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq15) at=$tcheck_value
  let low = min(low, bit)
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_wen_value = $hi
alterparam twen = 1e-9

* hold_wen
alterparam wen0 = 0
alterparam wen1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam twen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(wr) at=$tcheck_value
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_wen_value = $hi
alterparam twen = 1e-9

* setup_a
alterparam wen0 = 1
alterparam wen1 = 1
alterparam adr0 = 0
alterparam adr1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam tadr = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(aq0) at=$tcheck_value
  meas tran bit find v(aq1) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(aq2) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(aq3) at=$tcheck_value
  let low = min(low, bit)
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_a_value = $hi
alterparam tadr = 1e-9

* hold_a
alterparam adr0 = 1
alterparam adr1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam tadr = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(aq0) at=$tcheck_value
  meas tran bit find v(aq1) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(aq2) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(aq3) at=$tcheck_value
  let low = min(low, bit)
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_a_value = $hi
alterparam tadr = 1e-9

* setup_d
alterparam adr0 = 0
alterparam adr1 = 0
alterparam wen0 = 0
alterparam wen1 = 0
alterparam dat0 = 0
alterparam dat1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam tdat = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(dq0) at=$tcheck_value
  meas tran bit find v(dq1) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq2) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq3) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq4) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq5) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq6) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq7) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq8) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq9) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq10) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq11) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq12) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq13) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq14) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq15) at=$tcheck_value
  let low = min(low, bit)
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_d_value = $hi
alterparam tdat = 1e-9

* hold_d
alterparam dat0 = 1
alterparam dat1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam tdat = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(dq0) at=$tcheck_value
  meas tran bit find v(dq1) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq2) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq3) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq4) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq5) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq6) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq7) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq8) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq9) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq10) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq11) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq12) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq13) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq14) at=$tcheck_value
  let low = min(low, bit)
  meas tran bit find v(dq15) at=$tcheck_value
  let low = min(low, bit)
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_d_value = $hi
alterparam tdat = 1e-9

* recovery_rst, over a wider range for the two delay cells of RST_N at 1.1 V
alterparam rst0 = 0
alterparam dat0 = 0
alterparam dat1 = 0
alterparam wen0 = 1
alterparam wen1 = 1
alterparam cen0 = 0
alterparam cen1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 5 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam trst = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran low find v(go) at=$tcheck_value
  if low gt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set recovery_rst_value = $hi
alterparam trst = 1e-9

* removal_rst, passing when the access at t2 is ignored whole
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam trst = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(go) at=$tcheck_value
  meas tran flag find v(rd) at=$tcheck_value
  let high = max(high, flag)
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set removal_rst_value = $hi
alterparam trst = 1e-9
alterparam rst0 = 1

* Each edge of A, D and WEN the other way round, since the rising and
* falling paths through the delay cells differ

* setup_a_fall
alterparam wen0 = 1
alterparam wen1 = 1
alterparam cen0 = 0
alterparam cen1 = 0
alterparam trst = 0.5e-9
alterparam adr0 = 1
alterparam adr1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam tadr = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(aq0) at=$tcheck_value
  meas tran bit find v(aq1) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(aq2) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(aq3) at=$tcheck_value
  let high = max(high, bit)
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_a_fall_value = $hi
alterparam tadr = 1e-9

* hold_a_rise
alterparam adr0 = 0
alterparam adr1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam tadr = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(aq0) at=$tcheck_value
  meas tran bit find v(aq1) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(aq2) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(aq3) at=$tcheck_value
  let high = max(high, bit)
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_a_rise_value = $hi
alterparam tadr = 1e-9

* setup_d_fall
alterparam adr0 = 0
alterparam adr1 = 0
alterparam wen0 = 0
alterparam wen1 = 0
alterparam dat0 = 1
alterparam dat1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam tdat = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(dq0) at=$tcheck_value
  meas tran bit find v(dq1) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq2) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq3) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq4) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq5) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq6) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq7) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq8) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq9) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq10) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq11) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq12) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq13) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq14) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq15) at=$tcheck_value
  let high = max(high, bit)
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_d_fall_value = $hi
alterparam tdat = 1e-9

* hold_d_rise
alterparam dat0 = 0
alterparam dat1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam tdat = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(dq0) at=$tcheck_value
  meas tran bit find v(dq1) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq2) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq3) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq4) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq5) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq6) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq7) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq8) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq9) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq10) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq11) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq12) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq13) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq14) at=$tcheck_value
  let high = max(high, bit)
  meas tran bit find v(dq15) at=$tcheck_value
  let high = max(high, bit)
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_d_rise_value = $hi
alterparam tdat = 1e-9

* setup_wen_read
alterparam dat0 = 0
alterparam dat1 = 0
alterparam wen0 = 0
alterparam wen1 = 1
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value - ($mid_value)) * 1e-9
  alterparam twen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(wr) at=$tcheck_value
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set setup_wen_read_value = $hi
alterparam twen = 1e-9

* hold_wen_read
alterparam wen0 = 1
alterparam wen1 = 0
let range = -2 * $scale_value
set lo = $&range
let range = 3 * $scale_value
set hi = $&range
repeat 10
  let mid = ($lo + $hi) / 2
  set mid_value = $&mid
  let tchange = (8 * $scale_value + ($mid_value)) * 1e-9
  alterparam twen = $&tchange
  reset
  tran $step_value $tstop_value 0 $maxstep_value
  let vtop = v(vdd)[0]
  meas tran high find v(wr) at=$tcheck_value
  if high lt vtop / 2
    set hi = $mid_value
  else
    set lo = $mid_value
  end
end
set hold_wen_read_value = $hi
alterparam twen = 1e-9

echo "setup_cen_ns = $setup_cen_value"
echo "hold_cen_ns = $hold_cen_value"
echo "setup_wen_ns = $setup_wen_value"
echo "hold_wen_ns = $hold_wen_value"
echo "setup_a_ns = $setup_a_value"
echo "hold_a_ns = $hold_a_value"
echo "setup_d_ns = $setup_d_value"
echo "hold_d_ns = $hold_d_value"
echo "recovery_rst_ns = $recovery_rst_value"
echo "removal_rst_ns = $removal_rst_value"
echo "setup_a_fall_ns = $setup_a_fall_value"
echo "hold_a_rise_ns = $hold_a_rise_value"
echo "setup_d_fall_ns = $setup_d_fall_value"
echo "hold_d_rise_ns = $hold_d_rise_value"
echo "setup_wen_read_ns = $setup_wen_read_value"
echo "hold_wen_read_ns = $hold_wen_read_value"
.endc
.end
