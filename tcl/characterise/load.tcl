package require Tcl 8.6
namespace eval load {}

# Load sweep at one input slew
proc load::jobs {context description} {
    set corner [dict get $context corner]
    set study [dict get $corner largest_load]
    set slew_max [dict get $corner slew maximum]
    set loads [measure::geometric [dict get $study from] [dict get $study to] [dict get $study points]]
    set jobs {}
    foreach event [cell::arcs $description] {
        set points {}
        foreach edge {rise fall} {
            foreach load $loads {
                set slew [dict get $study input_slew]
                lappend points [dict create edge $edge output_edge [job::output_edge $event $edge] \
                    slew $slew load $load step [dict get $study step] \
                    stop [job::stop $context $slew $edge [expr {2 * $slew_max}]]]
            }
        }
        lappend jobs {*}[job::transients $context $description $event load $points edge {allow_unsettled 1}]
    }
    return $jobs
}

# Smallest load reaching the largest slew
proc load::largest {context description results} {
    set corner [dict get $context corner]
    set target [dict get $corner slew maximum]
    set best inf
    set sweep [dict create]
    set delays [dict create]
    foreach event [cell::arcs $description] {
        set points [job::gather $results $description $event load]
        foreach edge {rise fall} {
            set previous {}
            foreach point [lsort -real -index 1 [lmap point $points {list $point [dict get $point load]}]] {
                set point [lindex $point 0]
                if {[dict get $point edge] ne $edge} continue
                set load [dict get $point load]
                if {[dict exists $point delay] && (![dict exists $delays $load] || [dict get $point delay] > [dict get $delays $load])} {
                    dict set delays $load [dict get $point delay]
                }
                if {[dict exists $point transition]} {
                    set slew [dict get $point transition]
                    if {![dict exists $sweep $load] || $slew > [dict get $sweep $load]} {
                        dict set sweep $load $slew
                    }
                } else {
                    set slew inf
                }
                if {$slew >= $target} {
                    if {$previous eq "" || $slew == inf} {
                        if {$previous eq ""} {
                            error "[dict get $description name]: output slew is $slew s at the smallest swept load"
                        }
                        lassign $previous load_before slew_before
                        error "[dict get $description name] $edge: slew jumps from $slew_before s to beyond the window between $load_before F and $load F"
                    }
                    lassign $previous load_before slew_before
                    set crossing [expr {$load_before + ($target - $slew_before) \
                        * ($load - $load_before) / ($slew - $slew_before)}]
                    set best [expr {min($best, $crossing)}]
                    break
                }
                set previous [list $load $slew]
            }
        }
    }
    if {$best == inf} {
        error "[dict get $description name]: no swept load reaches an output slew of $target s"
    }
    set round [dict get $corner largest_load round]
    return [list [expr {ceil($best / $round - 1e-6) * $round}] [load::by_load $sweep] [load::by_load $delays]]
}

proc load::by_load {figures} {
    set sorted [dict create]
    foreach load [lsort -real [dict keys $figures]] {
        dict set sorted $load [dict get $figures $load]
    }
    return $sorted
}

# PASS

proc load::pass {context state_variable} {
    upvar 1 $state_variable state
    set jobs {}
    dict for {name description} [dict get $state descriptions] {
        lappend jobs {*}[load::jobs $context $description]
    }
    set results [cell::run $context state $jobs]
    dict for {name description} [dict get $state descriptions] {
        lassign [load::largest $context $description $results] largest sweep delays
        dict set state descriptions $name largest_load $largest
        dict set state descriptions $name sweep $sweep
        dict set state descriptions $name sweep_delay $delays
        puts "$name: largest load [format %.4g [expr {$largest * 1e15}]] fF"
    }
}
