* ============================================================================
* hilrow_read_sense.sp    Skewed inverter read sense
* ============================================================================
.subckt hilrow_read_sense RBL SENSE VDD VSS

* trip point
* A strong pull-up against a long, weak pull-down lifts the trip to 0.65 V
* at 1.2 V. At 0.9 V the pull-up's threshold takes most of its drive, and
* the trip lies near half supply, 0.43 to 0.48 V over the corners.
XP SENSE RBL VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN SENSE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
.ends hilrow_read_sense
