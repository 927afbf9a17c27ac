package require Tcl 8.6
namespace eval profiles {}

# A peak and its time on the sampled reconstruction count as the stored ones
# within this share of the peak and of the window. The sample at a peak is
# the interpolated peak times a factor and the factor's inverse, a few
# roundings off, while a misplaced peak is a sample spacing off, which is
# more than a millionth of the window for a shape of 256 samples.
set profiles::equal_share 1e-9
set profiles::piece_share 0.005
set profiles::piece_floor 0.01e-15
set profiles::hold_share 0.9

# RAIL PROFILES

proc profiles::numeric {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < inf}} finite] || !$finite} {
        error "$what '$value' is not a finite number"
    }
    return $value
}

# One rail of one grid point, checked
proc profiles::rail {event index rail} {
    if {![dict exists $event grid $index]} {
        error "the event has no grid point $index"
    }
    if {![dict exists $event grid $index $rail]} {
        error "grid point $index has no $rail rail"
    }
    set profile [dict get $event grid $index $rail]
    profiles::check $profile "$rail at grid point $index"
    return $profile
}

proc profiles::check {profile name} {
    if {[catch {dict size $profile}]} {
        error "$name is not a dict"
    }
    foreach key {leakage start stop main band points halves levels pieces} {
        if {![dict exists $profile $key]} {
            error "$name lacks $key"
        }
    }
    foreach key {leakage start stop main band} {
        profiles::numeric [dict get $profile $key] "$name: $key"
    }
    set points [dict get $profile points]
    set previous -inf
    set peaks {}
    set index 0
    foreach point $points {
        set what "$name: point $index"
        if {[catch {dict size $point}]} {
            error "$what is not a dict of kind, sign, time and value"
        }
        foreach key {kind sign time value} {
            if {![dict exists $point $key]} {
                error "$what lacks $key"
            }
        }
        if {[dict get $point kind] ni {Z P H E}} {
            error "$what has kind '[dict get $point kind]'"
        }
        if {[dict get $point sign] ni {+ -}} {
            error "$what has sign '[dict get $point sign]'"
        }
        set time [profiles::numeric [dict get $point time] "$what: time"]
        profiles::numeric [dict get $point value] "$what: value"
        if {$time < $previous} {
            error "$what comes before the point ahead of it"
        }
        if {[dict get $point kind] eq "P"} {
            lappend peaks $time
        }
        set previous $time
        incr index
    }
    profiles::structure $points $name
    profiles::check_lists $profile $name $peaks
}

# Halves one a peak, around it, and pieces one more than the points
proc profiles::check_lists {profile name peaks} {
    set halves [dict get $profile halves]
    if {[llength $halves] != [llength $peaks]} {
        error "$name: [llength $halves] halves for [llength $peaks] peaks"
    }
    foreach pair $halves time $peaks {
        if {[llength $pair] != 2} {
            error "$name: halves '$pair' are not a pair"
        }
        lassign $pair left right
        profiles::numeric $left "$name: half time"
        profiles::numeric $right "$name: half time"
        if {$left > $time || $right < $time} {
            error "$name: halves $left and $right do not lie around their peak at $time"
        }
    }
    set levels [dict get $profile levels]
    if {[llength $levels] != [llength $peaks]} {
        error "$name: [llength $levels] level lists for [llength $peaks] peaks"
    }
    foreach sides $levels {
        if {[llength $sides] != 2 * [llength $profiles::level_shares]} {
            error "$name: levels '$sides' are not [llength $profiles::level_shares] a side"
        }
        foreach time $sides {
            profiles::numeric $time "$name: level time"
        }
    }
    set pieces [dict get $profile pieces]
    if {[llength $pieces] != [llength [dict get $profile points]] + 1} {
        error "$name: [llength $pieces] pieces for [llength [dict get $profile points]] points"
    }
    foreach piece $pieces {
        profiles::numeric $piece "$name: piece"
    }
}

# Zero point first, one half point after the last peak and in its lobe,
# the end point last, signs alternating from lobe to lobe
proc profiles::structure {points name} {
    set kinds [lmap point $points {dict get $point kind}]
    set last [expr {[llength $points] - 1}]
    if {[lindex $kinds 0] ne "Z"} {
        error "$name: the points do not begin with a zero point"
    }
    if {[lsearch -all $kinds E] ne $last} {
        error "$name: the points do not end in one end point"
    }
    set halves [lsearch -all $kinds H]
    if {[llength $halves] != 1} {
        error "$name: the points hold [llength $halves] half points, not one"
    }
    set after [lsearch -start $halves $kinds Z]
    set peak [lsearch -start $halves $kinds P]
    if {$peak >= 0 && ($after < 0 || $peak < $after)} {
        error "$name: a peak follows the half point in its lobe"
    }
    set sign ""
    for {set index 0} {$index <= $last} {incr index} {
        set kind [lindex $kinds $index]
        set mark [dict get [lindex $points $index] sign]
        if {$kind eq "Z"} {
            if {$mark eq $sign} {
                error "$name: point $index is a second zero point of sign $sign in a row"
            }
            set sign $mark
            set peaks 0
        } elseif {$mark ne $sign} {
            error "$name: point $index has sign $mark in a lobe of sign $sign"
        } elseif {$kind eq "P"} {
            incr peaks
        } elseif {$kind eq "H" && $peaks == 0} {
            error "$name: point $index is a half point in a lobe without a peak"
        }
    }
}

# Lobes of a point list, each {sign zero peaks half}: the indexes of its
# zero point and its peaks, and of its half point or -1
proc profiles::lobe_parts {points} {
    set lobes {}
    set lobe ""
    set index 0
    foreach point [lrange $points 0 end-1] {
        switch -- [dict get $point kind] {
            Z {
                if {$lobe ne ""} {
                    lappend lobes $lobe
                }
                set lobe [dict create sign [dict get $point sign] zero $index peaks {} half -1]
            }
            P {
                dict lappend lobe peaks $index
            }
            H {
                dict set lobe half $index
            }
        }
        incr index
    }
    lappend lobes $lobe
    return $lobes
}

proc profiles::kinds {points} {
    return [join [lmap point $points {string cat [dict get $point kind] [dict get $point sign]}]]
}

# Index of the largest of the given points, -1 where none
proc profiles::largest {points indexes} {
    set best -1
    foreach index $indexes {
        if {$best < 0 || abs([dict get [lindex $points $index] value]) > abs([dict get [lindex $points $best] value])} {
            set best $index
        }
    }
    return $best
}

# GRID

