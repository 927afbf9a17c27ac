package require Tcl 8.6
namespace eval liberty {}

# UNITS

# SI to library units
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

# Hash over the deck keys
proc liberty::deck_hash {descriptions} {
    set keys {}
    foreach description $descriptions {
        lappend keys {*}[dict get $description deck_keys]
    }
    return [cache::text_digest [join [lsort -unique $keys] \n]]
}

# TEMPLATES

# One template a kind and size. Every table carries its own index_1 and
# index_2, so a template's indexes only give the number of points, as
# ordinals. ABC stops on a table whose index length differs from its
# template's.
proc liberty::template_name {kind args} {
    switch -- $kind {
        delay - energy - driver_waveform { set counts 2 }
        hidden_energy  { set counts 1 }
        default        { error "unknown table kind $kind" }
    }
    if {[llength $args] != $counts} {
        error "a $kind template takes $counts point counts, not [llength $args]"
    }
    return isupply_${kind}_[join $args x]
}

# Kind and point counts of a template name
proc liberty::template_size {name} {
    if {[regexp {^isupply_(delay|energy|driver_waveform)_([1-9][0-9]*)x([1-9][0-9]*)$} $name -> kind rows columns]} {
        return [list $kind $rows $columns]
    }
    if {[regexp {^isupply_(hidden_energy)_([1-9][0-9]*)$} $name -> kind points]} {
        return [list $kind $points]
    }
    error "unknown template $name"
}

proc liberty::ordinals {count} {
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend values $i
    }
    return [join $values ", "]
}

proc liberty::template {name} {
    lassign [liberty::template_size $name] kind count_1 count_2
    switch -- $kind {
        delay {
            set text "    lu_table_template (\"$name\") \{\n"
            append text "        variable_1 : \"input_net_transition\";\n"
            append text "        variable_2 : \"total_output_net_capacitance\";\n"
        }
        energy {
            set text "    power_lut_template (\"$name\") \{\n"
            append text "        variable_1 : \"input_transition_time\";\n"
            append text "        variable_2 : \"total_output_net_capacitance\";\n"
        }
        hidden_energy {
            set text "    power_lut_template (\"$name\") \{\n"
            append text "        variable_1 : \"input_transition_time\";\n"
        }
        driver_waveform {
            set text "    lu_table_template (\"$name\") \{\n"
            append text "        variable_1 : \"input_net_transition\";\n"
            append text "        variable_2 : \"normalized_voltage\";\n"
        }
    }
    append text "        index_1 (\"[liberty::ordinals $count_1]\");\n"
    if {$count_2 ne ""} {
        append text "        index_2 (\"[liberty::ordinals $count_2]\");\n"
    }
    append text "    \}\n"
    return $text
}

