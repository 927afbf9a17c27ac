package require Tcl 8.6
namespace eval step {}

# RULE

# Candidates and the proof step below the floor
proc step::ladder {corner} {
    set candidates [dict get $corner step candidates]
    return [concat $candidates [expr {[lindex $candidates end] / 2.0}]]
}

# The largest candidate not above the ramp over R nor the output transition
# over the divisor, and the floor where none is
proc step::rule {corner ramp ratio {transition ""}} {
    set limit [expr {$ramp / $ratio}]
    if {$transition ne ""} {
        set limit [expr {min($limit, $transition / [dict get $corner step transition_divisor])}]
    }
    set candidates [dict get $corner step candidates]
    foreach candidate $candidates {
        if {$candidate <= $limit * (1 + 1e-9)} {
            return $candidate
        }
    }
    return [lindex $candidates end]
}

proc step::key {event} {
    return [dict get $event pin]/[logic::state_name [dict get $event side]]
}

proc step::step_key {step} {
    return [format %.4g $step]
}

# PAIRS

# A figure settles when halving moves it by at most the tolerance or its
# floor, so that a charge of a few hundredths of a femtocoulomb is judged on
# its size and not on a share of nearly nothing. Both steps must keep the
# charge invariant, and a figure measured at one step only does not settle.
proc step::pair {corner coarse fine} {
    set tolerance [expr {[dict get $corner step tolerance_pct] / 100.0}]
    if {![dict get $coarse invariant] || ![dict get $fine invariant]} {
        return [dict create settled 0 worst inf where "charge invariant broken"]
    }
    set worst 0.0
    set where ""
    dict for {figure floor} [dict get $corner step floors] {
        set in_coarse [dict exists $coarse $figure]
        set in_fine [dict exists $fine $figure]
        if {!$in_coarse && !$in_fine} continue
        if {$in_coarse != $in_fine} {
            return [dict create settled 0 worst inf where "$figure measured at one step only"]
        }
        set a [dict get $coarse $figure]
        set b [dict get $fine $figure]
        set change [expr {abs($a - $b)}]
        set excess [expr {$change / max($tolerance * abs($b), $floor)}]
        if {$excess > $worst} {
            set worst $excess
            set where "$figure moves [format %.3g $change] ([format %.3g [expr {100.0 * $change / max(abs($b), 1e-30)}]] %)"
        }
    }
    return [dict create settled [expr {$worst <= 1.0}] worst $worst where $where]
}

# Largest safe step of one point from its runs over the ladder. A step is
# safe when it and every halving below it settle, because a coarse pair can
# agree by chance. The floor is proved by its own halving.
proc step::safe {corner runs} {
    set ladder [step::ladder $corner]
    set by_step [dict create]
    foreach run $runs {
        dict set by_step [step::step_key [dict get $run step]] $run
    }
    set pairs {}
    for {set i 0} {$i < [llength $ladder] - 1} {incr i} {
        foreach step [lrange $ladder $i $i+1] {
            if {![dict exists $by_step [step::step_key $step]]} {
                error "no run at [format %.4g [expr {$step * 1e12}]] ps"
            }
        }
        set pair [step::pair $corner [dict get $by_step [step::step_key [lindex $ladder $i]]] \
            [dict get $by_step [step::step_key [lindex $ladder $i+1]]]]
        lappend pairs [dict merge $pair [dict create step [lindex $ladder $i] half [lindex $ladder $i+1]]]
    }
    set safe ""
    for {set i [expr {[llength $pairs] - 1}]} {$i >= 0} {incr i -1} {
        if {![dict get [lindex $pairs $i] settled]} break
        set safe [lindex $ladder $i]
    }
    set proved [expr {$safe ne ""}]
    if {!$proved} {
        set safe [lindex $ladder end-1]
    }
    return [dict create step $safe proved $proved pairs $pairs]
}

# COARSE RUNS

proc step::coarse_key {name event point} {
    return [list $name [step::key $event] {*}[grid::point_key $point]]
}

