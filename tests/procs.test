package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl run files.tcl]

set procs_cases [file join $project tests cases]

# Each proc of a file as {name lines}, counted from its proc line to its
# closing brace. A file with no proc fails, so that a proc the scan cannot
# see is never taken for a short one.
proc procs_lengths {path} {
    set lines [split [files::read $path] \n]
    set lengths {}
    for {set first 0} {$first < [llength $lines]} {incr first} {
        if {![regexp {^\s*proc\s} [lindex $lines $first]]} continue
        set last $first
        set command [lindex $lines $first]
        while {![info complete $command\n]} {
            incr last
            if {$last >= [llength $lines]} {
                error "[file tail $path] line [expr {$first + 1}]: the proc never closes"
            }
            append command \n [lindex $lines $last]
        }
        if {[catch {llength $command} words] || $words != 4} {
            error "[file tail $path] line [expr {$first + 1}]: not a proc of a name, arguments and a body"
        }
        lappend lengths [list [lindex $command 1] [expr {$last - $first + 1}]]
        set first $last
    }
    if {[llength $lengths] == 0} {
        error "[file tail $path]: no proc found"
    }
    return $lengths
}

# Procs over the limit as {file name lines}, longest first
proc procs_over {paths limit} {
    if {[llength $paths] == 0} {
        error "no files to scan"
    }
    set over {}
    foreach path $paths {
        foreach entry [procs_lengths $path] {
            lassign $entry name length
            if {$length > $limit} {
                lappend over [list [file tail $path] $name $length]
            }
        }
    }
    return [lsort -integer -decreasing -index 2 $over]
}

proc procs_case {name} {
    return [list [file join $::procs_cases procs_$name.tcl]]
}

# SCAN

test procs-1 {a proc of exactly 80 lines passes} -body {
    list [procs_lengths [procs_case 80]] [procs_over [procs_case 80] 80]
} -result {{{eighty 80}} {}}

test procs-2 {a proc of 81 lines fails} -body {
    procs_over [procs_case 81] 80
} -result {{procs_81.tcl eighty_one 81}}

test procs-3 {the longer of two procs is named first when it comes first} -body {
    procs_over [procs_case longer_first] 80
} -result {{procs_longer_first.tcl longer 82} {procs_longer_first.tcl shorter 81}}

test procs-4 {the longer of two procs is named first when it comes second} -body {
    procs_over [procs_case longer_second] 80
} -result {{procs_longer_second.tcl longer 82} {procs_longer_second.tcl shorter 81}}

test procs-5 {a proc whose body never closes fails} -body {
    procs_over [procs_case unclosed] 80
} -returnCodes error -result {procs_unclosed.tcl line 3: the proc never closes}

test procs-6 {a file with no proc fails} -body {
    procs_over [procs_case none] 80
} -returnCodes error -result {procs_none.tcl: no proc found}

test procs-7 {a missing file fails} -body {
    procs_over [procs_case missing] 80
} -returnCodes error -match glob -result {file missing: */tests/cases/procs_missing.tcl}

# TREE

test procs-tree {no proc in tcl/ is over 80 lines} -body {
    procs_over [lsort [concat [glob -directory [file join $project tcl] *.tcl] [glob -directory [file join $project tcl] */*.tcl]]] 80
} -result {}

cleanupTests