# Order by kind and size
proc liberty::template_compare {a b} {
    set kinds {delay energy hidden_energy driver_waveform}
    set key_a [liberty::template_size $a]
    set key_b [liberty::template_size $b]
    lset key_a 0 [lsearch $kinds [lindex $key_a 0]]
    lset key_b 0 [lsearch $kinds [lindex $key_b 0]]
    foreach x $key_a y $key_b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

proc liberty::template_order {names} {
    return [lsort -unique -command liberty::template_compare $names]
}

# Templates the tables use
proc liberty::used_templates {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line \
        {^ +(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("([^"]*)"\) \{$} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# The characterisation's input edge at the least and greatest grid slew.
# Times scale with the slew, so OpenSTA's interpolation between the two is
# exact.
proc liberty::driver_waveform {corner header scales} {
    set context [dict create header $header]
    set unit [dict get $corner slew minimum]
    set rise [job::ramp $context $unit rise]
    set fall [job::ramp $context $unit fall]
    if {$rise != $fall} {
        error [format {a %.4g ps slew gives a ramp of %.4g ps rising and %.4g ps falling, and one driver waveform serves both} \
            [expr {$unit * 1e12}] [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    }
    set shape [deck::edge_shape [dict get $corner edge blend] [dict get $corner edge segments]]
    set slews [list [dict get $corner slew minimum] [dict get $corner slew maximum]]
    set name [liberty::template_name driver_waveform [llength $slews] [llength $shape]]
    set rows {}
    foreach slew $slews {
        set ramp [job::ramp $context $slew rise]
        lappend rows "\"[liberty::list_text [lmap point $shape {expr {[lindex $point 0] * $ramp}}] [dict get $scales time]]\""
    }
    set text "    normalized_driver_waveform (\"$name\") \{\n"
    append text "        index_1 (\"[liberty::list_text $slews [dict get $scales time]]\");\n"
    append text "        index_2 (\"[liberty::list_text [lmap point $shape {lindex $point 1}] 1]\");\n"
    append text "        values ([join $rows ", \\\n            "]);\n"
    append text "    \}\n"
    return [dict create name $name text $text]
}

# TABLES

proc liberty::table_2d {name kind index_1 index_2 rows scales} {
    set template [liberty::template_name $kind [llength $index_1] [llength $index_2]]
    set text "                $name (\"$template\") \{\n"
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

# Event figure over the index
proc liberty::event_table {event edge figure slews loads scale} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set key [list $edge [grid::key $slew] [grid::key $load]]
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
# point by point. A pin without side pins has only the default group.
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
        if {[dict size [dict get $event side]] > 0} {
            lappend groups [list [logic::condition [dict get $event side]] $sense $tables]
        }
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
            append text [liberty::table_2d $name delay $slews $loads [dict get $tables $name] $scales]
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
            append text [liberty::table_2d $name energy $slews $loads $rows $scales]
        }
        append text "            \}\n"
    }
    return $text
}

# Hidden-event internal power
proc liberty::hidden_power {description pin scales} {
    set slews [dict get $description hidden_slews]
    set text ""
    foreach event [dict get $description events] {
        if {[dict get $event kind] ne "hidden" || [dict get $event pin] ne $pin} continue
        if {[dict size [dict get $event side]] == 0} {
            error "hidden event of pin $pin has no side state"
        }
        set load [lindex [dict get $description index $pin] 1 0]
        append text "            internal_power () \{\n"
        append text "                related_pg_pin : \"VPWR\";\n"
        append text "                when : \"[logic::condition [dict get $event side]]\";\n"
        foreach {name edge} {rise_power rise fall_power fall} {
            set row [lmap values [liberty::event_table $event $edge energy $slews [list $load] [dict get $scales energy]] {lindex $values 0}]
            append text "                $name (\"[liberty::template_name hidden_energy [llength $slews]]\") \{\n"
            append text "                    index_1(\"[liberty::list_text $slews [dict get $scales time]]\");\n"
            append text "                    values(\"[join [lmap value $row {liberty::number $value}] {, }]\");\n"
            append text "                \}\n"
        }
        append text "            \}\n"
    }
    return $text
}

# Pin capacitance over side states
proc liberty::pin_capacitance {description pin vdd scales} {
    set largest [dict create]
    set least [dict create]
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
            set point [dict get [dict get $event table] $edge [grid::key $slew] [grid::key $load]]
            set capacitance [expr {[dict get $point input_charge] / $vdd}]
            if {![dict exists $largest $edge] || $capacitance > [dict get $largest $edge]} {
                dict set largest $edge $capacitance
            }
            if {![dict exists $least $edge] || $capacitance < [dict get $least $edge]} {
                dict set least $edge $capacitance
            }
        }
    }
    if {[dict size $largest] == 0} {
        error "pin $pin has no events"
    }
    set scale [dict get $scales capacitance]
    set rise [expr {[dict get $largest rise] / $scale}]
    set fall [expr {[dict get $largest fall] / $scale}]
    return [dict create capacitance [expr {max($rise, $fall)}] rise $rise fall $fall \
        rise_least [expr {[dict get $least rise] / $scale}] \
        fall_least [expr {[dict get $least fall] / $scale}]]
}

# The largest slew of the grid in library units. Every pin's index must end
# there, so that max_transition is the edge of the characterised range.
proc liberty::max_transition {corner descriptions scales} {
    set maximum [dict get $corner slew maximum]
    foreach description $descriptions {
        foreach pin [dict get $description inputs] {
            set ends [list [lindex [dict get $description index $pin] 0 end]]
            if {[dict exists $description hidden_slews]} {
                lappend ends [lindex [dict get $description hidden_slews] end]
            }
            foreach end $ends {
                if {$end eq "" || abs($end - $maximum) > 1e-9 * $maximum} {
                    error "[dict get $description name] pin $pin index ends at $end s, not at the slew maximum $maximum s"
                }
            }
        }
    }
    return [expr {$maximum / [dict get $scales time]}]
}

# Provenance and energy convention
proc liberty::comment {descriptions} {
    set first [lindex $descriptions 0]
    set text "isupply-datasheet, deck hash [liberty::deck_hash $descriptions], [dict get $first ngspice]."
    append text " Internal energy takes the load's C VDD^2 off the rising output edge only, none off the falling edge."
    return $text
}

# CELL AND LIBRARY

proc liberty::cell {corner description scales max_transition} {
    set name [dict get $description name]
    set vdd [dict get $corner vdd]
    set text "    cell (\"$name\") \{\n"
    if {[dict exists $description area]} {
        append text "        area : [liberty::number [dict get $description area]];\n"
    }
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
        set capacitance [liberty::pin_capacitance $description $pin $vdd $scales]
        append text "        pin (\"$pin\") \{\n"
        append text "            direction : \"input\";\n"
        append text "            related_power_pin : \"VPWR\";\n"
        append text "            related_ground_pin : \"VGND\";\n"
        append text "            capacitance : [liberty::number [dict get $capacitance capacitance]];\n"
        append text "            rise_capacitance : [liberty::number [dict get $capacitance rise]];\n"
        append text "            fall_capacitance : [liberty::number [dict get $capacitance fall]];\n"
        foreach edge {rise fall} {
            set least [liberty::number [dict get $capacitance ${edge}_least]]
            set largest [liberty::number [dict get $capacitance $edge]]
            append text "            ${edge}_capacitance_range ($least, $largest);\n"
        }
        append text "            max_transition : [liberty::number $max_transition];\n"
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
    append text "            max_transition : [liberty::number $max_transition];\n"
    foreach pin [dict get $description inputs] {
        append text [liberty::timing_groups $description $pin $scales]
        append text [liberty::output_power $description $pin $scales]
    }
    append text "        \}\n"
    append text "    \}\n"
    return $text
}

proc liberty::header {corner header name comment max_transition templates} {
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
    append text "    default_max_transition : [liberty::number $max_transition];\n"
    foreach {supply value} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        append text "    voltage_map (\"$supply\", $value);\n"
    }
    set waveform [liberty::driver_waveform $corner $header [liberty::scales $header]]
    foreach template [liberty::template_order [concat $templates [dict get $waveform name]]] {
        append text [liberty::template $template]
    }
    append text [dict get $waveform text]
    return $text
}

