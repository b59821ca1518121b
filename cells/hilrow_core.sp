* ============================================================================
* hilrow_core.sp    Array, periphery and sense timing
* ============================================================================
.subckt hilrow_core CLK REN WEN A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DLY0 DLY1 DLY2 DLY3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDDA VSS

* ----------------------------------------------------------------------------
* Input latches
* ----------------------------------------------------------------------------

* hold delay
* The controller's outputs change 0.13 ns after its clock at the fast corner,
* which at fs, 0.9 V raced the shutting latches and let the next address
* through. A delay cell in front of every latch takes the race out, at the
* cost of setup time that the half period leaves to spare.
XHREN   REN_H   REN   VDD VSS sg13g2_dlygate4sd3_1
XHWEN   WEN_H   WEN   VDD VSS sg13g2_dlygate4sd3_1
XHA0    A0_H    A0    VDD VSS sg13g2_dlygate4sd3_1
XHA1    A1_H    A1    VDD VSS sg13g2_dlygate4sd3_1
XHA2    A2_H    A2    VDD VSS sg13g2_dlygate4sd3_1
XHA3    A3_H    A3    VDD VSS sg13g2_dlygate4sd3_1
XHDLY0  DLY0_H  DLY0  VDD VSS sg13g2_dlygate4sd3_1
XHDLY1  DLY1_H  DLY1  VDD VSS sg13g2_dlygate4sd3_1
XHDLY2  DLY2_H  DLY2  VDD VSS sg13g2_dlygate4sd3_1
XHDLY3  DLY3_H  DLY3  VDD VSS sg13g2_dlygate4sd3_1
XHDIN0  DIN0_H  DIN0  VDD VSS sg13g2_dlygate4sd3_1
XHDIN1  DIN1_H  DIN1  VDD VSS sg13g2_dlygate4sd3_1
XHDIN2  DIN2_H  DIN2  VDD VSS sg13g2_dlygate4sd3_1
XHDIN3  DIN3_H  DIN3  VDD VSS sg13g2_dlygate4sd3_1
XHDIN4  DIN4_H  DIN4  VDD VSS sg13g2_dlygate4sd3_1
XHDIN5  DIN5_H  DIN5  VDD VSS sg13g2_dlygate4sd3_1
XHDIN6  DIN6_H  DIN6  VDD VSS sg13g2_dlygate4sd3_1
XHDIN7  DIN7_H  DIN7  VDD VSS sg13g2_dlygate4sd3_1
XHDIN8  DIN8_H  DIN8  VDD VSS sg13g2_dlygate4sd3_1
XHDIN9  DIN9_H  DIN9  VDD VSS sg13g2_dlygate4sd3_1
XHDIN10 DIN10_H DIN10 VDD VSS sg13g2_dlygate4sd3_1
XHDIN11 DIN11_H DIN11 VDD VSS sg13g2_dlygate4sd3_1
XHDIN12 DIN12_H DIN12 VDD VSS sg13g2_dlygate4sd3_1
XHDIN13 DIN13_H DIN13 VDD VSS sg13g2_dlygate4sd3_1
XHDIN14 DIN14_H DIN14 VDD VSS sg13g2_dlygate4sd3_1
XHDIN15 DIN15_H DIN15 VDD VSS sg13g2_dlygate4sd3_1

* latches
XLRE  REN_L   REN_H   LOPEN VDD VSS sg13g2_dlhq_1
XLWE  WEN_L   WEN_H   LOPEN VDD VSS sg13g2_dlhq_1
XLA0  A0_L    A0_H    LOPEN VDD VSS sg13g2_dlhq_1
XLA1  A1_L    A1_H    LOPEN VDD VSS sg13g2_dlhq_1
XLA2  A2_L    A2_H    LOPEN VDD VSS sg13g2_dlhq_1
XLA3  A3_L    A3_H    LOPEN VDD VSS sg13g2_dlhq_1
XLK0  DLY0_L  DLY0_H  LOPEN VDD VSS sg13g2_dlhq_1
XLK1  DLY1_L  DLY1_H  LOPEN VDD VSS sg13g2_dlhq_1
XLK2  DLY2_L  DLY2_H  LOPEN VDD VSS sg13g2_dlhq_1
XLK3  DLY3_L  DLY3_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD0  DIN0_L  DIN0_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD1  DIN1_L  DIN1_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD2  DIN2_L  DIN2_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD3  DIN3_L  DIN3_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD4  DIN4_L  DIN4_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD5  DIN5_L  DIN5_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD6  DIN6_L  DIN6_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD7  DIN7_L  DIN7_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD8  DIN8_L  DIN8_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD9  DIN9_L  DIN9_H  LOPEN VDD VSS sg13g2_dlhq_1
XLD10 DIN10_L DIN10_H LOPEN VDD VSS sg13g2_dlhq_1
XLD11 DIN11_L DIN11_H LOPEN VDD VSS sg13g2_dlhq_1
XLD12 DIN12_L DIN12_H LOPEN VDD VSS sg13g2_dlhq_1
XLD13 DIN13_L DIN13_H LOPEN VDD VSS sg13g2_dlhq_1
XLD14 DIN14_L DIN14_H LOPEN VDD VSS sg13g2_dlhq_1
XLD15 DIN15_L DIN15_H LOPEN VDD VSS sg13g2_dlhq_1

* ----------------------------------------------------------------------------
* Phase control and sense timing
* ----------------------------------------------------------------------------

XTIM CLK REN_L WEN_L DLY0_L DLY1_L DLY2_L DLY3_L
+ CLKP LOPEN RD PCH_B PARK WPCH_B WDE SAE VDD VSS hilrow_sense_timing

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------

XDEC A0_L A1_L A2_L A3_L RD WEN_L CLKP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS hilrow_row_decoder

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

XCOL0 DIN0_L DOUT0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL1 DIN1_L DOUT1
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL2 DIN2_L DOUT2
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL3 DIN3_L DOUT3
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL4 DIN4_L DOUT4
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL5 DIN5_L DOUT5
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL6 DIN6_L DOUT6
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL7 DIN7_L DOUT7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL8 DIN8_L DOUT8
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL9 DIN9_L DOUT9
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL10 DIN10_L DOUT10
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL11 DIN11_L DOUT11
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL12 DIN12_L DOUT12
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL13 DIN13_L DOUT13
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL14 DIN14_L DOUT14
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column
XCOL15 DIN15_L DOUT15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS hilrow_column

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The wordlines and column controls are wires of the drawn column, and its
* extraction carries their load.

XWLO  LOPEN  VSS cparasitic c=16f
.ends hilrow_core
