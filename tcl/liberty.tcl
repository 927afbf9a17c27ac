package require Tcl 8.6
namespace eval liberty {}

# UNITS

# Scale from SI to the library's units, read from the kit header
proc liberty::scales {header} {
    set time [kit::unit_scale [dict get $header time_unit]]
    set voltage [kit::unit_scale [dict get $header voltage_unit]]
    lassign [dict get $header capacitive_load_unit] number unit
    set capacitance [expr {$number * [kit::unit_scale 1$unit]}]
    return [dict create time $time capacitance $capacitance \
        energy [expr {$capacitance * $voltage * $voltage}] \
        power [kit::unit_scale [dict get $header leakage_power_unit]]]
}

proc liberty::number {value} {
    return [format %.7g $value]
}

proc liberty::list_text {values scale} {
    return [join [lmap value $values {liberty::number [expr {$value / $scale}]}] ", "]
}

# PROVENANCE

# Hash over the sorted deck keys that fed the library
proc liberty::deck_hash {descriptions} {
    set keys {}
    foreach description $descriptions {
        lappend keys {*}[dict get $description deck_keys]
    }
    return [cache::text_digest [join [lsort -unique $keys] \n]]
}

# TABLES

proc liberty::table_2d {name index_1 index_2 rows scales} {
    set text "                $name (\"isupply_delay\") \{\n"
    append text "                    index_1(\"[liberty::list_text $index_1 [dict get $scales time]]\");\n"
    append text "                    index_2(\"[liberty::list_text $index_2 [dict get $scales capacitance]]\");\n"
    append text "                    values("
    set lines {}
    foreach row $rows {
        lappend lines "\"[join [lmap value $row {liberty::number $value}] {, }]\""
    }
    append text [join $lines ", \\\n                        "] ");\n"
    append text "                \}\n"
    return $text
}

