Hilrow standby leakage, all ones and checkerboard
* ============================================================================
* leakage.sp    Cell and periphery standby leakage
* ============================================================================
* The clock stays low with no request. The cells start from set states,
* which are released after the operating point, so a cell that cannot hold
* its state is seen. The standby transient runs twice, once with all ones,
* which turns every read driver on, and once with the checkerboard.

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

.include cells/hilrow_sense_timing.sp
.include cells/hilrow_column.sp
.include cells/hilrow_core.sp
.include benches/leakage_state.inc

.param checkerboard = 0

* standby run, shortened only by the state test, which needs no settled
* current
.param standby = 3u
.csparam standby = {standby}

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
* averaged over the last 0.5 us of a 3 us run.
*
* The cells' share of the bitline current is taken from the bitline
* terminals of their write pass devices and read access device, so the wire
* loads and the shunt conductance of the bitlines stay out of it. That
* current is drawn from VDD through the periphery, and is taken off the
* periphery's figure.
*
* The PSP instance reports ide and ise in its own frame, which swaps drain
* and source when the drain is the lower terminal (sdint = -1). The bitline
* current is therefore ide in forward operation and ise in reverse.

.control
set num_threads=1
let stop = standby
let window = stop - 0.5e-6

* write pass and read access devices of the 16 cells, by their path in the
* column, filled in by benches/run_deck.tcl from the netlist that is run
set bitline_devices = ( BITLINE_DEVICES )

let cell_na      = vector(2)
let bitline_na   = vector(2)
let periphery_na = vector(2)
let errors       = vector(2)

foreach state 0 1
  alterparam checkerboard = $state
  reset

  * probes
  save v(vdd_bench) i(varray) i(vcore)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xcore.xcol{$c}.xc{$r}.q) v(xcore.xcol{$c}.xc{$r}.qb)
    end
    foreach device $bitline_devices
      save @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[ide]
      save @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[ise]
      save @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[sdint]
    end
  end

  tran 1n $&stop 0 50n
  let least = 0.8 * v(vdd_bench)[0]
  let last  = length(time) - 1

  * current into the cells from the bitlines
  let bitline = 0 * time
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach device $bitline_devices
      let forward = @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[sdint]
      let into_drain = @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[ide]
      let into_source = @n.xcore.xcol{$c}.{$device}.nsg13_lv_nmos[ise]
      let bitline = bitline + (1 + forward) / 2 * into_drain + (1 - forward) / 2 * into_source
    end
  end

  meas tran i_array   avg i(varray) from=$&window to=$&stop
  meas tran i_core    avg i(vcore)  from=$&window to=$&stop
  meas tran i_bitline avg bitline   from=$&window to=$&stop
  let const.bitline_na[$state]   = i_bitline / 256 * 1e9
  let const.cell_na[$state]      = (i_bitline - i_array) / 256 * 1e9
  let const.periphery_na[$state] = (-i_core - i_bitline) * 1e9

  * state of every cell
  * Q is low in the checkerboard where row + column is even.
  let count = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let sense = 1 - 2 * $state * (1 - ($c + $r) % 2)
      let apart = sense * (v(xcore.xcol{$c}.xc{$r}.q)[last] - v(xcore.xcol{$c}.xc{$r}.qb)[last])
      if apart < least
        let count = count + 1
      end
    end
  end
  let const.errors[$state] = count
end

* worse of the two data states
setplot const
let leakage_state_errors             = errors[0] + errors[1]
let state_errors_ones                = errors[0]
let state_errors_checkerboard        = errors[1]
let cell_leakage_ones_na             = cell_na[0]
let cell_leakage_checkerboard_na     = cell_na[1]
let bitline_share_ones_na            = bitline_na[0]
let bitline_share_checkerboard_na    = bitline_na[1]
let periphery_leakage_ones_na        = periphery_na[0]
let periphery_leakage_checkerboard_na = periphery_na[1]
let cell_leakage_na      = vecmax(cell_na)
let periphery_leakage_na = vecmax(periphery_na)

* a cell in the wrong state voids the leakage figures
echo "state_errors_ones = $&state_errors_ones"
echo "state_errors_checkerboard = $&state_errors_checkerboard"
echo "leakage_state_errors = $&leakage_state_errors"
echo "bitline_share_ones_na = $&bitline_share_ones_na"
echo "bitline_share_checkerboard_na = $&bitline_share_checkerboard_na"
echo "periphery_leakage_ones_na = $&periphery_leakage_ones_na"
echo "periphery_leakage_checkerboard_na = $&periphery_leakage_checkerboard_na"
echo "periphery_leakage_na = $&periphery_leakage_na"
if leakage_state_errors = 0
  echo "cell_leakage_ones_na = $&cell_leakage_ones_na"
  echo "cell_leakage_checkerboard_na = $&cell_leakage_checkerboard_na"
  echo "cell_leakage_na = $&cell_leakage_na"
end
.endc

.end
