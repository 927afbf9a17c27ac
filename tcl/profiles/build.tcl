package require Tcl 8.6
namespace eval profiles {}

proc profiles::library_path {root corner cell} {
    return [file join $root build profiles $corner $cell.json]
}

proc profiles::held_path {root corner cell} {
    return [file join $root build profiles $corner $cell.invariant]
}

# Deck hash, ngspice and commit of a library. A copy of the project without
# its git folder, as a planted fault's copy may be, names no commit.
proc profiles::provenance {root description} {
    set decks [cache::text_digest [join [dict get $description deck_keys] \n]]
    if {[catch {exec git -C $root rev-parse HEAD 2>@1} commit] || ![regexp {^[0-9a-f]{40}$} $commit]} {
        set commit "none: $root is not a git checkout"
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return [dict create deck_hash $decks ngspice [kit::ngspice_version] commit $commit]
}

# INVARIANT OF A CELL

# Shapes and the invariant of every event and rail, then the playback of
# the library as written at the unseen points. A rail that misses either is
# left out of the library.
proc profiles::build_cell {root corner description} {
    set events [profiles::events $description]
    set shapes [dict create]
    set held [dict create]
    foreach event $events {
        set name [profiles::event_name $event]
        foreach rail {VPWR VGND} {
            lassign [profiles::more_shapes $event $rail [profiles::shapes $event $rail]] chosen invariant
            dict set shapes $name $rail $chosen
            dict set held $name $rail [profiles::summary $event $rail $invariant]
            dict set held $name $rail shapes [llength $chosen]
            dict set held $name $rail kind [dict get $event kind]
        }
    }
    set cell [dict get $description name]
    set name [dict get $corner name]
    set path [profiles::library_path $root $name $cell]
    set provenance [profiles::provenance $root $description]
    set kept [profiles::kept_rails $events $held]
    files::write $path [profiles::library_json $cell $name $events $shapes $provenance $kept]

    # Playback from the file, so that its declared units are read
    set played [playback::cell $root $corner [profiles::read_library $path] $description]
    dict for {event rails} [dict get $played outcome] {
        dict for {rail result} $rails {
            dict set held $event $rail playback [playback::summary $result]
            if {![dict get $result pass]} {
                dict set kept $event [lsearch -all -inline -not -exact [dict get $kept $event] $rail]
            }
        }
    }
    files::write $path [profiles::library_json $cell $name $events $shapes $provenance $kept]
    files::write [profiles::held_path $root $name $cell] [dict create cell $cell events $held \
        playback_cpu [dict get $played cpu]]\n
    return $held
}

# More shapes where a shape misses. Each round rebuilds every grid point
# and adds, for the first grid points in grid order that miss, the nearest
# grid point of each that gives no shape yet, since a grid point is never
# rebuilt from its own. The count of rounds and of shapes a round keeps the
# library a few shapes an event, not a store of every grid point's waveform.
set profiles::shape_rounds 4
set profiles::shapes_a_round 2

proc profiles::more_shapes {event rail shapes} {
    set invariant [profiles::invariant $event $rail $shapes]
    for {set round 0} {$round < $profiles::shape_rounds && ![dict get $invariant pass]} {incr round} {
        set given [lmap shape $shapes {lrange $shape 0 1}]
        set added {}
        dict for {index entry} [dict get $invariant points] {
            if {[dict get $entry pass] || [llength $added] >= $profiles::shapes_a_round} continue
            set nearest [profiles::nearest_free $event $index [concat $given $added]]
            if {$nearest ne "" && $nearest ni $added} {
                lappend added $nearest
            }
        }
        if {[llength $added] == 0} break
        foreach index $added {
            set profile [profiles::rail $event $index $rail]
            lappend shapes [list {*}$index [profiles::kinds [dict get $profile points]] \
                {*}[profiles::shape_samples $profile "$rail at grid point $index"]]
        }
        set invariant [profiles::invariant $event $rail $shapes]
    }
    return [list $shapes $invariant]
}

# Nearest grid point in log slew and log load that is not taken, the first
# of equal ones in grid order
proc profiles::nearest_free {event index taken} {
    lassign $index i j
    set slew [lindex [dict get $event slews] $i]
    set load [lindex [dict get $event loads] $j]
    set best ""
    set distance inf
    foreach other [profiles::grid_indexes $event] {
        if {$other eq $index || $other in $taken} continue
        set here [profiles::distance $event $other $slew $load]
        if {$here < $distance} {
            set distance $here
            set best $other
        }
    }
    return $best
}

proc profiles::kept_rails {events held} {
    set kept [dict create]
    foreach event $events {
        set name [profiles::event_name $event]
        dict set kept $name [lmap rail {VPWR VGND} {
            expr {[dict get $held $name $rail pass] ? $rail : [continue]}
        }]
    }
    return $kept
}

# Figures of one rail's invariant over its grid, with the grid's point
# counts and mixed cells
proc profiles::summary {event rail invariant} {
    set counts [profiles::point_counts $event $rail]
    set summary [dict create pass [dict get $invariant pass] \
        grid [llength $counts] least [tcl::mathfunc::min {*}$counts] most [tcl::mathfunc::max {*}$counts] \
        mixed [llength [profiles::mixed_cells $event $rail]] worst [dict get $invariant worst]]
    set failures {}
    set broken {}
    dict for {index entry} [dict get $invariant points] {
        if {![dict get $entry pass]} {
            lappend failures [list $index "[profiles::place $event $index]: [join [profiles::broken $entry] {, }]"]
            if {$broken eq ""} {
                set broken [profiles::broken $entry]
            }
        }
    }
    dict set summary failures $failures
    dict set summary broken $broken
    set own 0
    dict for {index entry} [dict get $invariant points] {
        if {[dict exists $entry notes] && [lsearch -glob [dict get $entry notes] "* from the grid point's own shape, *"] >= 0} {
            incr own
        }
    }
    dict set summary own $own
    return $summary
}

# Slew and load of a grid point in words
proc profiles::place {event index} {
    lassign $index i j
    return [format "%.4g ps, %.4g fF" [expr {[lindex [dict get $event slews] $i] * 1e12}] \
        [expr {[lindex [dict get $event loads] $j] * 1e15}]]
}

# THE CHECK

# Figures of one grid point that break the invariant, by name
proc profiles::broken {entry} {
    if {[dict exists $entry error]} {
        return [list "rebuild: [dict get $entry error]"]
    }
    set broken {}
    if {[dict get $entry zero_error] != 0} {
        lappend broken [format "zero point %.3g ps off" [expr {[dict get $entry zero_error] * 1e12}]]
    }
    if {[dict get $entry peak_error] > $profiles::equal_share || [dict get $entry peak_time_error] > 0} {
        lappend broken [format "peak %.3g %% and %.3g ps off" [expr {[dict get $entry peak_error] * 100}] \
            [expr {[dict get $entry peak_time_error] * 1e12}]]
    }
    if {[dict get $entry stray] > 1} {
        lappend broken [format "current of a sign with no lobe at %.3g times the band" [dict get $entry stray]]
    }
    if {[dict get $entry piece_pct] > 0.5 && [dict get $entry piece_fc] > 0.01} {
        lappend broken [format "piece charge %.3g %% (%.3g fC) off" [dict get $entry piece_pct] [dict get $entry piece_fc]]
    }
    if {[dict get $entry integral_pct] > 0.5 && [dict get $entry integral_fc] > 0.01} {
        lappend broken [format "sum of pieces %.3g %% (%.3g fC) off meas integ" [dict get $entry integral_pct] [dict get $entry integral_fc]]
    }
    if {[dict get $entry sign_changes] > 0} {
        lappend broken "[dict get $entry sign_changes] sign changes outside the band"
    }
    return $broken
}

# The invariant on every event and rail that a library holds, rebuilt from
# the library as read back from its file. Returns the lines of each rail
# that misses and the count of rails judged.
proc profiles::check_library {library} {
    set misses {}
    set judged 0
    foreach event [dict get $library events] {
        set name [profiles::event_name $event]
        dict for {rail shapes} [dict get $library shapes $name] {
            incr judged
            set invariant [profiles::invariant $event $rail $shapes]
            if {[dict get $invariant pass]} continue
            dict for {index entry} [dict get $invariant points] {
                if {[dict get $entry pass]} continue
                lappend misses "$name/$rail at grid point $index: [join [profiles::broken $entry] {, }]"
            }
        }
    }
    return [list $misses $judged]
}

# Rails left out of a cell's library, as pending rows
proc profiles::rows {held} {
    set rows {}
    dict for {name rails} [dict get $held events] {
        dict for {rail summary} $rails {
            if {[dict get $summary pass]} continue
            set failures [dict get $summary failures]
            lassign [lindex $failures 0] index failure
            lappend rows [list "isupply:invariant:$name/$rail" \
                "the reconstruction misses the invariant at [llength $failures] of [dict get $summary grid] grid points, first at $failure"]
        }
    }
    return $rows
}

# Rails that a library holds, by event name
proc profiles::held_rails {library} {
    set holds [dict create]
    foreach event [dict get $library events] {
        set name [profiles::event_name $event]
        dict set holds $name [dict keys [dict get $library shapes $name]]
    }
    return $holds
}

# The fault of one rail left out by a check, where it still stands in the
# library or the pending list does not give it as the build does, else
# nothing
proc profiles::listing {name rail check holds rows key reason figure} {
    if {[dict exists $holds $name] && $rail in [dict get $holds $name]} {
        return "$name/$rail missed the $check when built and is still in the library: $figure"
    }
    if {![dict exists $rows $key]} {
        return "$name/$rail misses the $check and is not in signoff/pending: $figure"
    }
    if {[catch {pending::disagreement $key [dict get $rows $key] $reason {}} why] || $why ne ""} {
        return "$name/$rail misses the $check and its row in signoff/pending differs ($why): $figure"
    }
    return ""
}

# Rails of a cell that miss the invariant and do not stand in the pending
# list as the build gives them, and rails that the library holds though
# they missed when it was built
proc profiles::unlisted {held rows library} {
    set problems {}
    set holds [profiles::held_rails $library]
    dict for {name rails} [dict get $held events] {
        dict for {rail summary} $rails {
            set played [expr {![dict exists $summary playback] || [dict get $summary playback pass]}]
            if {[dict get $summary pass] && $played && !([dict exists $holds $name] && $rail in [dict get $holds $name])} {
                lappend problems "$name/$rail held the invariant when built but is not in the library"
            }
        }
    }
    foreach row [profiles::rows $held] {
        lassign $row key reason
        regexp {^isupply:invariant:(.*)/(VPWR|VGND)$} $key -> name rail
        set broken [join [dict get $held events $name $rail broken] {, }]
        set problem [profiles::listing $name $rail invariant $holds $rows $key $reason $broken]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return $problems
}
