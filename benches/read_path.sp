Hilrow read path, code sweep and reads at the locked code
* ============================================================================
* read_path.sp    Sense timing of one column at every delay code
* ============================================================================
* The timing block, the row decoder and one column are those of the core.
* The other 15 columns are present as their gate loads on RWL, WWL and the
* column controls. Word 1 of the column holds a 0 and every other word a 1,
* and word 8 can be made a cell with 4 sigma less read current.

.param post=0 lock=15 slow=1

* 66 mV on both read devices takes at least 4 sigma of read current off a
* stack at every corner, from the spread of the read stack copy below.
.param slow_shift=0.066

* codes of the sweep, from 0 up
* Code 10 ends the range of the least step, and mismatch runs stop sooner.
.param sweep_codes=11
.csparam sweep_codes={sweep_codes}

* reads that check the delay line's restore, left out of mismatch runs
.param restore_reads=1
.csparam restore_reads={restore_reads}
.param lock0={lock - 2*floor(lock/2)}
.param lock1={floor(lock/2) - 2*floor(lock/4)}
.param lock2={floor(lock/4) - 2*floor(lock/8)}
.param lock3={floor(lock/8)}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

Vcore  vdd       0 {vdd}
Varray vdda      0 {vdd}
Vbench vdd_bench 0 {vdd}
Vclk   clk_src   0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
XCKB   clk       clk_src vdd_bench 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Requests
* ----------------------------------------------------------------------------
* The sweep runs first. The locked run then repeats the transient with
* post = 1 and the code that calibration would lock.

.include benches/read_path_stimulus.inc

Bren  ren_s  0 v={post > 0.5 ? v(ren_locked)  : v(ren_sweep)}
Bwen  wen_s  0 v={post > 0.5 ? v(wen_locked)  : v(wen_sweep)}
Bdin  din_s  0 v={post > 0.5 ? v(din_locked)  : v(din_sweep)}
Ba0   a0_s   0 v={post > 0.5 ? v(a0_locked)   : v(a0_sweep)}
Ba1   a1_s   0 v={post > 0.5 ? v(a1_locked)   : v(a1_sweep)}
Ba2   a2_s   0 v={post > 0.5 ? v(a2_locked)   : v(a2_sweep)}
Ba3   a3_s   0 v={post > 0.5 ? v(a3_locked)   : v(a3_sweep)}
Bdly0 dly0_s 0 v={post > 0.5 ? v(dly0_locked) : v(dly0_sweep)}
Bdly1 dly1_s 0 v={post > 0.5 ? v(dly1_locked) : v(dly1_sweep)}
Bdly2 dly2_s 0 v={post > 0.5 ? v(dly2_locked) : v(dly2_sweep)}
Bdly3 dly3_s 0 v={post > 0.5 ? v(dly3_locked) : v(dly3_sweep)}

XBren  ren  ren_s  vdd_bench 0 sg13g2_buf_1
XBwen  wen  wen_s  vdd_bench 0 sg13g2_buf_1
XBdin  din  din_s  vdd_bench 0 sg13g2_buf_1
XBa0   a0   a0_s   vdd_bench 0 sg13g2_buf_1
XBa1   a1   a1_s   vdd_bench 0 sg13g2_buf_1
XBa2   a2   a2_s   vdd_bench 0 sg13g2_buf_1
XBa3   a3   a3_s   vdd_bench 0 sg13g2_buf_1
XBdly0 dly0 dly0_s vdd_bench 0 sg13g2_buf_1
XBdly1 dly1 dly1_s vdd_bench 0 sg13g2_buf_1
XBdly2 dly2 dly2_s vdd_bench 0 sg13g2_buf_1
XBdly3 dly3 dly3_s vdd_bench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Timing, decode and column
* ----------------------------------------------------------------------------

.include cells/hilrow_sense_timing.sp

.include cells/hilrow_column.sp

XTIM clk ren wen dly0 dly1 dly2 dly3
+ clkp lopen rd pch_b park wpch_b wde sae vdd 0 hilrow_sense_timing