# Steps for the points of several requests, each {name event points}. An arc
# point takes its output transition from a coarse run of the point itself,
# which records the charge invariant and does not enforce it.
proc step::assign {context state_variable requests tag} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set coarse [dict get $corner step coarse]
    set jobs {}
    set owners {}
    foreach request $requests {
        lassign $request name event points
        if {[dict get $event kind] ne "arc"} continue
        set description [dict get $state descriptions $name]
        set missing [dict create]
        foreach point $points {
            set key [step::coarse_key $name $event $point]
            if {![dict exists $state coarse $key]} {
                dict set missing $key [dict replace $point step $coarse]
            }
        }
        if {[dict size $missing] > 0} {
            lappend jobs {*}[job::transients $context $description $event coarse-$tag [dict values $missing] edge \
                {allow_unsettled 1 invariant record}]
            lappend owners [list $name $event]
        }
    }
    if {[llength $jobs] > 0} {
        set results [cell::run $context state $jobs]
        foreach owner $owners {
            lassign $owner name event
            foreach run [job::gather $results [dict get $state descriptions $name] $event coarse-$tag] {
                if {![dict exists $run transition]} {
                    error "$name [step::key $event] [dict get $run edge] at [dict get $run slew] s, [dict get $run load] F: the coarse run has no output transition"
                }
                dict set state coarse [step::coarse_key $name $event $run] [dict get $run transition]
            }
        }
    }
    set assigned {}
    foreach request $requests {
        lassign $request name event points
        lappend assigned [lmap point $points {
            dict replace $point step [step::point_step $context $state $name $event $point]
        }]
    }
    return $assigned
}

# The rule's step of one point, from R of its event and edge, the coarse
# transition of an arc point, and the floor of an unproved check point
proc step::point_step {context state name event point} {
    set ramp [job::ramp $context [dict get $point slew] [dict get $point edge]]
    set key [step::coarse_key $name $event $point]
    set transition ""
    if {[dict get $event kind] eq "arc"} {
        set transition [dict get $state coarse $key]
    }
    set ratio [dict get $state descriptions $name ratios [step::key $event] [dict get $point edge]]
    set step [step::rule [dict get $context corner] $ramp $ratio $transition]
    if {[dict exists $state overrides $key]} {
        set step [expr {min($step, [dict get $state overrides $key])}]
    }
    return $step
}

# STUDY

proc step::study_slews {corner} {
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] [dict get $corner slew points]]
    return [lrange $slews 0 1]
}

proc step::study_loads {corner description event} {
    if {[dict get $event kind] eq "hidden"} {
        return [list [dict get $corner load minimum]]
    }
    return [list [dict get $corner load minimum] [dict get $description largest_load]]
}

proc step::options {event} {
    if {[dict get $event kind] eq "hidden"} {
        return {allow_unsettled 1 invariant record}
    }
    return {invariant record}
}

# The hidden event of each pin and edge with the largest rail peak at the
# fastest slew, from coarse runs. Its study sets R for every hidden event of
# that pin and edge, and the rule check covers the rest.
proc step::fastest_hidden {context state_variable} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set slew [dict get $corner slew minimum]
    set load [dict get $corner load minimum]
    set jobs {}
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            if {[dict get $event kind] ne "hidden"} continue
            set points [lmap edge {rise fall} {
                job::point $context $description $event $edge $slew $load [dict get $corner step coarse]
            }]
            lappend jobs {*}[job::transients $context $description $event select $points edge \
                {allow_unsettled 1 invariant record}]
        }
    }
    set results [cell::run $context state $jobs]
    set fastest [dict create]
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            if {[dict get $event kind] ne "hidden"} continue
            foreach run [job::gather $results $description $event select] {
                set peak [expr {max(abs([dict get $run peak_vpwr]), abs([dict get $run peak_vgnd]))}]
                set slot [list $name [dict get $event pin] [dict get $run edge]]
                if {![dict exists $fastest $slot] || $peak > [lindex [dict get $fastest $slot] 1]} {
                    dict set fastest $slot [list $event $peak]
                }
            }
        }
    }
    return $fastest
}

