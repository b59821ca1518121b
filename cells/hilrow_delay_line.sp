* ============================================================================
* hilrow_delay_line.sp    4-bit current-starved delay line
* ============================================================================
* Each stage is starved on both sides by a series stack whose devices have
* binary lengths. A DLY bit of 0 shorts its device, so the stack length, and
* with it the delay, grows about linearly with the code and never falls as
* the code rises.

.subckt hilrow_delay_line IN DLY0 DLY1 DLY2 DLY3 OUT VDD VSS
XS0 IN N1  DLY0 DLY1 DLY2 DLY3 DLYB0 DLYB1 DLYB2 DLYB3 VDD VSS hilrow_delay_stage
XS1 N1 N2  DLY0 DLY1 DLY2 DLY3 DLYB0 DLYB1 DLYB2 DLYB3 VDD VSS hilrow_delay_stage
XS2 N2 N3  DLY0 DLY1 DLY2 DLY3 DLYB0 DLYB1 DLYB2 DLYB3 VDD VSS hilrow_delay_stage
XS3 N3 OUT DLY0 DLY1 DLY2 DLY3 DLYB0 DLYB1 DLYB2 DLYB3 VDD VSS hilrow_delay_stage

* code inverters
XPB0 DLYB0 DLY0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB0 DLYB0 DLY0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB1 DLYB1 DLY1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB1 DLYB1 DLY1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB2 DLYB2 DLY2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB2 DLYB2 DLY2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB3 DLYB3 DLY3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB3 DLYB3 DLY3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hilrow_delay_line

.subckt hilrow_delay_stage A Y D0 D1 D2 D3 DB0 DB1 DB2 DB3 VDD VSS

* inverter
XPI Y  A   PS  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNI Y  A   NS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* pull-down stack, unit length 0.13 um
XNL0 NS  VDD N1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNL1 N1  VDD N2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNL2 N2  VDD N3  VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XNL3 N3  VDD N4  VSS sg13_lv_nmos w=0.30u l=0.52u ng=1
XNL4 N4  VDD VSS VSS sg13_lv_nmos w=0.30u l=1.04u ng=1
XNS1 N1  DB0 N2  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNS2 N2  DB1 N3  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNS3 N3  DB2 N4  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNS4 N4  DB3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* pull-up stack, twice as wide for the weaker PMOS
XPL0 PS  VSS P1  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPL1 P1  VSS P2  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPL2 P2  VSS P3  VDD sg13_lv_pmos w=0.60u l=0.26u ng=1
XPL3 P3  VSS P4  VDD sg13_lv_pmos w=0.60u l=0.52u ng=1
XPL4 P4  VSS VDD VDD sg13_lv_pmos w=0.60u l=1.04u ng=1
XPS1 P1  D0  P2  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS2 P2  D1  P3  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS3 P3  D2  P4  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XPS4 P4  D3  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
.ends hilrow_delay_stage
