# ============================================================================
# leakage_state.test    The leakage bench withholds its figure on a bad state
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch files under build/, out of the checkout
set scratch [file join $root build tests leakage_state]
file mkdir $scratch
configure -tmpdir $scratch

# ----------------------------------------------------------------------------
# Copy with two cells in the wrong state
# ----------------------------------------------------------------------------
# Cell 9 of column 5 starts opposite to its data in both runs, so it ends
# 1.3 V apart the wrong way round in each. Cell 4 of column 2 keeps a 1 in
# the checkerboard run, where its data is 0. The bench must count both and
# print no cell leakage.

proc replace_state {text cell from to} {
  if {[string first $from $text] < 0} {
    error "state of $cell not found in leakage_state.inc"
  }
  return [string map [list $from $to] $text]
}

proc flipped_copy {} {
  global root
  set copy [file join [tcltest::temporaryDirectory] leakage_copy]
  file delete -force $copy
  file mkdir $copy
  foreach folder {cells benches signoff} {
    file copy [file join $root $folder] $copy
  }
  file mkdir [file join $copy build layout]
  file copy [file join $root build layout hilrow_column.gds] [file join $copy build layout]
  set name [file join $copy benches leakage_state.inc]
  set channel [open $name]
  set text [read $channel]
  close $channel

  set text [replace_state $text xcore.xcol5.xc9 \
    "xcore.xcol5.xc9_q            state_data " \
    "xcore.xcol5.xc9_q            state_flip "]
  append text "Vstate_flip    state_flip    0 \{vdd*checkerboard\}\n"

  set text [replace_state $text xcore.xcol2.xc4 \
    "xcore.xcol2.xc4_q            state_data " \
    "xcore.xcol2.xc4_q            state_high "]

  set channel [open $name w]
  puts -nonewline $channel $text
  close $channel
  return $copy
}

proc run_leakage {copy} {
  set out [file join $copy build signoff leakage]
  catch {exec sh -c "cd $copy && signoff sim signoff/hilrow.toml leakage --corner ff_hot --at standby=1e-6 --out $out" 2>@1}
  set logs [glob -nocomplain [file join $out spec leakage ff_hot_standby_* command.log]]
  if {[llength $logs] != 1} {
    error "no run log of the leakage bench"
  }
  set channel [open [lindex $logs 0]]
  set text [read $channel]
  close $channel
  return $text
}

set log [run_leakage [flipped_copy]]

test flipped_cell_counted {a cell opposite to its data is counted in both runs} -body {
  list [regexp -line {^state_errors_ones = 1$} $log] \
       [regexp -line {^leakage_state_errors = 3$} $log]
} -result {1 1}

test checkerboard_state_checked {a cell that missed its checkerboard data is counted} -body {
  regexp -line {^state_errors_checkerboard = 2$} $log
} -result 1

test no_cell_figure {no cell leakage is printed} -body {
  regexp -line {^cell_leakage(_ones|_checkerboard)?_na = } $log
} -result 0

set failed $::tcltest::numTests(Failed)
file delete -force [file join [tcltest::temporaryDirectory] leakage_copy]
cleanupTests
exit [expr {$failed > 0}]
