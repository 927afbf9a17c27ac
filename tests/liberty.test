package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit logic measure liberty} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases xnor_like.tcl]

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

proc written {description} {
    liberty::cell {vdd 1.8} $description $::scales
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

cleanupTests
