package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/corner kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce} {
    source [file join $project tcl $part.tcl]
}

# Review case D5: nand4_1 A rising with B and C high and D low, 10 ps into
# 0.5 fF at 0.5 ps. Its stack nodes charge with a current that falls as 1/t,
# so the VPWR charge keeps growing after the current has entered the 1 % band
# at about 8 ns (0.846 fC there, 0.906 fC by 20 ns). The window runs until
# the charge moves by at most 0.01 fC over its last 2 ns.

set hidden_root [file normalize [exec mktemp -d /tmp/isupply-hidden.XXXXXX]]
foreach folder {decks tcl} {
    file link -symbolic [file join $hidden_root $folder] [file join $project $folder]
}
set hidden_corner [corner::read $project tt]
set hidden_cell sky130_fd_sc_hd__nand4_1
files::write [file join $hidden_root build netlists $hidden_cell.sp] \
    [netlist::extract [kit::file_of $hidden_corner spice] $hidden_cell]
set hidden_context [cell::context $hidden_root $hidden_corner]
set hidden_description [cell::describe $hidden_context $hidden_cell]
foreach event [dict get $hidden_description events] {
    if {[dict get $event kind] eq "hidden" && [dict get $event pin] eq "A" && [dict get $event side] eq {B 1 C 1 D 0}} {
        set hidden_event $event
    }
}

# The event at one window extension, reduced with unsettled points kept
proc hidden_run {extension} {
    global hidden_root hidden_context hidden_description hidden_event
    set point [job::point $hidden_context $hidden_description $hidden_event rise 10e-12 0.5e-15 0.5e-12 $extension]
    set job [job::transient $hidden_context $hidden_description $hidden_event base [list $point] {allow_unsettled 1}]
    set folder [file join $hidden_root run$extension]
    files::write [file join $folder deck.sp] [dict get $job deck]
    files::write [file join $folder .spiceinit] [run::spiceinit]
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set settings [dict get $job settings]
    set lines [reduce::point_lines [files::read [file join $folder ngspice.log]] 1 2]
    set here [pwd]
    cd $folder
    try {
        return [reduce::transient_point $settings 0 [lindex [dict get $settings points] 0] [dict get $lines 0]]
    } finally {
        cd $here
    }
}

# Net VPWR charge, leakage before the event taken off, in fC
proc hidden_charge {result} {
    set leakage [expr {[dict get $result leakage_energy] / 1.8}]
    return [format %.3f [expr {([dict get $result charge_vpwr] - $leakage) * 1e15}]]
}

test hidden-1 {the 8 ns window does not hold the charge} -body {
    set result [hidden_run 0]
    list [dict get $result settled] [expr {[hidden_charge $result] < 0.88}]
} -result {0 1}

# The rule settles this event at the first extension, 16 ns, with 0.893 fC
# by our run. The charge goes on growing by about 0.04 fC each time the
# window doubles (0.935 fC by 32 ns), and signoff/pending lists the shortfall
# against the 20 ns charge.
test hidden-2 {the 16 ns window settles between the 8 ns and the 20 ns charge} -body {
    set result [hidden_run 1]
    set charge [hidden_charge $result]
    list [dict get $result settled] [expr {$charge > 0.88 && $charge < 0.906}]
} -result {1 1}

test hidden-3 {the 32 ns window settles above the 20 ns charge} -body {
    set result [hidden_run 2]
    list [dict get $result settled] [expr {[hidden_charge $result] > 0.906}]
} -result {1 1}

file delete -force $hidden_root
cleanupTests
