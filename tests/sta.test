package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files kit/kit kit/logic characterise/measure run/cache characterise/grid run/deck run/job write/liberty} {
    source [file join $project tcl $part.tcl]
}
source [file join $project tests cases inverter_like.tcl]

# OpenSTA on one inverter_like instance. Returns the max slew violators as
# pin, limit and slew.
proc sta_violators {slew load} {
    # A folder of this process's own, as two test runs may share the project
    set folder [makeDirectory sta_run_[pid]]
    set corner {name tt vdd 1.8 temperature 25 slew {minimum 1e-11 maximum 1e-10 points 2} edge {blend 0.1 segments 16}}
    makeFile [liberty::library $corner [list $inverter_like::description]] inverter.lib $folder
    makeFile "module top (a, y);\n  input a;\n  output y;\n  isupply_inverter_like u1 (.A(a), .Y(y));\nendmodule" top.v $folder
    makeFile [join [list "read_liberty [file join $folder inverter.lib]" "read_verilog [file join $folder top.v]" \
        "link_design top" "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports y\]" \
        "report_check_types -max_slew -violators"] \n] run.tcl $folder
    set output [exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1]
    removeDirectory sta_run_[pid]
    set violators {}
    foreach {line pin limit slew} [regexp -all -inline -line {^(\S+)\s+(\S+)\s+(\S+)\s+\S+ \(VIOLATED\)$} $output] {
        lappend violators [list $pin $limit $slew]
    }
    return $violators
}

test sta-1 {OpenSTA flags an input slew past max_transition} -body {
    sta_violators 0.2 0.005
} -result {{u1/A 0.10 0.20}}

test sta-2 {an input slew just past max_transition is flagged} -body {
    sta_violators 0.101 0.005
} -result {{u1/A 0.10 0.10}}

test sta-3 {an input slew at max_transition is not} -body {
    sta_violators 0.1 0.005
} -result {}

test sta-4 {OpenSTA flags an output slew past max_transition} -body {
    sta_violators 0.1 0.04
} -result {{u1/Y 0.10 0.13}}

cleanupTests
