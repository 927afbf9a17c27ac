package require Tcl 8.6
namespace eval pending {}

# Rows our build decides. An equivalent-inverter arc's key has a cell, a
# pin and a side state, so that isupply:equinv:reduction and the other rows
# of the step's plan are not taken for one.
set pending::equinv_arc {^isupply:equinv:([^/:]+)/[^/]+/[^/]+$}
set pending::decided "^isupply:(step:|refine:|fit:|equinv:reference/|invariant:|profiles:\[^/\]+/)|$pending::equinv_arc"

# Share of the build's number that a standing row may be off by
set pending::tolerance_pct 0.5

# Key and reason a row
proc pending::rows {text} {
    set rows [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) {2,}(\S.*)$} $line -> key reason]} {
            error "pending line $number has no key and reason: $line"
        }
        # A row is found by its key, so a second row of one key would go unread
        if {[dict exists $lines $key]} {
            error "pending line $number repeats the key of line [dict get $lines $key]: $key"
        }
        dict set lines $key $number
        dict set rows $key $reason
    }
    return $rows
}

# Rows against standing items. Predictions are the cells' predicted files
# of the equivalent-inverter step, and helds the invariant files of the
# profile libraries.
proc pending::problems {pending descriptions {fits {}} {target_pct 10} {floors {}} {tunes {}} {predictions {}} {helds {}}} {
    set rows [pending::rows $pending]
    set standing [dict create]
    set cells {}
    foreach description $descriptions {
        lappend cells [dict get $description name]
        foreach row [pending::standing $description] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set sizes {}
    foreach fit $fits {
        lappend sizes [pending::fit_key $fit]
        foreach row [pending::fit_rows $fit $target_pct] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set flavours {}
    foreach tune $tunes {
        lappend flavours [pending::reference_key $tune]
        foreach row [pending::reference_rows $tune] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set predicted {}
    foreach entry $predictions {
        set summary [prediction::summary $entry]
        lappend predicted [dict get $summary name]
        foreach row [prediction::rows $summary] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set profiled {}
    foreach held $helds {
        lappend profiled [dict get $held cell]
        foreach row [concat [profiles::rows $held] [playback::rows $held]] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set problems {}
    # Rows agreeing with the build
    dict for {key reason} $standing {
        if {![dict exists $rows $key]} {
            lappend problems "missing row: $key  $reason"
        } elseif {[catch {pending::disagreement $key [dict get $rows $key] $reason $floors} why]} {
            lappend problems "row cannot be compared ($why): $key  $reason"
        } elseif {$why ne ""} {
            lappend problems "row differs from the build ($why): $key  $reason"
        }
    }
    # Decided rows still standing
    dict for {key reason} $rows {
        if {![regexp $pending::decided $key] || [dict exists $standing $key]} continue
        foreach cell $cells {
            if {[regexp "^isupply:(step|refine):[string map {. \\.} $cell](/|\$)" $key]} {
                lappend problems "row no longer stands: $key"
                break
            }
        }
        if {[regexp {^isupply:(invariant|profiles):([^/]+)/} $key -> kind cell] && $cell in $profiled} {
            lappend problems "row no longer stands: $key"
            continue
        }
        if {([string match isupply:fit:* $key] && $key in $sizes) || $key in $flavours
            || ([regexp $pending::equinv_arc $key -> cell] && $cell in $predicted)} {
            lappend problems "row no longer stands: $key"
        }
    }
    return $problems
}

# AGREEMENT OF A ROW

# Pieces of text between the numbers of a reason, and the numbers. A number
# stands alone after a space or an opening bracket and before a space, a
# closing bracket or a comma, so that names such as nfet_01v8 and B1C1D1
# stay words. A number too large for a double stays a word.
proc pending::numbers {reason} {
    set pieces {}
    set numbers {}
    set from 0
    set pattern {(^|[\s(])([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?=[\s),]|$)}
    foreach {whole lead number} [regexp -all -inline -indices $pattern $reason] {
        lassign $number first last
        set text [string range $reason $first $last]
        if {[scan $text %g value] != 1 || abs($value) == Inf} continue
        lappend pieces [string range $reason $from [expr {$first - 1}]]
        lappend numbers [list $text $value]
        set from [expr {$last + 1}]
    }
    lappend pieces [string range $reason $from end]
    return [list $pieces $numbers]
}

# Why a standing row disagrees with the build's row, or nothing when the
# words agree and each number is within its tolerance of the build's
proc pending::disagreement {key row built floors} {
    lassign [pending::numbers [string trim $row]] row_pieces row_numbers
    lassign [pending::numbers $built] built_pieces built_numbers
    if {$row_pieces ne $built_pieces} {
        return "the words differ"
    }
    set tolerances [pending::tolerances $key $built_pieces [lmap number $built_numbers {lindex $number 1}] $floors]
    foreach written $row_numbers number $built_numbers tolerance $tolerances {
        if {abs([lindex $written 1] - [lindex $number 1]) <= $tolerance} continue
        if {$tolerance == 0} {
            return "[lindex $written 0] in the row against [lindex $number 0] in the build, which must be equal"
        }
        return "[lindex $written 0] in the row against [lindex $number 0] in the build, more than [format %.3g $tolerance] apart"
    }
    return ""
}

# Tolerance of each number of a build row. A step row's change is within
# the share or its figure's floor, and the percentage beside it, being that
# change over the figure, within the same part of itself. A refinement row's
# percent and picoseconds are within the share, and its count of centres
# and the slew and load of its worst centre are equal, as the corner's grid
# fixes them. A profile refinement row is as pending::profile_tolerances
# gives it. Each number of a fit row is within the share. The rows of the
# reference inverters and of the equivalent-inverter arcs are as
# pending::worst_tolerances gives them. Numbers in a key are part of the
# key and match exactly.
proc pending::tolerances {key pieces numbers floors} {
    set share [expr {$pending::tolerance_pct / 100.0}]
    set form [join $pieces #]
    if {[string match isupply:step:* $key]} {
        if {[llength $numbers] == 0} {
            return {}
        }
        if {![regexp {^the floor step is not proved \((\w+) moves # \(# %\) when halved\); the point runs at the floor$} $form -> figure]} {
            error "no tolerance for the numbers of this step row"
        }
        if {![dict exists $floors $figure]} {
            error "no step floor for $figure"
        }
        lassign $numbers change percent
        set allowed [expr {max($share * abs($change), [dict get $floors $figure])}]
        if {$change == 0} {
            return [list $allowed [expr {$share * abs($percent)}]]
        }
        return [list $allowed [expr {abs($percent) * $allowed / abs($change)}]]
    }
    if {[regexp {^isupply:refine:[^/]+/[^/]+/[^/]+/profiles$} $key]} {
        return [pending::profile_tolerances $form $numbers $share]
    }
    if {[string match isupply:refine:* $key]} {
        if {![regexp {^# interval centres .* worst # % \(# ps\) in .* at # ps, # fF$} $form]} {
            error "no tolerance for the numbers of this refinement row"
        }
        lassign $numbers count percent error
        return [list 0 [expr {$share * abs($percent)}] [expr {$share * abs($error)}] 0 0]
    }
    if {[string match isupply:fit:* $key]} {
        return [lmap number $numbers {expr {$share * abs($number)}}]
    }
    if {[string match isupply:equinv:reference/* $key]} {
        return [pending::worst_tolerances $form $pending::reference_lead $numbers $share]
    }
    if {[regexp $pending::equinv_arc $key]} {
        # The reduction's words name devices and count outputs from the netlist
        if {[string match {no rule of the reduction covers the arc, *} $form]} {
            return [lrepeat [llength $numbers] 0]
        }
        return [pending::worst_tolerances $form $pending::arc_lead $numbers $share]
    }
    if {[string match isupply:invariant:* $key]} {
        return [pending::invariant_tolerances $form $numbers $share]
    }
    if {[regexp {^isupply:profiles:[^/]+/} $key]} {
        return [pending::playback_tolerances $form $numbers $share]
    }
    error "no tolerance for the numbers of a row of this kind"
}

# A profile refinement row: its counts and the number of its worst figure
# are equal, and so are the slew and load of that figure's centre. Its
# percent and size are within the share.
proc pending::profile_tolerances {form numbers share} {
    if {$form eq $pending::profile_lead} {
        return {0 0}
    }
    set worst {^, worst # % \(# (uA|ps|fC)\) in (rise|fall) (VPWR|VGND) (zero|peak|piece) # (time|value|charge) at # ps, # fF$}
    if {[string first $pending::profile_lead $form] != 0
        || ![regexp $worst [string range $form [string length $pending::profile_lead] end]]} {
        error "no tolerance for the numbers of this refinement row"
    }
    lassign [lrange $numbers 2 3] percent size
    return [list 0 0 [expr {$share * abs($percent)}] [expr {$share * abs($size)}] 0 0 0]
}

# A profile rail's row: its counts of grid points and the slew and load of
# its first miss are equal, and each figure that breaks the invariant there
# is within the share, but a count of sign changes, which is equal. A
# rebuild that stopped is compared word for word.
set pending::invariant_lead "the reconstruction misses the invariant at # of # grid points, first at # ps, # fF: "
set pending::invariant_figures {
    {zero point # ps off} share
    {peak # % and # ps off} share
    {current of a sign with no lobe at # times the band} share
    {piece charge # % (# fC) off} share
    {sum of pieces # % (# fC) off meas integ} share
    {# sign changes outside the band} equal
}

proc pending::invariant_tolerances {form numbers share} {
    if {[string first $pending::invariant_lead $form] != 0} {
        error "no tolerance for the numbers of this row"
    }
    set rest [string range $form [string length $pending::invariant_lead] end]
    if {[string match "rebuild: *" $rest]} {
        return [lrepeat [llength $numbers] 0]
    }
    set tolerances {0 0 0 0}
    set place 4
    foreach figure [split [string map {", " \x00} $rest] \x00] {
        if {![dict exists $pending::invariant_figures $figure]} {
            error "no tolerance for the numbers of this row"
        }
        set kind [dict get $pending::invariant_figures $figure]
        foreach mark [regexp -all -inline # $figure] {
            set number [lindex $numbers $place]
            lappend tolerances [expr {$kind eq "equal" ? 0 : $share * abs($number)}]
            incr place
        }
    }
    return $tolerances
}

# A played-back rail's row: its counts of points, the numbers in its
# figure's name, its bound and the slew and load of its worst point are
# equal, and the figure's percent and size are within the share. A rebuild
# that stopped is compared word for word.
set pending::playback_lead "the played-back reconstruction misses at # of # unseen points, worst "

proc pending::playback_tolerances {form numbers share} {
    if {[string first $pending::playback_lead $form] != 0} {
        error "no tolerance for the numbers of this row"
    }
    set pieces [lrange [split $form #] 1 end]
    set tolerances {}
    foreach piece $pieces number $numbers {
        set kind [expr {[regexp {^ (%|uA against|ps against|fC against)} $piece] ? "share" : "equal"}]
        lappend tolerances [expr {$kind eq "share" ? $share * abs($number) : 0}]
    }
    return $tolerances
}

# Words before the worst points of a reference inverter's row and of an
# equivalent-inverter arc's row, a number standing as #
set pending::reference_lead "the integrator with the second-pass fits misses the bound of # % or # ps (# uA for a peak) at the unseen points of the reference inverter, worst "
set pending::arc_lead "the reduced chain with the second-pass fits misses the bound of # % or # ps at # of # points, worst "

# Tolerances of a row of worst points after its lead. The numbers of the
# lead, which are the bound and the counts of points, are equal. So are the
# slew and load of each worst point, as the corner's grid or the seeded draw
# of unseen points fixes them, and a row off by any amount names a point
# that was not run. Each worst point's percent and size are within the share.
proc pending::worst_tolerances {form lead numbers share} {
    if {[string first $lead $form] != 0} {
        error "no tolerance for the numbers of this row"
    }
    set tolerances [lrepeat [regexp -all # $lead] 0]
    set points [split [string map {", " \x00} [string range $form [string length $lead] end]] \x00]
    foreach point $points {
        if {![regexp {^(delay|transition|peak_vpwr|peak_vgnd) # % \(# (ps|uA)\) at input (rise|fall) # ps into # fF$} $point]} {
            error "no tolerance for the numbers of this row"
        }
    }
    foreach {percent size slew load} [lrange $numbers [llength $tolerances] end] {
        lappend tolerances [expr {$share * abs($percent)}] [expr {$share * abs($size)}] 0 0
    }
    return $tolerances
}

# STANDING ITEMS

# Standing rows of one cell
proc pending::standing {description} {
    set name [dict get $description name]
    set rows {}

    # Points whose floor step is not proved
    if {[dict exists $description unproved]} {
        dict for {place where} [dict get $description unproved] {
            lassign [split $place /] pin state edge slew load
            lappend rows [list "isupply:step:$name/$pin/$state/$edge/[format %.4g [expr {$slew * 1e12}]]ps/[format %.4g [expr {$load * 1e15}]]fF" \
                "the floor step is not proved ($where when halved); the point runs at the floor"]
        }
    }

    # Worst timing miss an arc
    set worst [dict create]
    set intervals [dict create]
    foreach miss [dict get $description misses] {
        if {[dict exists $miss rail]} continue
        set key "isupply:refine:$name/[dict get $miss pin]/[dict get $miss state]"
        dict set intervals $key [list [dict get $miss slew] [dict get $miss load]] 1
        set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
        if {![dict exists $worst $key] || $ratio > [dict get $worst $key error] / [dict get $worst $key bound]} {
            dict set worst $key $miss
        }
    }
    dict for {key miss} $worst {
        lappend rows [list $key "[dict size [dict get $intervals $key]] interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst [format %.3g [dict get $miss pct]] % ([format %.3g [expr {[dict get $miss error] * 1e12}]] ps) in [dict get $miss edge] [dict get $miss figure] at [format %.4g [expr {[dict get $miss slew] * 1e12}]] ps, [format %.4g [expr {[dict get $miss load] * 1e15}]] fF"]
    }
    lappend rows {*}[pending::profile_rows $name [dict get $description misses]]
    return $rows
}

# Unit and scale of each quantity of a profile figure
set pending::profile_units {peak {uA 1e6} time {ps 1e12} charge {fC 1e15}}

set pending::profile_lead "# interval centres off the bilinear estimate of the profile points by more than the refinement thresholds after the refinement limit, # of them with mixed corners or differing signatures"

# Profile misses an arc: its interval centres off, those of them without an
# estimate, and its worst figure. A mixed or structure miss carries its kind.
proc pending::profile_rows {name misses} {
    set intervals [dict create]
    set unlike [dict create]
    set worst [dict create]
    foreach miss $misses {
        if {![dict exists $miss rail]} continue
        set key "isupply:refine:$name/[dict get $miss pin]/[dict get $miss state]/profiles"
        set centre [list [dict get $miss slew] [dict get $miss load]]
        dict set intervals $key $centre 1
        if {[dict exists $miss kind]} {
            dict set unlike $key $centre 1
            continue
        }
        set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
        if {![dict exists $worst $key] || $ratio > [dict get $worst $key error] / [dict get $worst $key bound]} {
            dict set worst $key $miss
        }
    }
    set rows {}
    dict for {key centres} $intervals {
        set count [expr {[dict exists $unlike $key] ? [dict size [dict get $unlike $key]] : 0}]
        set reason [string map [list "# interval" "[dict size $centres] interval" "# of them" "$count of them"] $pending::profile_lead]
        if {[dict exists $worst $key]} {
            set miss [dict get $worst $key]
            lassign [dict get $pending::profile_units [dict get $miss quantity]] unit scale
            append reason ", worst [format %.3g [dict get $miss pct]] % ([format %.3g [expr {[dict get $miss error] * $scale}]] $unit) in [dict get $miss edge] [string toupper [dict get $miss rail]] [dict get $miss figure] at [format %.4g [expr {[dict get $miss slew] * 1e12}]] ps, [format %.4g [expr {[dict get $miss load] * 1e15}]] fF"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# FITS

proc pending::fit_key {fit} {
    return "isupply:fit:[dict get $fit device]/w[format %g [dict get $fit w]]/l[format %g [dict get $fit l]]"
}

# A first-pass fit whose saturation residual or whose current at full drive
# passes the target
proc pending::fit_rows {fit target_pct} {
    set saturation [dict get $fit residuals saturation]
    set error [dict get $fit full_drive error_pct]
    set misses {}
    if {[dict get $saturation rms] > $target_pct} {
        lappend misses "saturation residual [format %.3g [dict get $saturation rms]] % RMS, worst [format %.3g [dict get $saturation worst]] %"
    }
    if {abs($error) > $target_pct} {
        lappend misses "fitted current at Vgs = Vds = VDD [format %.4g [expr {[dict get $fit full_drive fitted] * 1e6}]] uA against [format %.4g [expr {[dict get $fit full_drive measured] * 1e6}]] uA in the sweep ([format %+.3g $error] %)"
    }
    if {[llength $misses] == 0} {
        return {}
    }
    return [list [list [pending::fit_key $fit] "[join $misses {, }], against the first-pass target of $target_pct %"]]
}

# SECOND PASS

proc pending::reference_key {tune} {
    return "isupply:equinv:reference/[regsub {^isupply_refinv_} [dict get $tune name] {}]"
}

# A flavour whose worst unseen error with the second-pass fits is past the
# bound, by the figures past it
proc pending::reference_rows {tune} {
    set misses {}
    foreach figure {delay transition peak_vpwr peak_vgnd} unit {ps ps uA uA} scale {1e12 1e12 1e6 1e6} {
        set worst [dict get $tune unseen second $figure]
        if {[dict get $worst worst_excess] <= 1} continue
        # The difference in size, so that its sign is the percentage's for
        # a negative peak too
        set size [expr {[dict get $worst worst_pct] / 100.0 * abs([dict get $worst reference]) * $scale}]
        lappend misses "$figure [format %+.3g [dict get $worst worst_pct]] % ([format %+.3g $size] $unit) at [string map {, {}} [dict get $worst point]]"
    }
    if {[llength $misses] == 0} {
        return {}
    }
    return [list [list [pending::reference_key $tune] "the integrator with the second-pass fits misses the bound of 5 % or 2 ps (20 uA for a peak) at the unseen points of the reference inverter, worst [join $misses {, }]"]]
}
