package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/logic characterise/measure run/cache characterise/grid run/deck run/job write/liberty devices/tune equinv/prediction write/plot} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases inverter_like.tcl]

set prediction_cases [file join $project tests cases]

# A point of an input edge, slew in ps and load in fF, with its measured and
# predicted delay, transition, VPWR peak and VGND peak in ps and uA
proc prediction_point {edge slew load measured predicted} {
    set point [dict create edge $edge output_edge [expr {$edge eq "rise" ? "fall" : "rise"}] \
        slew [expr {$slew * 1e-12}] load [expr {$load * 1e-15}]]
    foreach side {measured predicted} values [list $measured $predicted] {
        foreach figure {delay transition peak_vpwr peak_vgnd} value $values scale {1e-12 1e-12 1e-6 1e-6} {
            dict set point $side $figure [expr {$value * $scale}]
        }
    }
    return $point
}

# A point whose rail peaks and transition are right and whose delay is
# measured and predicted as given in ps
proc prediction_delay {measured predicted {slew 10} {load 0.5}} {
    prediction_point rise $slew $load [list $measured 20 200 -150] [list $predicted 20 200 -150]
}

proc prediction_arc {points {pin A} {state B1}} {
    return [dict create pin $pin side [dict create B [string index $state end]] state $state points $points]
}

proc prediction_cell {arcs {flavour hd} {name isupply_made_up}} {
    return [dict create name $name flavour $flavour points_from [expr {$flavour eq "hd" ? "table" : "unseen"}] \
        seconds 0.5 deck_hash 0011223344556677 ngspice ngspice-45 pins {A {predicted 5e-15}} arcs $arcs]
}

# Summary of the one arc of a made-up cell
proc prediction_summary {points} {
    lindex [dict get [prediction::summary [prediction_cell [list [prediction_arc $points]]]] arcs] 0
}

proc prediction_round {entry} {
    list [dict get $entry figure] [format %.4g [dict get $entry pct]] [prediction::size $entry] \
        [format %.4g [dict get $entry excess]] [dict get $entry point]
}

proc prediction_small {} {
    lmap cell {nand_like chain_lvt chain_5v0} {
        prediction::read_cell [file join $::prediction_cases equinv_$cell.predicted]
    }
}

# ERRORS

test prediction-error-1 {signed error, percentage of the measured size, and excess, a negative peak too} -body {
    lmap entry [list [prediction::figure_error delay 117e-12 100e-12 here] [prediction::figure_error peak_vgnd -327e-6 -300e-6 here]] {
        dict map {key value} $entry {
            if {$key eq "figure"} {
                set value
            } else {
                format %.4g $value
            }
        }
    }
} -result {{figure delay error 1.7e-11 pct 17 excess 3.4} {figure peak_vgnd error -2.7e-05 pct -9 excess 1.35}}

test prediction-error-2 {a measured figure of 0 fails naming the point} -body {
    prediction_summary [list [prediction_delay 20 21] \
        [prediction_point fall 100 5 {30 20 200 0} {30 20 200 -150}]]
} -returnCodes error -result {isupply_made_up A/B1, input fall 100 ps into 5 fF: measured peak_vgnd is 0, which leaves no percentage}

# BOUND

# 300 ps to 315 ps and 285 ps give an excess of exactly 1 in doubles
test prediction-bound-1 {5 % exactly passes and 5.1 % misses, high and low} -body {
    lmap predicted {315 285 315.3 284.7} {
        set arc [prediction_summary [list [prediction_delay 40 40.4] [prediction_delay 300 $predicted 100 5]]]
        list [dict get $arc misses] [dict get $arc outside] [format %.4g [dict get $arc delay worst excess]]
    }
} -result {{0 0 1} {0 0 1} {1 1 1.02} {1 1 1.02}}

