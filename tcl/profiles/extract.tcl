package require Tcl 8.6
namespace eval profiles {}

set profiles::band_share 0.01
set profiles::peak_share 0.1
set profiles::valley_share 0.1
set profiles::shape_samples 256
set profiles::level_shares {0.25 0.1}

# Profile of one rail from its sampled current. Times are from the input's
# 50 % crossing, the current flows into the cell at VPWR and out of it at
# VGND, and leakage is the mean current over the lead before the input
# moves.
proc profiles::extract_rail {times currents vdd lead} {
    if {[llength $times] != [llength $currents] || [llength $times] < 3} {
        error "a rail profile needs equal time and current lists of at least three samples"
    }
    foreach value $currents {
        if {![string is double -strict $value] || [catch {expr {abs($value) < inf}} finite] || !$finite} {
            error "rail current '$value' is not a finite number"
        }
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {!($lead > 0) || $start + $lead >= $stop} {
        error "lead [format %.4g $lead] s does not fit the window of [format %.4g [expr {$stop - $start}]] s"
    }
    set leakage [expr {[measure::trapezoid $times $currents $start [expr {$start + $lead}]] / $lead}]
    set values [lmap value $currents {expr {$value - $leakage}}]
    set main [measure::main_peak $values]
    if {$main == 0} {
        error "the rail carries no current besides its leakage"
    }
    set band [expr {$profiles::band_share * abs($main)}]

    set integral [profiles::cumulative $times $values]
    set lobes [profiles::lobes $times $values $band [expr {$start + $lead}]]
    set end [profiles::end_point $times $values $band]
    set points [profiles::points $times $values $lobes $end $main]
    lassign $points points halves levels plateaus
    set pieces [profiles::pieces $times $values $integral $points $start $stop]
    set averages [profiles::averages $times $values $integral $points]

    # Power with leakage, as the supply delivers it
    set greatest [tcl::mathfunc::max {*}$currents]
    set window [expr {$stop - $start}]
    set total [expr {[lindex $integral end] + $leakage * $window}]
    set profile [dict create leakage $leakage start $start stop $stop main $main band $band \
        points $points halves $halves levels $levels plateaus $plateaus pieces $pieces averages $averages \
        ppeak [expr {$vdd * $greatest}] pav [expr {$vdd * $total / $window}] \
        charge [lindex $integral end] signature [profiles::signature $points]]
    dict set profile shape [profiles::resampled $times $values [profiles::shape_times [profiles::warp_times $profile]]]
    return $profile
}

# Running trapezoid integral at each sample
proc profiles::cumulative {times values} {
    set sum 0.0
    set sums [list 0.0]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        lappend sums $sum
        set previous_time $time
        set previous_value $value
    }
    return $sums
}

# Integral from the window's start to time, linear between samples
proc profiles::integral_at {times values integral time} {
    set index [profiles::interval $times $time]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $integral $index] + 0.5 * ($v0 + $value) * ($time - $t0)}]
}

# Index of the sample interval that holds time, by bisection
proc profiles::interval {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [format %.6g $time] s outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Crossing of level between samples index and index + 1
proc profiles::between {times values index level} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
}

# POINTS

# Lobes by hysteresis. A lobe starts when the current leaves the band on
# the side opposite to the present lobe, and its zero point is the last
# zero crossing before that, so noise inside the band makes no zero. Over
# the lead the current less its mean is rounding noise that crosses zero at
# random, so the first zero point is taken no earlier than the input's
# start.
proc profiles::lobes {times values band moving} {
    set lobes {}
    set sign 0
    set crossing $moving
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$index > 0 && [lindex $times $index] > $moving} {
            if {$value == 0} {
                set crossing [lindex $times $index]
            } elseif {$previous * $value < 0} {
                set crossing [profiles::between $times $values [expr {$index - 1}] 0.0]
            }
        }
        if {$value > $band && $sign <= 0} {
            set sign 1
            lappend lobes [dict create sign 1 zero $crossing first $index]
        } elseif {$value < -$band && $sign >= 0} {
            set sign -1
            lappend lobes [dict create sign -1 zero $crossing first $index]
        }
        set previous $value
        incr index
    }
    return $lobes
}

# Where the current enters the band for good, or the window's end
proc profiles::end_point {times values band} {
    set last [expr {[llength $values] - 1}]
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index]) > $band} break
    }
    if {$index == $last} {
        return [list $last [lindex $times end]]
    }
    set value [lindex $values $index]
    set level [expr {$value > 0 ? $band : -$band}]
    return [list $index [profiles::between $times $values $index $level]]
}

