# ----------------------------------------------------------------------------
# test_schematics.py: leaf-cell drawings netlist to their devices
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"

# Devices of every leaf cell, taken from the xschem netlists of the label-only
# drawings that the wired drawings replaced. Internal nets are named in the
# drawings because the benches probe some of them (Q, QB, SN, M2). write_delay
# had no label-only drawing, so its rows come from the netlist of its wired
# drawing.
DEVICES = """
# cell        name drain  gate   source  bulk model          W     L     nf  ad      as      pd     ps     nrd     nrs
bitcell8t     M1   Q      QB     VDD     VDD  pfet_01v8      0.42  1.0   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
bitcell8t     M2   QB     Q      VDD     VDD  pfet_01v8      0.42  1.0   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
bitcell8t     M3   Q      QB     VSS     VSS  nfet_01v8      0.6   0.3   1   0.174   0.174   1.78   1.78   0.4833  0.4833
bitcell8t     M4   QB     Q      VSS     VSS  nfet_01v8      0.6   0.3   1   0.174   0.174   1.78   1.78   0.4833  0.4833
bitcell8t     M5   WBL    WWL    Q       VSS  nfet_01v8      0.64  0.15  1   0.1856  0.1856  1.86   1.86   0.4531  0.4531
bitcell8t     M6   WBLB   WWL    QB      VSS  nfet_01v8      0.64  0.15  1   0.1856  0.1856  1.86   1.86   0.4531  0.4531
bitcell8t     M7   RBL    RWL    RN      VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.0609  1.42   0.71   0.6905  0.6905
bitcell8t     M8   RN     QB     RFOOT   VSS  nfet_01v8_lvt  0.42  0.15  1   0.0609  0.1218  0.71   1.42   0.6905  0.6905
sense         M1   SN     RBL    VDD     VDD  pfet_01v8      1.57  0.18  1   0.4553  0.4553  3.72   3.72   0.1847  0.1847
sense         M2   SN     RBL    VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M3   SAEB   SAE    VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
sense         M4   SAEB   SAE    VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M5   RST    RST_N  VDD     VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M6   RST    RST_N  VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M7   SN     SAEB   M1      VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M8   M1     SAE    SN      VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M9   X1     RST    VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
sense         M10  M2     M1     X1      VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
sense         M11  M2     M1     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M12  M2     RST    VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M13  MF     M2     VDD     VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M14  MF     M2     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M15  MF     SAE    M1      VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M16  M1     SAEB   MF      VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M17  M2     SAE    S1      VSS  nfet_01v8      0.64  0.15  1   0.1856  0.1856  1.86   1.86   0.4531  0.4531
sense         M18  S1     SAEB   M2      VDD  pfet_01v8      0.8   0.18  1   0.232   0.232   2.18   2.18   0.3625  0.3625
sense         M19  S2     S1     VDD     VDD  pfet_01v8      0.8   0.18  1   0.232   0.232   2.18   2.18   0.3625  0.3625
sense         M20  S2     RST_N  VDD     VDD  pfet_01v8      0.8   0.18  1   0.232   0.232   2.18   2.18   0.3625  0.3625
sense         M21  S2     S1     X2      VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
sense         M22  X2     RST_N  VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
sense         M23  SF     S2     VDD     VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M24  SF     S2     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M25  SF     SAEB   S1      VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
sense         M26  S1     SAE    SF      VDD  pfet_01v8      0.53  0.18  1   0.1537  0.1537  1.64   1.64   0.5472  0.5472
sense         M27  Q      S2     VDD     VDD  pfet_01v8      2.1   0.18  1   0.609   0.609   4.78   4.78   0.1381  0.1381
sense         M28  Q      S2     VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
write_driver  M1   WBLB   D      VDD     VDD  pfet_01v8      1.57  0.18  1   0.4553  0.4553  3.72   3.72   0.1847  0.1847
write_driver  M2   WBLB   D      VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
write_driver  M3   WBL    WBLB   VDD     VDD  pfet_01v8      1.57  0.18  1   0.4553  0.4553  3.72   3.72   0.1847  0.1847
write_driver  M4   WBL    WBLB   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
precharge     M1   RBL    PCH_N  VDD     VDD  pfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.345   0.345
replica_cell  M1   RRBL   DRWL   MID     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.0609  1.42   0.71   0.6905  0.6905
replica_cell  M2   MID    EN     DRFOOT  VSS  nfet_01v8_lvt  0.42  0.15  1   0.0609  0.1218  0.71   1.42   0.6905  0.6905
replica_load  M1   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M2   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M3   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M4   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M5   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M6   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M7   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M8   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M9   RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M10  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M11  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M12  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M13  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M14  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M15  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
replica_load  M16  RRBL   VSS    SRC     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
lv_switch     M1   RRBL   LV     RRBL_LV VSS  nfet_01v8      2.0   0.15  1   0.58    0.58    4.58   4.58   0.145   0.145
lv_switch     M2   RRBL_LV LV_N   RRBL    VDD  pfet_01v8      5     0.18  1   1.45    1.45    10.58  10.58  0.058   0.058
lv_switch     M3   LV_N   LV     VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
lv_switch     M4   LV_N   LV     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
lv_switch     M5   REN    DONE   VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
lv_switch     M6   REN    DONE   VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
detector      M1   TRIP   RRBL   VDD     VDD  pfet_01v8      1.57  0.18  1   0.4553  0.4553  3.72   3.72   0.1847  0.1847
detector      M2   TRIP   RRBL   VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
detector      M3   DONE_N TRIP   VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
detector      M4   DONE_N TRIP   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
detector      M5   DONE   DONE_N VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
detector      M6   DONE   DONE_N VSS     VSS  nfet_01v8      1.0   0.15  1   0.29    0.29    2.58   2.58   0.29    0.29
sae_driver    M1   SAE_N  DONE   VDD     VDD  pfet_01v8      1     0.18  1   0.29    0.29    2.58   2.58   0.29    0.29
sae_driver    M2   SAE_N  RD     VDD     VDD  pfet_01v8      1     0.18  1   0.29    0.29    2.58   2.58   0.29    0.29
sae_driver    M3   SAE_N  DONE   X       VSS  nfet_01v8      8     0.15  2   1.16    1.16    8.58   8.58   0.0362  0.0362
sae_driver    M4   X      RD     VSS     VSS  nfet_01v8      4     0.15  2   0.29    1.16    2.29   9.16   0.0725  0.0725
sae_driver    M5   SAE    SAE_N  VDD     VDD  pfet_01v8      30    0.18  6   4.35    5.8     31.74  42.32  0.0097  0.0097
sae_driver    M6   SAE    SAE_N  VSS     VSS  nfet_01v8      4     0.15  1   1.16    1.16    8.58   8.58   0.0725  0.0725
pch_driver    M1   Y      GO     VDD     VDD  pfet_01v8      1.88  0.18  1   0.2726  0.5452  2.17   4.34   0.1543  0.1543
pch_driver    M2   PCH    DRWL   Y       VDD  pfet_01v8      1.88  0.18  1   0.5452  0.2726  4.34   2.17   0.1543  0.1543
pch_driver    M3   PCH    GO     VSS     VSS  nfet_01v8      0.6   0.15  1   0.174   0.174   1.78   1.78   0.4833  0.4833
pch_driver    M4   PCH    DRWL   VSS     VSS  nfet_01v8      0.6   0.15  1   0.174   0.174   1.78   1.78   0.4833  0.4833
pch_driver    M5   PCH_N  PCH    VDD     VDD  pfet_01v8      5     0.18  1   1.45    1.45    10.58  10.58  0.058   0.058
pch_driver    M6   PCH_N  PCH    VSS     VSS  nfet_01v8      2.0   0.15  1   0.58    0.58    4.58   4.58   0.145   0.145
predecoder    M1   A0B    A0     VSS     VSS  nfet_01v8      1     0.15  1   0.29    0.29    2.58   2.58   0.29    0.29
predecoder    M2   A0B    A0     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M3   A1B    A1     VSS     VSS  nfet_01v8      1     0.15  1   0.29    0.29    2.58   2.58   0.29    0.29
predecoder    M4   A1B    A1     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M5   PA0B   A0B    PA0N    VSS  nfet_01v8      2     0.15  1   0.58    0.29    4.58   2.29   0.145   0.145
predecoder    M6   PA0N   A1B    VSS     VSS  nfet_01v8      2     0.15  1   0.29    0.58    2.29   4.58   0.145   0.145
predecoder    M7   PA0B   A0B    VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M8   PA0B   A1B    VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M9   PA0    PA0B   VSS     VSS  nfet_01v8      3.5   0.15  1   1.015   1.015   7.58   7.58   0.0829  0.0829
predecoder    M10  PA0    PA0B   VDD     VDD  pfet_01v8      8.5   0.18  2   1.2325  2.465   9.08   18.16  0.0341  0.0341
predecoder    M11  PA1B   A0     PA1N    VSS  nfet_01v8      2     0.15  1   0.58    0.29    4.58   2.29   0.145   0.145
predecoder    M12  PA1N   A1B    VSS     VSS  nfet_01v8      2     0.15  1   0.29    0.58    2.29   4.58   0.145   0.145
predecoder    M13  PA1B   A0     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M14  PA1B   A1B    VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M15  PA1    PA1B   VSS     VSS  nfet_01v8      3.5   0.15  1   1.015   1.015   7.58   7.58   0.0829  0.0829
predecoder    M16  PA1    PA1B   VDD     VDD  pfet_01v8      8.5   0.18  2   1.2325  2.465   9.08   18.16  0.0341  0.0341
predecoder    M17  PA2B   A0B    PA2N    VSS  nfet_01v8      2     0.15  1   0.58    0.29    4.58   2.29   0.145   0.145
predecoder    M18  PA2N   A1     VSS     VSS  nfet_01v8      2     0.15  1   0.29    0.58    2.29   4.58   0.145   0.145
predecoder    M19  PA2B   A0B    VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M20  PA2B   A1     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M21  PA2    PA2B   VSS     VSS  nfet_01v8      3.5   0.15  1   1.015   1.015   7.58   7.58   0.0829  0.0829
predecoder    M22  PA2    PA2B   VDD     VDD  pfet_01v8      8.5   0.18  2   1.2325  2.465   9.08   18.16  0.0341  0.0341
predecoder    M23  PA3B   A0     PA3N    VSS  nfet_01v8      2     0.15  1   0.58    0.29    4.58   2.29   0.145   0.145
predecoder    M24  PA3N   A1     VSS     VSS  nfet_01v8      2     0.15  1   0.29    0.58    2.29   4.58   0.145   0.145
predecoder    M25  PA3B   A0     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M26  PA3B   A1     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
predecoder    M27  PA3    PA3B   VSS     VSS  nfet_01v8      3.5   0.15  1   1.015   1.015   7.58   7.58   0.0829  0.0829
predecoder    M28  PA3    PA3B   VDD     VDD  pfet_01v8      8.5   0.18  2   1.2325  2.465   9.08   18.16  0.0341  0.0341
predecoder    M29  A2B    A2     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
predecoder    M30  A2B    A2     VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
predecoder    M31  A3B    A3     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
predecoder    M32  A3B    A3     VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
predecoder    M33  PB0B   A2B    PB0N    VSS  nfet_01v8      0.84  0.15  1   0.2436  0.1218  2.26   1.13   0.3452  0.3452
predecoder    M34  PB0N   A3B    VSS     VSS  nfet_01v8      0.84  0.15  1   0.1218  0.2436  1.13   2.26   0.3452  0.3452
predecoder    M35  PB0B   A2B    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M36  PB0B   A3B    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M37  PB0    PB0B   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
predecoder    M38  PB0    PB0B   VDD     VDD  pfet_01v8      2.1   0.18  1   0.609   0.609   4.78   4.78   0.1381  0.1381
predecoder    M39  PB1B   A2     PB1N    VSS  nfet_01v8      0.84  0.15  1   0.2436  0.1218  2.26   1.13   0.3452  0.3452
predecoder    M40  PB1N   A3B    VSS     VSS  nfet_01v8      0.84  0.15  1   0.1218  0.2436  1.13   2.26   0.3452  0.3452
predecoder    M41  PB1B   A2     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M42  PB1B   A3B    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M43  PB1    PB1B   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
predecoder    M44  PB1    PB1B   VDD     VDD  pfet_01v8      2.1   0.18  1   0.609   0.609   4.78   4.78   0.1381  0.1381
predecoder    M45  PB2B   A2B    PB2N    VSS  nfet_01v8      0.84  0.15  1   0.2436  0.1218  2.26   1.13   0.3452  0.3452
predecoder    M46  PB2N   A3     VSS     VSS  nfet_01v8      0.84  0.15  1   0.1218  0.2436  1.13   2.26   0.3452  0.3452
predecoder    M47  PB2B   A2B    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M48  PB2B   A3     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M49  PB2    PB2B   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
predecoder    M50  PB2    PB2B   VDD     VDD  pfet_01v8      2.1   0.18  1   0.609   0.609   4.78   4.78   0.1381  0.1381
predecoder    M51  PB3B   A2     PB3N    VSS  nfet_01v8      0.84  0.15  1   0.2436  0.1218  2.26   1.13   0.3452  0.3452
predecoder    M52  PB3N   A3     VSS     VSS  nfet_01v8      0.84  0.15  1   0.1218  0.2436  1.13   2.26   0.3452  0.3452
predecoder    M53  PB3B   A2     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M54  PB3B   A3     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
predecoder    M55  PB3    PB3B   VSS     VSS  nfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
predecoder    M56  PB3    PB3B   VDD     VDD  pfet_01v8      2.1   0.18  1   0.609   0.609   4.78   4.78   0.1381  0.1381
pline_gate    M1   PN     WLEN   N1      VSS  nfet_01v8      1.5   0.15  1   0.435   0.2175  3.58   1.79   0.1933  0.1933
pline_gate    M2   N1     FLAG   N2      VSS  nfet_01v8      1.5   0.15  1   0.2175  0.2175  1.79   1.79   0.1933  0.1933
pline_gate    M3   N2     PB     VSS     VSS  nfet_01v8      1.5   0.15  1   0.2175  0.435   1.79   3.58   0.1933  0.1933
pline_gate    M4   PN     WLEN   VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
pline_gate    M5   PN     FLAG   VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
pline_gate    M6   PN     PB     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
pline_gate    M7   P      PN     VSS     VSS  nfet_01v8      2.5   0.15  1   0.725   0.725   5.58   5.58   0.116   0.116
pline_gate    M8   P      PN     VDD     VDD  pfet_01v8      5     0.18  1   1.45    1.45    10.58  10.58  0.058   0.058
pline_load    M1   VSS    P      VSS     VSS  nfet_01v8      1.7   0.15  1   0.493   0.493   3.98   3.98   0.1706  0.1706
pline_load    M2   VDD    P      VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
row_driver    M1   SELR   PBR    N1      VSS  nfet_01v8      1.7   0.15  1   0.493   0.2465  3.98   1.99   0.1706  0.1706
row_driver    M2   N1     PA     VSS     VSS  nfet_01v8      1.7   0.15  1   0.2465  0.493   1.99   3.98   0.1706  0.1706
row_driver    M3   SELR   PA     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
row_driver    M4   SELR   PBR    VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
row_driver    M5   SELW   PBW    N2      VSS  nfet_01v8      1.7   0.15  1   0.493   0.2465  3.98   1.99   0.1706  0.1706
row_driver    M6   N2     PA     VSS     VSS  nfet_01v8      1.7   0.15  1   0.2465  0.493   1.99   3.98   0.1706  0.1706
row_driver    M7   SELW   PA     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
row_driver    M8   SELW   PBW    VDD     VDD  pfet_01v8      1.05  0.18  1   0.3045  0.3045  2.68   2.68   0.2762  0.2762
row_driver    M9   RWL    SELR   VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
row_driver    M10  RWL    SELR   VSS     VSS  nfet_01v8      3     0.15  1   0.87    0.87    6.58   6.58   0.0967  0.0967
row_driver    M11  WWL    SELW   VDD     VDD  pfet_01v8      4     0.18  1   1.16    1.16    8.58   8.58   0.0725  0.0725
row_driver    M12  WWL    SELW   VSS     VSS  nfet_01v8      4     0.15  1   1.16    1.16    8.58   8.58   0.0725  0.0725
row_driver    M13  FG     SELR   VDD     VDD  pfet_01v8      7.5   0.18  2   1.0875  2.175   8.08   16.16  0.0387  0.0387
row_driver    M14  FG     SELR   VSS     VSS  nfet_01v8      1.25  0.15  1   0.3625  0.3625  3.08   3.08   0.232   0.232
row_driver    M15  RFOOT  FG     VSS     VSS  nfet_01v8      30    0.15  6   4.35    5.8     31.74  42.32  0.0097  0.0097
row_driver    M16  RFOOT  FG     VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
wlen_delay    M1   GOB    GO     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
wlen_delay    M2   GOB    GO     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
wlen_delay    M3   VSS    GOB    VSS     VSS  nfet_01v8      0.5   0.15  1   0.145   0.145   1.58   1.58   0.58    0.58
wlen_delay    M4   VDD    GOB    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
wlen_delay    M5   GD1    VDD    C1      VSS  nfet_01v8      0.5   0.15  1   0.145   0.0725  1.58   0.79   0.58    0.58
wlen_delay    M6   C1     GOB    VSS     VSS  nfet_01v8      0.5   0.15  1   0.0725  0.145   0.79   1.58   0.58    0.58
wlen_delay    M7   GD1    GOB    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
wlen_delay    M8   GD1    VDD    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
wlen_delay    M9   GD2    GD1    VSS     VSS  nfet_01v8      0.88  0.15  1   0.2552  0.2552  2.34   2.34   0.3295  0.3295
wlen_delay    M10  GD2    GD1    VDD     VDD  pfet_01v8      2.12  0.18  1   0.6148  0.6148  4.82   4.82   0.1368  0.1368
wlen_delay    M11  VSS    GD2    VSS     VSS  nfet_01v8      4.8   0.15  2   0.696   1.392   5.38   10.76  0.0604  0.0604
wlen_delay    M12  VDD    GD2    VDD     VDD  pfet_01v8      1.26  0.18  2   0.1827  0.3654  1.84   3.68   0.2302  0.2302
wlen_delay    M13  GD3    GD2    VSS     VSS  nfet_01v8      1     0.15  1   0.29    0.29    2.58   2.58   0.29    0.29
wlen_delay    M14  GD3    GD2    VDD     VDD  pfet_01v8      2.5   0.18  1   0.725   0.725   5.58   5.58   0.116   0.116
wlen_delay    M15  WLB    GD3    N1      VSS  nfet_01v8      3     0.15  1   0.87    0.435   6.58   3.29   0.0967  0.0967
wlen_delay    M16  N1     GO     N2      VSS  nfet_01v8      3     0.15  1   0.435   0.435   3.29   3.29   0.0967  0.0967
wlen_delay    M17  N2     RST_N  VSS     VSS  nfet_01v8      3     0.15  1   0.435   0.87    3.29   6.58   0.0967  0.0967
wlen_delay    M18  WLB    GD3    VDD     VDD  pfet_01v8      1.5   0.18  1   0.435   0.435   3.58   3.58   0.1933  0.1933
wlen_delay    M19  WLB    GO     VDD     VDD  pfet_01v8      3     0.18  1   0.87    0.87    6.58   6.58   0.0967  0.0967
wlen_delay    M20  WLB    RST_N  VDD     VDD  pfet_01v8      3     0.18  1   0.87    0.87    6.58   6.58   0.0967  0.0967
wlen_driver   M1   WLEN   WLB    VSS     VSS  nfet_01v8      4     0.15  1   1.16    1.16    8.58   8.58   0.0725  0.0725
wlen_driver   M2   WLEN   WLB    VDD     VDD  pfet_01v8      7     0.18  2   1.015   2.03    7.58   15.16  0.0414  0.0414
dummy_cell    M1   PN     WLEN   N1      VSS  nfet_01v8      0.42  0.15  1   0.1218  0.0609  1.42   0.71   0.6905  0.6905
dummy_cell    M2   N1     VDD    N2      VSS  nfet_01v8      0.42  0.15  1   0.0609  0.0609  0.71   0.71   0.6905  0.6905
dummy_cell    M3   N2     VDD    VSS     VSS  nfet_01v8      0.42  0.15  1   0.0609  0.1218  0.71   1.42   0.6905  0.6905
dummy_cell    M4   PN     WLEN   VDD     VDD  pfet_01v8      0.42  0.3   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
dummy_cell    M5   PN     VDD    VDD     VDD  pfet_01v8      0.42  0.18  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
dummy_cell    M6   PBD    PN     VSS     VSS  nfet_01v8      0.63  0.15  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
dummy_cell    M7   PBD    PN     VDD     VDD  pfet_01v8      1.25  0.18  1   0.3625  0.3625  3.08   3.08   0.232   0.232
dummy_cell    M8   SEL    PBD    VDD     VDD  pfet_01v8      0.42  0.3   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
dummy_cell    M9   SEL    VDD    VDD     VDD  pfet_01v8      0.42  0.18  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
dummy_cell    M10  SEL    PBD    N3      VSS  nfet_01v8      0.42  0.15  1   0.1218  0.0609  1.42   0.71   0.6905  0.6905
dummy_cell    M11  N3     VDD    VSS     VSS  nfet_01v8      0.42  0.15  1   0.0609  0.1218  0.71   1.42   0.6905  0.6905
dummy_cell    M12  DRWL   SEL    VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
dummy_cell    M13  DRWL   SEL    VSS     VSS  nfet_01v8      0.75  0.15  1   0.2175  0.2175  2.08   2.08   0.3867  0.3867
dummy_cell    M14  FG     SEL    VDD     VDD  pfet_01v8      1.88  0.18  1   0.5452  0.5452  4.34   4.34   0.1543  0.1543
dummy_cell    M15  FG     SEL    VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
dummy_cell    M16  DRFOOT FG     VDD     VDD  pfet_01v8      0.63  0.18  1   0.1827  0.1827  1.84   1.84   0.4603  0.4603
dummy_cell    M17  DRFOOT FG     VSS     VSS  nfet_01v8      7.5   0.15  2   1.0875  2.175   8.08   16.16  0.0387  0.0387
dummy_cell    M18  VDD    DRWL   MID     VSS  nfet_01v8_lvt  0.42  0.15  1   0.1218  0.0609  1.42   0.71   0.6905  0.6905
dummy_cell    M19  MID    VSS    DRFOOT  VSS  nfet_01v8_lvt  0.42  0.15  1   0.0609  0.1218  0.71   1.42   0.6905  0.6905
write_delay   M1   DN1    DONE   VDD     VDD  pfet_01v8      0.42  1.2   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M2   DN1    DONE   VSS     VSS  nfet_01v8      0.42  1.2   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M3   DLY    DN1    VDD     VDD  pfet_01v8      0.42  1.2   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M4   DLY    DN1    VSS     VSS  nfet_01v8      0.42  1.2   1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M5   ND     DONE   VDD     VDD  pfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M6   ND     DLY    VDD     VDD  pfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
write_delay   M7   ND     DONE   X       VSS  nfet_01v8      0.84  0.15  1   0.2436  0.1218  2.26   1.13   0.3452  0.3452
write_delay   M8   X      DLY    VSS     VSS  nfet_01v8      0.84  0.15  1   0.1218  0.2436  1.13   2.26   0.3452  0.3452
write_delay   M9   DONE_W ND     VDD     VDD  pfet_01v8      0.84  0.15  1   0.2436  0.2436  2.26   2.26   0.3452  0.3452
write_delay   M10  DONE_W ND     VSS     VSS  nfet_01v8      0.42  0.15  1   0.1218  0.1218  1.42   1.42   0.6905  0.6905
"""