XDEC a0 a1 a2 a3 rd wen clkp
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 hilrow_row_decoder

XCOL din dout
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pch_b park wpch_b wde sae vdd vdda 0 hilrow_column

XLD  doutl dout vdd_bench 0 sg13g2_inv_1
XCD  dout  0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Loads of the other 15 columns
* ----------------------------------------------------------------------------
* Each wordline carries the extracted wiring of 15 columns and the gates of
* 15 access or pass devices. The column controls carry the wiring of 15
* columns and 15 copies of the gates that they drive in a column. LOPEN
* carries the 26 input latches of the core, 2.3 fF each in the kit's
* Liberty.

.subckt read_path_wordline_load RWL WWL VSS
XWR  RWL VSS cparasitic c=28f
XWW  WWL VSS cparasitic c=42f
XAR  VSS RWL VSS VSS sg13_lv_nmos w=6.00u  l=0.13u ng=1
XAW  VSS WWL VSS VSS sg13_lv_nmos w=12.00u l=0.13u ng=1
.ends read_path_wordline_load

XWL0  rwl0  wwl0  0 read_path_wordline_load
XWL1  rwl1  wwl1  0 read_path_wordline_load
XWL2  rwl2  wwl2  0 read_path_wordline_load
XWL3  rwl3  wwl3  0 read_path_wordline_load
XWL4  rwl4  wwl4  0 read_path_wordline_load
XWL5  rwl5  wwl5  0 read_path_wordline_load
XWL6  rwl6  wwl6  0 read_path_wordline_load
XWL7  rwl7  wwl7  0 read_path_wordline_load
XWL8  rwl8  wwl8  0 read_path_wordline_load
XWL9  rwl9  wwl9  0 read_path_wordline_load
XWL10 rwl10 wwl10 0 read_path_wordline_load
XWL11 rwl11 wwl11 0 read_path_wordline_load
XWL12 rwl12 wwl12 0 read_path_wordline_load
XWL13 rwl13 wwl13 0 read_path_wordline_load
XWL14 rwl14 wwl14 0 read_path_wordline_load
XWL15 rwl15 wwl15 0 read_path_wordline_load

* SAE: clock inverter, both pass gates and both hold gates of each flip-flop
XWSA  sae    0 cparasitic c=53f
XNSA  0      sae    0   0   sg13_lv_nmos w=11.25u l=0.13u ng=1
XPSA  vdd    sae    vdd vdd sg13_lv_pmos w=15.75u l=0.13u ng=1

* precharge, park and write driver gates
XWPB  pch_b  0 cparasitic c=77f
XPPB  vdd    pch_b  vdd vdd sg13_lv_pmos w=9.00u  l=0.13u ng=1
XWPK  park   0 cparasitic c=48f
XNPK  0      park   0   0   sg13_lv_nmos w=2.25u  l=0.13u ng=1
XWWP  wpch_b 0 cparasitic c=60f
XPWP  vdd    wpch_b vdd vdd sg13_lv_pmos w=15.00u l=0.13u ng=1
XWWD  wde    0 cparasitic c=85f
XNWD  0      wde    0   0   sg13_lv_nmos w=30.00u l=0.13u ng=1
XWLO  lopen  0 cparasitic c=76f

* ----------------------------------------------------------------------------
* Cell states
* ----------------------------------------------------------------------------

.ic v(xcol.xc0.q)={vdd}  v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0      v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd}  v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd}  v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)={vdd}  v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd}  v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)={vdd}  v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd}  v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)={vdd}  v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd}  v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.xsl.m)={vdd}  v(xcol.xsl.s)={vdd}

* ----------------------------------------------------------------------------
* Read stack copy
* ----------------------------------------------------------------------------
* Its current at the operating point, over mismatch samples, gives the
* spread that the slow cell stands for.

