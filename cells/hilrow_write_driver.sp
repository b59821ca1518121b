* ============================================================================
* hilrow_write_driver.sp    Write bitline precharge and pull-down
* ============================================================================
.subckt hilrow_write_driver DIN WPCH_B WDE WBL WBLB VDD VSS

* data inverter
XPI  DIN_B DIN    VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNI  DIN_B DIN    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* precharge
XPW  WBL   WPCH_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPWB WBLB  WPCH_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* pull-down, WBL for a 0 and WBLB for a 1
* 1 um stacks hold the low bitline near VSS against the cell's pull-up
XNW1  WBL  WDE   NW  VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNW2  NW   DIN_B VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNWB1 WBLB WDE   NWB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNWB2 NWB  DIN   VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends hilrow_write_driver
