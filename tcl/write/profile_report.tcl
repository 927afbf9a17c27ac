package require Tcl 8.6
namespace eval profile_report {}

# Worst of a figure over rails, {value where}, the first of equal ones
proc profile_report::worst {entries name scale} {
    set value ""
    set where ""
    foreach {place summary} $entries {
        lassign [dict get $summary worst $name] figure index
        if {$figure eq ""} continue
        if {$value eq "" || $figure > $value} {
            set value $figure
            set where "$place at grid point $index"
        }
    }
    if {$value eq ""} {
        return [list "" ""]
    }
    return [list [format %.3g [expr {$value * $scale}]] $where]
}

# Rails of one cell, grouped by rail
proc profile_report::by_rail {held rail} {
    set entries {}
    dict for {name rails} [dict get $held events] {
        if {[dict exists $rails $rail]} {
            lappend entries $name [dict get $rails $rail]
        }
    }
    return $entries
}

proc profile_report::cell_rows {held} {
    set rows {}
    foreach rail {VPWR VGND} {
        set entries [profile_report::by_rail $held $rail]
        set grid 0
        set mixed 0
        set holding 0
        set own 0
        set shapes {}
        set least ""
        set most ""
        foreach {name summary} $entries {
            incr grid [dict get $summary grid]
            incr mixed [dict get $summary mixed]
            incr holding [dict get $summary pass]
            incr own [dict get $summary own]
            lappend shapes [dict get $summary shapes]
            if {$least eq "" || [dict get $summary least] < $least} { set least [dict get $summary least] }
            if {$most eq "" || [dict get $summary most] > $most} { set most [dict get $summary most] }
        }
        lassign [profile_report::worst $entries piece_pct 1] piece_pct
        lassign [profile_report::worst $entries piece_fc 1] piece_fc
        lassign [profile_report::worst $entries peak_error 100] peak
        lassign [profile_report::worst $entries peak_time_error 1e12] peak_time
        lassign [profile_report::worst $entries integral_pct 1] integral_pct
        lassign [profile_report::worst $entries integral_fc 1] integral_fc
        lassign [profile_report::worst $entries zero_error 1e12] zero
        lappend rows "| [dict get $held cell] | $rail | [expr {[llength $entries] / 2}] | $grid | $least to $most | $mixed | [tcl::mathfunc::min {*}$shapes] to [tcl::mathfunc::max {*}$shapes] | $own | $holding | $zero | $peak / $peak_time | $piece_pct / $piece_fc | $integral_pct / $integral_fc |"
    }
    return $rows
}

# Event rails with mixed grid cells
proc profile_report::mixed_rows {helds} {
    set rows {}
    foreach held $helds {
        dict for {name rails} [dict get $held events] {
            dict for {rail summary} $rails {
                if {[dict get $summary mixed] == 0} continue
                lappend rows "| $name | $rail | [dict get $summary mixed] | [dict get $summary least] to [dict get $summary most] |"
            }
        }
    }
    return $rows
}

# Rails left out, as table rows from a proc that gives their pending rows
proc profile_report::miss_rows {helds rows_proc prefix} {
    set rows {}
    foreach held $helds {
        foreach row [$rows_proc $held] {
            lassign $row key reason
            lappend rows "| [string range $key [string length $prefix] end] | $reason |"
        }
    }
    return $rows
}

# PLAYBACK

# Kind of a judged figure by its name
proc profile_report::figure_kind {name} {
    if {[string match "*peak time*" $name] || [string match "*zero time*" $name]} {
        return time
    }
    if {[string match "*charge*" $name]} {
        return charge
    }
    return peak
}

# Worst figure of each kind over the played points of some rails, each
# {ratio text}, and the count of points
proc profile_report::played_worst {summaries} {
    set worst [dict create peak {} charge {} time {}]
    set points 0
    foreach summary $summaries {
        foreach point [dict get $summary points] {
            incr points
            if {[dict exists $point error]} continue
            set place [format "%.4g ps, %.4g fF" [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]]
            foreach figure [dict get $point judgment figures] {
                set kind [profile_report::figure_kind [dict get $figure name]]
                set ratio [dict get $figure ratio]
                if {[dict get $worst $kind] eq "" || $ratio > [lindex [dict get $worst $kind] 0]} {
                    dict set worst $kind [list $ratio "[dict get $summary rail] [playback::figure_text $figure] at $place"]
                }
            }
        }
    }
    return [list $worst $points]
}

