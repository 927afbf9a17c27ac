# Description of an invented one-input cell with no side pins, like clkinv_8,
# in the form that cell::characterise returns it. Its index is three slews by
# two loads, so that its tables differ in size from xnor_like's.

namespace eval inverter_like {
    variable slews {1e-11 5e-11 1e-10}
    variable loads {1e-15 1e-14}
}

# Points of the one arc: edge -> slew -> load -> figures, in seconds
proc inverter_like::table {sense} {
    variable slews
    variable loads
    set table {}
    foreach edge {rise fall} {
        set output_edge [expr {$sense eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
        foreach slew $slews i {0 1 2} {
            foreach load $loads j {0 1} {
                dict set table $edge $slew $load [dict create edge $edge output_edge $output_edge \
                    slew $slew load $load \
                    delay [expr {(20.0 + 10 * $i + 30 * $j + ($edge eq "rise" ? 2 : 0)) * 1e-12}] \
                    transition [expr {(10.0 + 8 * $i + 25 * $j) * 1e-12}] \
                    energy [expr {(1.0 + $i + 2 * $j) * 1e-15}] input_charge 9e-15]
            }
        }
    }
    return $table
}

proc inverter_like::description {name function sense} {
    variable slews
    variable loads
    set events [list [dict create pin A side {} kind arc sense $sense table [inverter_like::table $sense]]]
    set leakage [list [dict create A 0 power 2e-9] [dict create A 1 power 3e-9]]
    return [dict create name $name netlist $name.sp \
        ports {A VGND VNB VPB VPWR Y} inputs A output Y function $function vdd 1.8 \
        events $events largest_load 1e-14 sweep {1e-15 2e-11 1e-14 9e-11} \
        index [dict create A [list $slews $loads]] \
        hidden_slews $slews leakage $leakage misses {} deck_keys {} \
        header {library isupply_inverter_like input_threshold_pct_rise 50 input_threshold_pct_fall 50
            output_threshold_pct_rise 50 output_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
            slew_derate_from_library 1 nom_voltage 1.8 nom_temperature 25
            time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
            pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf}} \
        ngspice ngspice-45 area 4.3792]
}

set inverter_like::description [inverter_like::description isupply_inverter_like "!A" negative_unate]
set inverter_like::buffer [inverter_like::description isupply_buffer_like "A" positive_unate]
