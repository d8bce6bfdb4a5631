MIMRO column block, write and read back through the sense flop
* ----------------------------------------------------------------------------
* block_column.sp: column writes and reads through the sense flop
* ----------------------------------------------------------------------------

* Row 5 is written 1, read, written 0 and read again. Row 6 holds the opposite
* value each time, so its stack sits on the same RBL with its foot high.
* Timing is scaled by ts, about seven times slower in the low-voltage mode.

* SAE rises 1.2 ns (times ts) after RWL. At ss, 0 C, 1.62 V the extracted
* column's sense node crosses 0.44 ns after RWL and the flop still needs about
* 0.3 ns after that, so an earlier SAE misses a read of 0 there. A later SAE only
* gives the read bitline more time to leak on a read of 1, which is the harder
* case for that read. RWL and the foot are held until SAE has risen, and the
* precharge returns after RWL has fallen, as in the macro.

.param ts = {vdd < 1.4 ? 7 : 1}

.include circuits/column.spice

vdd  vdd  0 {vdd}
vss  vss  0 0
voff off  0 0
vhi  hi   0 {vdd}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

vrst_n   rst_n_src 0 pwl(0 0 {0.5e-9*ts} 0 {0.6e-9*ts} {vdd})
rrst_n   rst_n_src rst_n 300

vd       d_src 0 pwl(0 0 {11e-9*ts} 0 {11.1e-9*ts} {vdd} {41e-9*ts} {vdd} {41.1e-9*ts} 0)
rd       d_src d 300

vwwl6    wwl6_src 0 pwl(0 0 {1.8e-9*ts} 0 {1.9e-9*ts} {vdd} {2.8e-9*ts} {vdd} {2.9e-9*ts} 0 {31.8e-9*ts} 0 {31.9e-9*ts} {vdd} {32.8e-9*ts} {vdd} {32.9e-9*ts} 0)
rwwl6    wwl6_src wwl6 300

vwwl5    wwl5_src 0 pwl(0 0 {11.8e-9*ts} 0 {11.9e-9*ts} {vdd} {12.8e-9*ts} {vdd} {12.9e-9*ts} 0 {41.8e-9*ts} 0 {41.9e-9*ts} {vdd} {42.8e-9*ts} {vdd} {42.9e-9*ts} 0)
rwwl5    wwl5_src wwl5 300

vpch_n   pch_n_src 0 pwl(0 0 {1.2e-9*ts} 0 {1.3e-9*ts} {vdd} {2.9e-9*ts} {vdd} {3e-9*ts} 0 {11.2e-9*ts} 0 {11.3e-9*ts} {vdd} {12.9e-9*ts} {vdd} {13e-9*ts} 0 {21.2e-9*ts} 0 {21.3e-9*ts} {vdd} {23.4e-9*ts} {vdd} {23.5e-9*ts} 0 {31.2e-9*ts} 0 {31.3e-9*ts} {vdd} {32.9e-9*ts} {vdd} {33e-9*ts} 0 {41.2e-9*ts} 0 {41.3e-9*ts} {vdd} {42.9e-9*ts} {vdd} {43e-9*ts} 0 {51.2e-9*ts} 0 {51.3e-9*ts} {vdd} {53.4e-9*ts} {vdd} {53.5e-9*ts} 0)
rpch_n   pch_n_src pch_n 300

vrwl5    rwl5_src 0 pwl(0 0 {21.5e-9*ts} 0 {21.6e-9*ts} {vdd} {23.2e-9*ts} {vdd} {23.3e-9*ts} 0 {51.5e-9*ts} 0 {51.6e-9*ts} {vdd} {53.2e-9*ts} {vdd} {53.3e-9*ts} 0)
rrwl5    rwl5_src rwl5 300

vfoot5   foot5_src 0 pwl(0 {vdd} {21.5e-9*ts} {vdd} {21.6e-9*ts} 0 {23.2e-9*ts} 0 {23.3e-9*ts} {vdd} {51.5e-9*ts} {vdd} {51.6e-9*ts} 0 {53.2e-9*ts} 0 {53.3e-9*ts} {vdd})
rfoot5   foot5_src foot5 300

vsae     sae_src 0 pwl(0 0 {22.7e-9*ts} 0 {22.8e-9*ts} {vdd} {23.9e-9*ts} {vdd} {24e-9*ts} 0 {52.7e-9*ts} 0 {52.8e-9*ts} {vdd} {53.9e-9*ts} {vdd} {54e-9*ts} 0)
rsae     sae_src sae 300

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

xcol
+ off off off off off wwl5 wwl6 off off off off off off off off off
+ off off off off off rwl5 off  off off off off off off off off off
+ hi  hi  hi  hi  hi  foot5 hi  hi  hi  hi  hi  hi  hi  hi  hi  hi
+ pch_n sae d q rst_n vdd vss column

* next stage
cload q vss 10f

.tran {0.01e-9*ts} {61e-9*ts}
.save v(q) v(vdd) v(rwl5) v(wwl5) v(sae) v(xcol.rbl) v(xcol.xsense.sn) v(xcol.xcell5.q)

.control
run

* supply and time scale
meas tran supply find v(vdd) at=1e-9
let half = supply / 2
let ts = 1
if supply < 1.4
  let ts = 7
end

* read of 1 in cycle 2
let t_read1 = 21e-9 * ts
let t_read1_end = 23.3e-9 * ts
let t_check1 = 26e-9 * ts
meas tran q_one find v(q) at=$&t_check1
meas tran rbl_min min v(xcol.rbl) from=$&t_read1 to=$&t_read1_end
meas tran sae_q_rise trig v(sae) val=$&half rise=1 td=$&t_read1 targ v(q) val=$&half rise=1 td=$&t_read1

* write of 0 in cycle 4
let t_write0 = 41e-9 * ts
meas tran write_flip trig v(wwl5) val=$&half rise=1 td=$&t_write0 targ v(xcol.xcell5.q) val=$&half fall=1 td=$&t_write0

* read of 0 in cycle 5
let t_read0 = 51e-9 * ts
let t_check0 = 56e-9 * ts
meas tran q_zero find v(q) at=$&t_check0
meas tran rbl_sense trig v(rwl5) val=$&half rise=1 td=$&t_read0 targ v(xcol.xsense.sn) val=$&half rise=1 td=$&t_read0
meas tran sense_sae trig v(xcol.xsense.sn) val=$&half rise=1 td=$&t_read0 targ v(sae) val=$&half rise=1 td=$&t_read0
meas tran sae_q_fall trig v(sae) val=$&half rise=1 td=$&t_read0 targ v(q) val=$&half fall=1 td=$&t_read0

* figures
let read_errors = (q_one lt half) + (q_zero gt half)
let t_rbl_ns = rbl_sense * 1e9
let sense_to_sae_ns = sense_sae * 1e9
let rbl_drop_mv = (supply - rbl_min) * 1e3
let sae_to_q_rise_ns = sae_q_rise * 1e9
let sae_to_q_fall_ns = sae_q_fall * 1e9
let write_flip_ns = write_flip * 1e9
echo "read_errors = $&read_errors"
echo "t_rbl_ns = $&t_rbl_ns"
echo "sense_to_sae_ns = $&sense_to_sae_ns"
echo "rbl_drop_mv = $&rbl_drop_mv"
echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"
echo "write_flip_ns = $&write_flip_ns"
.endc

.end
