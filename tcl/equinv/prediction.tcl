package require Tcl 8.6
namespace eval prediction {
    variable flavours {hd lvt 5v0}
    variable figures {delay transition peak_vpwr peak_vgnd}

    # Figures that decide whether a point and an arc are within the bound
    variable deciding {delay transition}
    variable units {delay {ps 1e12} transition {ps 1e12} peak_vpwr {uA 1e6} peak_vgnd {uA 1e6}}

    # Histogram of the signed delay error in %, bins of 5 % from -50 % to
    # +50 % that hold their lower edge, one bin below and one from +50 % up
    variable bin_width 5
    variable bin_limit 50
}

# FILES

proc prediction::path {root corner_name cell} {
    return [file join $root build equinv $corner_name $cell.predicted]
}

# One cell's predicted file, checked, its errors naming the file
proc prediction::read_cell {path {cell ""}} {
    set predicted [files::read $path]
    if {[catch {prediction::check $predicted} why]} {
        error "$path: $why"
    }
    if {$cell ne "" && [dict get $predicted name] ne $cell} {
        error "$path: holds the predictions of [dict get $predicted name], not of $cell"
    }
    return $predicted
}

# CHECKS

proc prediction::number {what value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "$what '$value' is not a number"
    }
}

proc prediction::check {predicted} {
    variable flavours
    if {[catch {dict size $predicted}]} {
        error "the predictions are not a dict"
    }
    if {![dict exists $predicted name]} {
        error "the predictions lack name"
    }
    set name [dict get $predicted name]
    foreach key {flavour points_from seconds deck_hash ngspice pins arcs} {
        if {![dict exists $predicted $key]} {
            error "$name: the predictions lack $key"
        }
    }
    if {[dict get $predicted flavour] ni $flavours} {
        error "$name: flavour '[dict get $predicted flavour]' is not one of [join $flavours {, }]"
    }
    if {[dict get $predicted points_from] ni {table unseen}} {
        error "$name: points_from '[dict get $predicted points_from]' is neither table nor unseen"
    }
    prediction::number "$name: seconds" [dict get $predicted seconds]
    if {[dict get $predicted seconds] < 0} {
        error "$name: seconds '[dict get $predicted seconds]' is below 0"
    }
    set unreduced [prediction::unreduced $predicted]
    if {[catch {dict size [dict get $predicted pins]} count] || ($count == 0 && [llength $unreduced] == 0)} {
        error "$name: pins is not a dict of at least one pin"
    }
    dict for {pin entry} [dict get $predicted pins] {
        if {[catch {dict get $entry predicted} capacitance]} {
            error "$name: pin $pin lacks its predicted capacitance"
        }
        prediction::number "$name: pin $pin predicted capacitance" $capacitance
        if {$capacitance <= 0} {
            error "$name: pin $pin predicted capacitance '$capacitance' is not above 0"
        }
    }
    if {[catch {llength [dict get $predicted arcs]} count]} {
        error "$name: arcs is not a list"
    }
    if {$count == 0 && [llength $unreduced] == 0} {
        error "$name: no arcs"
    }
    set keys {}
    set index 0
    foreach arc [dict get $predicted arcs] {
        incr index
        set key [prediction::check_arc $name $index $arc]
        # Two arcs of one key would share one pending row
        if {$key in $keys} {
            error "$name: arc $index repeats $key"
        }
        lappend keys $key
    }
}

# One arc, returning its pin and state
proc prediction::check_arc {name index arc} {
    if {[catch {dict size $arc}]} {
        error "$name: arc $index is not a dict"
    }
    foreach key {pin side state points} {
        if {![dict exists $arc $key]} {
            error "$name: arc $index lacks $key"
        }
    }
    set where "$name [dict get $arc pin]/[dict get $arc state]"
    if {[catch {llength [dict get $arc points]} count]} {
        error "$where: points is not a list"
    }
    if {$count == 0} {
        error "$where: no points"
    }
    set number 0
    foreach point [dict get $arc points] {
        incr number
        prediction::check_point "$where point $number" $point
    }
    return [dict get $arc pin]/[dict get $arc state]
}

