package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/logic characterise/measure run/cache characterise/grid run/deck run/job write/liberty} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases xnor_like.tcl]
source [file join $project tests cases inverter_like.tcl]

# Timing groups of one related pin: when, sdf_cond, sense and the four tables
proc timing_groups {text pin} {
    set groups {}
    set depth 0
    foreach line [split $text \n] {
        if {$depth == 0 && [regexp {^\s*timing \(\) \{$} $line]} {
            set group ""
        }
        if {[info exists group]} {
            append group $line \n
            incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
            if {$depth > 0} continue
            regexp {related_pin : "([^"]*)"} $group -> related
            regexp {timing_sense : "([^"]*)"} $group -> sense
            set when ""
            set condition ""
            regexp {when : "([^"]*)"} $group -> when
            regexp {sdf_cond : "([^"]*)"} $group -> condition
            set tables {}
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                regexp "$name \\(\[^)\]*\\) \\x7b\[^\\x7d\]*values\\((\[^)\]*)\\)" $group -> values
                dict set tables $name [lmap row [regexp -all -inline {"[^"]*"} $values] {
                    split [string map {{"} {} { } {}} $row] ,
                }]
            }
            if {$related eq $pin} {
                lappend groups [dict create when $when sdf_cond $condition sense $sense tables $tables]
            }
            unset group
        }
    }
    return $groups
}

# Point by point the largest over the named states of pin A, ps to ns
proc sense_maximum {states input_edge figure} {
    set result {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} {
            set largest -inf
            foreach state $states {
                set value [lindex [dict get $xnor_like::chosen $state $input_edge $figure] $i $j]
                set largest [expr {max($largest, $value)}]
            }
            lappend row [expr {$largest / 1000.0}]
        }
        lappend result $row
    }
    return $result
}

# Each default table against the largest over its own sense. Output rise
# comes from input fall on a negative_unate arc and from input rise on a
# positive_unate one.
proc default_mismatches {groups} {
    set states {negative_unate {B0C0 B1C1} positive_unate {B0C1 B1C0}}
    set mismatches {}
    foreach group $groups {
        if {[dict get $group when] ne ""} continue
        set sense [dict get $group sense]
        set rise_from [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
        set fall_from [expr {$sense eq "negative_unate" ? "rise" : "fall"}]
        foreach {name edge figure} [list cell_rise $rise_from delay rise_transition $rise_from transition \
            cell_fall $fall_from delay fall_transition $fall_from transition] {
            set expected [sense_maximum [dict get $states $sense] $edge $figure]
            set written [dict get $group tables $name]
            foreach expected_row $expected written_row $written {
                foreach a $expected_row b $written_row {
                    if {$b eq "" || abs($a - $b) > 1e-9} {
                        lappend mismatches [list $sense $name $expected $written]
                    }
                }
            }
        }
    }
    return $mismatches
}

set description $xnor_like::description
set scales [liberty::scales [dict get $description header]]
set reversed [dict replace $description events [lreverse [dict get $description events]]]

# Both invented grids end at 100 ps
set liberty_corner {name tt vdd 1.8 temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16}}

proc written {description} {
    liberty::cell $::liberty_corner $description $::scales 0.1
}

test liberty-case-1 {the case: slowest state changes within a sense, and senses differ} -body {
    set findings {}
    foreach output_edge {rise fall} {
        set negative_edge [expr {$output_edge eq "rise" ? "fall" : "rise"}]
        foreach figure {delay transition} {
            foreach {states edge} [list {B0C0 B1C1} $negative_edge {B0C1 B1C0} $output_edge] {
                set first [concat {*}[dict get $xnor_like::chosen [lindex $states 0] $edge $figure]]
                set second [concat {*}[dict get $xnor_like::chosen [lindex $states 1] $edge $figure]]
                set winners [lmap a $first b $second {expr {$a > $b}}]
                lappend findings [expr {0 in $winners && 1 in $winners}]
            }
            set negative [sense_maximum {B0C0 B1C1} $negative_edge $figure]
            set positive [sense_maximum {B0C1 B1C0} $output_edge $figure]
            set both [lmap n $negative p $positive {lmap a $n b $p {expr {max($a, $b)}}}]
            lappend findings [expr {$both ne $negative && $both ne $positive}]
        }
    }
    lsort -unique $findings
} -result 1