# Events and edges to study, every arc over both edges and the fastest
# hidden event of each pin over the edges where it was fastest
proc step::studied_events {state fastest} {
    set studied {}
    dict for {name description} [dict get $state descriptions] {
        foreach event [cell::arcs $description] {
            lappend studied [list $name $event {rise fall}]
        }
        set by_event [dict create]
        dict for {slot found} $fastest {
            lassign $slot cell pin edge
            if {$cell ne $name} continue
            dict lappend by_event [lindex $found 0] $edge
        }
        dict for {event edges} $by_event {
            lappend studied [list $name $event $edges]
        }
    }
    return $studied
}

# The ladder at the study points
proc step::study_jobs {context state studied} {
    set corner [dict get $context corner]
    set ladder [step::ladder $corner]
    set jobs {}
    foreach entry $studied {
        lassign $entry name event edges
        set description [dict get $state descriptions $name]
        set points {}
        foreach edge $edges {
            foreach slew [step::study_slews $corner] {
                foreach load [step::study_loads $corner $description $event] {
                    foreach step $ladder {
                        lappend points [job::point $context $description $event $edge $slew $load $step]
                    }
                }
            }
        }
        lappend jobs {*}[job::transients $context $description $event study $points {edge step} [step::options $event]]
    }
    return $jobs
}

# Safe step and needed R of each study point of one event, kept as study
# rows and unproved points. Returns the largest R by edge.
proc step::event_ratio {context state_variable results name event} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set description [dict get $state descriptions $name]
    set runs [dict create]
    foreach run [job::gather $results $description $event study] {
        dict lappend runs [grid::point_key $run] $run
    }
    set ratio [dict create]
    dict for {point_key point_runs} $runs {
        lassign $point_key edge slew load
        set safe [step::safe $corner $point_runs]
        set ramp [job::ramp $context $slew $edge]
        set needed [expr {$ramp / [dict get $safe step]}]
        if {![dict exists $ratio $edge] || $needed > [dict get $ratio $edge]} {
            dict set ratio $edge $needed
        }
        set row [dict create key [step::key $event] kind [dict get $event kind] edge $edge \
            slew $slew load $load safe [dict get $safe step] proved [dict get $safe proved] ratio $needed]
        if {![dict get $safe proved]} {
            set last [lindex [dict get $safe pairs] end]
            dict set row where [dict get $last where]
            dict set state descriptions $name unproved [step::key $event]/$edge/$slew/$load [dict get $last where]
        }
        dict update state descriptions descriptions {
            dict update descriptions $name description {
                dict lappend description study $row
            }
        }
    }
    return $ratio
}

# Hidden events take the ratio of their pin and edge
proc step::share_ratios {state_variable studied_ratio} {
    upvar 1 $state_variable state
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            if {[dict get $event kind] ne "hidden"} continue
            foreach edge {rise fall} {
                lassign [dict get $studied_ratio [list $name [dict get $event pin] $edge]] value source
                dict set state descriptions $name ratios [step::key $event] $edge $value
                dict set state descriptions $name shared [step::key $event] $edge $source
            }
        }
    }
}

# R for every arc over both edges, and for every hidden event by edge from
# the fastest hidden event of its pin. All pairs of all studies run in one
# pass.
proc step::study {context state_variable} {
    upvar 1 $state_variable state
    set fastest [step::fastest_hidden $context state]
    set studied [step::studied_events $state $fastest]
    set results [cell::run $context state [step::study_jobs $context $state $studied]]

    # Safe steps and ratios
    set studied_ratio [dict create]
    foreach entry $studied {
        lassign $entry name event
        set ratio [step::event_ratio $context state $results $name $event]
        if {[dict get $event kind] eq "arc"} {
            set both [expr {max([dict get $ratio rise], [dict get $ratio fall])}]
            dict set state descriptions $name ratios [step::key $event] [dict create rise $both fall $both]
        } else {
            dict for {edge value} $ratio {
                dict set studied_ratio [list $name [dict get $event pin] $edge] [list $value [step::key $event]]
            }
        }
    }
    step::share_ratios state $studied_ratio
}

