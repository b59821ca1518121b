* ============================================================================
* macro_netlist.inc    Macro netlist shared by the macro and march decks
* ============================================================================
* The including deck gives the cosim model, the core's cells and the run.

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------
* The cosim output delay is the controller's clock to output at the fast
* corner (0.13 ns with the 20 ps DAC ramp), so the input latches see their
* real hold margin. Kit buffers on the bench's own supply then give the core
* real edges.

.param request_delay=0.12n
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f
+                            t_rise=20p t_fall=20p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vcore  vdd_core  0 {vdd}
Varray vdda      0 {vdd}
Vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Clock, 50 MHz
* ----------------------------------------------------------------------------

Vclk  clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
XCKB  clk_core clk_src vdd_bench 0 sg13g2_buf_4
aclk  [clk_core] [clk_d] to_digital

* ----------------------------------------------------------------------------
* Controller and bench driver
* ----------------------------------------------------------------------------
* Both vectors are listed from the most significant bit down.

acosim [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+       dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d clk_d]
+      [cal_fail_d cal_done_d done_d bad_d busy_d mark_d
+       dly3_d dly2_d dly1_d dly0_d
+       din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+       din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+       a3_d a2_d a1_d a0_d wen_d ren_d] cosim

aflag  [cal_fail_d cal_done_d done_d bad_d busy_d mark_d]
+      [cal_fail cal_done done bad busy mark] to_analog
aport  [dly3_d dly2_d dly1_d dly0_d
+       din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+       din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+       a3_d a2_d a1_d a0_d wen_d ren_d]
+      [dly3_b dly2_b dly1_b dly0_b
+       din15_b din14_b din13_b din12_b din11_b din10_b din9_b din8_b
+       din7_b din6_b din5_b din4_b din3_b din2_b din1_b din0_b
+       a3_b a2_b a1_b a0_b wen_b ren_b] to_analog

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

XBren   ren   ren_b  vdd_bench 0 sg13g2_buf_1
XBwen   wen   wen_b  vdd_bench 0 sg13g2_buf_1
XBa0    a0    a0_b   vdd_bench 0 sg13g2_buf_1
XBa1    a1    a1_b   vdd_bench 0 sg13g2_buf_1
XBa2    a2    a2_b   vdd_bench 0 sg13g2_buf_1
XBa3    a3    a3_b   vdd_bench 0 sg13g2_buf_1
XBdly0  dly0  dly0_b vdd_bench 0 sg13g2_buf_1
XBdly1  dly1  dly1_b vdd_bench 0 sg13g2_buf_1
XBdly2  dly2  dly2_b vdd_bench 0 sg13g2_buf_1
XBdly3  dly3  dly3_b vdd_bench 0 sg13g2_buf_1
XBdin0  din0  din0_b vdd_bench 0 sg13g2_buf_1
XBdin1  din1  din1_b vdd_bench 0 sg13g2_buf_1
XBdin2  din2  din2_b vdd_bench 0 sg13g2_buf_1
XBdin3  din3  din3_b vdd_bench 0 sg13g2_buf_1
XBdin4  din4  din4_b vdd_bench 0 sg13g2_buf_1
XBdin5  din5  din5_b vdd_bench 0 sg13g2_buf_1
XBdin6  din6  din6_b vdd_bench 0 sg13g2_buf_1
XBdin7  din7  din7_b vdd_bench 0 sg13g2_buf_1
XBdin8  din8  din8_b vdd_bench 0 sg13g2_buf_1
XBdin9  din9  din9_b vdd_bench 0 sg13g2_buf_1
XBdin10 din10 din10_b vdd_bench 0 sg13g2_buf_1
XBdin11 din11 din11_b vdd_bench 0 sg13g2_buf_1
XBdin12 din12 din12_b vdd_bench 0 sg13g2_buf_1
XBdin13 din13 din13_b vdd_bench 0 sg13g2_buf_1
XBdin14 din14 din14_b vdd_bench 0 sg13g2_buf_1
XBdin15 din15 din15_b vdd_bench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

XCORE clk_core ren wen a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core vdda 0 hilrow_core

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

XL0  doutl0  dout0  vdd_bench 0 sg13g2_inv_1
XC0  dout0  0 cparasitic c=20f
XL1  doutl1  dout1  vdd_bench 0 sg13g2_inv_1
XC1  dout1  0 cparasitic c=20f
XL2  doutl2  dout2  vdd_bench 0 sg13g2_inv_1
XC2  dout2  0 cparasitic c=20f
XL3  doutl3  dout3  vdd_bench 0 sg13g2_inv_1
XC3  dout3  0 cparasitic c=20f
XL4  doutl4  dout4  vdd_bench 0 sg13g2_inv_1
XC4  dout4  0 cparasitic c=20f
XL5  doutl5  dout5  vdd_bench 0 sg13g2_inv_1
XC5  dout5  0 cparasitic c=20f
XL6  doutl6  dout6  vdd_bench 0 sg13g2_inv_1
XC6  dout6  0 cparasitic c=20f
XL7  doutl7  dout7  vdd_bench 0 sg13g2_inv_1
XC7  dout7  0 cparasitic c=20f
XL8  doutl8  dout8  vdd_bench 0 sg13g2_inv_1
XC8  dout8  0 cparasitic c=20f
XL9  doutl9  dout9  vdd_bench 0 sg13g2_inv_1
XC9  dout9  0 cparasitic c=20f
XL10 doutl10 dout10 vdd_bench 0 sg13g2_inv_1
XC10 dout10 0 cparasitic c=20f
XL11 doutl11 dout11 vdd_bench 0 sg13g2_inv_1
XC11 dout11 0 cparasitic c=20f
XL12 doutl12 dout12 vdd_bench 0 sg13g2_inv_1
XC12 dout12 0 cparasitic c=20f
XL13 doutl13 dout13 vdd_bench 0 sg13g2_inv_1
XC13 dout13 0 cparasitic c=20f
XL14 doutl14 dout14 vdd_bench 0 sg13g2_inv_1
XC14 dout14 0 cparasitic c=20f
XL15 doutl15 dout15 vdd_bench 0 sg13g2_inv_1
XC15 dout15 0 cparasitic c=20f

adout [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+       dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+      [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+       dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_digital

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
* A 100 pA current tolerance lets Newton converge where the fall of D2
* pushes the floating stack node of the SAE gate below ground, and KLU
* factors fastest. A relative tolerance of 5e-4 keeps the step small
* enough at the read bitlines' precharge that Newton converges there; at
* 1e-3 the sf_cold run stopped on a tiny timestep 885 ns in, after more
* iterations than the tighter run took to 900 ns. The notes "Transient
* stops on a tiny timestep", "Macro bench slower than its CPU budget" and
* "Macro bench stops at sf_cold" give the runs.
.option abstol=1e-10 reltol=5e-4 klu