proc prediction::check_point {where point} {
    variable figures
    if {[catch {dict size $point}]} {
        error "$where is not a dict"
    }
    foreach key {edge output_edge slew load measured predicted} {
        if {![dict exists $point $key]} {
            error "$where lacks $key"
        }
    }
    foreach key {edge output_edge} {
        if {[dict get $point $key] ni {rise fall}} {
            error "$where: $key '[dict get $point $key]' is neither rise nor fall"
        }
    }
    foreach key {slew load} {
        prediction::number "$where $key" [dict get $point $key]
        if {[dict get $point $key] <= 0} {
            error "$where: $key '[dict get $point $key]' is not above 0"
        }
    }
    set where "$where ([prediction::point_name $point])"
    foreach side {measured predicted} {
        if {[catch {dict size [dict get $point $side]}]} {
            error "$where: $side is not a dict"
        }
        foreach figure $figures {
            if {![dict exists $point $side $figure]} {
                error "$where lacks $side $figure"
            }
            prediction::number "$where $side $figure" [dict get $point $side $figure]
        }
    }
}

proc prediction::point_name {point} {
    return [format {input %s %.4g ps into %.4g fF} [dict get $point edge] \
        [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]]
}

# ERRORS

# Predicted less measured, its percentage of the measured figure's size,
# and its size over the allowance of the bound, 1 being the bound itself.
# The allowance is tune::excess's, so that this step and the second pass
# judge against one bound. The excess ranks errors and decides nothing.
proc prediction::figure_error {figure predicted measured where} {
    if {$measured == 0} {
        error "$where: measured $figure is 0, which leaves no percentage"
    }
    set difference [expr {$predicted - $measured}]
    return [dict create figure $figure error $difference pct [expr {100.0 * $difference / abs($measured)}] \
        excess [expr {abs([tune::excess $figure $predicted $measured])}]]
}

# The first of the largest excesses
proc prediction::worst {entries} {
    if {[llength $entries] == 0} {
        error "no errors to pick the worst of"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry excess] > [dict get $worst excess]} {
            set worst $entry
        }
    }
    return $worst
}

# The worst of the entries past the bound, or of all when none is. Two
# excesses can be equal with one error at the bound and the other past it,
# and the one past must be named.
proc prediction::worst_decided {entries} {
    set past [lmap entry $entries {
        if {[dict get $entry within]} continue
        set entry
    }]
    return [prediction::worst [expr {[llength $past] > 0 ? $past : $entries}]]
}

# With an even count the mean of the two middle values
proc prediction::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Size of an error in its unit, as text with its sign
proc prediction::size {entry} {
    variable units
    lassign [dict get $units [dict get $entry figure]] unit scale
    return "[format %+.3g [expr {[dict get $entry error] * $scale}]] $unit"
}

# ARCS AND CELLS

# One arc's errors: for delay and transition the worst point and the median
# of the absolute percentages, for the rail peaks the worst point over both
# rails, the count of points whose delay or transition is past the bound,
# and the signed delay percentages of all its points
proc prediction::arc {cell arc} {
    variable figures
    variable deciding
    set where "$cell [dict get $arc pin]/[dict get $arc state]"
    set entries [dict create delay {} transition {} peak {}]
    set outside 0
    set delays {}
    foreach point [dict get $arc points] {
        set name [prediction::point_name $point]
        set past 0
        foreach figure $figures {
            set entry [prediction::figure_error $figure [dict get $point predicted $figure] \
                [dict get $point measured $figure] "$where, $name"]
            dict set entry point $name
            dict set entry within [tune::within $figure [dict get $point predicted $figure] \
                [dict get $point measured $figure]]
            dict lappend entries [expr {$figure in $deciding ? $figure : "peak"}] $entry
            if {$figure in $deciding && ![dict get $entry within]} {
                set past 1
            }
        }
        incr outside $past
        lappend delays [dict get [lindex [dict get $entries delay] end] pct]
    }
    set result [dict create pin [dict get $arc pin] side [dict get $arc side] state [dict get $arc state] \
        points [llength [dict get $arc points]] outside $outside delays $delays]
    foreach figure $deciding {
        dict set result $figure [dict create worst [prediction::worst_decided [dict get $entries $figure]] \
            median [prediction::median [lmap entry [dict get $entries $figure] {expr {abs([dict get $entry pct])}}]]]
    }
    dict set result peak [dict create worst [prediction::worst_decided [dict get $entries peak]]]
    set worst [prediction::worst_decided [lmap figure $deciding {dict get $result $figure worst}]]
    dict set result worst $worst
    dict set result misses [expr {![dict get $worst within]}]
    return $result
}

