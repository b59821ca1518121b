# ============================================================================
# generate.tcl    Layouts of known answer for the kit rule tests
# ============================================================================

set here [file dirname [file normalize [info script]]]
foreach old [glob -nocomplain -directory $here *.mag *.txt] {
    if {[file tail $old] ne "README.txt"} {
        file delete $old
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Shapes are {type x0 y0 x1 y1} in um. Magic is run from a scratch folder,
# so a cell of the same name is never read back from here.

proc draw {name shapes} {
    global here
    cellname create $name
    load $name
    foreach {type x0 y0 x1 y1} $shapes {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $type
    }
    save [file join $here $name.mag]
}

# A wide line at the origin and a narrow neighbour on its right, or on its
# left when mirrored
proc pair {name type wide length space narrow run {mirrored 0}} {
    set x0 [expr {$wide + $space}]
    set x1 [expr {$x0 + $narrow}]
    if {$mirrored} {
        set x1 [expr {-$space}]
        set x0 [expr {$x1 - $narrow}]
    }
    draw $name [list $type 0 0 $wide $length $type $x0 0 $x1 $run]
}

# A 1 um tie with its contact, lower left corner at x y
proc tie {x y} {
    return [list ptap $x $y [expr {$x + 1}] [expr {$y + 1}] \
        ptapc [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]
}

# ----------------------------------------------------------------------------
# Wide-metal spacing, basic tier
# ----------------------------------------------------------------------------

pair m1_wide_met          metal1 0.5   3  0.22   0.16 3
pair m1_wide_missed       metal1 0.5   3  0.215  0.16 3
pair m1_width_at_limit    metal1 0.3   3  0.18   0.16 3
pair m1_width_over_limit  metal1 0.305 3  0.18   0.16 3
pair m1_run_at_limit      metal1 0.5   3  0.18   0.16 1
pair m1_run_over_limit    metal1 0.5   3  0.18   0.16 1.005
draw m1_across_missed {metal1 0 0 3 0.5 metal1 0 0.715 3 0.875}

pair m2_wide_met          metal2 0.5   3  0.24   0.2  3
pair m2_wide_missed       metal2 0.5   3  0.235  0.2  3
pair m2_width_at_limit    metal2 0.39  3  0.21   0.2  3
pair m2_width_over_limit  metal2 0.395 3  0.21   0.2  3
pair m2_run_at_limit      metal2 0.5   3  0.21   0.2  1
pair m2_run_over_limit    metal2 0.5   3  0.21   0.2  1.005

pair m3_wide_met          metal3 0.5   3  0.24   0.2  3
pair m3_wide_missed       metal3 0.5   3  0.235  0.2  3
pair m4_wide_met          metal4 0.5   3  0.24   0.2  3
pair m4_wide_missed       metal4 0.5   3  0.235  0.2  3

# Both lines wide, and a slot in one U-shaped line
draw m2_both_wide_met     {metal2 0 0 0.5 3 metal2 0.74 0 1.24 3}
draw m2_both_wide_missed  {metal2 0 0 0.5 3 metal2 0.735 0 1.235 3}
draw m1_slot_met          {metal1 0 0 0.5 3 metal1 0.72 0 0.88 3 metal1 0 -0.5 0.88 0}
draw m1_slot_missed       {metal1 0 0 0.5 3 metal1 0.715 0 0.875 3 metal1 0 -0.5 0.875 0}

pair m5_wide_met          metal5 0.5   3  0.24   0.2  3     1
pair m5_wide_missed       metal5 0.5   3  0.235  0.2  3     1
pair m5_width_at_limit    metal5 0.39  3  0.21   0.2  3     1
pair m5_width_over_limit  metal5 0.395 3  0.21   0.2  3     1

# ----------------------------------------------------------------------------
# Wide-metal spacing, 10 um tier and TopMetal2
# ----------------------------------------------------------------------------

pair m1_huge_met             metal1 10.5   12  0.6    0.16 12
pair m1_huge_missed          metal1 10.5   12  0.595  0.16 12
pair m1_huge_width_at_limit  metal1 10     12  0.3    0.16 12
pair m1_huge_width_over      metal1 10.005 12  0.3    0.16 12
pair m1_huge_run_at_limit    metal1 10.5   12  0.3    0.16 10
pair m1_huge_run_over        metal1 10.5   12  0.3    0.16 10.005

foreach layer {2 3 4 5} {
    pair m${layer}_huge_met    metal$layer 10.5 12 0.6   0.2 12
    pair m${layer}_huge_missed metal$layer 10.5 12 0.595 0.2 12
}

pair tm2_wide_met            metal7 6      60  5      2 60
pair tm2_wide_missed         metal7 6      60  4.995  2 60
pair tm2_width_at_limit      metal7 5      60  4      2 60
pair tm2_width_over_limit    metal7 5.005  60  4      2 60
pair tm2_run_at_limit        metal7 6      60  4      2 50
pair tm2_run_over_limit      metal7 6      60  4      2 50.005

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# The diagonal ties sit at 3-4-5 offsets, 19 and 21 um from the far corner
# of the N+ area.

draw lub_tie_19          [concat {ndiff 0 0 1 1} [tie 19 0]]
draw lub_tie_21          [concat {ndiff 0 0 1 1} [tie 21 0]]
draw lub_diagonal_19     [concat {ndiff 0 0 1 1} [tie 11.4 15.2]]
draw lub_diagonal_21     [concat {ndiff 0 0 1 1} [tie 12.6 16.8]]
draw lub_far_end         [concat {ndiff 0 0 22 1} [tie 23 0]]
draw lub_between_19      [concat {ndiff 0 0 36 1} [tie -2 0] [tie 37 0]]
draw lub_between_21      [concat {ndiff 0 0 40 1} [tie -2 0] [tie 41 0]]
draw lub_no_contact      {ndiff 0 0 1 1 ptap 5 0 6 1}
draw lub_tie_in_nwell    [concat {ndiff 0 0 1 1 nwell 4 -1 7 2 pdiff 5 0 6 1 \
    pdiffc 5.42 0.42 5.58 0.58} [tie 21 0]]
draw lub_ntap_ignored    [concat {ndiff 0 0 1 1 nwell 48 -1 51 2 ntap 49 0 50 1} \
    [tie 19 0]]
draw lub_pwell_block     [concat {ndiff 0 0 1 1 pblock 47 -2 52 3 ndiff 49 0 50 1} \
    [tie 19 0]]

# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------
# Each is a copy of m1_wide_met.mag with one fault.

set channel [open [file join $here m1_wide_met.mag] r]
set good [read $channel]
close $channel

proc faulty {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}

set lines [split [string trimright $good \n] \n]
set rect [lsearch -regexp $lines {^rect }]
faulty garbled.mag [join [lreplace $lines $rect $rect "rect 0 0 1x0 600"] \n]\n
faulty truncated.mag [join [lrange $lines 0 end-1] \n]\n
faulty unknown_layer.mag [join [linsert $lines $rect "<< nolayer >>" "rect 0 0 10 10"] \n]\n
faulty wrong_tech.mag [string map {"tech ihp-sg13g2" "tech nokit"} $good]
faulty missing_subcell.mag [join [linsert $lines end-1 "use nosuchcell x1" \
    "timestamp 0" "transform 1 0 0 0 1 0" "box 0 0 10 10"] \n]\n
faulty empty.mag ""
faulty not_a_layout.txt $good

quit -noprompt