# Below 40 ps the 2 ps floor is the allowance. 4.5 ps to 2.5 ps and back
# give an excess of exactly 1 in doubles.
test prediction-bound-2 {2 ps exactly passes and 2.02 ps misses, high and low, at 80 % and more} -body {
    lmap {measured predicted} {4.5 2.5 2.5 4.5 4.5 2.48 2.5 4.52} {
        set arc [prediction_summary [list [prediction_delay $measured $predicted]]]
        list [dict get $arc misses] [format %.4g [dict get $arc delay worst excess]] [format %.3g [dict get $arc delay worst pct]]
    }
} -result {{0 1 -44.4} {0 1 80} {1 1.01 -44.9} {1 1.01 80.8}}

test prediction-bound-3 {a transition past the bound misses the arc alone} -body {
    set arc [prediction_summary [list [prediction_point rise 10 0.5 {40 300 200 -150} {40 315.3 200 -150}]]]
    list [dict get $arc misses] [dict get $arc outside] [dict get $arc worst figure]
} -result {1 1 transition}

# 50 uA to 30 uA gives an excess of exactly 1 in doubles
test prediction-bound-4 {a peak is judged against 20 uA or 5 %, and a peak past it misses no arc} -body {
    lmap predicted {30 29.8 2000} {
        set arc [prediction_summary [list [prediction_point rise 10 0.5 {40 30 50 -150} [list 40 30 $predicted -150]]]]
        list [dict get $arc misses] [format %.4g [dict get $arc peak worst excess]]
    }
} -result {{0 1} {0 1.01} {0 97.5}}

# 95 ps against 100 ps is exactly 5 % in the decimals that the files hold,
# and its excess is 1.0000000000000016, which a decision by the excess
# took for a miss
test prediction-bound-6 {exactly 5 % passes high and low, the low one at an excess of 1.0000000000000016, in delay and in transition} -body {
    set results {}
    foreach predicted {105 95} {
        set arc [prediction_summary [list [prediction_delay 100 $predicted]]]
        lappend results [list [dict get $arc misses] [dict get $arc outside] [dict get $arc delay worst excess]]
    }
    foreach predicted {105 95} {
        set arc [prediction_summary [list [prediction_point rise 10 0.5 {40 100 200 -150} [list 40 $predicted 200 -150]]]]
        lappend results [list [dict get $arc misses] [dict get $arc outside] [dict get $arc transition worst excess]]
    }
    set results
} -result {{0 0 0.999999999999999} {0 0 1.0000000000000016} {0 0 0.999999999999999} {0 0 1.0000000000000016}}

# 100 - 95.2381 = 4.7619 ps against 5 % of 95.2381 = 4.761905 ps, inside
# by 5e-6 ps. 100 - 95.238 = 4.762 ps against 4.7619 ps, past by 1e-4 ps.
test prediction-bound-7 {100 ps against 95.2381 ps is just inside 5 % and passes, against 95.238 ps just past and misses} -body {
    lmap measured {95.2381 95.238} {
        set arc [prediction_summary [list [prediction_delay $measured 100 100 5]]]
        list [dict get $arc misses] [format %.8g [dict get $arc delay worst pct]]
    }
} -result {{0 4.9999948} {1 5.000105}}

# 3 ps against 1 ps is 2 ps exactly, at an excess of 1.0000000000000002
test prediction-bound-8 {exactly 2 ps passes against a measured 1 ps and 3 ps, where the excess is past 1, and 2.001 ps misses both ways} -body {
    lmap {measured predicted} {1 3 3 1 1 3.001 3 0.999} {
        set arc [prediction_summary [list [prediction_delay $measured $predicted]]]
        list [dict get $arc misses] [dict get $arc delay worst excess]
    }
} -result {{0 1.0000000000000002} {0 1.0000000000000002} {1 1.0005} {1 1.0005}}