Vstack vdd_stack 0 {vdd}
XSTA  vdd_stack vdd_stack stack_s 0 sg13_lv_nmos w=0.40u l=0.13u ng=1
XSTD  stack_s   vdd_stack 0       0 sg13_lv_nmos w=0.40u l=0.13u ng=1

* threshold shift of the slow cell's read stack, as a node for the control
Vslow slow_vt 0 {slow * slow_shift}

* At the sign-off default relative tolerance of 1e-3 two mismatch samples
* at ss_cold stopped on a tiny timestep at the bench's clock buffer, one
* in the sweep and one 3 ns into the locked run. The deck runs at 5e-4,
* as the macro does.
.option abstol=1e-10 reltol=5e-4 klu

.control
set num_threads=1
set xtrtol=7

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Code c reads word 0 (a 1) in cycle 2c and word 1 (a 0) in cycle 2c + 1.
* Times are taken from CLK at the core pin, and DOUT is read just before
* the next rise, so that a late code is judged by its capture alone.

save vdd clk sae dout xcol.sense rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 i(vstack) slow_vt
+ xtim.repl xtim.dlo xtim.sen xcol.xsl.m xcol.xsl.mb xtim.xdly.x
let sweep_end = 10e-9 + 40e-9 * sweep_codes
tran 0.1n $&sweep_end 0 0.5n
rusage traniter

* read current of the stack copy, and the slow cell's shift
let read_current_ua = -i(vstack)[0] * 1e6
echo "read_current_ua = $&read_current_ua"
let shift = v(slow_vt)[0]
set shift = "$&shift"
let half = v(vdd)[0] / 2
let wrong = vector(16) * 0 + 1
let sae_time = vector(16) * 0
let line_time = vector(16) * 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code < sweep_codes
    let wrong[$code] = 0
    foreach word 0 1
      let start = 9e-9 + 20e-9 * (2 * $code + $word)
      let sample = start + 20.5e-9
      meas tran clk_rise when v(clk)=$&half rise=1 td=$&start
      meas tran sae_rise when v(sae)=$&half rise=1 td=$&start
      meas tran level find v(dout) at=$&sample
      if $word = 0
        meas tran replica_rise when v(xtim.repl)=$&half rise=1 td=$&start
        let line_rise = 0
        meas tran line_rise when v(xtim.dlo)=$&half rise=1 td=$&start
        let sae_time[$code] = sae_rise - clk_rise
        let line_time[$code] = line_rise - replica_rise
        if line_rise < replica_rise
          let line_time[$code] = 20e-9
        end
        if level < half
          let wrong[$code] = wrong[$code] + 1
        end
      else
        if level > half
          let wrong[$code] = wrong[$code] + 1
        end
      end
    end
  end
end

* first code that reads both values right, as calibration finds it
let first = 16
foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  if wrong[$code] = 0
    let first = $code
  end
end

* least step over codes 2 to 10
let least_step = 1
foreach code 2 3 4 5 6 7 8 9
  if $code + 1 < sweep_codes
    let step = sae_time[$code + 1] - sae_time[$code]
    if step < least_step
      let least_step = step
    end
  end
end

* A lock beyond the sweep has no step, and its margin then reads negative.
let lock = first + 1
if lock > 15
  let lock = 15
end
let lock_step = 0
if lock < sweep_codes
  let lock_step = sae_time[lock] - sae_time[lock - 1]
end
let first_passing_code = first
let min_step_ns = least_step * 1e9
let sae_code0_ns = sae_time[0] * 1e9
echo "first_passing_code = $&first_passing_code"
echo "min_step_ns = $&min_step_ns"
echo "sae_code0_ns = $&sae_code0_ns"
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code < sweep_codes
    let sae_ns = sae_time[$code] * 1e9
    echo "sae_code{$code}_ns = $&sae_ns"
  end
