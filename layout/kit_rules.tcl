# ============================================================================
# kit_rules.tcl    Latch-up tie distance and wide-metal spacing
# ============================================================================

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Lengths are integer nanometres. A line is wide where it is wider than the
# width, and a space is judged where the parallel run is above the run.

set tie_limit  20000
set resolution 5

set metal_rules {
    M1.e    MET1  Metal1       300   1000   220
    M1.f    MET1  Metal1     10000  10000   600
    M2.e    MET2  Metal2       390   1000   240
    M2.f    MET2  Metal2     10000  10000   600
    M3.e    MET3  Metal3       390   1000   240
    M3.f    MET3  Metal3     10000  10000   600
    M4.e    MET4  Metal4       390   1000   240
    M4.f    MET4  Metal4     10000  10000   600
    M5.e    MET5  Metal5       390   1000   240
    M5.f    MET5  Metal5     10000  10000   600
    TM2.bR  MET7  TopMetal2   5000  50000  5000
}

set measured {DIFF PSD NSDBLOCK NWELL PWELLBLK CONT MET1 MET2 MET3 MET4 MET5 MET7}

# Lines that Magic prints while it reads and flattens a sound layout
set quiet_lines {
    {^$}
    {^Loading ".*" from command line\.$}
    {^Cell \S+ read from path }
    {^Scaled magic input cell \S+ geometry by factor of [0-9]+$}
    {^"\S+" has a zero timestamp; it should be written out$}
    {^to establish a correct timestamp\.$}
    {^Processing timestamp mismatches\.$}
    {^Timestamp mismatches found in these cells: }
    {^Warning: Calma reading is not undoable!  I hope that's OK\.$}
    {^Library written using GDS-II Release }
    {^Library name: }
    {^Reading "\S+"\.$}
    {^kit_rules: written$}
}

# A layout that cannot be measured exits with 2, so that it is never taken
# for one with violations (1).
proc refuse {message} {
    puts stderr "kit_rules: $message"
    exit 2
}

proc um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

if {[llength $argv] < 1 || [llength $argv] > 2} {
    refuse "usage: tclsh kit_rules.tcl LAYOUT.mag|LAYOUT.gds ?CELL?"
}
lassign $argv layout cell
set layout [file normalize $layout]
set kind [string tolower [string trimleft [file extension $layout] .]]
if {![file isfile $layout]} {
    refuse "$layout does not exist"
}
if {$kind ni {mag gds}} {
    refuse "$layout is neither a .mag nor a .gds file"
}
if {[file size $layout] == 0} {
    refuse "$layout is empty"
}
if {![info exists env(PDK_ROOT)]} {
    refuse "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file isfile $rcfile]} {
    refuse "$rcfile does not exist"
}
if {[auto_execok magic] eq ""} {
    refuse "magic is not on the path"
}

# Magic skips a line of a .mag that it cannot read and goes on, so the top
# cell's file is read here first.
if {$kind eq "mag"} {
    set channel [open $layout r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set number {-?[0-9]+}
    set grammar [list {^magic$} {^tech \S+$} "^magscale $number $number$" \
        "^timestamp $number$" {^<< [a-z0-9_]+ >>$} "^(rect|box)( $number){4}$" \
        "^tri( $number){4} \[sn]\[ew]?$" {^use \S+( +\S+){0,2}$} \
        "^(array|transform)( $number){6}$" {^(rlabel|flabel|label|port|string) \S}]
    set line_number 0
    foreach line $lines {
        incr line_number
        set known 0
        foreach pattern $grammar {
            incr known [regexp $pattern $line]
        }
        if {!$known} {
            refuse "line $line_number of $layout cannot be read: $line"
        }
    }
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        refuse "$layout does not run from 'magic' to '<< end >>'"
    }
    set tech [lsearch -inline -regexp $lines {^tech }]
    if {$tech ne "tech ihp-sg13g2"} {
        refuse "$layout is not drawn in ihp-sg13g2 ($tech)"
    }
}

# ----------------------------------------------------------------------------
# Flatten and write CIF in Magic
# ----------------------------------------------------------------------------
# CIF holds the kit's mask layers as the GDS would, after Magic has made the
# implants and wells of its own layer types.

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    kit_rules_[pid]]
file mkdir $scratch
set commands [string map [list @KIND@ $kind @LAYOUT@ $layout @CELL@ $cell \
        @FOLDER@ [file dirname $layout] @CIF@ [file join $scratch flat]] {
    if {[catch {
        if {"@KIND@" eq "gds"} {
            gds read {@LAYOUT@}
            set top {@CELL@}
            if {$top eq ""} {
                set top [lsearch -all -inline -not -exact [cellname list top] (UNNAMED)]
            }
        } else {
            addpath {@FOLDER@}
            load {@LAYOUT@}
            set top [cellname list self]
        }
        if {[llength $top] != 1} {
            error "no single top cell: $top"
        }
        if {$top ni [cellname list allcells]} {
            error "no cell $top in the layout"
        }
        load $top
        flatten kit_rules_flat
        load kit_rules_flat
        cif write {@CIF@}
        puts "kit_rules: written"
    } message]} {
        puts "kit_rules: error: $message"
    }
    quit -noprompt
}]
set channel [open [file join $scratch flatten.tcl] w]
puts $channel $commands
close $channel