# The doubles next to 1.05e-10 and 9.5e-11 away from 1e-10
test prediction-bound-9 {past 5 % by the last digit of a double misses, high and low} -body {
    lmap predicted {1.0500000000000001e-10 9.499999999999998e-11} {
        set point [prediction_delay 100 100]
        dict set point predicted delay $predicted
        set arc [prediction_summary [list $point]]
        list [dict get $arc misses] [dict get $arc outside] [dict get $arc delay worst excess]
    }
} -result {{1 1 1.0000000000000016} {1 1 1.0000000000000042}}

test prediction-bound-5 {the bound is the second pass's, 5 % or 2 ps and 5 % or 20 uA} -body {
    dict filter $tune::bound key delay transition peak_vpwr peak_vgnd
} -result {delay {pct 5 floor 2e-12} transition {pct 5 floor 2e-12} peak_vpwr {pct 5 floor 20e-6} peak_vgnd {pct 5 floor 20e-6}}

# WORST

test prediction-worst-1 {the larger excess is the worst, first or last, and the first of equals} -body {
    set small [dict create excess 0.5 point small]
    set large [dict create excess 2.5 point large]
    set equal [dict create excess 2.5 point equal]
    list [dict get [prediction::worst [list $small $large]] point] [dict get [prediction::worst [list $large $small]] point] \
        [dict get [prediction::worst [list $large $equal]] point] [dict get [prediction::worst [list $equal $large]] point]
} -result {large large large equal}

test prediction-worst-2 {no errors to pick from fails} -body {
    prediction::worst {}
} -returnCodes error -result {no errors to pick the worst of}

test prediction-worst-3 {the worst delay point, larger error first and last} -body {
    set near [prediction_delay 100 103 10 0.5]
    set far [prediction_delay 100 88 1500 112]
    list [prediction_round [dict get [prediction_summary [list $far $near]] delay worst]] \
        [prediction_round [dict get [prediction_summary [list $near $far]] delay worst]]
} -result [lrepeat 2 {delay -12 {-12 ps} 2.4 {input rise 1500 ps into 112 fF}}]

test prediction-worst-4 {the worst is the larger excess, not the larger percentage} -body {
    set floor_side [prediction_delay 10 11.5 10 0.5]
    set share_side [prediction_delay 100 110 100 5]
    list [prediction_round [dict get [prediction_summary [list $floor_side $share_side]] delay worst]] \
        [prediction_round [dict get [prediction_summary [list $share_side $floor_side]] delay worst]]
} -result [lrepeat 2 {delay 10 {+10 ps} 2 {input rise 100 ps into 5 fF}}]

test prediction-worst-5 {the worst transition point, larger error first and last} -body {
    set near [prediction_point fall 10 0.5 {40 100 200 -150} {40 104 200 -150}]
    set far [prediction_point rise 600 30 {40 300 200 -150} {40 330 200 -150}]
    list [prediction_round [dict get [prediction_summary [list $far $near]] transition worst]] \
        [prediction_round [dict get [prediction_summary [list $near $far]] transition worst]]
} -result [lrepeat 2 {transition 10 {+30 ps} 2 {input rise 600 ps into 30 fF}}]

test prediction-worst-6 {the worst peak over both rails, VPWR's larger and VGND's larger, first and last} -body {
    set vpwr [prediction_point rise 10 0.5 {40 30 400 -400} {40 30 460 -410}]
    set vgnd [prediction_point fall 20 1 {40 30 400 -400} {40 30 410 -500}]
    list [prediction_round [dict get [prediction_summary [list $vpwr $vgnd]] peak worst]] \
        [prediction_round [dict get [prediction_summary [list $vgnd $vpwr]] peak worst]] \
        [prediction_round [dict get [prediction_summary [list [prediction_point rise 10 0.5 {40 30 400 -400} {40 30 460 -410}]]] peak worst]]
} -result {{peak_vgnd -25 {-100 uA} 5 {input fall 20 ps into 1 fF}} {peak_vgnd -25 {-100 uA} 5 {input fall 20 ps into 1 fF}} {peak_vpwr 15 {+60 uA} 3 {input rise 10 ps into 0.5 fF}}}

