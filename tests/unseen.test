package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/deck characterise/grid characterise/unseen} {
    source [file join $project tcl $part.tcl]
}

set slews {1e-11 2.30506e-11 5.31329e-11 1.22474e-10 2.82311e-10 6.50743e-10 1.5e-09}
set loads {5e-16 1.5e-15 4.5e-15 1.35e-14 4.05e-14 1.215e-13 3.645e-13}

# By hand: 16807 and 16807^2 mod (2^31 - 1) = 282475249, over 2^31 - 1
test unseen-next-1 {the minimal standard generator's first two draws from seed 1} -body {
    set seed 1
    list [format %.9f [unseen::next seed]] [format %.9f [unseen::next seed]] $seed
} -result {0.000007826 0.131537788 282475249}

test unseen-draw-1 {twelve points inside the ranges, none within a tenth of an interval of a grid line} -body {
    set seed 1
    set points [unseen::draw seed 12 $slews $loads]
    set bad {}
    foreach point $points {
        lassign $point slew load
        if {$slew < 1e-11 || $slew > 1.5e-9 || $load < 5e-16 || $load > 3.645e-13
            || [unseen::near $slew $slews 0.1] || [unseen::near $load $loads 0.1]} {
            lappend bad $point
        }
    }
    list [llength $points] $bad
} -result {12 {}}

test unseen-draw-2 {the same seed gives the same draw, another seed another} -body {
    set first 1
    set second 1
    set third 2
    list [expr {[unseen::draw first 12 $slews $loads] eq [unseen::draw second 12 $slews $loads]}] \
        [expr {[unseen::draw first 12 $slews $loads] eq [unseen::draw third 12 $slews $loads]}]
} -result {1 0}

# From seed 1 the first slew is 7.8e-6 of the way up the log range, beside
# the 10 ps grid line, so the first pair is drawn again and the second kept
test unseen-draw-3 {a pair beside a grid line is drawn again} -body {
    set seed 1
    set kept [unseen::draw seed 1 {1e-11 1.5e-9} {5e-16 3.645e-13}]
    set seed 1
    set first [list [unseen::value [unseen::next seed] {1e-11 1.5e-9}] [unseen::value [unseen::next seed] {5e-16 3.645e-13}]]
    set second [list [unseen::value [unseen::next seed] {1e-11 1.5e-9}] [unseen::value [unseen::next seed] {5e-16 3.645e-13}]]
    list [format %.6g [lindex $first 0]] [expr {[lindex $kept 0] eq [lmap value $second {deck::number $value}]}]
} -result {1.00004e-11 1}

test unseen-near-1 {a tenth of the log interval: just inside is near, just outside is not} -body {
    set low 1e-11
    set high 1e-10
    set inside [expr {$low * pow(10, 0.0999)}]
    set outside [expr {$low * pow(10, 0.1001)}]
    set top_inside [expr {$high / pow(10, 0.0999)}]
    set top_outside [expr {$high / pow(10, 0.1001)}]
    lmap value [list $inside $outside $top_inside $top_outside] {unseen::near $value [list $low $high] 0.1}
} -result {1 0 1 0}

test unseen-draw-4 {a seed of 0 and a garbled seed} -body {
    set zero 0
    set garbled 1x
    list [catch {unseen::draw zero 1 $slews $loads} first] $first \
        [catch {unseen::draw garbled 1 $slews $loads} second] $second
} -result {1 {unseen seed '0' is not a whole number from 1 to 2147483646} 1 {unseen seed '1x' is not a whole number from 1 to 2147483646}}

# PROFILE POINTS

# Every point off the grid lines and inside the grid, in both axes
proc unseen_clear {points slews loads} {
    foreach point $points {
        lassign $point slew load
        if {$slew <= [lindex $slews 0] || $slew >= [lindex $slews end] || [unseen::near $slew $slews 0.1]} {
            return "slew $slew on a line or outside"
        }
        if {[llength $loads] > 1 && ($load <= [lindex $loads 0] || $load >= [lindex $loads end] || [unseen::near $load $loads 0.1])} {
            return "load $load on a line or outside"
        }
    }
    return clear
}