end
* Timing for the model, from the first read of the sweep. The delay line's
* output is timed at every code, because SAE of a code that ends after the
* read phase never rises. The SAE gate's own delay is added to each. A
* delay line that does not end before the low phase restores it, at the
* slow end of the shmoo's range, is given one period, which no read phase
* reaches.
let start = 9e-9
meas tran clk_rise when v(clk)=$&half rise=1 td=$&start
meas tran clk_fall when v(clk)=$&half fall=1 td=$&start
meas tran wordline_rise when v(rwl0)=$&half rise=1 td=$&start
meas tran replica_rise when v(xtim.repl)=$&half rise=1 td=$&start
meas tran phase_end when v(xtim.sen)=$&half fall=1 td=$&clk_fall
let gate = sae_time[0] - (replica_rise - clk_rise) - line_time[0]
let wordline_ns = (wordline_rise - clk_rise) * 1e9
let replica_ns = (replica_rise - clk_rise) * 1e9
let read_end_ns = (phase_end - clk_fall) * 1e9
echo "wordline_ns = $&wordline_ns"
echo "replica_ns = $&replica_ns"
echo "read_end_ns = $&read_end_ns"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code < sweep_codes
    let delay_ns = (line_time[$code] + gate) * 1e9
    echo "delay_code{$code}_ns = $&delay_ns"
  end
end

set first = "$&first"
set lock = "$&lock"
set lock_step = "$&lock_step"
set half = "$&half"

* ----------------------------------------------------------------------------
* Reads at the locked code
* ----------------------------------------------------------------------------
* Cycle k reads word k, then word 1 is written with a 1 and read again.
* Word 8 takes the slow cell's threshold shift on both read devices. The
* capture margin is the least time from SENSE to the SAE rise over the
* reads of a 1. Word 1 is then written back to 0 and read, and word 0 is
* read at code 10 right after two writes (cycle 22), after ten idle cycles
* (34) and right after a read at code 15 (37). DOUT is 0 before each of
* these, so a delay line that starts a read partly discharged shows as a
* wrong bit. Code 10 ends close to the fall of CLK at ss_cold, so these
* reads are judged just before the next rise, by their capture alone.

alterparam post = 1
alterparam lock = $lock
reset
alter @n.xcol.xc8.xra.nsg13_lv_nmos[delvto] = $shift
alter @n.xcol.xc8.xrd.nsg13_lv_nmos[delvto] = $shift
let locked_end = 370e-9 + 400e-9 * restore_reads
tran 0.1n $&locked_end 0 0.5n
rusage traniter
let locked_errors = 0
let capture = 1
let capture_dout = 0
let sense_time = vector(16) * 0
let master_time = vector(16) * 0
let keeper_time = vector(16) * 0
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17
  let start = 9e-9 + 20e-9 * $cycle
  let sample = start + 10.5e-9
  meas tran level find v(dout) at=$&sample
  if $cycle = 1
    if level > $half
      let locked_errors = locked_errors + 1
    end
  else
    if level < $half
      let locked_errors = locked_errors + 1
    end
    let word = $cycle
    if $cycle = 17
      let word = 1
    end
    set word = "$&word"
    meas tran wordline_rise when v(rwl$word)=$half rise=1 td=$&start
    meas tran sense_rise when v(xcol.sense)=$half rise=1 td=$&start
    meas tran capture_rise when v(sae)=$half rise=1 td=$&start
    meas tran master_fall when v(xcol.xsl.m)=$half fall=1 td=$&start
    meas tran keeper_rise when v(xcol.xsl.mb)=$half rise=1 td=$&start
    let sense_time[$word] = sense_rise - wordline_rise
    let master_time[$word] = master_fall - wordline_rise
    let keeper_time[$word] = keeper_rise - wordline_rise
    if capture_rise - sense_rise < capture
      let capture = capture_rise - sense_rise
    end
  end

  * DOUT falls in the read of word 1 and rises in the next
  if $cycle > 0
    if $cycle < 3
      meas tran capture_rise when v(sae)=$half rise=1 td=$&start
      meas tran dout_cross when v(dout)=$half cross=1 td=$&capture_rise
      if dout_cross - capture_rise > capture_dout
        let capture_dout = dout_cross - capture_rise
      end
    end
  end
end

