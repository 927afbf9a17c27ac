package require Tcl 8.6
namespace eval grid {}

# KEYS AND VALUES

# Slews and loads are compared as six-digit text, so that a value computed
# twice by different routes finds the same entry
proc grid::key {value} {
    return [format %.6g $value]
}

proc grid::keys {values} {
    return [lmap value $values {grid::key $value}]
}

proc grid::point_key {point} {
    return [list [dict get $point edge] [grid::key [dict get $point slew]] [grid::key [dict get $point load]]]
}

proc grid::value {table edge slew load figure} {
    return [dict get $table $edge [grid::key $slew] [grid::key $load] $figure]
}

# Table by edge, slew and load
proc grid::add {table points} {
    foreach point $points {
        dict set table {*}[grid::point_key $point] $point
    }
    return $table
}

# POINTS

# Points of one event, their steps still to be set
proc grid::points {context description event slews loads} {
    set points {}
    foreach edge {rise fall} {
        if {[dict get $event kind] eq "hidden"} {
            foreach slew $slews {
                lappend points [job::point $context $description $event $edge $slew [lindex $loads 0] ""]
            }
        } else {
            foreach slew $slews {
                foreach load $loads {
                    lappend points [job::point $context $description $event $edge $slew $load ""]
                }
            }
        }
    }
    return $points
}

# PASS

# The rule check, then the base grid of every event at the rule's steps,
# and the leakage states
proc grid::pass {context state_variable} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] [dict get $corner slew points]]

    # Indexes and coarse runs of the base grid
    set grids [dict create]
    set requests {}
    dict for {name description} [dict get $state descriptions] {
        set loads [measure::geometric [dict get $corner load minimum] [dict get $description largest_load] [dict get $corner load points]]
        foreach pin [dict get $description inputs] {
            dict set state descriptions $name index $pin [list [grid::keys $slews] [grid::keys $loads]]
        }
        dict set state descriptions $name hidden_slews [grid::keys $slews]
        foreach event [dict get $description events] {
            dict set grids $name [step::key $event] [list $slews $loads]
            lappend requests [list $name $event [grid::points $context $description $event $slews $loads]]
        }
    }
    step::assign $context state $requests base
    step::check $context state $grids

    # Base grid at the rule's steps
    set jobs {}
    foreach request $requests points [step::assign $context state $requests base] {
        lassign $request name event
        set description [dict get $state descriptions $name]
        set options [expr {[dict get $event kind] eq "hidden" ? {allow_unsettled 1} : {}}]
        lappend jobs {*}[job::transients $context $description $event base $points edge $options]
    }
    dict for {name description} [dict get $state descriptions] {
        lappend jobs [job::leakage $context $description]
    }
    set results [cell::run $context state $jobs]
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            dict set state tables [job::name [job::identity $description $event base]] \
                [grid::add {} [job::gather $results $description $event base]]
        }
        dict set state descriptions $name leakage [dict get $results [job::name [dict create cell $name pass leakage]] points]
    }
    grid::extend $context state
}

# A hidden event whose rail charge still moves at the window's end runs
# again with its window doubled, up to the corner's count of extensions
proc grid::extend {context state_variable} {
    upvar 1 $state_variable state
    set extensions [dict get $context corner window extensions]
    for {set extension 1} {1} {incr extension} {
        set jobs {}
        set owners {}
        dict for {name description} [dict get $state descriptions] {
            foreach event [dict get $description events] {
                if {[dict get $event kind] ne "hidden"} continue
                set base [job::name [job::identity $description $event base]]
                set points {}
                dict for {edge slews} [dict get $state tables $base] {
                    dict for {slew loads} $slews {
                        dict for {load point} $loads {
                            if {[dict get $point settled]} continue
                            if {$extension > $extensions} {
                                error "$name [step::key $event] $edge at $slew s: the rail charge still moves after [dict get $point stop] s with $extensions window extensions"
                            }
                            lappend points [dict replace [job::point $context $description $event $edge \
                                [dict get $point slew] [dict get $point load] [dict get $point step] $extension] \
                                step [dict get $point step]]
                        }
                    }
                }
                if {[llength $points] == 0} continue
                lappend jobs {*}[job::transients $context $description $event extend$extension $points edge {allow_unsettled 1}]
                lappend owners [list $name $event]
            }
        }
        if {[llength $jobs] == 0} break
        set results [cell::run $context state $jobs]
        foreach owner $owners {
            lassign $owner name event
            set description [dict get $state descriptions $name]
            set base [job::name [job::identity $description $event base]]
            dict set state tables $base [grid::add [dict get $state tables $base] \
                [job::gather $results $description $event extend$extension]]
        }
    }
}
