MIMRO column read, drawn column alone, 15 discharging neighbours
* ----------------------------------------------------------------------------
* column_read.sp: read-bitline margin of the extracted column
* ----------------------------------------------------------------------------

* Row 15 is read while it stores 1, the value that leaves RBL high; rows 0 to
* 14 store 0, so their read stacks sit on RBL with the lower device on. The read
* window runs from RWL15 to SAE, both at half supply.
*
* The whole macro's low-voltage window, RWL15 to SAE15 at ff, 1.1 V, 70 C, is
* 1.69 ns (t_open 204.26 ns, t_close 205.95 ns in rbl_margin, run as
* signoff sim signoff/mimro.toml rbl_margin --corner ff --at vdd=1.1 --at temp=70
* on the schematic column with its estimated wire loads). DONE is set here for
* a window of about 14.6 ns, well over that figure, and the bench prints the
* window it ran.

.param t_go = 10n
.param t_wl = 11n
.param t_done = {t_wl + 14.6n}
.param edge = 0.2n

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Control sources through 300 ohm
* ----------------------------------------------------------------------------

vhi   hi_src   0 {vdd}
rhi   hi_src   hi 300
vlo   lo_src   0 0
rlo   lo_src   lo 300
vrst  rst_src  0 pwl(0 0 2n 0 {2n + edge} {vdd})
rrst  rst_src  rst_n 300
vgo   go_src   0 pwl(0 0 {t_go} 0 {t_go + edge} {vdd})
rgo   go_src   go 300
vwlr  wlr_src  0 pwl(0 0 {t_wl} 0 {t_wl + edge} {vdd})
rwlr  wlr_src  wlr 300
vdone done_src 0 pwl(0 0 {t_done} 0 {t_done + edge} {vdd})
rdone done_src done 300
vd    d_src    0 0
rd    d_src    d 300

* ----------------------------------------------------------------------------
* Driver cells
* ----------------------------------------------------------------------------

* selected row, and one driver holding the 15 unselected rows; the read
* P-line of their group carries the enable
xrow15 hi wlr lo wwl15 rwl15 rfoot15 vdd vss row_driver
xrowx  lo wlr lo wwlx  rwlx  rfootx  vdd vss row_driver

xpch go lo pch_n vdd vss pch_driver
xsae done hi sae vdd vss sae_driver

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

xcol
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwl15
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwl15
+ rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfootx rfoot15
+ pch_n sae d q rst_n vdd vss column
cq q 0 10f

* Trip point: a spare sense inverter, the sense cell's first stage, with its
* input tied to its output
xtripp trip trip vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.57 nf=1 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
+ nrd=0.1847 nrs=0.1847 sa=0 sb=0 sd=0 mult=1 m=1
xtripn trip trip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* Stored values
.ic v(xcol.xcell0.q)=0  v(xcol.xcell0.qb)={vdd}  v(xcol.xcell1.q)=0  v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0  v(xcol.xcell2.qb)={vdd}  v(xcol.xcell3.q)=0  v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0  v(xcol.xcell4.qb)={vdd}  v(xcol.xcell5.q)=0  v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0  v(xcol.xcell6.qb)={vdd}  v(xcol.xcell7.q)=0  v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0  v(xcol.xcell8.qb)={vdd}  v(xcol.xcell9.q)=0  v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
op
let trip_v = v(trip)
set trip_value = $&trip_v
destroy all

save v(vdd) v(rwl15) v(sae) v(xcol.rbl)
tran 5p 35n 0 5p
let half = v(vdd)[0] / 2
meas tran t_open when v(rwl15)=$&half rise=1
meas tran t_close when v(sae)=$&half rise=1
meas tran rbl_low min v(xcol.rbl) from=$&t_open to=$&t_close

let margin_mv = (rbl_low - $trip_value) * 1000
let trip_mv = $trip_value * 1000
let window_ns = (t_close - t_open) * 1e9
print margin_mv trip_mv window_ns
.endc
.end
