package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files characterise/measure profiles/extract profiles/judge} {
    source [file join $project tcl $part.tcl]
}

set playback_cases [file join $project tests cases playback]
set playback_bounds {peak_pct 5 peak_floor 20e-6 charge_pct 5 charge_floor 1e-15 time_pct 5 time_floor 2e-12 significance 0.1}

proc playback_file {name} {
    return [files::read [file join $::playback_cases $name]]
}

proc playback_case {file name} {
    set cases [playback_file $file.tcl]
    if {![dict exists $cases $name]} {
        error "$file.tcl has no case $name"
    }
    return [dict get $cases $name]
}

# Shape with a case's changes
proc playback_shape {spec} {
    set shape [dict get [playback_file shapes.tcl] [dict get $spec base]]
    set lobes [dict get $shape lobes]
    if {[dict exists $spec lobes]} {
        dict for {number changes} [dict get $spec lobes] {
            lset lobes $number-1 [dict merge [lindex $lobes $number-1] $changes]
        }
    }
    if {[dict exists $spec removed]} {
        foreach number [lsort -integer -decreasing [dict get $spec removed]] {
            set lobes [lreplace $lobes $number-1 $number-1]
        }
    }
    if {[dict exists $spec added]} {
        lappend lobes {*}[dict get $spec added]
    }
    dict set shape lobes $lobes
    if {[dict exists $spec tail]} {
        dict set shape tail [dict get $spec tail]
    }
    return $shape
}

# Breakpoints of a shape. A tail runs flat from 10 ps after the last lobe to
# 10 ps before the stop at the current that gives it its charge, and that
# current must stay inside the band or it makes a lobe of its own.
proc playback_waveform {shape} {
    set window [dict get $shape window]
    set stop [dict get $window stop]
    set times [list [dict get $window start] [expr {[dict get $window start] + [dict get $window lead]}]]
    set currents {0.0 0.0}
    foreach lobe [dict get $shape lobes] {
        if {[dict get $lobe zero] != [lindex $times end]} {
            lappend times [dict get $lobe zero]
            lappend currents 0.0
        }
        lappend times [dict get $lobe peak_time] [dict get $lobe shoulder_time] [dict get $lobe end]
        lappend currents [dict get $lobe peak] [dict get $lobe shoulder] 0.0
    }
    if {[dict exists $shape tail]} {
        set end [lindex $times end]
        set current [expr {[dict get $shape tail charge] / ($stop - $end - 10e-12)}]
        lappend times [expr {$end + 10e-12}] [expr {$stop - 10e-12}]
        lappend currents $current $current
    }
    lappend times $stop
    lappend currents 0.0
    return [list $times $currents]
}

# One side as playback::judge takes it
proc playback_side {spec} {
    set shape [playback_shape $spec]
    lassign [playback_waveform $shape] times currents
    set profile [profiles::extract_rail $times $currents 1.8 [dict get $shape window lead]]
    dict unset profile shape
    return [dict create positive [expr {max(0.0, [tcl::mathfunc::max {*}$currents])}] \
        negative [expr {min(0.0, [tcl::mathfunc::min {*}$currents])}] \
        charge [lindex [profiles::cumulative $times $currents] end] profile $profile]
}

proc playback_judged {file name} {
    set case [playback_case $file $name]
    return [playback::judge [playback_side [dict get $case transistor]] [playback_side [dict get $case playback]] \
        $::playback_bounds]
}

proc playback_figure_text {figure} {
    list [dict get $figure name] [format %.4f [dict get $figure ratio]]
}

# Pass, and the worst figure's name and ratio
proc playback_summary {judgment} {
    list [dict get $judgment pass] {*}[playback_figure_text [dict get $judgment worst]]
}

# Every figure as its name, ratio and whether it passes
proc playback_figures {judgment} {
    lmap figure [dict get $judgment figures] {
        list {*}[playback_figure_text $figure] \
            [expr {abs([dict get $figure error]) <= [dict get $figure bound]}]
    }
}

# LOBES

test playback-lobes-1 {the lobes of the floor shape with their zero points, charges and peaks} -body {
    lmap lobe [playback::lobes [dict get [playback_side {base floor}] profile]] {
        list [dict get $lobe sign] [format %.4g [expr {[dict get $lobe zero] * 1e12}]] \
            [expr {[dict get $lobe next] eq "" ? "" : [format %.4g [expr {[dict get $lobe next] * 1e12}]]}] \
            [format %.4g [expr {[dict get $lobe charge] * 1e15}]] [format %.4g [expr {[dict get $lobe peak] * 1e6}]] \
            [format %.4g [expr {[dict get $lobe peak_time] * 1e12}]] [dict get $lobe significant]
    }
} -result {{+ 0 25 3.75 300 5 1} {- 25 36 -0.9 -200 28 1} {+ 36 {} 0.675 150 39 1}}

