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

# From the foot with an eighth of the step, ngspice's points sit 0.125, 0.375,
# 0.875 and 1.875 steps on and then a whole step apart
test deck-stretch-1 {a breakpoint 0.9e-17 and 1.1e-17 s past a time point, at 0.0625 and 8 ps} -body {
    lmap {step gap} {0.0625e-12 0.9e-17 0.0625e-12 1.1e-17 8e-12 0.9e-17 8e-12 1.1e-17} {
        set end [expr {20e-12 + 101.875 * $step + $gap}]
        lassign [deck::last_point $end 20e-12 [expr {$step / 8}] $step] time next
        list [format %.3g [expr {$end - $time}]] [format %.6g $next]
    }
} -result {{9e-18 6.25e-14} {1.1e-17 6.25e-14} {9e-18 8e-12} {1.1e-17 8e-12}}

# By hand: from a tenth of the stretch the step doubles, so ngspice's last
# point is 0.35 ps into a stretch of 0.5 ps and 0.7 ps into one of 1.4 ps. In
# one of 1.6 ps it reaches the largest step at 1.5 ps, and in one of 3.7 ps
# it steps on to 3.5 ps.
test deck-stretch-2 {doubling cut short, ended at the largest step, and followed by whole steps} -body {
    lmap {end delta} {0.5e-12 0.05e-12 1.4e-12 0.1e-12 1.6e-12 0.1e-12 3.7e-12 0.1e-12} {
        lmap value [deck::last_point $end 0.0 $delta 1e-12] {format %.6g $value}
    }
} -result {{3.5e-13 4e-13} {7e-13 8e-13} {1.5e-12 1e-12} {3.5e-12 1e-12}}

# 799 steps of 1 ps from 20 ps come to a rounding error past 819 ps
test deck-stretch-3 {whole steps rounded past the breakpoint step back by one} -body {
    lmap value [deck::last_point 8.19e-10 20e-12 1e-12 1e-12] {format %.6g $value}
} -result {8.18e-10 1e-12}

# By hand: at 0.25 ps in a window of 840 ps the start takes 2.5 fs twice and
# doubles to 0.32 ps, then steps 0.25 ps, so its points sit at 19.82 and
# 20.07 ps. At 8 ps in a window of 224 ps it starts with 22.4 fs, doubles to
# 11.4688 ps and then steps 8 ps, to 19.4688 and 27.4688 ps. ngspice's time
# vector at clkinv_8 A rise, 10 ps into 0.5 fF at 8 ps, has the same last
# step of 0.5312 ps onto the foot.
test deck-start-1 {the step onto the foot and the step cut, at 0.25 and 8 ps} -body {
    lmap {stop step} {840e-12 0.25e-12 224e-12 8e-12} {
        lmap value [lindex [deck::forced_steps {20e-12 40e-12} $stop $step $step] 0] {format %.6g $value}
    }
} -result {{1.8e-13 2.5e-13} {5.312e-13 8e-12}}

# ngspice's last steps onto the foot, the foot corner's 16 breakpoints, the
# straight part's end, the head corner's 16 and the window's end, from its
# time vectors at clkinv_8 A rise into 0.5 fF. At 1.5 ns and 0.25 ps the
# ramp is 2.5 ns, the window 8.872 ns and the largest step 4094/4096.
set slow_ngspice {
    1.895e-13
    7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13
    7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13
    2.234e-13
    7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13
    7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13 7.625e-15 1.596e-13
    1.042e-13
}
# At 10 ps and 8 ps the ramp is 16.6667 ps, the window 224 ps and the
# largest step the step. The short steps in a corner carry from stretch to
# stretch.
set fast_ngspice {
    5.312e-13
    3.125e-14 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14
    4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.166e-15 4.584e-14
    1.354e-12
    3.125e-14 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14
    4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.167e-15 4.583e-14 4.166e-15 4.584e-14
    4.023e-12
}

# Forced steps further than a thousandth of the largest step from ngspice's,
# as pairs of the model's and ngspice's
proc deck_far {breakpoints stop step limit measured} {
    set far {}
    foreach pair [deck::forced_steps $breakpoints $stop $step $limit] ngspice $measured {
        set forced [lindex $pair 0]
        if {$ngspice eq "" || abs($forced - $ngspice) > 1e-3 * $limit} {
            lappend far [list $forced $ngspice]
        }
    }
    return $far
}

test deck-clearance-1 {the slowest slew at 0.25 ps as ngspice steps it at 4094/4096, and on a time point at the step} -body {
    set breakpoints [deck::breakpoints 0.1 16 2.5e-9 20e-12]
    set limit [expr {0.25e-12 * 4094 / 4096.0}]
    list [deck_far $breakpoints 8.872e-9 0.25e-12 $limit $slow_ngspice] \
        [format %.6g [deck::clearance $breakpoints 8.872e-9 0.25e-12 $limit]] \
        [expr {[deck::clearance $breakpoints 8.872e-9 0.25e-12 0.25e-12] < 1e-24}]
} -result {{} 7.625e-15 1}

test deck-clearance-2 {the fastest slew at 8 ps as ngspice steps it} -body {
    set breakpoints [deck::breakpoints 0.1 16 1.66667e-11 20e-12]
    list [deck_far $breakpoints 224e-12 8e-12 8e-12 $fast_ngspice] \
        [format %.4g [deck::clearance $breakpoints 224e-12 8e-12 8e-12]]
} -result {{} 4.166e-15}

