package require Tcl 8.6
namespace eval refine {}

# MISSES

# Half bound of delay and slew
proc refine::misses {context estimate simulated} {
    set refine [dict get $context corner refine]
    set error [expr {abs($estimate - $simulated)}]
    set bound [expr {max([dict get $refine bound_ps] / 2.0 * 1e-12, [dict get $refine bound_pct] / 200.0 * abs($simulated))}]
    return [list [expr {$error > $bound}] $error $bound]
}

# Centres against the bilinear estimate
proc refine::centre_misses {context slews loads table centres} {
    set misses {}
    foreach centre $centres {
        lassign [dict get $centre interval] i j
        set edge [dict get $centre edge]
        foreach figure {delay transition} {
            set sum 0.0
            foreach di {0 1} {
                foreach dj {0 1} {
                    set sum [expr {$sum + [grid::value $table $edge \
                        [lindex $slews $i+$di] [lindex $loads $j+$dj] $figure]}]
                }
            }
            set simulated [dict get $centre $figure]
            lassign [refine::misses $context [expr {$sum / 4.0}] $simulated] missed error bound
            if {$missed} {
                lappend misses [dict create interval [list $i $j] edge $edge \
                    figure $figure error $error bound $bound \
                    slew [dict get $centre slew] load [dict get $centre load] \
                    pct [expr {$error / max(abs($simulated), 1e-30) * 100.0}]]
            }
        }
    }
    return $misses
}

# PROFILE MISSES

# Checked profile of one rail
proc refine::profile {point rail} {
    set place "[dict get $point edge] run at [format %.4g [expr {[dict get $point slew] * 1e12}]] ps, [format %.4g [expr {[dict get $point load] * 1e15}]] fF"
    if {![dict exists $point profile_$rail]} {
        error "$place lacks profile_$rail"
    }
    set profile [dict get $point profile_$rail]
    if {[catch {refine::check_profile $profile} why]} {
        error "$place has a garbled profile_$rail: $why"
    }
    return $profile
}

proc refine::check_profile {profile} {
    foreach key {points pieces main signature} {
        if {![dict exists $profile $key]} {
            error "no $key"
        }
    }
    if {![refine::finite [dict get $profile main]] || [dict get $profile main] == 0} {
        error "main peak '[dict get $profile main]' is not a number other than 0"
    }
    # Points in time order
    set previous -inf
    foreach point [dict get $profile points] {
        if {[catch {dict size $point}] || [lsort [dict keys $point]] ne {kind sign time value}
            || [dict get $point kind] ni {Z P H E} || [dict get $point sign] ni {+ -}
            || ![refine::finite [dict get $point time]] || ![refine::finite [dict get $point value]]} {
            error "point '$point' is not {kind Z|P|H|E sign +|- time value}"
        }
        if {[dict get $point time] < $previous} {
            error "point '$point' is earlier than the one before it"
        }
        set previous [dict get $point time]
    }
    # One piece more than points
    set pieces [dict get $profile pieces]
    if {[llength $pieces] != [llength [dict get $profile points]] + 1} {
        error "[llength $pieces] pieces for [llength [dict get $profile points]] points"
    }
    foreach charge $pieces {
        if {![refine::finite $charge]} {
            error "piece charge '$charge' is not a number"
        }
    }
    if {[dict get $profile signature] ne [profiles::signature [dict get $profile points]]} {
        error "signature '[dict get $profile signature]' is not that of the points"
    }
}

proc refine::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < inf}} finite] && $finite}]
}

# Figures of one rail in time order as {name quantity value}. The times of
# the half point and the end point are no figures, because inside a grid
# cell the half point changes lobe and the end point jumps on a flat tail
# (design review L4 and L5). Their pieces are.
proc refine::figures {profile} {
    set figures {}
    set zeros 0
    set peaks 0
    foreach point [dict get $profile points] {
        switch -- [dict get $point kind] {
            Z {
                incr zeros
                lappend figures [list "zero $zeros time" time [dict get $point time]]
            }
            P {
                incr peaks
                lappend figures [list "peak $peaks value" peak [dict get $point value]] \
                    [list "peak $peaks time" time [dict get $point time]]
            }
        }
    }
    set piece 0
    foreach charge [dict get $profile pieces] {
        incr piece
        lappend figures [list "piece $piece charge" charge $charge]
    }
    return $figures
}

