package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
foreach part {run/files devices/tune equinv/prediction profiles/library pending} {
    source [file join $project tcl $part.tcl]
}

# Rows of the pending list that CI must not accept: malformed rows, accuracy
# checks standing as missed, and cells left out that an output still holds
proc pending_problems {text libraries {profile_libraries {}}} {
    set problems {}
    set left_out {}
    set rails_out {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) {2,}(\S.*)$} $line -> key reason]} {
            lappend problems "malformed row: $line"
            continue
        }
        # A profile rail that misses the playback stands by name, left out
        # of its library
        if {[regexp {^isupply:profiles:([^/]+/[^/]+/[^/]+/(?:rise|fall))/(VPWR|VGND)$} $key -> event rail]} {
            lappend rails_out [list $event $rail]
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
    foreach path $profile_libraries {
        set library [profiles::read_library $path]
        foreach entry $rails_out {
            lassign $entry event rail
            if {[dict exists $library shapes $event $rail]} {
                lappend problems "$event/$rail is on the list and in $path"
            }
        }
    }
    return $problems
}

test pending-1 {the project's list holds no accuracy miss and no listed cell in a library} -body {
    set channel [open [file join $project signoff pending] r]
    set text [read $channel]
    close $channel
    pending_problems $text [glob -nocomplain [file join $project build lib * * *.lib]] \
        [glob -nocomplain [file join $project build profiles * *.json]]
} -result {}

test pending-1b {a rail left out by name that its profile library still holds} -body {
    set path [file join [tcltest::temporaryDirectory] pending_cell_x.json]
    files::write $path {{"cell": "cell_x", "corner": "tt", "units": {"time": "ps", "current": "uA", "charge": "fC", "power": "uW", "load": "fF"}, "provenance": {}, "events": [{"pin": "A", "side": "B1", "kind": "arc", "edge": "rise", "output_edge": "fall", "slews": [], "loads": [], "rails": {"VGND": {"grid": [], "shapes": []}}}]}}
    set rows [join {
        "isupply:profiles:cell_x/A/B1/rise/VGND  the played-back reconstruction misses at 1 of 6 unseen points, worst positive peak +8 % (+24 uA against a bound of 20 uA) at 40 ps, 7 fF"
        "isupply:profiles:cell_x/A/B1/rise/VPWR  the played-back reconstruction misses at 1 of 6 unseen points, worst positive peak +8 % (+24 uA against a bound of 20 uA) at 40 ps, 7 fF"
    } \n]
    set problems [pending_problems $rows {} [list $path]]
    file delete $path
    string map [list $path LIBRARY] $problems
} -result {{cell_x/A/B1/rise/VGND is on the list and in LIBRARY}}

test pending-2 {the check flags accuracy rows and malformed rows only, not a rail left out by name} -body {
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
        "isupply:profiles:cell_x/A/B1/rise/VGND  the played-back reconstruction misses at 1 of 6 unseen points, worst positive peak +8 % (+24 uA against a bound of 20 uA) at 40 ps, 7 fF"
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

# PROFILE REFINEMENT ROWS

# Standing misses of pin A: a timing miss, two profile figures off at two
# centres, a mixed centre and a structure miss at the first figure's centre
proc pending_profile_misses {} {
    set place {pin A state none}
    return [list \
        [dict create {*}$place interval {0 0} edge rise figure delay error 2.56e-12 bound 1.98e-12 pct 3.96 slew 1288e-12 load 12.96e-15] \
        [dict create {*}$place interval {3 4} edge rise rail vpwr figure {peak 2 value} quantity peak \
            error 12.3e-6 bound 10e-6 pct 4.1 slew 1288e-12 load 12.96e-15] \
        [dict create {*}$place interval {1 1} edge fall rail vgnd figure {zero 1 time} quantity time \
            error 1.5e-12 bound 1e-12 pct 3.1 slew 55e-12 load 2.25e-15] \
        [dict create {*}$place interval {2 5} edge rise rail vgnd kind mixed slew 100e-12 load 5e-15] \
        [dict create {*}$place interval {3 4} edge fall rail vgnd kind structure slew 1288e-12 load 12.96e-15]]
}

set pending_profile_key isupply:refine:sky130_fd_sc_hd__clkinv_8/A/none/profiles
set pending_profile_reason "3 interval centres off the bilinear estimate of the profile points by more than the refinement thresholds after the refinement limit, 2 of them with mixed corners or differing signatures, worst 3.1 % (1.5 ps) in fall VGND zero 1 time at 55 ps, 2.25 fF"

test pending-6 {a profile row beside the unchanged timing row, the worst figure in both orders} -body {
    set misses [pending_profile_misses]
    lmap order [list $misses [lreverse $misses]] {
        pending::standing [dict create name sky130_fd_sc_hd__clkinv_8 misses $order]
    }
} -result [lrepeat 2 [list \
    {isupply:refine:sky130_fd_sc_hd__clkinv_8/A/none {1 interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst 3.96 % (2.56 ps) in rise delay at 1288 ps, 12.96 fF}} \
    [list $pending_profile_key $pending_profile_reason]]]

test pending-7 {a profile row of mixed and structure centres alone} -body {
    pending::standing [dict create name sky130_fd_sc_hd__clkinv_8 misses [lrange [pending_profile_misses] 3 4]]
} -result {{isupply:refine:sky130_fd_sc_hd__clkinv_8/A/none/profiles {2 interval centres off the bilinear estimate of the profile points by more than the refinement thresholds after the refinement limit, 2 of them with mixed corners or differing signatures}}}

test pending-8 {a profile row within the share passes, a changed count or figure fails} -body {
    lmap row [list \
        [string map {3.1 3.11 1.5 1.505} $pending_profile_reason] \
        [string map {3.1 3.12} $pending_profile_reason] \
        [string map {"3 interval" "4 interval"} $pending_profile_reason] \
        [string map {"2 of them" "1 of them"} $pending_profile_reason] \
        [string map {"zero 1" "zero 2"} $pending_profile_reason] \
        [string map {"55 ps" "55.1 ps"} $pending_profile_reason]] {
        pending::disagreement $pending_profile_key $row $pending_profile_reason {}
    }
} -result {{} {3.12 in the row against 3.1 in the build, more than 0.0155 apart} {4 in the row against 3 in the build, which must be equal} {1 in the row against 2 in the build, which must be equal} {2 in the row against 1 in the build, which must be equal} {55.1 in the row against 55 in the build, which must be equal}}

test pending-9 {a profile row of centres alone compares its counts, and a garbled one has no tolerance} -body {
    set reason [lindex [pending::standing [dict create name x misses [lrange [pending_profile_misses] 3 4]]] 0 1]
    list [pending::disagreement isupply:refine:x/A/none/profiles $reason $reason {}] \
        [pending::disagreement isupply:refine:x/A/none/profiles [string map {"2 of" "3 of"} $reason] $reason {}] \
        [catch {pending::disagreement isupply:refine:x/A/none/profiles "$reason, worst 1 %" "$reason, worst 1 %" {}} message] $message
} -result {{} {3 in the row against 2 in the build, which must be equal} 1 {no tolerance for the numbers of this refinement row}}

cleanupTests
