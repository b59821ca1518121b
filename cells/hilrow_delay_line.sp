* ============================================================================
* hilrow_delay_line.sp    4-bit delay line timed by a read stack
* ============================================================================
* IN rising discharges X through a copy of the cell's read stack, and a
* copy of the read sense detects the fall, so the delay line is a small
* bitline of its own. Each DLY bit joins 1, 2, 4 or 8 unit capacitors to
* X, and each unit adds one step, the read stack's discharge of it. The
* delay is linear and monotonic in the code, follows the bitline's read
* current over process, supply and temperature, and needs no bias network.

.subckt hilrow_delay_line IN RWLR DLY0 DLY1 DLY2 DLY3 OUT VDD VSS

* restore
* X charges whenever no read is in its high phase, so every read starts
* from VDD whatever came before. 2.2 um brings X back from a code 15 read
* to within 0.2% of VDD in the low phase at ss, 0.9 V, -20 C.
XPC  X    RWLR VDD  VDD sg13_lv_pmos w=2.20u l=0.13u ng=1

* read stack copy, access on IN
* Three branches of two of the cell's own stacks in series, so the copy
* tracks the cell's read current at 1.5 times its value, with six times
* its gate area. A single copy spread the step by 7.2% (one sigma) at ss,
* 0.9 V, -20 C, and this one by 3.2%. Three in series held X's start by
* 0.12 ns more, which let code 1 pass at sf_cold.
XNA1A X    IN   A1   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNA1B A1   IN   S0   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNA2A X    IN   A2   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNA2B A2   IN   S0   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNA3A X    IN   A3   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNA3B A3   IN   S0   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* driver copy on RWLR
* Off outside reads, so the restore never fights the stack. RWLR is up well
* before the replica trips, so the driver is fully on when IN rises.
XND1A S0   RWLR D1   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND1B D1   RWLR VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND2A S0   RWLR D2   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND2B D2   RWLR VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND3A S0   RWLR D3   VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XND3B D3   RWLR VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* step capacitors, 50 fF a unit
* MIM, so a step does not move with the swing of X. The least step, less
* 3 sigma of its spread and a tenth, must exceed the extra SENSE time of
* the 66 mV slow cell on the drawn column, 0.48 ns at ss, 0.9 V, -20 C,
* and still clear it with the bcs capacitance, which shortens every step
* by 17%. A 6.05 um unit let the macro lock code 2 at sf_cold.
XC1  T1   VSS  cap_cmim w=5.75u  l=5.75u
XC2  T2   VSS  cap_cmim w=5.75u  l=11.50u
XC4  T4   VSS  cap_cmim w=11.50u l=11.50u
XC8  T8   VSS  cap_cmim w=11.50u l=23.00u

* capacitor switches
* PMOS alone, because X only swings from VDD down to the sense trip. Widths
* scale with their capacitors, so every unit sees the same switch time
* constant and the steps stay even at low codes.
XP1  X   DLYB0 T1  VDD sg13_lv_pmos w=1.35u l=0.13u ng=1
XP2  X   DLYB1 T2  VDD sg13_lv_pmos w=2.70u l=0.13u ng=1
XP4  X   DLYB2 T4  VDD sg13_lv_pmos w=5.40u l=0.13u ng=1
XP8  X   DLYB3 T8  VDD sg13_lv_pmos w=10.80u l=0.13u ng=1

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
