* ============================================================================
* hilrow_read_sense.sp    Skewed inverter read sense
* ============================================================================
.subckt hilrow_read_sense RBL SENSE VDD VSS

* high trip point
* strong pull-up against a long, weak pull-down, so SENSE leaves VSS
* after a small fall of RBL
XP SENSE RBL VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN SENSE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
.ends hilrow_read_sense
