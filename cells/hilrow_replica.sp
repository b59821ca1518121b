* ============================================================================
* hilrow_replica.sp    Replica read bitline and sense
* ============================================================================
.subckt hilrow_replica RWLR PCH_B PARK REPL VDD VSS

* active stacks
* Six cells' worth of read current trip the replica sense in a sixth of a
* column's bitline time, so the lead over every column is mostly bitline
* time. Ten gave no more than 0.04 ns of lead, and the macro bench at
* ss_cold then stopped on a tiny timestep.
XRD0  RS0  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA0  RBLR RWLR RS0  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD1  RS1  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA1  RBLR RWLR RS1  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD2  RS2  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA2  RBLR RWLR RS2  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD3  RS3  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA3  RBLR RWLR RS3  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD4  RS4  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA4  RBLR RWLR RS4  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD5  RS5  VDD  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA5  RBLR RWLR RS5  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD6  RS6  VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA6  RBLR VSS  RS6  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD7  RS7  VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA7  RBLR VSS  RS7  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD8  RS8  VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA8  RBLR VSS  RS8  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD9  RS9  VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA9  RBLR VSS  RS9  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* idle stacks, the load of the other 10 rows
XRD10 RS10 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA10 RBLR VSS  RS10 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD11 RS11 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA11 RBLR VSS  RS11 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD12 RS12 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA12 RBLR VSS  RS12 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD13 RS13 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA13 RBLR VSS  RS13 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD14 RS14 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA14 RBLR VSS  RS14 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRD15 RS15 VSS  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRA15 RBLR VSS  RS15 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* precharge and sense, as in a column
XPC   RBLR PCH_B PARK VDD VSS hilrow_precharge
XRS   RBLR REPL VDD VSS       hilrow_read_sense

* bitline wire, as in a column
XWRBL RBLR VSS cparasitic c=9.6f
.ends hilrow_replica
