* ============================================================================
* hilrow_sense_latch.sp    Output latch, transparent during SAE
* ============================================================================
.subckt hilrow_sense_latch SENSE SAE DOUT VDD VSS

* input and enable inverters
XPI  SN    SENSE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNI  SN    SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPE  SAE_B SAE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNE  SAE_B SAE   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* transmission gate
XNT  SN    SAE   X   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPT  SN    SAE_B X   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* output driver
* sized for a gate and 20 fF of routing outside the macro
XPO  DOUT  X     VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNO  DOUT  X     VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* clocked feedback, on while SAE is low
XPF1 FP    DOUT  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPF2 X     SAE   FP  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNF2 X     SAE_B FN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNF1 FN    DOUT  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hilrow_sense_latch