proc liberty::library {corner descriptions} {
    # One supply a library, the cells' own
    set supplies [lsort -unique -real [lmap description $descriptions {dict get $description vdd}]]
    if {[llength $supplies] != 1} {
        error "cells at each of [join $supplies { and }] V cannot share one library"
    }
    dict set corner vdd [lindex $supplies 0]
    set first [lindex $descriptions 0]
    set header [dict get $first header]
    set scales [liberty::scales $header]
    if {[llength $descriptions] == 1} {
        set name [dict get $first name]_[dict get $corner name]
    } else {
        set name isupply_[dict get $corner name]
    }
    set max_transition [liberty::max_transition $corner $descriptions $scales]
    set cells ""
    foreach description $descriptions {
        append cells [liberty::cell $corner $description $scales $max_transition]
    }
    set text [liberty::header $corner $header $name [liberty::comment $descriptions] \
        $max_transition [liberty::used_templates $cells]]
    append text $cells "\}\n"
    return $text
}

# MERGED LIBRARY

# Joins per-cell libraries under one header. The headers must agree but for
# the library name, the comment and the templates. The merged header declares
# the templates of every cell, and a template declared by two libraries must
# read the same in both.
proc liberty::split_library {text} {
    set start [string first "\n    cell (" $text]
    set end [string last "\n\}" $text]
    if {$start < 0 || $end < $start} {
        error "library has no cell group"
    }
    return [list [string range $text 0 $start] [string range $text $start+1 $end]]
}

# Header and templates apart
proc liberty::split_templates {header} {
    set pattern {\n    (?:lu_table_template|power_lut_template) \("([^"]*)"\) \{\n(?:        [^\n]*\n)*?    \}(?=\n)}
    set templates [dict create]
    foreach {group name} [regexp -all -inline $pattern $header] {
        if {[dict exists $templates $name]} {
            error "template $name is declared twice"
        }
        dict set templates $name "[string range $group 1 end]\n"
    }
    set rest [regsub -all $pattern $header ""]
    if {[regexp -line {^.*_template.*$} $rest line]} {
        error "unreadable template group: $line"
    }
    return [list $rest $templates]
}

