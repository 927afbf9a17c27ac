package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit/kit run/deck kit/logic run/job} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]

# MODEL LINES

test deck-models-1 {section tt as direct lines, no .lib} -body {
    set lines [kit::model_lines $corner]
    set bad {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+\S} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]
            && [file pathtype $path] eq "absolute" && [file isfile $path]} continue
        lappend bad $line
    }
    list [expr {[llength $lines] > 0}] [llength [lsearch -all -regexp $lines {^\.include}]] $bad
} -match glob -result {1 [1-9]* {}}

# FILLING

set template "* {title}\n.include {netlist}\nvpwr vpwr 0 {vdd}\n.end\n"

test deck-fill-1 {every placeholder filled} -body {
    deck::fill $template {title {nand4_1 A} netlist /tmp/cell.sp vdd 1.8}
} -result "* nand4_1 A\n.include /tmp/cell.sp\nvpwr vpwr 0 1.8\n.end\n"

test deck-fill-2 {a missing value} -body {
    deck::fill $template {title {nand4_1 A} vdd 1.8}
} -returnCodes error -result {deck template needs a value for netlist}

test deck-fill-3 {an unused value} -body {
    deck::fill $template {title {nand4_1 A} netlist /tmp/cell.sp vdd 1.8 load 1e-15}
} -returnCodes error -result {deck template has no placeholder for load}

test deck-fill-4 {a template with no title line} -body {
    deck::fill ".include {netlist}\n.end\n" {netlist /tmp/cell.sp}
} -returnCodes error -result {deck template has no title line}

# EVENTS

test deck-events-1 {nand4: 4 negative arcs with the others high, 28 hidden events} -body {
    set events [logic::events "!(A&B&C&D)" {A B C D}]
    set arcs {}
    set hidden 0
    foreach event $events {
        if {[dict get $event kind] eq "arc"} {
            lappend arcs [list [dict get $event pin] [dict get $event sense] [dict get $event side]]
        } else {
            incr hidden
        }
    }
    list $arcs $hidden
} -result {{{A negative_unate {B 1 C 1 D 1}} {B negative_unate {A 1 C 1 D 1}} {C negative_unate {A 1 B 1 D 1}} {D negative_unate {A 1 B 1 C 1}}} 28}

test deck-events-2 {xnor: sense by side state} -body {
    lmap event [logic::events "!(A^B)" {A B}] {
        list [dict get $event pin] [dict get $event side] [dict get $event sense]
    }
} -result {{A {B 0} negative_unate} {A {B 1} positive_unate} {B {A 0} negative_unate} {B {A 1} positive_unate}}

# TIME POINTS

# A stretch that ends 101.5 steps and 0.9 or 1.1e-17 s after a breakpoint
test deck-stretch-1 {a breakpoint just inside and just past the floor from a time point, at 0.0625 and 8 ps} -body {
    lmap {step gap} {0.0625e-12 0.9e-17 0.0625e-12 1.1e-17 8e-12 0.9e-17 8e-12 1.1e-17} {
        set clearance [deck::stretch_clearance [expr {101.5 * $step + $gap}] $step]
        list [expr {abs($clearance - $gap) < 1e-20}] [expr {$clearance >= $deck::clearance_floor}]
    }
} -result {{1 0} {1 1} {1 0} {1 1}}

# By hand: in a stretch of half a step ngspice steps 0.1, 0.2 and 0.4 of it
# and is 0.3 of it short of the end. In longer ones its time points sit 0.7
# and 1.5 steps in, 0.3 steps from a stretch of 1.2 and 0.1 from one of 1.4.
test deck-stretch-2 {stretches shorter than one and than one and a half steps} -body {
    list [format %.6g [deck::stretch_clearance 0.5e-12 1e-12]] \
        [format %.6g [deck::stretch_clearance 1.2e-12 1e-12]] \
        [format %.6g [deck::stretch_clearance 1.4e-12 1e-12]]
} -result {1.5e-13 3e-13 1e-13}

# By hand: at 0.25 ps in a window of 840 ps the start takes 2.5 fs twice and
# doubles to 0.32 ps, then steps 0.25 ps, so its points sit at 19.82 and
# 20.07 ps. At 8 ps in a window of 224 ps it starts with 22.4 fs, doubles to
# 11.4688 ps and then steps 8 ps, to 19.4688 and 27.4688 ps.
test deck-start-1 {the foot against the start's time points, at 0.25 and 8 ps} -body {
    list [format %.6g [deck::start_clearance 20e-12 840e-12 0.25e-12 0.25e-12]] \
        [format %.6g [deck::start_clearance 20e-12 224e-12 8e-12 8e-12]]
} -result {7e-14 5.312e-13}