# RULE CHECK

# The grid's four corners and its centre, both edges. A hidden event has
# one load, so its corners are the two end slews.
proc step::check_points {context description event slews loads} {
    set last_slew [expr {[llength $slews] - 1}]
    set last_load [expr {[llength $loads] - 1}]
    set middle_slew [expr {[llength $slews] / 2}]
    set middle_load [expr {[llength $loads] / 2}]
    if {[dict get $event kind] eq "hidden"} {
        set places [list [list 0 0] [list $middle_slew 0] [list $last_slew 0]]
    } else {
        set places [list [list 0 0] [list 0 $last_load] [list $last_slew 0] \
            [list $last_slew $last_load] [list $middle_slew $middle_load]]
    }
    set points {}
    foreach edge {rise fall} {
        foreach place $places {
            lassign $place i j
            lappend points [job::point $context $description $event $edge \
                [lindex $slews $i] [lindex $loads $j] ""]
        }
    }
    return $points
}

# Each check point with its rule step as its first trial
proc step::open_checks {context state_variable grids} {
    upvar 1 $state_variable state
    set checks [dict create]
    set requests {}
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            lassign [dict get $grids $name [step::key $event]] slews loads
            lappend requests [list $name $event [step::check_points $context $description $event $slews $loads]]
        }
    }
    set assigned [step::assign $context state $requests check]
    foreach request $requests points $assigned {
        lassign $request name event
        foreach point $points {
            dict set checks [list $name [step::key $event] {*}[grid::point_key $point]] \
                [dict create name $name event $event point $point rule [dict get $point step] \
                    trial [dict get $point step] status open]
        }
    }
    return $checks
}

# Runs that the open checks lack, by cell and event
proc step::wanted_runs {checks runs} {
    set wanted [dict create]
    dict for {id check} $checks {
        if {[dict get $check status] ne "open"} continue
        set trial [dict get $check trial]
        foreach step [list $trial [expr {$trial / 2.0}]] {
            set run_id [list {*}$id [step::step_key $step]]
            if {![dict exists $runs $run_id]} {
                dict lappend wanted [list [dict get $check name] [dict get $check event]] \
                    [dict replace [dict get $check point] step $step]
            }
        }
    }
    return $wanted
}

# Runs of one round added to those of the rounds before
proc step::check_round {context state_variable wanted round runs} {
    upvar 1 $state_variable state
    set jobs {}
    dict for {owner points} $wanted {
        lassign $owner name event
        lappend jobs {*}[job::transients $context [dict get $state descriptions $name] $event check$round \
            $points {edge step} [step::options $event]]
    }
    set results [cell::run $context state $jobs]
    dict for {owner points} $wanted {
        lassign $owner name event
        foreach run [job::gather $results [dict get $state descriptions $name] $event check$round] {
            dict set runs [list $name [step::key $event] {*}[grid::point_key $run] [step::step_key [dict get $run step]]] $run
        }
    }
    return $runs
}

# Pairs of the open checks. A check settles at its trial, halves on, or
# stands unproved at the floor. Returns the events whose R was raised.
proc step::judge_pairs {context state_variable checks_variable runs} {
    upvar 1 $state_variable state $checks_variable checks
    set corner [dict get $context corner]
    set floor [lindex [dict get $corner step candidates] end]
    set raised {}
    dict for {id check} $checks {
        if {[dict get $check status] ne "open"} continue
        set trial [dict get $check trial]
        set coarse [dict get $runs [list {*}$id [step::step_key $trial]]]
        set fine [dict get $runs [list {*}$id [step::step_key [expr {$trial / 2.0}]]]]
        set pair [step::pair $corner $coarse $fine]
        dict set checks $id where [dict get $pair where]
        if {[dict get $pair settled]} {
            dict set checks $id status settled
            dict set checks $id step $trial
        } elseif {$trial <= $floor * (1 + 1e-9)} {
            # An unproved point runs at the floor and stands in the
            # pending list. It leaves R alone, because R at the floor of
            # a slow corner would put every point of the event there.
            dict set checks $id status unproved
            dict set checks $id step $floor
            dict set state overrides [step::coarse_key [dict get $check name] [dict get $check event] \
                [dict get $check point]] $floor
            continue
        } else {
            dict set checks $id trial [expr {$trial / 2.0}]
            continue
        }
        if {$trial < [dict get $check rule] * (1 - 1e-9)} {
            lappend raised {*}[step::raise_ratio $context state $check $trial]
        }
    }
    return $raised
}