test playback-lobes-2 {the last lobe's charge takes the tail up to the window's end} -body {
    set lobes [playback::lobes [dict get [playback_side {base floor tail {charge 1e-15}}] profile]]
    format %.4g [expr {[dict get [lindex $lobes end] charge] * 1e15}]
} -result 1.675

test playback-lobes-3 {a lobe just above the significance counts, one just below does not} -body {
    set above [playback::lobes [dict get [playback_side {base wide lobes {2 {peak -30.03e-6 shoulder -10e-6}}}] profile]]
    set below [playback::lobes [dict get [playback_side {base wide lobes {2 {peak -29.97e-6 shoulder -10e-6}}}] profile]]
    list [dict get [lindex $above 1] significant] [dict get [lindex $below 1] significant]
} -result {1 0}

# PAIRING

proc playback_paired {name} {
    lassign [playback_case pairing $name] transistor playback
    set pairing [playback::pair $transistor $playback]
    list [dict get $pairing pairs] [dict get $pairing transistor_only] [dict get $pairing playback_only]
}

test playback-pair-1 {of two lobes of the sign, the one of nearer zero point pairs, first in time} -body {
    playback_paired nearest_first
} -result {{{0 0}} {} {1 2}}

test playback-pair-2 {of two lobes of the sign, the one of nearer zero point pairs, last in time} -body {
    playback_paired nearest_last
} -result {{{0 2}} {} {0 1}}

test playback-pair-3 {a significant lobe pairs with a significant one before a nearer one below the significance} -body {
    playback_paired significant_later
} -result {{{0 2}} {} {0 1}}

test playback-pair-4 {the same with the significant lobe first} -body {
    playback_paired significant_earlier
} -result {{{0 0}} {} {1 2}}

test playback-pair-5 {more pairs win over nearer zero points} -body {
    playback_paired more_pairs
} -result {{{0 1} {1 2}} {} 0}

test playback-pair-6 {lobes of opposite sign do not pair} -body {
    playback_paired opposite_signs
} -result {{} 0 0}

test playback-pair-7 {with no playback lobes every transistor lobe is left} -body {
    playback_paired no_playback_lobes
} -result {{} {0 1} {}}

# BOUNDS

foreach {name result} {
    positive_percent_inside {1 {positive peak} 0.9980}
    positive_percent_past {0 {positive peak} 1.0020}
    positive_floor_inside {1 {positive peak} 0.9990}
    positive_floor_past {0 {positive peak} 1.0010}
    negative_percent_inside {1 {negative peak} 0.9975}
    negative_percent_past {0 {negative peak} 1.0025}
    negative_floor_inside {1 {negative peak} 0.9990}
    negative_floor_past {0 {negative peak} 1.0010}
    charge_percent_inside {1 charge 0.9994}
    charge_percent_past {0 charge 1.0006}
    charge_floor_inside {1 charge 0.9990}
    charge_floor_past {0 charge 1.0010}
    zero_percent_inside {1 {lobe 3 zero time} 0.9980}
    zero_percent_past {0 {lobe 3 zero time} 1.0020}
    zero_floor_inside {1 {lobe 3 zero time} 0.9950}
    zero_floor_past {0 {lobe 3 zero time} 1.0050}
    zero_floor_at {1 {lobe 1 zero time} 1.0000}
    lobe_charge_percent_inside {1 {lobe 1 charge} 0.9993}
    lobe_charge_percent_past {0 {lobe 1 charge} 1.0007}
    lobe_charge_floor_inside {1 {lobe 1 charge} 0.9990}
    lobe_charge_floor_past {0 {lobe 1 charge} 1.0010}
} {
    test playback-bound-$name "bounds.tcl $name: pass, worst figure and its ratio" -body {
        playback_summary [playback_judged bounds $name]
    } -result $result
}

