* ----------------------------------------------------------------------------
* timer.spice: replica bitline timer, SAE and PCH_N drivers
* ----------------------------------------------------------------------------

.subckt timer DRWL DRFOOT GO RD LV PCH_N SAE DONE VDD VSS

* replica bitline precharge
xpre    PCH_N RRBL    VDD precharge
xprelv  PCH_N RRBL_LV VDD precharge

* replica cells, N = 4, enabled by REN until DONE has risen
xcell0  DRWL RRBL DRFOOT REN VSS replica_cell
xcell1  DRWL RRBL DRFOOT REN VSS replica_cell
xcell2  DRWL RRBL DRFOOT REN VSS replica_cell
xcell3  DRWL RRBL DRFOOT REN VSS replica_cell

* bitline loads, M = 10
xload0  RRBL VDD VSS replica_load
xload1  RRBL VDD VSS replica_load
xload2  RRBL VDD VSS replica_load
xload3  RRBL VDD VSS replica_load
xload4  RRBL VDD VSS replica_load
xload5  RRBL VDD VSS replica_load
xload6  RRBL VDD VSS replica_load
xload7  RRBL VDD VSS replica_load
xload8  RRBL VDD VSS replica_load
xload9  RRBL VDD VSS replica_load
* wire of the drawn read bitline, 11.52 fF per load (extracted column)
cwire   RRBL VSS 115.2f

* low-voltage loads, 4 more (M = 14 with LV = 1), and the discharge stop
xlv     LV DONE RRBL RRBL_LV REN VDD VSS lv_switch
xload10 RRBL_LV VDD VSS replica_load
xload11 RRBL_LV VDD VSS replica_load
xload12 RRBL_LV VDD VSS replica_load
xload13 RRBL_LV VDD VSS replica_load
* wire of the drawn read bitline, 11.52 fF per load (extracted column)
cwirelv RRBL_LV VSS 46.08f

* detector and drivers
xdet    RRBL DONE VDD VSS detector
xsae    DONE RD SAE VDD VSS sae_driver
xpch    GO DRWL PCH_N VDD VSS pch_driver

.ends timer
