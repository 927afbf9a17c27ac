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

cleanupTests
