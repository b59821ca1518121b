# ============================================================================
# cell_state.test    Tests of the starting states of the core benches
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches cell_state.tcl]
set state  [file join $root benches random_state.inc]
set decks  {benches/macro.sp benches/march.sp benches/fall_sequence.sp}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# stdout of the script, or an error when it exits non-zero
proc run_script {args} {
    global script
    return [exec [info nameofexecutable] $script {*}$args 2>@1]
}

# 1 when the script exits non-zero and prints nothing on stdout
proc refused {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>/dev/null} output options]
    return [expr {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
                  && $output eq "child process exited abnormally"}]
}

# SPICE lines in lower case, continuations joined, comments dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        lappend lines $line
    }
    return $lines
}

# instances of one subcircuit in another, as {name nets} pairs
proc instances {path parent child} {
    set found {}
    set inside 0
    foreach line [spice_lines [slurp $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $parent}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words end] eq $child} {
            lappend found [list [lindex $words 0] [lrange $words 1 end-1]]
        }
    }
    return $found
}

# state switches of a file as a list of {node level} pairs
proc settings {text} {
    set pairs {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string index $line 0] ne "s"} { continue }
        if {[lrange $words 3 end] ne {state_release 0 state_switch}} {
            error "unexpected switch: $line"
        }
        lappend pairs [list [lindex $words 1] [lindex $words 2]]
    }
    return $pairs
}

# ----------------------------------------------------------------------------
# Expected state elements
# ----------------------------------------------------------------------------
# Each element is listed by the one node that its state sets. A flip-flop's
# master and slave must hold the same bit.

set core     [file join $root cells hilrow_core.sp]
set column   [file join $root cells hilrow_column.sp]
set elements {}
set flops    {}
foreach instance [instances $core hilrow_core hilrow_column] {
    lassign $instance name nets
    foreach cell [instances $column hilrow_column hilrow_bitcell] {
        lappend elements xcore.$name.[lindex $cell 0]_q
    }
    foreach flop [instances $column hilrow_column hilrow_sense_latch] {
        set flop xcore.$name.[lindex $flop 0]
        lappend elements ${flop}_m ${flop}_s
        lappend flops [list ${flop}_m ${flop}_s]
    }
}
foreach latch [instances $core hilrow_core sg13g2_dlhq_1] {
    lappend elements xcore.[lindex $latch 0].qint
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test element_count {the core holds 256 cells, 16 flip-flops and 26 latches} -body {
    list [llength $elements] [llength $flops]
} -result [list [expr {256 + 2 * 16 + 26}] 16]

test no_other_storage {no cell of the core holds a latch or flip-flop without a state} -body {
    set found {}
    foreach path [lsort [glob [file join $root cells *.sp]]] {
        set parent ""
        foreach line [spice_lines [slurp $path]] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq ".subckt"} { set parent [lindex $words 1] }
            if {![string match x* [lindex $words 0]]} { continue }
            set child [lindex $words end]
            set known [expr {
                ($parent eq "hilrow_core" && $child in {sg13g2_dlhq_1 hilrow_column}) ||
                ($parent eq "hilrow_column" && $child in {hilrow_bitcell hilrow_sense_latch})}]
            set storage [expr {
                [regexp {^sg13g2_(df|dlh|dll|sdf|lgcp|slgcp|sighold)} $child] ||
                $child in {hilrow_bitcell hilrow_sense_latch hilrow_column}}]
            if {$storage && !$known} { lappend found "$parent [lindex $words 0] $child" }
        }
    }
    set found
} -result {}

test same_seed_same_file {a seed writes the same file each time} -body {
    set first  [run_script random 7]
    set second [run_script random 7]
    set other  [run_script random 8]
    list [expr {$first eq $second}] [expr {$first ne $other}]
} -result {1 1}

test committed_random_state {random_state.inc is the output of the command in its header} -body {
    set text [slurp $state]
    if {![regexp -line {^\* Generated by benches/cell_state\.tcl (random \d+)\. Do not edit\.$} \
            $text -> command]} {
        error "no generator line in random_state.inc"
    }
    expr {[run_script {*}$command] eq [string trimright $text "\n"]}
} -result 1

test committed_leakage_state {leakage_state.inc is the output of the leakage mode} -body {
    expr {[run_script leakage] eq [string trimright [slurp [file join $root benches leakage_state.inc]] "\n"]}
} -result 1

test one_state_each {every element has exactly one level set, and nothing else is set} -body {
    set values {}
    set errors {}
    foreach setting [settings [slurp $state]] {
        lassign $setting node value
        if {[dict exists $values $node]} { lappend errors "$node set twice" }
        if {$value ni {state_high 0}} { lappend errors "$node set to $value" }
        dict set values $node $value
    }
    foreach node $elements {
        if {![dict exists $values $node]} { lappend errors "no state for $node" }
    }
    foreach flop $flops {
        lassign $flop master slave
        if {[dict exists $values $master] && [dict exists $values $slave]
                && [dict get $values $master] ne [dict get $values $slave]} {
            lappend errors "$master and $slave hold different bits"
        }
    }
    foreach node [dict keys $values] {
        if {$node ni $elements} { lappend errors "$node is no storage node" }
    }
    set errors
} -result {}

test switches_released {the switches close in the operating point and open in the first picosecond} -body {
    set lines [spice_lines [slurp $state]]
    list [lsearch -inline -glob $lines ".model state_switch *"] \
         [lsearch -inline -glob $lines "vstate_release *"] \
         [lsearch -inline -glob $lines "vstate_high *"]
} -result {{.model state_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15} {vstate_release state_release 0 pwl(0 1 1p 0)} {vstate_high    state_high    0 {vdd}}}

test both_levels_drawn {the random state holds both levels among the cells} -body {
    set ones 0
    foreach setting [settings [slurp $state]] {
        lassign $setting node value
        if {[string match *_q $node] && $value eq "state_high"} { incr ones }
    }
    expr {$ones > 64 && $ones < 192}
} -result 1

test decks_include_state {the three core decks include the state and name DOUT as it does} -body {
    set errors {}
    set ports [lrange [regexp -all -inline {\S+} [lsearch -inline -regexp \
        [spice_lines [slurp $core]] {^\.subckt hilrow_core }]] 2 end]
    foreach deck $decks {
        set text [slurp [file join $root $deck]]
        if {[string match *macro_netlist.inc* $text]} {
            append text "\n" [slurp [file join $root benches macro_netlist.inc]]
        }
        if {[lsearch -exact [spice_lines $text] ".include benches/random_state.inc"] < 0} {
            lappend errors "$deck does not include random_state.inc"
        }
        set nets [lrange [regexp -all -inline {\S+} [lsearch -inline -regexp \
            [spice_lines $text] {^xcore .* hilrow_core$}]] 1 end-1]
        for {set bit 0} {$bit < 16} {incr bit} {
            set net [lindex $nets [lsearch -exact $ports dout$bit]]
            if {$net ne "dout$bit"} { lappend errors "$deck names DOUT$bit '$net'" }
        }
    }
    set errors
} -result {}

test bad_arguments {a bad mode or seed is refused} -body {
    list [refused] [refused power_up] [refused random] [refused random 0] \
         [refused random -3] [refused random x] [refused random 4294967296] \
         [refused random 7 8] [refused leakage 7]
} -result {1 1 1 1 1 1 1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