test prediction-worst-7 {the arc's worst point is its delay or its transition, whichever is further past, in either order} -body {
    set delay_worse [prediction_point rise 10 0.5 {100 100 200 -150} {120 110 200 -150}]
    set transition_worse [prediction_point fall 10 0.5 {100 100 200 -150} {110 130 200 -150}]
    list [dict get [prediction_summary [list $delay_worse]] worst figure] \
        [dict get [prediction_summary [list $transition_worse]] worst figure] \
        [dict get [prediction_summary [list $delay_worse $transition_worse]] worst point] \
        [dict get [prediction_summary [list $transition_worse $delay_worse]] worst point]
} -result {delay transition {input fall 10 ps into 0.5 fF} {input fall 10 ps into 0.5 fF}}

test prediction-worst-8 {points outside the bound are counted by their delay or transition, each point once} -body {
    dict get [prediction_summary [list \
        [prediction_point rise 10 0.5 {100 100 200 -150} {120 120 200 -150}] \
        [prediction_point rise 20 0.5 {100 100 200 -150} {101 101 200 -150}] \
        [prediction_point rise 30 0.5 {100 100 200 -150} {101 110 200 -150}] \
        [prediction_point rise 40 0.5 {100 100 200 -150} {101 101 900 -150}]]] outside
} -result 2

# 95 ps against 100 ps is at the bound and 1.0500000000000001e-10 s past
# it, both at an excess of 1.0000000000000016
test prediction-worst-9 {an error past the bound is the worst before one at the bound of equal excess, first and last} -body {
    set at [prediction_delay 100 95 10 0.5]
    set past [prediction_delay 100 105 1500 112]
    dict set past predicted delay 1.0500000000000001e-10
    set results {}
    foreach points [list [list $at $past] [list $past $at]] {
        set arc [prediction_summary $points]
        lappend results [list [dict get $arc misses] [dict get $arc outside] [dict get $arc delay worst point] \
            [lindex [prediction::rows [prediction::summary [prediction_cell [list [prediction_arc $points]]]]] 0 1]]
    }
    set results
} -result [lrepeat 2 {1 1 {input rise 1500 ps into 112 fF} {the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 1 of 2 points, worst delay +5 % (+5 ps) at input rise 1500 ps into 112 fF}}]

test prediction-worst-10 {the arc's worst is a transition past the bound before a delay at it of equal excess} -body {
    set point [prediction_point rise 10 0.5 {100 100 200 -150} {95 105 200 -150}]
    dict set point predicted transition 1.0500000000000001e-10
    set arc [prediction_summary [list $point]]
    list [dict get $arc misses] [dict get $arc worst figure] [dict get $arc delay worst excess] [dict get $arc transition worst excess]
} -result {1 transition 1.0000000000000016 1.0000000000000016}

test prediction-worst-11 {past the bound before within it whatever the excess, then the larger excess, first and last} -body {
    set at [dict create excess 1.0000000000000016 within 1 point at]
    set inside [dict create excess 0.5 within 1 point inside]
    set past_small [dict create excess 1.0000000000000004 within 0 point past_small]
    set past_large [dict create excess 2.5 within 0 point past_large]
    lmap entries [list [list $at $past_small] [list $past_small $at] [list $past_small $past_large] \
        [list $past_large $past_small] [list $inside $at] [list $at $inside]] {
        dict get [prediction::worst_decided $entries] point
    }
} -result {past_small past_small past_large past_large at at}

test prediction-worst-12 {no errors to pick from fails when none is past} -body {
    prediction::worst_decided {}
} -returnCodes error -result {no errors to pick the worst of}

# MEDIAN

test prediction-median-1 {odd count the middle value, even count the mean of the two middle values, in any order} -body {
    list [prediction::median {3 1 2}] [prediction::median {2 3 1}] [prediction::median {4 1 3 2}] \
        [prediction::median {1 4 2 3}] [prediction::median {7}] [prediction::median {5 6}]
} -result {2 2 2.5 2.5 7 5.5}