# A peak time counts from the transistor's plateau, where its current stays
# within the band of its peak, so each case sits a share of the bound past
# the plateau's end on the shape itself
foreach {name base share pass} {
    percent_inside percent 0.998 1 percent_past percent 1.002 0
    floor_inside floor 0.995 1 floor_past floor 1.005 0
} {
    test playback-bound-peak_time_$name "peak time $name, counted from the transistor's plateau" -body {
        set transistor [playback_side [list base $base]]
        set lobe [lindex [playback::lobes [dict get $transistor profile]] 2]
        lassign [dict get $lobe plateau] from to
        set bound [expr {max(0.05 * abs([dict get $lobe peak_time]), 2e-12)}]
        set time [expr {$to + $share * $bound}]
        set playback [playback_side [list base $base lobes [list 3 [list peak_time $time]]]]
        set judgment [playback::judge $transistor $playback $::playback_bounds]
        list [expr {$from < [dict get $lobe peak_time] && [dict get $lobe peak_time] < $to}] {*}[playback_summary $judgment]
    } -result [list 1 $pass {lobe 3 peak time} [format %.4f $share]]
}

test playback-bound-peak_time_plateau {a peak time inside the transistor's plateau is no error} -body {
    set transistor [playback_side {base percent}]
    lassign [dict get [lindex [playback::lobes [dict get $transistor profile]] 2] plateau] from to
    set playback [playback_side [list base percent lobes [list 3 [list peak_time [expr {$to - 0.001e-12}]]]]]
    set judgment [playback::judge $transistor $playback $::playback_bounds]
    set figure [lsearch -inline -index 0 [playback_figures $judgment] {lobe 3 peak time}]
    list [expr {$to > $from}] {*}$figure
} -result {1 {lobe 3 peak time} 0.0000 1}

test playback-bound-ratio {a figure's bound is the larger of the share and the floor, and its ratio the error over it} -body {
    set figure [dict get [playback_judged bounds positive_percent_past] worst]
    lmap key {error bound ratio transistor playback} {format %.6g [dict get $figure $key]}
} -result {5.01e-05 5e-05 1.002 0.001 0.0010501}

# LOBES MOVED, CHANGED OR MISSING

# Each peak time counts from the end of its transistor plateau, which lies
# 0.2 to 0.3 ps after the peak on these shapes, so its ratio is below 1.25
test playback-shifted {a playback 2.5 ps late fails on every time and passes on the peaks and charges} -body {
    set judgment [playback_judged lobes shifted]
    list [dict get $judgment pass] [playback_figures $judgment]
} -result {0 {{{positive peak} 0.0000 1} {{negative peak} 0.0000 1} {charge 0.0000 1} {{lobe 1 zero time} 1.2500 0} {{lobe 1 peak time} 1.1500 0} {{lobe 1 charge} 0.0000 1} {{lobe 2 zero time} 1.2500 0} {{lobe 2 peak time} 1.2050 0} {{lobe 2 charge} 0.0000 1} {{lobe 3 zero time} 1.2500 0} {{lobe 3 peak time} 1.1900 0}}}

# Named figures and the pass
proc playback_named {judgment names} {
    set found [lmap figure [playback_figures $judgment] {
        expr {[lindex $figure 0] in $names ? $figure : [continue]}
    }]
    list [dict get $judgment pass] $found
}

test playback-opposite {equal and opposite errors of two lobes pass on the charge and fail on both lobe charges} -body {
    playback_named [playback_judged lobes opposite] {charge {lobe 1 charge} {lobe 2 charge}}
} -result {0 {{charge 0.0000 1} {{lobe 1 charge} 1.2000 0} {{lobe 2 charge} 1.2000 0}}}

test playback-own-1 {a playback lobe of no transistor lobe passes below the charge floor} -body {
    playback_summary [playback_judged lobes playback_own_small]
} -result {1 {playback lobe 4 charge against none} 0.6000}

test playback-own-2 {a playback lobe of no transistor lobe fails past the charge floor} -body {
    playback_summary [playback_judged lobes playback_own_large]
} -result {0 {playback lobe 4 charge against none} 1.2000}

test playback-own-3 {a leading transistor lobe of no playback lobe passes below the charge floor, the rest paired} -body {
    set judgment [playback_judged lobes transistor_own_small]
    list [playback_summary $judgment] [lmap figure [playback_figures $judgment] {lindex $figure 0}]
} -result {{1 {lobe 1 charge against none} 0.6000} {{positive peak} {negative peak} charge {lobe 1 charge against none} {lobe 2 zero time} {lobe 2 peak time} {lobe 2 charge} {lobe 3 zero time} {lobe 3 peak time} {lobe 3 charge} {lobe 4 zero time} {lobe 4 peak time}}}

