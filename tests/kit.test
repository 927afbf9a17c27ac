package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit/kit kit/netlist} {
    source [file join $project tcl $part.tcl]
}
set corner [dict create]
source [file join $project config tt.tcl]
set kit_cases [file join $project tests cases]

# HEADER

test kit-header-1 {thresholds, derate and time unit of the kit's tt Liberty} -body {
    set header [kit::header [kit::file_of $corner liberty]]
    set figures {}
    foreach edge {rise fall} {
        foreach name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
            lappend figures [expr {double([dict get $header ${name}_$edge])}]
        }
    }
    list $figures [expr {double([dict get $header slew_derate_from_library])}] \
        [dict get $header time_unit]
} -result {{50.0 50.0 20.0 80.0 50.0 50.0 20.0 80.0} 1.0 1ns}

test kit-header-2 {an attribute missing} -body {
    kit::header [file join $kit_cases header_missing.lib]
} -returnCodes error -match glob -result {Liberty header in */header_missing.lib lacks slew_derate_from_library}

test kit-header-3 {a garbled value} -body {
    kit::header [file join $kit_cases header_garbled.lib]
} -returnCodes error -match glob \
    -result {garbled Liberty header in */header_garbled.lib: slew_upper_threshold_pct_rise is '8O.00000000'}

# AREA

test kit-area-1 {nand4_1 is 2.3 um by 2.72 um} -body {
    kit::area [kit::file_of $corner lef] sky130_fd_sc_hd__nand4_1
} -result 6.256

test kit-area-2 {an unknown cell, and a prefix of a real one} -body {
    set lef [kit::file_of $corner lef]
    list [catch {kit::area $lef sky130_fd_sc_hd__nand4} first] $first \
        [catch {kit::area $lef sky130_fd_sc_hd__nand5_1} second] $second
} -match glob -result {1 {unknown cell sky130_fd_sc_hd__nand4: *} 1 {unknown cell sky130_fd_sc_hd__nand5_1: *}}

# KIT AND NETLISTS

test kit-root-1 {kit nokit} -body {
    kit::root [dict replace $corner kit nokit]
} -returnCodes error -match glob -result {unknown kit nokit: no folder */nokit}

test kit-netlist-1 {nand4_1 from the kit's SPICE} -body {
    set lines [split [string trim [netlist::extract [kit::file_of $corner spice] sky130_fd_sc_hd__nand4_1]] \n]
    list [netlist::ports [lindex $lines 0]] [string tolower [lindex $lines end]]
} -result {{A B C D VGND VNB VPB VPWR Y} .ends}

test kit-netlist-2 {a prefix of a real cell is unknown} -body {
    netlist::extract [kit::file_of $corner spice] sky130_fd_sc_hd__nand4
} -returnCodes error -match glob -result {unknown cell sky130_fd_sc_hd__nand4: no subcircuit in *}

# THE NETLISTS COMMAND

# A test-local root with its own corner files and a copy of the entry, so
# that the command takes the temporary folder as its root
proc command_root {project corners} {
    set root [file normalize [exec mktemp -d /tmp/isupply-kit.XXXXXX]]
    file mkdir [file join $root bin] [file join $root config]
    file copy [file join $project bin isupply] [file join $root bin isupply]
    file link -symbolic [file join $root tcl] [file join $project tcl]
    # Each test corner is the tt corner with its own lines after it
    set channel [open [file join $project config tt.tcl] r]
    set base [read $channel]
    close $channel
    dict for {name text} $corners {
        set channel [open [file join $root config $name.tcl] w]
        puts $channel $base$text
        close $channel
    }
    return $root
}

test kit-command-1 {netlists with kit nokit fails and writes nothing} -body {
    set root [command_root $project {nokit {
        dict set corner name nokit
        dict set corner kit nokit
        dict set corner cells {}
        dict set corner cells sky130_fd_sc_hd__clkinv_8 {function "!A"}
    }}]
    set code [catch {exec tclsh [file join $root bin isupply] netlists nokit} message]
    list $code [string match "*unknown kit nokit*" $message] [file exists [file join $root build]]
} -cleanup {
    file delete -force $root
} -result {1 1 0}

test kit-command-2 {netlists with one unknown cell writes no netlist at all} -body {
    set root [command_root $project {unknown {
        dict set corner name unknown
        dict set corner kit sky130A
        dict set corner cells {}
        dict set corner cells sky130_fd_sc_hd__clkinv_8 {function "!A"}
        dict set corner cells sky130_fd_sc_hd__nand4 {function "!(A&B&C&D)"}
    }}]
    set code [catch {exec tclsh [file join $root bin isupply] netlists unknown} message]
    list $code [string match "*unknown cell sky130_fd_sc_hd__nand4*" $message] \
        [file exists [file join $root build]]
} -cleanup {
    file delete -force $root
} -result {1 1 0}

test kit-command-3 {liberty without a cell says that a cell is needed} -body {
    set root [command_root $project {tt {}}]
    set code [catch {exec tclsh [file join $root bin isupply] liberty tt} message]
    list $code [string match "*liberty needs a corner and a cell, as in: bin/isupply liberty tt sky130_fd_sc_hd__clkinv_8*" $message]
} -cleanup {
    file delete -force $root
} -result {1 1}

test kit-command-4 {a missing netlist names the command that writes it} -body {
    set root [command_root $project {tt {}}]
    set code [catch {exec tclsh [file join $root bin isupply] characterise tt} message]
    list $code [string match "*netlist of sky130_fd_sc_hd__clkinv_8 missing: * (run bin/isupply netlists tt)*" $message] \
        [file exists [file join $root build run]]
} -cleanup {
    file delete -force $root
} -result {1 1 0}

cleanupTests