# The grid's slowest slew is a ramp of 2.5 ns, whose corners have
# breakpoints 15.625 ps, or 62.5 steps of 0.25 ps, apart
test deck-clearance-1 {the slowest slew's corners fall on time points at 0.25 ps, not at 4094/4096 of it} -body {
    set breakpoints [deck::breakpoints 0.1 16 2.5e-9 20e-12]
    list [expr {[deck::clearance $breakpoints 8.872e-9 0.25e-12 0.25e-12] < 1e-24}] \
        [expr {[deck::clearance $breakpoints 8.872e-9 0.25e-12 [expr {0.25e-12 * 4094 / 4096.0}]] \
            >= $deck::clearance_floor}]
} -result {1 1}

# By hand: the fastest slew is a ramp of 16.6667 ps, whose corner
# breakpoints are 0.104166875 ps apart, shorter than a step of 8 ps, so
# ngspice is cut 0.3 of that, 31.25006 fs, before each
test deck-clearance-2 {the fastest slew at 8 ps} -body {
    format %.6g [deck::clearance [deck::breakpoints 0.1 16 1.66667e-11 20e-12] 224e-12 8e-12 8e-12]
} -result 3.12501e-14

test deck-clearance-3 {a step of 0, a negative ramp and a garbled step} -body {
    set breakpoints [deck::breakpoints 0.1 16 1.66667e-11 20e-12]
    list [catch {deck::clearance $breakpoints 224e-12 0 0} message] $message \
        [catch {deck::breakpoints 0.1 16 -1.66667e-11 20e-12} message] $message \
        [catch {deck::clearance $breakpoints 224e-12 8ps 8e-12} message] $message
} -result {1 {time step '0' is not above 0} 1 {input ramp time '-1.66667e-11' is not above 0} 1 {time step '8ps' is not above 0}}

test deck-clearance-4 {a largest step above the step and a window that ends inside the edge} -body {
    set breakpoints [deck::breakpoints 0.1 16 1.66667e-11 20e-12]
    list [catch {deck::clearance $breakpoints 224e-12 4e-12 8e-12} message] $message \
        [catch {deck::clearance $breakpoints 30e-12 1e-12 1e-12} message] $message
} -result {1 {largest step 8e-12 s is above the time step 4e-12 s} 1 {window end '3e-11' does not follow the edge's end at 3.83334e-11 s}}

# By hand: with a step of 1 ps in a window of over 100 ps the start takes
# 10 fs twice and doubles to 1.28 ps, so the foot at 20 ps is 0.28 ps from
# 20.28 ps. The stretch to 40 ps is 18.5 steps after the first 1.5 and ends
# 0.5 ps from a time point. The window's end is 101.6 or 102 steps on, 0.1
# or 0.5 ps from one.
test deck-clearance-5 {the least of the foot, a stretch and the window's end, last and first} -body {
    lmap stop {141.6e-12 142e-12} {
        format %.6g [deck::clearance {20e-12 40e-12} $stop 1e-12 1e-12]
    }
} -result {1e-13 2.8e-13}

# LARGEST STEP

set step_context [dict create corner $corner]

test deck-largest-1 {the slowest slew takes 4094/4096 of the step at 0.0625 and 8 ps, the fastest the step} -body {
    lmap {ramp stop step} {2.5e-9 8.872e-9 0.0625e-12 2.5e-9 8.872e-9 8e-12 1.66667e-11 224e-12 0.0625e-12 1.66667e-11 224e-12 8e-12} {
        expr {round([job::largest_step $step_context $ramp $stop $step] / $step * 4096)}
    }
} -result {4094 4094 4096 4096}

test deck-largest-2 {a step of 0 and a negative ramp} -body {
    list [catch {job::largest_step $step_context 1.66667e-11 224e-12 0} message] $message \
        [catch {job::largest_step $step_context -1.66667e-11 224e-12 8e-12} message] $message
} -result {1 {time step '0' is not above 0} 1 {input ramp time '-1.66667e-11' is not above 0}}

test deck-largest-3 {no share clears a floor of a second} -setup {
    set floor $deck::clearance_floor
    set deck::clearance_floor 1.0
} -body {
    job::largest_step $step_context 1.66667e-11 224e-12 8e-12
} -cleanup {
    set deck::clearance_floor $floor
} -returnCodes error -match glob -result {no largest step down to 4081/4096 of the time steps keeps the edge's breakpoints 1 s clear*}

cleanupTests
