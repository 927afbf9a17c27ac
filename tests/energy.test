package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/reduce} {
    source [file join $project tcl $part.tcl]
}

# One transient job of clkinv_8 at 50 ps and 20 fF, input rise and input fall,
# run by ngspice in a test-local root whose decks and code are the project's
proc energy_run {project root} {
    set corner [dict create]
    source [file join $project config tt.tcl]
    foreach folder {decks tcl} {
        file link -symbolic [file join $root $folder] [file join $project $folder]
    }
    set cell sky130_fd_sc_hd__clkinv_8
    files::write [file join $root build netlists $cell.sp] \
        [netlist::extract [kit::file_of $corner spice] $cell]
    set context [cell::context $root $corner]
    set description [cell::describe $context $cell]
    # A flat expected output slew of 100 ps and delay of 50 ps, well above
    # clkinv_8's at 20 fF
    dict set description sweep {0.5e-15 100e-12 1e-12 100e-12}
    dict set description sweep_delay {0.5e-15 50e-12 1e-12 50e-12}
    set event [lindex [cell::arcs $description] 0]
    set points [lmap edge {rise fall} {
        job::point $context $description $event $edge 50e-12 20e-15 1e-12
    }]
    set job [job::transient $context $description $event base $points]

    set folder [file join $root build run [dict get $job name]]
    files::write [file join $folder deck.sp] [dict get $job deck]
    files::write [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set log [files::read [file join $folder ngspice.log]]
    set settings [dict get $job settings]
    set lines [reduce::point_lines $log 2 2]

    # Reduced figures, with the wave files left in place
    set reduced {}
    set here [pwd]
    cd $folder
    try {
        foreach index {0 1} point [dict get $settings points] {
            lappend reduced [reduce::transient_point $settings $index $point [dict get $lines $index]]
        }
    } finally {
        cd $here
    }
    return [dict create folder $folder settings $settings reduced $reduced \
        lead [dict get $corner window lead] vdd [dict get $corner vdd]]
}

# Hand calculation from the raw binary file, read here on its own: VDD times
# the trapezoid sum of -i(vpwr), less C VDD swing on an output rise, less the
# first sample's current, which is the DC leakage before the input moves, over
# the whole window
proc hand_energy {path vdd load output_edge middle} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    set names {}
    foreach line [split [string range $data 0 $marker-1] \n] {
        if {[regexp {^\t[0-9]+\t(\S+)\t} $line -> name]} {
            lappend names $name
        }
    }
    binary scan [string range $data $marker+8 end] q* values
    set width [llength $names]
    set rows [expr {[llength $values] / $width}]
    set charge 0.0
    for {set row 0} {$row < $rows} {incr row} {
        set time [lindex $values [expr {$row * $width + [lsearch $names time]}]]
        set current [expr {-[lindex $values [expr {$row * $width + [lsearch $names i(vpwr)]}]]}]
        set output [lindex $values [expr {$row * $width + [lsearch $names v(y)]}]]
        if {$row == 0} {
            lassign [list $time $current $output] first_time first_current first_output
        } else {
            set charge [expr {$charge + 0.5 * ($current + $last_current) * ($time - $last_time)}]
        }
        lassign [list $time $current $output] last_time last_current last_output
    }
    set swing [expr {$last_output - $first_output}]
    set load_energy [expr {$output_edge eq "rise" ? $load * $vdd * $swing : 0.0}]
    set leakage [expr {$vdd * $first_current * ($last_time - $first_time)}]
    return [expr {$vdd * $charge - $load_energy - $leakage}]
}

proc within_2_pct {value reference} {
    expr {abs($value - $reference) <= 0.02 * abs($reference)}
}

set energy_root [file normalize [exec mktemp -d /tmp/isupply-energy.XXXXXX]]

test energy-1 {the clkinv_8 job runs and keeps its waves} -body {
    set run [energy_run $project $energy_root]
    lsort [glob -tails -directory [dict get $run folder] wave*]
} -result {wave0 wave1}

test energy-6 {the deck holds the subcircuit and no path of the checkout} -body {
    set channel [open [file join [dict get $run folder] deck.sp] r]
    set deck [read $channel]
    close $channel
    list [expr {[string first $energy_root $deck] < 0}] \
        [regexp -line {^\.subckt sky130_fd_sc_hd__clkinv_8 } $deck]
} -result {1 1}

# The ramp is a straight line, so its 50 % point is lead + (slew / 0.6) / 2
set hand {}
catch {
    set middle [expr {[dict get $run lead] + 50e-12 / 0.6 / 2}]
    foreach index {0 1} point [dict get $run settings points] {
        lappend hand [hand_energy [file join [dict get $run folder] wave$index] \
            [dict get $run vdd] 20e-15 [dict get $point output_edge] $middle]
    }
}

test energy-2 {input fall, output rise: reduced against the hand calculation} -body {
    within_2_pct [dict get [lindex [dict get $run reduced] 1] energy] [lindex $hand 1]
} -result 1

test energy-3 {input rise, output fall: reduced against the hand calculation} -body {
    within_2_pct [dict get [lindex [dict get $run reduced] 0] energy] [lindex $hand 0]
} -result 1

test energy-4 {the edges differ by more than 10 %, so a swapped edge fails} -body {
    lassign $hand input_rise input_fall
    list [expr {abs($input_rise - $input_fall) > 0.1 * max(abs($input_rise), abs($input_fall))}] \
        [within_2_pct [dict get [lindex [dict get $run reduced] 0] energy] $input_fall] \
        [within_2_pct [dict get [lindex [dict get $run reduced] 1] energy] $input_rise]
} -result {1 0 0}

test energy-5 {twice the value, or the load term left in, falls outside 2 %} -body {
    set reduced [dict get [lindex [dict get $run reduced] 1] energy]
    set load_energy [expr {20e-15 * 1.8 * 1.8}]
    list [within_2_pct [expr {2 * $reduced}] [lindex $hand 1]] \
        [within_2_pct [expr {$reduced + $load_energy}] [lindex $hand 1]]
} -result {0 0}

file delete -force $energy_root
cleanupTests