# A figure of an event over the pin's index, in library units
proc liberty::event_table {event edge figure slews loads scale} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set key [list $edge [format %.6g $slew] [format %.6g $load]]
            if {![dict exists [dict get $event table] {*}$key]} {
                error "[dict get $event pin] $edge has no point at $slew s, $load F"
            }
            lappend row [expr {[dict get [dict get $event table] {*}$key $figure] / $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# The input edge of an output edge. A unate sense maps edges both ways alike.
proc liberty::input_edge {sense output_edge} {
    return [logic::output_edge $sense $output_edge]
}

# Timing groups of one input pin: a group with when and sdf_cond for each side
# state, and for each sense one default group holding the sense's slowest state
# point by point.
proc liberty::timing_groups {description pin scales} {
    lassign [dict get $description index $pin] slews loads
    set arcs {}
    foreach event [dict get $description events] {
        if {[dict get $event kind] eq "arc" && [dict get $event pin] eq $pin} {
            lappend arcs $event
        }
    }
    set groups {}
    set by_sense [dict create]
    foreach event $arcs {
        set sense [dict get $event sense]
        set tables [dict create]
        foreach {group output_edge figure scale} {
            cell_rise rise delay time  rise_transition rise transition time
            cell_fall fall delay time  fall_transition fall transition time
        } {
            dict set tables $group [liberty::event_table $event \
                [liberty::input_edge $sense $output_edge] $figure $slews $loads [dict get $scales $scale]]
        }
        dict lappend by_sense $sense $tables
        lappend groups [list [logic::condition [dict get $event side]] $sense $tables]
    }
    dict for {sense table_sets} $by_sense {
        set merged [dict create]
        foreach group {cell_rise rise_transition cell_fall fall_transition} {
            dict set merged $group [measure::slowest [lmap tables $table_sets {dict get $tables $group}]]
        }
        lappend groups [list "" $sense $merged]
    }
    set text ""
    foreach group $groups {
        lassign $group condition sense tables
        append text "            timing () \{\n"
        append text "                related_pin : \"$pin\";\n"
        append text "                timing_sense : \"$sense\";\n"
        append text "                timing_type : \"combinational\";\n"
        if {$condition ne ""} {
            append text "                when : \"$condition\";\n"
            append text "                sdf_cond : \"$condition\";\n"
        }
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            append text [liberty::table_2d $name $slews $loads [dict get $tables $name] $scales]
        }
        append text "            \}\n"
    }
    return $text
}

proc liberty::output_power {description pin scales} {
    lassign [dict get $description index $pin] slews loads
    set text ""
    foreach event [dict get $description events] {
        if {[dict get $event kind] ne "arc" || [dict get $event pin] ne $pin} continue
        set sense [dict get $event sense]
        set condition [logic::condition [dict get $event side]]
        append text "            internal_power () \{\n"
        append text "                related_pin : \"$pin\";\n"
        append text "                related_pg_pin : \"VPWR\";\n"
        if {$condition ne ""} {
            append text "                when : \"$condition\";\n"
        }
        foreach {name output_edge} {rise_power rise fall_power fall} {
            set rows [liberty::event_table $event [liberty::input_edge $sense $output_edge] \
                energy $slews $loads [dict get $scales energy]]
            set table [liberty::table_2d $name $slews $loads $rows $scales]
            append text [string map {isupply_delay isupply_energy} $table]
        }
        append text "            \}\n"
    }
    return $text
}

# Hidden events: input-pin internal power, one table on slew a side state
proc liberty::hidden_power {description pin scales} {
    set slews [dict get $description hidden_slews]
    set text ""
    foreach event [dict get $description events] {
        if {[dict get $event kind] ne "hidden" || [dict get $event pin] ne $pin} continue
        set load [lindex [dict get $description index $pin] 1 0]
        append text "            internal_power () \{\n"
        append text "                related_pg_pin : \"VPWR\";\n"
        append text "                when : \"[logic::condition [dict get $event side]]\";\n"
        foreach {name edge} {rise_power rise fall_power fall} {
            set row [lmap values [liberty::event_table $event $edge energy $slews [list $load] [dict get $scales energy]] {lindex $values 0}]
            append text "                $name (\"isupply_hidden_energy\") \{\n"
            append text "                    index_1(\"[liberty::list_text $slews [dict get $scales time]]\");\n"
            append text "                    values(\"[join [lmap value $row {liberty::number $value}] {, }]\");\n"
            append text "                \}\n"
        }
        append text "            \}\n"
    }
    return $text
}

# Charge over swing at the middle grid point, rise and fall apart, the largest
# over side states
proc liberty::pin_capacitance {description pin vdd scales} {
    set largest [dict create rise 0.0 fall 0.0]
    foreach event [dict get $description events] {
        if {[dict get $event pin] ne $pin} continue
        if {[dict get $event kind] eq "arc"} {
            lassign [dict get $description index $pin] slews loads
            set load [lindex $loads [expr {[llength $loads] / 2}]]
        } else {
            set slews [dict get $description hidden_slews]
            set load [lindex [dict get $description index $pin] 1 0]
        }
        set slew [lindex $slews [expr {[llength $slews] / 2}]]
        foreach edge {rise fall} {
            set point [dict get [dict get $event table] $edge [format %.6g $slew] [format %.6g $load]]
            set capacitance [expr {[dict get $point input_charge] / $vdd}]
            if {$capacitance > [dict get $largest $edge]} {
                dict set largest $edge $capacitance
            }
        }
    }
    set scale [dict get $scales capacitance]
    set rise [expr {[dict get $largest rise] / $scale}]
    set fall [expr {[dict get $largest fall] / $scale}]
    return [list [expr {max($rise, $fall)}] $rise $fall]
}

# CELL AND LIBRARY

proc liberty::cell {corner description scales} {
    set name [dict get $description name]
    set vdd [dict get $corner vdd]
    set text "    cell (\"$name\") \{\n"
    append text "        area : [liberty::number [dict get $description area]];\n"
    set total 0.0
    set count 0
    foreach point [dict get $description leakage] {
        set condition [join [lmap pin [dict get $description inputs] {
            expr {[dict get $point $pin] ? $pin : "!$pin"}
        }] &]
        set power [expr {[dict get $point power] / [dict get $scales power]}]
        append text "        leakage_power () \{\n"
        append text "            related_pg_pin : \"VPWR\";\n"
        append text "            when : \"$condition\";\n"
        append text "            value : [liberty::number $power];\n"
        append text "        \}\n"
        set total [expr {$total + $power}]
        incr count
    }
    append text "        cell_leakage_power : [liberty::number [expr {$total / $count}]];\n"
    foreach {pg type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append text "        pg_pin (\"$pg\") \{\n"
        append text "            pg_type : \"$type\";\n"
        append text "            voltage_name : \"$pg\";\n"
        if {$type in {nwell pwell}} {
            append text "            physical_connection : \"device_layer\";\n"
        } else {
            append text "            related_bias_pin : \"[expr {$pg eq "VPWR" ? "VPB" : "VNB"}]\";\n"
        }
        append text "        \}\n"
    }
    foreach pin [dict get $description inputs] {
        lassign [liberty::pin_capacitance $description $pin $vdd $scales] capacitance rise fall
        append text "        pin (\"$pin\") \{\n"
        append text "            direction : \"input\";\n"
        append text "            related_power_pin : \"VPWR\";\n"
        append text "            related_ground_pin : \"VGND\";\n"
        append text "            capacitance : [liberty::number $capacitance];\n"
        append text "            rise_capacitance : [liberty::number $rise];\n"
        append text "            fall_capacitance : [liberty::number $fall];\n"
        append text [liberty::hidden_power $description $pin $scales]
        append text "        \}\n"
    }
    set output [dict get $description output]
    append text "        pin (\"$output\") \{\n"
    append text "            direction : \"output\";\n"
    append text "            function : \"[dict get $description function]\";\n"
    append text "            related_power_pin : \"VPWR\";\n"
    append text "            related_ground_pin : \"VGND\";\n"
    append text "            max_capacitance : [liberty::number [expr {[dict get $description largest_load] / [dict get $scales capacitance]}]];\n"
    foreach pin [dict get $description inputs] {
        append text [liberty::timing_groups $description $pin $scales]
        append text [liberty::output_power $description $pin $scales]
    }
    append text "        \}\n"
    append text "    \}\n"
    return $text
}

proc liberty::header {corner header name comment} {
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temperature]
    set conditions "[dict get $corner name]_[format %03d [expr {int($temperature)}]]C_[string map {. v} [format %.2f $vdd]]"
    lassign [dict get $header capacitive_load_unit] scale unit
    set text "library (\"$name\") \{\n"
    append text "    comment : \"$comment\";\n"
    append text "    delay_model : \"table_lookup\";\n"
    append text "    technology (\"cmos\");\n"
    foreach attribute {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        append text "    $attribute : \"[dict get $header $attribute]\";\n"
    }
    append text "    capacitive_load_unit ($scale, \"$unit\");\n"
    foreach attribute {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        append text "    $attribute : [dict get $header $attribute];\n"
    }
    append text "    nom_process : 1;\n"
    append text "    nom_voltage : $vdd;\n"
    append text "    nom_temperature : $temperature;\n"
    append text "    operating_conditions (\"$conditions\") \{\n"
    append text "        process : 1;\n"
    append text "        voltage : $vdd;\n"
    append text "        temperature : $temperature;\n"
    append text "    \}\n"
    append text "    default_operating_conditions : \"$conditions\";\n"
    foreach {supply value} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        append text "    voltage_map (\"$supply\", $value);\n"
    }
    append text "    lu_table_template (\"isupply_delay\") \{\n"
    append text "        variable_1 : \"input_net_transition\";\n"
    append text "        variable_2 : \"total_output_net_capacitance\";\n"
    append text "        index_1 (\"1, 2\");\n"
    append text "        index_2 (\"1, 2\");\n"
    append text "    \}\n"
    append text "    power_lut_template (\"isupply_energy\") \{\n"
    append text "        variable_1 : \"input_transition_time\";\n"
    append text "        variable_2 : \"total_output_net_capacitance\";\n"
    append text "        index_1 (\"1, 2\");\n"
    append text "        index_2 (\"1, 2\");\n"
    append text "    \}\n"
    append text "    power_lut_template (\"isupply_hidden_energy\") \{\n"
    append text "        variable_1 : \"input_transition_time\";\n"
    append text "        index_1 (\"1, 2\");\n"
    append text "    \}\n"
    return $text
}