# Significant peaks of one lobe, from index first up to index last. A peak
# counts once the current has fallen a valley's depth below it, or at the
# lobe's end, and the next one only after rising that depth again.
proc profiles::lobe_peaks {values sign first last height depth} {
    set peaks {}
    set seeking peak
    set best -inf
    set best_index $first
    for {set index $first} {$index <= $last} {incr index} {
        set value [expr {$sign * [lindex $values $index]}]
        if {$seeking eq "peak"} {
            if {$value > $best} {
                set best $value
                set best_index $index
            } elseif {$value < $best - $depth} {
                if {$best >= $height} {
                    lappend peaks $best_index
                }
                set seeking valley
                set least $value
            }
        } elseif {$value < $least} {
            set least $value
        } elseif {$value > $least + $depth} {
            set seeking peak
            set best $value
            set best_index $index
        }
    }
    if {$seeking eq "peak" && $best >= $height} {
        lappend peaks $best_index
    }
    return $peaks
}

# Index of the largest value of the lobe's sign between first and last
proc profiles::extremum {values sign first last} {
    set best -inf
    set best_index $first
    for {set index $first} {$index <= $last} {incr index} {
        set value [expr {$sign * [lindex $values $index]}]
        if {$value > $best} {
            set best $value
            set best_index $index
        }
    }
    return $best_index
}

# Zero points, peaks, half point and end point in time order, and the
# half-height times around each peak
proc profiles::points {times values lobes end main} {
    lassign $end end_index end_time
    set height [expr {$profiles::peak_share * abs($main)}]
    set depth [expr {$profiles::valley_share * abs($main)}]
    set points {}
    set peak_indices {}
    set count [llength $lobes]
    for {set lobe 0} {$lobe < $count} {incr lobe} {
        set sign [dict get [lindex $lobes $lobe] sign]
        set mark [expr {$sign > 0 ? "+" : "-"}]
        set first [dict get [lindex $lobes $lobe] first]
        set last [expr {$lobe + 1 < $count ? [dict get [lindex $lobes $lobe+1] first] - 1 : $end_index}]
        lappend points [dict create kind Z sign $mark time [dict get [lindex $lobes $lobe] zero] value 0.0]
        set peaks [profiles::lobe_peaks $values $sign $first $last $height $depth]
        # A lobe below the significant height keeps its extremum as its peak,
        # so that a rebuild pins it rather than scaling it past that height
        if {[llength $peaks] == 0} {
            set peaks [profiles::extremum $values $sign $first $last]
        }
        foreach index $peaks {
            lappend points [dict create kind P sign $mark time [lindex $times $index] value [lindex $values $index]]
            lappend peak_indices $index
        }
    }
    set mark [dict get [lindex $points end] sign]
    set band [expr {$profiles::band_share * abs($main)}]
    lappend points [dict create kind E sign $mark time $end_time value [expr {$mark eq "+" ? $band : -$band}]]
    set points [lsort -real -index 5 [lmap point $points {
        list kind [dict get $point kind] sign [dict get $point sign] time [dict get $point time] value [dict get $point value]
    }]]
    return [profiles::halves $times $values $points $peak_indices $height $band]
}

# Half point after the last peak, and the half-height times on both sides
# of each peak, searched as far as the neighbouring point. Where the current
# does not fall to half there, the least magnitude between them stands.
# Each peak's plateau is where the current stays within the band of it, the
# stretch over which its time is not resolved.
proc profiles::halves {times values points peak_indices height band} {
    set halves {}
    set levels {}
    set plateaus {}
    set half_time ""
    set order 0
    set count [llength $points]
    for {set place 0} {$place < $count} {incr place} {
        set point [lindex $points $place]
        if {[dict get $point kind] ne "P"} continue
        set index [lindex $peak_indices $order]
        incr order
        set half [expr {0.5 * [dict get $point value]}]
        set before [dict get [lindex $points $place-1] time]
        set after [dict get [lindex $points $place+1] time]
        set left [profiles::half_side $times $values $index $before $half -1]
        set right [profiles::half_side $times $values $index $after $half 1]
        lappend halves [list $left $right]
        set level [expr {[dict get $point value] - ([dict get $point sign] eq "+" ? $band : -$band)}]
        lappend plateaus [list [profiles::half_side $times $values $index $before $level -1] \
            [profiles::half_side $times $values $index $after $level 1]]
        # Lower levels on both sides, each searched on from the one above
        set sides {}
        foreach direction {-1 1} start [list $left $right] limit [list $before $after] {
            set from [expr {$direction < 0 ? [profiles::interval $times $start] + 1 : [profiles::interval $times $start]}]
            foreach share $profiles::level_shares {
                set level [expr {$share * [dict get $point value]}]
                set start [profiles::half_side $times $values $from $limit $level $direction]
                lappend sides $start
                set from [expr {$direction < 0 ? [profiles::interval $times $start] + 1 : [profiles::interval $times $start]}]
            }
        }
        lappend levels $sides
        # The half point follows the last significant peak, as a later
        # lobe's extremum may stay inside the band
        if {abs([dict get $point value]) >= $height} {
            set half_time $right
            set half_value $half
            set half_sign [dict get $point sign]
        }
    }
    lappend points [list kind H sign $half_sign time $half_time value $half_value]
    set points [lsort -real -index 5 $points]
    return [list $points $halves $levels $plateaus]
}

