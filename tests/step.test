package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/grid characterise/step pending} {
    source [file join $project tcl $part.tcl]
}

set floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 opposite_vpwr 1e-6 opposite_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}
set corner [dict create step [dict create \
    candidates {8e-12 4e-12 2e-12 1e-12 0.5e-12 0.25e-12 0.125e-12 0.0625e-12} \
    coarse 8e-12 transition_divisor 10 tolerance_pct 0.5 floors $floors]]

# Figures of one point, the same at any step unless changed
proc step_point {step args} {
    return [dict merge [dict create edge rise output_edge fall slew 1e-11 load 5e-16 step $step invariant 1 \
        delay 100e-12 transition 50e-12 peak_vpwr 1e-3 peak_vgnd -1e-3 opposite_vpwr -20e-6 opposite_vgnd 30e-6 \
        charge_vpwr 0.05e-15 charge_vgnd 0.05e-15] [dict create {*}$args]]
}

proc step_pair {args} {
    global corner
    set pair [step::pair $corner [step_point 8e-12 {*}$args] [step_point 4e-12]]
    return [list [dict get $pair settled] [format %.3g [dict get $pair worst]] [dict get $pair where]]
}

# RULE

test step-rule-1 {the ramp term alone, on a candidate and just above it} -body {
    list [step::rule $corner 16e-12 8] [step::rule $corner 16.1e-12 8] [step::rule $corner 15.9e-12 8]
} -result {2e-12 2e-12 1e-12}

test step-rule-2 {the smaller term wins, in both orders} -body {
    list [step::rule $corner 100e-12 10 45e-12] [step::rule $corner 45e-12 10 100e-12]
} -result {4e-12 4e-12}

test step-rule-3 {nothing coarser than the first candidate} -body {
    step::rule $corner 1e-9 2 1e-9
} -result 8e-12

test step-rule-4 {below the floor the floor stands} -body {
    step::rule $corner 1e-12 100
} -result 0.0625e-12

# Review case P1: nand4_1 A at 53 ps into 0.5 fF, whose transitions were
# measured at 22.7 and 31.5 ps, must not run coarser than 2 ps
test step-rule-5 {P1, the point's own transition caps the step at 2 ps} -body {
    list [step::rule $corner [expr {53e-12 / 0.6}] 10 22.7e-12] [step::rule $corner [expr {53e-12 / 0.6}] 10 31.5e-12]
} -result {2e-12 2e-12}

test step-ladder-1 {the ladder ends one halving below the floor} -body {
    lrange [step::ladder $corner] end-1 end
} -result {0.0625e-12 3.125e-14}

# PAIRS

test step-pair-1 {a delay 0.49 % off, above its floor} -body {
    step_pair delay 100.49e-12
} -result {1 0.98 {delay moves 4.9e-13 (0.49 %)}}

test step-pair-2 {a delay 0.51 % off, above its floor} -body {
    step_pair delay 100.51e-12
} -result {0 1.02 {delay moves 5.1e-13 (0.51 %)}}

test step-pair-3 {a 0.05 fC charge moving 0.009 fC and 0.011 fC} -body {
    list [step_pair charge_vgnd 0.059e-15] [step_pair charge_vpwr 0.039e-15]
} -result {{1 0.9 {charge_vgnd moves 9e-18 (18 %)}} {0 1.1 {charge_vpwr moves 1.1e-17 (22 %)}}}

# Review case P4: a small opposite lobe is judged on its own floor
test step-pair-4 {an opposite lobe moving 0.9 uA and 1.1 uA} -body {
    list [step_pair opposite_vgnd 30.9e-6] [step_pair opposite_vgnd 31.1e-6]
} -result {{1 0.9 {opposite_vgnd moves 9e-07 (3 %)}} {0 1.1 {opposite_vgnd moves 1.1e-06 (3.67 %)}}}

