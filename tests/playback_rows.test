package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files profiles/library profiles/build profiles/judge profiles/playback pending} {
    source [file join $project tcl $part.tcl]
}

set playback_rows_case [files::read [file join $project tests cases playback held.tcl]]

# Judged points of one played rail
proc playback_rows_points {event rail} {
    dict get $::playback_rows_case points $event $rail
}

# The invariant file as profiles::build_cell writes it, each played rail
# with its summary
proc playback_rows_held {} {
    set held [dict get $::playback_rows_case invariant]
    dict for {event rails} [dict get $::playback_rows_case points] {
        dict for {rail points} $rails {
            dict set held events $event $rail playback [playback::summary [playback::rail_outcome $points]]
        }
    }
    return $held
}

proc playback_rows_worst {outcome} {
    list [dict get $outcome pass] [dict get $outcome worst place] [dict get $outcome worst text]
}

set playback_rows_rise "the played-back reconstruction misses at 2 of 6 unseen points, worst lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC) at 12 ps, 3 fF"
set playback_rows_fall "the played-back reconstruction misses at 2 of 6 unseen points, worst lobe 1 peak time +13.3 % (+4 ps against a bound of 2 ps) at 20 ps, 1.1 fF, and its rebuild stops at 1 of them, first at 300 ps, 2 fF: rebuild: no permitted shape has lobe 2 (Z+ P+ H+ E+) of VGND at 3e-10 s, 2e-15 F"

# FIGURES IN WORDS

test playback-text-1 {a charge, a peak and a time in their units} -body {
    lmap figure {
        {name {lobe 2 charge} error 1.3e-15 bound 1e-15 ratio 1.3 transistor 4e-15 playback 5.3e-15}
        {name {negative peak} error -24e-6 bound 20e-6 ratio 1.2 transistor -300e-6 playback -324e-6}
        {name {lobe 1 peak time} error -4e-12 bound 2e-12 ratio 2.0 transistor 30e-12 playback 26e-12}
    } {
        playback::figure_text $figure
    }
} -result {{lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC)} {negative peak -8 % (-24 uA against a bound of 20 uA)} {lobe 1 peak time -13.3 % (-4 ps against a bound of 2 ps)}}

test playback-text-2 {a figure whose transistor value is zero has no percent} -body {
    playback::figure_text {name {playback lobe 3 charge against none} error 1.5e-15 bound 1e-15 ratio 1.5 transistor 0.0 playback 1.5e-15}
} -result {playback lobe 3 charge against none against none (+1.5 fC against a bound of 1 fC)}

# OUTCOME OF A RAIL

test playback-outcome-1 {a rail that misses at two points, the larger ratio second} -body {
    set outcome [playback::rail_outcome [playback_rows_points cell_x/A/B1/rise VGND]]
    set summary [playback::summary $outcome]
    list {*}[playback_rows_worst $outcome] [dict get $summary count] [dict get $summary missed]
} -result {0 {12 ps, 3 fF} {lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC)} 6 2}

test playback-outcome-2 {the same points with the larger ratio first} -body {
    playback_rows_worst [playback::rail_outcome [lreverse [playback_rows_points cell_x/A/B1/rise VGND]]]
} -result {0 {12 ps, 3 fF} {lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC)}}

test playback-outcome-3 {of two points of equal ratio the first is the worst} -body {
    set points [playback_rows_points cell_x/A/B1/rise VGND]
    dict set point 1 [lindex $points 1]
    dict set point 4 [lindex $points 4]
    dict set point 1 judgment worst ratio 1.3
    list [lindex [playback_rows_worst [playback::rail_outcome [list [dict get $point 1] [dict get $point 4]]]] 1] \
        [lindex [playback_rows_worst [playback::rail_outcome [list [dict get $point 4] [dict get $point 1]]]] 1]
} -result {{40 ps, 7 fF} {12 ps, 3 fF}}