# Every device carries these, so the table leaves them out
FIXED = {"sa": "0", "sb": "0", "sd": "0", "mult": "1", "m": "1"}
COLUMNS = ["drain", "gate", "source", "bulk", "model", "W", "L", "nf", "ad", "as", "pd", "ps", "nrd", "nrs"]


def expected_devices():
    cells = {}
    for line in DEVICES.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        cell, name, *values = line.split()
        assert len(values) == len(COLUMNS), line
        cells.setdefault(cell, {})[name] = dict(zip(COLUMNS, values), **FIXED)
    return cells


EXPECTED = expected_devices()
CELLS = sorted(EXPECTED)


def parse_netlist(text):
    """Subcircuit ports and devices of one xschem netlist."""
    text = text.replace("\n+", " ")
    ports, devices = None, {}
    for line in text.splitlines():
        if line.startswith("**.subckt"):
            ports = line.split()[2:]
        elif line.startswith("X"):
            fields = line.split()
            device = dict(zip(["drain", "gate", "source", "bulk"], fields[1:5]))
            device["model"] = fields[5].removeprefix("sky130_fd_pr__")
            for field in fields[6:]:
                key, value = field.split("=", 1)
                device[key] = value
            assert fields[0].startswith("XM"), line
            devices[fields[0][1:]] = device
        elif line.strip() and not line.startswith("*") and line.strip() != ".end":
            raise AssertionError(f"unexpected netlist line: {line}")
    assert ports is not None, "netlist has no subcircuit line"
    return ports, devices


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    assert XSCHEMRC.is_file(), f"no xschemrc at {XSCHEMRC}"
    out = tmp_path_factory.mktemp("netlists")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    for cell in CELLS:
        subprocess.run([xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                        "--rcfile", XSCHEMRC, "-o", out, ROOT / f"cells/{cell}.sch"],
                       check=True, env=dict(os.environ, HOME=str(home)), capture_output=True, timeout=120)
    return {cell: parse_netlist((out / f"{cell}.spice").read_text()) for cell in CELLS}


def symbol_pins(cell):
    text = (ROOT / f"cells/{cell}.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.MULTILINE)


def test_every_schematic_is_listed():
    drawn = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    assert drawn == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_symbol(netlists, cell):
    ports, _ = netlists[cell]
    assert ports == symbol_pins(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_devices(netlists, cell):
    _, devices = netlists[cell]
    assert devices == EXPECTED[cell]


def test_parser_rejects_stray_lines():
    with pytest.raises(AssertionError):
        parse_netlist("**.subckt a B\nR1 B 0 1k\n**.ends\n.end\n")
