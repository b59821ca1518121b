# ============================================================================
# kit_rules.test    Tests of the kit rule measurement
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]

# scratch files under build/, out of the checkout
set scratch [file join $root build tests kit_rules]
file mkdir $scratch
configure -tmpdir $scratch
set script [file join $root layout kit_rules.tcl]
set cases  [file join $root tests cases kit_rules]

# Scratch files go to a folder of their own, never into the worktree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    kit_rules_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv
set gds_folder [file join $scratch gds]
file mkdir $gds_folder

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs the measurement and returns exit status, stdout and stderr
proc run_rules {args} {
    global script
    set error_file [file join [temporaryDirectory] stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> $error_file
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run $script: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_file r]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_file
    return [list $status $output $errors]
}

# Exit status and every failed rule with its figure, so that a case cannot
# pass on a fault of another rule
proc verdict {name} {
    global cases
    lassign [run_rules [file join $cases $name.mag]] status output errors
    if {$status == 2} {
        return "refused: $errors"
    }
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) .* (violations [0-9]+|worst \S+ um|no substrate tie) +FAIL$} \
                $line - rule figure]} {
            lappend failed $rule $figure
        }
    }
    return [list $status $failed]
}

proc tie_figure {path args} {
    lassign [run_rules $path {*}$args] status output errors
    if {![regexp -line {^LU\.b .* (worst \S+ um|no \S.*\S) +(PASS|FAIL|N/A)$} \
            $output - figure verdict]} {
        return "exit $status: $errors"
    }
    return [list $status $figure $verdict]
}

proc refused {args} {
    lassign [run_rules {*}$args] status output errors
    if {$output ne ""} {
        return "report printed: $output"
    }
    return [list $status $errors]
}

proc write_gds {name} {
    global cases env gds_folder
    set gds [file join $gds_folder $name]
    set commands [file join $gds_folder write_gds.tcl]
    set channel [open $commands w]
    puts $channel "load [file join $cases $name.mag]\ngds write $gds\nquit -noprompt"
    close $channel
    set here [pwd]
    cd $gds_folder
    exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech \
        magic ihp-sg13g2.magicrc] $commands > write_gds.log
    cd $here
    return $gds.gds
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

test report_lines {one line per rule and layer, then the verdict} -body {
    lassign [run_rules [file join $cases m1_wide_met.mag]] status output errors
    set rules [lmap line [split $output \n] {lindex $line 0}]
    list $status $rules [lindex [split $output \n] end] $errors
} -result [list 0 {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR KIT} \
    "KIT RULES PASS" ""]

test no_nplus {a layout without N+ area has no LU.b figure} -body {
    tie_figure [file join $cases m1_wide_met.mag]
} -result {0 {no N+ area} N/A}

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# Each rule is met at its space and missed 5 nm below it, and a line exactly
# at the width or a run exactly at the length is not judged by the rule.
# The Metal5 neighbours sit on the left of the wide line. The kit deck
# reports neither two wide lines that face each other nor a slot inside one
# shape, both of which the rule covers.

