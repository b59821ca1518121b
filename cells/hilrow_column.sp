* ============================================================================
* hilrow_column.sp    One bit of the array with its periphery
* ============================================================================
.subckt hilrow_column DIN DOUT
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS

* cells, word 0 nearest the periphery
XC0  WBL WBLB WWL0  RWL0  RBL VDDA VSS hilrow_bitcell
XC1  WBL WBLB WWL1  RWL1  RBL VDDA VSS hilrow_bitcell
XC2  WBL WBLB WWL2  RWL2  RBL VDDA VSS hilrow_bitcell
XC3  WBL WBLB WWL3  RWL3  RBL VDDA VSS hilrow_bitcell
XC4  WBL WBLB WWL4  RWL4  RBL VDDA VSS hilrow_bitcell
XC5  WBL WBLB WWL5  RWL5  RBL VDDA VSS hilrow_bitcell
XC6  WBL WBLB WWL6  RWL6  RBL VDDA VSS hilrow_bitcell
XC7  WBL WBLB WWL7  RWL7  RBL VDDA VSS hilrow_bitcell
XC8  WBL WBLB WWL8  RWL8  RBL VDDA VSS hilrow_bitcell
XC9  WBL WBLB WWL9  RWL9  RBL VDDA VSS hilrow_bitcell
XC10 WBL WBLB WWL10 RWL10 RBL VDDA VSS hilrow_bitcell
XC11 WBL WBLB WWL11 RWL11 RBL VDDA VSS hilrow_bitcell
XC12 WBL WBLB WWL12 RWL12 RBL VDDA VSS hilrow_bitcell
XC13 WBL WBLB WWL13 RWL13 RBL VDDA VSS hilrow_bitcell
XC14 WBL WBLB WWL14 RWL14 RBL VDDA VSS hilrow_bitcell
XC15 WBL WBLB WWL15 RWL15 RBL VDDA VSS hilrow_bitcell

* periphery
XPC  RBL PCH_B PARK VDD VSS            hilrow_precharge
XRS  RBL SENSE VDD VSS                 hilrow_read_sense
XSL  SENSE SAE DOUT VDD VSS            hilrow_sense_latch
XWD  DIN WPCH_B WDE WBL WBLB VDD VSS   hilrow_write_driver
.ends hilrow_column