# Magic run
set here [pwd]
cd $scratch
catch {exec magic -dnull -noconsole -rcfile $rcfile flatten.tcl 2>@1} log
cd $here

# Magic goes on after a file or layer it cannot read and exits with 0, so
# every line it prints after the start must be a known quiet one.
set start [string first "from command line." $log]
set complaints {}
foreach line [split [string range $log [expr {$start < 0 ? 0 : $start}] end] \n] {
    set line [string trim $line]
    set quiet 0
    foreach pattern $quiet_lines {
        incr quiet [regexp $pattern $line]
    }
    if {!$quiet && ![string match "*from command line." $line]} {
        lappend complaints $line
    }
}
if {$start < 0 || [llength $complaints] || ![string match "*kit_rules: written*" $log]} {
    file delete -force $scratch
    if {![llength $complaints]} {
        refuse "Magic wrote no CIF of $layout"
    }
    refuse "Magic did not read $layout: [join $complaints {; }]"
}
set channel [open [file join $scratch flat.cif] r]
set cif_lines [split [read $channel] \n]
close $channel
file delete -force $scratch

# ----------------------------------------------------------------------------
# CIF boxes
# ----------------------------------------------------------------------------
# Shapes are kept as {x0 y0 x1 y1} in nm. The flat cell must hold boxes only
# on the measured layers, because the rules are measured on Manhattan shapes.

foreach name $measured {
    set shapes($name) {}
}
set scale {}
set layer {}
set ended 0
set line_number 0
foreach line $cif_lines {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [regexp {^\([^()]*\);$} $line]} {
        continue
    }
    if {$line eq "End" && !$ended} {
        set ended 1
        continue
    }
    if {$ended || ![regexp {^(.*);$} $line - statement]} {
        refuse "CIF line $line_number cannot be read: $line"
    }
    switch -regexp -matchvar match -- $statement {
        {^DS 1 ([0-9]+) ([0-9]+)$} {
            if {$scale ne ""} {
                refuse "CIF holds more than one cell, so the layout was not flattened"
            }
            set scale [list [expr {10 * [lindex $match 1]}] [lindex $match 2]]
        }
        {^9 \S+$} - {^9[45] .*$} - {^DF$} - {^C 1$} {}
        {^L (\S+)$} {
            set layer [lindex $match 1]
        }
        {^B (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} {
            if {$scale eq "" || $layer eq ""} {
                refuse "CIF line $line_number is outside a cell or layer: $line"
            }
            if {$layer ni $measured} {
                continue
            }
            lassign $match - length width x y
            lassign $scale numerator denominator
            set box {}
            foreach doubled [list [expr {2 * $x - $length}] [expr {2 * $y - $width}] \
                    [expr {2 * $x + $length}] [expr {2 * $y + $width}]] {
                if {$doubled * $numerator % (2 * $denominator)} {
                    refuse "CIF line $line_number is off the 1 nm grid: $line"
                }
                lappend box [expr {$doubled * $numerator / (2 * $denominator)}]
            }
            lappend shapes($layer) $box
        }
        {^P } {
            if {$layer in $measured} {
                refuse "CIF line $line_number is not a box on $layer: $line"
            }
        }
        default {
            refuse "CIF line $line_number cannot be read: $line"
        }
    }
}
if {!$ended || $scale eq ""} {
    refuse "the CIF that Magic wrote is incomplete"
}