foreach {name description expected} {
    m1_wide_met             {Metal1, 0.5 um line, space 0.22 um}         {0 {}}
    m1_wide_missed          {Metal1, 0.5 um line, space 0.215 um}        {1 {M1.e {violations 1}}}
    m1_width_at_limit       {Metal1, 0.3 um line, space 0.18 um}         {0 {}}
    m1_width_over_limit     {Metal1, 0.305 um line, space 0.18 um}       {1 {M1.e {violations 1}}}
    m1_run_at_limit         {Metal1, run 1 um, space 0.18 um}            {0 {}}
    m1_run_over_limit       {Metal1, run 1.005 um, space 0.18 um}        {1 {M1.e {violations 1}}}
    m1_across_missed        {Metal1, space 0.215 um in y}                {1 {M1.e {violations 1}}}
    m2_wide_met             {Metal2, 0.5 um line, space 0.24 um}         {0 {}}
    m2_wide_missed          {Metal2, 0.5 um line, space 0.235 um}        {1 {M2.e {violations 1}}}
    m2_width_at_limit       {Metal2, 0.39 um line, space 0.21 um}        {0 {}}
    m2_width_over_limit     {Metal2, 0.395 um line, space 0.21 um}       {1 {M2.e {violations 1}}}
    m2_run_at_limit         {Metal2, run 1 um, space 0.21 um}            {0 {}}
    m2_run_over_limit       {Metal2, run 1.005 um, space 0.21 um}        {1 {M2.e {violations 1}}}
    m3_wide_met             {Metal3, 0.5 um line, space 0.24 um}         {0 {}}
    m3_wide_missed          {Metal3, 0.5 um line, space 0.235 um}        {1 {M3.e {violations 1}}}
    m4_wide_met             {Metal4, 0.5 um line, space 0.24 um}         {0 {}}
    m4_wide_missed          {Metal4, 0.5 um line, space 0.235 um}        {1 {M4.e {violations 1}}}
    m2_both_wide_met        {Metal2, two 0.5 um lines, space 0.24 um}    {0 {}}
    m2_both_wide_missed     {Metal2, two 0.5 um lines, space 0.235 um}   {1 {M2.e {violations 1}}}
    m1_slot_met             {Metal1, slot of 0.22 um in a U}             {0 {}}
    m1_slot_missed          {Metal1, slot of 0.215 um in a U}            {1 {M1.e {violations 1}}}
    m5_wide_met             {Metal5, 0.5 um line, space 0.24 um}         {0 {}}
    m5_wide_missed          {Metal5, 0.5 um line, space 0.235 um}        {1 {M5.e {violations 1}}}
    m5_width_at_limit       {Metal5, 0.39 um line, space 0.21 um}        {0 {}}
    m5_width_over_limit     {Metal5, 0.395 um line, space 0.21 um}       {1 {M5.e {violations 1}}}
    m1_huge_met             {Metal1, 10.5 um line, space 0.6 um}         {0 {}}
    m1_huge_missed          {Metal1, 10.5 um line, space 0.595 um}       {1 {M1.f {violations 1}}}
    m1_huge_width_at_limit  {Metal1, 10 um line, space 0.3 um}           {0 {}}
    m1_huge_width_over      {Metal1, 10.005 um line, space 0.3 um}       {1 {M1.f {violations 1}}}
    m1_huge_run_at_limit    {Metal1, run 10 um, space 0.3 um}            {0 {}}
    m1_huge_run_over        {Metal1, run 10.005 um, space 0.3 um}        {1 {M1.f {violations 1}}}
    m2_huge_met             {Metal2, 10.5 um line, space 0.6 um}         {0 {}}
    m2_huge_missed          {Metal2, 10.5 um line, space 0.595 um}       {1 {M2.f {violations 1}}}
    m3_huge_met             {Metal3, 10.5 um line, space 0.6 um}         {0 {}}
    m3_huge_missed          {Metal3, 10.5 um line, space 0.595 um}       {1 {M3.f {violations 1}}}
    m4_huge_met             {Metal4, 10.5 um line, space 0.6 um}         {0 {}}
    m4_huge_missed          {Metal4, 10.5 um line, space 0.595 um}       {1 {M4.f {violations 1}}}
    m5_huge_met             {Metal5, 10.5 um line, space 0.6 um}         {0 {}}
    m5_huge_missed          {Metal5, 10.5 um line, space 0.595 um}       {1 {M5.f {violations 1}}}
    tm2_wide_met            {TopMetal2, 6 um line, space 5 um}           {0 {}}
    tm2_wide_missed         {TopMetal2, 6 um line, space 4.995 um}       {1 {TM2.bR {violations 1}}}
    tm2_width_at_limit      {TopMetal2, 5 um line, space 4 um}           {0 {}}
    tm2_width_over_limit    {TopMetal2, 5.005 um line, space 4 um}       {1 {TM2.bR {violations 1}}}
    tm2_run_at_limit        {TopMetal2, run 50 um, space 4 um}           {0 {}}
    tm2_run_over_limit      {TopMetal2, run 50.005 um, space 4 um}       {1 {TM2.bR {violations 1}}}
} {
    test $name $description -body [list verdict $name] -result $expected
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# Figures are the farthest point of the N+ area from its nearest tie.

foreach {name description expected} {
    lub_tie_19        {tie 19 um from the far edge}               {0 {worst 19.000 um} PASS}
    lub_tie_21        {tie 21 um from the far edge}               {1 {worst 21.000 um} FAIL}
    lub_diagonal_19   {tie 19 um from the far corner}             {0 {worst 19.000 um} PASS}
    lub_diagonal_21   {tie 21 um from the far corner}             {1 {worst 21.000 um} FAIL}
    lub_far_end       {tie 1 um from the near end of a 22 um strip} {1 {worst 23.000 um} FAIL}
    lub_between_19    {36 um strip between two ties}              {0 {worst 19.000 um} PASS}
    lub_between_21    {40 um strip between two ties}              {1 {worst 21.000 um} FAIL}
    lub_no_contact    {p+ area without a contact is no tie}       {1 {no substrate tie} FAIL}
    lub_tie_in_nwell  {contacted p+ in NWell is no tie}           {1 {worst 21.000 um} FAIL}
    lub_ntap_ignored  {N+ in NWell is not measured}               {0 {worst 19.000 um} PASS}
    lub_pwell_block   {N+ in PWell:block is not measured}         {0 {worst 19.000 um} PASS}
} {
    test $name $description -body [list tie_figure [file join $cases $name.mag]] \
        -result $expected
}

test lub_gds_21 {the 21 um case read from GDS} -body {
    tie_figure [write_gds lub_tie_21]
} -result {1 {worst 21.000 um} FAIL}

test lub_gds_19_cell {the 19 um case read from GDS, cell named} -body {
    tie_figure [write_gds lub_tie_19] lub_tie_19
} -result {0 {worst 19.000 um} PASS}

# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------

test missing_file {no such layout} -body {
    refused [file join $cases no_such_layout.mag]
} -match glob -result {2 {*no_such_layout.mag does not exist}}

test empty {empty .mag} -body {
    refused [file join $cases empty.mag]
} -match glob -result {2 {*empty.mag is empty}}

test garbled {a rect line with a letter in a number} -body {
    refused [file join $cases garbled.mag]
} -match glob -result {2 {*line 5 of *garbled.mag cannot be read: rect 0 0 1x0 600}}

test truncated {no closing line} -body {
    refused [file join $cases truncated.mag]
} -match glob -result {2 {*truncated.mag does not run from 'magic' to '<< end >>'}}

test unknown_layer {a layer that the kit does not have} -body {
    refused [file join $cases unknown_layer.mag]
} -match glob -result {2 {*Magic did not read *Unrecognized layer (type) name "nolayer"*}}

test wrong_tech {drawn in another technology} -body {
    refused [file join $cases wrong_tech.mag]
} -match glob -result {2 {*wrong_tech.mag is not drawn in ihp-sg13g2 (tech nokit)}}

test missing_subcell {a subcell without its file} -body {
    refused [file join $cases missing_subcell.mag]
} -match glob -result {2 {*Magic did not read *nosuchcell.mag couldn't be read*}}

test not_a_layout {neither .mag nor .gds} -body {
    refused [file join $cases not_a_layout.txt]
} -match glob -result {2 {*not_a_layout.txt is neither a .mag nor a .gds file}}

test truncated_gds {GDS cut short} -setup {
    set gds [write_gds lub_tie_19]
    set channel [open $gds r]
    fconfigure $channel -translation binary
    set head [read $channel 300]
    close $channel
    set cut [file join $gds_folder cut.gds]
    set channel [open $cut w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $head
    close $channel
} -body {
    refused $cut
} -match glob -result {2 {*Magic did not read *Error while reading cell*}}

test missing_cell {GDS without the named cell} -body {
    refused [write_gds lub_tie_19] nosuchcell
} -match glob -result {2 {*Magic did not read *no cell nosuchcell*}}

test no_arguments {no layout given} -body {
    refused
} -match glob -result {2 {*usage: *}}

test missing_kit {PDK_ROOT without the kit} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    refused [file join $cases m1_wide_met.mag]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {2 {*nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc does not exist}}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
# cleanupTests clears the counts and never sets the exit status, so the
# failures are read first.

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
