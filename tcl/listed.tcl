package require Tcl 8.6
namespace eval listed {}

# Keys of the rows that our own build decides: steps and refinement misses
set listed::decided {^isupply:(step|refine):}

proc listed::rows {text} {
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) {2,}(\S.*)$} $line -> key reason]} {
            error "pending line $number has no key and reason: $line"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Every standing item must have its row as the build words it, and a decided
# row of these cells must still stand
proc listed::problems {pending descriptions} {
    set rows [listed::rows $pending]
    set standing [dict create]
    set cells {}
    foreach description $descriptions {
        lappend cells [dict get $description name]
        foreach row [cell::standing $description] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set problems {}
    # A row must say what the build measured, so a changed miss shows
    dict for {key reason} $standing {
        if {![dict exists $rows $key]} {
            lappend problems "missing row: $key  $reason"
        } elseif {[string trim [dict get $rows $key]] ne $reason} {
            lappend problems "row differs from the build: $key  $reason"
        }
    }
    dict for {key reason} $rows {
        if {![regexp $listed::decided $key] || [dict exists $standing $key]} continue
        foreach cell $cells {
            if {[regexp "^isupply:(step|refine):[string map {. \\.} $cell](/|\$)" $key]} {
                lappend problems "row no longer stands: $key"
                break
            }
        }
    }
    return $problems
}
