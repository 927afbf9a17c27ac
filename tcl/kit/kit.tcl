package require Tcl 8.6
namespace eval kit {}

# Header attributes we depend on
set kit::numeric_attributes {
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_voltage nom_temperature
}
set kit::unit_attributes {
    time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
}

proc kit::root {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set name [dict get $corner kit]
    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $root]} {
        error "unknown kit $name: no folder $root"
    }
    return $root
}

proc kit::file_of {corner what} {
    set library [dict get $corner library]
    set reference [file join [kit::root $corner] libs.ref $library]
    switch -- $what {
        liberty { set path [file join $reference lib [dict get $corner liberty]] }
        lef     { set path [file join $reference lef $library.lef] }
        spice   { set path [file join $reference spice $library.spice] }
        models  { set path [file join [kit::root $corner] libs.tech combined sky130.lib.spice] }
        default { error "no kit file of kind $what" }
    }
    if {![file isfile $path]} {
        error "kit file missing: $path"
    }
    return $path
}

# Header up to the first cell
proc kit::header {path} {
    set channel [open $path r]
    set text ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        append text $line \n
    }
    close $channel
    if {![regexp {^\s*library\s*\(\s*"?([^")]+)"?\s*\)} $text -> name]} {
        error "garbled Liberty header in $path: no library group"
    }
    set header [dict create library $name]
    foreach attribute [concat $kit::numeric_attributes $kit::unit_attributes] {
        set pattern "(?n)^\\s*${attribute}\\s*:\\s*(\[^;\]*);"
        if {![regexp $pattern $text -> value]} {
            error "Liberty header in $path lacks $attribute"
        }
        set value [string trim [string trim $value] \"]
        if {$attribute in $kit::numeric_attributes && ![string is double -strict $value]} {
            error "garbled Liberty header in $path: $attribute is '$value'"
        }
        dict set header $attribute $value
    }
    if {![regexp {(?n)^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $text -> scale unit]} {
        error "Liberty header in $path lacks capacitive_load_unit"
    }
    dict set header capacitive_load_unit [list $scale $unit]
    foreach attribute {time_unit voltage_unit leakage_power_unit current_unit} {
        kit::unit_scale [dict get $header $attribute]
    }
    return $header
}

# "1ns" -> 1e-9, "1nW" -> 1e-9, "1pf" -> 1e-12
proc kit::unit_scale {text} {
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} [string trim $text] -> number unit]} {
        error "garbled unit '$text'"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set prefix [string tolower [string index $unit 0]]
    set base [string range $unit 1 end]
    if {[dict exists $prefixes $prefix] && $base ne ""} {
        return [expr {$number * [dict get $prefixes $prefix]}]
    }
    if {$unit in {s V A W ohm F f}} {
        return [expr {double($number)}]
    }
    error "garbled unit '$text'"
}

# First SIZE of the MACRO
proc kit::area {path cell} {
    set channel [open $path r]
    set inside 0
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell}]
            continue
        }
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $cell} break
        if {[lindex $words 0] eq "SIZE" && [lindex $words 2] eq "BY"} {
            close $channel
            set width [lindex $words 1]
            set height [string trimright [lindex $words 3] ";"]
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "garbled SIZE of $cell in $path: $line"
            }
            return [format %.6g [expr {$width * $height}]]
        }
    }
    close $channel
    error "unknown cell $cell: no MACRO with a SIZE in $path"
}

# Expands the corner's section of sky130.lib.spice into direct lines, because
# loading through .lib costs about 6 s a session against 0.4 s for the same
# files included directly.
proc kit::model_lines {corner} {
    set path [kit::file_of $corner models]
    set section [dict get $corner section]
    set folder [file dirname $path]
    set channel [open $path r]
    set lines {}
    set inside 0
    set found 0
    while {[gets $channel line] >= 0} {
        set trimmed [string trim $line]
        if {!$inside && [regexp -nocase "^\\.lib\\s+${section}\$" $trimmed]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.endl} $trimmed]} break
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[regexp -nocase {^\.include\s+"?([^"]+)"?$} $trimmed -> included]} {
            set included [file join $folder $included]
            if {![file isfile $included]} {
                error "model file missing: $included"
            }
            lappend lines ".include $included"
        } elseif {[regexp -nocase {^\.param\s} $trimmed]} {
            lappend lines $trimmed
        } elseif {[regexp -nocase {^\.lib\s} $trimmed]} {
            error "nested .lib in section $section of $path is not expanded"
        } else {
            error "unexpected line in section $section of $path: $trimmed"
        }
    }
    close $channel
    if {!$found} {
        error "no section $section in $path"
    }
    return $lines
}

# Files the section includes
proc kit::model_files {corner} {
    set files {}
    foreach line [kit::model_lines $corner] {
        if {[regexp {^\.include\s+(.+)$} $line -> path]} {
            lappend files $path
        }
    }
    return $files
}

# Model fingerprint
proc kit::model_fingerprint {corner} {
    set digest [exec sha256sum {*}[kit::model_files $corner]]
    return [lindex [exec sha256sum << $digest] 0]
}

proc kit::ngspice_version {} {
    set text [exec ngspice --version]
    if {![regexp {ngspice-[0-9][^ :]*} $text version]} {
        error "cannot read the ngspice version from: $text"
    }
    return $version
}