test liberty-groups-1 {one group with when and sdf_cond a side state} -body {
    lsort [lmap group [timing_groups [written $description] A] {
        if {[dict get $group when] eq ""} continue
        list [dict get $group when] [dict get $group sdf_cond] [dict get $group sense]
    }]
} -result {{!B&!C !B&!C negative_unate} {!B&C !B&C positive_unate} {B&!C B&!C positive_unate} {B&C B&C negative_unate}}

test liberty-groups-2 {one default group a sense, none non_unate} -body {
    set text [written $description]
    list [lsort [lmap group [timing_groups $text A] {
        if {[dict get $group when] ne ""} continue
        dict get $group sense
    }]] [string first non_unate $text]
} -result {{negative_unate positive_unate} -1}

test liberty-groups-3 {default tables are the largest over their own sense} -body {
    default_mismatches [timing_groups [written $description] A]
} -result {}

test liberty-groups-4 {states in the other order give the same groups} -body {
    set groups [timing_groups [written $description] A]
    set reversed_groups [timing_groups [written $reversed] A]
    list [default_mismatches $reversed_groups] [expr {[lsort $groups] eq [lsort $reversed_groups]}]
} -result {{} 1}

# WHEN OF EACH GROUP

# The when of every timing or internal_power group related to a pin, "" for a
# group without one
proc group_whens {text kind pin} {
    set whens {}
    set depth 0
    foreach line [split $text \n] {
        if {$depth == 0 && [regexp "^\\s*$kind \\(\\) \\x7b$" $line]} {
            set group ""
        }
        if {[info exists group]} {
            append group $line \n
            incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
            if {$depth > 0} continue
            set when ""
            regexp {when : "([^"]*)"} $group -> when
            if {[regexp {related_pin : "([^"]*)"} $group -> related] && $related eq $pin} {
                lappend whens $when
            }
            unset group
        }
    }
    return $whens
}

test liberty-groups-5 {a pin without side pins has one timing group, without when} -body {
    group_whens [written $inverter_like::description] timing A
} -result {{}}

test liberty-groups-6 {a pin without side pins has one internal_power group, without when} -body {
    group_whens [written $inverter_like::description] internal_power A
} -result {{}}

test liberty-groups-7 {internal_power of a pin with side pins: one group a state, each with when} -body {
    lsort [group_whens [written $description] internal_power A]
} -result {!B&!C !B&C B&!C B&C}

test liberty-groups-8 {a hidden event without a side state fails} -body {
    set table {}
    foreach edge {rise fall} {
        foreach slew [dict get $inverter_like::description hidden_slews] {
            dict set table $edge $slew 1e-15 [dict create energy 1e-15 input_charge 1.8e-15]
        }
    }
    set hidden [dict create pin A side {} kind hidden table $table]
    written [dict replace $inverter_like::description events \
        [list {*}[dict get $inverter_like::description events] $hidden]]
} -returnCodes error -result {hidden event of pin A has no side state}

# TEMPLATES

# xnor_like with one hidden event on pin A, input charge 1.8 fC
proc with_hidden {description} {
    set table {}
    foreach edge {rise fall} {
        foreach slew [dict get $description hidden_slews] {
            dict set table $edge $slew 1e-15 [dict create energy 1e-15 input_charge 1.8e-15]
        }
    }
    set hidden [dict create pin A side {B 1 C 1} kind hidden table $table]
    return [dict replace $description events [list {*}[dict get $description events] $hidden]]
}

# Template name -> index point counts, from the declarations in a header
proc declared_templates {text} {
    set templates {}
    foreach {group name body} [regexp -all -inline \
        {(?:lu_table_template|power_lut_template) \("([^"]*)"\) \{([^\}]*)\}} $text] {
        set counts {}
        foreach index {index_1 index_2} {
            if {[regexp "$index \\(\"(\[^\"\]*)\"\\)" $body -> values]} {
                lappend counts [llength [split $values ,]]
            }
        }
        dict set templates $name $counts
    }
    return $templates
}

