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
# the table it is kept apart from.
proc unseen::draw {seed_variable count slews loads {margin 0.1}} {
    upvar 1 $seed_variable seed
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "unseen seed '$seed' is not a whole number from 1 to 2147483646"
    }
    set points {}
    while {[llength $points] < $count} {
        set slew [unseen::value [unseen::next seed] $slews]
        set load [unseen::value [unseen::next seed] $loads]
        if {[unseen::near $slew $slews $margin] || [unseen::near $load $loads $margin]} continue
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
    set names [concat [dict keys [dict get $corner chains]] [dict keys [dict get $corner references]]]
    set place [lsearch -exact $names $name]
    if {$place < 0} {
        error "$name is no chain or reference inverter of the corner"
    }
    set seed [expr {[dict get $corner unseen seed] + $place}]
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
