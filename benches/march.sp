Hilrow march bench, calibration and March C- on transistors
* ============================================================================
* march.sp    Whole macro with controller and March C- driver
* ============================================================================

.include benches/macro_netlist.inc

.model cosim d_cosim simulation="$ROOT/build/hilrow_march_cosim.so"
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
* The driver ends the run with done, at rising edge 240 at the latest, and
* prints march_errors, lock_cycles, calibration_fail and locked_code.

.control
set num_threads=1
set norefvalue

* XSPICE cuts trtol to 1 when A devices are present, which tripled the
* iterations of each cycle. The analog default of 7 is restored.
set xtrtol=7

save clk_core busy bad done cal_done cal_fail
stop when v(done) > 0.85
tran 0.1n 4820n 0 1n
rusage traniter
.endc

.end
