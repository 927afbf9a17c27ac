package require Tcl 8.6
namespace eval pending {}

# Rows our build decides
set pending::decided {^isupply:(step|refine|fit):}

# Key and reason a row
proc pending::rows {text} {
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

# Rows against standing items
proc pending::problems {pending descriptions {fits {}} {target_pct 10}} {
    set rows [pending::rows $pending]
    set standing [dict create]
    set cells {}
    foreach description $descriptions {
        lappend cells [dict get $description name]
        foreach row [pending::standing $description] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set sizes {}
    foreach fit $fits {
        lappend sizes [pending::fit_key $fit]
        foreach row [pending::fit_rows $fit $target_pct] {
            dict set standing [lindex $row 0] [lindex $row 1]
        }
    }
    set problems {}
    # Rows worded as the build
    dict for {key reason} $standing {
        if {![dict exists $rows $key]} {
            lappend problems "missing row: $key  $reason"
        } elseif {[string trim [dict get $rows $key]] ne $reason} {
            lappend problems "row differs from the build: $key  $reason"
        }
    }
    # Decided rows still standing
    dict for {key reason} $rows {
        if {![regexp $pending::decided $key] || [dict exists $standing $key]} continue
        foreach cell $cells {
            if {[regexp "^isupply:(step|refine):[string map {. \\.} $cell](/|\$)" $key]} {
                lappend problems "row no longer stands: $key"
                break
            }
        }
        if {[string match isupply:fit:* $key] && $key in $sizes} {
            lappend problems "row no longer stands: $key"
        }
    }
    return $problems
}

# STANDING ITEMS

# Standing rows of one cell
proc pending::standing {description} {
    set name [dict get $description name]
    set rows {}

    # Points whose floor step is not proved
    if {[dict exists $description unproved]} {
        dict for {place where} [dict get $description unproved] {
            lassign [split $place /] pin state edge slew load
            lappend rows [list "isupply:step:$name/$pin/$state/$edge/[format %.4g [expr {$slew * 1e12}]]ps/[format %.4g [expr {$load * 1e15}]]fF" \
                "the floor step is not proved ($where when halved); the point runs at the floor"]
        }
    }

    # Worst miss an arc
    set worst [dict create]
    set intervals [dict create]
    foreach miss [dict get $description misses] {
        set key "isupply:refine:$name/[dict get $miss pin]/[dict get $miss state]"
        dict set intervals $key [list [dict get $miss slew] [dict get $miss load]] 1
        set ratio [expr {[dict get $miss error] / [dict get $miss bound]}]
        if {![dict exists $worst $key] || $ratio > [dict get $worst $key error] / [dict get $worst $key bound]} {
            dict set worst $key $miss
        }
    }
    dict for {key miss} $worst {
        lappend rows [list $key "[dict size [dict get $intervals $key]] interval centres off the bilinear estimate by more than half the bound after the refinement limit, worst [format %.3g [dict get $miss pct]] % ([format %.3g [expr {[dict get $miss error] * 1e12}]] ps) in [dict get $miss edge] [dict get $miss figure] at [format %.4g [expr {[dict get $miss slew] * 1e12}]] ps, [format %.4g [expr {[dict get $miss load] * 1e15}]] fF"]
    }
    return $rows
}

# FITS

proc pending::fit_key {fit} {
    return "isupply:fit:[dict get $fit device]/w[format %g [dict get $fit w]]/l[format %g [dict get $fit l]]"
}

# A first-pass fit whose saturation residual or whose current at full drive
# passes the target
proc pending::fit_rows {fit target_pct} {
    set saturation [dict get $fit residuals saturation]
    set error [dict get $fit full_drive error_pct]
    set misses {}
    if {[dict get $saturation rms] > $target_pct} {
        lappend misses "saturation residual [format %.3g [dict get $saturation rms]] % RMS, worst [format %.3g [dict get $saturation worst]] %"
    }
    if {abs($error) > $target_pct} {
        lappend misses "fitted current at Vgs = Vds = VDD [format %.4g [expr {[dict get $fit full_drive fitted] * 1e6}]] uA against [format %.4g [expr {[dict get $fit full_drive measured] * 1e6}]] uA in the sweep ([format %+.3g $error] %)"
    }
    if {[llength $misses] == 0} {
        return {}
    }
    return [list [list [pending::fit_key $fit] "[join $misses {, }], against the first-pass target of $target_pct %"]]
}
