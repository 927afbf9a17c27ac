# Description of an invented three-input cell whose function is !(A^B^C), in
# the form that cell::characterise returns it. Each pin has two side states of
# each sense. Pin A's delays and transitions are chosen so that the slowest
# state of a sense changes from point to point, and so that the largest over
# all four states differs from the largest over either sense.

namespace eval xnor_like {
    variable slews {1e-11 1e-10}
    variable loads {1e-15 1e-14}

    # Pin A in ps by side state and input edge, rows by slew, columns by load
    variable chosen {
        B0C0 {fall {delay {{30 52} {61 70}} transition {{12 40} {25 55}}}
              rise {delay {{25 44} {50 66}} transition {{10 33} {22 46}}}}
        B1C1 {fall {delay {{34 49} {58 75}} transition {{15 38} {27 50}}}
              rise {delay {{23 47} {58 64}} transition {{11 31} {24 45}}}}
        B0C1 {rise {delay {{41 50} {57 80}} transition {{14 42} {23 58}}}
              fall {delay {{28 45} {55 63}} transition {{9 35} {21 44}}}}
        B1C0 {rise {delay {{38 55} {60 72}} transition {{16 39} {26 52}}}
              fall {delay {{27 48} {51 69}} transition {{12 34} {20 47}}}}
    }

    # Pins B and C share one set of tables
    variable filler {
        rise {delay {{20 40} {50 60}} transition {{10 30} {20 40}}}
        fall {delay {{22 42} {52 62}} transition {{11 31} {21 41}}}
    }
}

# Points of one event: edge -> slew -> load -> figures, in seconds
proc xnor_like::table {sense figures} {
    variable slews
    variable loads
    set table {}
    foreach edge {rise fall} {
        set output_edge [expr {$sense eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
        foreach slew $slews i {0 1} {
            foreach load $loads j {0 1} {
                dict set table $edge $slew $load [dict create edge $edge output_edge $output_edge \
                    slew $slew load $load \
                    delay [expr {[lindex [dict get $figures $edge delay] $i $j] * 1e-12}] \
                    transition [expr {[lindex [dict get $figures $edge transition] $i $j] * 1e-12}] \
                    energy [expr {(2.0 + $i + $j) * 1e-15}] input_charge 3.6e-15]
            }
        }
    }
    return $table
}

proc xnor_like::description {} {
    variable slews
    variable loads
    variable chosen
    variable filler
    set pins {A B C}
    set events {}
    foreach pin $pins {
        set others [lsearch -all -inline -exact -not $pins $pin]
        foreach code {0 1 2 3} {
            set side [dict create [lindex $others 0] [expr {$code >> 1}] [lindex $others 1] [expr {$code & 1}]]
            set sense [expr {([dict get $side [lindex $others 0]] ^ [dict get $side [lindex $others 1]]) ? "positive_unate" : "negative_unate"}]
            set state [join [lmap {name level} $side {string cat $name $level}] ""]
            set figures [expr {$pin eq "A" ? [dict get $chosen $state] : $filler}]
            lappend events [dict create pin $pin side $side kind arc sense $sense \
                table [xnor_like::table $sense $figures]]
        }
    }
    set leakage {}
    for {set code 0} {$code < 8} {incr code} {
        lappend leakage [dict create A [expr {($code >> 2) & 1}] B [expr {($code >> 1) & 1}] \
            C [expr {$code & 1}] power [expr {(1.0 + 0.1 * $code) * 1e-9}]]
    }
    return [dict create name isupply_xnor3_like netlist isupply_xnor3_like.sp \
        ports {A B C VGND VNB VPB VPWR Y} inputs $pins output Y function "!(A^B^C)" vdd 1.8 \
        events $events largest_load 1e-14 sweep {1e-15 2e-11 1e-14 9e-11} \
        index [dict create A [list $slews $loads] B [list $slews $loads] C [list $slews $loads]] \
        hidden_slews $slews leakage $leakage misses {} deck_keys {} \
        header {library isupply_xnor3_like input_threshold_pct_rise 50 input_threshold_pct_fall 50
            output_threshold_pct_rise 50 output_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
            slew_derate_from_library 1 nom_voltage 1.8 nom_temperature 25
            time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
            pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf}} \
        ngspice ngspice-45 area 8.7584]
}

set xnor_like::description [xnor_like::description]