# R follows the step that a check point needed. Returns the event as
# {name key} once for each edge whose R rose.
proc step::raise_ratio {context state_variable check step} {
    upvar 1 $state_variable state
    set name [dict get $check name]
    set event [dict get $check event]
    set point [dict get $check point]
    set needed [expr {[job::ramp $context [dict get $point slew] [dict get $point edge]] / $step}]
    set key [step::key $event]
    set edges [expr {[dict get $event kind] eq "arc" ? {rise fall} : [list [dict get $point edge]]}]
    set raised {}
    foreach edge $edges {
        if {$needed > [dict get $state descriptions $name ratios $key $edge]} {
            dict set state descriptions $name ratios $key $edge $needed
            lappend raised [list $name $key]
        }
    }
    return $raised
}

# Check points of a raised event at their new rule steps
proc step::recheck_raised {context state checks_variable raised} {
    upvar 1 $checks_variable checks
    foreach owner [lsort -unique $raised] {
        set name [lindex $owner 0]
        dict for {id check} $checks {
            if {[lrange $id 0 1] ne $owner} continue
            set rule [step::point_step $context $state $name [dict get $check event] [dict get $check point]]
            if {$rule < [dict get $check rule] * (1 - 1e-9)} {
                dict set checks $id rule $rule
                switch -- [dict get $check status] {
                    settled {
                        if {[dict get $check step] <= $rule * (1 + 1e-9)} continue
                        dict set checks $id trial $rule
                    }
                    open {
                        dict set checks $id trial [expr {min([dict get $check trial], $rule)}]
                    }
                    unproved continue
                }
                dict set checks $id status open
            }
        }
    }
}

# Rows for the report and the pending list
proc step::record_checks {state_variable checks} {
    upvar 1 $state_variable state
    dict for {id check} $checks {
        if {[dict get $check status] eq "open"} {
            error "check of [dict get $check name] [lrange $id 1 end] left open at [dict get $check trial] s"
        }
        set name [dict get $check name]
        set point [dict get $check point]
        set row [dict create key [step::key [dict get $check event]] edge [dict get $point edge] \
            slew [dict get $point slew] load [dict get $point load] rule [dict get $check rule] \
            step [dict get $check step] status [dict get $check status] where [dict get $check where]]
        dict update state descriptions descriptions {
            dict update descriptions $name description {
                dict lappend description checks $row
            }
        }
        if {[dict get $check status] eq "unproved"} {
            dict set state descriptions $name unproved \
                [dict get $row key]/[dict get $row edge]/[dict get $row slew]/[dict get $row load] [dict get $row where]
        }
    }
}

# Each check point halves from its rule step until a pair settles. Where it
# needs a smaller step than the rule gave, R of its event is raised so that
# the rule gives that step, and the event's other check points are checked
# again at their new rule steps. A point that does not settle at the floor
# is listed.
proc step::check {context state_variable grids} {
    upvar 1 $state_variable state
    set checks [step::open_checks $context state $grids]
    set runs [dict create]
    set round 0
    while {1} {
        set wanted [step::wanted_runs $checks $runs]
        if {[dict size $wanted] == 0} break
        incr round
        set runs [step::check_round $context state $wanted $round $runs]
        set raised [step::judge_pairs $context state checks $runs]
        step::recheck_raised $context $state checks $raised
    }
    step::record_checks state $checks
}

# PASS

proc step::pass {context state_variable} {
    upvar 1 $state_variable state
    step::study $context state
}

# REPORT

