* ----------------------------------------------------------------------------
* decoder.spice: row decoder, wordline drivers and dummy row
* ----------------------------------------------------------------------------

* Each part has its own supply pin so that the block testbench can measure
* its share. The top level ties them all to one rail.
.subckt decoder GO RD WR RST_N AQ0 AQ1 AQ2 AQ3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3
+ RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RFOOT0
+ RFOOT1 RFOOT2 RFOOT3 RFOOT4 RFOOT5 RFOOT6 RFOOT7 RFOOT8 RFOOT9 RFOOT10
+ RFOOT11 RFOOT12 RFOOT13 RFOOT14 RFOOT15 DRWL DRFOOT VDD_PRE VDD_DELAY
+ VDD_WLEN VDD_PLINE VDD_DUMMY VDD_ROW VSS

* enable
xdelay  GO RST_N WLB VDD_DELAY VSS wlen_delay
xwlen   WLB WLEN VDD_WLEN VSS wlen_driver
cwlen   WLEN VSS 4f

* predecode
xpre  AQ0 AQ1 AQ2 AQ3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD_PRE VSS predecoder

* P-lines: WLEN and the access flag are folded into the high-order lines, so
* an access switches one line past 4 rows
xpbr0 PB0 WLEN RD PBR0 VDD_PLINE VSS pline_gate
xpbr1 PB1 WLEN RD PBR1 VDD_PLINE VSS pline_gate
xpbr2 PB2 WLEN RD PBR2 VDD_PLINE VSS pline_gate
xpbr3 PB3 WLEN RD PBR3 VDD_PLINE VSS pline_gate
xpbw0 PB0 WLEN WR PBW0 VDD_PLINE VSS pline_gate
xpbw1 PB1 WLEN WR PBW1 VDD_PLINE VSS pline_gate
xpbw2 PB2 WLEN WR PBW2 VDD_PLINE VSS pline_gate
xpbw3 PB3 WLEN WR PBW3 VDD_PLINE VSS pline_gate

* vertical lines, 0.5 fF a row (estimate until drawn); a P-line runs from the
* predecoder to its own group of 4 rows
cpa0    PA0    VSS 8.5f
cpa1    PA1    VSS 8.5f
cpa2    PA2    VSS 8.5f
cpa3    PA3    VSS 8.5f
cpb0    PB0    VSS 2f
cpb1    PB1    VSS 2f
cpb2    PB2    VSS 2f
cpb3    PB3    VSS 2f
cpbr0   PBR0   VSS 2f
cpbw0   PBW0   VSS 2f
cpbr1   PBR1   VSS 4f
cpbw1   PBW1   VSS 4f
cpbr2   PBR2   VSS 6f
cpbw2   PBW2   VSS 6f
cpbr3   PBR3   VSS 8f
cpbw3   PBW3   VSS 8f

* row drivers, row r on PA(r mod 4) and PBR, PBW(r div 4)
xrow0   PA0 PBR0 PBW0 WWL0   RWL0   RFOOT0   VDD_ROW VSS row_driver
xrow1   PA1 PBR0 PBW0 WWL1   RWL1   RFOOT1   VDD_ROW VSS row_driver
xrow2   PA2 PBR0 PBW0 WWL2   RWL2   RFOOT2   VDD_ROW VSS row_driver
xrow3   PA3 PBR0 PBW0 WWL3   RWL3   RFOOT3   VDD_ROW VSS row_driver
xrow4   PA0 PBR1 PBW1 WWL4   RWL4   RFOOT4   VDD_ROW VSS row_driver
xrow5   PA1 PBR1 PBW1 WWL5   RWL5   RFOOT5   VDD_ROW VSS row_driver
xrow6   PA2 PBR1 PBW1 WWL6   RWL6   RFOOT6   VDD_ROW VSS row_driver
xrow7   PA3 PBR1 PBW1 WWL7   RWL7   RFOOT7   VDD_ROW VSS row_driver
xrow8   PA0 PBR2 PBW2 WWL8   RWL8   RFOOT8   VDD_ROW VSS row_driver
xrow9   PA1 PBR2 PBW2 WWL9   RWL9   RFOOT9   VDD_ROW VSS row_driver
xrow10  PA2 PBR2 PBW2 WWL10  RWL10  RFOOT10  VDD_ROW VSS row_driver
xrow11  PA3 PBR2 PBW2 WWL11  RWL11  RFOOT11  VDD_ROW VSS row_driver
xrow12  PA0 PBR3 PBW3 WWL12  RWL12  RFOOT12  VDD_ROW VSS row_driver
xrow13  PA1 PBR3 PBW3 WWL13  RWL13  RFOOT13  VDD_ROW VSS row_driver
xrow14  PA2 PBR3 PBW3 WWL14  RWL14  RFOOT14  VDD_ROW VSS row_driver
xrow15  PA3 PBR3 PBW3 WWL15  RWL15  RFOOT15  VDD_ROW VSS row_driver

* Dummy path: the stages of a read row from WLEN on, every device a quarter
* of its counterpart, on a quarter of a row's loads. Its P-line carries a
* quarter of the farthest group's wire and a quarter row input more than PBR3,
* so DRWL keeps the edges of a full row at a quarter of the charge.
xdummy   WLEN PBD DRWL DRFOOT VDD_DUMMY VSS dummy_cell
xpbdload PBD VDD_DUMMY VSS pline_load
cpbd     PBD    VSS 2.125f

* quarter of the drawn row wire of 16 extracted columns (1.74 fF of RWL and
* 1.30 fF of RFOOT each); the replica cells add their gates and feet
cdrwl    DRWL   VSS 6.96f
cdrfoot  DRFOOT VSS 5.18f

.ends decoder