# One cell's predicted file with each arc's errors in place of its points
proc prediction::summary {predicted} {
    prediction::check $predicted
    set name [dict get $predicted name]
    set arcs [lmap arc [dict get $predicted arcs] {prediction::arc $name $arc}]
    return [dict merge [dict remove $predicted arcs] [dict create arcs $arcs]]
}

# HISTOGRAMS

# Bin of a signed error in %: below, above, or the lower edge of its bin
proc prediction::bin {pct} {
    variable bin_width
    variable bin_limit
    if {$pct < -$bin_limit} {
        return below
    }
    if {$pct >= $bin_limit} {
        return above
    }
    return [expr {int(floor($pct / $bin_width)) * $bin_width}]
}

# Counts by bin, every bin present and in order
proc prediction::histogram {pcts} {
    variable bin_width
    variable bin_limit
    set counts [dict create below 0]
    for {set edge -$bin_limit} {$edge < $bin_limit} {incr edge $bin_width} {
        dict set counts $edge 0
    }
    dict set counts above 0
    foreach pct $pcts {
        dict incr counts [prediction::bin $pct]
    }
    return $counts
}

proc prediction::bin_label {bin} {
    variable bin_width
    variable bin_limit
    switch -- $bin {
        below { return "below -$bin_limit" }
        above { return "+$bin_limit and above" }
    }
    return "[prediction::signed $bin] to [prediction::signed [expr {$bin + $bin_width}]]"
}

# A whole number with its sign, 0 without
proc prediction::signed {number} {
    if {$number > 0} {
        return +$number
    }
    return $number
}

# Each flavour's histogram of the signed delay errors of all its arcs'
# points, its counts and its share of arcs within the bound. Every flavour
# must have arcs, so that no histogram is left out unseen.
proc prediction::flavours {summaries} {
    variable flavours
    set result [dict create]
    foreach flavour $flavours {
        set delays {}
        set arcs 0
        set within 0
        set cells {}
        set hashes {}
        foreach summary $summaries {
            if {[dict get $summary flavour] ne $flavour} continue
            lappend cells [dict get $summary name]
            lappend hashes [dict get $summary deck_hash]
            foreach arc [dict get $summary arcs] {
                incr arcs
                incr within [expr {![dict get $arc misses]}]
                lappend delays {*}[dict get $arc delays]
            }
        }
        if {$arcs == 0} {
            error "no predictions of the $flavour flavour"
        }
        dict set result $flavour [dict create cells $cells deck_hashes [lsort -unique $hashes] \
            points [llength $delays] arcs $arcs within $within share_pct [expr {100.0 * $within / $arcs}] \
            histogram [prediction::histogram $delays]]
    }
    return $result
}

# PENDING ROWS

proc prediction::key {cell pin state} {
    return "isupply:equinv:$cell/$pin/$state"
}

# Every arc's key of a summary
proc prediction::keys {summary} {
    return [concat [lmap arc [dict get $summary arcs] {
        prediction::key [dict get $summary name] [dict get $arc pin] [dict get $arc state]
    }] [lmap entry [prediction::unreduced $summary] {
        prediction::key [dict get $summary name] [dict get $entry pin] [dict get $entry state]
    }]]
}

# Arcs that no rule of the reduction covers, each with pin, state and the
# reduction's message. Files written before the list existed hold none.
proc prediction::unreduced {predicted} {
    if {![dict exists $predicted unreduced]} {
        return {}
    }
    set name [dict get $predicted name]
    set entries [dict get $predicted unreduced]
    if {[catch {llength $entries}]} {
        error "$name: unreduced is not a list"
    }
    foreach entry $entries {
        foreach key {pin state message} {
            if {[catch {dict exists $entry $key} exists] || !$exists} {
                error "$name: an unreduced arc lacks $key"
            }
        }
    }
    return $entries
}

# A row for each arc past the bound, by the figures past it, delay first
proc prediction::rows {summary} {
    variable deciding
    set rows {}
    foreach arc [dict get $summary arcs] {
        if {![dict get $arc misses]} continue
        set misses {}
        foreach figure $deciding {
            set worst [dict get $arc $figure worst]
            if {[dict get $worst within]} continue
            lappend misses "$figure [format %+.3g [dict get $worst pct]] % ([prediction::size $worst]) at [dict get $worst point]"
        }
        lappend rows [list [prediction::key [dict get $summary name] [dict get $arc pin] [dict get $arc state]] \
            "the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at [dict get $arc outside] of [dict get $arc points] points, worst [join $misses {, }]"]
    }
    foreach entry [prediction::unreduced $summary] {
        lappend rows [list [prediction::key [dict get $summary name] [dict get $entry pin] [dict get $entry state]] \
            "no rule of the reduction covers the arc, which has no prediction: [dict get $entry message]"]
    }
    return $rows
}