# ----------------------------------------------------------------------------
# Region arithmetic
# ----------------------------------------------------------------------------
# Tagged shapes {tag x0 y0 x1 y1} are cut into horizontal slabs at every y
# where one starts or ends. Each slab holds, for every tag, the merged x
# intervals as a flat list {x0 x1 x0 x1 ...}.

proc tagged {tag boxes} {
    return [lmap box $boxes {linsert $box 0 $tag}]
}

proc merge {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x0 x1
        if {[llength $result] && $x0 <= [lindex $result end]} {
            lset result end [expr {max($x1, [lindex $result end])}]
        } else {
            lappend result $x0 $x1
        }
    }
    return $result
}

proc slabs {shapes} {
    set ys {}
    foreach shape $shapes {
        lappend ys [lindex $shape 2] [lindex $shape 4]
    }
    set ys [lsort -integer -unique $ys]
    set order [lsort -integer -index 2 $shapes]
    set next 0
    set active {}
    set result {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        while {$next < [llength $order] && [lindex $order $next 2] <= $y0} {
            lappend active [lindex $order $next]
            incr next
        }
        set active [lmap shape $active {expr {[lindex $shape 4] > $y0 ? $shape : [continue]}}]
        set spans {}
        foreach shape $active {
            dict lappend spans [lindex $shape 0] [list [lindex $shape 1] [lindex $shape 3]]
        }
        if {[dict size $spans]} {
            dict for {tag list} $spans {
                dict set spans $tag [merge $list]
            }
            lappend result [list $y0 $y1 $spans]
        }
    }
    return $result
}

proc spans_of {spans tag} {
    return [expr {[dict exists $spans $tag] ? [dict get $spans $tag] : {}}]
}

proc inside {spans x0 x1} {
    foreach {a b} $spans {
        if {$a <= $x0 && $x1 <= $b} {
            return 1
        }
    }
    return 0
}

# Intersection ("and") or difference ("not") of two interval lists
proc combine {operation first second} {
    set result {}
    set xs [lsort -integer -unique [concat $first $second]]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set in_second [inside $second $x0 $x1]
        if {![inside $first $x0 $x1] || $in_second != ($operation eq "and")} {
            continue
        }
        if {[llength $result] && [lindex $result end] == $x0} {
            lset result end $x1
        } else {
            lappend result $x0 $x1
        }
    }
    return $result
}

# Intervals gathered slab by slab into boxes, joined up vertically where an
# interval carries on unchanged
proc stack {listName lastName y0 y1 spans} {
    upvar 1 $listName boxes $lastName last
    foreach {a b} $spans {
        if {[dict exists $last "$a $b"] && [lindex $boxes [dict get $last "$a $b"] 3] == $y0} {
            lset boxes [dict get $last "$a $b"] 3 $y1
        } else {
            dict set last "$a $b" [llength $boxes]
            lappend boxes [list $a $y0 $b $y1]
        }
    }
}

# Union of boxes, every interval moved out by delta (in by a negative delta)
proc resized {boxes delta} {
    set result {}
    set last {}
    foreach slab [slabs [tagged m $boxes]] {
        lassign $slab y0 y1 spans
        set moved {}
        foreach {x0 x1} [dict get $spans m] {
            if {$x1 - $x0 + 2 * $delta > 0} {
                lappend moved [expr {$x0 - $delta}] [expr {$x1 + $delta}]
            }
        }
        stack result last $y0 $y1 $moved
    }
    return $result
}

proc transposed {boxes} {
    return [lmap box $boxes {lassign $box x0 y0 x1 y1; list $y0 $x0 $y1 $x1}]
}

