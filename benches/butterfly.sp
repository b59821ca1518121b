* Hilrow bitcell hold margin
* ============================================================================
* butterfly.sp    Hold margin of one cell, wordlines low
* ============================================================================
* The margin is the side of the largest square in the smaller lobe of the
* butterfly plot (E. Seevinck, F. List, J. Lohstroh, "Static-noise margin
* analysis of MOS SRAM cells", IEEE JSSC, 1987). Both transfer curves come
* from the one instance below, so that each device keeps its own mismatch
* draw. The loop is broken on one side at a time by forcing that stored node.

* ----------------------------------------------------------------------------
* Cell and supplies
* ----------------------------------------------------------------------------
* Write bitlines sit at VDD as after a write precharge, the worst case for
* hold because the off pass device then pulls the low node up.
Xcell   wbl  wblb wwl rwl rbl vdda 0 hilrow_bitcell
Vvdda   vdda 0    {vdd}
Vwbl    wbl  0    {vdd}
Vwblb   wblb 0    {vdd}
Vwwl    wwl  0    0
Vrwl    rwl  0    0
Vrbl    rbl  0    0

* ----------------------------------------------------------------------------
* Loop breakers in rotated coordinates
* ----------------------------------------------------------------------------
* The swept source sets u = (Q - QB) / VDD. The forced node follows the
* other node plus u, so each curve is read against the same u axis and no
* interpolation is needed. A forcing resistor is switched between 1 ohm and
* 1 Tohm with alter, which keeps the parsed circuit and so the mismatch draw.
Vu      u    0    0
Bq      forceq  0 V = {vdd}*v(u) + v(xcell.qb)
Bqb     forceqb 0 V = v(xcell.q) - {vdd}*v(u)
Rq      forceq  xcell.q  1
Rqb     forceqb xcell.qb 1e12

.control
set num_threads=1

* curve of the QB inverter, Q forced
dc vu -1 1 0.01
let sum_q_forced = v(xcell.q) + v(xcell.qb)

* curve of the Q inverter, QB forced
alter rq   resistance = 1e12
alter rqb  resistance = 1
dc vu -1 1 0.01
let sum_qb_forced = v(xcell.q) + v(xcell.qb)

* square side in each lobe
* The diagonal of a square between the curves is the difference of Q + QB
* at equal u, and the side is half of that. A cell with one lobe gives
* about zero.
if length(dc1.sum_q_forced) = 201 & length(sum_qb_forced) = 201
  let gap = dc1.sum_q_forced - dc2.sum_qb_forced
  let lobe_high = vecmax(gap) / 2
  let lobe_low  = vecmax(-gap) / 2
  let hold_margin_mv = 1000 * lobe_high
  if lobe_low < lobe_high
    let hold_margin_mv = 1000 * lobe_low
  end
  print hold_margin_mv
else
  echo "butterfly: a sweep ended early, no margin printed"
end
.endc
.end
