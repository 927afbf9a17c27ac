package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files run/deck kit/logic characterise/grid run/job characterise/cell characterise/load} {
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

# How much the sweep's delay at a point's load lengthens its window. By hand
# the delays are 100 ps below 1 fF, 550 ps at 50.5 fF and 1909 ps at 200 fF
# on the sweep's line, and the window ends on the 8 ps grain, so the window
# grows by 96, 552 and 1904 ps.
proc load_point_stop {delays load} {
    global load_context
    set description [dict create name X sweep {1e-15 50e-12 1e-13 50e-12}]
    if {$delays ne "none"} {
        dict set description sweep_delay $delays
    }
    set event [dict create pin A side {} kind arc sense positive_unate]
    set point [job::point $load_context $description $event rise 10e-12 $load 1e-12]
    format %.4g [expr {[dict get $point stop] - [job::stop $load_context 10e-12 rise 50e-12]}]
}

test load-window-2 {below the first swept load, between loads, and past the last} -body {
    list [load_point_stop {1e-15 100e-12 1e-13 1e-9} 0.5e-15] \
        [load_point_stop {1e-15 100e-12 1e-13 1e-9} 5.05e-14] \
        [load_point_stop {1e-15 100e-12 1e-13 1e-9} 2e-13]
} -result {9.6e-11 5.52e-10 1.904e-09}

test load-window-3 {a delay that the sweep line takes below zero counts as none} -body {
    load_point_stop {1e-15 100e-12 1e-13 50e-12} 2e-12
} -result 0

test load-window-4 {a hidden event takes no delay} -body {
    set context $load_context
    dict set context corner window hidden_settle 8e-9
    set description [dict create name X sweep {1e-15 50e-12 1e-13 50e-12} sweep_delay {1e-15 1e-9 1e-13 1e-9}]
    set event [dict create pin A side {B 1} kind hidden output 0]
    set point [job::point $context $description $event rise 10e-12 1e-15 1e-12]
    expr {[dict get $point stop] == [job::stop $context 10e-12 rise 2e-9]}
} -result 1

test load-window-5 {an arc whose sweep has no delays} -body {
    load_point_stop none 1e-15
} -returnCodes error -result {key "sweep_delay" not known in dictionary}

cleanupTests
