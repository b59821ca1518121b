# ============================================================================
# macro_post.test    Tests of the macro bench measurement
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]

# scratch files under build/, out of the checkout
set scratch [file join $root build tests macro_post]
file mkdir $scratch
configure -tmpdir $scratch
set script [file join $root benches macro_post.tcl]
set cases  [file join $root tests cases macro_post]

# Scratch files go to a folder of their own, never into the worktree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    macro_post_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs the measurement with SIGNOFF_DIR and SIGNOFF_VDD as given (an empty
# value unsets the variable) and returns exit status, stdout and stderr.
proc run_post {folder vdd args} {
    global env script
    set saved {}
    foreach {name value} [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd] {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set error_file [file join [temporaryDirectory] stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> $error_file
    } output options]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset -nocomplain env($name)
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run $script: $output"
        }
        set status [lindex $code 2]
    }
    set channel [open $error_file r]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_file
    return [list $status $output $errors]
}

proc figures {name vdd} {
    global cases
    lassign [run_post [file join $cases $name] $vdd] status output errors
    if {$status != 0} {
        return "exit $status: $errors"
    }
    return $output
}

# Held figures must also give the expected reason, so that a case cannot pass
# on a fault of another kind.
proc held {name vdd} {
    global cases
    lassign [run_post [file join $cases $name] $vdd] status output errors
    return [list $status $output $errors]
}

proc refused {name vdd args} {
    global cases
    lassign [run_post [file join $cases $name] $vdd {*}$args] \
        status output errors
    if {[string match "*read_access_ns*" $output]} {
        return "figures printed: $output"
    }
    return [list $status $errors]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Core and array draw 85 and 15 uA, which is 120 uW at 1.2 V.

test known_answer {latest last crossing over 32 reads, constant current} \
    -body {
        figures known_answer 1.2
    } -result "read_access_ns = 3.25\npower_uw = 120"

test known_answer_arguments {file and supply given as arguments} -body {
    lassign [run_post "" "" [file join $cases known_answer macro.data] 1.2] \
        status output errors
    list $status $output
} -result [list 0 "read_access_ns = 3.25\npower_uw = 120"]

test worst_first {worst read first, its latest bit last} -body {
    figures worst_first 1.2
} -result "read_access_ns = 4.5\npower_uw = 120"

test worst_last {worst read last, its latest bit first} -body {
    figures worst_last 1.2
} -result "read_access_ns = 4.5\npower_uw = 120"

# The window runs from rise 2 (75 ns) to rise 66 (1675 ns). The mean current
# is the ramp's value at 875 ns, 50 + 87.5 uA, plus 20 uA, at 0.9 V.
test power_window {25 ns period, 0.9 V, slow DOUT edges, current ramp} \
    -body {
        figures power_window 0.9
    } -result "read_access_ns = 5\npower_uw = 141.75"

# ----------------------------------------------------------------------------
# Read access held at the period
# ----------------------------------------------------------------------------

test quiet_bit {a bit that does not cross in its read} -body {
    held quiet_bit 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*dout5 does not cross in the read timed at 500.000 ns"]

test late_bit {a crossing in the next window is not the read's own} -body {
    held late_bit 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*dout4 does not cross in the read timed at 460.000 ns"]

test wrong_read {bad high at the end} -body {
    held wrong_read 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: bad is high at the end"]

test cal_fail {cal_fail high at the end} -body {
    held cal_fail 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: cal_fail is high at the end"]

test no_cal_done {cal_done never rises} -body {
    held no_cal_done 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: cal_done never rose"]

test no_done {done never rises} -body {
    held no_done 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: done never rose"]

test reads_31 {one mark missing, 31 timed reads} -body {
    held reads_31 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: 31 reads were timed, 32 expected"]

test open_window {data end before the rise after the last read} -body {
    held open_window 1.2
} -match glob -result [list 0 "read_access_ns = 20\npower_uw = 120" \
    "*: the read timed at 1320.000 ns has no next rising edge"]

# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------

test missing_file {no macro.data in the run folder} -setup {
    set folder [makeDirectory empty_run]
} -body {
    lassign [run_post $folder 1.2] status output errors
    list $status $errors
} -cleanup {
    removeDirectory empty_run
} -match glob -result {1 {*macro.data does not exist}}

test empty {empty file} -body {
    refused empty 1.2
} -match glob -result {1 {*macro.data is empty}}

test header_only {header and no data} -body {
    refused header_only 1.2
} -match glob -result {1 {*holds 0 rows of data}}

test truncated_line {last line cut short} -body {
    refused truncated_line 1.2
} -match glob -result {1 {*line 24 holds 15 numbers, the header names 26}}

test not_a_number {nan in a row} -body {
    refused not_a_number 1.2
} -match glob -result {1 {*line 11 is not a row of numbers}}

test missing_column {no dout7 column} -body {
    refused missing_column 1.2
} -match glob -result {1 {*column dout7 is missing from the header}}

test doubled_column {mark under two names} -body {
    refused doubled_column 1.2
} -match glob -result {1 {*column mark appears 2 times in the header}}

test backwards_time {two rows swapped} -body {
    refused backwards_time 1.2
} -match glob -result {1 {*time runs backwards at line 12}}

test short_run {data end before the power window does} -body {
    refused short_run 1.2
} -match glob -result {1 {*63 rising edges after the power window starts*}}

test no_busy {busy never high} -body {
    refused no_busy 1.2
} -match glob -result {1 {*busy is never high at a falling edge of clk_core}}

test missing_supply {SIGNOFF_VDD unset} -body {
    refused known_answer ""
} -match glob -result {1 {*SIGNOFF_VDD is not set}}

test bad_supply {supply given with its unit} -body {
    refused known_answer 1.2V
} -match glob -result {1 {*supply '1.2V' is not a voltage}}

test missing_run_folder {SIGNOFF_DIR unset} -body {
    lassign [run_post "" 1.2] status output errors
    list $status $errors
} -match glob -result {1 {*SIGNOFF_DIR is not set}}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
# cleanupTests clears the counts and never sets the exit status, so the
# failures are read first.

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