proc step::report {corner descriptions} {
    set name [dict get $corner name]
    set floors [dict get $corner step floors]
    set candidates [dict get $corner step candidates]
    set lines [list "# Time steps at $name" ""]
    lappend lines "Generated by `make reports/steps_$name.md` (bin/isupply steps $name) from the characterisation in build/char/$name/. Do not edit."
    lappend lines ""
    lappend lines "Each point runs at the largest candidate step not above its input ramp over the ratio R of its event, nor above its output transition from a coarse [format %.3g [expr {[dict get $corner step coarse] * 1e12}]] ps run over [dict get $corner step transition_divisor]. The candidates halve from [format %.3g [expr {[lindex $candidates 0] * 1e12}]] ps to [format %.3g [expr {[lindex $candidates end] * 1e12}]] ps. A step settles when halving it moves no delay, slew, main or opposite rail peak or rail charge by more than [dict get $corner step tolerance_pct] % or the figure's floor ([format %.3g [expr {[dict get $floors delay] * 1e12}]] ps, [format %.3g [expr {[dict get $floors peak_vpwr] * 1e6}]] uA, [format %.3g [expr {[dict get $floors charge_vpwr] * 1e15}]] fC) and keeps the charge invariant. The study runs every candidate and one halving below the last at the two fastest slews and the smallest and largest loads, and a step is safe when it and every halving below it settle. R is the largest ramp over safe step. The check points are the grid's four corners and its centre on both edges, and each halves from its rule step until a pair settles."
    lappend lines ""
    lappend lines "| Cell | Largest load (fF) | Deck hash | ngspice | CPU by pass (s) |"
    lappend lines "| --- | --- | --- | --- | --- |"
    foreach description $descriptions {
        set cpu [join [lmap {pass seconds} [dict get $description cpu] {format "%s %.0f" $pass $seconds}] ", "]
        lappend lines "| [dict get $description name] | [format %.4g [expr {[dict get $description largest_load] * 1e15}]] | [string range [liberty::deck_hash [list $description]] 0 15] | [dict get $description ngspice] | $cpu |"
    }
    foreach description $descriptions {
        lappend lines "" "## [dict get $description name]" ""
        lappend lines "| Event | R rise | R fall | Study of |"
        lappend lines "| --- | --- | --- | --- |"
        dict for {key ratio} [dict get $description ratios] {
            set source "itself"
            if {[dict exists $description shared $key]} {
                set source [join [lmap {edge from} [dict get $description shared $key] {string cat "$edge $from"}] ", "]
            }
            lappend lines "| $key | [format %.3g [dict get $ratio rise]] | [format %.3g [dict get $ratio fall]] | $source |"
        }
        lappend lines "" "Study points, safe step and the R each needs:" ""
        lappend lines "| Event | Edge | Slew (ps) | Load (fF) | Safe step (ps) | R |"
        lappend lines "| --- | --- | --- | --- | --- | --- |"
        foreach row [dict get $description study] {
            set safe [format %.4g [expr {[dict get $row safe] * 1e12}]]
            if {![dict get $row proved]} {
                append safe " (floor not proved: [dict get $row where])"
            }
            lappend lines "| [dict get $row key] | [dict get $row edge] | [format %.4g [expr {[dict get $row slew] * 1e12}]] | [format %.4g [expr {[dict get $row load] * 1e15}]] | $safe | [format %.3g [dict get $row ratio]] |"
        }
        lappend lines "" "Check points, the rule's step and the step at which halving settled:" ""
        lappend lines "| Event | Edge | Slew (ps) | Load (fF) | Rule (ps) | Settled at (ps) | Largest change of that pair |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
        foreach row [dict get $description checks] {
            set settled [format %.4g [expr {[dict get $row step] * 1e12}]]
            if {[dict get $row status] eq "unproved"} {
                set settled "not at the floor"
            }
            lappend lines "| [dict get $row key] | [dict get $row edge] | [format %.4g [expr {[dict get $row slew] * 1e12}]] | [format %.4g [expr {[dict get $row load] * 1e15}]] | [format %.4g [expr {[dict get $row rule] * 1e12}]] | $settled | [dict get $row where] |"
        }
    }
    return [join $lines \n]
}
