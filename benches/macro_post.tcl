# ============================================================================
# macro_post.tcl    Read access and core power from the macro run
# ============================================================================

# Bench figures
set period_ns      20
set timed_reads    32
set power_cycles   64
set dout_bits      16

set flag_columns   {clk_core mark busy bad done cal_done cal_fail}
set current_names  {vcore varray}

proc fail {message} {
    puts stderr "macro_post: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {$argc > 2} {
    fail "usage: tclsh benches/macro_post.tcl ?DATA_FILE? ?VDD?"
}
lassign $argv data_path vdd

if {$data_path eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    set data_path [file join $env(SIGNOFF_DIR) macro.data]
}
if {$vdd eq ""} {
    if {![info exists env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) eq ""} {
        fail "SIGNOFF_VDD is not set"
    }
    set vdd $env(SIGNOFF_VDD)
}
if {![string is double -strict $vdd] || !($vdd > 0.0)} {
    fail "supply '$vdd' is not a voltage"
}
set threshold [expr {$vdd / 2.0}]

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

if {![file isfile $data_path]} {
    fail "$data_path does not exist"
}
set channel [open $data_path r]
if {[gets $channel header] < 0 || [string trim $header] eq ""} {
    close $channel
    fail "$data_path is empty"
}
set names [regexp -all -inline {\S+} [string tolower $header]]
set column_count [llength $names]

# Accept the bare vector name and ngspice's own spellings of it, because the
# deck may write either. Two spellings of one vector are refused as ambiguous.
proc find_column {names label spellings} {
    set found {}
    foreach spelling $spellings {
        foreach index [lsearch -exact -all $names $spelling] {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        fail "column $label is missing from the header"
    }
    if {[llength $found] > 1} {
        fail "column $label appears [llength $found] times in the header"
    }
    return [lindex $found 0]
}

set wanted [list time [find_column $names time {time}]]
set dout_columns {}
for {set bit 0} {$bit < $dout_bits} {incr bit} {
    lappend dout_columns dout$bit
}
foreach name [concat $flag_columns $dout_columns] {
    lappend wanted $name [find_column $names $name [list $name v($name)]]
}
foreach name $current_names {
    lappend wanted $name \
        [find_column $names i($name) [list i($name) $name#branch]]
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

# Data rows into one list of doubles per wanted column
proc read_samples {channel wanted column_count} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^\\s*$number\(?:\\s+$number\)*\\s*\$"
    set time_index [dict get $wanted time]
    set names [dict keys $wanted]
    set indices [dict values $wanted]
    foreach name $names {
        set column($name) {}
    }

    set line_number 1
    set blank_line 0
    set previous_time ""
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            if {$blank_line == 0} {
                set blank_line $line_number
            }
            continue
        }
        if {$blank_line} {
            close $channel
            fail "line $blank_line is blank but data follow it"
        }
        if {![regexp $row_pattern $line]} {
            close $channel
            fail "line $line_number is not a row of numbers"
        }
        if {[llength $line] != $column_count} {
            close $channel
            fail "line $line_number holds [llength $line] numbers,\
                the header names $column_count"
        }
        set time [expr {double([lindex $line $time_index])}]
        if {$previous_time ne "" && $time < $previous_time} {
            close $channel
            fail "time runs backwards at line $line_number"
        }
        set previous_time $time
        foreach name $names index $indices {
            lappend column($name) [expr {double([lindex $line $index])}]
        }
    }
    close $channel
    return [array get column]
}

array set samples [read_samples $channel $wanted $column_count]

set times $samples(time)
if {[llength $times] < 2} {
    fail "$data_path holds [llength $times] rows of data"
}

# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

# Crossing times and directions
proc crossings {times values threshold} {
    set result {}
    set time_before [lindex $times 0]
    set value_before [lindex $values 0]
    set high_before [expr {$value_before > $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set high [expr {$value > $threshold}]
        if {$high != $high_before} {
            set crossing [expr {$time_before + ($threshold - $value_before)
                * ($time - $time_before) / ($value - $value_before)}]
            lappend result $crossing $high
        }
        set time_before $time
        set value_before $value
        set high_before $high
    }
    return $result
}

proc value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times $low]} {
        return [lindex $values $low]
    }
    if {$time >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_low [lindex $times $low]
    set time_high [lindex $times $high]
    if {$time_high == $time_low} {
        return [lindex $values $high]
    }
    set value_low [lindex $values $low]
    return [expr {$value_low + ([lindex $values $high] - $value_low)
        * ($time - $time_low) / ($time_high - $time_low)}]
}

