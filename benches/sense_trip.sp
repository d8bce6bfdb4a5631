MIMRO sense inverter trip point, one DC sweep
* ----------------------------------------------------------------------------
* sense_trip.sp: sense inverter trip point against VDD/2
* ----------------------------------------------------------------------------

* SAE low keeps the master gate open, so SN carries only its own load and
* the master's input gate, as in a read before SAE.

vdd   vdd   0  {vdd}
vss   vss   0  0
vsae  sae   0  0
vrst  rst_n 0  {vdd}
vrbl  rbl   0  0

xsense rbl sae rst_n q vdd vss sense
cq     q   0  10f

.dc vrbl 0 {vdd} 1m

.control
save v(rbl) v(xsense.sn) v(vdd)
run
let half = v(vdd)[0] / 2
meas dc trip when v(xsense.sn)=$&half
let trip_mv = trip * 1000
let trip_above_half_mv = (trip - half) * 1000
print trip_mv trip_above_half_mv
.endc
.end