# Grid lines around a value and their weights, weights of zero left out
proc profiles::axis {values value name unit} {
    profiles::numeric $value $name
    set first [lindex $values 0]
    set last [lindex $values end]
    if {[llength $values] == 1} {
        if {[format %.6g $value] eq [format %.6g $first]} {
            return {{0 1.0}}
        }
        error "$name $value $unit is not the grid's one $name, $first $unit"
    }
    if {$value < $first || $value > $last} {
        error "$name $value $unit lies outside the grid's ${name}s, $first to $last $unit"
    }
    set index [lsearch -exact -real $values $value]
    if {$index >= 0} {
        return [list [list $index 1.0]]
    }
    set index 0
    while {[lindex $values $index+1] < $value} {
        incr index
    }
    set share [expr {($value - [lindex $values $index]) / ([lindex $values $index+1] - [lindex $values $index])}]
    return [list [list $index [expr {1.0 - $share}]] [list [expr {$index + 1}] $share]]
}

# Grid points of the cell around a slew and load with their weights
proc profiles::weights {event slew load} {
    foreach key {slews loads grid} {
        if {![dict exists $event $key]} {
            error "the event lacks $key"
        }
    }
    set weights {}
    foreach slew_line [profiles::axis [dict get $event slews] $slew slew s] {
        lassign $slew_line i slew_weight
        foreach load_line [profiles::axis [dict get $event loads] $load load F] {
            lassign $load_line j load_weight
            lappend weights [list "$i $j" [expr {$slew_weight * $load_weight}]]
        }
    }
    return $weights
}

# Distance in log slew and log load
proc profiles::distance {event index slew load} {
    lassign $index i j
    return [expr {hypot(log($slew / [lindex [dict get $event slews] $i]), log($load / [lindex [dict get $event loads] $j]))}]
}

# Grid points in slew then load order
proc profiles::grid_indexes {event} {
    set indexes {}
    for {set i 0} {$i < [llength [dict get $event slews]]} {incr i} {
        for {set j 0} {$j < [llength [dict get $event loads]]} {incr j} {
            lappend indexes "$i $j"
        }
    }
    return $indexes
}

# MIXED GRID CELLS

# Lobe offsets of several point lists on a common row of lobes. Lists with
# one sequence of lobe signs keep their places. Otherwise each list is
# anchored on the lobe of its largest peak of the anchor sign, the sign of
# the lists' main peaks summed, and its other lobes keep their time order on
# both sides, so that lobes a list lacks are padded at its front and back. A
# list without a lobe of the anchor sign sits just after the anchor.
proc profiles::lobe_offsets {sequences lobe_lists} {
    set patterns [lsort -unique [lmap lobes $lobe_lists {lmap lobe $lobes {dict get $lobe sign}}]]
    if {[llength $patterns] == 1} {
        return [lrepeat [llength $sequences] 0]
    }
    set sum 0.0
    foreach points $sequences {
        set main [profiles::largest $points [lsearch -all [lmap point $points {dict get $point kind}] P]]
        set sum [expr {$sum + [dict get [lindex $points $main] value]}]
    }
    set sign [expr {$sum < 0 ? "-" : "+"}]
    set anchors {}
    foreach points $sequences lobes $lobe_lists {
        set anchor -1
        set best -1
        set place 0
        foreach lobe $lobes {
            if {[dict get $lobe sign] eq $sign} {
                set peak [profiles::largest $points [dict get $lobe peaks]]
                if {$anchor < 0} {
                    set anchor $place
                    set best $peak
                } elseif {$peak >= 0 && ($best < 0 || [profiles::largest $points [list $best $peak]] == $peak)} {
                    set anchor $place
                    set best $peak
                }
            }
            incr place
        }
        lappend anchors $anchor
    }
    set top [tcl::mathfunc::max {*}$anchors]
    return [lmap anchor $anchors {expr {$top - $anchor}}]
}

# Peak offsets inside one common lobe, by the same rule: equal counts keep
# their places, otherwise the largest peaks line up
proc profiles::peak_shifts {sequences members peak_lists} {
    set counts {}
    foreach member $members peaks $peak_lists {
        if {$member >= 0} {
            lappend counts [llength $peaks]
        }
    }
    if {[llength [lsort -unique $counts]] == 1} {
        return [lrepeat [llength $members] 0]
    }
    set places {}
    foreach points $sequences peaks $peak_lists {
        lappend places [expr {[llength $peaks] ? [lsearch $peaks [profiles::largest $points $peaks]] : 0}]
    }
    set top [tcl::mathfunc::max {*}$places]
    return [lmap place $places {expr {$top - $place}}]
}

# Common lobes, each {sign members shifts peaks half}: the lobe index of
# each list or -1, its peak offsets, the count of peak slots and whether a
# half point lies in it anywhere
proc profiles::frame {sequences lobe_lists} {
    set offsets [profiles::lobe_offsets $sequences $lobe_lists]
    set count 0
    foreach lobes $lobe_lists offset $offsets {
        set count [expr {max($count, $offset + [llength $lobes])}]
    }
    set frame {}
    for {set place 0} {$place < $count} {incr place} {
        set members {}
        set peak_lists {}
        set half 0
        foreach lobes $lobe_lists offset $offsets {
            set member [expr {$place - $offset}]
            if {$member < 0 || $member >= [llength $lobes]} {
                lappend members -1
                lappend peak_lists {}
                continue
            }
            set lobe [lindex $lobes $member]
            set sign [dict get $lobe sign]
            lappend members $member
            lappend peak_lists [dict get $lobe peaks]
            if {[dict get $lobe half] >= 0} {
                set half 1
            }
        }
        set shifts [profiles::peak_shifts $sequences $members $peak_lists]
        set peaks 0
        foreach shift $shifts peak_list $peak_lists {
            set peaks [expr {max($peaks, $shift + [llength $peak_list])}]
        }
        lappend frame [dict create sign $sign members $members shifts $shifts peaks $peaks half $half]
    }
    return $frame
}

