package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl characterise reduce.tcl]

# Piecewise-linear currents, picoseconds and microamps in, SI out. The lead
# before -30 ps carries no current, so leakage is zero unless added.
proc extract_case {pairs {offset 0.0}} {
    set times {}
    set currents {}
    foreach {time current} [concat {-50 0 -30 0} $pairs] {
        lappend times [expr {$time * 1e-12}]
        lappend currents [expr {$current * 1e-6 + $offset}]
    }
    return [profiles::extract_rail $times $currents 1.8 20e-12]
}

# Points as kind, time in ps and value in uA, rounded
proc extract_points {profile} {
    lmap point [dict get $profile points] {
        list [dict get $point kind][dict get $point sign] [format %.4g [expr {[dict get $point time] * 1e12}]] \
            [format %.4g [expr {[dict get $point value] * 1e6}]]
    }
}

proc extract_pieces {profile} {
    lmap piece [dict get $profile pieces] {format %.4g [expr {$piece * 1e15}]}
}

# BAND

test extract-band-1 {a lobe just inside the 1 % band makes no zero point} -body {
    set profile [extract_case {0 0 10 100 30 0 40 -0.99 50 0 100 0}]
    list [dict get $profile signature] [extract_points $profile] [extract_pieces $profile]
} -result {{Z+ P+ H+ E} {{Z+ 0 0} {P+ 10 100} {H+ 20 50} {E+ 29.8 1}} {0 0.5 0.75 0.2499 -0.0098}}

test extract-band-2 {a lobe just outside the 1 % band makes a zero point, keeps its extremum as its peak and ends the profile} -body {
    set profile [extract_case {0 0 10 100 30 0 40 -1.01 50 0 100 0}]
    list [dict get $profile signature] [extract_points $profile]
} -result {{Z+ P+ H+ Z- P- E} {{Z+ 0 0} {P+ 10 100} {H+ 20 50} {Z- 30 0} {P- 40 -1.01} {E- 40.1 -1}}}

# PEAKS AND VALLEYS

test extract-peak-1 {a second peak just above 10 % of the main one counts} -body {
    extract_points [extract_case {0 0 10 100 30 -0.5 40 10.1 50 0 100 0}]
} -result {{Z+ 0 0} {P+ 10 100} {P+ 40 10.1} {H+ 45 5.05} {E+ 49.01 1}}

test extract-peak-2 {a second peak just below 10 % does not} -body {
    extract_points [extract_case {0 0 10 100 30 -0.5 40 9.9 50 0 100 0}]
} -result {{Z+ 0 0} {P+ 10 100} {H+ 19.95 50} {E+ 48.99 1}}

test extract-valley-1 {a valley just over 10 % deep separates two peaks} -body {
    extract_points [extract_case {0 0 10 100 25 39.9 40 50 60 0 100 0}]
} -result {{Z+ 0 0} {P+ 10 100} {P+ 40 50} {H+ 50 25} {E+ 59.6 1}}

test extract-valley-2 {a valley just under 10 % deep leaves one peak} -body {
    extract_points [extract_case {0 0 10 100 25 40.1 40 50 60 0 100 0}]
} -result {{Z+ 0 0} {P+ 10 100} {H+ 22.52 50} {E+ 59.6 1}}

test extract-halves-1 {half-height times on both sides of each peak, the valley where the current stays above half} -body {
    set profile [extract_case {0 0 10 100 25 39.9 40 50 60 0 100 0}]
    lmap pair [dict get $profile halves] {lmap time $pair {format %.4g [expr {$time * 1e12}]}}
} -result {{5 22.48} {25 50}}

# LOBES

test extract-lobes-1 {the larger lobe first: positive main peak, both lobes kept} -body {
    set profile [extract_case {0 0 10 100 30 0 40 -60 50 0 100 0}]
    list [format %.4g [expr {[dict get $profile main] * 1e6}]] [format %.4g [expr {[dict get $profile band] * 1e6}]] \
        [dict get $profile signature]
} -result {100 1 {Z+ P+ Z- P- H- E}}

test extract-lobes-2 {the larger lobe second: negative main peak with its sign} -body {
    set profile [extract_case {0 0 10 60 30 0 40 -100 50 0 100 0}]
    list [format %.4g [expr {[dict get $profile main] * 1e6}]] [dict get $profile signature] \
        [format %.4g [expr {[lindex [dict get $profile averages] 0] * 1e6}]]
} -result {-100 {Z+ P+ Z- P- H- E} 30}

test extract-tail-1 {a tail that leaves the band again moves the end point to its last entry} -body {
    set profile [extract_case {0 0 10 100 30 0.5 60 2 80 0.5 100 0}]
    list [extract_points $profile] [extract_pieces $profile]
} -result {{{Z+ 0 0} {P+ 10 100} {H+ 20.05 50} {E+ 73.33 1}} {0 0.5 0.7538 0.3087 0.01}}

