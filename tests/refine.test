package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/grid characterise/refine} {
    source [file join $project tcl $part.tcl]
}

set context [dict create corner [dict create refine {rounds 2 max_points 12 bound_pct 2.5 bound_ps 1.0}]]

# Whether each estimate misses, and the bound
proc refine_misses {simulated args} {
    global context
    set result {}
    foreach estimate $args {
        lassign [refine::misses $context $estimate $simulated] missed error bound
        lappend result $missed
    }
    lappend result [format %.4g $bound]
}

# HALF BOUNDS

test refine-misses-1 {200 ps: half of 2.5 % is 2.5 ps, either side} -body {
    refine_misses 200e-12 202.49e-12 197.51e-12 202.51e-12 197.49e-12
} -result {0 0 1 1 2.5e-12}

test refine-misses-2 {20 ps: half of 1 ps is above 1.25 %, either side} -body {
    refine_misses 20e-12 20.49e-12 19.51e-12 20.51e-12 19.49e-12
} -result {0 0 1 1 5e-13}

# A 2x2 grid of 10 and 30 ps by 1 and 3 fF, delays and transitions in ps
# differing at every corner
set slews {1e-11 3e-11}
set loads {1e-15 3e-15}

proc refine_table {corners} {
    global slews loads
    set points {}
    foreach {edge figures} $corners {
        foreach slew $slews delays [dict get $figures delay] transitions [dict get $figures transition] {
            foreach load $loads delay $delays transition $transitions {
                lappend points [dict create edge $edge slew $slew load $load \
                    delay [expr {$delay * 1e-12}] transition [expr {$transition * 1e-12}]]
            }
        }
    }
    return [grid::add {} $points]
}

set table [refine_table {
    rise {delay {{10 20} {30 50}} transition {{5 9} {13 25}}}
    fall {delay {{12 18} {28 46}} transition {{4 10} {16 30}}}
}]

proc refine_point {interval edge slew load delay transition args} {
    return [dict create interval $interval edge $edge slew $slew load $load \
        delay [expr {$delay * 1e-12}] transition [expr {$transition * 1e-12}] {*}$args]
}

proc refine_summary {misses} {
    lmap miss $misses {
        list [dict get $miss interval] [dict get $miss edge] [dict get $miss figure] \
            [format %.4g [dict get $miss error]] [format %.4g [dict get $miss bound]] \
            [format %.4g [dict get $miss pct]] [dict get $miss slew] [dict get $miss load]
    }
}

# CENTRES

test refine-centre-1 {centres at the mean of the four corners} -body {
    refine::centre_misses $context $slews $loads $table [list \
        [refine_point {0 0} rise 2e-11 2e-15 27.5 13] \
        [refine_point {0 0} fall 2e-11 2e-15 26 15]]
} -result {}

test refine-centre-2 {a rise delay and a fall transition off the mean} -body {
    refine_summary [refine::centre_misses $context $slews $loads $table [list \
        [refine_point {0 0} rise 2e-11 2e-15 30 13.4] \
        [refine_point {0 0} fall 2e-11 2e-15 26.4 16]]]
} -result {{{0 0} rise delay 2.5e-12 5e-13 8.333 2e-11 2e-15} {{0 0} fall transition 1e-12 5e-13 6.25 2e-11 2e-15}}

# SIDES

# The midpoints of the sides of interval {0 0} at the rise edge, linear unless
# a side is given an offset in ps. The slew sides lie at 1 and 3 fF and the
# load sides at 10 and 30 ps. The bilinear centre is 27.5 ps delay, 13 ps
# transition.
proc refine_sides {offsets} {
    set linear {
        slew 2e-11 1e-15 {20 9}   slew 2e-11 3e-15 {35 17}
        load 1e-11 2e-15 {15 7}   load 3e-11 2e-15 {40 19}
    }
    set sides {}
    foreach {axis slew load figures} $linear {
        lassign $figures delay transition
        set key [list $axis $slew $load]
        if {[dict exists $offsets $key]} {
            lassign [dict get $offsets $key] delay_offset transition_offset
            set delay [expr {$delay + $delay_offset}]
            set transition [expr {$transition + $transition_offset}]
        }
        lappend sides [refine_point {0 0} rise $slew $load $delay $transition axis $axis]
    }
    return $sides
}

proc refine_centre {delay {transition 13}} {
    return [list [refine_point {0 0} rise 2e-11 2e-15 $delay $transition]]
}

test refine-axes-1 {a bend along slew is cured by the slew axis alone} -body {
    refine::split_axes $context [refine_centre 30.5] [refine_sides {
        {slew 2e-11 1e-15} {3 0}
        {slew 2e-11 3e-15} {3 0}
    }] {slew load}
} -result {{0 0} slew}

test refine-axes-2 {a bend along load is cured by the load axis alone} -body {
    refine::split_axes $context [refine_centre 29.5] [refine_sides {
        {load 1e-11 2e-15} {2 0}
        {load 3e-11 2e-15} {2 0}
    }] {slew load}
} -result {{0 0} load}

test refine-axes-3 {a bump at the centre alone splits both} -body {
    refine::split_axes $context [refine_centre 30.5] [refine_sides {}] {slew load}
} -result {{0 0} {slew load}}

test refine-axes-4 {both cure, the one with less left wins, in either order} -body {
    set sides [refine_sides {
        {slew 2e-11 1e-15} {1 0}   {slew 2e-11 3e-15} {1 0}
        {load 1e-11 2e-15} {0.8 0} {load 3e-11 2e-15} {0.8 0}
    }]
    list [refine::split_axes $context [refine_centre 28.45] $sides {slew load}] \
        [refine::split_axes $context [refine_centre 28.45] [lreverse $sides] {load slew}] \
        [refine::split_axes $context [refine_centre 28.25] $sides {slew load}]
} -result {{{0 0} slew} {{0 0} slew} {{0 0} load}}

test refine-axes-5 {just inside and just past half the bound on the slew axis} -body {
    set sides [refine_sides {{slew 2e-11 1e-15} {3 0} {slew 2e-11 3e-15} {3 0}}]
    list [refine::split_axes $context [refine_centre 30.99] $sides {slew load}] \
        [refine::split_axes $context [refine_centre 31.01] $sides {slew load}]
} -result {{{0 0} slew} {{0 0} {slew load}}}

test refine-axes-6 {one open axis that does not cure is still split} -body {
    refine::split_axes $context [refine_centre 30.5] [lrange [refine_sides {
        {slew 2e-11 1e-15} {3 0}
        {slew 2e-11 3e-15} {3 0}
    }] 2 3] {load}
} -result {{0 0} load}

test refine-axes-7 {a side missing fails} -body {
    refine::split_axes $context [refine_centre 30.5] [lrange [refine_sides {}] 0 2] {slew load}
} -returnCodes error -match glob -result {interval 0 0 has 1 load sides*}

cleanupTests
