package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/netlist run/deck kit/logic characterise/measure run/cache run/run run/job characterise/cell characterise/grid characterise/step} {
    source [file join $project tcl $part.tcl]
}

# The rule check of step.tcl on one arc, with the runner replaced by a model
# of the figures: every pair settles except where check_jumps says that the
# delay of a point jumps by 10 ps below each of some steps, or moves in
# proportion to the step

set floors {delay 0.1e-12 transition 0.1e-12 peak_vpwr 1e-6 peak_vgnd 1e-6 opposite_vpwr 1e-6 opposite_vgnd 1e-6 charge_vpwr 0.01e-15 charge_vgnd 0.01e-15}
set check_corner [dict create name tt \
    step [dict create candidates {8e-12 4e-12 2e-12 1e-12 0.5e-12 0.25e-12 0.125e-12 0.0625e-12} \
        coarse 8e-12 transition_divisor 10 tolerance_pct 0.5 floors $floors] \
    window {lead 20e-12 settle 100e-12 settle_per_slew 4 hidden_settle 8e-9} \
    edge {blend 0.1 segments 16}]
set check_context [dict create corner $check_corner \
    header {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0}]
set check_event [dict create pin A side {} kind arc sense negative_unate]
set check_slews {1e-11 1e-10 1e-9}
set check_loads {1e-15 1e-14 1e-13}

proc job::transients {context description event pass points args} {
    set identity [job::identity $description $event $pass]
    return [list [dict create name [job::name $identity] identity $identity points $points]]
}

proc cell::run {context state_variable jobs} {
    global check_jumps
    set results [dict create]
    foreach job $jobs {
        set points {}
        foreach point [dict get $job points] {
            set delay 100e-12
            dict for {place model} $check_jumps {
                if {[grid::point_key $point] ne $place} continue
                lassign $model kind value
                if {$kind eq "below"} {
                    foreach threshold $value {
                        if {[dict get $point step] <= $threshold * (1 + 1e-9)} {
                            set delay [expr {$delay + 10e-12}]
                        }
                    }
                } elseif {$kind eq "slope"} {
                    set delay [expr {100e-12 + $value * [dict get $point step]}]
                }
            }
            lappend points [dict merge $point [dict create invariant 1 delay $delay transition 50e-12 \
                peak_vpwr 1e-3 peak_vgnd -1e-3 opposite_vpwr 0 opposite_vgnd 0 charge_vpwr 1e-15 charge_vgnd 1e-15]]
        }
        dict set results [dict get $job name] [dict create identity [dict get $job identity] points $points key k cpu 0]
    }
    return $results
}

# One check of the arc with R at first 16.67 unless given, so that the 10 ps
# slew, whose ramp is 16.67 ps, gets 1 ps. Returns R and the check rows as
# edge slew load rule settled-step status, in ps.
proc check_run {jumps {ratio {}}} {
    if {$ratio eq ""} {
        set ratio [expr {50.0 / 3}]
    }
    global check_jumps check_context check_event check_slews check_loads
    set check_jumps $jumps
    set name sky130_fd_sc_hd__clkinv_8
    set description [dict create name $name events [list $check_event] \
        sweep {1e-15 1e-10 1e-12 1e-9} sweep_delay {1e-15 2e-11 1e-12 5e-10} ratios [dict create A/none [dict create rise $ratio fall $ratio]]]
    set state [dict create descriptions [dict create $name $description] coarse {}]
    foreach edge {rise fall} {
        foreach slew $check_slews {
            foreach load $check_loads {
                dict set state coarse [list $name A/none $edge [grid::key $slew] [grid::key $load]] 1e-9
            }
        }
    }
    step::check $check_context state [dict create $name [dict create A/none [list $check_slews $check_loads]]]
    set rows {}
    foreach row [dict get $state descriptions $name checks] {
        lappend rows [list [dict get $row edge] [format %.3g [expr {[dict get $row slew] * 1e12}]] \
            [format %.3g [expr {[dict get $row load] * 1e15}]] [format %.3g [expr {[dict get $row rule] * 1e12}]] \
            [format %.3g [expr {[dict get $row step] * 1e12}]] [dict get $row status]]
    }
    return [list [format %.4g [dict get $state descriptions $name ratios A/none rise]] [lsort $rows]]
}