# Each common slot in one list, {kind sign index padded}. A slot of a lobe
# the list lacks stands at the list's next point, a peak slot before the
# lobe's own peaks at its zero point, one after them at the next point, and
# a half point slot of a lobe without the list's half point at the next
# point.
proc profiles::placements {frame member points lobes} {
    set entries {}
    foreach common $frame {
        set sign [dict get $common sign]
        set place [lindex [dict get $common members] $member]
        set shift [lindex [dict get $common shifts] $member]
        set lobe [expr {$place >= 0 ? [lindex $lobes $place] : ""}]
        if {$place >= 0} {
            lappend entries [list Z $sign [dict get $lobe zero] real]
        } else {
            lappend entries [list Z $sign -1 next]
        }
        for {set slot 0} {$slot < [dict get $common peaks]} {incr slot} {
            set peaks [expr {$place >= 0 ? [dict get $lobe peaks] : {}}]
            set own [expr {$slot - $shift}]
            if {$place < 0} {
                lappend entries [list P $sign -1 next]
            } elseif {$own >= 0 && $own < [llength $peaks]} {
                lappend entries [list P $sign [lindex $peaks $own] real]
            } else {
                lappend entries [list P $sign -1 [expr {$own < 0 || [llength $peaks] == 0 ? "back" : "next"}]]
            }
        }
        if {[dict get $common half]} {
            set half [expr {$place >= 0 ? [dict get $lobe half] : -1}]
            lappend entries [list H $sign $half [expr {$half >= 0 ? "real" : "next"}]]
        }
    }
    lappend entries [list E "" [expr {[llength $points] - 1}] real]
    return [profiles::resolve $entries]
}

# Padded slots take the index of the point they stand at
proc profiles::resolve {entries} {
    set nexts {}
    set next -1
    foreach entry [lreverse $entries] {
        if {[lindex $entry 3] eq "real"} {
            set next [lindex $entry 2]
        }
        lappend nexts $next
    }
    set nexts [lreverse $nexts]
    set resolved {}
    set previous -1
    foreach entry $entries next $nexts {
        lassign $entry kind sign index mode
        switch -- $mode {
            real {set previous $index}
            back {set index $previous}
            next {set index $next}
        }
        if {$index < 0} {
            error "a padded slot has no point to stand at"
        }
        lappend resolved [list $kind $sign $index [expr {$mode ne "real"}]]
    }
    return $resolved
}

# Common slots of several point lists: {frame placements}, one placement
# list a point list
proc profiles::align {sequences} {
    set lobe_lists [lmap points $sequences {profiles::lobe_parts $points}]
    set frame [profiles::frame $sequences $lobe_lists]
    set placements {}
    set member 0
    foreach points $sequences lobes $lobe_lists {
        lappend placements [profiles::placements $frame $member $points $lobes]
        incr member
    }
    return [list $frame $placements]
}

# Times, values, halves and pieces of one profile in the common slots. A
# padded slot takes its point's time, and its value where that point is a
# peak or half point of the same lobe, zero otherwise, so that it vanishes
# at this grid point.
proc profiles::slot_values {profile placement} {
    set points [dict get $profile points]
    set halves [dict get $profile halves]
    set levels [dict get $profile levels]
    set pieces [dict get $profile pieces]
    set order {}
    set count 0
    foreach point $points {
        lappend order [expr {[dict get $point kind] eq "P" ? $count : -1}]
        if {[dict get $point kind] eq "P"} {
            incr count
        }
    }
    set slots {}
    set slot_pieces [list [lindex $pieces 0]]
    set previous ""
    foreach entry $placement {
        lassign $entry kind sign index padded
        set point [lindex $points $index]
        set time [dict get $point time]
        set value [expr {!$padded || [dict get $point kind] in {P H} ? [dict get $point value] : 0.0}]
        set left $time
        set right $time
        set sides [lrepeat [expr {2 * [llength $profiles::level_shares]}] $time]
        if {$kind eq "P" && !$padded} {
            lassign [lindex $halves [lindex $order $index]] left right
            set sides [lindex $levels [lindex $order $index]]
        }
        lappend slots [list $time $value $left $right $padded {*}$sides]
        if {$previous ne ""} {
            if {$index != $previous && $index != $previous + 1} {
                error "slots out of order at point $index"
            }
            lappend slot_pieces [expr {$index == $previous ? 0.0 : [lindex $pieces $index]}]
        }
        set previous $index
    }
    lappend slot_pieces [lindex $pieces end]
    return [list $slots $slot_pieces]
}

# INTERPOLATION

# Points, halves, pieces, start, stop and leakage at a slew and load,
# bilinear over the grid cell around them, matched by place in the common
# slots. A slot padded at every corner that counts is dropped with its
# pieces joined, so that at a grid point the stored points come back.
proc profiles::interpolate {event rail slew load} {
    set weights [profiles::weights $event $slew $load]
    set profiles [lmap entry $weights {profiles::rail $event [lindex $entry 0] $rail}]
    lassign [profiles::align [lmap profile $profiles {dict get $profile points}]] frame placements
    set kinds [lmap entry [lindex $placements 0] {lrange $entry 0 1}]
    set count [llength $kinds]
    set width [expr {4 + 2 * [llength $profiles::level_shares]}]
    set sums [lrepeat $count [lrepeat $width 0.0]]
    set kept [lrepeat $count 0]
    set pieces [lrepeat [expr {$count + 1}] 0.0]
    set window {0.0 0.0 0.0}
    foreach entry $weights profile $profiles placement $placements {
        set weight [lindex $entry 1]
        lassign [profiles::slot_values $profile $placement] slots slot_pieces
        for {set slot 0} {$slot < $count} {incr slot} {
            set sum [lmap total [lindex $sums $slot] value [concat [lrange [lindex $slots $slot] 0 3] [lrange [lindex $slots $slot] 5 end]] {
                expr {$total + $weight * $value}
            }]
            lset sums $slot $sum
            if {![lindex $slots $slot 4]} {
                lset kept $slot 1
            }
        }
        set pieces [lmap total $pieces piece $slot_pieces {expr {$total + $weight * $piece}}]
        set window [lmap total $window key {start stop leakage} {expr {$total + $weight * [dict get $profile $key]}}]
    }
    set result [profiles::kept $kinds $sums $kept $pieces]
    lassign $window start stop leakage
    dict set result start $start
    dict set result stop $stop
    dict set result leakage $leakage
    dict set result corners $weights
    return $result
}

# Slots that stand, their pieces joined over the dropped ones
proc profiles::kept {kinds sums kept pieces} {
    set points {}
    set halves {}
    set levels {}
    set joined {}
    set charge 0.0
    set sign +
    foreach kind $kinds sum $sums keep $kept piece [lrange $pieces 0 end-1] {
        set charge [expr {$charge + $piece}]
        if {!$keep} continue
        lassign $kind letter mark
        lassign $sum time value left right
        if {$letter eq "Z"} {
            set sign $mark
        } elseif {$letter eq "E"} {
            set mark $sign
        } elseif {$letter eq "P"} {
            lappend halves [list $left $right]
            lappend levels [lrange $sum 4 end]
        }
        lappend points [dict create kind $letter sign $mark time $time value $value]
        lappend joined $charge
        set charge 0.0
    }
    lappend joined [expr {$charge + [lindex $pieces end]}]
    set main [dict get [lindex $points [profiles::largest $points [lsearch -all [lmap point $points {dict get $point kind}] P]]] value]
    return [dict create points $points halves $halves levels $levels pieces $joined main $main \
        band [expr {0.01 * abs($main)}] signature [profiles::kinds $points]]
}