test playback-own-4 {a leading transistor lobe of no playback lobe fails past the charge floor} -body {
    playback_summary [playback_judged lobes transistor_own_large]
} -result {0 {lobe 1 charge against none} 1.2000}

test playback-below-1 {a transistor lobe paired with a playback lobe below the significance is compared with that lobe's charge} -body {
    playback_summary [playback_judged lobes playback_below]
} -result {0 {lobe 2 charge, significant on one side} 2.6250}

test playback-below-2 {a playback lobe paired with a transistor lobe below the significance is compared with that lobe's charge at the floor} -body {
    set figure [dict get [playback_judged lobes transistor_below] worst]
    list [dict get $figure name] [format %.4g [dict get $figure transistor]] [format %.4g [dict get $figure playback]] [dict get $figure bound]
} -result {{lobe 2 charge, significant on one side} -2.5e-16 -2.875e-15 1e-15}

test playback-below-3 {a small significant lobe against one below the significance passes under the floor} -body {
    playback_named [playback_judged lobes playback_below_small] {{lobe 2 charge, significant on one side}}
} -result {1 {{{lobe 2 charge, significant on one side} 0.2500 1}}}

test playback-below-4 {two lobes below the significance are not compared} -body {
    set judgment [playback_judged lobes both_below]
    list [dict get $judgment pass] [lsearch -all -inline [lmap figure [playback_figures $judgment] {lindex $figure 0}] "lobe 2 *"]
} -result {1 {}}

# WORST

test playback-worst-figure-1 {the larger error first is the worst figure} -body {
    playback_summary [playback_judged worst positive_larger]
} -result {0 {positive peak} 1.5000}

test playback-worst-figure-2 {the larger error second is the worst figure} -body {
    playback_summary [playback_judged worst negative_larger]
} -result {0 {negative peak} 1.5000}

test playback-worst-figure-3 {of equal ratios the first figure is the worst} -body {
    set judgment [playback_judged worst equal]
    set figures [dict get $judgment figures]
    list [expr {[dict get [lindex $figures 0] ratio] == [dict get [lindex $figures 1] ratio]}] [playback_summary $judgment]
} -result {1 {0 {positive peak} 1.5000}}

proc playback_worst_text {worst} {
    lassign $worst label figure
    list $label {*}[playback_figure_text $figure]
}

test playback-worst-point-1 {the worst point first} -body {
    playback_worst_text [playback::worst [list [list "10 ps, 5 fF" [playback_judged worst positive_larger]] \
        [list "40 ps, 5 fF" [playback_judged worst positive_lesser]]]]
} -result {{10 ps, 5 fF} {positive peak} 1.5000}

test playback-worst-point-2 {the worst point second} -body {
    playback_worst_text [playback::worst [list [list "10 ps, 5 fF" [playback_judged worst positive_lesser]] \
        [list "40 ps, 5 fF" [playback_judged worst positive_larger]]]]
} -result {{40 ps, 5 fF} {positive peak} 1.5000}

test playback-worst-point-3 {of equal points the first is the worst} -body {
    set judgment [playback_judged worst positive_larger]
    lindex [playback::worst [list [list "10 ps, 5 fF" $judgment] [list "40 ps, 5 fF" $judgment]]] 0
} -result {10 ps, 5 fF}

# Worst event over worst points
proc playback_worst_event {events} {
    set results {}
    foreach {event points} $events {
        set judged {}
        foreach {label case} $points {
            lappend judged [list $label [playback_judged worst $case]]
        }
        lassign [playback::worst $judged] label figure
        lappend results [list "$event at $label" [dict create worst $figure]]
    }
    playback_worst_text [playback::worst $results]
}

test playback-worst-event-1 {the worst event first} -body {
    playback_worst_event {
        "A rise" {"10 ps, 5 fF" positive_lesser "40 ps, 5 fF" negative_larger}
        "A fall" {"10 ps, 5 fF" positive_lesser "40 ps, 5 fF" positive_lesser}
    }
} -result {{A rise at 40 ps, 5 fF} {negative peak} 1.5000}

test playback-worst-event-2 {the worst event second} -body {
    playback_worst_event {
        "A rise" {"10 ps, 5 fF" positive_lesser "40 ps, 5 fF" positive_lesser}
        "A fall" {"10 ps, 5 fF" negative_larger "40 ps, 5 fF" positive_lesser}
    }
} -result {{A fall at 10 ps, 5 fF} {negative peak} 1.5000}

