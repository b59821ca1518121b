#!/usr/bin/env tclsh
# ============================================================================
# run_deck.tcl    Runs a core deck on the netlist that sign-off supplies
# ============================================================================
# Usage: tclsh benches/run_deck.tcl DECK ?NAME=VALUE ...?, as the command of
# a bench whose cell is hilrow_column. Each NAME=VALUE sets a parameter of
# the deck after the corner's own.
#
# The extraction of the drawn column renumbers its devices and joins a
# cell's nets with an underscore (xc3_q). A deck that names a cell's device
# (@n.xcol.xc8.xra.nsg13_lv_nmos) or node is rewritten here for the netlist
# that is run. A device is found by its gate and its two diffusion nets.
# BITLINE_DEVICES in a deck becomes the list of every cell's write pass and
# read access devices.

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

if {[llength $argv] < 1} { fail "usage: run_deck.tcl DECK ?NAME=VALUE ...?" }
set deck_path [lindex $argv 0]
set overrides {}
foreach setting [lrange $argv 1 end] {
    if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $setting -> name value]} {
        fail "not a parameter setting: $setting"
    }
    lappend overrides ".param $name=$value"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root [pwd]

proc slurp {path} {
    if {[catch {open $path} channel]} { fail "can't read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# lines of a subcircuit, continuations joined, in lower case
proc subckt_lines {text name} {
    set body {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        } elseif {$inside && [llength $words]} {
            lappend body $words
        }
    }
    return $body
}

# ----------------------------------------------------------------------------
# Column devices
# ----------------------------------------------------------------------------

set column [subckt_lines [slurp $env(SIGNOFF_NETLIST)] hilrow_column]
if {![llength $column]} { fail "no hilrow_column in $env(SIGNOFF_NETLIST)" }
set extracted 1
foreach words $column {
    if {[lindex $words end] eq "hilrow_bitcell"} { set extracted 0 }
}

# bitcell devices as drain gate source, in the column's nets of row r
set cell_ports {wbl wblb wwl rwl rbl vdda vss}
set bitcell {}
foreach words [subckt_lines [slurp cells/hilrow_bitcell.sp] hilrow_bitcell] {
    if {[string match x* [lindex $words 0]]} {
        dict set bitcell [lindex $words 0] [lrange $words 1 3]
    }
}

proc column_net {row net} {
    global cell_ports
    if {$net in {wwl rwl}} { return $net$row }
    if {$net in $cell_ports} { return $net }
    return xc${row}_$net
}

# name of a cell's device in the netlist that is run
proc device_name {row device} {
    global extracted bitcell column
    if {!$extracted} { return xc$row.$device }
    if {![dict exists $bitcell $device]} { fail "no device $device in hilrow_bitcell" }
    lassign [lmap net [dict get $bitcell $device] {column_net $row $net}] drain gate source
    set found {}
    foreach words $column {
        lassign $words name one two three
        if {$two eq $gate && [lsort [list $one $three]] eq [lsort [list $drain $source]]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        fail "xc$row.$device matches [llength $found] devices of the extracted column"
    }
    return [lindex $found 0]
}

set bitline_devices {}
for {set row 0} {$row < 16} {incr row} {
    foreach device {xpgq xpgqb xra} { lappend bitline_devices [device_name $row $device] }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Every node of the starting states and probes is written as the extracted
# column names it; the schematic form takes dots.
proc map_text {text} {
    global extracted
    if {$extracted} {
        regsub -all {(xc[0-9]+|xc\{\$r\})\.(qb?|rs)\M} $text {\1_\2} text
        regsub -all {xsl\.([a-z_]+)\M} $text {xsl_\1} text
        set out {}
        set start 0
        while {[regexp -start $start -indices {xc([0-9]+)\.(x[a-z0-9]+)\.nsg13} $text all row device]} {
            set name [device_name [string range $text {*}$row] [string range $text {*}$device]]
            append out [string range $text $start [expr {[lindex $all 0] - 1}]] $name.nsg13
            set start [expr {[lindex $all 1] + 1}]
        }
        append out [string range $text $start end]
        set text $out
    } else {
        regsub -all {(xc[0-9]+)_(qb?|rs)\M} $text {\1.\2} text
        regsub -all {xsl_([a-z_]+)\M} $text {xsl.\1} text
    }
    return $text
}

# The header's parameters (a run's corner and its at = values) are stated
# again after the deck's own defaults, since in ngspice the last .param of
# a name holds.
set header [slurp $env(SIGNOFF_HEADER)]
set header_params [lsearch -all -inline -regexp [split $header "\n"] {^\.param\s}]
set lines [split [slurp $deck_path] "\n"]
set out [list [lindex $lines 0] \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
foreach path [lsort [glob cells/hilrow_*.sp]] {
    if {$path ne "cells/hilrow_column.sp"} { lappend out ".include $root/$path" }
}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\.end\s*$} $line]} {
        lappend out {*}$header_params {*}$overrides
        set ended 1
    }
    if {[regexp {^\.include\s+(\S+)} $line -> path]} {
        if {[string match benches/* $path]} { lappend out [map_text [slurp $path]] }
        continue
    }
    lappend out [map_text $line]
}
if {![info exists ended]} { fail "$deck_path has no .end line" }
set text [string map [list BITLINE_DEVICES $bitline_devices] [join $out "\n"]]

set name [file tail $deck_path]
set channel [open [file join $env(SIGNOFF_DIR) $name] w]
puts $channel $text
close $channel

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b $name 2>@1} log]} {
    puts $log
    fail "ngspice failed"
}
puts $log