# One row per cell and group, worst first by the largest ratio. A group is
# an event class (arc, hidden) or a rail (VPWR, VGND).
proc profile_report::playback_rows {helds by} {
    set rows {}
    foreach held $helds {
        set groups [expr {$by eq "class" ? {arc "output arcs" hidden "hidden events"} : {VPWR VPWR VGND VGND}}]
        foreach {kind label} $groups {
            set summaries {}
            set missed 0
            dict for {name rails} [dict get $held events] {
                dict for {rail summary} $rails {
                    set group [expr {$by eq "class" ? [dict get $summary kind] : $rail}]
                    if {![dict exists $summary playback] || $group ne $kind} continue
                    lappend summaries [dict merge [dict get $summary playback] [dict create rail $rail]]
                    incr missed [expr {![dict get $summary playback pass]}]
                }
            }
            if {[llength $summaries] == 0} continue
            lassign [profile_report::played_worst $summaries] worst points
            set largest [tcl::mathfunc::max {*}[lmap kind_name {peak charge time} {
                expr {[dict get $worst $kind_name] eq "" ? 0 : [lindex [dict get $worst $kind_name] 0]}
            }]]
            set cells [lmap kind_name {peak charge time} {
                expr {[dict get $worst $kind_name] eq "" ? "none" : [format "%.2f, %s" {*}[dict get $worst $kind_name]]}
            }]
            lappend rows [list $largest "| [dict get $held cell] | $label | [llength $summaries] | $points | $missed | [join $cells { | }] |"]
        }
    }
    return [lmap row [lsort -real -decreasing -index 0 $rows] {lindex $row 1}]
}

# ngspice CPU of the unseen profile points, from the characterisations
proc profile_report::unseen_cpu {root corner helds} {
    set parts {}
    set total 0.0
    foreach held $helds {
        set cell [dict get $held cell]
        set description [files::read [file join $root build char $corner $cell.tcl]]
        if {![dict exists $description cpu profile-unseen]} {
            error "the characterisation of $cell records no CPU of its unseen profile points"
        }
        set seconds [dict get $description cpu profile-unseen]
        set total [expr {$total + $seconds}]
        lappend parts [format "%s %.1f s" $cell $seconds]
    }
    return [format "The transistor runs at the unseen points, with their coarse runs for the step rule, took %.1f s of ngspice CPU (%s)." $total [join $parts {, }]]
}

proc profile_report::playback_section {root corner helds} {
    set lines [list "" "## Playback at unseen points" ""]
    lappend lines "Each event edge is run at transistor level at unseen points drawn log-uniformly off its grid lines from a seed of its cell's own, 6 an output-arc edge and 2 a hidden-event edge, and one more inside a mixed grid cell of each rail where none falls in one. Every rail that the library holds is rebuilt there from the library file, written as a PWL current source into decks/playback.sp and run in ngspice. ngspice's meas of the largest positive and negative current and of the charge over the whole window is compared with the transistor run, whose peaks are its sample extremes and whose charge is ngspice's integral less the leakage. Zero-point and peak times and the charge between consecutive zero points are compared lobe by lobe, paired in time order from the input's 50 % crossing, with a lobe below 10 % of the main peak on either side compared as one of zero charge. Bounds are 5 % or 20 uA on peaks, 5 % or 1 fC on charges and 5 % or 2 ps on times."
    lappend lines "" "Each worst figure is given as its ratio to its bound (1 is the bound), then in words. A rail that misses at any point is left out of the library and stands in signoff/pending."
    lappend lines "" "| Cell | Event class | Rails played | Points | Rails missing | Worst peak | Worst charge | Worst time |" \
        "| --- | --- | ---: | ---: | ---: | --- | --- | --- |" {*}[profile_report::playback_rows $helds class]
    lappend lines "" "The same figures by cell and rail." "" \
        "| Cell | Rail | Rails played | Points | Rails missing | Worst peak | Worst charge | Worst time |" \
        "| --- | --- | ---: | ---: | ---: | --- | --- | --- |" {*}[profile_report::playback_rows $helds rail]
    set misses [profile_report::miss_rows $helds playback::rows isupply:profiles:]
    lappend lines "" "### Rails left out by the playback" ""
    if {[llength $misses] == 0} {
        lappend lines "Every played rail meets its bounds at every unseen point."
    } else {
        lappend lines "| Event and rail | Why |" "| --- | --- |" {*}$misses
    }
    set cpu 0.0
    foreach held $helds {
        set cpu [expr {$cpu + [dict get $held playback_cpu]}]
    }
    lappend lines "" [format "The playback jobs took %.1f s of ngspice CPU in all, as recorded when each ran." $cpu]
    lappend lines "" [profile_report::unseen_cpu $root $corner $helds]
    return $lines
}

