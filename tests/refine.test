package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/grid characterise/refine profiles/extract} {
    source [file join $project tcl $part.tcl]
}

set context [dict create corner [dict create refine {
    rounds 2 max_points 12 bound_pct 2.5 bound_ps 1.0
    profile {peak_pct 2.5 peak_floor 10e-6 charge_pct 2.5 charge_floor 0.5e-15 time_pct 2.5 time_floor 1e-12}
}]]

# One rail's profile from its points as {kind sign time value} and its
# pieces, times in ps, currents in uA and charges in fC. The main peak is
# the largest peak unless given.
proc refine_profile {points pieces {main ""}} {
    set list {}
    set largest 0.0
    foreach point $points {
        lassign $point kind sign time value
        lappend list [dict create kind $kind sign $sign time [expr {$time * 1e-12}] value [expr {$value * 1e-6}]]
        if {$kind eq "P" && abs($value) > abs($largest)} {
            set largest $value
        }
    }
    if {$main eq ""} {
        set main $largest
    }
    return [dict create points $list pieces [lmap charge $pieces {expr {$charge * 1e-15}}] \
        main [expr {$main * 1e-6}] signature [profiles::signature $list]]
}

# Mean and step of each figure of a rail whose points are Z+ P+ Z- P- H- E.
# A corner lies spread steps from the mean, so that the four corners at -3,
# -1, 1 and 3 all differ and the centre at 0 meets their mean.
set refine_figures {
    {zero 1 time} {-10 0.5}  {peak 1 time} {20 1}  {peak 1 value} {1000 50}
    {zero 2 time} {100 2}  {peak 2 time} {130 2}  {peak 2 value} {-200 10}
    {half time} {160 2}  {end time} {300 5}
    {piece 1 charge} {0.1 0.01}  {piece 2 charge} {5 0.2}  {piece 3 charge} {100 4}
    {piece 4 charge} {-20 1}  {piece 5 charge} {-15 1}  {piece 6 charge} {-8 0.5}
    {piece 7 charge} {-1 0.1}
}

proc refine_rail {spread {offsets {}}} {
    global refine_figures
    set figures [dict create]
    foreach {name entry} $refine_figures {
        lassign $entry mean step
        set value [expr {$mean + $spread * $step}]
        if {[dict exists $offsets $name]} {
            set value [expr {$value + [dict get $offsets $name]}]
        }
        dict set figures $name $value
    }
    set peak [dict get $figures {peak 2 value}]
    return [refine_profile [list \
        [list Z + [dict get $figures {zero 1 time}] 0] \
        [list P + [dict get $figures {peak 1 time}] [dict get $figures {peak 1 value}]] \
        [list Z - [dict get $figures {zero 2 time}] 0] \
        [list P - [dict get $figures {peak 2 time}] $peak] \
        [list H - [dict get $figures {half time}] [expr {$peak / 2.0}]] \
        [list E - [dict get $figures {end time}] -10]] \
        [lmap piece {1 2 3 4 5 6 7} {dict get $figures "piece $piece charge"}]]
}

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

