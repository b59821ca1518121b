Hilrow cosim smoke test
* ============================================================================
* cosim_smoke.sp    Controller and driver in d_cosim, DOUT low
* ============================================================================

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------
* The controller's clock to output at the fast corner (0.13 ns) is the output
* delay of d_cosim, because dac_bridge has no delay of its own. The DAC ramp
* adds 10 ps to the 50% point.

.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+                            t_rise=20p t_fall=20p
.model cosim      d_cosim    simulation="build/hilrow_macro_cosim.so" delay=0.12n

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

Vclk clk 0 pulse(0 1.2 10n 0.1n 0.1n 9.9n 20n)
Vlow low 0 0

aclk  [clk] [clk_d] to_digital
adout [low low low low low low low low low low low low low low low low]
+     [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+      dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_digital

* ----------------------------------------------------------------------------
* Controller and driver
* ----------------------------------------------------------------------------
* Both vectors are listed from the most significant bit down.

acosim [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+       dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d clk_d]
+      [cal_fail_d cal_done_d done_d bad_d busy_d mark_d
+       dly3_d dly2_d dly1_d dly0_d
+       din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d
+       din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+       a3_d a2_d a1_d a0_d wen_d ren_d] cosim

aout [cal_fail_d cal_done_d done_d bad_d busy_d mark_d dly3_d dly2_d dly1_d dly0_d
+     din15_d din1_d din0_d a1_d a0_d wen_d ren_d]
+    [cal_fail cal_done done bad busy mark dly3 dly2 dly1 dly0
+     din15 din1 din0 a1 a0 wen ren] to_analog

.control
set num_threads=1
set norefvalue
save clk cal_fail cal_done done bad busy mark dly3 dly2 dly1 dly0 din15 din1 din0 a1 a0 wen ren
tran 20p 3010n 0 20p

* ----------------------------------------------------------------------------
* Bit order
* ----------------------------------------------------------------------------
* Each level is sampled 5 ns after a rising edge. Edge k is at 20k - 9.95 ns,
* the reset is released at edge 2 and calibration at DOUT = 0 fails.

define miss(level, want) ((level > 0.6) <> want)
let failures = 0

* edge 4, write of 0xAAAA to word 1
meas tran s find v(wen)  at=75n
let failures = failures + miss(s, 1)
meas tran s find v(ren)  at=75n
let failures = failures + miss(s, 0)
meas tran s find v(a0)   at=75n
let failures = failures + miss(s, 1)
meas tran s find v(a1)   at=75n
let failures = failures + miss(s, 0)
meas tran s find v(din0) at=75n
let failures = failures + miss(s, 0)
meas tran s find v(din1) at=75n
let failures = failures + miss(s, 1)
meas tran s find v(din15) at=75n
let failures = failures + miss(s, 1)

* edge 29, read of word 2 at code 5
meas tran s find v(ren)  at=575n
let failures = failures + miss(s, 1)
meas tran s find v(wen)  at=575n
let failures = failures + miss(s, 0)
meas tran s find v(a1)   at=575n
let failures = failures + miss(s, 1)
meas tran s find v(a0)   at=575n
let failures = failures + miss(s, 0)
meas tran s find v(dly0) at=575n
let failures = failures + miss(s, 1)
meas tran s find v(dly1) at=575n
let failures = failures + miss(s, 0)
meas tran s find v(dly2) at=575n
let failures = failures + miss(s, 1)
meas tran s find v(dly3) at=575n
let failures = failures + miss(s, 0)
meas tran s find v(cal_done) at=575n
let failures = failures + miss(s, 0)

* edge 75, first pattern read (R0) at code 15
meas tran s find v(ren)  at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(mark) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(busy) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(dly3) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(dly0) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(cal_done) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(cal_fail) at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(bad)  at=1495n
let failures = failures + miss(s, 1)
meas tran s find v(done) at=1495n
let failures = failures + miss(s, 0)

* edge 76, pattern write of 0xAAAA to word 2
meas tran s find v(wen)  at=1515n
let failures = failures + miss(s, 1)
meas tran s find v(mark) at=1515n
let failures = failures + miss(s, 0)
meas tran s find v(a1)   at=1515n
let failures = failures + miss(s, 1)
meas tran s find v(din1) at=1515n
let failures = failures + miss(s, 1)

* edge 137, idle between the pattern and the address pass
meas tran s find v(wen)  at=2735n
let failures = failures + miss(s, 0)
meas tran s find v(ren)  at=2735n
let failures = failures + miss(s, 0)

* edge 139, address pass write of 0x3333 to word 1
* Address pass requests move at the fall of CLK, so they are sampled 15 ns
* after the edge, and 5 ns after it the write of word 0 still stands.
meas tran s find v(a0)   at=2775n
let failures = failures + miss(s, 0)
meas tran s find v(wen)  at=2785n
let failures = failures + miss(s, 1)
meas tran s find v(busy) at=2785n
let failures = failures + miss(s, 0)
meas tran s find v(a0)   at=2785n
let failures = failures + miss(s, 1)
meas tran s find v(a1)   at=2785n
let failures = failures + miss(s, 0)
meas tran s find v(din1) at=2785n
let failures = failures + miss(s, 1)
meas tran s find v(din15) at=2785n
let failures = failures + miss(s, 0)

* edge 144, address pass read of word 1
meas tran s find v(ren)  at=2885n
let failures = failures + miss(s, 1)
meas tran s find v(mark) at=2885n
let failures = failures + miss(s, 0)
meas tran s find v(busy) at=2885n
let failures = failures + miss(s, 0)
meas tran s find v(a0)   at=2885n
let failures = failures + miss(s, 1)

* end of run, at edge 149
meas tran s find v(done) at=2955n
let failures = failures + miss(s, 0)
meas tran s find v(done) at=3005n
let failures = failures + miss(s, 1)
meas tran s find v(busy) at=3005n
let failures = failures + miss(s, 0)

* ----------------------------------------------------------------------------
* Clock to output
* ----------------------------------------------------------------------------

meas tran clock_to_output trig v(clk) val=0.6 rise=3 targ v(wen) val=0.6 rise=1
let clock_to_output_ns = clock_to_output * 1e9
echo "bit_order_failures = $&failures"
echo "clock_to_output_ns = $&clock_to_output_ns"
.endc

.end
