* ============================================================================
* hilrow_sense_latch.sp    Output flip-flop, captures SENSE as SAE rises
* ============================================================================
* The master follows SENSE while SAE is low and shuts as SAE rises, so the
* capture needs no pulse after the delay line. DOUT moves only after a
* rising SAE and holds through writes and idle cycles.

.subckt hilrow_sense_latch SENSE SAE DOUT VDD VSS

* clock inverter
* drives four pass-gate PMOS and NMOS gates, and the slave's PMOS must
* open with its NMOS to pass a full high level
XPE  SAE_B SAE   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNE  SAE_B SAE   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* master, open while SAE is low
XPI  SN    SENSE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNI  SN    SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNM  SN    SAE_B M   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPM  SN    SAE   M   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* XPMB is 0.60 wide so that MB follows M before SAE shuts the master. At
* 0.30 um, MB lagged a slow SENSE at ss, 0.9 V, -20 C and bcs capacitance,
* and the keeper, still driven by the old MB, pulled M back to its old value.
XPMB MB    M     VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNMB MB    M     VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* master hold, a weak inverter through a pass gate shut while SAE is low
* Its inverter output is always driven, where a clocked stack would leave
* a floating node that the solver stopped on.
XPKI MF    MB    VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XNKI MF    MB    VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XNKG MF    SAE   M   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPKG MF    SAE_B M   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* master output buffer
* The slave is charged from this buffer, because the master node itself is
* held only by its weak keeper once SAE has risen.
XPMD MD    MB    VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNMD MD    MB    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* slave, open while SAE is high
XNS  MD    SAE   S   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPS  MD    SAE_B S   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* output driver
* sized for a gate and 20 fF of routing outside the macro
XPO  DOUT  S     VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNO  DOUT  S     VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* slave hold, through a pass gate shut while SAE is high
XPFI SF    DOUT  VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XNFI SF    DOUT  VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XNFG SF    SAE_B S   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPFG SF    SAE   S   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends hilrow_sense_latch
