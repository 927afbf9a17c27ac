package require Tcl 8.6
namespace eval unseen {}

# DRAW

# Park and Miller's minimal standard generator, so that a seed gives the same
# draw on every Tcl
proc unseen::next {seed_variable} {
    upvar 1 $seed_variable seed
    set seed [expr {($seed * 16807) % 2147483647}]
    return [expr {double($seed) / 2147483647}]
}

# Slews and loads drawn log-uniformly over the table's ranges. A draw that
# lands within margin of the log spacing of its neighbouring grid lines from
# either is drawn again, so that no point sits on or beside a grid line of
# the table it is kept apart from. A grid one load wide draws its slews
# alone.
proc unseen::draw {seed_variable count slews loads {margin 0.1}} {
    upvar 1 $seed_variable seed
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "unseen seed '$seed' is not a whole number from 1 to 2147483646"
    }
    set wide [expr {[llength $loads] > 1}]
    set points {}
    while {[llength $points] < $count} {
        set slew [unseen::value [unseen::next seed] $slews]
        set load [expr {$wide ? [unseen::value [unseen::next seed] $loads] : [lindex $loads 0]}]
        if {[unseen::near $slew $slews $margin] || ($wide && [unseen::near $load $loads $margin])} continue
        lappend points [list [deck::number $slew] [deck::number $load]]
    }
    return $points
}

# A share from 0 to 1 as a value between the least and greatest grid value,
# on a log scale
proc unseen::value {share values} {
    set least [lindex $values 0]
    set greatest [lindex $values end]
    return [expr {$least * pow($greatest / $least, $share)}]
}

# Within margin of its interval's log width of either grid line around it
proc unseen::near {value values margin} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        set low [lindex $values $i-1]
        set high [lindex $values $i]
        if {$value > $high} continue
        set width [expr {log($high / $low)}]
        return [expr {log($value / $low) < $margin * $width || log($high / $value) < $margin * $width}]
    }
    return 1
}

# A seed for each chain and reference inverter, from the corner's seed and
# its place in the corner's lists, advanced by one draw, because the
# generator's first value from a small seed is near 0
proc unseen::seed {corner name} {
    return [unseen::placed_seed [dict get $corner unseen seed] \
        [concat [dict keys [dict get $corner chains]] [dict keys [dict get $corner references]]] \
        $name "chain or reference inverter"]
}

# A seed from a first seed and a name's place among names
proc unseen::placed_seed {first names name what} {
    set place [lsearch -exact $names $name]
    if {$place < 0} {
        error "$name is no $what of the corner"
    }
    set seed [expr {$first + $place}]
    unseen::next seed
    return $seed
}

# PASS

# Points off the table of every chain arc, both edges, kept apart from the
# tables for the equivalent-inverter step
proc unseen::pass {context state_variable} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set requests {}
    dict for {name description} [dict get $state descriptions] {
        if {![dict exists $corner chains $name]} continue
        set seed [unseen::seed $corner $name]
        foreach event [cell::arcs $description] {
            lassign [dict get $description index [dict get $event pin]] slews loads
            set points {}
            foreach edge {rise fall} {
                foreach draw [unseen::draw seed [dict get $corner unseen points] $slews $loads] {
                    lassign $draw slew load
                    lappend points [job::point $context $description $event $edge $slew $load ""]
                }
            }
            lappend requests [list $name $event $points]
        }
    }
    if {[llength $requests] == 0} return
    set results [refine::run $context state $requests unseen]
    foreach request $requests {
        lassign $request name event
        set runs [job::gather $results [dict get $state descriptions $name] $event unseen]
        dict set state descriptions $name unseen [step::key $event] $runs
    }
}

# PROFILE POINTS

# A seed for each cell's and chain's profile points, from the corner's
# profile seed and the cell's place in its cells and chains, advanced by one
# draw as the chains' seeds are
proc unseen::profile_seed {corner name} {
    return [unseen::placed_seed [dict get $corner unseen profile_seed] \
        [concat [dict keys [dict get $corner cells]] [dict keys [dict get $corner chains]]] \
        $name "cell or chain"]
}

# A point inside one grid cell {i j}, off its lines by margin of the cell's
# log width. A grid one load wide has its cells between slews.
proc unseen::inside {seed_variable slews loads cell {margin 0.1}} {
    upvar 1 $seed_variable seed
    lassign $cell i j
    set point {}
    foreach values [list $slews $loads] index [list $i $j] {
        if {[llength $values] == 1} {
            lappend point [deck::number [lindex $values 0]]
            continue
        }
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        set share [expr {$margin + (1 - 2 * $margin) * [unseen::next seed]}]
        lappend point [deck::number [expr {$low * pow($high / $low, $share)}]]
    }
    return $point
}

# Whether a point lies inside any of the cells
proc unseen::in_cells {point slews loads cells} {
    lassign $point slew load
    foreach cell $cells {
        lassign $cell i j
        if {$slew <= [lindex $slews $i] || $slew >= [lindex $slews $i+1]} continue
        if {[llength $loads] > 1 && ($load <= [lindex $loads $j] || $load >= [lindex $loads $j+1])} continue
        return 1
    }
    return 0
}