# Each figure against the mean of others, as {name quantity error bound
# value}. The profile thresholds are already half the playback bounds, so
# unlike refine::misses this does not halve them.
proc refine::figure_errors {context others own} {
    set thresholds [dict get $context corner refine profile]
    foreach other $others {
        if {[lmap figure $other {lindex $figure 0}] ne [lmap figure $own {lindex $figure 0}]} {
            error "figures {[lmap figure $other {lindex $figure 0}]} do not match {[lmap figure $own {lindex $figure 0}]}"
        }
    }
    set errors {}
    set index 0
    foreach figure $own {
        lassign $figure name quantity value
        set sum 0.0
        foreach other $others {
            set sum [expr {$sum + [lindex $other $index 2]}]
        }
        set error [expr {abs($sum / [llength $others] - $value)}]
        set bound [expr {max([dict get $thresholds ${quantity}_pct] / 100.0 * abs($value), [dict get $thresholds ${quantity}_floor])}]
        lappend errors [list $name $quantity $error $bound $value]
        incr index
    }
    return $errors
}

# Mixed, structure or nothing. Where a signature differs among the corners
# or from the centre's there is no point-by-point estimate.
proc refine::structure {corners centre} {
    set counts [lsort -unique [lmap profile $corners {llength [dict get $profile points]}]]
    set signs [lsort -unique [lmap profile $corners {expr {[dict get $profile main] > 0}}]]
    if {[llength $counts] > 1 || [llength $signs] > 1} {
        return mixed
    }
    set signatures [lsort -unique [lmap profile [concat $corners [list $centre]] {dict get $profile signature}]]
    if {[llength $signatures] > 1} {
        return structure
    }
    return ""
}

# Both rails of each centre against the mean of the four corners. A rail
# keeps its worst figure only, as the pending row names no other.
proc refine::profile_misses {context slews loads table centres} {
    set misses {}
    foreach centre $centres {
        lassign [dict get $centre interval] i j
        set edge [dict get $centre edge]
        # Four corners
        set corners {}
        foreach di {0 1} {
            foreach dj {0 1} {
                lappend corners [dict get $table $edge \
                    [grid::key [lindex $slews $i+$di]] [grid::key [lindex $loads $j+$dj]]]
            }
        }
        foreach rail {vpwr vgnd} {
            set miss [dict create interval [list $i $j] edge $edge rail $rail \
                slew [dict get $centre slew] load [dict get $centre load]]
            set own [refine::profile $centre $rail]
            set profiles [lmap corner $corners {refine::profile $corner $rail}]
            set kind [refine::structure $profiles $own]
            if {$kind ne ""} {
                lappend misses [dict replace $miss kind $kind]
                continue
            }
            set found {}
            set others [lmap profile $profiles {refine::figures $profile}]
            foreach entry [refine::figure_errors $context $others [refine::figures $own]] {
                lassign $entry figure quantity error bound value
                if {$error <= $bound} continue
                lappend found [dict replace $miss figure $figure quantity $quantity error $error bound $bound \
                    pct [expr {$error / max(abs($value), 1e-30) * 100.0}]]
            }
            if {[llength $found] > 0} {
                lappend misses [refine::worst $found]
            }
        }
    }
    return $misses
}

# ORDER OF MISSES

# Worst first. A mixed or structure miss carries its kind and no estimate,
# so it ranks above every numeric miss and beside the others of its class.
proc refine::compare {miss other} {
    set structural [dict exists $miss kind]
    set other_structural [dict exists $other kind]
    if {$structural != $other_structural} {
        return [expr {$structural ? -1 : 1}]
    }
    if {$structural} {
        return 0
    }
    set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
    set other_ratio [expr {[dict get $other error] / [dict get $other bound]}]
    return [expr {$ratio > $other_ratio ? -1 : ($ratio < $other_ratio ? 1 : 0)}]
}

