package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {files kit netlist deck logic measure cache run job cell step} {
    source [file join $project tcl $part.tcl]
}

set floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}
set context [dict create corner [dict create step [dict create tolerance_pct 0.5 floors $floors]]]
set description [dict create name sky130_fd_sc_hd__nand4_1 inputs {A B C D} output Y \
    events [list [dict create pin A side {B 1 C 1 D 1} kind arc sense negative_unate] \
        [dict create pin B side {A 0 C 1 D 1} kind hidden output 1]]]

# Figures of one corner point, the same at either step unless changed
proc step_point {edge step args} {
    return [dict merge [dict create edge $edge output_edge [expr {$edge eq "rise" ? "fall" : "rise"}] \
        slew 1e-11 load 5e-16 step $step invariant 1 \
        delay 100e-12 transition 50e-12 peak_vpwr 1e-3 peak_vgnd 1e-3 \
        charge_vpwr 0.05e-15 charge_vgnd 0.05e-15] [dict create {*}$args]]
}

# Results as run::jobs returns them, one job an edge and a step
proc step_results {points} {
    set results [dict create]
    foreach point $points {
        set part [dict get $point edge]-[format %.3gps [expr {[dict get $point step] * 1e12}]]
        dict update results sky130_fd_sc_hd__nand4_1.step.A.B1C1D1.$part job {
            dict set job identity [dict create cell sky130_fd_sc_hd__nand4_1 pass step pin A \
                state B1C1D1 edge [dict get $point edge] step [dict get $point step] piece 1]
            dict lappend job points $point
        }
    }
    return $results
}

proc step_compare {points} {
    global context description
    set row [step::compare $context $description [step_results $points] 8e-12 4e-12]
    return [list [dict get $row settled] [format %.3g [dict get $row worst]] [dict get $row where]]
}

# TOLERANCE

test step-delay-1 {a delay 0.49 % off, above its floor} -body {
    step_compare [list [step_point rise 8e-12 delay 100.49e-12] [step_point rise 4e-12]]
} -result {1 0.98 {delay moves 4.9e-13 (0.49 %), A rise at 1e-11 s, 5e-16 F}}

test step-delay-2 {a delay 0.51 % off, above its floor} -body {
    step_compare [list [step_point rise 8e-12 delay 100.51e-12] [step_point rise 4e-12]]
} -result {0 1.02 {delay moves 5.1e-13 (0.51 %), A rise at 1e-11 s, 5e-16 F}}

# FLOORS

test step-charge-1 {a 0.05 fC charge moving 0.009 fC} -body {
    step_compare [list [step_point fall 8e-12 charge_vgnd 0.059e-15] [step_point fall 4e-12]]
} -result {1 0.9 {charge_vgnd moves 9e-18 (18 %), A fall at 1e-11 s, 5e-16 F}}

test step-charge-2 {a 0.05 fC charge moving 0.011 fC} -body {
    step_compare [list [step_point fall 8e-12 charge_vpwr 0.039e-15] [step_point fall 4e-12]]
} -result {0 1.1 {charge_vpwr moves 1.1e-17 (22 %), A fall at 1e-11 s, 5e-16 F}}

# CHARGE INVARIANT

test step-invariant-1 {the coarse step breaks the invariant} -body {
    step_compare [list [step_point rise 8e-12 invariant 0] [step_point rise 4e-12]]
} -result {0 inf {charge invariant broken, A rise at 1e-11 s, 5e-16 F}}

test step-invariant-2 {the fine step breaks the invariant} -body {
    step_compare [list [step_point rise 8e-12] [step_point rise 4e-12 invariant 0]]
} -result {0 inf {charge invariant broken, A rise at 1e-11 s, 5e-16 F}}

# WORST FIGURE

test step-worst-1 {two figures off at two points, both orders of the points} -body {
    set slow [list [step_point rise 8e-12 delay 101e-12] [step_point rise 4e-12]]
    set sharp [list [step_point fall 8e-12 transition 50.75e-12] [step_point fall 4e-12]]
    list [step_compare [concat $slow $sharp]] [step_compare [concat $sharp $slow]]
} -result [lrepeat 2 {0 3 {transition moves 7.5e-13 (1.5 %), A fall at 1e-11 s, 5e-16 F}}]

test step-worst-2 {two figures off at one point, both orders of the floors} -body {
    set points [list [step_point rise 8e-12 transition 50.75e-12 peak_vpwr 1.01e-3] [step_point rise 4e-12]]
    set forward [step_compare $points]
    set reversed {}
    foreach {figure floor} $floors {
        set reversed [linsert $reversed 0 $figure $floor]
    }
    dict set context corner step floors $reversed
    list $forward [step_compare $points]
} -cleanup {
    dict set context corner step floors $floors
} -result [lrepeat 2 {0 3 {transition moves 7.5e-13 (1.5 %), A rise at 1e-11 s, 5e-16 F}}]

cleanupTests
