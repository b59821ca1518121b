Hilrow input path, latch hold and late request at the core pin
* ============================================================================
* input_path.sp    Hold and fall timing of the core's input latches
* ============================================================================
* Two request bits pass, as in the core, through a delay cell into a latch
* that opens after the fall sequence and shuts at the CLK rise. One bit
* rises and the other falls, and every time is taken at the core pins
* (clk, rq_rise, rq_fall).

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* CLK rises at 10 and 30 ns and falls at 20 ns. Every run stops short of
* the fall at 40 ns, where ngspice can stall on the closing source edge.

Vcore  vdd_core  0 {vdd}
Vbench vdd_bench 0 {vdd}
Vlo    lo        0 0
Vclk   clk_src   0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
XCKB   clk       clk_src vdd_bench 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Requests
* ----------------------------------------------------------------------------
* Both sources switch at t_edge, which the measurements below move. A kit
* buffer gives each pin a real source impedance.

.param t_edge = 20n

Vrise rise_src 0 pwl(0 0 {t_edge} 0 {t_edge + 0.1n} {vdd})
Vfall fall_src 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + 0.1n} 0)
XBRI  rq_rise rise_src vdd_bench 0 sg13g2_buf_1
XBFA  rq_fall fall_src vdd_bench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Input latches
* ----------------------------------------------------------------------------
* The core has 26 latches on LOPEN, so 24 more, as one instance with a
* multiplier, load it beside the two that are measured. The multiplier
* reaches the kit cell's devices, since 24 separate instances gave the same
* figures within 0.3 ps at 3.7 times the CPU time.

XHRI rq_rise_h rq_rise   vdd_core 0 sg13g2_dlygate4sd3_1
XHFA rq_fall_h rq_fall   vdd_core 0 sg13g2_dlygate4sd3_1
XLRI q_rise    rq_rise_h lopen vdd_core 0 sg13g2_dlhq_1
XLFA q_fall    rq_fall_h lopen vdd_core 0 sg13g2_dlhq_1
XQRI qb_rise   q_rise    vdd_core 0 sg13g2_inv_1
XQFA qb_fall   q_fall    vdd_core 0 sg13g2_inv_1

XLOAD qload lo lopen vdd_core 0 sg13g2_dlhq_1 m=24

* ----------------------------------------------------------------------------
* Fall sequence and latch control
* ----------------------------------------------------------------------------
* The timing block idles at code 0 with both requests low, and the row
* decoder's two gates on CLKP load it as in the core.

.include cells/hilrow_sense_timing.sp

XTIM clk lo lo lo lo lo lo
+ clkp lopen rd pch_b park wpch_b wde sae vdd_core 0 hilrow_sense_timing

XRPH rph lo clkp vdd_core 0 sg13g2_and2_2
XWPH wph lo clkp vdd_core 0 sg13g2_and2_2

* ----------------------------------------------------------------------------
* Starting state
* ----------------------------------------------------------------------------
* Every latch starts as its input holds it while LOPEN is high, and the
* delay line as it idles, restored with every unit held at VDD. Matched
* latches otherwise start at their metastable point. The nodes inside the
* delay line's stacks are left to the operating point.

.ic v(xlri.qint)=0     v(xlri.qint_b)={vdd}
.ic v(xlfa.qint)={vdd} v(xlfa.qint_b)=0
.ic v(xload.qint)=0    v(xload.qint_b)={vdd}
.ic v(xtim.rwlr)=0 v(xtim.xrep.rblr)=0 v(xtim.repl)={vdd}
.ic v(xtim.xdly.x)={vdd} v(xtim.dlo)=0
.ic v(xtim.xdly.t1)={vdd} v(xtim.xdly.t2)={vdd} v(xtim.xdly.t4)={vdd} v(xtim.xdly.t8)={vdd}
.ic v(xtim.xdly.dlyb0)={vdd} v(xtim.xdly.dlyb1)={vdd} v(xtim.xdly.dlyb2)={vdd} v(xtim.xdly.dlyb3)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save clk rq_rise rq_fall q_rise q_fall lopen vdd_bench