proc refine::ranked {misses} {
    return [lsort -command refine::compare $misses]
}

proc refine::worst {misses} {
    return [lindex [refine::ranked $misses] 0]
}

# POINTS

# Centres, both edges
proc refine::centre_points {context description event slews loads tested} {
    set points {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set slew [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
            set load [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
            if {[grid::keys [list $slew $load]] in $tested} continue
            foreach edge {rise fall} {
                set point [job::point $context $description $event $edge $slew $load ""]
                dict set point interval [list $i $j]
                lappend points $point
            }
        }
    }
    return $points
}

# Side midpoints, both edges
proc refine::side_points {context description event slews loads intervals axes} {
    set points {}
    foreach interval $intervals {
        lassign $interval i j
        set slew_centre [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
        set load_centre [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
        foreach edge {rise fall} {
            foreach {axis slew load} [list \
                slew $slew_centre [lindex $loads $j] slew $slew_centre [lindex $loads $j+1] \
                load [lindex $slews $i] $load_centre load [lindex $slews $i+1] $load_centre] {
                if {$axis ni $axes} continue
                set point [job::point $context $description $event $edge $slew $load ""]
                dict set point interval $interval
                dict set point axis $axis
                lappend points $point
            }
        }
    }
    return $points
}

# The axes to split in each missed interval. Splitting an axis puts the two
# side midpoints along it into the table, and the estimate at the old centre
# becomes their mean. An axis cures the interval when that mean meets the
# centre within half the bound for both edges and figures, and within the
# profile thresholds for the figures of both rails. Where a signature of
# the sides or the centre differs there is no mean, and the axis does not
# cure. The open axis that cures with the least left is split alone; where
# none cures, every open axis is split.
proc refine::split_axes {context centres sides open} {
    set centre_of [dict create]
    foreach centre $centres {
        dict set centre_of [dict get $centre interval] [dict get $centre edge] $centre
    }
    set pairs [dict create]
    foreach side $sides {
        dict lappend pairs [list [dict get $side interval] [dict get $side axis] [dict get $side edge]] $side
    }
    set intervals {}
    set remaining [dict create]
    set unlike [dict create]
    dict for {key pair} $pairs {
        lassign $key interval axis edge
        if {[llength $pair] != 2} {
            error "interval $interval has [llength $pair] $axis sides at $edge, not 2"
        }
        if {$interval ni $intervals} {
            lappend intervals $interval
        }
        set ratio [refine::side_ratio $context $pair [dict get $centre_of $interval $edge]]
        if {$ratio eq ""} {
            dict set unlike $interval $axis 1
        } elseif {![dict exists $remaining $interval $axis] || $ratio > [dict get $remaining $interval $axis]} {
            dict set remaining $interval $axis $ratio
        }
    }
    set split [dict create]
    foreach interval $intervals {
        set best ""
        foreach axis $open {
            if {[dict exists $unlike $interval $axis]} continue
            if {![dict exists $remaining $interval $axis]} {
                error "interval $interval has no $axis sides"
            }
            set ratio [dict get $remaining $interval $axis]
            if {$ratio <= 1.0 && ($best eq "" || $ratio < [dict get $remaining $interval $best])} {
                set best $axis
            }
        }
        dict set split $interval [expr {$best ne "" ? [list $best] : $open}]
    }
    return $split
}

# Largest error-to-bound ratio of two sides' mean at the centre. Returns
# nothing where a signature differs, as no mean exists there.
proc refine::side_ratio {context pair centre} {
    set ratio 0.0
    foreach figure {delay transition} {
        set mean [expr {([dict get [lindex $pair 0] $figure] + [dict get [lindex $pair 1] $figure]) / 2.0}]
        lassign [refine::misses $context $mean [dict get $centre $figure]] missed error bound
        set ratio [expr {max($ratio, $error / $bound)}]
    }
    foreach rail {vpwr vgnd} {
        set own [refine::profile $centre $rail]
        set profiles [lmap side $pair {refine::profile $side $rail}]
        set signatures [lsort -unique [lmap profile [concat $profiles [list $own]] {dict get $profile signature}]]
        if {[llength $signatures] > 1} {
            return ""
        }
        set others [lmap profile $profiles {refine::figures $profile}]
        foreach entry [refine::figure_errors $context $others [refine::figures $own]] {
            lassign $entry figure quantity error bound
            set ratio [expr {max($ratio, $error / $bound)}]
        }
    }
    return $ratio
}

# ONE ROUND

# Centres of untested intervals
proc refine::centres {context state_variable round} {
    upvar 1 $state_variable state
    set requests {}
    set owners {}
    dict for {name description} [dict get $state descriptions] {
        foreach event [cell::arcs $description] {
            set pin [dict get $event pin]
            lassign [dict get $description index $pin] pin_slews pin_loads
            set key [list $name $pin [logic::state_name [dict get $event side]]]
            set done [expr {[dict exists $state tested $key] ? [dict get $state tested $key] : {}}]
            set points [refine::centre_points $context $description $event $pin_slews $pin_loads $done]
            if {[llength $points] == 0} continue
            lappend requests [list $name $event $points]
            lappend owners [list $name $event]
        }
    }
    if {[llength $requests] == 0} {
        return {}
    }
    set results [refine::run $context state $requests centre$round]

    # Misses and tested centres
    set missed [dict create]
    set centre_runs [dict create]
    foreach owner $owners {
        lassign $owner name event
        set description [dict get $state descriptions $name]
        set pin [dict get $event pin]
        set side_state [logic::state_name [dict get $event side]]
        lassign [dict get $description index $pin] pin_slews pin_loads
        set centres [job::gather $results $description $event centre$round]
        foreach centre $centres {
            dict update state tested tested {
                dict lappend tested [list $name $pin $side_state] \
                    [grid::keys [list [dict get $centre slew] [dict get $centre load]]]
            }
        }
        set table [dict get $state tables [job::name [job::identity $description $event base]]]
        dict set centre_runs $owner $centres
        set found [concat [refine::centre_misses $context $pin_slews $pin_loads $table $centres] \
            [refine::profile_misses $context $pin_slews $pin_loads $table $centres]]
        foreach miss $found {
            dict set miss pin $pin
            dict set miss state $side_state
            dict update state misses misses {
                dict lappend misses $name $miss
            }
            # Interval ranked by its worst miss
            set interval [dict get $miss interval]
            if {![dict exists $missed $owner $interval] || [refine::compare $miss [dict get $missed $owner $interval]] < 0} {
                dict set missed $owner $interval $miss
            }
        }
    }
    return [list $missed $centre_runs]
}

# Sides of missed intervals
proc refine::sides {context state_variable round missed centre_runs} {
    upvar 1 $state_variable state
    set max_points [dict get $context corner refine max_points]
    set requests {}
    set open [dict create]
    dict for {owner intervals} $missed {
        lassign $owner name event
        set description [dict get $state descriptions $name]
        lassign [dict get $description index [dict get $event pin]] pin_slews pin_loads
        set axes {}
        foreach {axis index} [list slew $pin_slews load $pin_loads] {
            if {[llength $index] < $max_points} {
                lappend axes $axis
            }
        }
        if {[llength $axes] == 0} continue
        dict set open $owner $axes
        set points [refine::side_points $context $description $event $pin_slews $pin_loads \
            [dict keys $intervals] $axes]
        lappend requests [list $name $event $points]
    }
    set results [refine::run $context state $requests side$round]

    # Axes to split
    set splits [dict create]
    set side_runs [dict create]
    dict for {owner axes_open} $open {
        lassign $owner name event
        set description [dict get $state descriptions $name]
        set sides [job::gather $results $description $event side$round]
        dict set side_runs $owner $sides
        dict set splits $owner [refine::split_axes $context [dict get $centre_runs $owner] $sides $axes_open]
    }
    return [list $splits $side_runs]
}

# Split axes join the index
proc refine::extend {context state_variable round missed splits centre_runs side_runs} {
    upvar 1 $state_variable state
    set max_points [dict get $context corner refine max_points]
    set additions [dict create]
    dict for {owner split} $splits {
        lassign $owner name event
        dict for {interval miss} [dict get $missed $owner] {
            dict lappend additions [list $name [dict get $event pin]] [list $miss [dict get $split $interval]]
        }
    }
    # New index and its grid points
    set requests {}
    dict for {owner found} $additions {
        lassign $owner name pin
        lassign [dict get $state descriptions $name index $pin] new_slews new_loads
        foreach entry [lsort -command refine::compare -index 0 $found] {
            lassign $entry miss bent
            set slew [grid::key [dict get $miss slew]]
            set load [grid::key [dict get $miss load]]
            if {"slew" in $bent && $slew ni $new_slews && [llength $new_slews] < $max_points} {
                lappend new_slews $slew
            }
            if {"load" in $bent && $load ni $new_loads && [llength $new_loads] < $max_points} {
                lappend new_loads $load
            }
        }
        set new_slews [lsort -real $new_slews]
        set new_loads [lsort -real $new_loads]
        puts "$name $pin: round $round, [llength $found] intervals off, index now [llength $new_slews] slews by [llength $new_loads] loads"
        dict set state descriptions $name index $pin [list $new_slews $new_loads]
        set description [dict get $state descriptions $name]
        foreach event [cell::arcs $description] {
            if {[dict get $event pin] ne $pin} continue
            set base [job::name [job::identity $description $event base]]
            # Centre and side runs reused
            set owner [list $name $event]
            foreach runs [list $centre_runs $side_runs] {
                if {![dict exists $runs $owner]} continue
                foreach run [dict get $runs $owner] {
                    if {[grid::key [dict get $run slew]] in $new_slews && [grid::key [dict get $run load]] in $new_loads} {
                        dict set state tables $base [grid::add [dict get $state tables $base] [list $run]]
                    }
                }
            }
            set table [dict get $state tables $base]
            set points {}
            foreach point [grid::points $context $description $event $new_slews $new_loads] {
                if {![dict exists $table {*}[grid::point_key $point]]} {
                    lappend points $point
                }
            }
            if {[llength $points] > 0} {
                lappend requests [list $name $event $points]
            }
        }
    }
    set results [refine::run $context state $requests grid$round]

    # New points into the tables
    dict for {name result} $results {
        set identity [dict get $result identity]
        dict set identity pass base
        set base [job::name [dict filter $identity key cell pass pin state]]
        dict set state tables $base [grid::add [dict get $state tables $base] [dict get $result points]]
    }
}

# Runs the points of several requests, each {name event points}, at the
# rule's steps
proc refine::run {context state_variable requests pass} {
    upvar 1 $state_variable state
    set jobs {}
    foreach request $requests points [step::assign $context state $requests $pass] {
        lassign $request name event
        lappend jobs {*}[job::transients $context [dict get $state descriptions $name] $event $pass $points]
    }
    return [cell::run $context state $jobs]
}

# PASS

# The last round only measures the centres, so that the misses left after
# the round limit are known and listed.
proc refine::pass {context state_variable} {
    upvar 1 $state_variable state
    set rounds [dict get $context corner refine rounds]
    for {set round 1} {$round <= $rounds + 1} {incr round} {
        set found [refine::centres $context state $round]
        if {[llength $found] == 0} break
        lassign $found missed centre_runs
        if {$round > $rounds || [dict size $missed] == 0} break
        lassign [refine::sides $context state $round $missed $centre_runs] splits side_runs
        refine::extend $context state $round $missed $splits $centre_runs $side_runs
    }
}