# Parts of the region wider than width in both directions: opening by a
# square, as erosion and dilation in x and in y in turn
proc wide_part {boxes width} {
    set half [expr {$width / 2}]
    set boxes [transposed [resized $boxes -$half]]
    set boxes [transposed [resized [resized $boxes -$half] $half]]
    return [resized [resized $boxes $half] 0]
}

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# In every slab, two neighbouring metal intervals closer than the space are
# a candidate when the wide part reaches the facing edge of either one. The
# same pair of edges in adjoining slabs makes one parallel run, and a run
# above the limit is a violation. Only edges that face each other directly
# are paired, and the transposed layout gives the spaces in y.
#
# Two wide lines that face each other, and a slot inside one shape, are
# judged like any other pair, although the kit deck reports neither.

proc close_runs {metal wide space run} {
    set open {}
    set runs {}
    foreach slab [slabs [concat [tagged m $metal] [tagged w $wide]]] {
        lassign $slab y0 y1 spans
        set metal_spans [spans_of $spans m]
        set edges {}
        foreach {a b} [spans_of $spans w] {
            dict set edges "right $b" 1
            dict set edges "left $a" 1
        }
        foreach {- near} [lrange $metal_spans 0 end-2] {far -} [lrange $metal_spans 2 end] {
            if {$far - $near >= $space} {
                continue
            }
            foreach edge [list "right $near" "left $far"] {
                if {![dict exists $edges $edge]} {
                    continue
                }
                set key [list $edge $near $far]
                if {[dict exists $open $key] && [lindex [dict get $open $key] 1] == $y0} {
                    dict set open $key [list [lindex [dict get $open $key] 0] $y1]
                    continue
                }
                if {[dict exists $open $key]} {
                    lappend runs [list $near $far {*}[dict get $open $key]]
                }
                dict set open $key [list $y0 $y1]
            }
        }
    }
    dict for {key span} $open {
        lappend runs [list {*}[lrange $key 1 2] {*}$span]
    }
    set result {}
    foreach found $runs {
        lassign $found near far start end
        if {$end - $start > $run} {
            lappend result [list $near $start $far $end]
        }
    }
    return $result
}

