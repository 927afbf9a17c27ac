package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit/kit run/deck kit/logic} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]

# MODEL LINES

test deck-models-1 {section tt as direct lines, no .lib} -body {
    set lines [kit::model_lines $corner]
    set bad {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+\S} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]
            && [file pathtype $path] eq "absolute" && [file isfile $path]} continue
        lappend bad $line
    }
    list [expr {[llength $lines] > 0}] [llength [lsearch -all -regexp $lines {^\.include}]] $bad
} -match glob -result {1 [1-9]* {}}

# FILLING

set template "* {title}\n.include {netlist}\nvpwr vpwr 0 {vdd}\n.end\n"

test deck-fill-1 {every placeholder filled} -body {
    deck::fill $template {title {nand4_1 A} netlist /tmp/cell.sp vdd 1.8}
} -result "* nand4_1 A\n.include /tmp/cell.sp\nvpwr vpwr 0 1.8\n.end\n"

test deck-fill-2 {a missing value} -body {
    deck::fill $template {title {nand4_1 A} vdd 1.8}
} -returnCodes error -result {deck template needs a value for netlist}

test deck-fill-3 {an unused value} -body {
    deck::fill $template {title {nand4_1 A} netlist /tmp/cell.sp vdd 1.8 load 1e-15}
} -returnCodes error -result {deck template has no placeholder for load}

test deck-fill-4 {a template with no title line} -body {
    deck::fill ".include {netlist}\n.end\n" {netlist /tmp/cell.sp}
} -returnCodes error -result {deck template has no title line}

# EVENTS

test deck-events-1 {nand4: 4 negative arcs with the others high, 28 hidden events} -body {
    set events [logic::events "!(A&B&C&D)" {A B C D}]
    set arcs {}
    set hidden 0
    foreach event $events {
        if {[dict get $event kind] eq "arc"} {
            lappend arcs [list [dict get $event pin] [dict get $event sense] [dict get $event side]]
        } else {
            incr hidden
        }
    }
    list $arcs $hidden
} -result {{{A negative_unate {B 1 C 1 D 1}} {B negative_unate {A 1 C 1 D 1}} {C negative_unate {A 1 B 1 D 1}} {D negative_unate {A 1 B 1 C 1}}} 28}

test deck-events-2 {xnor: sense by side state} -body {
    lmap event [logic::events "!(A^B)" {A B}] {
        list [dict get $event pin] [dict get $event side] [dict get $event sense]
    }
} -result {{A {B 0} negative_unate} {A {B 1} positive_unate} {B {A 0} negative_unate} {B {A 1} positive_unate}}

cleanupTests