# REPORT

# The report of the step at one corner, from the cells' predicted files,
# their characterisations and the kit's Liberty header
proc prediction::report {corner_name predictions descriptions header png} {
    set summaries [lmap predicted $predictions {prediction::summary $predicted}]
    if {[llength $summaries] == 0} {
        error "no predictions at $corner_name"
    }
    prediction::judged $summaries
    set lines [list "# Equivalent inverters at $corner_name" ""]
    lappend lines "Generated by `make reports/equinv_$corner_name.md` (bin/isupply equinv-report $corner_name) from the predictions in build/equinv/$corner_name/. Do not edit."
    lappend lines "" "Each arc of each cell is reduced to a chain of equivalent inverters by the rules of architecture Part 3 and integrated by tcl/equinv/inverter.tcl with the second-pass fits. The hd cells are judged at every point of their characterised tables, which no fit saw. The chains are judged at their own unseen points, drawn from a fixed seed, because their table points are the reference inverters' training points."
    lappend lines "" "An error is the prediction less the transistor run, in % of the run's figure. A point is within the bound when its delay and its transition are each within 5 % or 2 ps, and an arc when all its points are. The rail peaks are judged against 5 % or 20 uA and shown, but decide no arc. The worst error of a figure is the one furthest past its bound, and the median is that of the absolute percentages. Each arc outside the bound stands in signoff/pending with its worst delay and transition."
    lappend lines "" "Each cell's run is named by the first 16 characters of its deck hash." "" "| Cell | Flavour | Points judged | Deck hash | ngspice |" "| --- | --- | --- | --- | --- |"
    foreach summary $summaries {
        set count [tcl::mathop::+ 0 {*}[lmap arc [dict get $summary arcs] {dict get $arc points}]]
        lappend lines "| [dict get $summary name] | [dict get $summary flavour] | [dict get $summary points_from] ($count) | [prediction::short_hash [dict get $summary deck_hash]] | [dict get $summary ngspice] |"
    }
    lappend lines {*}[prediction::arc_lines $summaries]
    set unreduced {}
    foreach summary $summaries {
        foreach entry [prediction::unreduced $summary] {
            lappend unreduced "| [dict get $summary name] | [dict get $entry pin] | [dict get $entry state] | [dict get $entry message] |"
        }
    }
    if {[llength $unreduced] > 0} {
        lappend lines "" "Arcs that no rule of the reduction covers have no prediction and stand in signoff/pending:" ""
        lappend lines "| Cell | Pin | Side state | Reduction |" "| --- | --- | --- | --- |" {*}$unreduced
    }
    lappend lines {*}[prediction::capacitance_lines $predictions $descriptions $header]
    lappend lines {*}[prediction::histogram_lines [prediction::flavours $summaries]]
    set total 0.0
    set parts {}
    foreach summary $summaries {
        set total [expr {$total + [dict get $summary seconds]}]
        lappend parts "[format %.3g [dict get $summary seconds]] s for [dict get $summary name]"
    }
    lappend lines "" "The predictions took [format %.3g $total] s of Tcl on one thread in all, [join $parts {, }]."
    lappend lines "" "The histograms are plotted in $png."
    return [join $lines \n]
}

# The first 16 characters of a deck hash, as the other reports give it
proc prediction::short_hash {hash} {
    return [string range $hash 0 15]
}

# The design paragraph holds only when the hd cells are judged at their
# table points and the chains at their unseen points. A chain judged at its
# table points would be judged at the reference inverters' training points.
proc prediction::judged {summaries} {
    foreach summary $summaries {
        set expected [expr {[dict get $summary flavour] eq "hd" ? "table" : "unseen"}]
        if {[dict get $summary points_from] ne $expected} {
            error "[dict get $summary name] ([dict get $summary flavour]) is judged at its [dict get $summary points_from] points, not at its $expected points"
        }
    }
}

