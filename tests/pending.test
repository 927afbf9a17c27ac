package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files devices/tune equinv/prediction} {
    source [file join $project tcl $part.tcl]
}

# Rows of the pending list that CI must not accept: malformed rows, accuracy
# checks standing as missed, and cells left out that an output still holds
proc pending_problems {text libraries} {
    set problems {}
    set left_out {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) {2,}(\S.*)$} $line -> key reason]} {
            lappend problems "malformed row: $line"
            continue
        }
        # signoff's reference and arcs checks by their check name; an
        # equivalent-inverter miss stands by design, at unseen points too
        if {[regexp {^[^:]+:(reference|arcs)(:|$)} $key]
            || (![string match isupply:equinv:* $key] && [regexp -nocase {median|unseen|% off} $reason])} {
            lappend problems "accuracy check missed: $key"
        }
        if {[regexp {^isupply:cells:(\S+)$} $key -> cell] || [regexp {^[^:]+:liberty:([^/]+)/} $key -> cell]} {
            lappend left_out $cell
        }
    }
    foreach path $libraries {
        set channel [open $path r]
        set library [read $channel]
        close $channel
        foreach cell [lsort -unique $left_out] {
            if {[string first "cell (\"$cell\")" $library] >= 0} {
                lappend problems "$cell is on the list and in $path"
            }
        }
    }
    return $problems
}

test pending-1 {the project's list holds no accuracy miss and no listed cell in a library} -body {
    set channel [open [file join $project signoff pending] r]
    set text [read $channel]
    close $channel
    pending_problems $text [glob -nocomplain [file join $project build lib * * *.lib]]
} -result {}

test pending-2 {the check flags accuracy rows and malformed rows only} -body {
    pending_problems [join {
        "# CELLS"
        "isupply:devices:sweeps  not built yet: sweeps of the hd devices (step 2)"
        "sky130hd_tt-cells:reference:kit_median_error_tt_plain_pct  31.2 against at most 25"
        "sky130hd_tt-cells:arcs:sky130_fd_sc_hd__nand4_1/A  delay 7.9 % against at most 5 %"
        "isupply:profiles:clkinv_8-fall  peak 12 % off at 40 ps, 3 fF"
        "isupply:equinv:nand4_1-A  error of 9 ps at 1.5 ns"
        "isupply:equinv:reference/hd  the integrator misses the bound at the unseen points of the reference inverter"
        "sky130hd_tt-merged:reference  the kit median is 31 %"
        "isupply:paths:worst  median path 14 % slow"
        "isupply:profiles:playback  misses at unseen points"
        "isupply:report:charlib not built yet"
    } \n] {}
} -result {{accuracy check missed: sky130hd_tt-cells:reference:kit_median_error_tt_plain_pct} {accuracy check missed: sky130hd_tt-cells:arcs:sky130_fd_sc_hd__nand4_1/A} {accuracy check missed: isupply:profiles:clkinv_8-fall} {accuracy check missed: sky130hd_tt-merged:reference} {accuracy check missed: isupply:paths:worst} {accuracy check missed: isupply:profiles:playback} {malformed row: isupply:report:charlib not built yet}}

test pending-3 {a listed cell still in a library} -setup {
    set folder [file normalize [exec mktemp -d /tmp/isupply-pending.XXXXXX]]
    set library [file join $folder cells.lib]
    set channel [open $library w]
    puts $channel "library (\"isupply_tt\") \{\n    cell (\"sky130_fd_sc_hd__a21oi_1\") \{\n    \}\n    cell (\"sky130_fd_sc_hd__nor3_2\") \{\n    \}\n\}"
    close $channel
} -body {
    pending_problems [join {
        "isupply:cells:sky130_fd_sc_hd__a21oi_1  not built yet (step 5)"
        "sky130hd_tt-cells:liberty:sky130_fd_sc_hd__nor3_2/senses  Y sense differs from the transistors"
        "isupply:cells:sky130_fd_sc_hd__buf_1  not built yet (step 5)"
    } \n] [list $library]
} -cleanup {
    file delete -force $folder
} -match glob -result {{sky130_fd_sc_hd__a21oi_1 is on the list and in */cells.lib} {sky130_fd_sc_hd__nor3_2 is on the list and in */cells.lib}}

test pending-4 {the rows of equivalent-inverter arcs outside the bound are well formed and stand by design} -body {
    set rows {}
    foreach cell {nand_like chain_lvt chain_5v0} {
        set summary [prediction::summary [prediction::read_cell [file join $project tests cases equinv_$cell.predicted]]]
        lappend rows {*}[lmap row [prediction::rows $summary] {join $row "  "}]
    }
    list [llength $rows] [pending_problems [join $rows \n] {}]
} -result {3 {}}

test pending-5 {an arc's row with one space before its reason is malformed} -body {
    set row [join [lindex [prediction::rows [prediction::summary [prediction::read_cell \
        [file join $project tests cases equinv_chain_lvt.predicted]]]] 0] " "]
    pending_problems $row {}
} -match glob -result {{malformed row: isupply:equinv:isupply_chain_lvt/A/none the reduced chain *}}

cleanupTests
