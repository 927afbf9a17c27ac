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
