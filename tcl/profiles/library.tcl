package require Tcl 8.6
package require json
package require json::write
namespace eval profiles {}

# Declared units and their scale from SI
set profiles::units {time ps current uA charge fC power uW}
set profiles::scales {time 1e12 current 1e6 charge 1e15 power 1e6}

# EVENTS FROM A CHARACTERISATION

# Every event edge of a cell with the rail profiles of its grid points. An
# arc's grid is its pin's refined index, and a hidden event's runs over the
# hidden slews at the pin's least load.
proc profiles::events {description} {
    set events {}
    foreach event [dict get $description events] {
        set pin [dict get $event pin]
        lassign [dict get $description index $pin] slews loads
        if {[dict get $event kind] eq "hidden"} {
            set slews [dict get $description hidden_slews]
            set loads [list [lindex $loads 0]]
        }
        foreach edge {rise fall} {
            lappend events [profiles::event_edge $description $event $edge $slews $loads]
        }
    }
    return $events
}

proc profiles::event_edge {description event edge slews loads} {
    set table [dict get $event table]
    set grid [dict create]
    set output_edge ""
    foreach slew $slews i [profiles::indices $slews] {
        foreach load $loads j [profiles::indices $loads] {
            if {![dict exists $table $edge $slew $load]} {
                error "[dict get $description name] [dict get $event pin] $edge: no point at $slew s, $load F"
            }
            set point [dict get $table $edge $slew $load]
            set output_edge [dict get $point output_edge]
            foreach rail {VPWR VGND} name {vpwr vgnd} {
                if {![dict exists $point profile_$name]} {
                    error "[dict get $description name] [dict get $event pin] $edge at $slew s, $load F: no $rail profile (reduced by older code)"
                }
                set profile [profiles::expanded [dict get $point profile_$name]]
                # ngspice's integral, signed as the reduction signs the currents
                dict set profile integral [dict get $point integral_$name]
                dict set grid "$i $j" $rail $profile
            }
        }
    }
    return [dict create cell [dict get $description name] pin [dict get $event pin] \
        side [logic::state_name [dict get $event side]] kind [dict get $event kind] edge $edge \
        output_edge $output_edge slews [lmap slew $slews {expr {double($slew)}}] \
        loads [lmap load $loads {expr {double($load)}}] grid $grid]
}

