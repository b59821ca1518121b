# ============================================================================
# generate.tcl    Synthetic macro.data cases for the measurement tests
# ============================================================================

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------
# Times are integer picoseconds and currents microamperes until written.
# Rising edge k of the clock crosses 50% at (k + 1) periods. A read issued in
# cycle c is timed from rise c + 1, and its delays are counted from there.

set defaults {
    vdd         1.2
    period      20000
    edge        100
    dout_edge   100
    cycles      67
    stop        {}
    first_issue 1
    busy_first  1
    busy_last   64
    skip_marks  {}
    bad_cycle   {}
    cal_done    1
    cal_fail    0
    done        1
    delays      {}
    stagger     0
    spelling    bare
    core_ua     85.0
    core_slope  0.0
    array_ua    15.0
}

# Write and read order of one pass, W0 W1 R0 W2 R1 ... W15 R14 R15
set pass {W0 W1}
for {set word 0} {$word < 15} {incr word} {
    lappend pass R$word
    if {$word < 14} {
        lappend pass W[expr {$word + 2}]
    }
}
lappend pass R15
set pattern [concat $pass $pass]

# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

proc rise_ps {case cycle} {
    return [expr {($cycle + 1) * [dict get $case period]}]
}

# Piecewise-linear points of a flag that changes with the rising edges,
# from a list of its level in each cycle
proc flag_points {case levels} {
    set half [expr {[dict get $case edge] / 2}]
    set vdd [dict get $case vdd]
    set points [list 0 0.0]
    set level_before 0
    set cycle 0
    foreach level $levels {
        if {$level != $level_before} {
            set rise [rise_ps $case $cycle]
            lappend points [expr {$rise - $half}] [expr {$level_before * $vdd}]
            lappend points [expr {$rise + $half}] [expr {$level * $vdd}]
        }
        set level_before $level
        incr cycle
    }
    return $points
}

# The clock rises in one edge time and falls slowly through its low phase.
# That halves the rows, and the falling edge still crosses 50% at mid-period.
proc clock_points {case} {
    set half [expr {[dict get $case edge] / 2}]
    set vdd [dict get $case vdd]
    set points [list 0 0.0]
    for {set cycle 0} {$cycle < [dict get $case cycles]} {incr cycle} {
        set rise [rise_ps $case $cycle]
        lappend points [expr {$rise - $half}] 0.0 [expr {$rise + $half}] $vdd
    }
    lappend points [expr {[rise_ps $case $cycle] - $half}] 0.0
    return $points
}

# Points of one DOUT bit, toggling at each 50% crossing time
proc toggle_points {case crossings} {
    set half [expr {[dict get $case dout_edge] / 2}]
    set vdd [dict get $case vdd]
    set points [list 0 0.0]
    set level 0
    set previous -1
    foreach crossing [lsort -integer $crossings] {
        if {$crossing - $half <= $previous} {
            error "DOUT edges at $previous and $crossing ps overlap"
        }
        lappend points [expr {$crossing - $half}] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [expr {$crossing + $half}] [expr {$level * $vdd}]
        set previous [expr {$crossing + $half}]
    }
    return $points
}

proc value_at {points time} {
    set value_before [lindex $points 1]
    set time_before [lindex $points 0]
    foreach {point value} $points {
        if {$point >= $time} {
            if {$point == $time_before} {
                return $value
            }
            return [expr {$value_before + ($value - $value_before)
                * double($time - $time_before) / ($point - $time_before)}]
        }
        set time_before $point
        set value_before $value
    }
    return $value_before
}

# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------