if restore_reads > 0

* word 1 back at 0
  foreach cycle 19 23 35
    let sample = 9e-9 + 20e-9 * $cycle + 10.5e-9
    meas tran level find v(dout) at=$&sample
    if level > $half
      let locked_errors = locked_errors + 1
    end
  end

  * reads at code 10 after writes, idle cycles and a read at code 15
  let restore_errors = 0
  let restore_level = 1
  foreach cycle 22 34 37
    let start = 9e-9 + 20e-9 * $cycle
    let sample = start + 20.5e-9
    meas tran level find v(dout) at=$&sample
    if level < $half
      let restore_errors = restore_errors + 1
    end
    meas tran clk_rise when v(clk)=$half rise=1 td=$&start
    meas tran line_level find v(xtim.xdly.x) at=$&clk_rise
    if line_level / v(vdd)[0] < restore_level
      let restore_level = line_level / v(vdd)[0]
    end
  end

end

* read access, CLK to DOUT, over the reads at the locked code that move DOUT
let read_access = 0
set access_cycles = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 )
if restore_reads > 0
  set access_cycles = ( $access_cycles 19 23 35 )
end
foreach cycle $access_cycles
  let start = 9e-9 + 20e-9 * $cycle
  let settled = start + 0.5e-9
  let sample = start + 10.5e-9
  meas tran before find v(dout) at=$&settled
  meas tran level find v(dout) at=$&sample
  if (before - $half) * (level - $half) < 0
    meas tran clk_rise when v(clk)=$half rise=1 td=$&start
    meas tran dout_cross when v(dout)=$half cross=1 td=$&clk_rise
    if dout_cross - clk_rise > read_access
      let read_access = dout_cross - clk_rise
    end
  end
end

* latest of the nominal cells, and the slow cell's extra time over its
* neighbours
let latest = 0
foreach word 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  if sense_time[$word] > latest
    let latest = sense_time[$word]
  end
end
if $shift = 0
  if sense_time[8] > latest
    let latest = sense_time[8]
  end
end
let neighbour = sense_time[7]
if sense_time[9] > neighbour
  let neighbour = sense_time[9]
end
let sense_time_ns = latest * 1e9
let capture_margin_ns = capture * 1e9
let slow_extra_ns = (sense_time[8] - neighbour) * 1e9
let zero_slack_margin_ns = $lock_step * 1e9 - slow_extra_ns
echo "locked_code = $lock"
echo "locked_errors = $&locked_errors"
echo "sense_time_ns = $&sense_time_ns"
echo "capture_margin_ns = $&capture_margin_ns"
echo "slow_extra_ns = $&slow_extra_ns"
echo "zero_slack_margin_ns = $&zero_slack_margin_ns"
let sense_slow_ns = sense_time[8] * 1e9
let master_latest = 0
let keeper_latest = 0
foreach word 0 2 3 4 5 6 7 9 10 11 12 13 14 15
  if master_time[$word] > master_latest
    let master_latest = master_time[$word]
  end
  if keeper_time[$word] > keeper_latest
    let keeper_latest = keeper_time[$word]
  end
end
let master_nominal_ns = master_latest * 1e9
let master_slow_ns = master_time[8] * 1e9
let keeper_nominal_ns = keeper_latest * 1e9
let keeper_slow_ns = keeper_time[8] * 1e9
echo "master_nominal_ns = $&master_nominal_ns"
echo "master_slow_ns = $&master_slow_ns"
echo "keeper_nominal_ns = $&keeper_nominal_ns"
echo "keeper_slow_ns = $&keeper_slow_ns"
let capture_dout_ns = capture_dout * 1e9
echo "sense_slow_ns = $&sense_slow_ns"
echo "capture_dout_ns = $&capture_dout_ns"
if restore_reads > 0
  echo "restore_errors = $&restore_errors"
  echo "restore_level = $&restore_level"
end
let read_access_ns = read_access * 1e9
echo "read_access_ns = $&read_access_ns"
.endc

.end