# REFERENCE SHAPES

# Shape samples of one grid point, checked
proc profiles::shape_samples {profile name} {
    if {![dict exists $profile shape] || [llength [dict get $profile shape]] != 2} {
        error "$name lacks a shape of times and currents"
    }
    lassign [dict get $profile shape] times currents
    if {[llength $times] != [llength $currents] || [llength $times] < 2} {
        error "$name: shape of [llength $times] times and [llength $currents] currents"
    }
    set previous -inf
    foreach time $times current $currents {
        profiles::numeric $time "$name: shape time"
        profiles::numeric $current "$name: shape current"
        if {$time <= $previous} {
            error "$name: shape times do not rise at $time"
        }
        set previous $time
    }
    return [list $times $currents]
}

# The four corners, the middle and, for every signature of the grid not yet
# held, its grid point nearest the middle, all in log slew and log load
proc profiles::shapes {event rail} {
    set indexes [profiles::grid_indexes $event]
    set slews [dict get $event slews]
    set loads [dict get $event loads]
    set middle_slew [expr {sqrt([lindex $slews 0] * [lindex $slews end])}]
    set middle_load [expr {sqrt([lindex $loads 0] * [lindex $loads end])}]
    set by_distance [lsort -real -index 1 [lmap index $indexes {
        list $index [profiles::distance $event $index $middle_slew $middle_load]
    }]]
    set last_slew [expr {[llength $slews] - 1}]
    set last_load [expr {[llength $loads] - 1}]
    set chosen {}
    foreach index [list "0 0" "$last_slew 0" "0 $last_load" "$last_slew $last_load" [lindex $by_distance 0 0]] {
        if {$index ni $chosen} {
            lappend chosen $index
        }
    }
    set signatures [dict create]
    foreach index $indexes {
        dict set signatures $index [profiles::kinds [dict get [profiles::rail $event $index $rail] points]]
    }
    set held [lmap index $chosen {dict get $signatures $index}]
    foreach entry $by_distance {
        set signature [dict get $signatures [lindex $entry 0]]
        if {$signature ni $held} {
            lappend chosen [lindex $entry 0]
            lappend held $signature
        }
    }
    return [lmap index $chosen {
        set samples [profiles::shape_samples [profiles::rail $event $index $rail] "$rail at grid point $index"]
        list {*}$index [dict get $signatures $index] {*}$samples
    }]
}

# SHAPES OF THE LOBES

# Knots {shape_time time point} of each lobe of the interpolated points that
# one grid point has, or "" for a lobe it lacks. A lobe is had where every
# slot of it is a real point at both, but for a half point that only one
# has, which is left out as it stands at the right half-height time of the
# lobe's last peak, a knot already. Where it is the first or the last
# lobe of the interpolated points, it is the grid point's first or last
# too, so that the head or the end point and tail come along.
proc profiles::pairing {target source} {
    lassign [profiles::align [list [dict get $target points] [dict get $source points]]] frame placements
    lassign [profiles::slot_values $target [lindex $placements 0]] target_slots
    lassign [profiles::slot_values $source [lindex $placements 1]] source_slots
    set last [llength $target_slots]
    set target_last [expr {[llength [profiles::lobe_parts [dict get $target points]]] - 1}]
    set source_last [expr {[llength [profiles::lobe_parts [dict get $source points]]] - 1}]
    set lobes {}
    set first 0
    foreach common $frame {
        set size [expr {1 + [dict get $common peaks] + [dict get $common half]}]
        lassign [dict get $common members] own other
        set slots [lrange $target_slots $first [expr {$first + $size - 1}]]
        set others [lrange $source_slots $first [expr {$first + $size - 1}]]
        incr first $size
        if {$own < 0} continue
        if {[dict get $common half] && ([lindex $slots end 4] || [lindex $others end 4])} {
            set slots [lrange $slots 0 end-1]
            set others [lrange $others 0 end-1]
        }
        set real [expr {[lsearch -index 4 $slots 1] < 0 && [lsearch -index 4 $others 1] < 0}]
        if {!$real || ($own == 0 && $other != 0) || ($own == $target_last && $other != $source_last)} {
            lappend lobes ""
            continue
        }
        set knots {}
        if {$own == 0} {
            lappend knots [list [dict get $source start] [dict get $target start] 1]
        }
        foreach slot $slots shape_slot $others {
            lassign $slot time value left right
            lassign $shape_slot shape_time shape_value shape_left shape_right
            if {$left != $time || $right != $time || $shape_left != $shape_time || $shape_right != $shape_time} {
                set count [llength $profiles::level_shares]
                set lower [lrange $slot 5 end]
                set shape_lower [lrange $shape_slot 5 end]
                for {set level [expr {$count - 1}]} {$level >= 0} {incr level -1} {
                    lappend knots [list [lindex $shape_lower $level] [lindex $lower $level] 0]
                }
                lappend knots [list $shape_left $left 0] [list $shape_time $time 1] [list $shape_right $right 0]
                for {set level $count} {$level < 2 * $count} {incr level} {
                    lappend knots [list [lindex $shape_lower $level] [lindex $lower $level] 0]
                }
            } else {
                lappend knots [list $shape_time $time 1]
            }
        }
        set next [expr {$own == $target_last ? $last - 1 : $first}]
        lappend knots [list [lindex $source_slots $next 0] [lindex $target_slots $next 0] 1]
        if {$own == $target_last} {
            lappend knots [list [dict get $source stop] [dict get $target stop] 1]
        }
        lappend lobes [profiles::ordered $knots]
    }
    return $lobes
}

# Half-height knots that fall outside their neighbouring points or before
# the knot ahead, in either time, are left out, so that the warp keeps its
# order
proc profiles::ordered {knots} {
    set kept {}
    set count [llength $knots]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $knots $index] shape_time time point
        if {!$point} {
            set next $index
            while {![lindex $knots $next 2]} {
                incr next
            }
            lassign [lindex $knots $next] next_shape next_time
            lassign [lindex $kept end] last_shape last_time
            if {$shape_time <= $last_shape || $time <= $last_time || $shape_time >= $next_shape || $time >= $next_time} continue
        }
        lappend kept [lindex $knots $index]
    }
    return $kept
}