# MISSING OR GARBLED INPUT

# Floor shape with one side garbled
proc playback_garbled {name} {
    set case [playback_case garbled $name]
    set sides [dict create transistor [playback_side {base floor}] playback [playback_side {base floor}]]
    set side [dict get $sides [dict get $case side]]
    if {[dict exists $case without]} {
        dict unset side [dict get $case without]
    }
    if {[dict exists $case with]} {
        set side [dict merge $side [dict get $case with]]
    }
    dict set sides [dict get $case side] $side
    playback::judge [dict get $sides transistor] [dict get $sides playback] $::playback_bounds
}

foreach {name message} {
    no_profile {transistor side has no profile}
    text_peak {playback positive peak '3.2e-4x' is not a finite number}
    not_a_number_peak {playback negative peak 'NaN' is not a finite number}
    no_zero_point {transistor profile has no zero point}
    peakless_lobe {playback profile has no peak in its lobe from 0 ps}
    short_pieces {playback profile has 3 pieces for 3 points, not one more}
} {
    test playback-garbled-$name "garbled.tcl $name fails" -body {
        playback_garbled $name
    } -returnCodes error -result $message
}

test playback-garbled-bounds-1 {bounds without a floor fail} -body {
    set side [playback_side {base floor}]
    playback::judge $side $side [dict remove $playback_bounds time_floor]
} -returnCodes error -result {playback bounds lack time_floor}

test playback-garbled-bounds-2 {a floor of zero fails, since every ratio divides by a bound} -body {
    set side [playback_side {base floor}]
    playback::judge $side $side [dict replace $playback_bounds charge_floor 0]
} -returnCodes error -result {playback bound charge_floor is not above zero}

test playback-garbled-worst-1 {no results to pick from fail} -body {
    playback::worst {}
} -returnCodes error -result {no playback results to pick the worst of}

test playback-garbled-worst-2 {a judgment without a worst figure fails} -body {
    playback::worst [list [list "10 ps, 5 fF" {pass 1 figures {}}]]
} -returnCodes error -result {playback judgment of '10 ps, 5 fF' has no worst figure with a ratio}

# PLAYBACK OUTPUT

source [file join $project tcl characterise reduce.tcl]
source [file join $project tcl profiles replay.tcl]

proc playback_lines {name count} {
    lmap line [playback::meas_lines [playback_file $name.log] $count] {
        lmap key {positive negative charge} {format %.4g [dict get $line $key]}
    }
}

test playback-output-1 {the measure lines of both sources of a good log, in source order} -body {
    playback_lines good 2
} -result {{0.0001 0 1e-15} {0 -0.0002 -2e-15}}

test playback-output-2 {a missing source line fails} -body {
    playback_lines missing_line 2
} -returnCodes error -result {playback source 1 has no measure line}

test playback-output-3 {a repeated source line fails} -body {
    playback_lines repeated_line 2
} -returnCodes error -result {playback source 0 measured twice}

test playback-output-4 {a value that is not a finite number fails} -body {
    playback_lines nan_value 2
} -returnCodes error -result {playback source 1: 'nan' is not a finite number}

test playback-output-5 {a line for a source that the deck lacks fails} -body {
    playback_lines unknown_source 2
} -returnCodes error -result {playback line for source 2 of 2: play 2 0.0001 0 1E-15}

test playback-output-6 {a failed measure fails on ngspice's error line before its empty values} -body {
    playback_lines failed_measure 2
} -returnCodes error -match glob -result {ngspice printed: Error: measure  positive1*}

test playback-output-7 {an ngspice error line fails even where every source line is whole} -body {
    playback_lines error_line 2
} -returnCodes error -match glob -result {*failed!*}

test playback-output-8 {a count of sources above the log's fails} -body {
    playback_lines good 3
} -returnCodes error -result {playback output closes on 2 sources, not 3}

test playback-output-9 {a source number written with a leading zero fails} -body {
    playback::meas_lines "play 0 1e-4 0 1e-15\nplay 01 0 -2e-4 -2e-15\nplays 2\n" 2
} -returnCodes error -result {garbled playback line: play 01 0 -2e-4 -2e-15}

test playback-output-10 {a second closing line fails} -body {
    playback::meas_lines "play 0 1e-4 0 1e-15\nplays 1\nplays 1\n" 1
} -returnCodes error -result {playback output closes twice: plays 1}

cleanupTests