proc prediction::arc_lines {summaries} {
    set lines [list "" "## Arcs" ""]
    lappend lines "The worst point is that of the arc's delay or transition error furthest past its bound."
    lappend lines "" "| Cell | Pin | Side state | Points | Outside the bound | Worst delay | Median delay (%) | Worst transition | Median transition (%) | Worst peak | Worst point | Within the bound |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach summary $summaries {
        foreach arc [dict get $summary arcs] {
            set cells [list [dict get $summary name] [dict get $arc pin] [dict get $arc state] \
                [dict get $arc points] [dict get $arc outside]]
            foreach figure {delay transition} {
                set worst [dict get $arc $figure worst]
                lappend cells "[format %+.3g [dict get $worst pct]] % ([prediction::size $worst])" \
                    [format %.3g [dict get $arc $figure median]]
            }
            set peak [dict get $arc peak worst]
            lappend cells "[dict get $peak figure] [format %+.3g [dict get $peak pct]] % ([prediction::size $peak])" \
                "[dict get $arc worst figure] at [dict get $arc worst point]" \
                [expr {[dict get $arc misses] ? "no" : "yes"}]
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines "" "The point of each figure's worst error:" ""
    lappend lines "| Cell | Pin | Side state | Delay | Transition | Peak |" "| --- | --- | --- | --- | --- | --- |"
    foreach summary $summaries {
        foreach arc [dict get $summary arcs] {
            lappend lines "| [dict get $summary name] | [dict get $arc pin] | [dict get $arc state] | [dict get $arc delay worst point] | [dict get $arc transition worst point] | [dict get $arc peak worst point] |"
        }
    }
    return $lines
}

# The reduction's input capacitance of each pin against the Liberty's,
# which the characterisation measured, both in fF
proc prediction::capacitance_lines {predictions descriptions header} {
    set scales [liberty::scales $header]
    set characterised [dict create]
    foreach description $descriptions {
        dict set characterised [dict get $description name] $description
    }
    set lines [list "" "## Pin capacitance" ""]
    lappend lines "The reduction's input capacitance of each pin against the capacitance that the Liberty gives it from the characterisation, the greater of rise and fall."
    lappend lines "" "| Cell | Pin | Reduction (fF) | Liberty (fF) | Difference (%) |" "| --- | --- | --- | --- | --- |"
    foreach predicted $predictions {
        set name [dict get $predicted name]
        if {![dict exists $characterised $name]} {
            error "no characterisation of $name to compare its pin capacitance with"
        }
        set description [dict get $characterised $name]
        set pins [dict keys [dict get $predicted pins]]
        set unreduced [lmap entry [prediction::unreduced $predicted] {dict get $entry pin}]
        set covered [lsort -unique [concat $pins $unreduced]]
        if {$covered ne [lsort [dict get $description inputs]]} {
            error "$name: the predictions give pins [join $covered {, }] and the characterisation [join [dict get $description inputs] {, }]"
        }
        foreach pin $pins {
            set liberty [dict get [liberty::pin_capacitance $description $pin [dict get $description vdd] $scales] capacitance]
            set measured [expr {$liberty * [dict get $scales capacitance] * 1e15}]
            if {!($measured > 0)} {
                error "$name: the Liberty capacitance of pin $pin is [format %.4g $measured] fF, which leaves no percentage"
            }
            set reduced [expr {[dict get $predicted pins $pin predicted] * 1e15}]
            lappend lines "| $name | $pin | [format %.4g $reduced] | [format %.4g $measured] | [format %+.3g [expr {100.0 * ($reduced - $measured) / $measured}]] |"
        }
    }
    return $lines
}

proc prediction::histogram_lines {flavours} {
    variable bin_width
    variable bin_limit
    set lines [list "" "## Histograms" ""]
    lappend lines "The signed delay errors of all points of each flavour's arcs, in bins of $bin_width % that hold their lower edge, with one bin below -$bin_limit % and one from +$bin_limit % up."
    dict for {flavour entry} $flavours {
        lappend lines "" "### $flavour" ""
        lappend lines "Points [dict get $entry points], from [join [dict get $entry cells] {, }]. Arcs within the bound [dict get $entry within] of [dict get $entry arcs] ([format %.3g [dict get $entry share_pct]] %)."
        lappend lines "" "| Delay error (%) | Points |" "| --- | --- |"
        dict for {bin count} [dict get $entry histogram] {
            lappend lines "| [prediction::bin_label $bin] | $count |"
        }
    }
    return $lines
}
