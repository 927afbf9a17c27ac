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