proc liberty::library {corner descriptions} {
    set first [lindex $descriptions 0]
    set header [dict get $first header]
    set scales [liberty::scales $header]
    set comment "isupply-datasheet, deck hash [liberty::deck_hash $descriptions], [dict get $first ngspice]"
    if {[llength $descriptions] == 1} {
        set name [dict get $first name]_[dict get $corner name]
    } else {
        set name isupply_[dict get $corner name]
    }
    set text [liberty::header $corner $header $name $comment]
    foreach description $descriptions {
        append text [liberty::cell $corner $description $scales]
    }
    append text "\}\n"
    return $text
}

# MERGED LIBRARY

# Joins per-cell libraries under one header. The headers must agree but for
# the library name and comment.
proc liberty::split_library {text} {
    set start [string first "\n    cell (" $text]
    set end [string last "\n\}" $text]
    if {$start < 0 || $end < $start} {
        error "library has no cell group"
    }
    return [list [string range $text 0 $start] [string range $text $start+1 $end]]
}

proc liberty::merge {texts name comment} {
    set reference ""
    set cells ""
    foreach text $texts {
        lassign [liberty::split_library $text] header body
        set plain [regsub -all -line {^(library \(.*|    comment : .*)$} $header ""]
        if {$reference eq ""} {
            set reference $plain
            set first $header
        } elseif {$plain ne $reference} {
            error "per-cell library headers differ"
        }
        append cells $body
    }
    set header [regsub -line {^library \(.*$} $first "library (\"$name\") \{"]
    set header [regsub -line {^    comment : .*$} $header "    comment : \"$comment\";"]
    return "$header$cells\}\n"
}
