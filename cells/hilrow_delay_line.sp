* ============================================================================
* hilrow_delay_line.sp    4-bit delay line timed by a read stack
* ============================================================================
* IN rising discharges X through a copy of the cell's read stack, and a
* copy of the read sense detects the fall, so the delay line is a small
* bitline of its own. Each DLY bit joins 1, 2, 4 or 8 unit capacitors to
* X, and each unit adds one step, the read stack's discharge of it. The
* delay is linear and monotonic in the code, follows the bitline's read
* current over process, supply and temperature, and needs no bias network.

.subckt hilrow_delay_line IN DLY0 DLY1 DLY2 DLY3 OUT VDD VSS

* charge while IN is low
* widened with the unit capacitors to restore code 15 within the low phase
* at ss, 0.9 V, -20 C
XPC  X   IN  VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1

* read stack copy, access on IN and driver on
XNA  X   IN  S0  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND  S0  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* step capacitors, 31.7 fF a unit
* MIM, so a step does not move with the swing of X. A unit must take longer
* than the extra time of a cell with 4 sigma less read current on the drawn
* column's bitline, 0.45 ns at ss, 0.9 V, -20 C.
XC1  T1  VSS cap_cmim w=4.60u l=4.60u
XC2  T2  VSS cap_cmim w=4.60u l=9.20u
XC4  T4  VSS cap_cmim w=9.20u l=9.20u
XC8  T8  VSS cap_cmim w=9.20u l=18.40u

* capacitor switches
* PMOS alone, because X only swings from VDD down to the sense trip. Widths
* scale with their capacitors, so every unit sees the same switch time
* constant and the steps stay even at low codes.
XP1  X   DLYB0 T1  VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP2  X   DLYB1 T2  VDD sg13_lv_pmos w=1.80u l=0.13u ng=1
XP4  X   DLYB2 T4  VDD sg13_lv_pmos w=3.60u l=0.13u ng=1
XP8  X   DLYB3 T8  VDD sg13_lv_pmos w=7.20u l=0.13u ng=1

* idle capacitors held at VDD
* A capacitor off the line would otherwise float, and it joins X at the
* level X had at the code change.
XH1  T1  DLY0  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH2  T2  DLY1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH4  T4  DLY2  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH8  T8  DLY3  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* code inverters
XPB0 DLYB0 DLY0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB0 DLYB0 DLY0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB1 DLYB1 DLY1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB1 DLYB1 DLY1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB2 DLYB2 DLY2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB2 DLYB2 DLY2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB3 DLYB3 DLY3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNB3 DLYB3 DLY3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* read sense copy
XRS  X   OUT VDD VSS hilrow_read_sense
.ends hilrow_delay_line