# One side of a peak, stepping by direction from its index to time limit
proc profiles::half_side {times values index limit half direction} {
    set sign [expr {$half > 0 ? 1 : -1}]
    set size [expr {abs($half)}]
    set least_time [lindex $times $index]
    set least inf
    set last [expr {[llength $times] - 1}]
    for {set at [expr {$index + $direction}]} {$at >= 0 && $at <= $last} {incr at $direction} {
        set time [lindex $times $at]
        set beyond [expr {($direction < 0 && $time < $limit) || ($direction > 0 && $time > $limit)}]
        set value [expr {$sign * [lindex $values $at]}]
        if {$value <= $size} {
            set from [expr {$direction < 0 ? $at : $at - 1}]
            set crossing [profiles::between $times $values $from $half]
            if {($direction < 0 && $crossing >= $limit) || ($direction > 0 && $crossing <= $limit)} {
                return $crossing
            }
            break
        }
        if {$beyond} break
        if {$value < $least} {
            set least $value
            set least_time $time
        }
    }
    return $least_time
}

# PIECES

# Head, every piece between points and the tail
proc profiles::pieces {times values integral points start stop} {
    set edges [concat [list $start] [lmap point $points {dict get $point time}] [list $stop]]
    set sums [lmap time $edges {profiles::integral_at $times $values $integral $time}]
    set pieces {}
    foreach from [lrange $sums 0 end-1] to [lrange $sums 1 end] {
        lappend pieces [expr {$to - $from}]
    }
    return $pieces
}

# Averages between consecutive zero points
proc profiles::averages {times values integral points} {
    set zeros [lmap point $points {
        expr {[dict get $point kind] eq "Z" ? [dict get $point time] : [continue]}
    }]
    set averages {}
    foreach from [lrange $zeros 0 end-1] to [lrange $zeros 1 end] {
        set charge [expr {[profiles::integral_at $times $values $integral $to] - [profiles::integral_at $times $values $integral $from]}]
        lappend averages [expr {$to > $from ? $charge / ($to - $from) : 0.0}]
    }
    return $averages
}

proc profiles::signature {points} {
    return [join [lmap point $points {
        expr {[dict get $point kind] eq "E" ? "E" : "[dict get $point kind][dict get $point sign]"}
    }] " "]
}

# SHAPE

# Start, every point, every half-height time and the window's end
proc profiles::warp_times {profile} {
    set times [list [dict get $profile start] [dict get $profile stop]]
    foreach point [dict get $profile points] {
        lappend times [dict get $point time]
    }
    foreach pair [dict get $profile halves] {
        lappend times {*}$pair
    }
    foreach sides [dict get $profile levels] {
        lappend times {*}$sides
    }
    return [lsort -real -unique $times]
}

# Sample times of a shape: each segment between warp times an equal share
# of the samples, uniform inside it. The head and the tail are long and
# their current moves most next to the event, where a uniform spacing of
# tens of picoseconds would miss a tail that falls within a few, so their
# samples crowd towards the event by a logarithmic spacing.
proc profiles::shape_times {warps} {
    set segments [expr {[llength $warps] - 1}]
    set share [expr {($profiles::shape_samples - 1) / $segments}]
    set extra [expr {($profiles::shape_samples - 1) % $segments}]
    set crowding 1000.0
    set times {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        set from [lindex $warps $segment]
        set to [lindex $warps $segment+1]
        set count [expr {$share + ($segment < $extra)}]
        for {set step 0} {$step < $count} {incr step} {
            set share_of [expr {$step / double($count)}]
            if {$segments > 2 && $segment == $segments - 1} {
                set share_of [expr {(pow(1 + $crowding, $share_of) - 1) / $crowding}]
            } elseif {$segments > 2 && $segment == 0} {
                set share_of [expr {1 - (pow(1 + $crowding, 1 - $share_of) - 1) / $crowding}]
            }
            lappend times [expr {$from + ($to - $from) * $share_of}]
        }
    }
    lappend times [lindex $warps end]
    return $times
}

# Values of a sampled waveform at other times, linear between samples
proc profiles::resampled {times values wanted} {
    set index 0
    set last [expr {[llength $times] - 2}]
    set result {}
    foreach time $wanted {
        while {$index < $last && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
    }
    return $result
}