test prediction-median-2 {no values fail} -body {
    prediction::median {}
} -returnCodes error -result {no values to take the median of}

test prediction-median-3 {an arc's medians are of the absolute percentages} -body {
    set arc [prediction_summary [list [prediction_delay 100 90] [prediction_delay 100 102] [prediction_delay 100 96]]]
    format %.4g [dict get $arc delay median]
} -result 4

# HISTOGRAM

test prediction-bin-1 {a bin holds its lower edge, below -50 % and from +50 % up have their own bins} -body {
    lmap pct {0 5 -5 4.999 -0.001 45 49.999 50 75 -50 -50.001 -80 -45.5} {prediction::bin $pct}
} -result {0 5 -5 0 -5 45 45 above above -50 below below -50}

test prediction-bin-2 {every bin present and in order, counted} -body {
    prediction::histogram {5 5 -5 -51 50 120 0 -50}
} -result {below 1 -50 1 -45 0 -40 0 -35 0 -30 0 -25 0 -20 0 -15 0 -10 0 -5 1 0 1 5 2 10 0 15 0 20 0 25 0 30 0 35 0 40 0 45 0 above 2}

test prediction-bin-3 {bin labels} -body {
    lmap bin {below -50 -5 0 45 above} {prediction::bin_label $bin}
} -result {{below -50} {-50 to -45} {-5 to 0} {0 to +5} {+45 to +50} {+50 and above}}

test prediction-flavours-1 {each flavour's points, arcs and share within the bound} -body {
    dict map {flavour entry} [prediction::flavours [lmap predicted [prediction_small] {prediction::summary $predicted}]] {
        list [dict get $entry cells] [dict get $entry points] [dict get $entry arcs] [dict get $entry within] \
            [dict get $entry share_pct] [dict filter [dict get $entry histogram] value {[1-9]*}]
    }
} -result {hd {isupply_nand_like 6 2 1 50.0 {-15 1 -5 2 0 2 15 1}} lvt {isupply_chain_lvt 3 1 0 0.0 {-15 1 0 1 30 1}} 5v0 {isupply_chain_5v0 2 1 0 0.0 {below 1 above 1}}}

test prediction-flavours-2 {a flavour without predictions fails} -body {
    prediction::flavours [lmap predicted [lrange [prediction_small] 0 1] {prediction::summary $predicted}]
} -returnCodes error -result {no predictions of the 5v0 flavour}

# FILES

test prediction-file-1 {a predicted file read and checked} -body {
    set predicted [prediction::read_cell [file join $prediction_cases equinv_nand_like.predicted] isupply_nand_like]
    list [dict get $predicted flavour] [llength [dict get $predicted arcs]]
} -result {hd 2}

test prediction-file-2 {a missing predicted file fails naming it} -body {
    prediction::read_cell [file join $prediction_cases equinv_missing.predicted]
} -returnCodes error -match glob -result {file missing: */tests/cases/equinv_missing.predicted}

test prediction-file-3 {a garbled predicted file fails naming it} -body {
    prediction::read_cell [file join $prediction_cases equinv_garbled.predicted]
} -returnCodes error -match glob -result {*/tests/cases/equinv_garbled.predicted: the predictions are not a dict}

test prediction-file-4 {a point lacking a figure fails naming the file and the point} -body {
    prediction::read_cell [file join $prediction_cases equinv_lacking.predicted]
} -returnCodes error -match glob -result {*/tests/cases/equinv_lacking.predicted: isupply_nand_like A/B1 point 2 (input fall 100 ps into 5 fF) lacks measured transition}

test prediction-file-5 {a file of another cell fails} -body {
    prediction::read_cell [file join $prediction_cases equinv_nand_like.predicted] isupply_nor_like
} -returnCodes error -match glob -result {*/equinv_nand_like.predicted: holds the predictions of isupply_nand_like, not of isupply_nor_like}

