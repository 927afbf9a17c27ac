package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {deck grid unseen} {
    source [file join $project tcl $part.tcl]
}

set slews {1e-11 2.30506e-11 5.31329e-11 1.22474e-10 2.82311e-10 6.50743e-10 1.5e-09}
set loads {5e-16 1.5e-15 4.5e-15 1.35e-14 4.05e-14 1.215e-13 3.645e-13}

# By hand: 16807 and 16807^2 mod (2^31 - 1) = 282475249, over 2^31 - 1
test unseen-next-1 {the minimal standard generator's first two draws from seed 1} -body {
    set seed 1
    list [format %.9f [unseen::next seed]] [format %.9f [unseen::next seed]] $seed
} -result {0.000007826 0.131537788 282475249}

test unseen-draw-1 {twelve points inside the ranges, none on a grid line} -body {
    set seed 1
    set points [unseen::draw seed 12 $slews $loads]
    set bad {}
    foreach point $points {
        lassign $point slew load
        if {$slew < 1e-11 || $slew > 1.5e-9 || $load < 5e-16 || $load > 3.645e-13
            || [grid::key $slew] in [grid::keys $slews] || [grid::key $load] in [grid::keys $loads]} {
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

test unseen-draw-3 {a draw on a grid line is drawn again} -body {
    # Two slews and two loads whose whole range is their grid, so that only
    # the end values could repeat; every kept point lies strictly inside
    set seed 1
    set points [unseen::draw seed 40 {1e-11 2e-11} {1e-15 2e-15}]
    set inside 1
    foreach point $points {
        lassign $point slew load
        if {!($slew > 1e-11 && $slew < 2e-11 && $load > 1e-15 && $load < 2e-15)} {
            set inside 0
        }
    }
    list [llength $points] $inside
} -result {40 1}

test unseen-draw-4 {a seed of 0 and a garbled seed} -body {
    set zero 0
    set garbled 1x
    list [catch {unseen::draw zero 1 $slews $loads} first] $first \
        [catch {unseen::draw garbled 1 $slews $loads} second] $second
} -result {1 {unseen seed '0' is not a whole number from 1 to 2147483646} 1 {unseen seed '1x' is not a whole number from 1 to 2147483646}}

cleanupTests
