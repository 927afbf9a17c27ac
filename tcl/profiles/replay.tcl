package require Tcl 8.6
namespace eval playback {}

# PLAYBACK OUTPUT

# The measure lines of every played source, {positive negative charge} in
# source order. Every source prints one line, and a missing, repeated,
# unknown or unparsed line is an error, as is any line that voids a job.
proc playback::meas_lines {log count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "playback source count '$count' is not a whole number above 0"
    }
    set errors [reduce::error_lines $log]
    if {[llength $errors] > 0} {
        error "ngspice printed: [lindex $errors 0]"
    }
    set found [dict create]
    set total ""
    foreach line [split $log \n] {
        if {[regexp {^\s*plays\s} $line]} {
            if {$total ne ""} {
                error "playback output closes twice: $line"
            }
            if {![regexp {^\s*plays\s+(0|[1-9][0-9]*)\s*$} $line -> total]} {
                error "garbled playback line: $line"
            }
            continue
        }
        if {![regexp {^\s*play\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || ![regexp {^(0|[1-9][0-9]*)$} [lindex $words 1]]} {
            error "garbled playback line: $line"
        }
        set source [lindex $words 1]
        if {$source < 0 || $source >= $count} {
            error "playback line for source $source of $count: $line"
        }
        if {[dict exists $found $source]} {
            error "playback source $source measured twice"
        }
        set values [lrange $words 2 end]
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < inf}} finite] || !$finite} {
                error "playback source $source: '$value' is not a finite number"
            }
        }
        dict set found $source $values
    }
    if {$total eq ""} {
        error "playback output lacks its closing line"
    }
    if {$total != $count} {
        error "playback output closes on $total sources, not $count"
    }
    set lines {}
    for {set source 0} {$source < $count} {incr source} {
        if {![dict exists $found $source]} {
            error "playback source $source has no measure line"
        }
        lassign [dict get $found $source] positive negative charge
        lappend lines [dict create positive [expr {max(0.0, $positive)}] \
            negative [expr {min(0.0, $negative)}] charge $charge]
    }
    return $lines
}

# One played source's waveform up to its own window's end, timed from the
# input's crossing
proc playback::played {wave source stop offset} {
    set times {}
    set values {}
    foreach time [dict get $wave time] value [dict get $wave v(play$source)] {
        if {$time > $stop * (1 + 1e-12)} break
        lappend times [expr {$time + $offset}]
        lappend values $value
    }
    return [list $times $values]
}

# JOB

proc playback::reduce_job {folder} {
    set job [files::read [file join $folder job.tcl]]
    set log [files::read [file join $folder ngspice.log]]
    set status [string trim [files::read [file join $folder ngspice.status]]]
    if {$status ne "0"} {
        error "ngspice exited with status $status"
    }
    set sources [dict get $job sources]
    set lines [playback::meas_lines $log [llength $sources]]
    set wave [measure::read_wave [file join $folder playback]]
    set results {}
    set index 0
    foreach source $sources line $lines {
        lassign [playback::played $wave $index [dict get $source stop] [dict get $source offset]] times values
        set profile [profiles::extract_rail $times $values [dict get $job vdd] [dict get $job lead]]
        dict unset profile shape
        lappend results [dict merge $source $line [dict create profile $profile]]
        incr index
    }
    file delete [file join $folder playback]
    return [dict create points $results ngspice [dict get $job ngspice] cpu [reduce::cpu $folder]]
}

# The files whose code reduces a playback job, which key its cache entries
proc playback::reducing_files {} {
    return [concat tcl/profiles/replay.tcl $cache::reducing_files]
}

if {[info exists argv0] && [file tail $argv0] eq "replay.tcl"} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] characterise reduce.tcl]
    reduce::store [lindex $argv 0] playback::reduce_job
}
