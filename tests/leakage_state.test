# ============================================================================
# leakage_state.test    The leakage bench withholds its figure on a bad state
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# ----------------------------------------------------------------------------
# Copy with one cell flipped
# ----------------------------------------------------------------------------
# Cell 9 of column 5 starts with Q low, so its read driver is off and its
# nodes end 1.3 V apart the wrong way round. The bench must count it and
# print no cell leakage.

proc flipped_copy {} {
  global root
  set copy [file join [tcltest::temporaryDirectory] leakage_copy]
  file delete -force $copy
  file mkdir $copy
  foreach folder {cells benches signoff} {
    file copy [file join $root $folder] $copy
  }
  set name [file join $copy benches leakage_state.inc]
  set channel [open $name]
  set text [read $channel]
  close $channel
  set cell xcore.xcol5.xc9
  set from ".ic v($cell.q)=\{vdd\} v($cell.qb)=0"
  set to   ".ic v($cell.q)=0 v($cell.qb)=\{vdd\}"
  if {[string first $from $text] < 0} {
    error "state of $cell not found in leakage_state.inc"
  }
  set channel [open $name w]
  puts -nonewline $channel [string map [list $from $to] $text]
  close $channel
  return $copy
}

proc run_leakage {copy} {
  set out [file join $copy build signoff leakage]
  catch {exec sh -c "cd $copy && signoff sim signoff/hilrow.toml leakage --corner ff_hot --out $out" 2>@1}
  set logs [glob -nocomplain [file join $out spec leakage ff_hot run.log]]
  if {[llength $logs] != 1} {
    error "no run log of the leakage bench"
  }
  set channel [open [lindex $logs 0]]
  set text [read $channel]
  close $channel
  return $text
}

test flipped_cell_counted {one cell in the wrong state is counted} -body {
  set log [run_leakage [flipped_copy]]
  list [regexp -line {^leakage_state_errors = 1$} $log] \
       [regexp -line {^cell_leakage_na = } $log]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
file delete -force [file join [tcltest::temporaryDirectory] leakage_copy]
cleanupTests
exit [expr {$failed > 0}]