proc profile_report::report {root corner helds} {
    set lines [list "# Current profiles at $corner" ""]
    lappend lines "Generated by make profiles (bin/isupply profile-report $corner) from the profile libraries in build/profiles/$corner/. Do not edit."
    set commits [lsort -unique [lmap cell [lmap held $helds {dict get $held cell}] {
        dict get [profiles::read_library [profiles::library_path $root $corner $cell]] provenance commit
    }]]
    lappend lines "" "Run: commit [join $commits {, }], [kit::ngspice_version], deck hashes in each library's provenance."
    lappend lines "" "Each event edge of each cell has a VPWR and a VGND profile at every point of its grid, refined points included, with time zero at the input's 50 % crossing and the leakage before the event taken off. Its points are taken with a band of 1 % of the main peak: zero points, significant peaks above 10 % of the main peak separated by a valley of at least 10 %, the half point after the last peak and the end point. The pieces run from the window's start to the first point, between consecutive points and from the end point to the window's end, so that they add up to the rail charge over the window."
    lappend lines "" "The invariant rebuilds every grid point from a reference shape of another grid point and asks that the stored zero points come back exactly, that both peaks and their times measured on the rebuilt waveform equal the stored ones, that every piece charge is kept within 0.5 % or 0.01 fC and that the pieces with the leakage agree with ngspice's meas integ within the same bound, and that the current changes sign outside the band only at the stored zero points. A rail that misses is left out of the library and stands in signoff/pending."
    lappend lines "" "## Libraries" ""
    lappend lines "Worst figures over the rebuilt grid points. Point counts are those of one grid point and shapes those of one event rail, least to most over the cell's events. Own lobes counts the grid points where a lobe that no other grid point has took the grid point's own shape. Each worst figure is taken on its own over the cell's rails and grid points, the left-out rails included, so a percentage and its charge may come from two places; a charge passes at the larger of 0.5 % and 0.01 fC."
    lappend lines "" "| Cell | Rail | Event edges | Grid points | Points | Mixed grid cells | Shapes | Own lobes | Holding the invariant | Zero points (ps) | Peak (% / ps) | Piece (% / fC) | Sum against meas integ (% / fC) |"
    lappend lines "| --- | --- | ---: | ---: | --- | ---: | --- | ---: | ---: | ---: | --- | --- | --- |"
    foreach held $helds {
        lappend lines {*}[profile_report::cell_rows $held]
    }
    set mixed [profile_report::mixed_rows $helds]
    lappend lines "" "## Mixed grid cells" ""
    if {[llength $mixed] == 0} {
        lappend lines "No grid cell has corners that differ in point count or in the sign of the main peak."
    } else {
        lappend lines "Grid cells whose corners differ in point count or in the sign of the main peak, by event and rail." "" \
            "| Event | Rail | Mixed grid cells | Points |" "| --- | --- | ---: | --- |" {*}$mixed
    }
    set misses [profile_report::miss_rows $helds profiles::rows isupply:invariant:]
    lappend lines "" "## Rails left out" ""
    if {[llength $misses] == 0} {
        lappend lines "Every event rail holds the invariant and is in its library."
    } else {
        lappend lines "| Event and rail | Why |" "| --- | --- |" {*}$misses
    }
    lappend lines {*}[profile_report::playback_section $root $corner $helds]
    lappend lines "" "## Plots" "" "make profiles draws every event that its library holds at its first unseen point into build/reports/profiles/$corner/, the transistor run as its stored shape samples and the rebuilt profile, both rails, above the DFT magnitude of each on a 1 ps grid. Two of them, sky130_fd_sc_hd__clkinv_8.A.none.rise.png and sky130_fd_sc_hd__nand4_1.A.B0C1D1.fall.png, are copied by make reports/profiles_$corner.md into reports/profiles/ as samples of this run."
    return [join $lines \n]
}
