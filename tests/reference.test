package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure characterise/grid run/cache run/run run/job characterise/cell devices/device kit/chain characterise/unseen devices/reference} {
    source [file join $project tcl $part.tcl]
}
set reference_corner [corner::read $project tt]

# TRAINING GRID

# By hand: 10 ps to 1.5 ns has its geometric middle at sqrt(10 x 1500) =
# 122.47 ps, and 0.5 fF to 112 fF at 7.483 fF
test reference-training-1 {corners, edge midpoints and centre on log scales} -body {
    reference::training $reference_corner 112e-15
} -result {{1e-11 1.22474e-10 1.5e-09} {5e-16 7.48331e-15 1.12e-13}}

# POINTS

set reference_root [makeDirectory reference_root]
foreach name {isupply_refinv_hd isupply_refinv_lvt} {
    files::write [file join $reference_root build netlists $name.sp] [chain::netlist $reference_corner $name]
}
set reference_context [dict create root $reference_root corner $reference_corner \
    header {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}]

proc reference_description {name} {
    set description [cell::describe $::reference_context $name]
    dict set description largest_load 112e-15
    dict set description sweep {1e-15 50e-12 1e-13 1e-9}
    dict set description sweep_delay {1e-15 20e-12 1e-13 500e-12}
    return $description
}

test reference-points-1 {nine training points an edge at the floor step, twelve unseen between them} -body {
    set points [reference::points $reference_context [reference_description isupply_refinv_hd]]
    set training [dict get $points training]
    set unseen [dict get $points unseen]
    set grid [reference::training $reference_corner 112e-15]
    set off 0
    foreach point $unseen {
        if {[unseen::near [dict get $point slew] [lindex $grid 0] 0.1] || [unseen::near [dict get $point load] [lindex $grid 1] 0.1]} {
            incr off
        }
    }
    list [llength $training] [llength $unseen] [lsort -unique [lmap point [concat $training $unseen] {dict get $point step}]] \
        [llength [lsearch -all -index 1 [lmap point $training {list x [dict get $point edge]}] rise]] $off
} -result {18 24 0.0625e-12 9 0}

test reference-points-2 {two inverters draw different unseen points} -body {
    set hd [dict get [reference::points $reference_context [reference_description isupply_refinv_hd]] unseen]
    set lvt [dict get [reference::points $reference_context [reference_description isupply_refinv_lvt]] unseen]
    expr {[lmap point $hd {dict get $point slew}] ne [lmap point $lvt {dict get $point slew}]}
} -result 1

test reference-describe-1 {each reference inverter inverts at its own supply} -body {
    set hd [cell::describe $reference_context isupply_refinv_hd]
    list [dict get $hd function] [dict get $hd vdd] [chain::supply $reference_corner isupply_refinv_5v0] \
        [lsort -unique [lmap size [dict values [chain::sizes $reference_corner isupply_refinv_hd]] {dict get $size device}]]
} -result {!A 1.8 5.0 {nfet_01v8 pfet_01v8_hvt}}

cleanupTests
