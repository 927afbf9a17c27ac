package require Tcl 8.6
namespace eval deck {}

proc deck::template {root name} {
    set path [file join $root decks $name.sp]
    if {![file isfile $path]} {
        error "deck template missing: $path"
    }
    return [files::read $path]
}

# Fills every {name} placeholder. A placeholder with no value, or a value with
# no placeholder, is an error, so a renamed key cannot pass unnoticed.
proc deck::fill {template values} {
    set names [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $template]]
    set map {}
    foreach placeholder $names {
        set name [string range $placeholder 1 end-1]
        if {![dict exists $values $name]} {
            error "deck template needs a value for $name"
        }
        lappend map $placeholder [dict get $values $name]
    }
    dict for {name value} $values {
        if "{{$name}} ni {$names}" {
            error "deck template has no placeholder for $name"
        }
    }
    if {![regexp {^\*} $template]} {
        error "deck template has no title line"
    }
    return [string map $map $template]
}

# Six-digit SPICE numbers
proc deck::number {value} {
    return [format %.6g $value]
}

proc deck::numbers {values} {
    set result {}
    foreach value $values {
        lappend result [deck::number $value]
    }
    return [join $result " "]
}

# Values for compose. A single value is written twice, because compose makes
# a scalar of one value and indexing a scalar stops ngspice.
proc deck::vector {values} {
    if {[llength $values] == 1} {
        lappend values [lindex $values 0]
    }
    return [deck::numbers $values]
}

# Wells tied to their rails
proc deck::nodes {ports} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPB     { lappend nodes vpwr }
            VNB     { lappend nodes vgnd }
            default { lappend nodes [string tolower $port] }
        }
    }
    return $nodes
}

proc deck::source_name {pin} {
    return vin_[string tolower $pin]
}

# INPUT EDGE

# The straight ramp from 0 to 1 over unit time with each corner replaced by a
# quadratic blend over the share blend of the ramp time, centred on the
# corner and drawn with the given count of straight segments. Times start at
# the foot of the blend, so the straight ramp's corners sit at blend/2 and
# 1 + blend/2 and the edge ends at 1 + blend. Returns pairs of time and share
# of swing.
proc deck::edge_shape {blend segments} {
    if {![string is double -strict $blend] || $blend <= 0 || $blend >= 1} {
        error "edge blend '$blend' is not a share of the ramp above 0 and below 1"
    }
    if {![string is integer -strict $segments] || $segments < 1} {
        error "edge segments '$segments' is not a whole number of at least 1"
    }
    set half [expr {$blend / 2.0}]
    set shape {}
    # Foot
    for {set k 0} {$k <= $segments} {incr k} {
        set time [expr {$blend * $k / double($segments)}]
        lappend shape [list $time [expr {$time * $time / (2.0 * $blend)}]]
    }
    # Head, the foot turned over
    for {set k $segments} {$k >= 0} {incr k -1} {
        set time [expr {$blend * $k / double($segments)}]
        lappend shape [list [expr {1.0 + $blend - $time}] [expr {1.0 - $time * $time / (2.0 * $blend)}]]
    }
    return $shape
}

# Time from the foot to the end of an edge whose straight ramp takes ramp
proc deck::edge_time {blend ramp} {
    if {![string is double -strict $ramp] || $ramp <= 0} {
        error "input ramp time '$ramp' is not above 0"
    }
    return [expr {$ramp * (1.0 + $blend)}]
}

# The shape as one vector of time and share pairs, with masks that pick each,
# for a deck to scale by its ramp and swing
proc deck::edge_vectors {blend segments} {
    set pairs {}
    set times {}
    set shares {}
    foreach point [deck::edge_shape $blend $segments] {
        lassign $point time share
        lappend pairs [format %.10g $time] [format %.10g $share]
        lappend times 1 0
        lappend shares 0 1
    }
    return [dict create pairs [join $pairs " "] times [join $times " "] shares [join $shares " "]]
}

# The shape as signoff's [models] waveform, times in ramps
proc deck::edge_toml {blend segments} {
    set pairs [lmap point [deck::edge_shape $blend $segments] {
        format {[%.6g, %.6g]} {*}$point
    }]
    return "waveform = \[[join $pairs {, }]\]"
}

# TIME POINTS

# A breakpoint closer than this to one of ngspice's time points makes ngspice
# force a step onto it too short to converge, and the run stops with
# "timestep too small". Our runs stopped at gaps up to 1e-19 s, at steps from
# 0.03125 to 8 ps, and ran from 3e-19 s on. We keep a hundred times the
# largest gap that stopped a run.
set deck::clearance_floor 1e-17