# For each lobe of the interpolated points a shape {index times currents
# knots}: the nearest permitted shape whose signature matches, or for a lobe
# that one lacks the nearest permitted shape that has it
proc profiles::sources {event rail target shapes slew load excluded} {
    set candidates {}
    foreach shape $shapes {
        if {[llength $shape] != 5} {
            error "a shape is not {slew_index load_index signature times currents}"
        }
        set index [join [lrange $shape 0 1]]
        if {$index eq $excluded} continue
        lappend candidates [list $index [profiles::distance $event $index $slew $load] $shape]
    }
    if {[llength $candidates] == 0} {
        error "no reference shape may be used for $rail"
    }
    set candidates [lsort -real -index 1 $candidates]
    set matching [lsearch -exact -index {2 2} $candidates [dict get $target signature]]
    if {$matching > 0} {
        set candidates [linsert [lreplace $candidates $matching $matching] 0 [lindex $candidates $matching]]
    }
    set lobes [profiles::lobe_parts [dict get $target points]]
    set chosen [lrepeat [llength $lobes] ""]
    foreach candidate $candidates {
        lassign $candidate index distance shape
        set source [profiles::rail $event $index $rail]
        set samples [profiles::shape_samples [dict create shape [lrange $shape 3 4]] "shape of $rail at grid point $index"]
        set place 0
        foreach knots [profiles::pairing $target $source] {
            if {[lindex $chosen $place] eq "" && $knots ne ""} {
                lset chosen $place [list $index {*}$samples $knots]
            }
            incr place
        }
        if {[lsearch -exact $chosen ""] < 0} break
    }
    set chosen [profiles::own_lobes $event $rail $target $shapes $excluded $chosen]
    set missing [lsearch -exact $chosen ""]
    if {$missing >= 0} {
        set points [dict get $target points]
        set from [dict get [lindex $lobes $missing] zero]
        set to [expr {$missing + 1 < [llength $lobes] ? [dict get [lindex $lobes $missing+1] zero] - 1 : "end"}]
        error "no permitted shape has lobe $missing ([profiles::kinds [lrange $points $from $to]]) of $rail at $slew s, $load F"
    }
    return $chosen
}

# A lobe that no other shape has takes the excluded grid point's own
# shape, the only one that holds it, so that the invariant is still asked
# of the rest of the rebuild there. Such a lobe is marked with the index
# "own" for the notes.
proc profiles::own_lobes {event rail target shapes excluded chosen} {
    if {$excluded eq "" || [lsearch -exact $chosen ""] < 0} {
        return $chosen
    }
    foreach shape $shapes {
        if {[join [lrange $shape 0 1]] ne $excluded} continue
        set source [profiles::rail $event $excluded $rail]
        set samples [profiles::shape_samples [dict create shape [lrange $shape 3 4]] "shape of $rail at grid point $excluded"]
        set place 0
        foreach knots [profiles::pairing $target $source] {
            if {[lindex $chosen $place] eq "" && $knots ne ""} {
                lset chosen $place [list own {*}$samples $knots]
            }
            incr place
        }
    }
    return $chosen
}

# WARP

# Shape samples between the first and the last knot, moved piecewise
# linearly so that each knot's shape time lands on its time
proc profiles::warp_shape {times currents knots} {
    set low [lindex $knots 0 0]
    set high [lindex $knots end 0]
    set last [expr {[llength $knots] - 2}]
    set warped {}
    set segment 0
    foreach time $times current $currents {
        if {$time < $low || $time > $high} continue
        while {$segment < $last && $time >= [lindex $knots $segment+1 0]} {
            incr segment
        }
        lassign [lindex $knots $segment] shape_from from
        lassign [lindex $knots $segment+1] shape_to to
        if {$time == $shape_from} {
            set moved $from
        } elseif {$time == $shape_to} {
            set moved $to
        } else {
            set moved [expr {$from + ($time - $shape_from) * ($to - $from) / ($shape_to - $shape_from)}]
        }
        lappend warped [list $moved $current]
    }
    return $warped
}

# Warped samples of all lobes in time order, one a time
proc profiles::tidy {pairs} {
    set tidy {}
    set previous ""
    foreach pair [lsort -real -index 0 $pairs] {
        if {$previous ne "" && [lindex $pair 0] == $previous} continue
        lappend tidy $pair
        set previous [lindex $pair 0]
    }
    return $tidy
}

