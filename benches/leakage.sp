Hilrow standby leakage, every cell with its read driver on
* ============================================================================
* leakage.sp    Cell and periphery standby leakage
* ============================================================================
* Every cell starts with Q high, which turns its read driver on, and the
* clock stays low with no request. The initial states are released after
* the operating point, so a cell that cannot hold its state is seen.

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

Vcore  vdd_core  0 {vdd}
Varray vdda      0 {vdd}
Vbench vdd_bench 0 {vdd}
Vlo    lo_s      0 0
XBLO   lo        lo_s vdd_bench 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.include cells/hilrow_column.sp
.include cells/hilrow_core.sp
.include benches/leakage_state.inc

XCORE lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_core vdda 0 hilrow_core

XL0  doutl0  dout0  vdd_bench 0 sg13g2_inv_1
XL1  doutl1  dout1  vdd_bench 0 sg13g2_inv_1
XL2  doutl2  dout2  vdd_bench 0 sg13g2_inv_1
XL3  doutl3  dout3  vdd_bench 0 sg13g2_inv_1
XL4  doutl4  dout4  vdd_bench 0 sg13g2_inv_1
XL5  doutl5  dout5  vdd_bench 0 sg13g2_inv_1
XL6  doutl6  dout6  vdd_bench 0 sg13g2_inv_1
XL7  doutl7  dout7  vdd_bench 0 sg13g2_inv_1
XL8  doutl8  dout8  vdd_bench 0 sg13g2_inv_1
XL9  doutl9  dout9  vdd_bench 0 sg13g2_inv_1
XL10 doutl10 dout10 vdd_bench 0 sg13g2_inv_1
XL11 doutl11 dout11 vdd_bench 0 sg13g2_inv_1
XL12 doutl12 dout12 vdd_bench 0 sg13g2_inv_1
XL13 doutl13 dout13 vdd_bench 0 sg13g2_inv_1
XL14 doutl14 dout14 vdd_bench 0 sg13g2_inv_1
XL15 doutl15 dout15 vdd_bench 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Standby
* ----------------------------------------------------------------------------
* The floating write bitlines drift for microseconds, so the currents are
* averaged over the last 0.5 us of a 3 us run. Their share of the cell
* current is drawn from VDD through the write drivers and is counted with
* the periphery.

.control
set num_threads=1
tran 1n 3u 0 50n
let least   = 0.8 * v(vdd_bench)[0]
let last    = length(time) - 1
meas tran i_array avg i(varray) from=2.5u to=3u
meas tran i_core  avg i(vcore)  from=2.5u to=3u
let cell_leakage_na      = -i_array / 256 * 1e9
let periphery_leakage_na = -i_core * 1e9

* state of every cell
let state_errors = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let apart = v(xcore.xcol{$c}.xc{$r}.q)[last] - v(xcore.xcol{$c}.xc{$r}.qb)[last]
    if apart < least
      let state_errors = state_errors + 1
    end
  end
end

* a cell in the wrong state voids the leakage figure
echo "leakage_state_errors = $&state_errors"
echo "periphery_leakage_na = $&periphery_leakage_na"
if state_errors = 0
  echo "cell_leakage_na = $&cell_leakage_na"
end
.endc

.end
