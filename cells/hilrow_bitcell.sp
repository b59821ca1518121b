* ============================================================================
* hilrow_bitcell.sp    8T cell, 6T write port and read stack
* ============================================================================
.subckt hilrow_bitcell WBL WBLB WWL RWL RBL VDDA VSS

* cross-coupled pair
* Pull-down at 0.20 um, since hold margin is set by inverter gain and a narrow
* device leaks less at ff, 1.3 V, 85 C. No read current passes through it.
XPDQ  Q  QB VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1
XPDQB QB Q  VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u ng=1
* Minimum width at 0.30 um length, so the pass device wins a write at sf,
* -20 C and the off pull-up leaks little.
XPUQ  Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u ng=1
XPUQB QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u ng=1

* write port
* 0.40 um raises the wordline write margin and cuts its mismatch spread.
XPGQ  WBL  WWL Q  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPGQB WBLB WWL QB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* read stack, driver on Q
* 0.4 um brings a 20 fF RBL to the sense trip about 1 ns after RWL at ss,
* 0.9 V, -20 C
XRD  RS  Q   VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA  RBL RWL RS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends hilrow_bitcell