test prediction-file-6 {garbled entries each fail naming what} -body {
    set good [prediction_cell [list [prediction_arc [list [prediction_delay 20 21]]]]]
    set point [prediction_delay 20 21]
    lmap bad [list [dict remove $good deck_hash] [dict replace $good flavour hvt] [dict replace $good points_from training] \
        [dict replace $good seconds soon] [dict replace $good arcs {}] [dict replace $good pins {A {}}] \
        [dict replace $good arcs [list [prediction_arc [list $point]] [prediction_arc [list $point]]]] \
        [dict replace $good arcs [list [prediction_arc {}]]] \
        [dict replace $good arcs [list [prediction_arc [list [dict replace $point edge up]]]]] \
        [dict replace $good arcs [list [prediction_arc [list [dict replace $point predicted [dict replace [dict get $point predicted] delay fast]]]]]]] {
        catch {prediction::summary $bad} message
        set message
    }
} -result {{isupply_made_up: the predictions lack deck_hash} {isupply_made_up: flavour 'hvt' is not one of hd, lvt, 5v0} {isupply_made_up: points_from 'training' is neither table nor unseen} {isupply_made_up: seconds 'soon' is not a number} {isupply_made_up: no arcs} {isupply_made_up: pin A lacks its predicted capacitance} {isupply_made_up: arc 2 repeats A/B1} {isupply_made_up A/B1: no points} {isupply_made_up A/B1 point 1: edge 'up' is neither rise nor fall} {isupply_made_up A/B1 point 1 (input rise 10 ps into 0.5 fF) predicted delay 'fast' is not a number}}

# PENDING ROWS

# By hand from tests/cases/equinv_*.predicted: A/B1 of the hd cell has its
# delay 17 ps (17 %) and its transition 6 ps (12 %) past at 100 ps into
# 5 fF and its delay 7.2 ps (12 %) at 10 ps into 5 fF, A/B0 is within the
# bound, and the 5 V chain's transition is within it
test prediction-rows-1 {rows of the arcs past the bound, by hand} -body {
    concat {*}[lmap predicted [prediction_small] {prediction::rows [prediction::summary $predicted]}]
} -result {{isupply:equinv:isupply_nand_like/A/B1 {the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 2 of 4 points, worst delay +17 % (+17 ps) at input fall 100 ps into 5 fF, transition -12 % (-6 ps) at input fall 100 ps into 5 fF}} {isupply:equinv:isupply_chain_lvt/A/none {the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 3 of 3 points, worst delay +31 % (+62 ps) at input rise 600 ps into 30 fF, transition -20 % (-24 ps) at input fall 270 ps into 2.2 fF}} {isupply:equinv:isupply_chain_5v0/A/none {the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 2 of 2 points, worst delay -60 % (-60 ps) at input rise 16 ps into 1.85 fF}}}

test prediction-rows-2 {an arc with only its transition past names only the transition} -body {
    prediction::rows [prediction::summary [prediction_cell [list [prediction_arc [list \
        [prediction_point rise 10 0.5 {100 300 200 -150} {101 330 200 -150}]]]]]]
} -result {{isupply:equinv:isupply_made_up/A/B1 {the reduced chain with the second-pass fits misses the bound of 5 % or 2 ps at 1 of 1 points, worst transition +10 % (+30 ps) at input rise 10 ps into 0.5 fF}}}

test prediction-rows-3 {arcs exactly at the bound give no rows} -body {
    prediction::rows [prediction::summary [prediction_cell [list [prediction_arc [list \
        [prediction_delay 300 315] [prediction_delay 4.5 2.5]]]]]]
} -result {}

# REPORT

proc prediction_descriptions {} {
    lmap name {isupply_nand_like isupply_chain_lvt isupply_chain_5v0} {
        dict replace $inverter_like::description name $name
    }
}

