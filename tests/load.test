package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {files deck logic grid job cell load} {
    source [file join $project tcl $part.tcl]
}

set load_context [dict create corner [dict create \
    slew {minimum 10e-12 maximum 1.5e-9} \
    largest_load {round 1e-15} \
    step {candidates {8e-12 4e-12}} \
    window {lead 20e-12 settle 100e-12 settle_per_slew 4} \
    edge {blend 0.1 segments 16}] \
    header {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}]
set load_description [dict create name X events [list [dict create pin A side {} kind arc sense positive_unate]]]

# A load sweep of one arc: points of {edge load transition delay}
proc load_results {points} {
    set runs [lmap point $points {
        lassign $point edge load transition delay
        dict create edge $edge slew 100e-12 load $load transition $transition delay $delay
    }]
    return [dict create X.load.A.none [dict create identity {cell X pass load pin A state none} points $runs]]
}

# SWEEP DELAYS

# By hand the rise slew reaches 1.5 ns at 1 + 1.4/1.9 x 99 = 73.9 fF, 74 fF
# rounded up
test load-delay-1 {the larger delay of the two edges at each load, in both orders} -body {
    set results [load_results {
        {rise 1e-15 0.1e-9 30e-12} {rise 1e-13 2e-9 300e-12}
        {fall 1e-15 0.1e-9 40e-12} {fall 1e-13 2e-9 200e-12}
    }]
    lassign [load::largest $load_context $load_description $results] largest sweep delays
    list [format %.4g $largest] $delays
} -result {7.4e-14 {1e-15 40e-12 1e-13 300e-12}}

test load-delay-2 {a point without a delay adds none} -body {
    set results [load_results {
        {rise 1e-15 0.1e-9 30e-12} {rise 1e-13 2e-9 300e-12}
        {fall 1e-15 0.1e-9 40e-12} {fall 1e-13 2e-9 200e-12}
    }]
    dict set results X.load.A.none points [lreplace [dict get $results X.load.A.none points] 0 0 \
        [dict create edge rise slew 100e-12 load 1e-15 transition 0.1e-9]]
    lindex [load::largest $load_context $load_description $results] 2
} -result {1e-15 40e-12 1e-13 300e-12}

# WINDOW

# By hand: a 10 ps slew is a 16.667 ps ramp and an 18.333 ps edge, so the
# window ends at 20 + 18.333 + 100 + 4 x 50 = 338.3 ps, 344 ps on the 8 ps
# grain, and 1 ns of expected delay moves it to 1344 ps
test load-window-1 {the expected delay lengthens the window by itself} -body {
    list [format %.4g [job::stop $load_context 10e-12 rise 50e-12]] \
        [format %.4g [job::stop $load_context 10e-12 rise 50e-12 1e-9]]
} -result {3.44e-10 1.344e-09}

cleanupTests
