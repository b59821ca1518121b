# ============================================================================
# magic_drc.tcl    Full Magic DRC of the drawn column
# ============================================================================

proc fail {message} {
  puts stderr "magic_drc: $message"
  exit 1
}

foreach name {HILROW_LAYOUT HILROW_DRC_REPORT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set layout $::env(HILROW_LAYOUT)
set report $::env(HILROW_DRC_REPORT)
file delete -force $report
if {![file exists $layout]} {
  fail "no layout $layout"
}
set top [file rootname [file tail $layout]]

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

drc style drc(full)
if {[drc list style] ne "drc(full)"} {
  fail "the kit has no style drc(full)"
}

switch -- [file extension $layout] {
  .gds {
    gds read $layout
    load $top
  }
  .mag {
    load [file rootname [file normalize $layout]]
  }
  default {
    fail "$layout is neither .mag nor .gds"
  }
}
if {[cellname list self] ne $top} {
  fail "cell $top was not loaded from $layout"
}
select top cell
expand

# A subcell whose file is missing loads as an empty cell and would pass.
foreach cell [cellname list allcells] {
  if {$cell eq "(UNNAMED)"} {
    continue
  }
  if {[lsearch -exact [cellname flags $cell] available] < 0} {
    fail "subcell $cell of $top could not be read"
  }
}

# ----------------------------------------------------------------------------
# Check on the flattened column
# ----------------------------------------------------------------------------
# Checked flat, so that rules met only with the parent's shapes are judged
# as in the GDS. Error areas can reach past the cell, so the reasons are
# collected over a box 25 um wider than the cell on each side, beyond the
# longest rule (LU.b, 20 um).

flatten ${top}_flat
load ${top}_flat
select top cell
set bounds [box values]
box values [expr {[lindex $bounds 0] - 25}] [expr {[lindex $bounds 1] - 25}] \
  [expr {[lindex $bounds 2] + 25}] [expr {[lindex $bounds 3] + 25}]
drc check
drc catchup

set tiles [drc list count total]
if {![string is integer -strict $tiles]} {
  fail "the error count '$tiles' is not a number"
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set counts [dict create]
foreach {rule areas} [drc listall why] {
  dict incr counts $rule [llength [lsort -unique $areas]]
}
set total 0
dict for {rule count} $counts {
  incr total $count
}
if {$tiles > 0 && $total == 0} {
  fail "Magic counts $tiles error areas but gives no reason for them"
}

# The total goes last, so a report without it is from a run that stopped.
set channel [open $report w]
foreach rule [lsort -dictionary [dict keys $counts]] {
  puts $channel [format "%6d  %s" [dict get $counts $rule] $rule]
}
puts $channel "drc total = $total"
close $channel
quit -noprompt