test extract-lead-1 {noise crossing zero over the lead makes no zero point before the input moves} -body {
    set times {}
    set currents {}
    foreach {time current} {-50 0 -45 1e-10 -40 -1e-10 -35 1e-10 -30 0 10 100 30 0 100 0} {
        lappend times [expr {$time * 1e-12}]
        lappend currents [expr {$current * 1e-6}]
    }
    lindex [extract_points [profiles::extract_rail $times $currents 1.8 20e-12]] 0
} -result {Z+ -30 0}

test extract-leakage-1 {leakage before the event is taken off every value} -body {
    set profile [extract_case {0 0 10 100 30 0 40 -1.01 50 0 100 0} 2e-9]
    list [format %.4g [dict get $profile leakage]] [extract_points $profile]
} -result {2e-09 {{Z+ 0 0} {P+ 10 100} {H+ 20 50} {Z- 30 0} {P- 40 -1.01} {E- 40.1 -1}}}

# CHARGE AND POWER

test extract-power-1 {pieces add up to the window's charge, and the powers by hand} -body {
    set profile [extract_case {0 0 10 100 30 0 40 -1.01 50 0 100 0} 2e-9]
    set sum [tcl::mathop::+ {*}[dict get $profile pieces]]
    # 1.5 fC in the pulse, -0.0101 fC in the bump, 2 nA over 150 ps
    set raw [expr {1.5e-15 - 0.0101e-15 + 2e-9 * 150e-12}]
    list [format %.6g [expr {$sum * 1e15}]] [format %.6g [expr {[dict get $profile charge] * 1e15}]] \
        [format %.6g [expr {[dict get $profile ppeak] * 1e6}]] [format %.6g [expr {[dict get $profile pav] * 1e6}]] \
        [format %.6g [expr {1.8 * $raw / 150e-12 * 1e6}]]
} -result {1.4899 1.4899 180.004 17.8824 17.8824}

# SHAPE

test extract-shape-1 {256 samples with every warp time among them} -body {
    set profile [extract_case {0 0 10 100 25 39.9 40 50 60 0 100 0}]
    set times [profiles::shape_times [profiles::warp_times $profile]]
    set found [lmap warp [profiles::warp_times $profile] {expr {$warp in $times}}]
    list [llength [dict get $profile shape]] [llength $times] [lsort -unique $found] \
        [format %.4g [expr {[lindex [dict get $profile shape] [lsearch -real $times [expr {10 * 1e-12}]]] * 1e6}]]
} -result {256 256 1 100}

# INPUTS THAT MUST FAIL

test extract-input-1 {a garbled current fails} -body {
    profiles::extract_rail {0 1e-12 2e-12 3e-12} {0 1e-6 abc 0} 1.8 0.5e-12
} -returnCodes error -result {rail current 'abc' is not a finite number}

test extract-input-2 {a current that is not finite fails} -body {
    profiles::extract_rail {0 1e-12 2e-12 3e-12} {0 1e-6 NaN 0} 1.8 0.5e-12
} -returnCodes error -result {rail current 'NaN' is not a finite number}

test extract-input-3 {a missing rail, an empty current list, fails} -body {
    profiles::extract_rail {0 1e-12 2e-12 3e-12} {} 1.8 0.5e-12
} -returnCodes error -result {a rail profile needs equal time and current lists of at least three samples}

test extract-input-4 {a lead longer than the window fails} -body {
    profiles::extract_rail {0 1e-12 2e-12 3e-12} {0 1e-6 0 0} 1.8 5e-12
} -returnCodes error -result {lead 5e-12 s does not fit the window of 3e-12 s}

test extract-input-5 {a rail with no current besides leakage fails} -body {
    profiles::extract_rail {0 1e-12 2e-12 3e-12} {1e-9 1e-9 1e-9 1e-9} 1.8 0.5e-12
} -returnCodes error -result {the rail carries no current besides its leakage}

# PLATEAUS

proc extract_plateaus {profile} {
    lmap pair [dict get $profile plateaus] {
        lmap time $pair {format %.4g [expr {$time * 1e12}]}
    }
}

# Band 1 uA: the current stays within it of 100 uA from 9.9 to 10.1 ps on
# the sharp peak, and from 10.67 to 31.33 ps on the slow one, which holds
# 99.5 uA from 11 to 20 ps and so stays inside
test extract-plateau-1 {the plateau of a sharp and of a flat peak, where the current stays within the band} -body {
    list [extract_plateaus [extract_case {0 0 10 100 20 0 100 0}]] \
        [extract_plateaus [extract_case {0 0 10 98 11 99.5 20 99.5 30 100 31 99.5 32 98 40 0 100 0}]]
} -result {{{9.9 10.1}} {{10.67 31.33}}}

# The band follows the main peak: -50 uA holds within 1 uA from 29.8 ps
# to 40.02 ps, where -49.2 uA falls to zero over 5 ps
test extract-plateau-2 {a negative peak's plateau against the main peak's band} -body {
    set profile [extract_case {0 0 10 100 20 0 30 -50 40 -49.2 45 0 100 0}]
    list [extract_points $profile] [extract_plateaus $profile]
} -result {{{Z+ 0 0} {P+ 10 100} {Z- 20 0} {P- 30 -50} {H- 42.46 -25} {E- 44.9 -1}} {{9.9 10.1} {29.8 40.02}}}

cleanupTests
