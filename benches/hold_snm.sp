MIMRO bit cell hold butterfly, one DC sweep
* ----------------------------------------------------------------------------
* hold_snm.sp: bit cell hold butterfly in one DC sweep
* ----------------------------------------------------------------------------

* Two copies of the cell, each with its own mismatch draw. The sweep forces Q
* in xa and QB in xb, so the two read-back curves are the two inverters of one
* statistical cell. The write bitlines sit where the write driver leaves them
* after a write of 1 (WBL high, WBLB low).

* hold bias
vdd   vdd   0  {vdd}
vss   vss   0  0
vwwl  wwl   0  0
vrwl  rwl   0  0
vrbl  rbl   0  {vdd}
vfoot foot  0  {vdd}
vwbl  wbl   0  {vdd}
vwblb wblb  0  0

xa wwl wbl wblb rwl rbl foot vdd vss bitcell8t
xb wwl wbl wblb rwl rbl foot vdd vss bitcell8t

* forced storage nodes
vsweep  sweep 0     0
eforcea xa.q  0     sweep 0 1
eforceb xb.qb 0     sweep 0 1

.dc vsweep 0 {vdd} 2m
.save v(sweep) v(xa.qb) v(xb.q) v(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata hold_snm.dat v(sweep) v(xa.qb) v(xb.q) v(vdd)
.endc

.end
