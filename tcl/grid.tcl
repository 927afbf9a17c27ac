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

# Points of one event
proc grid::points {context description event slews loads step} {
    set points {}
    foreach edge {rise fall} {
        if {[dict get $event kind] eq "hidden"} {
            foreach slew $slews {
                lappend points [job::point $context $description $event $edge $slew [lindex $loads 0] $step]
            }
        } else {
            foreach slew $slews {
                foreach load $loads {
                    lappend points [job::point $context $description $event $edge $slew $load $step]
                }
            }
        }
    }
    return $points
}

# PASS

# Base grid and leakage
proc grid::pass {context state_variable} {
    upvar 1 $state_variable state
    set corner [dict get $context corner]
    set slews [measure::geometric [dict get $corner slew minimum] [dict get $corner slew maximum] [dict get $corner slew points]]
    set jobs {}
    dict for {name description} [dict get $state descriptions] {
        set loads [measure::geometric [dict get $corner load minimum] [dict get $description largest_load] [dict get $corner load points]]
        set step [dict get $description step step]
        foreach pin [dict get $description inputs] {
            dict set description index $pin [list [grid::keys $slews] [grid::keys $loads]]
        }
        dict set description hidden_slews [grid::keys $slews]
        foreach event [dict get $description events] {
            set points [grid::points $context $description $event $slews $loads $step]
            lappend jobs {*}[job::transients $context $description $event base $points]
        }
        lappend jobs [job::leakage $context $description]
        dict set state descriptions $name $description
    }
    set results [cell::run $context state $jobs]
    dict for {name description} [dict get $state descriptions] {
        foreach event [dict get $description events] {
            dict set state tables [job::name [job::identity $description $event base]] \
                [grid::add {} [job::gather $results $description $event base]]
        }
        dict set state descriptions $name leakage [dict get $results $name.leakage points]
    }
}