proc prediction_report {predictions} {
    split [prediction::report tt $predictions [prediction_descriptions] \
        [dict get $inverter_like::description header] build/reports/equinv_tt.png] \n
}

test prediction-report-1 {the arc table, capacitance against the Liberty's 5 fF, CPU and PNG lines} -body {
    set lines [prediction_report [prediction_small]]
    concat [lsearch -all -inline $lines {| isupply_*| A | * | no |}] \
        [lsearch -all -inline $lines {| isupply_*| A | * | yes |}] \
        [lsearch -all -inline $lines {| isupply_* | A | *.* | 5 | * |}] \
        [lsearch -all -inline $lines {The predictions took *}] [lsearch -all -inline $lines {The histograms *}]
} -result {{| isupply_nand_like | A | B1 | 4 | 2 | +17 % (+17 ps) | 7.5 | -12 % (-6 ps) | 3.5 | peak_vpwr +7 % (+35 uA) | delay at input fall 100 ps into 5 fF | no |} {| isupply_chain_lvt | A | none | 3 | 3 | +31 % (+62 ps) | 12 | -20 % (-24 ps) | 2.5 | peak_vpwr +5 % (+10 uA) | delay at input rise 600 ps into 30 fF | no |} {| isupply_chain_5v0 | A | none | 2 | 2 | -60 % (-60 ps) | 57.5 | -1.25 % (-1 ps) | 1.12 | peak_vpwr +2 % (+10 uA) | delay at input rise 16 ps into 1.85 fF | no |} {| isupply_nand_like | A | B0 | 2 | 0 | -4 % (-1 ps) | 3.5 | +6 % (+0.9 ps) | 4.5 | peak_vgnd -10 % (-9 uA) | delay at input fall 10 ps into 0.5 fF | yes |} {| isupply_nand_like | A | 4.5 | 5 | -10 |} {| isupply_chain_lvt | A | 5.5 | 5 | +10 |} {The predictions took 2 s of Tcl on one thread in all, 1.25 s for isupply_nand_like, 0.5 s for isupply_chain_lvt, 0.25 s for isupply_chain_5v0.} {The histograms are plotted in build/reports/equinv_tt.png.}}

test prediction-report-2 {the run's deck hashes and ngspice, and the histograms} -body {
    set lines [prediction_report [prediction_small]]
    concat [lsearch -all -inline $lines {| isupply_* | ngspice-45 |}] [lsearch -all -inline $lines {| +15 to +20 | *}] \
        [lsearch -all -inline $lines {Points *}]
} -result {{| isupply_nand_like | hd | table (6) | 0123456789abcdef | ngspice-45 |} {| isupply_chain_lvt | lvt | unseen (3) | fedcba9876543210 | ngspice-45 |} {| isupply_chain_5v0 | 5v0 | unseen (2) | 00112233aabbccdd | ngspice-45 |} {| +15 to +20 | 1 |} {| +15 to +20 | 0 |} {| +15 to +20 | 0 |} {Points 6, from isupply_nand_like. Arcs within the bound 1 of 2 (50 %).} {Points 3, from isupply_chain_lvt. Arcs within the bound 0 of 1 (0 %).} {Points 2, from isupply_chain_5v0. Arcs within the bound 0 of 1 (0 %).}}

test prediction-report-3 {a chain judged at its table points fails} -body {
    prediction_report [lreplace [prediction_small] 1 1 [dict replace [lindex [prediction_small] 1] points_from table]]
} -returnCodes error -result {isupply_chain_lvt (lvt) is judged at its table points, not at its unseen points}

test prediction-report-4 {a cell without its characterisation, or with other pins, fails} -body {
    set small [prediction_small]
    list [catch {prediction::report tt $small [lrange [prediction_descriptions] 0 1] \
            [dict get $inverter_like::description header] x.png} message] $message \
        [catch {prediction_report [lreplace $small 0 0 [dict replace [lindex $small 0] pins {A {predicted 4.5e-15} B {predicted 1e-15}}]]} message] $message
} -result {1 {no characterisation of isupply_chain_5v0 to compare its pin capacitance with} 1 {isupply_nand_like: the predictions give pins A, B and the characterisation A}}