* step cap of 2^-37 s (7.28 ps)
* A binary step adds to the time without rounding. Steps of 10 ps reached
* the stop time 1.8e-21 s early, and the forced last step of that length
* failed on a tiny timestep (note "Input-path bench stops at its stop time").
set step_cap = 7.275957614183426e-12

* Every tran opens a new plot, so values kept from one run to the next are
* held in string variables.

* late request, at the pins exactly at the CLK fall
* The first run finds how far the pins trail their sources, and the
* second moves the source edges so that the pins cross at the fall.
tran 0.01n 39.8n 0 $step_cap
let half = v(vdd_bench)[0] / 2
set half = "$&half"
meas tran t_fall when v(clk)=$half fall=1 td=15n
meas tran t_pin  when v(rq_rise)=$half rise=1 td=15n
let edge = 20e-9 + t_fall - t_pin
set edge = "$&edge"
alterparam t_edge = $edge
reset
tran 0.01n 39.8n 0 $step_cap
meas tran t_fall     when v(clk)=$half fall=1 td=15n
meas tran t_pin_rise when v(rq_rise)=$half rise=1 td=15n
meas tran t_pin_fall when v(rq_fall)=$half fall=1 td=15n
meas tran t_open     when v(lopen)=$half rise=1 td=15n
meas tran t_q_rise   when v(q_rise)=$half rise=1 td=15n
meas tran t_q_fall   when v(q_fall)=$half fall=1 td=15n
let t_pin = t_pin_rise
if t_pin_fall > t_pin
  let t_pin = t_pin_fall
end
let t_q = t_q_rise
if t_q_fall > t_q
  let t_q = t_q_fall
end
let late_arrival_ns = (t_pin - t_fall) * 1e9
let latch_open_ns   = (t_open - t_fall) * 1e9
let late_follow_ns  = (t_q - t_fall) * 1e9
set late_arrival_ns = "$&late_arrival_ns"
set latch_open_ns   = "$&latch_open_ns"
set late_follow_ns  = "$&late_follow_ns"

* hold search
* A change passes when neither latch output crosses half supply between the
* CLK fall at 20 ns and the end of the run. The earlier bound must reach the
* latch and the later must not, else the range is wrong and the run stops.
* The later of the two pins is taken, so the figure errs late.
set early = -3e-9
set late  = 2e-9
set hold_pin = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  set trial = $early
  if $step = 1
    set trial = $late
  end
  if $step > 1
    let trial = ($early + $late) / 2
    set trial = "$&trial"
  end
  let edge = 30e-9 + $trial
  set edge = "$&edge"
  alterparam t_edge = $edge
  reset
  tran 0.01n 39.8n 0 $step_cap
  meas tran t_rise     when v(clk)=$half rise=1 td=25n
  meas tran t_pin_rise when v(rq_rise)=$half rise=1 td=25n
  meas tran t_pin_fall when v(rq_fall)=$half fall=1 td=25n
  meas tran rise_high  max v(q_rise) from=21n to=39.5n
  meas tran fall_low   min v(q_fall) from=21n to=39.5n
  let t_pin = t_pin_rise
  if t_pin_fall > t_pin
    let t_pin = t_pin_fall
  end
  let reached = (rise_high gt $half) + (fall_low lt $half)
  if $step = 0
    if reached = 0
      echo "input_path: a change 3 ns ahead of the rise does not reach the latch"
      quit 1
    end
  end
  if $step = 1
    if reached > 0
      echo "input_path: a change 2 ns after the rise still reaches the latch"
      quit 1
    end
    let hold_pin = t_pin - t_rise
    set hold_pin = "$&hold_pin"
  end
  if $step > 1
    if reached > 0
      set early = $trial
    else
      set late = $trial
      let hold_pin = t_pin - t_rise
      set hold_pin = "$&hold_pin"
    end
  end
end
let hold_ns = $hold_pin * 1e9

echo "hold_ns = $&hold_ns"
echo "late_arrival_ns = $late_arrival_ns"
echo "latch_open_ns = $latch_open_ns"
echo "late_follow_ns = $late_follow_ns"
.endc
.end