# Times of the edge's breakpoints, as the deck computes them from the lead,
# the ramp and the shape as it writes them
proc deck::breakpoints {blend segments ramp lead} {
    if {![string is double -strict $ramp] || $ramp <= 0} {
        error "input ramp time '$ramp' is not above 0"
    }
    set ramp [deck::number $ramp]
    set lead [deck::number $lead]
    set times {}
    foreach {time share} [dict get [deck::edge_vectors $blend $segments] pairs] {
        lappend times [expr {$lead + $time * $ramp}]
    }
    return $times
}

# ngspice's last time point at or before the breakpoint at end, where the
# circuit is quiet enough for ngspice to double its step up to the largest
# step and keep it there. It steps from time with delta. Returns that time
# point and the step that ngspice would take next. Times are absolute, as
# ngspice keeps them. A chain of short forced steps in a corner magnifies
# rounding, and sums taken from each stretch's start drift from ngspice's.
proc deck::last_point {end time delta limit} {
    while {$delta < $limit && $time + $delta <= $end} {
        set time [expr {$time + $delta}]
        set delta [expr {min(2.0 * $delta, $limit)}]
    }
    if {$time + $delta <= $end} {
        set time [expr {$time + floor(($end - $time) / $limit) * $limit}]
        # Product rounded past the end
        if {$time > $end} {
            set time [expr {$time - $limit}]
        }
    }
    return [list $time $delta]
}

proc deck::check_times {breakpoints stop step limit} {
    foreach {name value} [list "time step" $step "largest step" $limit "window end" $stop] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name '$value' is not above 0"
        }
    }
    if {$limit > $step} {
        error "largest step $limit s is above the time step $step s"
    }
    if {[llength $breakpoints] == 0} {
        error "the edge has no breakpoints"
    }
    set previous 0.0
    foreach time $breakpoints {
        if {![string is double -strict $time]} {
            error "breakpoint '$time' is not a number"
        }
        if {!($time > 0)} {
            error "breakpoint '$time' is not after time zero"
        }
        if {!($time > $previous)} {
            error "breakpoint '$time' does not follow the breakpoint '$previous' before it"
        }
        set previous $time
    }
    set stop [deck::number $stop]
    if {!($stop > $previous)} {
        error "window end '$stop' does not follow the edge's end at [deck::number $previous] s"
    }
}

# The step that ngspice forces onto each breakpoint of the edge and onto the
# window's end, with the step that it cut to do so, as pairs. The breakpoints
# are those of deck::breakpoints, and the rest is taken as the deck writes it.
# After a forced step ngspice restarts at the least of twice that step, the
# largest step and a tenth of the cut step and of the next stretch, so a
# short forced step carries into the next stretch. ngspice passes over a
# breakpoint that a time point comes within 1e-10 largest steps of. We take
# every breakpoint as reached, which differs only at gaps far below the floor.
proc deck::forced_steps {breakpoints stop step limit} {
    deck::check_times $breakpoints $stop $step $limit
    set stop [deck::number $stop]
    set step [deck::number $step]
    set limit [deck::number $limit]
    # Start
    set delta [expr {min($stop / 100.0, $step) / 10.0}]
    set cut [expr {$stop / 50.0}]
    set previous 0.0
    set steps {}
    foreach time [concat $breakpoints [list $stop]] {
        set delta [expr {min($delta, $limit, 0.1 * min($cut, $time - $previous))}]
        if {$previous == 0.0} {
            # First step a tenth as long, taken twice
            set delta [expr {$delta / 10.0}]
            lassign [deck::last_point $time $delta $delta $limit] reached next
        } else {
            lassign [deck::last_point $time $previous $delta $limit] reached next
        }
        set forced [expr {$time - $reached}]
        lappend steps [list $forced $next]
        # A time point on the breakpoint forces no step
        if {$forced > 0} {
            set cut $next
            set delta [expr {2.0 * $forced}]
        } else {
            set delta $next
        }
        set previous $time
    }
    return $steps
}

# Least distance from a breakpoint of the edge, or from the window's end, to
# one of ngspice's time points on either side, as a point a rounding error
# past a breakpoint can land just short of it. A breakpoint or the window's
# end is kept clear only where ngspice's error control cuts no step before
# it, since a cut step moves every later time point.
proc deck::clearance {breakpoints stop step limit} {
    set least inf
    foreach pair [deck::forced_steps $breakpoints $stop $step $limit] {
        lassign $pair forced cut
        set least [expr {min($least, $forced, $cut - $forced)}]
    }
    return $least
}
