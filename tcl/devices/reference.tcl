package require Tcl 8.6
namespace eval reference {}

# TRAINING AND UNSEEN POINTS

# The corners, edge midpoints and centre of the corner's slew range by the
# loads up to the inverter's largest load, both on log scales
proc reference::training {corner largest_load} {
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] 3]
    set loads [measure::geometric [dict get $corner load minimum] $largest_load 3]
    return [list [grid::keys $slews] [grid::keys $loads]]
}

# Points of one inverter: the training grid and a fixed-seed draw between
# its lines, both edges
proc reference::points {context description} {
    set corner [dict get $context corner]
    lassign [reference::training $corner [dict get $description largest_load]] slews loads
    set event [lindex [cell::arcs $description] 0]
    set step [lindex [dict get $corner step candidates] end]
    set seed [unseen::seed $corner [dict get $description name]]
    set points [dict create training {} unseen {}]
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach load $loads {
                dict lappend points training [job::point $context $description $event $edge $slew $load $step]
            }
        }
        foreach draw [unseen::draw seed [dict get $corner unseen points] $slews $loads] {
            lassign $draw slew load
            dict lappend points unseen [job::point $context $description $event $edge $slew $load $step]
        }
    }
    return $points
}

# PASS

# Each reference inverter at its own supply: the largest-load sweep, then its
# training and unseen points at the floor step, through the runner and the
# cache. The floor step needs no study, and an inverter of two devices runs
# fast enough at it.
proc reference::run {context names} {
    set state [dict create descriptions {} keys {} cpu {}]
    foreach name $names {
        dict set state descriptions $name [cell::describe $context $name]
    }
    load::pass $context state
    set jobs {}
    set wanted [dict create]
    dict for {name description} [dict get $state descriptions] {
        set event [lindex [cell::arcs $description] 0]
        dict for {pass points} [reference::points $context $description] {
            lappend jobs {*}[job::transients $context $description $event $pass $points]
            dict lappend wanted $name [list $pass $event]
        }
    }
    set results [cell::run $context state $jobs]
    set output [dict create]
    dict for {name description} [dict get $state descriptions] {
        set entry [dict create name $name vdd [dict get $description vdd] \
            largest_load [dict get $description largest_load] \
            grid [reference::training [dict get $context corner] [dict get $description largest_load]] \
            ngspice [dict get $context ngspice] cpu [dict get $state cpu $name] \
            deck_keys [lsort -unique [dict get $state keys $name]]]
        foreach request [dict get $wanted $name] {
            lassign $request pass event
            dict set entry $pass [job::gather $results $description $event $pass]
        }
        dict set output $name $entry
    }
    return $output
}

proc reference::path {root corner name} {
    return [file join $root build devices [dict get $corner name] $name.runs]
}