# Trapezoidal integral
proc integral {times values start stop} {
    set sum 0.0
    set time_before $start
    set value_before [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $value_before)
            * ($time - $time_before)}]
        set time_before $time
        set value_before $value
    }
    set value [value_at $times $values $stop]
    return [expr {$sum + 0.5 * ($value + $value_before)
        * ($stop - $time_before)}]
}

proc rose {times values threshold} {
    foreach {time high} [crossings $times $values $threshold] {
        if {$high} {
            return 1
        }
    }
    return 0
}

proc high_at_end {values threshold} {
    return [expr {[lindex $values end] > $threshold}]
}

# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------
# Mark and busy are sampled at the falling edge before each rise, where
# they are steady. A rise with no fall before it is never timed.

set rises {}
set rise_mark {}
set rise_busy {}
set last_fall {}
foreach {time high} [crossings $times $samples(clk_core) $threshold] {
    if {!$high} {
        set last_fall $time
        continue
    }
    if {$last_fall eq ""} {
        set mark_high 0
        set busy_high 0
    } else {
        set mark_high [expr {[value_at $times $samples(mark) $last_fall]
            > $threshold}]
        set busy_high [expr {[value_at $times $samples(busy) $last_fall]
            > $threshold}]
    }
    lappend rises $time
    lappend rise_mark $mark_high
    lappend rise_busy $busy_high
}

# ----------------------------------------------------------------------------
# Read access
# ----------------------------------------------------------------------------

foreach name $dout_columns {
    set dout_crossings($name) [crossings $times $samples($name) $threshold]
}

set reasons {}
set timed 0
set access 0.0
foreach start $rises stop [concat [lrange $rises 1 end] {{}}] \
        mark_high $rise_mark {
    if {!$mark_high} {
        continue
    }
    incr timed
    if {$stop eq ""} {
        lappend reasons "the read timed at [format %.3f [expr {$start * 1e9}]]\
            ns has no next rising edge"
        continue
    }
    set latest ""
    foreach name $dout_columns {
        set last ""
        foreach {time high} $dout_crossings($name) {
            if {$time >= $stop} {
                break
            }
            if {$time >= $start} {
                set last $time
            }
        }
        if {$last eq ""} {
            lappend reasons "$name does not cross in the read timed at\
                [format %.3f [expr {$start * 1e9}]] ns"
            continue
        }
        if {$latest eq "" || $last > $latest} {
            set latest $last
        }
    }
    if {$latest ne "" && $latest - $start > $access} {
        set access [expr {$latest - $start}]
    }
}

if {$timed != $timed_reads} {
    lappend reasons "$timed reads were timed, $timed_reads expected"
}
if {[high_at_end $samples(bad) $threshold]} {
    lappend reasons "bad is high at the end"
}
if {[high_at_end $samples(cal_fail) $threshold]} {
    lappend reasons "cal_fail is high at the end"
}
if {![rose $times $samples(cal_done) $threshold]} {
    lappend reasons "cal_done never rose"
}
if {![rose $times $samples(done) $threshold]} {
    lappend reasons "done never rose"
}

if {[llength $reasons]} {
    set read_access_ns $period_ns
} else {
    set read_access_ns [expr {$access * 1e9}]
}

# ----------------------------------------------------------------------------
# Core power
# ----------------------------------------------------------------------------
# The window is counted in edges of the clock itself, so it follows the
# period the bench ran at. A run too short for it is an error, not a figure.

set first_rise [lsearch -exact $rise_busy 1]
if {$first_rise < 0} {
    fail "busy is never high at a falling edge of clk_core"
}
set last_rise [expr {$first_rise + $power_cycles}]
if {$last_rise >= [llength $rises]} {
    fail "the data end [expr {[llength $rises] - 1 - $first_rise}] rising\
        edges after the power window starts, $power_cycles needed"
}
set window_start [lindex $rises $first_rise]
set window_stop  [lindex $rises $last_rise]

set supply_current {}
foreach core $samples(vcore) array $samples(varray) {
    lappend supply_current [expr {$core + $array}]
}
set charge [integral $times $supply_current $window_start $window_stop]
set power_uw [expr {-$vdd * $charge / ($window_stop - $window_start) * 1e6}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Reasons for a held read access go to stderr, so that stdout carries the
# two figures alone. A dead DOUT bus gives hundreds, so only a few are shown.

foreach reason [lrange $reasons 0 7] {
    puts stderr "macro_post: read access held at $period_ns ns: $reason"
}
if {[llength $reasons] > 8} {
    puts stderr "macro_post: and [expr {[llength $reasons] - 8}] more reasons"
}
puts "read_access_ns = [format %.6g $read_access_ns]"
puts "power_uw = [format %.6g $power_uw]"
