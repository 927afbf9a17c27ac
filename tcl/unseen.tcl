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
# lands on a slew or load of the index is drawn again, so that no point
# shares a grid line with the table it is kept apart from.
proc unseen::draw {seed_variable count slews loads} {
    upvar 1 $seed_variable seed
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "unseen seed '$seed' is not a whole number from 1 to 2147483646"
    }
    set slew_keys [grid::keys $slews]
    set load_keys [grid::keys $loads]
    lassign [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]] \
        slew_least slew_greatest load_least load_greatest
    set points {}
    while {[llength $points] < $count} {
        set slew [expr {$slew_least * pow($slew_greatest / $slew_least, [unseen::next seed])}]
        set load [expr {$load_least * pow($load_greatest / $load_least, [unseen::next seed])}]
        set slew [deck::number $slew]
        set load [deck::number $load]
        if {[grid::key $slew] in $slew_keys || [grid::key $load] in $load_keys} continue
        lappend points [list $slew $load]
    }
    return $points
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
        set seed [dict get $corner unseen seed]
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
