# ============================================================================
# guard_step_summary.tcl    Sums up the guard-step mismatch runs
# ============================================================================
# Usage: tclsh benches/guard_step_summary.tcl FOLDER ...
#
# Reads the command log of every read-path run under the folders, and
# prints for each corner the spread of the mismatch samples beside the
# nominal run's slow-cell time. A run that printed no first passing code,
# or whose transient was aborted, counts as lost. The guard holds at a
# corner when every sample's least step over codes 2 to 10 is at least the
# nominal 66 mV cell's extra SENSE time there, and every sample, carrying
# that cell in word 8 on top of its own mismatch, reads every word right
# at its own locked code.

set runs {}
foreach folder $argv {
  lappend runs {*}[glob -nocomplain -directory [file join $folder spec read_path] *]
}
if {[llength $runs] == 0} {
  puts stderr "no read-path runs under $argv"
  exit 1
}

set names {first_passing_code locked_code min_step_ns zero_slack_margin_ns
           capture_margin_ns sense_time_ns locked_errors read_current_ua
           slow_extra_ns mean_step_ns}

proc figures {log} {
  set channel [open $log]
  set text [read $channel]
  close $channel
  set result [dict create]
  if {[string match "*simulation(s) aborted*" $text]} {
    return $result
  }
  foreach line [split $text \n] {
    if {[regexp {^([a-z_0-9]+) = (-?[0-9.eE+-]+)$} $line -> name value]} {
      dict set result $name $value
    }
  }
  if {[dict exists $result sae_code2_ns] && [dict exists $result sae_code10_ns]} {
    dict set result mean_step_ns [expr {([dict get $result sae_code10_ns] \
                                        - [dict get $result sae_code2_ns]) / 8.0}]
  }
  return $result
}

# ----------------------------------------------------------------------------
# Collect
# ----------------------------------------------------------------------------

set corners {}
set samples [dict create]
set nominal [dict create]
set lost    [dict create]
foreach run [lsort $runs] {
  set tail [file tail $run]
  set log [file join $run command.log]
  if {![regexp {^(tt|ss_cold_bcs|ss_cold|ff_hot|sf_cold|fs_hot)} $tail -> corner]} {
    puts stderr "run $tail names no corner"
    exit 1
  }
  if {$corner ni $corners} { lappend corners $corner }
  set values [expr {[file exists $log] ? [figures $log] : [dict create]}]
  if {[regexp {_sample_[0-9]+$} $tail]} {
    if {![dict exists $values first_passing_code]} {
      dict incr lost $corner
      continue
    }
    dict lappend samples $corner $values
  } elseif {[dict exists $values slow_extra_ns]} {
    dict set nominal $corner $values
  }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc spread {list name} {
  set values {}
  foreach entry $list {
    if {[dict exists $entry $name]} { lappend values [dict get $entry $name] }
  }
  if {[llength $values] == 0} { return {- - -} }
  set sum 0.0
  foreach value $values { set sum [expr {$sum + $value}] }
  set mean [expr {$sum / [llength $values]}]
  set square 0.0
  foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
  set sigma [expr {sqrt($square / [llength $values])}]
  return [list [format %.4g [tcl::mathfunc::min {*}$values]] \
               [format %.4g [tcl::mathfunc::max {*}$values]] \
               [format %.4g $mean] [format %.4g $sigma] [llength $values]]
}

set status 0
foreach corner $corners {
  set list [expr {[dict exists $samples $corner] ? [dict get $samples $corner] : {}}]
  set count [llength $list]
  set missing [expr {[dict exists $lost $corner] ? [dict get $lost $corner] : 0}]
  puts "$corner: $count samples, $missing lost"
  if {$missing > 0 || $count == 0} { set status 1 }
  foreach name $names {
    lassign [spread $list $name] least greatest mean sigma
    puts [format "  %-22s least %-10s greatest %-10s mean %-10s sigma %s" \
      $name $least $greatest $mean $sigma]
  }
  if {$count > 0 && [dict exists $nominal $corner]} {
    set slow [dict get $nominal $corner slow_extra_ns]
    lassign [spread $list min_step_ns] least
    lassign [spread $list mean_step_ns] - - mean sigma
    set short 0
    set wrong 0
    foreach entry $list {
      if {[dict get $entry min_step_ns] < $slow} { incr short }
      if {[dict get $entry locked_errors] > 0} { incr wrong }
    }
    if {$mean eq "-"} {
      puts "  no step spread, since no sample swept codes 2 to 10"
      set status 1
    } else {
      puts [format "  step spread, sigma over mean of the mean step: %.2f%%" \
        [expr {100.0 * $sigma / $mean}]]
    }
    puts [format "  least step less the nominal slow cell's extra time: %.4g ns" \
      [expr {$least - $slow}]]
    puts "  samples with a least step below that time: $short"
    puts "  samples with a wrong bit at their locked code: $wrong"
    if {$short > 0 || $wrong > 0} { set status 1 }
  } else {
    puts "  no samples, or no nominal run with the slow cell"
    set status 1
  }
}
exit $status
