package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/logic characterise/measure profiles/extract profiles/library} {
    source [file join $project tcl $part.tcl]
}

# A rail profile from a piecewise-linear current in ps and uA, as the
# reduction makes it, with ngspice's integral taken as the trapezoid's
proc library_rail {pairs} {
    set times {}
    set currents {}
    foreach {time current} [concat {-50 0 -30 0} $pairs] {
        lappend times [expr {$time * 1e-12}]
        lappend currents [expr {$current * 1e-6}]
    }
    set profile [profiles::expanded [profiles::extract_rail $times $currents 1.8 20e-12]]
    dict set profile integral [measure::trapezoid $times $currents]
    return $profile
}

# An event on a 2 by 2 grid whose VGND corner 1 1 has a second lobe and
# whose VPWR corner 0 1 has its main peak negative
proc library_event {} {
    set one [library_rail {0 0 10 100 30 0 100 0}]
    set two [library_rail {0 0 12 120 34 0 100 0}]
    set lobes [library_rail {0 0 14 140 38 0 48 -20 58 0 100 0}]
    set negative [library_rail {0 0 10 -100 30 0 100 0}]
    set grid [dict create "0 0" [dict create VPWR $one VGND $one] "0 1" [dict create VPWR $negative VGND $two] \
        "1 0" [dict create VPWR $two VGND $two] "1 1" [dict create VPWR $two VGND $lobes]]
    return [dict create cell cell_x pin A side none kind arc edge rise output_edge fall \
        slews {10e-12 100e-12} loads {0.5e-15 5e-15} grid $grid]
}

proc library_shapes {event} {
    set shapes {}
    foreach rail {VPWR VGND} {
        set profile [dict get $event grid "0 0" $rail]
        lassign [dict get $profile shape] times currents
        dict set shapes [profiles::event_name $event] $rail [list [list 0 0 [dict get $profile signature] $times $currents]]
    }
    return $shapes
}

set library_folder [file normalize [exec mktemp -d /tmp/isupply-library.XXXXXX]]

proc library_written {name text} {
    return [files::write [file join $::library_folder $name.json] $text]
}

proc library_text {} {
    set event [library_event]
    return [profiles::library_json cell_x tt [list $event] [library_shapes $event] {commit abc ngspice ngspice-45 deck_hash 0123}]
}

# ROUND TRIP

test library-json-1 {read back in SI within the seven digits written} -body {
    set event [library_event]
    set back [lindex [dict get [profiles::read_library [library_written round [library_text]]] events] 0]
    set differ {}
    foreach key {"0 0" "0 1" "1 0" "1 1"} {
        foreach rail {VPWR VGND} {
            set ours [dict get $event grid $key $rail]
            set theirs [dict get $back grid $key $rail]
            foreach field {pieces averages} {
                foreach a [dict get $ours $field] b [dict get $theirs $field] {
                    if {abs($a - $b) > 1e-6 * abs($a) + 1e-30} {
                        lappend differ "$key $rail $field $a $b"
                    }
                }
            }
            foreach a [dict get $ours points] b [dict get $theirs points] {
                if {[dict get $a kind] ne [dict get $b kind] || abs([dict get $a time] - [dict get $b time]) > 1e-6 * abs([dict get $a time]) + 1e-21} {
                    lappend differ "$key $rail point $a $b"
                }
            }
            if {[dict get $ours signature] ne [dict get $theirs signature]} {
                lappend differ "$key $rail signature"
            }
        }
    }
    set differ
} -result {}

test library-json-2 {units and provenance declared} -body {
    set library [json::json2dict [library_text]]
    list [dict get $library units] [dict get $library provenance]
} -result {{time ps current uA charge fC power uW load fF} {commit abc ngspice ngspice-45 deck_hash 0123}}

test library-json-3 {a shape read back with its times} -body {
    set library [profiles::read_library [library_written shape [library_text]]]
    lassign [lindex [dict get $library shapes cell_x/A/none/rise VGND] 0] slew_index load_index signature times currents
    list [llength $times] [llength $currents] $signature
} -result {256 256 {Z+ P+ H+ E}}

# INPUTS THAT MUST FAIL

test library-read-1 {current declared in mA fails} -body {
    profiles::read_library [library_written milli [string map {{"current":"uA"} {"current":"mA"}} [library_text]]]
} -returnCodes error -match glob -result {profile library */milli.json declares mA for current, not uA}

test library-read-2 {garbled JSON fails} -body {
    profiles::read_library [library_written garbled [string range [library_text] 0 200]]
} -returnCodes error -match glob -result {profile library */garbled.json is not JSON: *}

test library-read-3 {a library without events fails} -body {
    profiles::read_library [library_written eventless {{"cell":"x","corner":"tt","units":{},"provenance":{}}}]
} -returnCodes error -match glob -result {profile library */eventless.json lacks events}

test library-read-4 {a number that is not one fails} -body {
    set text [library_text]
    regsub {"pieces":\[[^,]*,} $text {"pieces":["x",} text
    profiles::read_library [library_written word $text]
} -returnCodes error -result {not a number: 'x'}

test library-read-5 {a missing library fails} -body {
    profiles::read_library [file join $library_folder absent.json]
} -returnCodes error -match glob -result {file missing: */absent.json}

# GRID FIGURES

test library-mixed-1 {a corner with a second lobe makes its cell mixed} -body {
    profiles::mixed_cells [library_event] VGND
} -result {{0 0}}

test library-mixed-2 {a corner whose main peak has the other sign makes its cell mixed} -body {
    profiles::mixed_cells [library_event] VPWR
} -result {{0 0}}

test library-mixed-3 {equal corners make no mixed cell} -body {
    set event [library_event]
    dict set event grid "1 1" VGND [dict get $event grid "1 0" VGND]
    profiles::mixed_cells $event VGND
} -result {}

test library-mixed-4 {a hidden event's grid is one load wide} -body {
    set rail [library_rail {0 0 10 100 30 0 100 0}]
    set lobes [library_rail {0 0 14 140 38 0 48 -20 58 0 100 0}]
    set event [dict create slews {10e-12 20e-12 40e-12} loads {0.5e-15} \
        grid [dict create "0 0" [dict create VGND $rail] "1 0" [dict create VGND $rail] "2 0" [dict create VGND $lobes]]]
    list [profiles::mixed_cells $event VGND] [lsort -integer -unique [profiles::point_counts $event VGND]]
} -result {{{1 0}} {4 6}}

# EVENTS OF A CHARACTERISATION

test library-events-1 {a point reduced before profiles existed fails with its place} -body {
    set point [dict create output_edge fall integral_vpwr 0 integral_vgnd 0]
    set table [dict create rise [dict create 1e-11 [dict create 5e-16 $point]] fall [dict create 1e-11 [dict create 5e-16 $point]]]
    set description [dict create name cell_x index {A {1e-11 5e-16}} \
        events [list [dict create kind arc pin A side {} table $table]]]
    profiles::events $description
} -returnCodes error -result {cell_x A rise at 1e-11 s, 5e-16 F: no VPWR profile (reduced by older code)}

cleanupTests
file delete -force $library_folder
