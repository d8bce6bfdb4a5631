* ----------------------------------------------------------------------------
* decoder.spice: row decoder, wordline drivers and dummy row
* ----------------------------------------------------------------------------

.subckt decoder GO RD WR AQ0 AQ1 AQ2 AQ3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4
+ RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RFOOT0 RFOOT1
+ RFOOT2 RFOOT3 RFOOT4 RFOOT5 RFOOT6 RFOOT7 RFOOT8 RFOOT9 RFOOT10 RFOOT11
+ RFOOT12 RFOOT13 RFOOT14 RFOOT15 DRWL DRFOOT VDD VSS

* enable and predecode
xwlen GO WLEN VDD VSS wlen_delay
xpre  AQ0 AQ1 AQ2 AQ3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS predecoder

* Enable gated by the flags, so RD and WR reach two gates and no row. The
* dummy row's gate has its flag tied high and carries 17 inputs, one more than
* WLR, so the replica never starts ahead of a read row.
xwlr WLEN RD  WLR VDD VSS wlen_gate
xwlw WLEN WR  WLW VDD VSS wlen_gate
xwld WLEN VDD WLD VDD VSS wlen_gate
xwldload WLD VDD VSS wlen_load

* vertical lines past 17 rows, 0.5 fF a row (estimate until drawn)
cwlr    WLR    VSS 8.5f
cwlw    WLW    VSS 8.5f
cwld    WLD    VSS 8.5f
cpa0    PA0    VSS 8.5f
cpa1    PA1    VSS 8.5f
cpa2    PA2    VSS 8.5f
cpa3    PA3    VSS 8.5f
cpb0    PB0    VSS 8.5f
cpb1    PB1    VSS 8.5f
cpb2    PB2    VSS 8.5f
cpb3    PB3    VSS 8.5f

* row drivers, row r on PA(r mod 4) and PB(r div 4)
xrow0   PA0 PB0 WLR WLW WWL0   RWL0   RFOOT0   VDD VSS row_driver
xrow1   PA1 PB0 WLR WLW WWL1   RWL1   RFOOT1   VDD VSS row_driver
xrow2   PA2 PB0 WLR WLW WWL2   RWL2   RFOOT2   VDD VSS row_driver
xrow3   PA3 PB0 WLR WLW WWL3   RWL3   RFOOT3   VDD VSS row_driver
xrow4   PA0 PB1 WLR WLW WWL4   RWL4   RFOOT4   VDD VSS row_driver
xrow5   PA1 PB1 WLR WLW WWL5   RWL5   RFOOT5   VDD VSS row_driver
xrow6   PA2 PB1 WLR WLW WWL6   RWL6   RFOOT6   VDD VSS row_driver
xrow7   PA3 PB1 WLR WLW WWL7   RWL7   RFOOT7   VDD VSS row_driver
xrow8   PA0 PB2 WLR WLW WWL8   RWL8   RFOOT8   VDD VSS row_driver
xrow9   PA1 PB2 WLR WLW WWL9   RWL9   RFOOT9   VDD VSS row_driver
xrow10  PA2 PB2 WLR WLW WWL10  RWL10  RFOOT10  VDD VSS row_driver
xrow11  PA3 PB2 WLR WLW WWL11  RWL11  RFOOT11  VDD VSS row_driver
xrow12  PA0 PB3 WLR WLW WWL12  RWL12  RFOOT12  VDD VSS row_driver
xrow13  PA1 PB3 WLR WLW WWL13  RWL13  RFOOT13  VDD VSS row_driver
xrow14  PA2 PB3 WLR WLW WWL14  RWL14  RFOOT14  VDD VSS row_driver
xrow15  PA3 PB3 WLR WLW WWL15  RWL15  RFOOT15  VDD VSS row_driver

* dummy row, fires on every access
xdummy VDD VDD WLD VSS DWWL DRWL DRFOOT VDD VSS row_driver

* a full row's load on DRWL and DRFOOT
xdcell0  DRWL DRFOOT VDD VSS dummy_cell
xdcell1  DRWL DRFOOT VDD VSS dummy_cell
xdcell2  DRWL DRFOOT VDD VSS dummy_cell
xdcell3  DRWL DRFOOT VDD VSS dummy_cell
xdcell4  DRWL DRFOOT VDD VSS dummy_cell
xdcell5  DRWL DRFOOT VDD VSS dummy_cell
xdcell6  DRWL DRFOOT VDD VSS dummy_cell
xdcell7  DRWL DRFOOT VDD VSS dummy_cell
xdcell8  DRWL DRFOOT VDD VSS dummy_cell
xdcell9  DRWL DRFOOT VDD VSS dummy_cell
xdcell10 DRWL DRFOOT VDD VSS dummy_cell
xdcell11 DRWL DRFOOT VDD VSS dummy_cell
xdcell12 DRWL DRFOOT VDD VSS dummy_cell
xdcell13 DRWL DRFOOT VDD VSS dummy_cell
xdcell14 DRWL DRFOOT VDD VSS dummy_cell
xdcell15 DRWL DRFOOT VDD VSS dummy_cell
cdrwl   DRWL   VSS 48.6f
cdrfoot DRFOOT VSS 35f

* DWWL stays low because its write gate is tied off, so it carries only its wire
cdwwl   DWWL   VSS 8f

.ends decoder
