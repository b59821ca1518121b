* ============================================================================
* hilrow_sense_timing.sp    Phase control and sense-enable timing
* ============================================================================
.subckt hilrow_sense_timing CLK REN_L WEN_L DLY0 DLY1 DLY2 DLY3
+ CLKP LOPEN RD PCH_B PARK WPCH_B WDE SAE VDD VSS

* ----------------------------------------------------------------------------
* Fall sequence
* ----------------------------------------------------------------------------
* CLKP gates the wordlines. D1 ends WDE, D2 ends the read phase that gates
* SAE, and D3 reopens the input latches, each one delay cell after the last.
* The latches shut straight from CLK, through a NOR gate and its buffer
* only, which keeps their hold time short.

XCKP CLKP CLK  VDD VSS sg13g2_buf_2
XD1  D1   CLKP VDD VSS sg13g2_dlygate4sd3_1
XD2  D2   D1   VDD VSS sg13g2_dlygate4sd3_1
XD3  D3   D2   VDD VSS sg13g2_dlygate4sd3_1
XLON LOPEN_N0 CLK D3 VDD VSS sg13g2_nor2_1
XLOB LOPEN LOPEN_N0 VDD VSS sg13g2_buf_4

* ----------------------------------------------------------------------------
* Phase control
* ----------------------------------------------------------------------------
* WEN has priority, so a read phase needs REN without WEN. Both bitline
* precharges wait for the latches to open, which follows the whole fall
* sequence.

XWEB WEN_B  WEN_L VDD VSS sg13g2_inv_1
XRD  RD     REN_L WEN_B VDD VSS sg13g2_and2_1
XPRK PARK   RD    VDD VSS sg13g2_inv_2
XPCH PCH_B  LOPEN RD    VDD VSS sg13g2_nand2_2
XWPC WPCH_B LOPEN WEN_L VDD VSS sg13g2_nand2_2

* write enable rises with CLKP and falls with D1
XWDN WDE_N  CLKP  D1 WEN_L VDD VSS sg13g2_o21ai_1
XWDE WDE    WDE_N VDD VSS sg13g2_inv_4

* ----------------------------------------------------------------------------
* Replica and delay line
* ----------------------------------------------------------------------------
* The replica wordline is taken from CLK itself, four gate stages ahead of
* the read wordlines, and the replica has six active stacks. Together they
* give the lead over every column that the fixed path and two steps need.
* RWLR also restores the delay line outside reads, so a code beyond the
* high phase never ends and its SAE never rises.

XRWR RWLR   RD    CLK VDD VSS sg13g2_and2_2
XREP RWLR PCH_B PARK REPL VDD VSS hilrow_replica
XDLY REPL RWLR DLY0 DLY1 DLY2 DLY3 DLO VDD VSS hilrow_delay_line

* replica wordline wire, 16 cells of 5 um on Metal1
XWRR RWLR VSS cparasitic c=16f

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------
* SAE rises with the delay line inside the read phase, and the column
* flip-flops capture on that edge. The read phase is stretched to D2, so
* a late code still rises inside it, and SAE falls at the latest with D2.

XSEN SEN_N  CLKP D2 RD VDD VSS sg13g2_o21ai_1
XSEB SEN    SEN_N VDD VSS sg13g2_inv_1
XSAN SAE_N  DLO  SEN VDD VSS sg13g2_nand2_2
XSAB SAE    SAE_N VDD VSS sg13g2_inv_8
.ends hilrow_sense_timing
