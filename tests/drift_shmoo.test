# ============================================================================
# drift_shmoo.test    Known answers of the drift shmoo on the model
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set scratch [file join $root build tests drift_shmoo]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# ----------------------------------------------------------------------------
# Run folders with one parameter set everywhere
# ----------------------------------------------------------------------------
# tests/cases/drift/typical.txt holds the typical corner's parameters of one
# model bench run. A point can be given a slower slow cell or lose a line.

set corners {tt ss_cold ff_hot sf_cold fs_hot}
set supplies {0.8 0.9 1.1 1.3}
set temps {-20 27 85}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc runs {name {changes {}}} {
    global scratch corners supplies temps root
    set base [slurp [file join $root tests cases drift typical.txt]]
    set folder [file join $scratch $name runs]
    foreach corner $corners {
        foreach supply $supplies {
            foreach temp $temps {
                set point ${corner}_temp_[format %.1f $temp]_vdd_$supply
                file mkdir [file join $folder $point]
                set text $base
                if {[dict exists $changes $point]} {
                    set text [string map [dict get $changes $point] $text]
                }
                set channel [open [file join $folder $point model_parameters.txt] w]
                puts -nonewline $channel $text
                close $channel
            }
        }
    }
    return $folder
}

proc shmoo {name {changes {}}} {
    global scratch root
    set folder [runs $name $changes]
    set table [file join $scratch $name table.txt]
    exec tclsh [file join $root model drift_shmoo.tcl] collect $folder $table
    return [exec tclsh [file join $root model drift_shmoo.tcl] run $table \
                [file join $scratch $name out]]
}

# slow cell's line of typical.txt, and one far slower
set slow_line {sense_slow_ns     0.3945}
set slower    {sense_slow_ns     5.0}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test same_everywhere {one parameter set at every point reads right} -body {
    shmoo same
} -result "drift_lock_failures = 0\ndrift_errors = 0\ndrift_errors_0v8 = 0"

# The slow cell at ss, 1.3 V, 85 C is read wrong after each of the 4 locks
# at the ends and the 2 at 0.8 V, 16 bits each. At ss, 0.8 V, 85 C it counts
# only in the stretch figure, 6 times 16.
test slow_point_end {a slow point at an end counts once a lock} -body {
    shmoo slow_end [list ss_cold_temp_85.0_vdd_1.3 [list $slow_line $slower]]
} -result "drift_lock_failures = 0\ndrift_errors = 64\ndrift_errors_0v8 = 32"

test slow_point_stretch {a slow point at 0.8 V counts as stretch only} -body {
    shmoo slow_stretch [list ss_cold_temp_85.0_vdd_0.8 [list $slow_line $slower]]
} -result "drift_lock_failures = 0\ndrift_errors = 0\ndrift_errors_0v8 = 96"

test missing_line {a point without a parameter fails} -body {
    shmoo missing [list fs_hot_temp_27.0_vdd_1.1 [list $slow_line ""]]
} -returnCodes error -match glob -result "*no sense_slow_ns in*"

test garbled_table {an unreadable line of the table fails} -body {
    set table [file join $scratch garbled.txt]
    exec tclsh [file join $root model drift_shmoo.tcl] collect [runs garbled] $table
    set channel [open $table a]
    puts $channel "  wordline_ns fast"
    close $channel
    exec tclsh [file join $root model drift_shmoo.tcl] run $table [file join $scratch garbled out]
} -returnCodes error -match glob -result "*unreadable*"

test missing_point {a run folder that is not there fails} -body {
    set folder [runs gap]
    file delete -force [file join $folder sf_cold_temp_-20.0_vdd_0.9]
    exec tclsh [file join $root model drift_shmoo.tcl] collect $folder \
        [file join $scratch gap.txt]
} -returnCodes error -match glob -result "*no parameters in*"

cleanupTests
if {$::tcltest::numTests(Failed)} { exit 1 }
