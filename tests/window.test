package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {deck reduce} {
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

# A hidden event of input A rising with Y held high. The ramp runs from 20 to
# 40 ps after 0.4 uA of VPWR leakage, VPWR peaks at 100 uA and VGND at 60 uA,
# and the window closes at 400 ps.
set window_times {0 1e-11 2e-11 3e-11 4e-11 6e-11 1e-10 2e-10 4e-10}
set window_leakage 0.4e-6
set window_input {0 0 0 0.9 1.8 1.8 1.8 1.8 1.8}
set window_supply {0.4e-6 0.4e-6 0.4e-6 100e-6 40e-6 10e-6 3e-6 1.5e-6}
set window_ground {0.3e-6 0.3e-6 0.3e-6 20e-6 60e-6 15e-6 2e-6 0.5e-6 0.3e-6}
set window_stimulus {0 0 0 -5e-6 5e-6 0 0 0 0}

set window_job [dict create kind transient vdd 1.8 \
    header {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1} \
    input A output Y stimulus vin_a settled_pct 1 lead 20e-12 \
    charge_agreement {pct 0.5 absolute 1e-17} allow_unsettled 0 invariant fatal \
    points [list [dict create edge rise output_edge none output_level 1 \
        slew 16e-12 load 5e-16 step 1e-12 stop 4e-10]]]

# Writes wave0 with the given last VPWR current drawn and last output voltage,
# and reduces it with the charges that ngspice's meas integ would print
proc window_reduce {job supply_end output_end} {
    global window_times window_input window_supply window_ground window_stimulus
    set supply [concat $window_supply [list $supply_end]]
    set vpwr [lmap current $supply {expr {-$current}}]
    set output [lreplace [lrepeat [llength $window_times] 1.8] end end $output_end]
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

# SETTLING

test window-settle-1 {VPWR ends 0.99 % of its peak above the leakage} -body {
    set supply_end [expr {$window_leakage + 0.99e-6}]
    set result [window_reduce $window_job $supply_end 1.8]
    set charge [window_trapezoid $window_times [concat $window_supply [list $supply_end]]]
    set leakage_energy [expr {1.8 * $window_leakage * 4e-10}]
    list [dict get $result settled] [near $leakage_energy [dict get $result leakage_energy]] \
        [near [expr {1.8 * $charge - $leakage_energy}] [dict get $result energy]]
} -result {1 1 1}

test window-settle-2 {VPWR ends 1.01 % of its peak above the leakage} -body {
    window_reduce $window_job [expr {$window_leakage + 1.01e-6}] 1.8
} -returnCodes error -result {point 0: not settled by 4e-10 s (output at 1.8 V against 1.8 V, VPWR 1.01e-06 A off its leakage)}

test window-settle-3 {output 1.5 % below its rail} -body {
    window_reduce $window_job [expr {$window_leakage + 0.5e-6}] 1.773
} -returnCodes error -result {point 0: not settled by 4e-10 s (output at 1.773 V against 1.8 V)}

test window-settle-4 {VPWR 1.01 % off with unsettled points allowed} -body {
    dict get [window_reduce [dict replace $window_job allow_unsettled 1] \
        [expr {$window_leakage + 1.01e-6}] 1.8] settled
} -result 0

# COMPOSE VECTORS

test window-vector-1 {one value written twice} -body {
    deck::vector {2.5e-15}
} -result {2.5e-15 2.5e-15}

test window-vector-2 {two values written once each} -body {
    deck::vector {2.5e-15 1.2e-13}
} -result {2.5e-15 1.2e-13}

cleanupTests