# Tables whose own index or value count disagrees with their template's
proc template_mismatches {text} {
    set templates [declared_templates $text]
    set mismatches {}
    set tables [regexp -all -inline \
        {(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("([^"]*)"\) \{([^\}]*)\}} $text]
    foreach {group name body} $tables {
        set counts {}
        foreach index {index_1 index_2} {
            if {[regexp "$index\\(\"(\[^\"\]*)\"\\)" $body -> values]} {
                lappend counts [llength [split $values ,]]
            }
        }
        regexp {values\((.*)\);} $body -> values
        set count [llength [split [string map {{"} {} "\\\n" {}} $values] ,]]
        set product 1
        foreach points $counts {
            set product [expr {$product * $points}]
        }
        if {![dict exists $templates $name] || [dict get $templates $name] ne $counts || $count != $product} {
            lappend mismatches [list $name $counts $count]
        }
    }
    return [list [expr {[llength $tables] / 3}] $mismatches]
}

test liberty-templates-1 {one template a kind and size, with as many points as the tables} -body {
    declared_templates [liberty::library $liberty_corner [list [with_hidden $description]]]
} -result {isupply_delay_2x2 {2 2} isupply_energy_2x2 {2 2} isupply_hidden_energy_2 2 isupply_driver_waveform_2x34 {2 34}}

test liberty-templates-2 {every table's template is declared with the table's own point counts} -body {
    lmap library [list [list [with_hidden $description]] [list $inverter_like::description] \
        [list $inverter_like::description [with_hidden $description]]] {
        lindex [template_mismatches [liberty::library $liberty_corner $library]] 1
    }
} -result {{} {} {}}

test liberty-templates-3 {the mismatch finder sees a table whose size differs from its template} -body {
    set text [liberty::library $liberty_corner [list $inverter_like::description]]
    template_mismatches [regsub {cell_rise \("isupply_delay_3x2"\)} $text {cell_rise ("isupply_delay_2x2")}]
} -result {6 {{isupply_delay_2x2 {3 2} 6}}}

test liberty-templates-4 {templates by kind, then rows, then columns} -body {
    liberty::template_order {isupply_hidden_energy_7 isupply_energy_12x12 isupply_delay_12x7
        isupply_delay_7x12 isupply_delay_12x12 isupply_hidden_energy_12 isupply_delay_7x12}
} -result {isupply_delay_7x12 isupply_delay_12x7 isupply_delay_12x12 isupply_energy_12x12 isupply_hidden_energy_7 isupply_hidden_energy_12}

test liberty-templates-5 {a template name without its size fails} -body {
    liberty::template_order {isupply_delay_2x2 isupply_delay}
} -returnCodes error -result {unknown template isupply_delay}

test liberty-templates-6 {a template text} -body {
    liberty::template isupply_energy_3x2
} -result {    power_lut_template ("isupply_energy_3x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
}

# MERGED LIBRARY

set xnor_text [liberty::library $liberty_corner [list [with_hidden $description]]]
set inverter_text [liberty::library $liberty_corner [list $inverter_like::description]]

test liberty-merge-1 {the merged header declares the templates of every cell} -body {
    set merged [liberty::merge [list $xnor_text $inverter_text] isupply_tt {merged comment}]
    list [dict keys [declared_templates $merged]] [template_mismatches $merged] \
        [regexp -all -line {^library \("isupply_tt"\) \{$} $merged] \
        [regexp -all -line {^    comment : "merged comment";$} $merged]
} -result {{isupply_delay_2x2 isupply_delay_3x2 isupply_energy_2x2 isupply_energy_3x2 isupply_hidden_energy_2 isupply_driver_waveform_2x34} {104 {}} 1 1}

test liberty-merge-2 {the libraries in the other order give the same header} -body {
    set forward [liberty::merge [list $xnor_text $inverter_text] isupply_tt comment]
    set backward [liberty::merge [list $inverter_text $xnor_text] isupply_tt comment]
    expr {[lindex [liberty::split_library $forward] 0] eq [lindex [liberty::split_library $backward] 0]}
} -result 1

test liberty-merge-3 {a merge of one library is that library under another name and comment} -body {
    set merged [liberty::merge [list $inverter_text] isupply_tt comment]
    set pattern {^(library \(.*|    comment : .*)$}
    expr {[regsub -all -line $pattern $merged ""] eq [regsub -all -line $pattern $inverter_text ""]}
} -result 1

test liberty-merge-4 {one template name with two texts fails} -body {
    set changed [string map {{index_1 ("1, 2");} {index_1 ("1, 3");}} $xnor_text]
    set other [string map {isupply_xnor3_like_tt isupply_other_tt isupply_xnor3_like isupply_other} $xnor_text]
    liberty::merge [list $changed $other] isupply_tt comment
} -returnCodes error -result {template isupply_delay_2x2 differs between isupply_xnor3_like_tt and isupply_other_tt}

test liberty-merge-5 {a table whose template its library does not declare fails} -body {
    set header_end [string first "    cell (" $inverter_text]
    set header [string range $inverter_text 0 $header_end-1]
    set body [string range $inverter_text $header_end end]
    set header [string map {isupply_energy_3x2 isupply_energy_9x9} $header]
    liberty::merge [list $xnor_text $header$body] isupply_tt comment
} -returnCodes error -result {isupply_inverter_like_tt uses template isupply_energy_3x2 but does not declare it}

test liberty-merge-6 {headers that differ outside the templates fail} -body {
    set other [string map {{default_max_transition : 0.1;} {default_max_transition : 0.2;}} $inverter_text]
    liberty::merge [list $xnor_text $other] isupply_tt comment
} -returnCodes error -result {headers of isupply_xnor3_like_tt and isupply_inverter_like_tt differ}

test liberty-merge-7 {a template group without its closing brace fails} -body {
    set other [string map {"index_2 (\"1, 2\");\n    \}\n    power_lut_template" "index_2 (\"1, 2\");\n    power_lut_template"} $inverter_text]
    liberty::merge [list $xnor_text $other] isupply_tt comment
} -returnCodes error -match glob -result {unreadable template group: *isupply_delay_3x2*}

# MAX TRANSITION

test liberty-transition-1 {default_max_transition and max_transition on every pin, in ns} -body {
    set text [liberty::library $liberty_corner [list $description]]
    set pins {}
    foreach {line pin} [regexp -all -inline -line {^        pin \("([^"]*)"\) \{$} $text] {
        set start [string first $line $text]
        set end [string first "\n        \}\n" $text $start]
        set group [string range $text $start $end]
        lappend pins $pin [regexp -all -inline -line {^            max_transition : .*$} $group]
    }
    list [regexp -all -inline -line {^    default_max_transition : .*$} $text] $pins
} -result {{{    default_max_transition : 0.1;}} {A {{            max_transition : 0.1;}} B {{            max_transition : 0.1;}} C {{            max_transition : 0.1;}} Y {{            max_transition : 0.1;}}}}

test liberty-transition-2 {a slew maximum just past the end of the grid fails} -body {
    liberty::library [dict replace $liberty_corner slew {maximum 1.01e-10}] [list $description]
} -returnCodes error -result {isupply_xnor3_like pin A index ends at 1e-10 s, not at the slew maximum 1.01e-10 s}

test liberty-transition-3 {a slew maximum just short of the end of the grid fails} -body {
    liberty::library [dict replace $liberty_corner slew {maximum 0.99e-10}] [list $description]
} -returnCodes error -result {isupply_xnor3_like pin A index ends at 1e-10 s, not at the slew maximum 0.99e-10 s}

test liberty-transition-4 {a hidden grid that ends elsewhere fails} -body {
    liberty::library $liberty_corner [list [dict replace $inverter_like::description hidden_slews {1e-11 2e-10}]]
} -returnCodes error -result {isupply_inverter_like pin A index ends at 2e-10 s, not at the slew maximum 1e-10 s}

test liberty-transition-5 {a corner without a slew maximum fails} -body {
    liberty::library [dict remove $liberty_corner slew] [list $description]
} -returnCodes error -match glob -result {key "slew" not known in dictionary}

# PIN CAPACITANCE

# Pin A's input charge at the middle grid point, by side state and edge, in fC
set charges {
    {B 0 C 0} {rise 3.0 fall 3.9}
    {B 0 C 1} {rise 3.6 fall 2.7}
    {B 1 C 0} {rise 2.4 fall 3.1}
    {B 1 C 1} {rise 3.3 fall 2.9}
}

proc with_charges {description charges} {
    set events {}
    foreach event [dict get $description events] {
        if {[dict get $event pin] eq "A" && [dict get $event kind] eq "arc"} {
            foreach edge {rise fall} {
                dict set event table $edge 1e-10 1e-14 input_charge \
                    [expr {[dict get $charges [dict get $event side] $edge] * 1e-15}]
            }
        }
        lappend events $event
    }
    return [dict replace $description events $events]
}

proc capacitance_lines {text pin} {
    set start [string first "        pin (\"$pin\") \{" $text]
    set end [string first "\n        \}\n" $text $start]
    regexp -all -inline -line {^            [a-z_]*capacitance.*$} [string range $text $start $end]
}

test liberty-capacitance-1 {ranges are the least and greatest over states, the single values the greatest} -body {
    capacitance_lines [written [with_charges $description $charges]] A
} -result {{            capacitance : 0.002166667;} {            rise_capacitance : 0.002;} {            fall_capacitance : 0.002166667;} {            rise_capacitance_range (0.001333333, 0.002);} {            fall_capacitance_range (0.0015, 0.002166667);}}

test liberty-capacitance-2 {states in the other order give the same ranges} -body {
    set forward [with_charges $description $charges]
    set backward [dict replace $forward events [lreverse [dict get $forward events]]]
    expr {[capacitance_lines [written $forward] A] eq [capacitance_lines [written $backward] A]}
} -result 1

test liberty-capacitance-3 {a hidden event with the least charge sets the low end} -body {
    lrange [capacitance_lines [written [with_hidden [with_charges $description $charges]]] A] 3 4
} -result {{            rise_capacitance_range (0.001, 0.002);} {            fall_capacitance_range (0.001, 0.002166667);}}

test liberty-capacitance-4 {a pin with equal states has a range of one value} -body {
    lrange [capacitance_lines [written $inverter_like::description] A] 3 4
} -result {{            rise_capacitance_range (0.005, 0.005);} {            fall_capacitance_range (0.005, 0.005);}}

test liberty-capacitance-5 {a pin without events fails} -body {
    written [dict replace $inverter_like::description events {}]
} -returnCodes error -result {pin A has no events}

# COMMENT

test liberty-comment-1 {the comment states the internal-energy convention} -body {
    regexp -inline -line {^    comment : .*$} [liberty::library $liberty_corner [list $description]]
} -result {{    comment : "isupply-datasheet, deck hash e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855, ngspice-45. Internal energy takes the load's C VDD^2 off the rising output edge only, none off the falling edge.";}}

# DRIVER WAVEFORM

# By hand: a 0.1 ns slew between 20 % and 80 % is a ramp of 0.16667 ns. Its
# corners sit at 0.05 and 1.05 of the ramp from the foot, so the rounded edge
# reaches 5 % at 0.1 of it (0.016667 ns), 95 % at 1.0 of it (0.16667 ns) and
# the rail at 1.1 of it (0.18333 ns).
test liberty-waveform-1 {the driver waveform at the greatest slew, by hand} -body {
    set group [dict get [liberty::driver_waveform $liberty_corner [dict get $description header] $scales] text]
    regexp {index_1 \("([^"]*)"\)} $group -> slews
    regexp {index_2 \("([^"]*)"\)} $group -> shares
    set rows [regexp -all -inline {"[^"]*"} [lindex [regexp -inline {values \(([^;]*)\);} $group] 1]]
    set shares [split [string map {" " ""} $shares] ,]
    set greatest [split [string map {" " "" \" ""} [lindex $rows 1]] ,]
    list $slews [llength $rows] [lindex $shares 16] [lindex $greatest 16] [lindex $shares 17] [lindex $greatest 17] [lindex $greatest end]
} -result {{0.01, 0.1} 2 0.05 0.01666667 0.95 0.1666667 0.1833333}

test liberty-waveform-2 {the least slew's times are a tenth of the greatest's} -body {
    set group [dict get [liberty::driver_waveform $liberty_corner [dict get $description header] $scales] text]
    set rows [regexp -all -inline {"[^"]*"} [lindex [regexp -inline {values \(([^;]*)\);} $group] 1]]
    set least [split [string map {" " "" \" ""} [lindex $rows 0]] ,]
    set greatest [split [string map {" " "" \" ""} [lindex $rows 1]] ,]
    set off {}
    foreach a $least b $greatest {
        if {abs($a * 10 - $b) > 1e-6} {
            lappend off $a $b
        }
    }
    list [llength $least] $off
} -result {34 {}}

test liberty-waveform-3 {rise and fall slew thresholds that differ} -body {
    set header [dict get $description header]
    dict set header slew_lower_threshold_pct_fall 10
    liberty::driver_waveform $liberty_corner $header $scales
} -returnCodes error -result {a 10 ps slew gives a ramp of 16.67 ps rising and 14.29 ps falling, and one driver waveform serves both}

test liberty-waveform-4 {the library declares the waveform after its template} -body {
    set text [liberty::library $liberty_corner [list $description]]
    set template [string first {lu_table_template ("isupply_driver_waveform_2x34")} $text]
    set group [string first {normalized_driver_waveform ("isupply_driver_waveform_2x34")} $text]
    list [expr {$template > 0}] [expr {$group > $template}] [expr {$group < [string first "    cell (" $text]}]
} -result {1 1 1}

cleanupTests
