* ============================================================================
* hilrow_precharge.sp    Read bitline precharge and park
* ============================================================================
.subckt hilrow_precharge RBL PCH_B PARK VDD VSS

* charge
* 0.6 um restores 25 fF in well under a nanosecond at ss, 0.9 V
XPCH RBL  PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* park
* Minimum size. It discharges a line left high by a read of 0, and has
* until the next read's precharge to do so.
XPRK RBL  PARK  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hilrow_precharge