test prediction-report-5 {no predictions fail} -body {
    prediction_report {}
} -returnCodes error -result {no predictions at tt}

# PLOT

set prediction_root [file normalize [exec mktemp -d /tmp/isupply-prediction.XXXXXX]]

test prediction-plot-1 {the PNG of a small made-up input is written and not empty} -body {
    set png [plot::equinv $prediction_root tt [prediction_small]]
    set channel [open $png rb]
    set signature [read $channel 8]
    close $channel
    list [expr {$png eq [file join $prediction_root build reports equinv_tt.png]}] [expr {[file size $png] > 1000}] \
        [expr {$signature eq "\x89PNG\r\n\x1a\n"}] \
        [lsort [glob -tails -directory [file join $prediction_root build reports equinv_tt] *]]
} -result {1 1 1 {histograms.dat histograms.gp}}

test prediction-plot-2 {the script names each flavour's deck hash} -body {
    lsearch -all -inline [split [files::read [file join $prediction_root build reports equinv_tt histograms.gp]] \n] {set title *}
} -result {{set title "hd: 6 points, 1 of 2 arcs (50 %) within the bound\ndeck hash 0123456789abcdef"} {set title "lvt: 3 points, 0 of 1 arcs (0 %) within the bound\ndeck hash fedcba9876543210"} {set title "5v0: 2 points, 0 of 1 arcs (0 %) within the bound\ndeck hash 00112233aabbccdd"}}

test prediction-plot-3 {a made-up gnuplot path fails naming it} -body {
    plot::equinv $prediction_root tt [prediction_small] /opt/nokit/bin/gnuplot
} -returnCodes error -result {gnuplot not found: /opt/nokit/bin/gnuplot}

test prediction-plot-4 {a gnuplot error fails naming the script and the error} -body {
    plot::equinv $prediction_root tt [prediction_small] [file join $prediction_cases gnuplot_fails.sh]
} -returnCodes error -match glob -result {gnuplot */gnuplot_fails.sh failed on */build/reports/equinv_tt/histograms.gp: "*histograms.gp" line 1: unknown or ambiguous terminal type}

test prediction-plot-5 {a PNG not written fails, and an earlier PNG does not stand for it} -body {
    plot::equinv $prediction_root tt [prediction_small]
    list [catch {plot::equinv $prediction_root tt [prediction_small] [file join $prediction_cases gnuplot_silent.sh]} message] $message \
        [file exists [file join $prediction_root build reports equinv_tt.png]]
} -match glob -result {1 {gnuplot */gnuplot_silent.sh wrote no PNG */build/reports/equinv_tt.png from */histograms.gp} 0}

test prediction-plot-6 {an empty PNG fails} -body {
    plot::equinv $prediction_root tt [prediction_small] [file join $prediction_cases gnuplot_empty.sh]
} -returnCodes error -match glob -result {gnuplot */gnuplot_empty.sh wrote an empty PNG */build/reports/equinv_tt.png from */histograms.gp}

test prediction-plot-7 {gnuplot past its time is stopped and fails} -setup {
    set saved $plot::seconds
    set plot::seconds 1
} -body {
    plot::equinv $prediction_root tt [prediction_small] [file join $prediction_cases gnuplot_sleeps.sh]
} -cleanup {
    set plot::seconds $saved
} -returnCodes error -match glob -result {gnuplot */gnuplot_sleeps.sh timed out after 1 s on */histograms.gp}

test prediction-plot-8 {deck hashes by their first 16 characters, four a line} -body {
    plot::hashes [list [string repeat 0123456789abcdef 4] b c d e f]
} -result "deck hashes 0123456789abcdef, b, c, d\ne, f"

file delete -force $prediction_root

cleanupTests