# A run whose rails have the centre's profile unless args give others
proc refine_point {interval edge slew load delay transition args} {
    set profile [refine_rail 0]
    return [dict create profile_vpwr $profile profile_vgnd $profile interval $interval edge $edge \
        slew $slew load $load delay [expr {$delay * 1e-12}] transition [expr {$transition * 1e-12}] {*}$args]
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

# PROFILE MISSES

# Profile misses at the rise centre of the 2x2 grid. The corners' rails lie
# at spreads -3, -1, 1 and 3 unless corners gives a corner's place and
# rails, and the centre has its rails as given.
proc refine_profile_misses {centre_vpwr centre_vgnd {corners {}}} {
    global context slews loads
    set points {}
    set place 0
    foreach slew $slews {
        foreach load $loads {
            set spread [expr {2 * $place - 3}]
            set rails [list [refine_rail $spread] [refine_rail $spread]]
            if {[dict exists $corners $place]} {
                set rails [dict get $corners $place]
            }
            lappend points [refine_point {0 0} rise $slew $load 0 0 \
                profile_vpwr [lindex $rails 0] profile_vgnd [lindex $rails 1]]
            incr place
        }
    }
    set centre [refine_point {0 0} rise 2e-11 2e-15 0 0 profile_vpwr $centre_vpwr profile_vgnd $centre_vgnd]
    return [refine::profile_misses $context $slews $loads [grid::add {} $points] [list $centre]]
}

# Rail and kind of each miss, or rail, figure and bound in uA, ps or fC
proc refine_profile_summary {misses} {
    lmap miss $misses {
        if {[dict exists $miss kind]} {
            list [dict get $miss rail] [dict get $miss kind]
        } else {
            set scale [dict get {peak 1e6 time 1e12 charge 1e15} [dict get $miss quantity]]
            list [dict get $miss rail] [dict get $miss figure] [format %.4g [expr {[dict get $miss bound] * $scale}]]
        }
    }
}

# Misses with one figure of one rail at the centre moved by each offset
proc refine_offsets {rail figure args} {
    lmap offset $args {
        set moved [refine_rail 0 [list $figure $offset]]
        set still [refine_rail 0]
        refine_profile_summary [expr {$rail eq "vpwr" ? [refine_profile_misses $moved $still] : [refine_profile_misses $still $moved]}]
    }
}

# A rail of spread whose half point follows the first peak, as where the
# second peak is not significant
proc refine_half_first {spread} {
    set profile [refine_rail $spread]
    set points [dict get $profile points]
    set half [dict create kind H sign + time [expr {([dict get [lindex $points 1] time] + [dict get [lindex $points 2] time]) / 2.0}] \
        value [expr {[dict get [lindex $points 1] value] / 2.0}]]
    set points [linsert [lreplace $points 4 4] 2 $half]
    dict set profile points $points
    dict set profile signature [profiles::signature $points]
    return $profile
}

# A rail of spread without its negative lobe
proc refine_one_lobe {spread} {
    set profile [refine_rail $spread]
    set points [dict get $profile points]
    set half [dict create kind H sign + time [expr {[dict get [lindex $points 1] time] * 2.0}] \
        value [expr {[dict get [lindex $points 1] value] / 2.0}]]
    set points [list [lindex $points 0] [lindex $points 1] $half [dict replace [lindex $points end] sign +]]
    dict set profile points $points
    dict set profile pieces [lrange [dict get $profile pieces] 0 4]
    dict set profile signature [profiles::signature $points]
    return $profile
}

# Sides of interval {0 0} at the rise edge with linear timing, each with the
# rails given by its axis, slew and load
proc refine_profiled_sides {rails} {
    lmap side [refine_sides {}] {
        set key [list [dict get $side axis] [dict get $side slew] [dict get $side load]]
        if {[dict exists $rails $key]} {
            dict set side profile_vpwr [dict get $rails $key]
            dict set side profile_vgnd [dict get $rails $key]
        }
        set side
    }
}

test refine-profile-1 {a centre at the mean of corners that all differ} -body {
    refine_profile_misses [refine_rail 0] [refine_rail 0]
} -result {}

test refine-profile-2 {a peak value at 2.5 %, just inside and just past} -body {
    refine_offsets vpwr {peak 1 value} 25.6 25.7
} -result {{} {{vpwr {peak 1 value} 25.64}}}

test refine-profile-3 {a peak value at the 10 uA floor, just inside and just past} -body {
    refine_offsets vgnd {peak 2 value} -9.9 -10.1
} -result {{} {{vgnd {peak 2 value} 10}}}

test refine-profile-4 {a zero time at 2.5 %, just inside and just past} -body {
    refine_offsets vpwr {zero 2 time} 2.56 2.57
} -result {{} {{vpwr {zero 2 time} 2.564}}}

test refine-profile-5 {a zero time at the 1 ps floor, just inside and just past} -body {
    refine_offsets vgnd {zero 1 time} 0.99 1.01
} -result {{} {{vgnd {zero 1 time} 1}}}

test refine-profile-6 {a piece charge at 2.5 %, just inside and just past} -body {
    refine_offsets vpwr {piece 3 charge} -2.43 -2.44
} -result {{} {{vpwr {piece 3 charge} 2.439}}}

test refine-profile-7 {a piece charge at the 0.5 fC floor, just inside and just past} -body {
    refine_offsets vgnd {piece 2 charge} 0.49 0.51
} -result {{} {{vgnd {piece 2 charge} 0.5}}}

test refine-profile-8 {a peak time at 2.5 %, just inside and just past} -body {
    refine_offsets vpwr {peak 2 time} 3.33 3.34
} -result {{} {{vpwr {peak 2 time} 3.334}}}

test refine-profile-9 {the half and end times are no figures} -body {
    refine_profile_misses [refine_rail 0 {{half time} 20 {end time} 100}] [refine_rail 0]
} -result {}

test refine-profile-10 {a corner of another point count is mixed} -body {
    refine_profile_summary [refine_profile_misses [refine_rail 0] [refine_rail 0] \
        [dict create 2 [list [refine_rail 1] [refine_one_lobe 1]]]]
} -result {{vgnd mixed}}

test refine-profile-11 {a corner of another main peak sign is mixed} -body {
    set corner [refine_rail 3]
    dict set corner main -1.2e-3
    refine_profile_summary [refine_profile_misses [refine_rail 0] [refine_rail 0] \
        [dict create 3 [list $corner [refine_rail 3]]]]
} -result {{vpwr mixed}}

test refine-profile-12 {a corner or the centre of another signature is a structure miss} -body {
    list [refine_profile_summary [refine_profile_misses [refine_rail 0] [refine_rail 0] \
            [dict create 1 [list [refine_rail -1] [refine_half_first -1]]]]] \
        [refine_profile_summary [refine_profile_misses [refine_half_first 0] [refine_rail 0]]]
} -result {{{vgnd structure}} {{vpwr structure}}}

test refine-profile-13 {the worse of two figures of a rail, in both orders} -body {
    list [refine_profile_summary [refine_profile_misses [refine_rail 0 {{peak 1 value} 60 {zero 2 time} 8}] [refine_rail 0]]] \
        [refine_profile_summary [refine_profile_misses [refine_rail 0 {{peak 1 value} 90 {zero 2 time} 6}] [refine_rail 0]]]
} -result {{{vpwr {zero 2 time} 2.7}} {{vpwr {peak 1 value} 27.25}}}

# Mixed and structure misses of intervals {0 0} to {0 2}, and a numeric
# miss of interval {1 0} that is 13 times its bound
proc refine_ranking {} {
    set count [lindex [refine_profile_misses [refine_rail 0] [refine_rail 0] \
        [dict create 2 [list [refine_rail 1] [refine_one_lobe 1]]]] 0]
    set corner [refine_rail 3]
    dict set corner main -1.2e-3
    set sign [lindex [refine_profile_misses [refine_rail 0] [refine_rail 0] [dict create 3 [list $corner [refine_rail 3]]]] 0]
    set structure [lindex [refine_profile_misses [refine_half_first 0] [refine_rail 0]] 0]
    set numeric [lindex [refine_profile_misses [refine_rail 0 {{peak 1 value} 400}] [refine_rail 0]] 0]
    return [list [dict replace $count interval {0 0}] [dict replace $sign interval {0 1}] \
        [dict replace $structure interval {0 2}] [dict replace $numeric interval {1 0}]]
}

proc refine_ranks {misses} {
    lmap miss [refine::ranked $misses] {
        list [dict get $miss interval] [expr {[dict exists $miss kind] ? [dict get $miss kind] : [dict get $miss figure]}]
    }
}

test refine-rank-1 {mixed and structure intervals rank above a large numeric miss, in both orders} -body {
    set misses [refine_ranking]
    list [refine_ranks $misses] [refine_ranks [lreverse $misses]]
} -result {{{{0 0} mixed} {{0 1} mixed} {{0 2} structure} {{1 0} {peak 1 value}}} {{{0 2} structure} {{0 1} mixed} {{0 0} mixed} {{1 0} {peak 1 value}}}}

test refine-rank-2 {the worst of unequal numeric misses, timing and profile, in both orders} -body {
    set timing [dict create interval {0 0} edge rise figure delay error 2e-12 bound 0.5e-12 pct 5]
    set profile [lindex [refine_profile_misses [refine_rail 0 {{peak 1 value} 140}] [refine_rail 0]] 0]
    set smaller [lindex [refine_profile_misses [refine_rail 0 {{peak 1 value} 60}] [refine_rail 0]] 0]
    lmap misses [list [list $timing $profile] [list $profile $timing] [list $timing $smaller] [list $smaller $timing]] {
        set worst [refine::worst $misses]
        dict get $worst figure
    }
} -result {{peak 1 value} {peak 1 value} delay delay}

test refine-profile-14 {a centre without its VGND profile fails, naming the run} -body {
    set centre [refine_point {0 0} rise 2e-11 2e-15 0 0]
    dict unset centre profile_vgnd
    refine::profile_misses $context $slews $loads [grid::add {} [lmap corner {0 1 2 3} {
        refine_point {0 0} rise [lindex $slews [expr {$corner / 2}]] [lindex $loads [expr {$corner % 2}]] 0 0
    }]] [list $centre]
} -returnCodes error -result {rise run at 20 ps, 2 fF lacks profile_vgnd}

test refine-profile-15 {garbled point lists and pieces of a corner fail, naming the run} -body {
    set rail [refine_rail 1]
    set points [dict get $rail points]
    set garbled [list \
        [dict replace $rail points [lreplace $points 1 1 {kind P sign + time 2e-11}]] \
        [dict replace $rail points [lreplace $points 1 1 {P + 2e-11 1e-3}]] \
        [dict replace $rail points [lreverse $points]] \
        [dict replace $rail pieces [lrange [dict get $rail pieces] 1 end]] \
        [dict replace $rail signature {Z+ P+ E}]]
    lmap profile $garbled {
        catch {refine_profile_misses [refine_rail 0] [refine_rail 0] [dict create 1 [list $profile [refine_rail -1]]]} message
        set message
    }
} -match glob -result {{rise run at 10 ps, 3 fF has a garbled profile_vpwr: point 'kind P sign + time 2e-11' is not {kind Z|P|H|E sign +|- time value}} {rise run at 10 ps, 3 fF has a garbled profile_vpwr: point 'P + 2e-11 1e-3' is not {kind Z|P|H|E sign +|- time value}} {rise run at 10 ps, 3 fF has a garbled profile_vpwr: point 'kind H sign - time 1.62e-10 value -9.4*e-5' is earlier than the one before it} {rise run at 10 ps, 3 fF has a garbled profile_vpwr: 6 pieces for 6 points} {rise run at 10 ps, 3 fF has a garbled profile_vpwr: signature 'Z+ P+ E' is not that of the points}}

# SIDES WITH PROFILES

test refine-axes-8 {a peak off along one axis, the other axis cures, both ways} -body {
    set off [refine_rail 1 {{peak 1 value} 80}]
    list [refine::split_axes $context [refine_centre 27.5] [refine_profiled_sides [dict create \
            {slew 2e-11 1e-15} [refine_rail -1] {slew 2e-11 3e-15} [refine_rail 1] \
            {load 1e-11 2e-15} [refine_rail -1] {load 3e-11 2e-15} $off]] {slew load}] \
        [refine::split_axes $context [refine_centre 27.5] [refine_profiled_sides [dict create \
            {slew 2e-11 1e-15} [refine_rail -1] {slew 2e-11 3e-15} $off \
            {load 1e-11 2e-15} [refine_rail -1] {load 3e-11 2e-15} [refine_rail 1]]] {slew load}]
} -result {{{0 0} slew} {{0 0} load}}

test refine-axes-9 {a side of another signature does not cure, even with the better figures} -body {
    refine::split_axes $context [refine_centre 27.5] [refine_profiled_sides [dict create \
        {slew 2e-11 1e-15} [refine_rail -1] {slew 2e-11 3e-15} [refine_rail 1 {{peak 1 value} 20}] \
        {load 1e-11 2e-15} [refine_rail -1] {load 3e-11 2e-15} [refine_half_first 1]]] {slew load}
} -result {{0 0} slew}

test refine-axes-10 {no axis cures where both differ in signature} -body {
    refine::split_axes $context [refine_centre 27.5] [refine_profiled_sides [dict create \
        {slew 2e-11 3e-15} [refine_half_first 1] {load 3e-11 2e-15} [refine_half_first 1]]] {slew load}
} -result {{0 0} {slew load}}

cleanupTests