test deck-clearance-3 {a step of 0, a negative ramp, a garbled step and a garbled window end} -body {
    set breakpoints [deck::breakpoints 0.1 16 1.66667e-11 20e-12]
    list [catch {deck::clearance $breakpoints 224e-12 0 0} message] $message \
        [catch {deck::breakpoints 0.1 16 -1.66667e-11 20e-12} message] $message \
        [catch {deck::clearance $breakpoints 224e-12 8ps 8e-12} message] $message \
        [catch {deck::clearance $breakpoints 224ps 8e-12 8e-12} message] $message
} -result {1 {time step '0' is not above 0} 1 {input ramp time '-1.66667e-11' is not above 0} 1 {time step '8ps' is not above 0} 1 {window end '224ps' is not above 0}}

test deck-clearance-4 {a largest step above the step and a window that ends inside the edge} -body {
    set breakpoints [deck::breakpoints 0.1 16 1.66667e-11 20e-12]
    list [catch {deck::clearance $breakpoints 224e-12 4e-12 8e-12} message] $message \
        [catch {deck::clearance $breakpoints 30e-12 1e-12 1e-12} message] $message
} -result {1 {largest step 8e-12 s is above the time step 4e-12 s} 1 {window end '3e-11' does not follow the edge's end at 3.83334e-11 s}}

# By hand: with a step of 1 ps in a window of over 100 ps the start takes
# 10 fs twice and doubles to 1.28 ps, so the foot at 20 ps is 0.28 ps from
# 20.28 ps. The step of 0.72 ps forced onto it is long, so the stretch to
# 40 ps restarts at a tenth of the step cut, takes 0.1, 0.2, 0.4 and 0.8 ps
# and then whole steps, and ends 0.5 ps past a time point. The stretch to the
# window's end restarts alike, and its end 101.6 or 102 ps on is 0.1 or
# 0.5 ps past one.
test deck-clearance-5 {the least of the foot, a stretch and the window's end, last and first} -body {
    lmap stop {141.6e-12 142e-12} {
        format %.6g [deck::clearance {20e-12 40e-12} $stop 1e-12 1e-12]
    }
} -result {1e-13 2.8e-13}

# By hand, as in deck-clearance-5: the stretch to 39.52 ps ends 0.02 ps past
# a time point, so the next restarts at 0.04 ps rather than at 0.1 ps. Its
# points sit 0.04, 0.12, 0.28, 0.6 and 1.24 ps on and then a step apart, and
# it ends 0.24 ps past one.
test deck-clearance-6 {a short forced step carried into the next stretch} -body {
    lmap pair [deck::forced_steps {20e-12 39.52e-12 60e-12} 161.6e-12 1e-12 1e-12] {
        lmap value $pair {format %.6g $value}
    }
} -result {{7.2e-13 1e-12} {2e-14 1e-12} {2.4e-13 1e-12} {1e-13 1e-12}}

# By hand, as in deck-clearance-5: the stretch to 40.5 ps takes 0.1, 0.2, 0.4
# and 0.8 ps and 19 steps and lands on it, so no step is forced. The stretch
# after it restarts at a tenth of the step and ends 0.3 ps past a time point,
# and the window's end is 0.2 ps past one.
test deck-clearance-7 {a time point on a breakpoint forces no step} -body {
    lmap pair [deck::forced_steps {20e-12 40.5e-12 80.3e-12} 200e-12 1e-12 1e-12] {
        lmap value $pair {format %.6g $value}
    }
} -result {{7.2e-13 1e-12} {0 1e-12} {3e-13 1e-12} {2e-13 1e-12}}

test deck-clearance-8 {an empty list of breakpoints} -body {
    deck::clearance {} 224e-12 8e-12 8e-12
} -returnCodes error -result {the edge has no breakpoints}

test deck-clearance-9 {a garbled breakpoint} -body {
    deck::clearance {20e-12 40ps} 224e-12 8e-12 8e-12
} -returnCodes error -result {breakpoint '40ps' is not a number}

test deck-clearance-10 {breakpoints out of order and two at one time} -body {
    list [catch {deck::clearance {40e-12 20e-12 60e-12} 224e-12 1e-12 1e-12} message] $message \
        [catch {deck::clearance {20e-12 20e-12 60e-12} 224e-12 1e-12 1e-12} message] $message
} -result {1 {breakpoint '20e-12' does not follow the breakpoint '40e-12' before it} 1 {breakpoint '20e-12' does not follow the breakpoint '20e-12' before it}}

test deck-clearance-11 {a foot before time zero and at it, and one just after it} -body {
    list [catch {deck::clearance {-5e-12 40e-12} 224e-12 1e-12 1e-12} message] $message \
        [catch {deck::clearance {0 40e-12} 224e-12 1e-12 1e-12} message] $message \
        [string is double -strict [deck::clearance {1e-15 40e-12} 224e-12 1e-12 1e-12]]
} -result {1 {breakpoint '-5e-12' is not after time zero} 1 {breakpoint '0' is not after time zero} 1}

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

# At the whole step in a window of 200 ps, a ramp of 22.5393 ps has a time
# point 9.73e-18 s before the third breakpoint of its head corner at
# 0.25 ps, and a ramp of 20.5761 ps one 1.019e-17 s after the end of its
# straight part at 0.5 ps. At every other step of the study both clear the
# floor by more.
test deck-largest-4 {a breakpoint just within the floor takes 4095/4096, one just beyond it 4096/4096} -body {
    lmap ramp {2.25393e-11 2.05761e-11} step {0.25e-12 0.5e-12} {
        set breakpoints [deck::breakpoints 0.1 16 $ramp 20e-12]
        list [format %.4g [deck::clearance $breakpoints 200e-12 $step $step]] \
            [expr {round([job::largest_step $step_context $ramp 200e-12 1e-12] / 1e-12 * 4096)}]
    }
} -result {{9.73e-18 4095} {1.019e-17 4096}}

cleanupTests