test playback-outcome-4 {a rebuild that stopped is counted beside the worst judged figure} -body {
    set outcome [playback::rail_outcome [playback_rows_points cell_x/A/B1/fall VGND]]
    list {*}[playback_rows_worst $outcome] [dict exists $outcome worst figure] [dict get [playback::summary $outcome] missed] \
        [dict get $outcome stopped] [dict get $outcome first_stop place]
} -result {0 {20 ps, 1.1 fF} {lobe 1 peak time +13.3 % (+4 ps against a bound of 2 ps)} 1 2 1 {300 ps, 2 fF}}

test playback-outcome-4b {where every rebuild stopped, the first stop is the worst} -body {
    set points [lmap point [playback_rows_points cell_x/A/B1/fall VGND] {
        expr {[dict exists $point error] ? $point : [continue]}
    }]
    set outcome [playback::rail_outcome [concat $points [list [dict replace [lindex $points 0] slew 4e-10]]]]
    list {*}[playback_rows_worst $outcome] [dict exists $outcome worst figure] [dict get $outcome stopped]
} -result {0 {300 ps, 2 fF} {rebuild: no permitted shape has lobe 2 (Z+ P+ H+ E+) of VGND at 3e-10 s, 2e-15 F} 0 2}

test playback-outcome-4c {a rebuild that stopped is the worst where every judged figure passes} -body {
    set stops [lmap point [playback_rows_points cell_x/A/B1/fall VGND] {
        expr {[dict exists $point error] ? $point : [continue]}
    }]
    set outcome [playback::rail_outcome [concat [playback_rows_points cell_x/A/B1/rise VPWR] $stops]]
    list {*}[playback_rows_worst $outcome] [dict exists $outcome worst figure] [dict get $outcome stopped]
} -result {0 {300 ps, 2 fF} {rebuild: no permitted shape has lobe 2 (Z+ P+ H+ E+) of VGND at 3e-10 s, 2e-15 F} 0 1}

test playback-outcome-5 {a rail that passes everywhere keeps its worst figure} -body {
    set outcome [playback::rail_outcome [playback_rows_points cell_x/A/B1/rise VPWR]]
    list {*}[playback_rows_worst $outcome] [dict get [playback::summary $outcome] missed]
} -result {1 {12 ps, 3 fF} {lobe 2 charge +12.5 % (+0.5 fC against a bound of 1 fC)} 0}

test playback-outcome-6 {a point without a judgment or an error fails} -body {
    playback::rail_outcome [list {slew 12e-12 load 3e-15}]
} -returnCodes error -result {playback point at 12 ps, 3 fF has neither a judgment nor an error}

# PENDING ROWS

test playback-rows-1 {a row for each rail that misses, none for a rail that passes or was not played} -body {
    playback::rows [playback_rows_held]
} -result [list [list isupply:profiles:cell_x/A/B1/rise/VGND $playback_rows_rise] \
    [list isupply:profiles:cell_x/A/B1/fall/VGND $playback_rows_fall]]

test playback-rows-2 {an invariant file without its events fails} -body {
    playback::rows [dict remove [playback_rows_held] events]
} -returnCodes error -result {invariant file of cell_x holds no events}

test playback-rows-3 {a missed rail without its worst point fails} -body {
    set held [playback_rows_held]
    dict unset held events cell_x/A/B1/rise VGND playback worst
    playback::rows $held
} -returnCodes error -result {playback summary of cell_x/A/B1/rise/VGND lacks worst}

# RAILS AGAINST THE LIBRARY AND THE PENDING LIST

# The library as built, without the rails that missed
set playback_rows_library [dict create \
    events [list {cell cell_x pin A side B1 edge rise} {cell cell_x pin A side B1 edge fall}] \
    shapes [dict create cell_x/A/B1/rise [dict create VPWR {}] cell_x/A/B1/fall [dict create]]]

proc playback_rows_pending {{rise ""} {fall ""}} {
    if {$rise eq ""} {
        set rise $::playback_rows_rise
    }
    if {$fall eq ""} {
        set fall $::playback_rows_fall
    }
    pending::rows "isupply:profiles:cell_x/A/B1/rise/VGND  $rise\nisupply:profiles:cell_x/A/B1/fall/VGND  $fall\n"
}