proc liberty::merge {texts name comment} {
    set reference ""
    set cells ""
    set templates [dict create]
    set owners [dict create]
    foreach text $texts {
        lassign [liberty::split_library $text] header body
        if {![regexp -line {^library \("([^"]*)"\) \{$} $header -> library]} {
            error "library has no name"
        }
        lassign [liberty::split_templates $header] rest declared
        set plain [regsub -all -line {^(library \(.*|    comment : .*)$} $rest ""]
        if {$reference eq ""} {
            set reference $plain
            set first $library
            set first_header $rest
        } elseif {$plain ne $reference} {
            error "headers of $first and $library differ"
        }
        foreach template [liberty::used_templates $body] {
            if {![dict exists $declared $template]} {
                error "$library uses template $template but does not declare it"
            }
        }
        dict for {template group} $declared {
            if {[dict exists $templates $template]} {
                if {[dict get $templates $template] ne $group} {
                    error "template $template differs between [dict get $owners $template] and $library"
                }
            } else {
                dict set templates $template $group
                dict set owners $template $library
            }
        }
        append cells $body
    }
    set header [regsub -line {^library \(.*$} $first_header "library (\"$name\") \{"]
    set header [regsub -line {^    comment : .*$} $header "    comment : \"$comment\";"]
    # The driver waveform follows the templates, its own among them
    set pattern {\n    normalized_driver_waveform \("[^"]*"\) \{\n(?:        [^\n]*\n)*?    \}(?=\n)}
    set waveforms [regexp -all -inline $pattern $header]
    set header [regsub -all $pattern $header ""]
    foreach template [liberty::template_order [dict keys $templates]] {
        append header [dict get $templates $template]
    }
    foreach waveform $waveforms {
        append header "[string range $waveform 1 end]\n"
    }
    return "$header$cells\}\n"
}

# ABC

# Runs ABC's Liberty reader on a library. Returns parsed, too-few-classes or
# failed, with the reason. ABC exits 0 after most failures, so every line it
# prints must be one we know, and it must have read every cell of the file.
# ABC refuses a library of fewer than three cell classes after parsing it.
proc liberty::abc_read {path {program yosys-abc} {seconds 60}} {
    if {![file isfile $path]} {
        return [list failed "no library at $path"]
    }
    if {[regexp {[\s"';]} $path]} {
        return [list failed "ABC cannot take the path $path"]
    }
    set cells [regexp -all -line {^\s*cell\s*\(} [files::read $path]]
    if {$cells == 0} {
        return [list failed "no cell group in $path"]
    }
    set errors [file tempfile error_path]
    close $errors
    set status [catch {
        exec timeout --kill-after=5 $seconds $program -c "read_lib $path" 2> $error_path
    } output options]
    set error_text [files::read $error_path]
    file delete $error_path
    set error_lines [lsearch -all -inline -not -exact [split [string trim $error_text] \n] ""]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            return [list failed "$program timed out after $seconds s"]
        }
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {126 127}} {
            return [list failed "$program cannot be run: [join $error_lines { }]"]
        }
        if {[llength $error_lines] > 0} {
            return [list failed [lindex $error_lines 0]]
        }
        return [list failed "$program stopped: $output"]
    }

    set read ""
    set classes ""
    foreach line [split $output \n] {
        if {$line eq "" || [string match "======== ABC command line *" $line]} continue
        if {[regexp {^Library ".*" from ".*" has ([0-9]+) cells \(([0-9]+) skipped:} $line -> count skipped]} {
            set read [expr {$count + $skipped}]
        } elseif {![regexp {^Warnings: genlib library reader cannot detect the .* gates?\.$} $line]
                && $line ne "Some parts of the supergate-based technology mapper may not work correctly."} {
            return [list failed $line]
        }
    }
    foreach line $error_lines {
        if {![regexp {^Library with only ([0-9]+) cell classes cannot be used\.$} $line -> classes]} {
            return [list failed $line]
        }
    }
    if {$read eq ""} {
        return [list failed "ABC reported no library"]
    }
    if {$read != $cells} {
        return [list failed "ABC read $read of the $cells cells in $path"]
    }
    if {$classes ne ""} {
        if {$classes >= 3} {
            return [list failed "ABC refused $classes cell classes"]
        }
        return [list too-few-classes "ABC found $classes cell classes and needs three"]
    }
    return [list parsed "ABC read $cells cells"]
}

# ABC on every library
proc liberty::abc_folder {folder {program yosys-abc}} {
    set paths [lsort [glob -nocomplain -directory $folder -- cells/*.lib chains/*.lib merged/*.lib]]
    if {[llength $paths] == 0} {
        return [list [list "failed $folder: no library"] 1]
    }
    set lines {}
    set failed 0
    foreach path $paths {
        lassign [liberty::abc_read $path $program] outcome reason
        lappend lines "$outcome $path: $reason"
        if {$outcome ni {parsed too-few-classes}} {
            incr failed
        }
    }
    return [list $lines $failed]
}
