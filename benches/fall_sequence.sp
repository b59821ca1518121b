Hilrow fall sequence, write then neighbour write then two reads
* ============================================================================
* fall_sequence.sp    Order of the fall of CLK in the core
* ============================================================================
* Word 0 takes 0x5555 and word 1 takes 0xAAAA, then word 0 is read twice at
* code 10, the highest that calibration locks, where SAE ends latest in use.
* At ss_cold SAE rises 8.6 ns after CLK at code 10, and each code adds about
* 0.63 ns, so codes 13 to 15 would end past the high phase. Inputs change
* 1 ns after each rising edge.

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

Vcore  vdd_core  0 {vdd}
Varray vdda      0 {vdd}
Vbench vdd_bench 0 {vdd}
Vclk   clk_src   0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
XCKB   clk       clk_src vdd_bench 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Requests
* ----------------------------------------------------------------------------

Vren ren_s 0 pwl(0 0 31n 0 31.1n {vdd} 71n {vdd} 71.1n 0)
Vwen wen_s 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
Va0  a0_s  0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
Vlo  lo_s  0 0
Vhi  hi_s  0 {vdd}
Vev  even_s 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
Vod  odd_s  0 pwl(0 0 11n 0 11.1n {vdd})

XBRE ren ren_s vdd_bench 0 sg13g2_buf_1
XBWE wen wen_s vdd_bench 0 sg13g2_buf_1
XBA0 a0  a0_s  vdd_bench 0 sg13g2_buf_1
XBLO lo  lo_s  vdd_bench 0 sg13g2_buf_1
XBHI hi  hi_s  vdd_bench 0 sg13g2_buf_1
XBEV even even_s vdd_bench 0 sg13g2_buf_4
XBOD odd  odd_s  vdd_bench 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.include cells/hilrow_sense_timing.sp
.include cells/hilrow_column.sp
.include cells/hilrow_core.sp
.include benches/random_state.inc

XCORE clk ren wen a0 lo lo lo
+ even odd even odd even odd even odd even odd even odd even odd even odd
+ lo hi lo hi
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core vdda 0 hilrow_core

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

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
* The write of word 0 ends at the fall at 20 ns and the first read at the
* fall at 60 ns, each followed by an access of its own kind, so that the
* precharge measured is the one that the next access needs. Every step
* must be positive, and the least is printed.

.control
set num_threads=1
save clk vdd_bench xcore.wwl0 xcore.wde xcore.lopen xcore.wpch_b xcore.rwl0 xcore.xtim.rwlr
+ xcore.xtim.sen_n xcore.sae xcore.pch_b
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.1n 75n
let half = v(vdd_bench)[0] / 2

meas tran t_wwl   when v(xcore.wwl0)=$&half   fall=1 td=19n
meas tran t_wde   when v(xcore.wde)=$&half    fall=1 td=19n
meas tran t_wopen when v(xcore.lopen)=$&half  rise=1 td=20n
meas tran t_wpch  when v(xcore.wpch_b)=$&half fall=1 td=20n
meas tran t_rwl   when v(xcore.rwl0)=$&half   fall=1 td=59n
meas tran t_rwlr  when v(xcore.xtim.rwlr)=$&half   fall=1 td=59n
meas tran t_gate  when v(xcore.xtim.sen_n)=$&half  rise=1 td=59n
meas tran t_ropen when v(xcore.lopen)=$&half  rise=1 td=60n
meas tran t_pch   when v(xcore.pch_b)=$&half  fall=1 td=60n

let step_wde   = (t_wde - t_wwl) * 1e9
let step_wopen = (t_wopen - t_wde) * 1e9
let step_wpch  = (t_wpch - t_wde) * 1e9
let t_rlast    = t_rwl
if t_rwlr > t_rlast
  let t_rlast = t_rwlr
end
let step_gate  = (t_gate - t_rlast) * 1e9
let step_ropen = (t_ropen - t_gate) * 1e9
let step_pch   = (t_pch - t_gate) * 1e9
let steps = vector(6)
let steps[0] = step_wde
let steps[1] = step_wopen
let steps[2] = step_wpch
let steps[3] = step_gate
let steps[4] = step_ropen
let steps[5] = step_pch
let fall_step_min_ns = vecmin(steps)

* read of word 0, 0x5555
* The comparisons are written gt and ne, because > in a let line is taken
* as a redirection of its output to a file.
let errors = 0
meas tran b0 find v(dout0) at=69n
let errors = errors + ((b0 gt half) ne 1)
meas tran b1 find v(dout1) at=69n
let errors = errors + ((b1 gt half) ne 0)
meas tran b2 find v(dout2) at=69n
let errors = errors + ((b2 gt half) ne 1)
meas tran b3 find v(dout3) at=69n
let errors = errors + ((b3 gt half) ne 0)
meas tran b4 find v(dout4) at=69n
let errors = errors + ((b4 gt half) ne 1)
meas tran b5 find v(dout5) at=69n
let errors = errors + ((b5 gt half) ne 0)
meas tran b6 find v(dout6) at=69n
let errors = errors + ((b6 gt half) ne 1)
meas tran b7 find v(dout7) at=69n
let errors = errors + ((b7 gt half) ne 0)
meas tran b8 find v(dout8) at=69n
let errors = errors + ((b8 gt half) ne 1)
meas tran b9 find v(dout9) at=69n
let errors = errors + ((b9 gt half) ne 0)
meas tran b10 find v(dout10) at=69n
let errors = errors + ((b10 gt half) ne 1)
meas tran b11 find v(dout11) at=69n
let errors = errors + ((b11 gt half) ne 0)
meas tran b12 find v(dout12) at=69n
let errors = errors + ((b12 gt half) ne 1)
meas tran b13 find v(dout13) at=69n
let errors = errors + ((b13 gt half) ne 0)
meas tran b14 find v(dout14) at=69n
let errors = errors + ((b14 gt half) ne 1)
meas tran b15 find v(dout15) at=69n
let errors = errors + ((b15 gt half) ne 0)
let sae_open = v(xcore.sae)[length(v(xcore.sae)) - 1]

echo "fall_step_wde_ns = $&step_wde"
echo "fall_step_write_open_ns = $&step_wopen"
echo "fall_step_write_precharge_ns = $&step_wpch"
echo "fall_step_sae_gate_ns = $&step_gate"
echo "fall_step_read_open_ns = $&step_ropen"
echo "fall_step_read_precharge_ns = $&step_pch"
echo "fall_step_min_ns = $&fall_step_min_ns"
echo "fall_read_errors = $&errors"
.endc

.end
