#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl    Core model timed by a read-path run
# ============================================================================
# Usage: tclsh benches/model_bench.tcl, as the command of the model bench.
# The read-path deck runs at the bench's corner on the netlist that sign-off
# supplies, over all 16 codes and with the 4 sigma slow cell, and its block
# times become the parameters of the model.
#
# SENSE counts as ready when the flip-flop's master node has taken it, at
# half supply. SENSE's own crossing put the model's first passing code one
# below the read-path bench's at sf_cold and fs_hot, and the master node's
# crossing gave the bench's code at tt, ss_cold, sf_cold and fs_hot.

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set dir $env(SIGNOFF_DIR)

# "name = value" lines of a log, each name once
proc figures {log} {
    set result {}
    foreach line [split $log "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]} {
            if {[dict exists $result $name]} { fail "$name is printed twice" }
            dict set result $name $value
        }
    }
    return $result
}

proc number {figures name} {
    if {![dict exists $figures $name]} { fail "no $name in the run" }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { fail "$name = $value is not a number" }
    return $value
}

# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------

if {[catch {exec tclsh benches/run_deck.tcl benches/read_path.sp \
                sweep_codes=16 slow=1 2>@1} log]} {
    puts $log
    fail "the read-path run failed"
}
set channel [open [file join $dir read_path.log] w]
puts $channel $log
close $channel
set block [figures $log]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

set parameters [list \
    wordline_ns      [number $block wordline_ns] \
    sense_nominal_ns [number $block master_nominal_ns] \
    sense_slow_ns    [number $block master_slow_ns] \
    replica_ns       [number $block replica_ns] \
    read_end_ns      [number $block read_end_ns] \
    capture_dout_ns  [number $block capture_dout_ns]]
for {set code 0} {$code < 16} {incr code} {
    lappend parameters delay_code${code}_ns [number $block delay_code${code}_ns]
}
foreach {name value} $parameters {
    if {$value <= 0} { fail "$name = $value is not a time" }
}

set parameter_path [file join $dir model_parameters.txt]
set channel [open $parameter_path w]
foreach {name value} $parameters {
    puts $channel [format "%-17s %.6g" $name $value]
}
close $channel

# ----------------------------------------------------------------------------
# Controller and pattern on the model
# ----------------------------------------------------------------------------

set sources {rtl/hilrow_controller.sv benches/hilrow_bench_pkg.sv
             benches/hilrow_bench_driver.sv benches/hilrow_bench_host.sv
             model/hilrow_core_model.sv model/hilrow_model_harness.sv
             model/hilrow_model_tb.sv}
set image [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} log]} {
    puts $log
    fail "the model bench does not build"
}
if {[catch {exec vvp -n $image +model_parameters=$parameter_path 2>@1} log]} {
    puts $log
    fail "the model run failed"
}
set channel [open [file join $dir model.log] w]
puts $channel $log
close $channel
set run [figures $log]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach {name value} $parameters {
    puts "$name = $value"
}
foreach name {first_passing_code zero_slack_margin_ns locked_errors restore_errors
              restore_level} {
    puts "block_$name = [number $block $name]"
}
foreach name {pattern_errors lock_cycles calibration_fail locked_code read_access_ns} {
    puts "$name = [number $run $name]"
}
puts "first_passing_code = [expr {[number $run locked_code] - 1}]"
