* ----------------------------------------------------------------------------
* column.spice: one bit column of 16 cells with periphery
* ----------------------------------------------------------------------------

.subckt column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ RFOOT0 RFOOT1 RFOOT2 RFOOT3 RFOOT4 RFOOT5 RFOOT6 RFOOT7 RFOOT8 RFOOT9 RFOOT10 RFOOT11 RFOOT12 RFOOT13 RFOOT14 RFOOT15 
+ PCH_N SAE D Q RST_N VDD VSS

* cells
xcell0  WWL0  WBL WBLB RWL0  RBL RFOOT0  VDD VSS bitcell8t
xcell1  WWL1  WBL WBLB RWL1  RBL RFOOT1  VDD VSS bitcell8t
xcell2  WWL2  WBL WBLB RWL2  RBL RFOOT2  VDD VSS bitcell8t
xcell3  WWL3  WBL WBLB RWL3  RBL RFOOT3  VDD VSS bitcell8t
xcell4  WWL4  WBL WBLB RWL4  RBL RFOOT4  VDD VSS bitcell8t
xcell5  WWL5  WBL WBLB RWL5  RBL RFOOT5  VDD VSS bitcell8t
xcell6  WWL6  WBL WBLB RWL6  RBL RFOOT6  VDD VSS bitcell8t
xcell7  WWL7  WBL WBLB RWL7  RBL RFOOT7  VDD VSS bitcell8t
xcell8  WWL8  WBL WBLB RWL8  RBL RFOOT8  VDD VSS bitcell8t
xcell9  WWL9  WBL WBLB RWL9  RBL RFOOT9  VDD VSS bitcell8t
xcell10 WWL10 WBL WBLB RWL10 RBL RFOOT10 VDD VSS bitcell8t
xcell11 WWL11 WBL WBLB RWL11 RBL RFOOT11 VDD VSS bitcell8t
xcell12 WWL12 WBL WBLB RWL12 RBL RFOOT12 VDD VSS bitcell8t
xcell13 WWL13 WBL WBLB RWL13 RBL RFOOT13 VDD VSS bitcell8t
xcell14 WWL14 WBL WBLB RWL14 RBL RFOOT14 VDD VSS bitcell8t
xcell15 WWL15 WBL WBLB RWL15 RBL RFOOT15 VDD VSS bitcell8t

* periphery
xpre   PCH_N RBL VDD precharge
xsense RBL SAE RST_N Q VDD VSS sense
xwd    D WBL WBLB VDD VSS write_driver

.ends column