proc playback_rows_unlisted {rows {library ""}} {
    if {$library eq ""} {
        set library $::playback_rows_library
    }
    playback::unlisted [playback_rows_held] $rows $library
}

test playback-unlisted-1 {both misses listed as the build gives them and left out of the library} -body {
    playback_rows_unlisted [playback_rows_pending]
} -result {}

test playback-unlisted-2 {a miss not in the pending rows} -body {
    playback_rows_unlisted [dict remove [playback_rows_pending] isupply:profiles:cell_x/A/B1/rise/VGND]
} -result {{cell_x/A/B1/rise/VGND misses the playback and is not in signoff/pending: lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC) at 12 ps, 3 fF}}

test playback-unlisted-3 {a miss still in the library} -body {
    set library $playback_rows_library
    dict set library shapes cell_x/A/B1/rise VGND {}
    playback_rows_unlisted [playback_rows_pending] $library
} -result {{cell_x/A/B1/rise/VGND missed the playback when built and is still in the library: lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC) at 12 ps, 3 fF}}

test playback-unlisted-4 {a row whose percent is just past its tolerance of 0.1625} -body {
    playback_rows_unlisted [playback_rows_pending [string map {+32.5 +32.665} $playback_rows_rise]]
} -result {{cell_x/A/B1/rise/VGND misses the playback and its row in signoff/pending differs (+32.665 in the row against +32.5 in the build, more than 0.163 apart): lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC) at 12 ps, 3 fF}}

test playback-unlisted-5 {a row whose percent and size are just within their tolerances} -body {
    playback_rows_unlisted [playback_rows_pending [string map {+32.5 +32.66 +1.3 +1.294} $playback_rows_rise]]
} -result {}

test playback-unlisted-6 {a row whose rebuild stop names another lobe} -body {
    playback_rows_unlisted [playback_rows_pending "" [string map {"lobe 2" "lobe 3"} $playback_rows_fall]]
} -result {{cell_x/A/B1/fall/VGND misses the playback and its row in signoff/pending differs (3 in the row against 2 in the build, which must be equal): lobe 1 peak time +13.3 % (+4 ps against a bound of 2 ps) at 20 ps, 1.1 fF}}

test playback-unlisted-7 {a row whose words differ} -body {
    playback_rows_unlisted [playback_rows_pending [string map {"lobe 2 charge" "lobe 2 peak time"} $playback_rows_rise]]
} -result {{cell_x/A/B1/rise/VGND misses the playback and its row in signoff/pending differs (the words differ): lobe 2 charge +32.5 % (+1.3 fC against a bound of 1 fC) at 12 ps, 3 fF}}

# TOLERANCES OF A ROW