proc build {name settings} {
    global defaults pattern here
    set case [dict merge $defaults $settings]
    set cycles [dict get $case cycles]
    set first_issue [dict get $case first_issue]

    # reads and their issue cycles
    set read_cycles {}
    set index 0
    foreach entry $pattern {
        if {[string index $entry 0] eq "R"} {
            lappend read_cycles [expr {$first_issue + $index}]
        }
        incr index
    }

    # flags
    set levels {}
    foreach flag {mark busy bad done cal_done cal_fail} {
        dict set levels $flag {}
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set read [lsearch -exact $read_cycles $cycle]
        set mark [expr {$read >= 0 && $read ni [dict get $case skip_marks]}]
        set busy_first [dict get $case busy_first]
        set busy [expr {$busy_first ne "" && $cycle >= $busy_first
            && $cycle <= [dict get $case busy_last]}]
        set bad_cycle [dict get $case bad_cycle]
        set bad [expr {$bad_cycle ne "" && $cycle >= $bad_cycle}]
        set done [expr {[dict get $case done]
            && $cycle > [dict get $case busy_last]}]
        set cal_done [dict get $case cal_done]
        set cal_fail [dict get $case cal_fail]
        foreach flag {mark busy bad done cal_done cal_fail} {
            dict lappend levels $flag [set $flag]
        }
    }
    set signals [list clk_core [clock_points $case]]
    foreach flag {mark busy bad done cal_done cal_fail} {
        lappend signals $flag [flag_points $case [dict get $levels $flag]]
    }

    # DOUT, with one calibration read in cycle 0 that is never timed
    set delays [dict get $case delays]
    for {set bit 0} {$bit < 16} {incr bit} {
        set crossings [list [expr {[rise_ps $case 0] + 8000}]]
        set read 0
        foreach cycle $read_cycles {
            set rise [rise_ps $case [expr {$cycle + 1}]]
            if {[dict exists $delays $read $bit]} {
                set delays_ns [dict get $delays $read $bit]
            } elseif {[dict get $case stagger] && $bit == $read % 16} {
                set delays_ns 2.5
            } else {
                set delays_ns 2.0
            }
            foreach delay $delays_ns {
                lappend crossings [expr {$rise + round($delay * 1000)}]
            }
            incr read
        }
        lappend signals dout$bit [toggle_points $case $crossings]
    }

    # end of data
    set stop [dict get $case stop]
    if {$stop eq ""} {
        set stop [expr {[rise_ps $case [expr {$cycles - 1}]]
            + 3 * [dict get $case period] / 4}]
    }

    # time grid of every breakpoint
    set grid [list 0 $stop]
    foreach {signal points} $signals {
        foreach {time value} $points {
            if {$time <= $stop} {
                lappend grid $time
            }
        }
    }
    set grid [lsort -integer -unique $grid]

    # rows
    set folder [file join $here $name]
    file mkdir $folder
    set channel [open [file join $folder macro.data] w]
    set ngspice [expr {[dict get $case spelling] eq "ngspice"}]
    set header {time}
    if {$ngspice} {
        foreach {signal points} $signals {
            lappend header v($signal)
        }
        lappend header vcore#branch varray#branch
        set header [concat time [lreverse [lrange $header 1 end]]]
    } else {
        foreach {signal points} $signals {
            lappend header $signal
        }
        lappend header i(vcore) i(varray)
    }
    puts $channel [join $header " "]
    set core_ua [dict get $case core_ua]
    set core_slope [dict get $case core_slope]
    set array_ua [dict get $case array_ua]
    foreach time $grid {
        set row [list [format %.10g [expr {$time * 1e-12}]]]
        foreach {signal points} $signals {
            lappend row [format %.6g [value_at $points $time]]
        }
        set core [expr {-($core_ua + $core_slope * $time / 1000.0) * 1e-6}]
        lappend row [format %.10g $core]
        lappend row [format %.10g [expr {-$array_ua * 1e-6}]]
        if {$ngspice} {
            set row [concat [lindex $row 0] [lreverse [lrange $row 1 end]]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Broken files, cut from a finished case
# ----------------------------------------------------------------------------

proc write_lines {name lines} {
    global here
    set folder [file join $here $name]
    file mkdir $folder
    set channel [open [file join $folder macro.data] w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc head_of {name count} {
    global here
    set channel [open [file join $here $name macro.data] r]
    set lines {}
    while {[llength $lines] < $count && [gets $channel line] >= 0} {
        lappend lines $line
    }
    close $channel
    return $lines
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Bit j of read j crosses last. Read 17 holds the latest bit, which glitches
# before its last crossing, and read 5 has two more crossings in the write
# cycle after it.
build known_answer {
    stagger 1
    delays {17 {7 {1.0 1.5 3.25}} 5 {2 {2.0 21.0 26.0}}}
}
build worst_first {delays {0 {15 4.5} 31 {0 4.0}}}
build worst_last  {delays {0 {15 4.0} 31 {0 4.5}}}

# Slow DOUT edges at 0.9 V, a 25 ns period, a ramp of core current, and
# the vector names that ngspice itself writes, in reverse order
build power_window {
    spelling   ngspice
    vdd        0.9
    period     25000
    dout_edge  1000
    delays     {2 {9 5.0}}
    core_ua    50.0
    core_slope 0.1
    array_ua   20.0
}

build quiet_bit   {delays {10 {5 {}}}}
build late_bit    {delays {9 {4 20.25}}}
build wrong_read  {bad_cycle 28}
build cal_fail    {cal_fail 1}
build no_cal_done {cal_done 0}
build no_done     {done 0}
build reads_31    {skip_marks {20}}

# Data end 14 ns after rise 65, before the rise that closes the last read
build open_window {busy_first 0 cycles 66 stop 1334000}
build short_run   {cycles 66 stop 1334000}
build no_busy     {busy_first {} cycles 8}

set lines [head_of known_answer 24]
write_lines empty {}
write_lines header_only [lrange $lines 0 0]

# last line cut in half
set last_line [lindex $lines end]
set half_line [string range $last_line 0 [expr {[string length $last_line] / 2}]]
write_lines truncated_line [lreplace $lines end end $half_line]

# nan in the last column of line 11
write_lines not_a_number \
    [lreplace $lines 10 10 [regsub {\S+$} [lindex $lines 10] nan]]

# lines 11 and 12 swapped
write_lines backwards_time \
    [lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10]]

# dout7 dropped
set column [lsearch -exact [lindex $lines 0] dout7]
set cut {}
foreach line $lines {
    lappend cut [join [lreplace $line $column $column] " "]
}
write_lines missing_column $cut

# mark repeated under its ngspice name
set doubled [list "[lindex $lines 0] v(mark)"]
foreach line [lrange $lines 1 end] {
    lappend doubled "$line [lindex $line 2]"
}
write_lines doubled_column $doubled