# Points of one event edge: count drawn off the grid lines, then for each
# rail with mixed grid cells one inside a cell drawn by the seed, where no
# point is inside one yet. mixed is a dict of rail and cells.
proc unseen::profile_draw {seed_variable count slews loads mixed} {
    upvar 1 $seed_variable seed
    set points [unseen::draw seed $count $slews $loads]
    foreach rail [lsort [dict keys $mixed]] {
        set cells [dict get $mixed $rail]
        if {[llength $cells] == 0} continue
        set inside 0
        foreach point $points {
            if {[unseen::in_cells $point $slews $loads $cells]} {
                set inside 1
                break
            }
        }
        if {$inside} continue
        set cell [lindex $cells [expr {min(int([unseen::next seed] * [llength $cells]), [llength $cells] - 1)}]]
        lappend points [unseen::inside seed $slews $loads $cell]
    }
    return $points
}

# Mixed grid cells of both rails of one event edge, from its table
proc unseen::mixed {description event edge slews loads} {
    set profile_event [profiles::event_edge $description $event $edge $slews $loads]
    set mixed [dict create]
    foreach rail {VPWR VGND} {
        dict set mixed $rail [profiles::mixed_cells $profile_event $rail]
    }
    return $mixed
}

# Requests {name event points} of every event edge of every cell and chain.
# A hidden event's points take the longest window that its grid needed.
proc unseen::profile_requests {context state} {
    set corner [dict get $context corner]
    set requests {}
    dict for {name description} [dict get $state descriptions] {
        set seed [unseen::profile_seed $corner $name]
        foreach event [dict get $description events] {
            set pin [dict get $event pin]
            lassign [dict get $description index $pin] slews loads
            set count [dict get $corner unseen profile_arc]
            set table [dict get $state tables [job::name [job::identity $description $event base]]]
            dict set event table $table
            if {[dict get $event kind] eq "hidden"} {
                set slews [dict get $description hidden_slews]
                set loads [list [lindex $loads 0]]
                set count [dict get $corner unseen profile_hidden]
            }
            set points {}
            foreach edge {rise fall} {
                set extension 0
                dict for {slew by_load} [dict get $table $edge] {
                    dict for {load point} $by_load {
                        if {[dict exists $point extension]} {
                            set extension [expr {max($extension, [dict get $point extension])}]
                        }
                    }
                }
                set mixed [unseen::mixed $description $event $edge $slews $loads]
                foreach draw [unseen::profile_draw seed $count $slews $loads $mixed] {
                    lassign $draw slew load
                    lappend points [job::point $context $description $event $edge $slew $load "" $extension]
                }
            }
            dict unset event table
            lappend requests [list $name $event $points]
        }
    }
    return $requests
}

# Points at the rule's steps, a hidden event's kept unsettled so that its
# window can be doubled as the grid's were
proc unseen::profile_runs {context state_variable requests pass} {
    upvar 1 $state_variable state
    set jobs {}
    foreach request $requests points [step::assign $context state $requests $pass] {
        lassign $request name event
        set options [expr {[dict get $event kind] eq "hidden" ? {allow_unsettled 1} : {}}]
        lappend jobs {*}[job::transients $context [dict get $state descriptions $name] $event $pass $points edge $options]
    }
    return [cell::run $context state $jobs]
}

# Profile points of every event edge, run at transistor level apart from the
# tables, the refinement and the library's deck hash
proc unseen::profile_pass {context state_variable} {
    upvar 1 $state_variable state
    set extensions [dict get $context corner window extensions]
    set requests [unseen::profile_requests $context $state]
    set results [unseen::profile_runs $context state $requests profile-unseen]
    foreach request $requests {
        lassign $request name event
        set runs [job::gather $results [dict get $state descriptions $name] $event profile-unseen]
        # Unsettled hidden windows doubled
        for {set round 1} {1} {incr round} {
            set open {}
            set kept {}
            foreach run $runs {
                if {[dict get $run settled]} {
                    lappend kept $run
                } else {
                    lappend open $run
                }
            }
            if {[llength $open] == 0} break
            set extension [expr {[dict get [lindex $open 0] extension] + 1}]
            if {$extension > $extensions} {
                error "$name [step::key $event]: the unseen profile point at [dict get [lindex $open 0] slew] s does not settle with $extensions window extensions"
            }
            set description [dict get $state descriptions $name]
            set again [lmap run $open {
                dict replace [job::point $context $description $event [dict get $run edge] \
                    [dict get $run slew] [dict get $run load] [dict get $run step] [expr {[dict get $run extension] + 1}]] \
                    step [dict get $run step]
            }]
            set jobs [job::transients $context $description $event profile-unseen-extend$round $again edge {allow_unsettled 1}]
            set more [cell::run $context state $jobs]
            set runs [concat $kept [job::gather $more $description $event profile-unseen-extend$round]]
        }
        dict set state descriptions $name profile_unseen [step::key $event] $runs
    }
}