proc playback_rows_tolerances {reason} {
    lassign [pending::numbers $reason] pieces numbers
    pending::playback_tolerances [join $pieces #] [lmap number $numbers {lindex $number 1}] 0.005
}

proc playback_rows_differs {row} {
    pending::disagreement isupply:profiles:cell_x/A/B1/rise/VGND $row $::playback_rows_rise {}
}

test playback-tolerances-1 {counts, lobe number, bound, slew and load equal, percent and size within 0.5 %} -body {
    lmap tolerance [playback_rows_tolerances $playback_rows_rise] {format %.4g $tolerance}
} -result {0 0 0 0.1625 0.0065 0 0 0}

test playback-tolerances-2 {a peak, a time against none and a rebuild} -body {
    lmap reason [list \
        "the played-back reconstruction misses at 1 of 6 unseen points, worst negative peak -8 % (-24 uA against a bound of 20 uA) at 40 ps, 7 fF" \
        "the played-back reconstruction misses at 1 of 2 unseen points, worst lobe 1 zero time against none (+3 ps against a bound of 2 ps) at 23.05 ps, 1 fF" \
        $playback_rows_fall] {
        lmap tolerance [playback_rows_tolerances $reason] {format %.4g $tolerance}
    }
} -result {{0 0 0.04 0.12 0 0 0} {0 0 0 0.015 0 0 0} {0 0 0 0.0665 0.02 0 0 0 0 0 0 0 0 0}}

test playback-tolerances-3 {each number that must be equal, off by a little} -body {
    lmap change {{"2 of 6" "3 of 6"} {"2 of 6" "2 of 7"} {"lobe 2" "lobe 3"} {"of 1 fC" "of 1.001 fC"}
        {"12 ps" "12.01 ps"} {"3 fF" "3.01 fF"}} {
        playback_rows_differs [string map $change $playback_rows_rise]
    }
} -result {{3 in the row against 2 in the build, which must be equal} {7 in the row against 6 in the build, which must be equal} {3 in the row against 2 in the build, which must be equal} {1.001 in the row against 1 in the build, which must be equal} {12.01 in the row against 12 in the build, which must be equal} {3.01 in the row against 3 in the build, which must be equal}}

test playback-tolerances-4 {percent and size just within and just past 0.5 %, above and below} -body {
    lmap change {{+32.5 +32.66} {+32.5 +32.34} {+32.5 +32.67} {+32.5 +32.33}
        {+1.3 +1.306} {+1.3 +1.294} {+1.3 +1.307} {+1.3 +1.293}} {
        expr {[playback_rows_differs [string map $change $playback_rows_rise]] eq ""}
    }
} -result {1 1 0 0 1 1 0 0}

test playback-tolerances-5 {a row whose lead differs is refused} -body {
    playback_rows_tolerances [string map {"unseen points" "grid points"} $playback_rows_rise]
} -returnCodes error -result {no tolerance for the numbers of this row}

test playback-tolerances-6 {a build row of another lead cannot be compared} -body {
    set built [string map {"played-back" "replayed"} $playback_rows_rise]
    pending::disagreement isupply:profiles:cell_x/A/B1/rise/VGND $built $built {}
} -returnCodes error -result {no tolerance for the numbers of this row}

# TRANSISTOR SIDE

# A made-up unseen run of one rail: leakage 2 nA, main peak +400 uA and no
# negative lobe, but its least sample inside the band at -3 uA
proc playback_rows_run {} {
    set profile [dict create leakage 2e-9 start -30e-12 stop 470e-12 main 399.998e-6 band 4e-6 \
        points {{kind Z sign + time -5e-12 value 0.0} {kind P sign + time 8e-12 value 399.998e-6} {kind E sign + time 60e-12 value 4e-6}} \
        pieces {0.0 1.5e-15 2.0e-15 0.1e-15} shape {1 2 3}]
    return [dict create slew 20e-12 load 1e-15 profile_vgnd $profile integral_vgnd 3.601e-15 \
        peak_vgnd 400e-6 opposite_vgnd -3e-6]
}

test playback-transistor-1 {peaks are the sample extremes and the charge the integral, each less the leakage} -body {
    set side [playback::transistor [playback_rows_run] VGND]
    list [format %.6g [dict get $side positive]] [format %.6g [dict get $side negative]] \
        [format %.6g [dict get $side charge]] [dict exists $side profile shape]
} -result {0.000399998 -3.002e-06 3.6e-15 0}

test playback-transistor-2 {a main peak of the other sign swaps the extremes} -body {
    set run [playback_rows_run]
    dict set run peak_vgnd -400e-6
    dict set run opposite_vgnd 3e-6
    set side [playback::transistor $run VGND]
    list [format %.6g [dict get $side positive]] [format %.6g [dict get $side negative]]
} -result {2.998e-06 -0.000400002}

test playback-transistor-3 {a run without its opposite peak fails, naming it} -body {
    set run [playback_rows_run]
    dict unset run opposite_vgnd
    playback::transistor $run VGND
} -returnCodes error -result {unseen run at 20e-12 s, 1e-15 F lacks opposite_vgnd}

cleanupTests