test step-pair-5 {the invariant broken at either step} -body {
    global corner
    list [dict get [step::pair $corner [step_point 8e-12 invariant 0] [step_point 4e-12]] settled] \
        [dict get [step::pair $corner [step_point 8e-12] [step_point 4e-12 invariant 0]] settled]
} -result {0 0}

test step-pair-6 {a delay measured at one step only} -body {
    global corner
    dict get [step::pair $corner [dict remove [step_point 8e-12] delay] [step_point 4e-12]] where
} -result {delay measured at one step only}

test step-pair-7 {the worst of two figures, in both orders of the floors} -body {
    global corner
    set coarse [step_point 8e-12 transition 50.75e-12 peak_vpwr 1.01e-3]
    set forward [dict get [step::pair $corner $coarse [step_point 4e-12]] where]
    set reversed {}
    foreach {figure floor} $floors {
        set reversed [linsert $reversed 0 $figure $floor]
    }
    set backward [dict get [step::pair [dict replace $corner step [dict replace [dict get $corner step] floors $reversed]] \
        $coarse [step_point 4e-12]] where]
    list $forward $backward
} -result [lrepeat 2 {transition moves 7.5e-13 (1.5 %)}]

# SAFE STEP

# Runs over the whole ladder whose delay jumps by the given amount at the
# named steps, so that a pair that straddles a jump does not settle
proc step_ladder {jumps} {
    global corner
    set runs {}
    set delay 100e-12
    foreach step [step::ladder $corner] {
        set key [format %.4g $step]
        if {[dict exists $jumps $key]} {
            set delay [expr {$delay + [dict get $jumps $key]}]
        }
        lappend runs [step_point $step delay $delay]
    }
    return $runs
}

test step-safe-1 {every pair settles} -body {
    set safe [step::safe $corner [step_ladder {}]]
    list [dict get $safe step] [dict get $safe proved]
} -result {8e-12 1}

# Review case P2: clkinv_8 A rise at 53 ps into 1711 fF settles at 8/4, 4/2
# and 2/1 ps and fails at 1/0.5 ps
test step-safe-2 {P2, a pair that fails below settled ones} -body {
    set safe [step::safe $corner [step_ladder {5e-13 1e-12}]]
    list [dict get $safe step] [dict get $safe proved] [lmap pair [dict get $safe pairs] {dict get $pair settled}]
} -result {0.5e-12 1 {1 1 1 0 1 1 1 1}}

# Review case P3: the floor is proved by its own halving
test step-safe-3 {P3, the pair below the floor fails} -body {
    set safe [step::safe $corner [step_ladder {3.125e-14 1e-12}]]
    list [dict get $safe step] [dict get $safe proved]
} -result {0.0625e-12 0}

test step-safe-4 {the pair above the floor fails, the floor's own halving settles} -body {
    set safe [step::safe $corner [step_ladder {6.25e-14 1e-12}]]
    list [dict get $safe step] [dict get $safe proved]
} -result {0.0625e-12 1}

test step-safe-5 {runs in either order} -body {
    set runs [step_ladder {5e-13 1e-12}]
    list [dict get [step::safe $corner $runs] step] [dict get [step::safe $corner [lreverse $runs]] step]
} -result {0.5e-12 0.5e-12}

test step-safe-6 {a rung of the ladder missing} -body {
    step::safe $corner [lreplace [step_ladder {}] 3 3]
} -returnCodes error -result {no run at 1 ps}

# STANDING ROWS

test step-pending-1 {an unproved floor stands by point} -body {
    pending::standing [dict create name sky130_fd_sc_hd__clkinv_8 misses {} \
        unproved [dict create A/none/fall/1e-11/1.711e-12 "peak_vgnd moves 1.59e-06 (0.576 %)"]]
} -result {{isupply:step:sky130_fd_sc_hd__clkinv_8/A/none/fall/10ps/1711fF {the floor step is not proved (peak_vgnd moves 1.59e-06 (0.576 %) when halved); the point runs at the floor}}}

cleanupTests
