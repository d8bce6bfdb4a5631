MIMRO bit cell write margin by wordline sweep
* ----------------------------------------------------------------------------
* write_margin.sp: bit cell write margin by wordline sweep
* ----------------------------------------------------------------------------

* The DC sweep follows the branch it starts on, so each cell keeps its old
* state until the write access overpowers the pull-up and then jumps to the
* new one. xa holds 1 and is written to 0, xb holds 0 and is written to 1.

vdd   vdd   0  {vdd}
vss   vss   0  0
vwwl  wwl   0  0
vrwl  rwl   0  0
vrbl  rbl   0  {vdd}
vfoot foot  0  {vdd}

* write 0 into xa
vwbla  wbla  0  0
vwblba wblba 0  {vdd}
xa wwl wbla wblba rwl rbl foot vdd vss bitcell8t

* write 1 into xb
vwblb  wblb  0  {vdd}
vwblbb wblbb 0  0
xb wwl wblb wblbb rwl rbl foot vdd vss bitcell8t

.nodeset v(xa.q)={vdd} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)={vdd}

.dc vwwl 0 {vdd} 1m
.save v(wwl) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata write_margin.dat v(wwl) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(vdd)
.endc

.end
