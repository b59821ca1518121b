Hilrow column bench, writes and reads of words 0 and 15
* ============================================================================
* column.sp    One column written and read through its periphery
* ============================================================================
* The controls follow the phases of hilrow_sense_timing at 50 MHz, and
* reach the column through kit buffers. The cells start opposite to their
* first write, and DOUT opposite to the first read, so every write flips
* its cell and every read moves DOUT.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vcore  vdd       0 {vdd}
Varray vdda      0 {vdd}
Vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Controls and wordlines
* ----------------------------------------------------------------------------
* Access k starts at the rise of CLK, t = 10 + 20k ns, and lasts its high
* phase. Requests reach the column 2 ns after the fall of CLK, when the input
* latches open, and precharge runs from then to the rise. DIN changes then
* too, and PARK falls with the request of a read and rises with the next
* request that is not a read. As in the fall sequence, the wordlines fall
* 0.3 ns after the fall of CLK, WDE 1 ns after and SAE 1.5 ns after.
*
*   access  start  operation
*   0       10n    write 0 to word 0
*   1       30n    write 1 to word 15
*   2       50n    read word 0
*   3       70n    read word 15
*   4       90n    write 1 to word 0
*   5       110n   write 0 to word 15
*   6       130n   read word 15
*   7       150n   read word 0

Vdin    din_s    0 pwl(0 0 22n 0 22.1n {vdd} 102n {vdd} 102.1n 0)

Vwpch_b wpch_b_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd}
+                      22n {vdd} 22.1n 0 30n 0 30.1n {vdd}
+                      82n {vdd} 82.1n 0 90n 0 90.1n {vdd}
+                      102n {vdd} 102.1n 0 110n 0 110.1n {vdd})
Vwde    wde_s    0 pwl(0 0 10.3n 0 10.4n {vdd} 21n {vdd} 21.1n 0
+                      30.3n 0 30.4n {vdd} 41n {vdd} 41.1n 0
+                      90.3n 0 90.4n {vdd} 101n {vdd} 101.1n 0
+                      110.3n 0 110.4n {vdd} 121n {vdd} 121.1n 0)

Vpch_b  pch_b_s  0 pwl(0 {vdd} 42.1n {vdd} 42.2n 0 50n 0 50.1n {vdd}
+                      62.1n {vdd} 62.2n 0 70n 0 70.1n {vdd}
+                      122.1n {vdd} 122.2n 0 130n 0 130.1n {vdd}
+                      142.1n {vdd} 142.2n 0 150n 0 150.1n {vdd})
Vpark   park_s   0 pwl(0 {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd}
+                      122n {vdd} 122.1n 0 162n 0 162.1n {vdd})
Vsae    sae_s    0 pwl(0 0 {50n + sae_delay} 0 {50.1n + sae_delay} {vdd}
+                      61.5n {vdd} 61.6n 0
+                      {70n + sae_delay} 0 {70.1n + sae_delay} {vdd}
+                      81.5n {vdd} 81.6n 0
+                      {130n + sae_delay} 0 {130.1n + sae_delay} {vdd}
+                      141.5n {vdd} 141.6n 0
+                      {150n + sae_delay} 0 {150.1n + sae_delay} {vdd}
+                      161.5n {vdd} 161.6n 0)

Vwwl0   wwl0_s   0 pwl(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0
+                      90.3n 0 90.4n {vdd} 100.3n {vdd} 100.4n 0)
Vwwl15  wwl15_s  0 pwl(0 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0
+                      110.3n 0 110.4n {vdd} 120.3n {vdd} 120.4n 0)
Vrwl0   rwl0_s   0 pwl(0 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0
+                      150.3n 0 150.4n {vdd} 160.3n {vdd} 160.4n 0)
Vrwl15  rwl15_s  0 pwl(0 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0
+                      130.3n 0 130.4n {vdd} 140.3n {vdd} 140.4n 0)

* SAE rises this long after the start of a read, inside the read phase at
* every corner
.param sae_delay=4n

XBdin    din    din_s    vdd_bench 0 sg13g2_buf_1
XBwpch_b wpch_b wpch_b_s vdd_bench 0 sg13g2_buf_2
XBwde    wde    wde_s    vdd_bench 0 sg13g2_buf_2
XBpch_b  pch_b  pch_b_s  vdd_bench 0 sg13g2_buf_2
XBpark   park   park_s   vdd_bench 0 sg13g2_buf_2
XBsae    sae    sae_s    vdd_bench 0 sg13g2_buf_2
XBwwl0   wwl0   wwl0_s   vdd_bench 0 sg13g2_buf_2
XBwwl15  wwl15  wwl15_s  vdd_bench 0 sg13g2_buf_2
XBrwl0   rwl0   rwl0_s   vdd_bench 0 sg13g2_buf_2
XBrwl15  rwl15  rwl15_s  vdd_bench 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
* Words 1 to 14 keep both wordlines at VSS.

XCOL din dout
+ wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ pch_b park wpch_b wde sae vdd vdda 0 hilrow_column

XLD  doutl dout vdd_bench 0 sg13g2_inv_1
XCD  dout  0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Cell states
* ----------------------------------------------------------------------------
* Words 1 to 14 hold a 1, so that their read stacks leak most from a
* precharged RBL in the reads of a 0.

.ic v(xcol.xc0.q)={vdd}    v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)={vdd}    v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)={vdd}    v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd}    v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)={vdd}    v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd}    v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)={vdd}    v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd}    v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)={vdd}    v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd}    v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd}   v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)={vdd}   v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd}   v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd}   v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd}   v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)=0       v(xcol.xc15.qb)={vdd}
.ic v(xcol.xsl.m)=0        v(xcol.xsl.s)=0

.option abstol=1e-10 klu

.control
set num_threads=1
save vdd din dout sae rwl0 rwl15 xcol.sense
tran 0.1n 172n 0 0.5n
rusage traniter

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------
* DOUT is read just before the next access. SENSE rises only in a read of a
* 1, so the reads of a 1 give the RWL-to-SENSE times.

compose accesses values 2 3 6 7
compose words    values 0 15 15 0
compose expected values 0 1 0 1
let half = v(vdd)[0] / 2
let read_errors = 0
let worst_sense = 0
let read = 0
while read < 4
  let start = 10e-9 + 20e-9 * accesses[read]
  let sample = start + 19.5e-9
  meas tran level find v(dout) at=$&sample
  if expected[read] > 0.5
    if level < half
      let read_errors = read_errors + 1
    end
    let word = words[read]
    set word = "$&word"
    meas tran wordline_rise when v(rwl$word)=$&half rise=1 td=$&start
    meas tran sense_rise when v(xcol.sense)=$&half rise=1 td=$&start
    if sense_rise - wordline_rise > worst_sense
      let worst_sense = sense_rise - wordline_rise
    end
  else
    if level > half
      let read_errors = read_errors + 1
    end
  end
  let read = read + 1
end

let rwl_to_sense_ns = worst_sense * 1e9
echo "read_errors = $&read_errors"
echo "rwl_to_sense_ns = $&rwl_to_sense_ns"
.endc

.end