proc profiles::indices {values} {
    set indices {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Shape samples with their times
proc profiles::expanded {profile} {
    set currents [dict get $profile shape]
    set times [profiles::shape_times [profiles::warp_times $profile]]
    if {[llength $times] != [llength $currents]} {
        error "shape of [llength $currents] samples against [llength $times] sample times"
    }
    dict set profile shape [list $times $currents]
    return $profile
}

proc profiles::event_name {event} {
    return [join [list [dict get $event cell] [dict get $event pin] [dict get $event side] [dict get $event edge]] /]
}

# JSON

proc profiles::scaled {kind values} {
    set scale [dict get $profiles::scales $kind]
    return [json::write array {*}[lmap value $values {format %.7g [expr {$value * $scale}]}]]
}

proc profiles::number {kind value} {
    return [format %.7g [expr {$value * [dict get $profiles::scales $kind]}]]
}

# One rail of one grid point in declared units
proc profiles::rail_json {profile} {
    set points [lmap point [dict get $profile points] {
        json::write object kind [json::write string [dict get $point kind]] \
            sign [json::write string [dict get $point sign]] \
            time [profiles::number time [dict get $point time]] \
            value [profiles::number current [dict get $point value]]
    }]
    set halves [lmap pair [dict get $profile halves] {profiles::scaled time $pair}]
    set levels [lmap sides [dict get $profile levels] {profiles::scaled time $sides}]
    set fields [list signature [json::write string [dict get $profile signature]] \
        points [json::write array {*}$points] halves [json::write array {*}$halves] \
        levels [json::write array {*}$levels] \
        pieces [profiles::scaled charge [dict get $profile pieces]] \
        averages [profiles::scaled current [dict get $profile averages]]]
    foreach {key kind} {leakage current start time stop time main current band current
        ppeak power pav power charge charge integral charge} {
        lappend fields $key [profiles::number $kind [dict get $profile $key]]
    }
    return [json::write object {*}$fields]
}

# A shape is {slew_index load_index signature times currents}
proc profiles::shape_json {shape} {
    lassign $shape slew_index load_index signature times currents
    return [json::write object slew_index $slew_index load_index $load_index \
        signature [json::write string $signature] \
        times [profiles::scaled time $times] currents [profiles::scaled current $currents]]
}

# The library of one cell: its events with their shapes, units and
# provenance. Kept gives the rails of each event that the library holds,
# every rail by default, and an event with none is left out.
proc profiles::library_json {cell corner events shapes provenance {kept {}}} {
    json::write indented 0
    set entries {}
    foreach event $events {
        set name [profiles::event_name $event]
        set rails {}
        set holds [expr {[dict exists $kept $name] ? [dict get $kept $name] : {VPWR VGND}}]
        if {[llength $holds] == 0} continue
        foreach rail $holds {
            set grid {}
            foreach key [lsort -dictionary [dict keys [dict get $event grid]]] {
                lappend grid [json::write object index [json::write array {*}$key] \
                    profile [profiles::rail_json [dict get $event grid $key $rail]]]
            }
            lappend rails $rail [json::write object grid [json::write array {*}$grid] \
                shapes [json::write array {*}[lmap shape [dict get $shapes $name $rail] {profiles::shape_json $shape}]]]
        }
        lappend entries [json::write object pin [json::write string [dict get $event pin]] \
            side [json::write string [dict get $event side]] kind [json::write string [dict get $event kind]] \
            edge [json::write string [dict get $event edge]] output_edge [json::write string [dict get $event output_edge]] \
            slews [profiles::scaled time [dict get $event slews]] loads [json::write array {*}[lmap load [dict get $event loads] {format %.7g [expr {$load * 1e15}]}]] \
            rails [json::write object {*}$rails]]
    }
    set units [json::write object {*}[dict map {kind unit} $profiles::units {json::write string $unit}] load [json::write string fF]]
    set origin [json::write object {*}[dict map {key value} $provenance {json::write string $value}]]
    return [json::write object cell [json::write string $cell] corner [json::write string $corner] \
        units $units provenance $origin events [json::write array {*}$entries]]\n
}

# READING

# A library back in SI units, its units checked against the declared ones
proc profiles::read_library {path} {
    set text [files::read $path]
    if {[catch {json::json2dict $text} library]} {
        error "profile library $path is not JSON: $library"
    }
    foreach key {cell corner units provenance events} {
        if {![dict exists $library $key]} {
            error "profile library $path lacks $key"
        }
    }
    dict for {kind unit} $profiles::units {
        if {![dict exists $library units $kind] || [dict get $library units $kind] ne $unit} {
            error "profile library $path declares [expr {[dict exists $library units $kind] ? [dict get $library units $kind] : "no unit"}] for $kind, not $unit"
        }
    }
    set events {}
    set shapes [dict create]
    foreach entry [dict get $library events] {
        lassign [profiles::read_event [dict get $library cell] $entry $path] event event_shapes
        lappend events $event
        dict set shapes [profiles::event_name $event] $event_shapes
    }
    return [dict create cell [dict get $library cell] corner [dict get $library corner] \
        provenance [dict get $library provenance] events $events shapes $shapes]
}

proc profiles::unscaled {kind values} {
    set scale [dict get $profiles::scales $kind]
    return [lmap value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        expr {$value / $scale}
    }]
}

proc profiles::read_event {cell entry path} {
    set event [dict create cell $cell pin [dict get $entry pin] side [dict get $entry side] \
        kind [dict get $entry kind] edge [dict get $entry edge] output_edge [dict get $entry output_edge] \
        slews [profiles::unscaled time [dict get $entry slews]] \
        loads [lmap load [dict get $entry loads] {expr {$load * 1e-15}}] grid {}]
    set shapes [dict create]
    set rails [dict keys [dict get $entry rails]]
    if {[llength $rails] == 0 || [llength [lsearch -all -inline -not -regexp $rails {^(VPWR|VGND)$}]] > 0} {
        error "profile library $path: [profiles::event_name $event] holds rails {$rails}, not VPWR or VGND"
    }
    foreach rail $rails {
        foreach point [dict get $entry rails $rail grid] {
            dict set event grid [dict get $point index] $rail [profiles::read_rail [dict get $point profile]]
        }
        dict set shapes $rail [lmap shape [dict get $entry rails $rail shapes] {
            list [dict get $shape slew_index] [dict get $shape load_index] [dict get $shape signature] \
                [profiles::unscaled time [dict get $shape times]] [profiles::unscaled current [dict get $shape currents]]
        }]
    }
    return [list $event $shapes]
}

proc profiles::read_rail {entry} {
    set profile [dict create signature [dict get $entry signature]]
    dict set profile points [lmap point [dict get $entry points] {
        dict create kind [dict get $point kind] sign [dict get $point sign] \
            time [lindex [profiles::unscaled time [list [dict get $point time]]] 0] \
            value [lindex [profiles::unscaled current [list [dict get $point value]]] 0]
    }]
    dict set profile halves [lmap pair [dict get $entry halves] {profiles::unscaled time $pair}]
    dict set profile levels [lmap sides [dict get $entry levels] {profiles::unscaled time $sides}]
    dict set profile pieces [profiles::unscaled charge [dict get $entry pieces]]
    dict set profile averages [profiles::unscaled current [dict get $entry averages]]
    foreach {key kind} {leakage current start time stop time main current band current
        ppeak power pav power charge charge integral charge} {
        dict set profile $key [lindex [profiles::unscaled $kind [list [dict get $entry $key]]] 0]
    }
    return $profile
}

# GRID FIGURES

# Point count of every grid point of a rail
proc profiles::point_counts {event rail} {
    set counts {}
    dict for {key rails} [dict get $event grid] {
        lappend counts [llength [dict get $rails $rail points]]
    }
    return $counts
}

# Grid cells whose corners differ in point count or in the sign of the main
# peak, by their lower index. A hidden event's grid is one load wide, so its
# cells are the intervals between slews.
proc profiles::mixed_cells {event rail} {
    set slews [llength [dict get $event slews]]
    set loads [llength [dict get $event loads]]
    set grid [dict get $event grid]
    set mixed {}
    for {set i 0} {$i < $slews - 1} {incr i} {
        for {set j 0} {$j < max($loads - 1, 1)} {incr j} {
            set corners [list "$i $j" "[expr {$i + 1}] $j"]
            if {$loads > 1} {
                lappend corners "$i [expr {$j + 1}]" "[expr {$i + 1}] [expr {$j + 1}]"
            }
            set kinds [lsort -unique [lmap corner $corners {
                set profile [dict get $grid $corner $rail]
                list [llength [dict get $profile points]] [expr {[dict get $profile main] > 0}]
            }]]
            if {[llength $kinds] > 1} {
                lappend mixed [list $i $j]
            }
        }
    }
    return $mixed
}