test unseen-profile-1 {six points an arc edge, the same twice from one seed, all off the lines} -body {
    set first 12345
    set second 12345
    set a [unseen::profile_draw first 6 $slews $loads {VPWR {} VGND {}}]
    set b [unseen::profile_draw second 6 $slews $loads {VPWR {} VGND {}}]
    list [llength $a] [expr {$a eq $b}] [unseen_clear $a $slews $loads]
} -result {6 1 clear}

test unseen-profile-2 {a hidden edge draws slews at its one load} -body {
    set seed 777
    set points [unseen::profile_draw seed 2 $slews {5e-16} {VPWR {} VGND {}}]
    list [llength $points] [lsort -unique [lmap point $points {lindex $point 1}]] [unseen_clear $points $slews {5e-16}]
} -result {2 5e-16 clear}

# The cells lie where no plain draw from this seed falls, so each rail's
# mixed cell receives a point of its own, inside it and off its lines
test unseen-profile-3 {a mixed cell on each rail receives a point} -body {
    set seed 12345
    set plain [unseen::profile_draw seed 6 $slews $loads {VPWR {} VGND {}}]
    set empty {}
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            if {![unseen::in_cells [lindex $plain 0] $slews $loads [list [list $i $j]]]
                && ![unseen::in_cells [lindex $plain 1] $slews $loads [list [list $i $j]]]
                && ![unseen::in_cells [lindex $plain 2] $slews $loads [list [list $i $j]]]
                && ![unseen::in_cells [lindex $plain 3] $slews $loads [list [list $i $j]]]
                && ![unseen::in_cells [lindex $plain 4] $slews $loads [list [list $i $j]]]
                && ![unseen::in_cells [lindex $plain 5] $slews $loads [list [list $i $j]]]} {
                lappend empty [list $i $j]
            }
        }
    }
    set seed 12345
    set points [unseen::profile_draw seed 6 $slews $loads [dict create VGND [lrange $empty 0 0] VPWR [lrange $empty 1 1]]]
    list [llength $points] [expr {[lrange $points 0 5] eq $plain}] \
        [unseen::in_cells [lindex $points 6] $slews $loads [lrange $empty 0 0]] \
        [unseen::in_cells [lindex $points 7] $slews $loads [lrange $empty 1 1]] \
        [unseen_clear $points $slews $loads]
} -result {8 1 1 1 clear}

test unseen-profile-4 {a mixed cell that a drawn point already holds takes no more} -body {
    set seed 12345
    set plain [unseen::profile_draw seed 6 $slews $loads {}]
    set held {}
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            if {[unseen::in_cells [lindex $plain 0] $slews $loads [list [list $i $j]]]} {
                set held [list $i $j]
            }
        }
    }
    set seed 12345
    llength [unseen::profile_draw seed 6 $slews $loads [dict create VPWR [list $held]]]
} -result 6

test unseen-profile-5 {a point inside a cell of a one-load grid} -body {
    set seed 99
    set point [unseen::inside seed $slews {5e-16} {2 0}]
    list [unseen::in_cells $point $slews {5e-16} {{2 0}}] [lindex $point 1] [unseen::near [lindex $point 0] $slews 0.1]
} -result {1 5e-16 0}

test unseen-profile-6 {the profile seed of a cell and of a name the corner lacks} -body {
    set corner [dict create unseen {profile_seed 2} cells {a {} b {}} chains {c {}}]
    list [unseen::profile_seed $corner a] [unseen::profile_seed $corner c] \
        [catch {unseen::profile_seed $corner nokit_cell} message] $message
} -result {33614 67228 1 {nokit_cell is no cell or chain of the corner}}

cleanupTests