# Values of sorted {time value} pairs at sorted times, linear between them
# and held beyond them
proc profiles::sampled {pairs times} {
    set values {}
    set index 0
    set last [expr {[llength $pairs] - 1}]
    foreach time $times {
        while {$index < $last && [lindex $pairs $index+1 0] <= $time} {
            incr index
        }
        lassign [lindex $pairs $index] t0 v0
        if {$index == $last || $time <= $t0} {
            lappend values $v0
            continue
        }
        lassign [lindex $pairs $index+1] t1 v1
        lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $values
}

# ENVELOPE

# Times on both sides of a peak where the shape falls to the hold share of
# its value there, searched no further than the neighbouring points
proc profiles::holds {times values index low high} {
    set level [expr {$profiles::hold_share * abs([lindex $values $index])}]
    set sides {}
    foreach step {-1 1} limit [list $low $high] {
        set side $limit
        for {set at $index} {1} {incr at $step} {
            set next [expr {$at + $step}]
            if {$next < 0 || $next >= [llength $times]} break
            set time [lindex $times $next]
            if {($step < 0 && $time < $low) || ($step > 0 && $time > $high)} break
            set size [expr {abs([lindex $values $next])}]
            if {$size <= $level} {
                set inner [expr {abs([lindex $values $at])}]
                set side [expr {[lindex $times $at] + ($time - [lindex $times $at]) * ($inner - $level) / ($inner - $size)}]
                break
            }
        }
        lappend sides $side
    }
    return $sides
}

# Each point's factor and span {from to factor}: a peak's factor is its
# interpolated value over the warped shape's there, held between the
# shape's 90 % points, and every other point takes its nearest peak's
proc profiles::spans {points times values} {
    set spans {}
    set peaks {}
    set notes {}
    set count [llength $points]
    for {set place 0} {$place < $count} {incr place} {
        set time [dict get [lindex $points $place] time]
        if {[dict get [lindex $points $place] kind] ne "P"} {
            lappend spans [list $time $time ""]
            continue
        }
        set index [lsearch -sorted -real -exact $times $time]
        set shape [lindex $values $index]
        set value [dict get [lindex $points $place] value]
        if {$shape * $value <= 0} {
            lappend notes "peak at $time s: the shape is $shape A there"
            set factor 1.0
        } else {
            set factor [expr {$value / $shape}]
        }
        set low [dict get [lindex $points [expr {max($place - 1, 0)}]] time]
        set high [dict get [lindex $points [expr {min($place + 1, $count - 1)}]] time]
        lappend spans [list {*}[profiles::holds $times $values $index $low $high] $factor]
        lappend peaks [list $time $factor]
    }
    set spans [lmap span $spans {
        lassign $span from to factor
        if {$factor eq ""} {
            set nearest [lindex [lsort -real -index 0 [lmap peak $peaks {
                list [expr {abs([lindex $peak 0] - $from)}] [lindex $peak 1]
            }]] 0 1]
            list $from $to $nearest
        } else {
            set span
        }
    }]
    return [list [profiles::unlapped $spans $points notes] $notes]
}

# Holds of neighbouring peaks that overlap meet at their middle
proc profiles::unlapped {spans points notes_variable} {
    upvar 1 $notes_variable notes
    for {set place 1} {$place < [llength $spans]} {incr place} {
        set before [lindex $spans $place-1 1]
        set after [lindex $spans $place 0]
        if {$before > $after} {
            set middle [expr {0.5 * ($before + $after)}]
            lset spans $place-1 1 $middle
            lset spans $place 0 $middle
            lappend notes "the holds of points [expr {$place - 1}] and $place overlap"
        }
    }
    return $spans
}

# Knots {time kind value}: fixed ones hold a factor, free ones the index of
# their piece, one a piece at the middle of its span between holds. The
# window's start and stop take their piece's free knot.
proc profiles::knots {spans start stop} {
    set knots {}
    set from [lindex $spans 0 0]
    if {$from > $start} {
        lappend knots [list $start free 0] [list [expr {0.5 * ($start + $from)}] free 0]
    }
    set piece 1
    foreach span $spans next [lrange $spans 1 end] {
        lassign $span from to factor
        lappend knots [list $from fixed $factor]
        if {$to > $from} {
            lappend knots [list $to fixed $factor]
        }
        if {$next ne "" && [lindex $next 0] > $to} {
            lappend knots [list [expr {0.5 * ($to + [lindex $next 0])}] free $piece]
        }
        incr piece
    }
    set to [lindex $spans end 1]
    if {$stop > $to} {
        lappend knots [list [expr {0.5 * ($to + $stop)}] free [expr {$piece - 1}]] [list $stop free [expr {$piece - 1}]]
    }
    return $knots
}

# Envelope at each time for the given free values
proc profiles::envelope {knots free times} {
    set knot_times {}
    set factors {}
    foreach knot $knots {
        lassign $knot time kind value
        lappend knot_times $time
        lappend factors [expr {$kind eq "free" ? [lindex $free $value] : $value}]
    }
    set last [expr {[llength $knots] - 1}]
    set index 0
    set envelope {}
    foreach time $times {
        while {$index < $last && [lindex $knot_times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $knot_times $index]
        if {$index == $last || $time <= $t0} {
            lappend envelope [lindex $factors $index]
            continue
        }
        set t1 [lindex $knot_times $index+1]
        set f0 [lindex $factors $index]
        set f1 [lindex $factors $index+1]
        lappend envelope [expr {$f0 + ($f1 - $f0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $envelope
}

# Charge between consecutive bounds, trapezoids over the samples and linear
# between samples at bounds that fall between them. Each piece is summed on
# its own, as a difference of running sums would lose a small tail piece in
# the rounding of the whole window's charge.
proc profiles::charges {times currents bounds} {
    set last [expr {[llength $times] - 1}]
    foreach bound [list [lindex $bounds 0] [lindex $bounds end]] {
        if {$bound < [lindex $times 0] || $bound > [lindex $times end]} {
            error "charge bound $bound s lies outside the waveform"
        }
    }
    set charges {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set index [lsearch -sorted -real -bisect $times $from]
        set time $from
        set current [profiles::current_at $times $currents $index $from]
        set charge 0.0
        while {$index < $last && [lindex $times $index+1] <= $to} {
            incr index
            set next [lindex $currents $index]
            set charge [expr {$charge + 0.5 * ($current + $next) * ([lindex $times $index] - $time)}]
            set time [lindex $times $index]
            set current $next
        }
        if {$to > $time} {
            set next [profiles::current_at $times $currents $index $to]
            set charge [expr {$charge + 0.5 * ($current + $next) * ($to - $time)}]
        }
        lappend charges $charge
    }
    return $charges
}

# Current at a time inside sample interval index, linear
proc profiles::current_at {times currents index time} {
    set t0 [lindex $times $index]
    set c0 [lindex $currents $index]
    if {$time == $t0 || $index >= [llength $times] - 1} {
        return $c0
    }
    set c1 [lindex $currents $index+1]
    return [expr {$c0 + ($c1 - $c0) * ($time - $t0) / ([lindex $times $index+1] - $t0)}]
}

# Free knots that give every piece its interpolated charge. The pieces do
# not share free knots, so each is one linear equation.
proc profiles::solve {knots times shape bounds pieces} {
    set count [llength $pieces]
    set fixed [profiles::charges $times [lmap f [profiles::envelope $knots [lrepeat $count 0.0] $times] s $shape {expr {$f * $s}}] $bounds]
    set unit [profiles::charges $times [lmap f [profiles::envelope $knots [lrepeat $count 1.0] $times] s $shape {expr {$f * $s}}] $bounds]
    set free {}
    set notes {}
    for {set piece 0} {$piece < $count} {incr piece} {
        set place [lsearch -exact -index 2 [lsearch -all -inline -exact -index 1 $knots free] $piece]
        if {$place < 0} {
            lappend free 0.0
            continue
        }
        set slope [expr {[lindex $unit $piece] - [lindex $fixed $piece]}]
        set factor [profiles::fallback $knots $piece]
        if {$slope != 0.0} {
            set factor [expr {([lindex $pieces $piece] - [lindex $fixed $piece]) / $slope}]
        } else {
            lappend notes "piece $piece: the shape holds no charge under its knot"
        }
        lappend free $factor
    }
    return [list $free $notes]
}

# Mean of the fixed knots on both sides of a piece's free knot
proc profiles::fallback {knots piece} {
    set place [lsearch -exact [lmap knot $knots {expr {[lindex $knot 1] eq "free" ? [lindex $knot 2] : ""}}] $piece]
    set factors {}
    for {set at [expr {$place - 1}]} {$at >= 0} {incr at -1} {
        if {[lindex $knots $at 1] eq "fixed"} {
            lappend factors [lindex $knots $at 2]
            break
        }
    }
    for {set at [expr {$place + 1}]} {$at < [llength $knots]} {incr at} {
        if {[lindex $knots $at 1] eq "fixed"} {
            lappend factors [lindex $knots $at 2]
            break
        }
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$factors] / max([llength $factors], 1)}]
}

# RECONSTRUCTION

# Profile at a slew and load from the reference shapes, no shape of grid
# index excluded used: {points halves pieces start stop leakage main band
# signature corners sources waveform samples knots notes}, the waveform
# {times currents} less leakage
proc profiles::reconstruct {event rail shapes slew load {excluded ""}} {
    set target [profiles::interpolate $event $rail $slew $load]
    set sources [profiles::sources $event $rail $target $shapes $slew $load $excluded]
    set warped {}
    foreach source $sources {
        lassign $source index times currents knots
        lappend warped {*}[profiles::warp_shape $times $currents $knots]
    }
    set warped [profiles::tidy $warped]
    set start [dict get $target start]
    set stop [dict get $target stop]
    set point_times [lmap point [dict get $target points] {dict get $point time}]
    set times [lsort -real -unique [concat [lmap pair $warped {lindex $pair 0}] $point_times $start $stop]]
    lassign [profiles::spans [dict get $target points] $times [profiles::sampled $warped $times]] spans notes
    set knots [profiles::knots $spans $start $stop]
    set times [lsort -real -unique [concat $times [lmap knot $knots {lindex $knot 0}]]]
    set shape [profiles::sampled $warped $times]
    set bounds [concat $start $point_times $stop]
    lassign [profiles::solve $knots $times $shape $bounds [dict get $target pieces]] free solve_notes
    set own [llength [lsearch -all -exact [lmap source $sources {lindex $source 0}] own]]
    if {$own > 0} {
        lappend solve_notes "$own lobes from the grid point's own shape, which no other shape has"
    }
    lassign [profiles::hats $knots $free $times $shape $bounds [dict get $target pieces] \
        [dict get $target band] [dict get $target main]] times currents free hat_notes
    lappend solve_notes {*}$hat_notes
    return [dict merge $target [dict create sources [lmap source $sources {lindex $source 0}] \
        waveform [list $times $currents] samples [llength $times] \
        knots [lmap knot $knots {
            lassign $knot time kind value
            list $time [expr {$kind eq "free" ? [lindex $free $value] : $value}]
        }] notes [concat $notes $solve_notes]]]
}

# A piece whose free knot came out negative would change sign inside it,
# and one whose knot is more than twice its neighbours' would rise past
# them, as the head and the tail do when a shape's current there is noise
# inside the band (clkinv_8 A fall VGND, 122.5 ps into 0.5 fF, took a tail
# knot of 12,350 and a 12 uA hump for 0.0022 fC). Such a knot takes the
# mean of its fixed neighbours instead, and a triangle from the piece's
# start to its end, highest at its middle, adds the charge that the piece
# still lacks, so its bounds keep their values. Returns the times with the
# middles added, the currents, the free knots and notes.
set profiles::knot_ratio 2.0

proc profiles::hats {knots free times shape bounds pieces band main} {
    set flagged {}
    set piece 0
    foreach value $free {
        set fallback [profiles::fallback $knots $piece]
        if {$value < 0 || $value > $profiles::knot_ratio * $fallback} {
            lset free $piece $fallback
            lappend flagged $piece
        }
        incr piece
    }
    if {[llength $flagged] == 0} {
        set envelope [profiles::envelope $knots $free $times]
        return [list $times [lmap factor $envelope value $shape {expr {$factor * $value}}] $free {}]
    }
    set middles [lmap piece $flagged {expr {0.5 * ([lindex $bounds $piece] + [lindex $bounds $piece+1])}}]
    set wider [lsort -real -unique [concat $times $middles]]
    set shape [profiles::resampled $times $shape $wider]
    set times $wider
    set envelope [profiles::envelope $knots $free $times]
    set currents [lmap factor $envelope value $shape {expr {$factor * $value}}]
    set charges [profiles::charges $times $currents $bounds]
    set notes {}
    foreach piece $flagged middle $middles {
        set from [lindex $bounds $piece]
        set to [lindex $bounds $piece+1]
        set lacking [expr {[lindex $pieces $piece] - [lindex $charges $piece]}]
        set height [expr {$to > $from ? 2.0 * $lacking / ($to - $from) : 0.0}]
        set currents [lmap time $times current $currents {
            if {$time <= $from || $time >= $to} {
                set current
            } elseif {$time <= $middle} {
                expr {$current + $height * ($time - $from) / ($middle - $from)}
            } else {
                expr {$current + $height * ($to - $time) / ($to - $middle)}
            }
        }]
        lappend notes [format "piece %d: its knot came out of range, a triangle of %.4g A adds its charge" $piece $height]
    }
    profiles::triangles_bounded $times $currents $bounds $pieces $flagged $band $main
    return [list $times $currents $free $notes]
}

# A triangle may not drive its piece past the band against the sign of the
# piece's charge, nor past the main peak, since either makes current that
# the stored profile does not have. The rebuild then stops with the piece
# named.
proc profiles::triangles_bounded {times currents bounds pieces flagged band main} {
    foreach piece $flagged {
        set from [lindex $bounds $piece]
        set to [lindex $bounds $piece+1]
        set charge [lindex $pieces $piece]
        foreach time $times current $currents {
            if {$time <= $from || $time >= $to} continue
            if {($charge > 0 && $current < -$band) || ($charge < 0 && $current > $band) || abs($current) > abs($main)} {
                error [format "piece %d: the triangle that gives it its charge drives the current to %.4g A at %.4g s" $piece $current $time]
            }
        }
    }
}

# INVARIANT

# Error of a charge against its stored value and whether it is within
# 0.5 % or 0.01 fC, whichever is larger: {pct fc pass}
proc profiles::charge_error {stored measured} {
    set error [expr {abs($measured - $stored)}]
    set bound [expr {max($profiles::piece_share * abs($stored), $profiles::piece_floor)}]
    if {$stored != 0} {
        set pct [expr {100.0 * $error / abs($stored)}]
    } else {
        set pct [expr {$error == 0 ? 0.0 : inf}]
    }
    return [list $pct [expr {$error * 1e15}] [expr {$error <= $bound}]]
}

# Largest value of one sign on a waveform, {value index}, {0.0 -1} where
# none has that sign
proc profiles::extreme {currents sign} {
    set best 0.0
    set best_index -1
    set index 0
    foreach current $currents {
        if {($sign eq "+" && $current > $best) || ($sign eq "-" && $current < $best)} {
            set best $current
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# Both peaks of the waveform against the stored largest peak of each sign:
# {peak_error peak_time_error stray pass}. The time error is that of the
# nearest sample within the equal share of the largest. Every lobe keeps a
# peak, so a sign with no stored peak has no lobe, and the waveform must
# stay within the band on that side; stray is its extreme over the band.
proc profiles::peak_figures {profile times currents} {
    set points [dict get $profile points]
    set window [expr {[dict get $profile stop] - [dict get $profile start]}]
    set value_error 0.0
    set time_error 0.0
    set stray 0.0
    set pass 1
    foreach sign {+ -} {
        set peaks [lsearch -all -inline -exact -index 3 [lsearch -all -inline -exact -index 1 $points P] $sign]
        lassign [profiles::extreme $currents $sign] extreme
        if {[llength $peaks] == 0} {
            set ratio [expr {abs($extreme) / [dict get $profile band]}]
            set stray [expr {max($stray, $ratio)}]
            set pass [expr {$pass && $ratio <= 1.0}]
            continue
        }
        set peak [lindex $peaks [profiles::largest $peaks [lsearch -all $peaks *]]]
        set stored [dict get $peak value]
        set tolerance [expr {$profiles::equal_share * abs($stored)}]
        set error [expr {abs($extreme - $stored) / abs($stored)}]
        set nearest inf
        foreach time $times current $currents {
            if {abs($current - $extreme) <= $tolerance} {
                set nearest [expr {min($nearest, abs($time - [dict get $peak time]))}]
            }
        }
        set value_error [expr {max($value_error, $error)}]
        set time_error [expr {max($time_error, $nearest)}]
        set pass [expr {$pass && $error <= $profiles::equal_share && $nearest <= $profiles::equal_share * $window}]
    }
    return [list $value_error $time_error $stray $pass]
}

# Sign changes outside the band with no stored zero point of the new sign
# between the last sample outside the band and the first one on the other
# side
proc profiles::sign_changes {times currents band zeros} {
    set count 0
    set state ""
    set since ""
    foreach time $times current $currents {
        if {$current > $band} {
            set sign +
        } elseif {$current < -$band} {
            set sign -
        } else {
            continue
        }
        if {$state ne "" && $sign ne $state} {
            set found 0
            foreach zero $zeros {
                lassign $zero zero_time zero_sign
                if {$zero_sign eq $sign && $zero_time >= $since && $zero_time <= $time} {
                    set found 1
                }
            }
            if {!$found} {
                incr count
            }
        }
        set state $sign
        set since $time
    }
    return $count
}

# Figures of one grid point's reconstruction against its stored profile
proc profiles::judge {profile result} {
    lassign [dict get $result waveform] times currents
    set points [dict get $profile points]
    set zeros [lsearch -all -inline -exact -index 1 $points Z]
    set rebuilt [lsearch -all -inline -exact -index 1 [dict get $result points] Z]
    set zero_error inf
    if {[llength $zeros] == [llength $rebuilt]} {
        set zero_error 0.0
        foreach zero $zeros other $rebuilt {
            set zero_error [expr {max($zero_error, abs([dict get $zero time] - [dict get $other time]))}]
        }
    }
    lassign [profiles::peak_figures $profile $times $currents] peak_error peak_time_error stray peak_pass
    set bounds [concat [dict get $profile start] [lmap point $points {dict get $point time}] [dict get $profile stop]]
    # The piece furthest past its bound gives both its figures
    set piece_pct 0.0
    set piece_fc 0.0
    set piece_pass 1
    set furthest -1.0
    foreach stored [dict get $profile pieces] measured [profiles::charges $times $currents $bounds] {
        lassign [profiles::charge_error $stored $measured] pct fc within
        set excess [expr {$fc * 1e-15 / max($profiles::piece_share * abs($stored), $profiles::piece_floor)}]
        if {$excess > $furthest} {
            set furthest $excess
            set piece_pct $pct
            set piece_fc $fc
        }
        set piece_pass [expr {$piece_pass && $within}]
    }
    set changes [profiles::sign_changes $times $currents [dict get $profile band] \
        [lmap zero $zeros {list [dict get $zero time] [dict get $zero sign]}]]
    set total [expr {[tcl::mathop::+ 0.0 {*}[dict get $profile pieces]] \
        + [dict get $profile leakage] * ([dict get $profile stop] - [dict get $profile start])}]
    lassign [profiles::charge_error [dict get $profile integral] $total] integral_pct integral_fc integral_pass
    set pass [expr {$zero_error == 0 && $peak_pass && $piece_pass && $changes == 0 && $integral_pass}]
    return [dict create pass $pass zero_error $zero_error peak_error $peak_error peak_time_error $peak_time_error \
        stray $stray piece_pct $piece_pct piece_fc $piece_fc sign_changes $changes \
        integral_pct $integral_pct integral_fc $integral_fc notes [dict get $result notes]]
}

# Greatest value of a figure over the grid points, {value index}, the first
# of equal ones
proc profiles::worst {figures name} {
    set value ""
    set worst ""
    dict for {index entry} $figures {
        if {![dict exists $entry $name]} continue
        if {$value eq "" || [dict get $entry $name] > $value} {
            set value [dict get $entry $name]
            set worst $index
        }
    }
    return [list $value $worst]
}

# Every grid point rebuilt without its own shape and judged: {pass points
# worst}, points by grid index, a point whose rebuild fails holding its
# error
proc profiles::invariant {event rail shapes} {
    set indexes [profiles::grid_indexes $event]
    foreach index $indexes {
        set profile [profiles::rail $event $index $rail]
        if {![dict exists $profile integral]} {
            error "$rail at grid point $index lacks integral"
        }
        profiles::numeric [dict get $profile integral] "$rail at grid point $index: integral"
    }
    set figures [dict create]
    set pass 1
    foreach index $indexes {
        lassign $index i j
        set slew [lindex [dict get $event slews] $i]
        set load [lindex [dict get $event loads] $j]
        if {[catch {profiles::reconstruct $event $rail $shapes $slew $load $index} result]} {
            dict set figures $index [dict create pass 0 error $result]
            set pass 0
            continue
        }
        set entry [profiles::judge [profiles::rail $event $index $rail] $result]
        dict set figures $index $entry
        set pass [expr {$pass && [dict get $entry pass]}]
    }
    set worst [dict create]
    foreach name {zero_error peak_error peak_time_error stray piece_pct piece_fc sign_changes integral_pct integral_fc} {
        dict set worst $name [profiles::worst $figures $name]
    }
    return [dict create pass $pass points $figures worst $worst]
}