proc violations {metal width space run} {
    set wide [wide_part $metal $width]
    set found [close_runs $metal $wide $space $run]
    lappend found {*}[transposed [close_runs [transposed $metal] [transposed $wide] \
        $space $run]]
    return [lsort -unique $found]
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# Layers as the kit deck derives them: N+ area is Activ not pSD and not
# nSD:block, a tie is Activ and pSD, and both lie outside NWell and
# PWell:block. Here a tie must also hold a contact, and touching tie boxes
# make one tie.

proc overlap {first second} {
    lassign $first x0 y0 x1 y1
    lassign $second a0 b0 a1 b1
    return [list [expr {min($x1, $a1) - max($x0, $a0)}] [expr {min($y1, $b1) - max($y0, $b0)}]]
}

proc touch {first second} {
    lassign [overlap $first $second] across along
    return [expr {($across > 0 && $along >= 0) || ($across >= 0 && $along > 0)}]
}

proc tie_areas {} {
    global shapes
    set layout {}
    foreach {tag name} {diff DIFF psd PSD block NSDBLOCK well NWELL well PWELLBLK} {
        lappend layout {*}[tagged $tag $shapes($name)]
    }
    set nplus {}
    set ptap {}
    set last_nplus {}
    set last_ptap {}

    # N+ area and tie boxes, slab by slab
    foreach slab [slabs $layout] {
        lassign $slab y0 y1 spans
        foreach tag {diff psd block well} {
            set $tag [spans_of $spans $tag]
        }
        stack nplus last_nplus $y0 $y1 \
            [combine not [combine not [combine not $diff $psd] $block] $well]
        stack ptap last_ptap $y0 $y1 [combine not [combine and $diff $psd] $well]
    }

    # Ties spread from every box that holds a contact
    set tied {}
    foreach box $ptap {
        foreach contact $shapes(CONT) {
            lassign [overlap $box $contact] across along
            if {$across > 0 && $along > 0} {
                lappend tied $box
                break
            }
        }
    }
    set ties {}
    while {[llength $tied]} {
        set box [lindex $tied end]
        set tied [lreplace $tied end end]
        if {$box in $ties} {
            continue
        }
        lappend ties $box
        lappend tied {*}[lmap other $ptap {expr {[touch $box $other] ? $other : [continue]}}]
    }
    return [list $nplus $ties]
}

proc distance {x y box} {
    lassign $box x0 y0 x1 y1
    return [expr {hypot(max($x0 - $x, 0, $x - $x1), max($y0 - $y, 0, $y - $y1))}]
}

proc gap {box tie} {
    lassign $box x0 y0 x1 y1
    lassign $tie a0 b0 a1 b1
    return [expr {hypot(max($a0 - $x1, 0, $x0 - $a1), max($b0 - $y1, 0, $y0 - $b1))}]
}

proc corners {box} {
    lassign $box x0 y0 x1 y1
    return [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1]
}

proc farthest_corner {box tie} {
    return [tcl::mathfunc::max {*}[lmap {x y} [corners $box] {distance $x $y $tie}]]
}

# Farthest point of the N+ area from its nearest tie, by branch and bound.
# The distance to one tie box is convex, so its largest value over a piece
# is at a corner and bounds the piece from above; the nearest tie at the
# corners bounds it from below. Pieces are halved until the bounds meet
# within the tolerance, so the result exceeds the true figure by at most
# that much.
proc worst_distance {nplus ties tolerance} {
    set lower 0.0
    set upper 0.0
    foreach area $nplus {
        set bound [tcl::mathfunc::min {*}[lmap tie $ties {farthest_corner $area $tie}]]
        set near [lmap tie $ties {expr {[gap $area $tie] <= $bound ? $tie : [continue]}}]
        set pieces [list $area]
        while {[llength $pieces]} {
            set piece [lindex $pieces end]
            set pieces [lreplace $pieces end end]
            set low [tcl::mathfunc::max {*}[lmap {x y} [corners $piece] {
                tcl::mathfunc::min {*}[lmap tie $near {distance $x $y $tie}]}]]
            set high [tcl::mathfunc::min {*}[lmap tie $near {farthest_corner $piece $tie}]]
            set lower [expr {max($lower, $low)}]
            lassign $piece x0 y0 x1 y1
            if {$high <= $lower + $tolerance} {
                set upper [expr {max($upper, $high)}]
            } elseif {$x1 - $x0 >= $y1 - $y0} {
                set middle [expr {($x0 + $x1) / 2.0}]
                lappend pieces [list $x0 $y0 $middle $y1] [list $middle $y0 $x1 $y1]
            } else {
                set middle [expr {($y0 + $y1) / 2.0}]
                lappend pieces [list $x0 $y0 $x1 $middle] [list $x0 $middle $x1 $y1]
            }
        }
    }
    return $upper
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set failed {}
set line_format "%-7s %-10s %-50s %-18s %s"

# LU.b
lassign [tie_areas] nplus ties
if {![llength $nplus]} {
    set figure "no N+ area"
    set verdict N/A
} elseif {![llength $ties]} {
    set figure "no substrate tie"
    set verdict FAIL
} else {
    set worst [worst_distance $nplus $ties $resolution]
    set figure [format "worst %.3f um" [expr {$worst / 1000.0}]]
    set verdict [expr {$worst <= $tie_limit ? "PASS" : "FAIL"}]
}
puts [format $line_format LU.b Activ "N+ area within [um $tie_limit] um of a substrate tie" \
    $figure $verdict]
if {$verdict eq "FAIL"} {
    lappend failed LU.b
}

# Wide-metal rules, with the first places of each on stderr
foreach {name layer title width run space} $metal_rules {
    set found [violations $shapes($layer) $width $space $run]
    set verdict [expr {[llength $found] ? "FAIL" : "PASS"}]
    puts [format $line_format $name $title \
        "space [um $space] um, wider than [um $width] um, run above [um $run] um" \
        "violations [llength $found]" $verdict]
    foreach gap [lrange $found 0 19] {
        lassign $gap x0 y0 x1 y1
        puts stderr "kit_rules: $name space ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
    }
    if {[llength $found]} {
        lappend failed $name
    }
}

if {[llength $failed]} {
    puts "KIT RULES FAIL ([join $failed {, }])"
    exit 1
}
puts "KIT RULES PASS"