test check-1 {every check point settles at its rule step} -body {
    check_run {}
} -result {16.67 {{fall 10 1 1 1 settled} {fall 10 100 1 1 settled} {fall 100 10 8 8 settled} {fall 1e+03 1 8 8 settled} {fall 1e+03 100 8 8 settled} {rise 10 1 1 1 settled} {rise 10 100 1 1 settled} {rise 100 10 8 8 settled} {rise 1e+03 1 8 8 settled} {rise 1e+03 100 8 8 settled}}}

# Review case P2: the corner settles at 2/1 ps and fails at 1/0.5 ps, so the
# check halves on to 0.5 ps, R follows to 33.3, and the other check points
# of the arc are checked again at their new rule steps
test check-2 {P2, a check point halves on and R follows} -body {
    check_run [dict create [list rise [grid::key 1e-11] [grid::key 1e-13]] {below 0.5e-12}]
} -result {33.33 {{fall 10 1 0.5 0.5 settled} {fall 10 100 0.5 0.5 settled} {fall 100 10 4 4 settled} {fall 1e+03 1 8 8 settled} {fall 1e+03 100 8 8 settled} {rise 10 1 0.5 0.5 settled} {rise 10 100 0.5 0.5 settled} {rise 100 10 4 4 settled} {rise 1e+03 1 8 8 settled} {rise 1e+03 100 8 8 settled}}}

test check-3 {a point whose delay moves with every halving is unproved, runs at the floor and leaves R} -body {
    check_run [dict create [list fall [grid::key 1e-10] [grid::key 1e-14]] {slope 20}]
} -result {16.67 {{fall 10 1 1 1 settled} {fall 10 100 1 1 settled} {fall 100 10 8 0.0625 unproved} {fall 1e+03 1 8 8 settled} {fall 1e+03 100 8 8 settled} {rise 10 1 1 1 settled} {rise 10 100 1 1 settled} {rise 100 10 8 8 settled} {rise 1e+03 1 8 8 settled} {rise 1e+03 100 8 8 settled}}}

test check-4 {a slow point that needs 4 ps raises R past a fast point that needs 0.5 ps} -body {
    check_run [dict create [list rise [grid::key 1e-11] [grid::key 1e-13]] {below 0.5e-12} \
        [list fall [grid::key 1e-9] [grid::key 1e-15]] {below 4e-12}]
} -result {416.7 {{fall 10 1 0.0625 0.0625 settled} {fall 10 100 0.0625 0.0625 settled} {fall 100 10 0.25 0.25 settled} {fall 1e+03 1 4 4 settled} {fall 1e+03 100 4 4 settled} {rise 10 1 0.0625 0.0625 settled} {rise 10 100 0.0625 0.0625 settled} {rise 100 10 0.25 0.25 settled} {rise 1e+03 1 4 4 settled} {rise 1e+03 100 4 4 settled}}}

# Review case F5: a check that is still halving when another raises R keeps
# its own trial rather than going back up to its new rule step
test check-5 {an open check keeps its trial when R rises} -body {
    check_run [dict create [list rise [grid::key 1e-9] [grid::key 1e-15]] {below {4e-12 2e-12}} \
        [list rise [grid::key 1e-10] [grid::key 1e-14]] {below 0.5e-12}] 150
} -result {833.3 {{fall 10 1 0.0625 0.0625 settled} {fall 10 100 0.0625 0.0625 settled} {fall 100 10 0.125 0.125 settled} {fall 1e+03 1 2 2 settled} {fall 1e+03 100 2 2 settled} {rise 10 1 0.0625 0.0625 settled} {rise 10 100 0.0625 0.0625 settled} {rise 100 10 0.125 0.125 settled} {rise 1e+03 1 2 2 settled} {rise 1e+03 100 2 2 settled}}}

# The real runner and jobs for the files that follow in one interpreter
foreach part {run/job characterise/cell} {
    source [file join $project tcl $part.tcl]
}
cleanupTests
