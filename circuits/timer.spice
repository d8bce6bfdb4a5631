* ----------------------------------------------------------------------------
* timer.spice: replica bitline timer, SAE and PCH_N drivers
* ----------------------------------------------------------------------------

.subckt timer DRWL DRFOOT GO RD LV PCH_N SAE DONE VDD VSS

* replica bitline precharge
xpre    PCH_N RRBL    VDD precharge
xprelv  PCH_N RRBL_LV VDD precharge

* replica cells, N = 4
xcell0  DRWL RRBL DRFOOT VDD VSS replica_cell
xcell1  DRWL RRBL DRFOOT VDD VSS replica_cell
xcell2  DRWL RRBL DRFOOT VDD VSS replica_cell
xcell3  DRWL RRBL DRFOOT VDD VSS replica_cell

* bitline loads, M = 7
xload0  RRBL VDD VSS replica_load
xload1  RRBL VDD VSS replica_load
xload2  RRBL VDD VSS replica_load
xload3  RRBL VDD VSS replica_load
xload4  RRBL VDD VSS replica_load
xload5  RRBL VDD VSS replica_load
xload6  RRBL VDD VSS replica_load
* wire estimate: 6 fF per bitline load
cwire   RRBL VSS 42f

* low-voltage loads, 3 more (M = 10 with LV = 1)
xlv     LV RRBL RRBL_LV VDD VSS lv_switch
xload7  RRBL_LV VDD VSS replica_load
xload8  RRBL_LV VDD VSS replica_load
xload9  RRBL_LV VDD VSS replica_load
* wire estimate: 6 fF per bitline load
cwirelv RRBL_LV VSS 18f

* detector and drivers
xdet    RRBL DONE VDD VSS detector
xsae    DONE RD SAE VDD VSS sae_driver
xpch    GO DRWL PCH_N VDD VSS pch_driver

.ends timer
