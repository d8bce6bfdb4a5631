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

* estimated wire, column lines
cwrbl   RBL   VSS 6f
cwwbl   WBL   VSS 6f
cwwblb  WBLB  VSS 6f
cwq     Q     VSS 2f

* estimated wire, row and timing lines crossing this column
cwpch   PCH_N VSS 0.5f
cwsae   SAE   VSS 0.5f
cwwwl0   WWL0    VSS 0.5f
cwwwl1   WWL1    VSS 0.5f
cwwwl2   WWL2    VSS 0.5f
cwwwl3   WWL3    VSS 0.5f
cwwwl4   WWL4    VSS 0.5f
cwwwl5   WWL5    VSS 0.5f
cwwwl6   WWL6    VSS 0.5f
cwwwl7   WWL7    VSS 0.5f
cwwwl8   WWL8    VSS 0.5f
cwwwl9   WWL9    VSS 0.5f
cwwwl10  WWL10   VSS 0.5f
cwwwl11  WWL11   VSS 0.5f
cwwwl12  WWL12   VSS 0.5f
cwwwl13  WWL13   VSS 0.5f
cwwwl14  WWL14   VSS 0.5f
cwwwl15  WWL15   VSS 0.5f
cwrwl0   RWL0    VSS 0.5f
cwrwl1   RWL1    VSS 0.5f
cwrwl2   RWL2    VSS 0.5f
cwrwl3   RWL3    VSS 0.5f
cwrwl4   RWL4    VSS 0.5f
cwrwl5   RWL5    VSS 0.5f
cwrwl6   RWL6    VSS 0.5f
cwrwl7   RWL7    VSS 0.5f
cwrwl8   RWL8    VSS 0.5f
cwrwl9   RWL9    VSS 0.5f
cwrwl10  RWL10   VSS 0.5f
cwrwl11  RWL11   VSS 0.5f
cwrwl12  RWL12   VSS 0.5f
cwrwl13  RWL13   VSS 0.5f
cwrwl14  RWL14   VSS 0.5f
cwrwl15  RWL15   VSS 0.5f
cwft0    RFOOT0  VSS 0.5f
cwft1    RFOOT1  VSS 0.5f
cwft2    RFOOT2  VSS 0.5f
cwft3    RFOOT3  VSS 0.5f
cwft4    RFOOT4  VSS 0.5f
cwft5    RFOOT5  VSS 0.5f
cwft6    RFOOT6  VSS 0.5f
cwft7    RFOOT7  VSS 0.5f
cwft8    RFOOT8  VSS 0.5f
cwft9    RFOOT9  VSS 0.5f
cwft10   RFOOT10 VSS 0.5f
cwft11   RFOOT11 VSS 0.5f
cwft12   RFOOT12 VSS 0.5f
cwft13   RFOOT13 VSS 0.5f
cwft14   RFOOT14 VSS 0.5f
cwft15   RFOOT15 VSS 0.5f
.ends column
