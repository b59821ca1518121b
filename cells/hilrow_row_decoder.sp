* ============================================================================
* hilrow_row_decoder.sp    4 to 16 decode and wordline drivers
* ============================================================================
.subckt hilrow_row_decoder A0 A1 A2 A3 RE WE CLKP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* address complements
XIA0 A0B A0 VDD VSS sg13g2_inv_1
XIA1 A1B A1 VDD VSS sg13g2_inv_1
XIA2 A2B A2 VDD VSS sg13g2_inv_1
XIA3 A3B A3 VDD VSS sg13g2_inv_1

* predecode, low pair
XPL0 PL0 A0  A1  VDD VSS sg13g2_nor2_1
XPL1 PL1 A0B A1  VDD VSS sg13g2_nor2_1
XPL2 PL2 A0  A1B VDD VSS sg13g2_nor2_1
XPL3 PL3 A0B A1B VDD VSS sg13g2_nor2_1

* predecode, high pair
XPH0 PH0 A2  A3  VDD VSS sg13g2_nor2_1
XPH1 PH1 A2B A3  VDD VSS sg13g2_nor2_1
XPH2 PH2 A2  A3B VDD VSS sg13g2_nor2_1
XPH3 PH3 A2B A3B VDD VSS sg13g2_nor2_1

* access phases
* each drives 16 wordline drivers
XRPH RPH RE CLKP VDD VSS sg13g2_and2_2
XWPH WPH WE CLKP VDD VSS sg13g2_and2_2

* read wordline drivers
XR0  RWL0  PL0 PH0 RPH VDD VSS sg13g2_and3_1
XR1  RWL1  PL1 PH0 RPH VDD VSS sg13g2_and3_1
XR2  RWL2  PL2 PH0 RPH VDD VSS sg13g2_and3_1
XR3  RWL3  PL3 PH0 RPH VDD VSS sg13g2_and3_1
XR4  RWL4  PL0 PH1 RPH VDD VSS sg13g2_and3_1
XR5  RWL5  PL1 PH1 RPH VDD VSS sg13g2_and3_1
XR6  RWL6  PL2 PH1 RPH VDD VSS sg13g2_and3_1
XR7  RWL7  PL3 PH1 RPH VDD VSS sg13g2_and3_1
XR8  RWL8  PL0 PH2 RPH VDD VSS sg13g2_and3_1
XR9  RWL9  PL1 PH2 RPH VDD VSS sg13g2_and3_1
XR10 RWL10 PL2 PH2 RPH VDD VSS sg13g2_and3_1
XR11 RWL11 PL3 PH2 RPH VDD VSS sg13g2_and3_1
XR12 RWL12 PL0 PH3 RPH VDD VSS sg13g2_and3_1
XR13 RWL13 PL1 PH3 RPH VDD VSS sg13g2_and3_1
XR14 RWL14 PL2 PH3 RPH VDD VSS sg13g2_and3_1
XR15 RWL15 PL3 PH3 RPH VDD VSS sg13g2_and3_1

* write wordline drivers
XW0  WWL0  PL0 PH0 WPH VDD VSS sg13g2_and3_1
XW1  WWL1  PL1 PH0 WPH VDD VSS sg13g2_and3_1
XW2  WWL2  PL2 PH0 WPH VDD VSS sg13g2_and3_1
XW3  WWL3  PL3 PH0 WPH VDD VSS sg13g2_and3_1
XW4  WWL4  PL0 PH1 WPH VDD VSS sg13g2_and3_1
XW5  WWL5  PL1 PH1 WPH VDD VSS sg13g2_and3_1
XW6  WWL6  PL2 PH1 WPH VDD VSS sg13g2_and3_1
XW7  WWL7  PL3 PH1 WPH VDD VSS sg13g2_and3_1
XW8  WWL8  PL0 PH2 WPH VDD VSS sg13g2_and3_1
XW9  WWL9  PL1 PH2 WPH VDD VSS sg13g2_and3_1
XW10 WWL10 PL2 PH2 WPH VDD VSS sg13g2_and3_1
XW11 WWL11 PL3 PH2 WPH VDD VSS sg13g2_and3_1
XW12 WWL12 PL0 PH3 WPH VDD VSS sg13g2_and3_1
XW13 WWL13 PL1 PH3 WPH VDD VSS sg13g2_and3_1
XW14 WWL14 PL2 PH3 WPH VDD VSS sg13g2_and3_1
XW15 WWL15 PL3 PH3 WPH VDD VSS sg13g2_and3_1
.ends hilrow_row_decoder
