Hilrow macro bench, calibration and pattern on transistors
* ============================================================================
* macro.sp    Whole macro with controller and bench driver
* ============================================================================

* ----------------------------------------------------------------------------
* Bridges and cosim
* ----------------------------------------------------------------------------
* In the address pass the bench wrapper passes each request on at the fall
* of CLK instead, so it reaches the core pins just after the fall, later
* than the setup that Hilrow's timing allows.

.include benches/macro_netlist.inc

.model cosim d_cosim simulation="$ROOT/build/hilrow_macro_cosim.so"
+                    delay={request_delay}

* ----------------------------------------------------------------------------
* Core cells and starting states
* ----------------------------------------------------------------------------

.include cells/hilrow_sense_timing.sp
.include cells/hilrow_column.sp
.include cells/hilrow_core.sp
.include benches/random_state.inc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The driver ends the run with done, at rising edge 150 at the latest, and
* prints pattern_errors, lock_cycles, calibration_fail and locked_code.
* macro_post.tcl reads macro.data for read access and power.

.control
set num_threads=1
set norefvalue

* XSPICE cuts trtol to 1 when A devices are present, which tripled the
* iterations of each cycle. The analog default of 7 is restored.
set xtrtol=7

save clk_core mark busy bad done cal_done cal_fail
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vcore#branch varray#branch
stop when v(done) > 0.85
tran 0.1n 3020n 0 1n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata macro.data clk_core mark busy bad done cal_done cal_fail
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ i(vcore) i(varray)
.endc

.end
