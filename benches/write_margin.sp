* Hilrow bitcell wordline write margin
* ============================================================================
* write_margin.sp    Wordline write margin of one cell
* ============================================================================
* The margin is VDD less the WWL level at which the cell flips, the worse of
* writing 0 and writing 1. A cell that never flips gives 0.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* WWL ramps slowly enough that the cell follows its own stable state until
* that state vanishes. At 2 us the flip lags the static trip point by about
* 1 mV. Both writes run on the one instance, so they share a mismatch draw.
.param ramp   = 2u
.param dwell  = 5n
.param edge   = 1n
.param start0 = 2n
.param end0   = {start0 + ramp}
.param swap   = {end0 + dwell + 2*edge}
.param start1 = {swap + 2*edge + dwell}
.param end1   = {start1 + ramp}
.param stop   = {end1 + dwell + edge}

.csparam write0_start = {start0}
.csparam write0_end   = {end0 + dwell}
.csparam write1_start = {start1}
.csparam write1_end   = {end1 + dwell}
.csparam stop_time    = {stop}

* ----------------------------------------------------------------------------
* Cell and sources
* ----------------------------------------------------------------------------
Xcell   wbl  wblb wwl rwl rbl vdda 0 hilrow_bitcell
Vvdda   vdda 0    {vdd}
Vrwl    rwl  0    0
Vrbl    rbl  0    0

* write 0, then write 1
Vwwl    wwl  0    PWL(0 0  {start0} 0  {end0} {vdd}  {end0+dwell} {vdd}
+                   {end0+dwell+edge} 0  {start1} 0  {end1} {vdd}  {stop} {vdd})
Vwbl    wbl  0    PWL(0 0      {swap} 0      {swap+edge} {vdd})
Vwblb   wblb 0    PWL(0 {vdd}  {swap} {vdd}  {swap+edge} 0)

* Q starts high
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Samples stopped on a tiny timestep at the flip at the default relative
* tolerance, and one at ss_cold and 0.8 V still did at 1e-4 until the
* current tolerance was set to 100 pA (see the timestep note).
.option reltol=1e-4 abstol=1e-10

.control
set num_threads=1

* A 10 ns step moves the trip level by under 1 mV against a 2 ns step.
tran 10n $&stop_time
let vsupply = v(vdda)[0]
let split = v(xcell.q) - v(xcell.qb)

* write 0
meas tran split_before0 find split at=$&write0_start
meas tran split_after0  find split at=$&write0_end
let write0_margin_mv = 0
if split_before0 > 0 & split_after0 < 0
  meas tran flip0 when split=0 fall=1 from=$&write0_start
  meas tran wwl_flip0 find v(wwl) at=flip0
  let write0_margin_mv = 1000 * (vsupply - wwl_flip0)
else
  echo "write_margin: the cell did not take a 0"
end

* write 1
meas tran split_before1 find split at=$&write1_start
meas tran split_after1  find split at=$&write1_end
let write1_margin_mv = 0
if split_before1 < 0 & split_after1 > 0
  meas tran flip1 when split=0 rise=1 from=$&write1_start
  meas tran wwl_flip1 find v(wwl) at=flip1
  let write1_margin_mv = 1000 * (vsupply - wwl_flip1)
else
  echo "write_margin: the cell did not take a 1"
end

* worse of the two
let write_margin_mv = write0_margin_mv
if write1_margin_mv < write0_margin_mv
  let write_margin_mv = write1_margin_mv
end
print write0_margin_mv write1_margin_mv
print write_margin_mv
.endc
.end
