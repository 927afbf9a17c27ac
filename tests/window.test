package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/deck characterise/reduce} {
    source [file join $project tcl $part.tcl]
}

proc near {expected actual {relative 1e-9}} {
    expr {abs($expected - $actual) <= $relative * max(abs($expected), abs($actual), 1e-300)}
}

proc window_trapezoid {times values} {
    set sum 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set sum [expr {$sum + 0.5 * ([lindex $values $i] + [lindex $values $i-1]) \
            * ([lindex $times $i] - [lindex $times $i-1])}]
    }
    return $sum
}

# Input A rising over 20 to 40 ps after 0.4 uA of VPWR leakage. VPWR peaks
# at 100 uA and VGND at 60 uA, and the window closes at 400 ps. As an arc the
# output falls over 30 to 60 ps, as a hidden event it stays high.
set window_times {0 1e-11 2e-11 3e-11 4e-11 6e-11 1e-10 2e-10 4e-10}
set window_leakage 0.4e-6
set window_input {0 0 0 0.9 1.8 1.8 1.8 1.8 1.8}
set window_supply {0.4e-6 0.4e-6 0.4e-6 100e-6 40e-6 10e-6 3e-6 1.5e-6}
set window_ground {0.3e-6 0.3e-6 0.3e-6 20e-6 60e-6 15e-6 2e-6 0.3e-6 0.3e-6}
set window_stimulus {0 0 0 -5e-6 5e-6 0 0 0 0}
set window_falling {1.8 1.8 1.8 1.8 0.9 0 0 0}
set window_high {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}

set window_job [dict create kind transient vdd 1.8 \
    header {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1} \
    input A output Y stimulus vin_a settled_pct 1 lead 20e-12 \
    charge_stretch 200e-12 charge_pct 0.5 charge_floor 2e-16 \
    charge_agreement {pct 0.5 absolute 1e-17} allow_unsettled 0 invariant fatal]
set window_arc [dict replace $window_job points [list [dict create edge rise output_edge fall \
    slew 16e-12 load 5e-16 step 1e-12 stop 4e-10]]]
set window_hidden [dict replace $window_job points [list [dict create edge rise output_edge none output_level 1 \
    slew 16e-12 load 5e-16 step 1e-12 stop 4e-10]]]

# Writes wave0 with the given last VPWR current drawn and output, and reduces
# it with the charges that ngspice's meas integ would print
proc window_reduce {job supply_end output} {
    global window_times window_input window_supply window_ground window_stimulus
    set supply [concat $window_supply [list $supply_end]]
    set vpwr [lmap current $supply {expr {-$current}}]
    set lines [list " time v(a) v(y) i(vpwr) i(vgnd) i(vin_a)"]
    foreach time $window_times a $window_input y $output power $vpwr ground $window_ground input $window_stimulus {
        lappend lines " $time $a $y $power $ground $input"
    }
    set charges [list [window_trapezoid $window_times $vpwr] [window_trapezoid $window_times $window_ground]]
    set folder [file normalize [exec mktemp -d /tmp/isupply-window.XXXXXX]]
    set here [pwd]
    try {
        set channel [open [file join $folder wave0] w]
        puts $channel [join $lines \n]
        close $channel
        cd $folder
        return [reduce::transient_point $job 0 [lindex [dict get $job points] 0] $charges]
    } finally {
        cd $here
        file delete -force $folder
    }
}

# The last VPWR current at which the net VPWR charge of the last 200 ps is
# share times the allowance: the larger of charge_pct of the net charge of
# the window and the floor
proc window_supply_end {share floor} {
    global window_times window_supply window_leakage
    set leak_last [expr {$window_leakage * 200e-12}]
    set leak_all [expr {$window_leakage * 4e-10}]
    set base [expr {[window_trapezoid $window_times [concat $window_supply 0.0]] - $leak_all}]
    set last_base [expr {0.5 * 1.5e-6 * 200e-12 - $leak_last}]
    # Both the net charge and the last stretch grow by 100 ps times the end current
    set end [expr {($share * 0.005 * $base - $last_base) / (100e-12 * (1 - $share * 0.005))}]
    if {$share * 0.005 * ($base + 100e-12 * $end) < $floor} {
        set end [expr {($share * $floor - $last_base) / 100e-12}]
    }
    return $end
}

# SETTLING OF AN ARC

test window-settle-1 {VPWR ends 0.99 % of its peak above the leakage} -body {
    set supply_end [expr {$window_leakage + 0.99e-6}]
    set result [window_reduce $window_arc $supply_end [concat $window_falling 0]]
    set charge [window_trapezoid $window_times [concat $window_supply [list $supply_end]]]
    set leakage_energy [expr {1.8 * $window_leakage * 4e-10}]
    list [dict get $result settled] [near $leakage_energy [dict get $result leakage_energy]] \
        [near [expr {1.8 * $charge - $leakage_energy}] [dict get $result energy]]
} -result {1 1 1}

test window-settle-2 {VPWR ends 1.01 % of its peak above the leakage} -body {
    window_reduce $window_arc [expr {$window_leakage + 1.01e-6}] [concat $window_falling 0]
} -returnCodes error -result {point 0: not settled by 4e-10 s (output at 0 V against 0.0 V, VPWR 1.01e-06 A off its leakage)}

test window-settle-3 {output 1.5 % above its rail} -body {
    window_reduce $window_arc [expr {$window_leakage + 0.5e-6}] [concat $window_falling 0.027]
} -returnCodes error -result {point 0: not settled by 4e-10 s (output at 0.027 V against 0.0 V)}

test window-settle-4 {VPWR 1.01 % off with unsettled points allowed} -body {
    dict get [window_reduce [dict replace $window_arc allow_unsettled 1] \
        [expr {$window_leakage + 1.01e-6}] [concat $window_falling 0]] settled
} -result 0

# SETTLING OF A HIDDEN EVENT

test window-charge-1 {the last stretch moves 0.99 of the floor} -body {
    dict get [window_reduce $window_hidden [window_supply_end 0.99 2e-16] [concat $window_high 1.8]] settled
} -result 1

test window-charge-2 {the last stretch moves 1.01 of the floor} -body {
    window_reduce $window_hidden [window_supply_end 1.01 2e-16] [concat $window_high 1.8]
} -returnCodes error -match glob -result {point 0: not settled by 4e-10 s (output at 1.8 V against 1.8 V, VPWR charge moves 2.02e-16 C over the last 2e-10 s)}

test window-charge-3 {0.99 and 1.01 of charge_pct of the net charge, the floor set below it} -body {
    set job [dict replace $window_hidden charge_floor 1e-20 allow_unsettled 1]
    list [dict get [window_reduce $job [window_supply_end 0.99 1e-20] [concat $window_high 1.8]] settled] \
        [dict get [window_reduce $job [window_supply_end 1.01 1e-20] [concat $window_high 1.8]] settled]
} -result {1 0}

test window-charge-4 {a VPWR current 1.01 % of its peak off the leakage does not matter to a hidden event} -body {
    set job [dict replace $window_hidden charge_floor 3e-16]
    dict get [window_reduce $job [expr {$window_leakage + 1.01e-6}] [concat $window_high 1.8]] settled
} -result 1

# COMPOSE VECTORS

test window-vector-1 {one value written twice} -body {
    deck::vector {2.5e-15}
} -result {2.5e-15 2.5e-15}

test window-vector-2 {two values written once each} -body {
    deck::vector {2.5e-15 1.2e-13}
} -result {2.5e-15 1.2e-13}

cleanupTests
